Real-number model of the front end
==================================

The model in ``model/`` describes texwur as real-valued SystemVerilog, one
module per block, and runs in Icarus (``iverilog -g2012``, ``vvp``). Every
signal is an AC voltage or current about the operating point, so the bias
and the supply are not modelled. ``texwur/model.py`` compiles it once per run
folder, runs it with its parameters as plusargs and turns the records into
figures.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Module
     - Contents
   * - ``texwur_lo``
     - four 25 % phases from the step count, phase k high in the k-th quarter of the LO period
   * - ``texwur_bank``
     - four switches of R_bank, each into its own C_BB to ground
   * - ``texwur_lna``
     - the source resistance and C_in into X, c_x and r_lna at X, the CG branch into lna_p and the CS branch into lna_n
   * - ``texwur_mixer``
     - C_couple from each LNA output to sw_p and sw_n (c_sw to ground), eight switches of R_mixer, C_mx at i_p, i_n, q_p and q_n
   * - ``texwur_buffer``
     - input resistance r_buffer to AC ground, current gain k_buffer with its polynomial and its clip at the bias current, output pole R_B with C_B + c_load
   * - ``texwur``
     - the top level that wires the blocks
   * - ``texwur_tb``
     - testbench: parameters and up to two source tones from plusargs, the time steps, the record
   * - ``texwur_bank_tb``
     - the bank alone, fed by a Norton source with r_lna across it

The equations are those of the circuit:

- Each branch current is i = gm*v + g2*v^2 + g3*v^3 with v the voltage at X,
  injected into its output node. gm_cg is positive and gm_cs negative. A
  branch compresses when its g3 has the opposite sign to its gm.
- The mixer's map is that of the circuit. sw_p reaches i_p, q_n, i_n and q_p
  on phases 0 to 3, and sw_n the opposite output, so a tone above the LO
  comes out at a positive frequency of I + jQ.
- A buffer takes i = v_in/r_buffer into its input and gives
  p = k_buffer*i + k2_buffer*i^2 + k3_buffer*i^3 to its load, clipped at its
  bias current by i_out = p/(1 + (p/i_buffer)^8)^(1/8). Its output is v_out
  with (C_B + c_load) dv_out/dt = i_out - v_out/R_B, so current into its
  input raises its output. The eighth-power knee bends the current by less
  than 0.5 % up to 70 % of i_buffer, where the buffer's own dc sweep is
  still close to its cubic, and clips it beyond, where the device's drain
  current runs out.
- Real ports carry no current, so the 50 ohm source is passed into the LNA
  as its open-circuit voltage and its resistance. The port voltage and the
  current into rf_in come back out for the record.

Time step and integration
-------------------------

- The step is T_LO/128, so f_LO is exact and time is count*dt as a real.
  The record keeps every fourth step (32 points per LO period).
- Every capacitor is integrated by backward Euler. Its companion model is a
  conductance C/dt to its previous voltage, which stays stable on the stiff
  nodes (16 ohm into 0.4 pF at sw_p is 6.4 ps against a 9.0 ps step at
  868 MHz).
- The network is solved exactly for each step without iteration, because
  the LNA's branches only read X. The bank and the mixer first reduce their
  side of a node to a Norton load (the mixer ladder from C_mx back through
  R_mixer, c_sw and C_couple), the LNA solves X and its two outputs, and the
  bank and the mixer then solve their own nodes from the result. Four
  strobes a step run these stages in order.
- Backward Euler's error is first order in the step. With
  ``python3 -m texwur.model tests/cases/model_params_example.json build/model --steps 256``
  the in-band gain read 22.898 dB against 22.868 dB at T_LO/128, so the
  default step leaves the gain about 0.06 dB low.

Measurements
------------

Every figure comes from a coherent 1 us window (1 MHz bins) that starts on
the first record point after 0.3 us of settling. Gains are taken over the
source's open-circuit amplitude, which is found from the port voltage and
current (v + 50*i). Each run carries one tone unless stated.

- ``model_gain_db`` is the amplitude of I at 2 MHz for a 2 mV tone at f_LO + 2 MHz.
  A least-squares fit of a 2 MHz sine and of the source's tone to one such
  record, with the block parameters of the model bench at tt, 868 MHz
  (ddeb77e), gave 25.3827 dB, as the bin did.
- ``model_gain_p20_db`` and ``model_gain_m20_db`` are the bins of I + jQ at
  +20 MHz and -20 MHz for tones at f_LO + 20 MHz and f_LO - 20 MHz.
  ``model_rejection_db`` is the wanted gain less the larger of the two.
- ``model_p1db_dbm`` is the available source power A^2/(8*50) at which the
  gain at f_LO + 2 MHz has fallen 1 dB below ``model_gain_db``. The sweep
  runs from -50 dBm upwards in steps of 2 to 6 dB, stops once it is past the
  point, and interpolates in dB. A sweep that never compresses fails.
- ``oob_iip3_dbm`` uses two equal tones at f_LO + 52 MHz and f_LO + 102 MHz.
  The specification's tones sit at f_LO + 50 and 100 MHz with the product at
  f_LO, but the IF of that product would be DC, where the baseband's own
  offset settles. We move both tones up 2 MHz (and the spacing to 50 MHz),
  so 2*f1 - f2 lands at f_LO + 2 MHz, a 2 MHz IF. The bin of I + jQ there is
  referred to the input through ``model_gain_db``, and
  IIP3 = P_in + (P_in - P_im3)/2 per tone in available power. The runs are
  at -40, -35, -30, -25 and -20 dBm per tone, each with 1.3 us of settling
  before its window, because the decaying start-up of the two strong tones
  otherwise reaches the weak 2 MHz bin (with 0.3 us, IM3 grew 4.6 dB per dB
  between -35 and -30 dBm on the block parameters of the lna as matched at
  ss and 85 C). The figure is taken at the lower level of the first
  neighbouring pair between which IM3 grows 3 dB per dB within 0.1 dB, and
  the bench fails if no pair does. At the highest levels the buffers clip on
  the blockers' baseband current.
- ``gain_sweep(params, offsets, folder)`` gives the gain to I + jQ for one
  tone at each offset from f_LO, read at the signed offset.

Parameters
----------

A parameter set is one JSON object with exactly the keys of
``tests/cases/model_params_example.json``, in SI units. A missing, unknown,
non-finite or non-positive value is refused. The eight polynomial
coefficients may take either sign. f_LO must be a whole number of MHz, so
the window stays coherent.

The example file holds illustrative values near the design, not values from
a block simulation. Its g3_cs is +0.1 A/V^3, compressive for the inverting
CS branch. With g3_cs at -0.1 A/V^3 the CS branch expands. The same command on a copy
of the file with that value read a gain of 22.87 dB at -20 dBm and 31.87 dB
at 15 dBm, and ``model_p1db_dbm`` failed.

Results with the example parameters
-----------------------------------

From ``python3 -m texwur.model tests/cases/model_params_example.json build/model``
(T_LO/128, f_LO = 868 MHz):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - model_gain_db
     - 22.87 dB
   * - model_gain_p20_db
     - 4.66 dB
   * - model_gain_m20_db
     - 6.22 dB
   * - model_rejection_db
     - 16.64 dB
   * - model_p1db_dbm
     - -25.0 dBm
   * - oob_iip3_dbm
     - -3.2 dBm (at -35 dBm per tone, IM3 slope 3.00)

The example's buffer cubic (k3_buffer = -2e7 per A^2) is far stronger than
the buffers' own, which sets both of the last two figures.

The full figure set took 73.4 CPU-seconds in one process, about 2.8
CPU-seconds a run.

Four-path filter check
----------------------

``python3 -m texwur.model bank build/bank`` runs the bank alone against the
single-ended 4-path filter of Wide-band CMOS receivers, section 5.1, with
R_LNA = 100 ohm, R_SW = 10 ohm, C_BB = 50 pF and f_LO = 600 MHz. A Norton
source with R_LNA across it drives X with thirteen tones in one run, at 0 to
12 MHz and 250 MHz above f_LO. The 4-path response carries a tone only to
frequencies 4*f_LO apart, so the tones do not mix.

.. list-table::
   :header-rows: 1

   * - Figure
     - Formula
     - Model
     - Book's circuit run
   * - In-band node impedance
     - 82.8 ohm (5.8)
     - 82.85 ohm
     - 75.9 ohm
   * - Half-bandwidth (-3 dB)
     - 7.23 MHz (5.7)
     - 7.65 MHz
     - 8.05 MHz
   * - Node impedance at 250 MHz offset
     - 9.40 ohm (5.6), 9.1 ohm far out
     - 9.58 ohm
     - 10 ohm far out

The formulas drop the harmonic terms of the filter's input impedance. Those
terms widen the band by a few per cent and leave the in-band value nearly
unchanged for M = 4, so ``tests/test_model.py`` holds the in-band impedance
to 3 %, the half-bandwidth to 10 % and the 250 MHz value to 3 % of (5.6).
The book's own transistor run lost more in band than either. At T_LO/256 (``--steps 256``) the model gave
82.81 ohm, 7.67 MHz and 9.52 ohm.

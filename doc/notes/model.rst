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
     - C_couple from each LNA output to sw_p and sw_n (c_sw to ground), eight switches of R_mixer, and at each of i_p, i_n, q_p and q_n the node's C_mx and its buffer's input (r_buffer, with r_branch in series with c_branch beside it)
   * - ``texwur_buffer``
     - current gain k_buffer on the current into its input, with its polynomial and its clip at the bias current, into R_B || C_B, which returns through the load switch's r_top, beside c_load
   * - ``texwur``
     - the top level that wires the blocks
   * - ``texwur_tb``
     - testbench: parameters and up to four source tones from plusargs, the time steps, the record
   * - ``texwur_bank_tb``
     - the bank alone, fed by a Norton source with r_lna across it

The equations are those of the circuit:

- Each branch current is i = gm*v + g2*v^2 + g3*v^3 with v the voltage at X,
  injected into its output node. gm_cg is positive and gm_cs negative. A
  branch compresses when its g3 has the opposite sign to its gm.
- The mixer's map is that of the circuit. sw_p reaches i_p, q_n, i_n and q_p
  on phases 0 to 3, and sw_n the opposite output, so a tone above the LO
  comes out at a positive frequency of I + jQ.
- A buffer's input is r_buffer to AC ground with a series r_branch and
  c_branch beside it. A common-gate input's conductance rises above its
  load's pole, because the load's voltage no longer opposes the device's
  current there, and the branch carries that rise. The current i into
  r_buffer and the branch gives p = k_buffer*i + k2_buffer*i^2 +
  k3_buffer*i^3 to the load, clipped at the bias current by
  i_out = p/(1 + (p/i_buffer)^8)^(1/8). The load is R_B || C_B in series
  with r_top (the hvt load switch) to AC ground, with c_load at the output,
  so current into the input raises the output. The eighth-power knee bends the current by less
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

The buffer against offset
-------------------------

The first model read C_mx as Im(Y)/w of the buffer node at 2 MHz. That
gave 21 pF against the drawn 10 pF, because at the IF the buffer's input
carries the reactive part of its load's pole, and the model fell 5 to 8 dB
below the transistors at 50 to 100 MHz offset. The block simulations now
take the node's admittance at 2, 20, 52 and 102 MHz and fit
Y = G0 + G1 jwt/(1 + jwt) + jwC to it (``blocks.buffer_input``), and the
output impedance at the same points to R_B || C_B in series with r_top,
beside the detector's 1 pF (``blocks.buffer_output``). At tt, 868 MHz the
fits gave C_mx 10.3 pF, r_buffer 324 ohm, r_branch 2.14 kohm with 11.1 pF,
R_B 3.80 kohm, C_B 11.0 pF and r_top 105 ohm, and met every point within
1 % (the records of the model bench at tt, 868 MHz, at aef13d1).

The model bench holds the model to the transistors at f_LO + 20, 52 and
102 MHz, one small tone at each in one record on either side, as the
project row model_offset_agreement (at most 1 dB at tt, 868 MHz). It is
not met yet and stands in the pending list.

.. list-table::
   :header-rows: 1

   * - Attempt
     - +20 MHz
     - +52 MHz
     - +102 MHz
     - Run
   * - transistors
     - 8.78 dB
     - -1.03 dB
     - -7.91 dB
     - model bench, tt, 868 MHz, at aef13d1
   * - 1: C_mx and the input branch from the fit
     - 7.95 dB
     - -3.03 dB
     - -11.22 dB
     - the same run
   * - 2: and the load switch's r_top in the output
     - 7.84 dB
     - -2.68 dB
     - -9.60 dB
     - model bench, tt, 868 MHz, at f508418
   * - 3: and a dead time of 4 steps (36 ps) in each phase
     - 8.16 dB
     - -2.06 dB
     - -9.00 dB
     - the same, with a trial LO module that was not kept

With the buffer fitted within 1 % at every offset, the remaining 1 to
1.7 dB lies ahead of the mixer. The model's phases are ideal 25 % windows,
while the transistors' bank and mixer switches are off for about 30 ps
between phases and turn on and off over their edges, so the bank filters
less out of band. A dead time of 36 ps closed about 0.6 dB of it and raised
the in-band gain 0.27 dB. Measuring the dead time and the edges at the run's
corner and giving them to the model is the next attempt.

The transistors' own out-of-band IIP3 came from ``datasheet/iip3.sp`` at
tt, 868 MHz (the datasheet's iip3 bench at e95e19b): +2.35 dBm at
-33 dBm per tone and +1.66 dBm at -27 dBm, with IM3 growing 3.23 dB per dB
between the two. The model gives +8.50 dBm at -40 dBm (f508418's run).
Alone, the LNA's polynomials give +13.6 dBm and the buffers' polynomials
and clip +6.1 dBm, so the buffers set the model's figure. The model's
figure is well above the transistors', because the mixer's and the bank's
switches are linear in the model. The stretch row stays the model's.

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
single-ended 4-path filter of Wideband CMOS Receivers, section 5.1, with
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

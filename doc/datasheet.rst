texwur datasheet
================

texwur is the RF front end of a wake-up receiver, a hard SKY130 macro. It
takes a 50 ohm antenna signal at 400 to 900 MHz to a differential I/Q
baseband around a 2 MHz IF, with more than 18 dB of voltage gain, for an
OOK detector. It sleeps at leakage level with ``en`` low and is awake within
1 us of ``en`` rising.

The band follows the LO. A shunt 4-phase N-path bank (four lvt switches with
80 pF MIM capacitors) sits at the input node X of a noise-cancelling
common-gate/common-source balun LNA, where it presents a high impedance near
f_LO and about its switch resistance elsewhere. The LNA's two outputs drive a
current-driven 4-phase passive mixer through coupling capacitors. Each of its
four outputs has a 10 pF capacitor to vss for the currents at 2 f_LO and
above, and a common-gate current buffer whose load R_B || C_B sets a 3.4 MHz
baseband pole. The LO path is built from transistors: a clock receiver and a
TSPC divide-by-two take the 2 f_LO clock to I and Q, static gates form four
non-overlapping 25 % phases, and tapered drivers serve the bank and the
mixer apart. The LO path sits behind an hvt header that ``en`` opens.

The lna with its bank, the mixer, the four buffers and the bias block are
drawn, and every chain bench simulates them from their extracted layouts.
phgen and lodrv are drawn but stay schematics in the chain until their
drivers are sized for the drawn wiring, and lodiv is not drawn yet. The
figures below name the netlists that made them.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
   * - rf_in
     - input
     - 50 ohm antenna, DC-blocked on chip by 40 pF
   * - clk_p, clk_n
     - input
     - complementary rail-to-rail clock at 2 f_LO (0.8 to 1.8 GHz)
   * - en
     - input
     - CMOS enable, high is awake
   * - ibias
     - input
     - 20 uA reference sunk while awake
   * - bb_ip, bb_in
     - output
     - I baseband, differential, for a 1 pF detector input
   * - bb_qp, bb_qn
     - output
     - Q baseband, differential, for a 1 pF detector input

Interface
---------

Figures at tt, 1.8 V, 27 C unless stated. Items without a figure are not
measured yet.

.. list-table::
   :header-rows: 1

   * - Pin
     - Figure
     - Value
     - Run
   * - bb_ip, bb_in, bb_qp, bb_qn
     - output impedance, each to AC ground
     - 3.80 kohm (R_B) || 11.0 pF, in series with 105 ohm, beside the 1 pF load
     - model bench's block fit, 868 MHz, at aef13d1
   * - bb_ip, bb_in, bb_qp, bb_qn
     - common mode
     - 1.21 V (tt), 1.08 V (ss) to 1.35 V (ff)
     - rx in the CI run of ddeb77e
   * - clk_p, clk_n
     - clock power drawn from the two sources
     - 5.5 uW at 433 MHz, 11.2 uW at 868 MHz
     - rx at tt at b5896d6 (make rx)
   * - clk_p, clk_n
     - input capacitance
     -
     -
   * - ibias
     - voltage at the pin while 20 uA is sunk
     - 1.06 V
     - rx at tt at b5896d6 (make rx)
   * - ibias
     - compliance (least voltage with the mirror in saturation)
     -
     -
   * - en
     - switching threshold and input capacitance
     -
     -
   * - macro
     - size and pin positions
     -
     - comes with the assembled macro

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply vdd
     - 1.7 to 1.9 V
   * - Temperature
     - -40 to 85 C
   * - f_LO
     - 400 to 900 MHz
   * - Clock
     - 0 V to vdd at 2 f_LO, 50 ps edges (10 to 90 %), 100 ohm source, 48 to 52 % duty
   * - ibias
     - 20 uA, switched with ``en`` through a 1 Mohm source
   * - en
     - 0 V or vdd, 1 ns edges
   * - Baseband load
     - 1 pF on each output

Results
-------

Every row of the specification is below with its typical figure at tt,
1.8 V, 27 C, and its worst figure over its own corners and conditions (tt;
ss at 1.7 V and -40 C; ff at 1.9 V and 85 C) with its margin. The chain's
figures come from transistors with the lna, the mixer and the buffers
extracted and the LO path and bias as schematics. The model rows come from
the real-number model, whose parameters are taken from block simulations
at the same corner. The crossing columns are empty, because the crossings
have not been run again with the drawn mixer and buffers. The table is
generated into ``doc/results.csv`` by ``make results`` from the values of
the runs that it names, and the README's table is made from the same file.

.. csv-table::
   :file: results.csv
   :header-rows: 1

Noise figure
------------

The noise figure is an estimate. ngspice has no periodic noise analysis and
its devices are silent in transient, so the estimate is put together from
parts:

- the LNA's noise factor from .noise with the bank held off, referred to the
  50 ohm source at T0 = 290 K whatever the corner's temperature,
- divided by the square of the bank's in-band loss, which transients with
  the bank running and held off give,
- times pi^2/8 for what the 25 % mixer folds onto the IF from 3 f_LO,
  5 f_LO and above,
- plus the mixer's and buffers' noise from .noise with one mixer phase
  held on, referred through the switching conversion gain of a transient.

The figure is single-sideband on I + jQ, so the source's noise counts in
the upper sideband alone.

Further figures
---------------

These figures carry no limit of the specification. Each names the run that
made it. "make datasheet at d5951dd" is ``make datasheet`` on that commit,
whose circuits and benches are those of the CI run below, and its model runs
were made at ddeb77e, the commit of that CI run.

Power by block
~~~~~~~~~~~~~~

From the sweep bench, which feeds each block's supply through its own
zero-volt probe (tt, 1.8 V, make datasheet at d5951dd):

.. list-table::
   :header-rows: 1

   * - Block
     - 433 MHz (mW)
     - 868 MHz (mW)
   * - lna (bank, M1, M2, loads, replicas)
     - 11.87
     - 11.87
   * - four buffers
     - 1.07
     - 1.07
   * - LO path (lodiv, phgen, lodrv)
     - 4.08
     - 8.04
   * - bias
     - 0.16
     - 0.16
   * - total
     - 17.18
     - 21.14

The mixer draws no supply current. The clock sources and ibias are left out.

Baseband DC and common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rx bench prints the mean of each differential output and the common
mode of the four outputs over its window (CI run of ddeb77e):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Differential DC offset, I and Q, eight mismatch samples (tt, 868 MHz)
     - I from -23.0 to +7.6 mV (sigma 12.3 mV), Q from -23.7 to +19.6 mV (sigma 13.3 mV)
   * - Differential DC offset without mismatch
     - within 3.4 mV at every corner (-3.3 mV on I at ss, 868 MHz)
   * - Output common mode
     - 1.08 V (ss) to 1.35 V (ff), 1.21 V at tt, 1.02 V at ss and 85 C

Each output sits about 0.6 V below vdd, set by its R_B and its buffer's
bias current, so a 1 % mismatch of either moves the differential output by
about 6 mV. The OOK detector should take the baseband through a coupling
capacitor or cancel its offset.

Gain, match and rejection against offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sweep bench drives the chain with twelve tones of 1 mV at once, at
offsets from f_LO chosen so that no two are mirror images, and reads each
one's gain on I + jQ and S11 at its own frequency (tt, 868 MHz, make
datasheet at d5951dd):

.. list-table::
   :header-rows: 1

   * - Offset (MHz)
     - Gain (dB)
     - Below +2 MHz (dB)
     - S11 (dB)
   * - +2
     - 25.83
     - 0
     - -9.27
   * - -3
     - 24.87
     - 0.96
     - -14.80
   * - +5
     - 21.88
     - 3.95
     - -7.28
   * - -7
     - 19.62
     - 6.21
     - -12.98
   * - +10
     - 16.01
     - 9.83
     - -5.98
   * - -13
     - 13.58
     - 12.25
     - -9.65
   * - +20
     - 8.79
     - 17.04
     - -5.53
   * - -25
     - 6.81
     - 19.02
     - -7.66
   * - +40
     - 1.66
     - 24.17
     - -5.59
   * - -50
     - 0.12
     - 25.71
     - -6.80
   * - +80
     - -5.38
     - 31.21
     - -5.71
   * - -100
     - -6.70
     - 32.53
     - -6.44

The match is best a few MHz below f_LO. X carries about 1.4 pF, and the
bank's reactance cancels that capacitance below f_LO and adds to it above,
so S11 at f_LO + 2 MHz (the specification's point) is on the worse side.
Out of band the bank shunts X with its switch resistance and reflects most
of the power, which is the filter at work.

Compression and intermodulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors
     - Model
   * - In-band P1dB, tone at f_LO + 2 MHz, 868 MHz
     - -19.5 dBm
     - -19.9 dBm
   * - Gain at f_LO + 20 MHz, 868 MHz
     - 8.78 dB
     - 6.81 dB
   * - Gain at f_LO - 20 MHz, 868 MHz
     - 9.11 dB
     - 8.23 dB
   * - Out-of-band IIP3, tones at f_LO + 52 and + 102 MHz, 868 MHz
     - not simulated
     - +15.3 dBm
   * - Out-of-band IIP3, 433 MHz
     - not simulated
     - +13.9 dBm

The transistors' compression point comes from nine runs of the compression
bench at tt (make datasheet at d5951dd), and their gains at +/- 20 MHz from
the rx bench at tt in the CI run of ddeb77e. The chain compresses where each
buffer's signal current approaches its 153 uA bias, at about 0.65 V of
swing on each output. The model's figures come from the model bench at tt
(make datasheet, model at ddeb77e). Its out-of-band IIP3 is taken with the
tones 2 MHz above the specification's f_LO + 50 and + 100 MHz, so that the
third-order product falls at a 2 MHz IF rather than at DC. The blockers'
own baseband current clips the model's buffers from about -20 dBm per tone,
where the model's IM3 grows faster than 3 dB per dB, which bounds the
blocker level that the receiver takes whatever the IIP3.

Supply network
~~~~~~~~~~~~~~

Every other bench feeds the macro from an ideal supply. The supply bench
repeats the rx bench with vdd fed through 0.5 ohm and 2 nH (a bond wire with
its pad and package trace) and no decoupling beyond the macro's own, which
is its devices' and wires' capacitance to vss and the 20 pF MIM on the LO
domain behind the header (tt, 868 MHz, make datasheet at d5951dd):

.. list-table::
   :header-rows: 1

   * - Figure
     - Ideal supply
     - 0.5 ohm and 2 nH
   * - Gain (dB)
     - 25.85
     - 25.98
   * - S11 (dB)
     - -9.27
     - -9.24
   * - Rejection (dB)
     - 16.73
     - 16.72
   * - Power (mW)
     - 21.14
     - 21.08
   * - Mean droop inside the macro (mV)
     -
     - 5.9
   * - Ripple inside the macro, peak to peak (mV)
     -
     - 10.5

The ideal-supply figures are the rx bench's at the same corner in the CI run
of ddeb77e.

Real-number model
-----------------

The model in ``model/`` is real-valued SystemVerilog, one module a block, run
in Icarus at a step of T_LO/128 (see the model note). The model bench takes
its parameters from block simulations of the transistors at the run's
corner: an ac deck of the lna (three excitations give its admittance at X,
lna_p and lna_n, and a fourth with one bank phase held on gives R_bank and
C_BB), a two-tone transient of the lna at f_LO + 52 and + 102 MHz for the
branches' second- and third-order terms, and an ac and dc deck of the mixer
with its buffers. At tt, 868 MHz (make datasheet, model at ddeb77e):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - C_in, c_x
     - 42.7 pF, 1.39 pF
   * - r_lna (input resistance at X)
     - 42.3 ohm
   * - R_bank, C_BB
     - 19.1 ohm, 84.5 pF
   * - CG branch: g_m, r_out, c_out, g3
     - 20.4 mS, 399 ohm, 0.18 pF, -0.74 A/V^3
   * - CS branch: g_m, r_out, c_out, g3
     - -63.5 mS, 88.7 ohm, 0.38 pF, -1.41 A/V^3
   * - Mixer: C_couple, c_sw, R_mixer, C_mx
     - 10.1 pF, 0.24 pF, 15.3 ohm, 21.0 pF
   * - Buffer: r_in, k, bias current
     - 320 ohm, 0.906, 153 uA
   * - R_B, C_B
     - 3879 ohm, 10.5 pF

C_mx reads twice its drawn 10 pF at the IF, because the buffer's input
carries its load's pole. The CS branch's g3 has the sign of its g_m, so
that branch expands slightly at these levels while the CG branch compresses.

The model agrees with the transistors within 0.5 dB in band: 25.38 against
25.85 dB at 868 MHz and 26.03 against 26.48 dB at 433 MHz. It holds that
agreement to about 10 MHz from f_LO. Beyond 20 MHz it falls off faster than
the transistors, by 5 to 8 dB at 50 to 100 MHz (see the plot below), because
C_mx is taken at the IF.

Curves
------

Each plot is drawn by ``make plots`` (``python3 -m texwur.plots``) from the
runs that its title names.

.. figure:: gain-offset.png

   Gain to I + jQ against offset from f_LO at 433 and 868 MHz: transistors
   (the sweep bench's tones) and the model (one tone a run, every 5 MHz).

.. figure:: s11-frequency.png

   S11 at each tone of the sweep bench, against frequency.

.. figure:: compression.png

   Gain at f_LO + 2 MHz against the source's available power, with the
   transistors' and the model's 1 dB compression points.

.. figure:: wake.png

   The baseband's magnitude ``|I + jQ|`` after ``en`` rises at tt, 868 MHz. The
   wake bench takes its time from the same record with the fitted image and
   offset removed, which leaves out the ripple seen here.

.. figure:: noise-terms.png

   Terms of the noise factor at each corner: the LNA with the bank's loss
   and the mixer's folding, and the mixer and buffers.

.. figure:: lna-layout.png

   The drawn lna: the bank as a cross of four arms around X, each a switch
   and its C_BB, and the LNA core to its west.

Logic
-----

texwur has no synthesized logic. The LO path (divider, phase gating and
drivers) is built from transistors as the specification asks, so the kit's
OpenROAD flow and an Icarus reset test have nothing to judge.

Verification
------------

CI (``.ci/run``) runs the tests, draws the lna and runs ``signoff run`` on
the chain and on the lna alone: every row at tt, ss and ff, the mismatch
samples, DRC and LVS of the lna, and the four planted faults. The CI run
of ddeb77e on a clean clone ended SIGNOFF PASS for both in 23.6 minutes.
The crossings, the curves above and the supply case are runs outside CI,
named where they are used. We did not simulate the out-of-band IIP3 on
transistors, mismatch beyond the eight samples at tt, or the chain with the
mixer and buffers drawn, which stay schematics with estimated bottom plates
and wire loads.

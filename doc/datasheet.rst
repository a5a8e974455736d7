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

The table is written by ``make plots`` (``python3 -m texwur.plots``) into
``doc/tables/interface.csv``, and each row names the run that gave it. The
two ibias rows' figures are withdrawn from the committed table until
``make datasheet`` and ``make plots`` run again. The interface bench
(``datasheet/interface.sp``) instances the top level at tt, ss and ff with
an 868 MHz LO. Its first transient runs the clocks and reads the charge that
each clock source delivers on every edge, and the ibias pin's voltage while
its reference is ramped through 20 uA at the pin. The second parks the
clocks, takes ``en`` from vdd to 0 V and back over 20 us each way, reads
``en`` where the enable buffer's output ``en_l`` crosses vdd/2, and then
reads the charge of six 1 ns edges of ``en``.

.. csv-table::
   :file: tables/interface.csv
   :header-rows: 1

- The ibias figure is the voltage at which the macro takes its 20 uA. The
  reference source must deliver 20 uA into the pin at that voltage, so a
  source that pushes current from vdd must stay in regulation with only
  the headroom of the next row across it, whose least value over the
  corners is the compliance that the source needs. The pin is a
  diode-connected NMOS, so the voltage rises with the current.
- The two ``en`` thresholds differ because the first inverter of the enable
  buffer is weak near its switching point, so its output lags a ramp. The
  buffer has no hysteresis, and a faster ramp widens the gap. A CMOS driver
  that goes from rail to rail is well clear of both levels.
- Input capacitance is the charge drawn over the voltage step of each edge,
  averaged over the edges, so it contains the gates' Miller charge.
- The macro's size and pin positions are not measured until the macro is
  assembled.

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
figures come from transistors with the lna, the mixer, the buffers and
the bias block extracted and the LO path as schematics. The model rows come
from the real-number model, whose parameters are taken from block
simulations at the same corner. The crossing columns hold the worst of the
crossing runs (``make crossings`` at 1c8e891, before the bias block was
drawn and resized; the crossings note defines each crossing). The table is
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

These figures carry no limit of the specification. Each table below is
written by ``make plots`` into ``doc/tables/`` from the runs of ``make
datasheet`` and of the last signoff run, and its last row or its Run column
names those runs with the label that ``make plots`` was given. The
datasheet runs were made at tt at 3ae046e, and the rx and nf runs by
``signoff sim signoff/texwur.toml rx nf --samples 8`` on the same commit, in
place of a whole signoff run. The circuits and benches of 3ae046e are those
of the CI run of ae7caee that the results table names.

Power by block
~~~~~~~~~~~~~~

The sweep bench feeds each block's supply through its own zero-volt probe.
The mixer draws no supply current, and the clock sources and ibias are left
out.

.. csv-table::
   :file: tables/power-by-block.csv
   :header-rows: 1

Baseband DC and common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rx bench prints the mean of each differential output and the common
mode of the four outputs over its window.

.. csv-table::
   :file: tables/baseband-dc.csv
   :header-rows: 1

Each output sits about 0.6 V below vdd, set by its R_B and its buffer's
bias current, so a 1 % mismatch of either moves the differential output by
about 6 mV. The OOK detector should take the baseband through a coupling
capacitor or cancel its offset.

Gain, match and rejection against offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sweep bench drives the chain with twelve tones of 1 mV at once, at
offsets from f_LO chosen so that no two are mirror images, and reads each
one's gain on I + jQ and S11 at its own frequency. The third column is the
rejection of each tone against the tone at +2 MHz.

.. csv-table::
   :file: tables/gain-offset.csv
   :header-rows: 1

The match is best a few MHz below f_LO. X carries about 1.4 pF (c_x in the
model's parameters), and the bank's reactance cancels that capacitance
below f_LO and adds to it above, so S11 at f_LO + 2 MHz (the
specification's point) is on the worse side. Out of band the bank shunts X
with its switch resistance and reflects most of the power, which is the
filter at work.

Compression and intermodulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :file: tables/compression.csv
   :header-rows: 1

The transistors' in-band gains are those of the model bench's own chain
run, their compression point comes from nine runs of the compression bench,
and their gains at +/- 20 MHz from the rx bench. The chain compresses where
each buffer's signal current approaches its bias current (about 150 uA), at
about 0.6 V of swing on each output. The model's out-of-band IIP3 is taken
with the tones 2 MHz above the specification's f_LO + 50 and + 100 MHz, so
that the third-order product falls at a 2 MHz IF rather than at DC. The
transistors' IIP3 was not simulated, because the iip3 bench is not part of
``make datasheet``.

Supply network
~~~~~~~~~~~~~~

Every other bench feeds the macro from an ideal supply. The supply bench
repeats the rx bench with vdd fed through 0.5 ohm and 2 nH (a bond wire with
its pad and package trace) and no decoupling beyond the macro's own, which
is its devices' and wires' capacitance to vss and the 20 pF MIM on the LO
domain behind the header. The ideal-supply column is the rx bench at the
same corner.

.. csv-table::
   :file: tables/supply.csv
   :header-rows: 1

Real-number model
-----------------

The model in ``model/`` is real-valued SystemVerilog, one module a block, run
in Icarus at a step of T_LO/128 (see the model note). The model bench takes
its parameters from block simulations of the transistors at the run's
corner: an ac deck of the lna (three excitations give its admittance at X,
lna_p and lna_n, and a fourth with one bank phase held on gives R_bank and
C_BB), a two-tone transient of the lna at f_LO + 52 and + 102 MHz for the
branches' second- and third-order terms, and an ac and dc deck of the mixer
with its buffers.

.. csv-table::
   :file: tables/model-parameters.csv
   :header-rows: 1

The CS branch's g3 has the sign of its g_m, so that branch expands slightly
at these levels while the CG branch compresses.

The model's in-band gain is within 0.6 dB of the transistors' at both
frequencies (the compression table). Out of band it reads low. In the
model bench at tt, 868 MHz at 3ae046e it gave 4.67 dB against 5.72 dB at
f_LO + 20 MHz, -5.90 against -4.14 dB at + 52 MHz and -12.85 against
-11.04 dB at + 102 MHz, which misses the project's 1 dB offset agreement
row (model_offset_agreement in the results table).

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

The layout pictures are drawn by ``make layout-plots`` (``layout/plot.py``)
from the GDS of ``make layout``, with each block outlined and named.

.. figure:: lna-layout.png

   The drawn lna: the bank as a cross of four arms around X, each a switch
   and its C_BB, and the LNA core to its west.

.. figure:: mixer-layout.png

   The drawn mixer: the two switch quads between the coupling capacitors
   and the four C_mx arrays.

.. figure:: cbuf-layout.png

   One drawn current buffer, instanced four times: C_B beside its devices
   and poly resistors.

Logic
-----

texwur has no synthesized logic. The LO path (divider, phase gating and
drivers) is built from transistors as the specification asks, so the kit's
OpenROAD flow and an Icarus reset test have nothing to judge.

Verification
------------

CI (``.ci/run``) runs the tests, draws the leaves and runs ``signoff run``
on every configuration side by side: the chain (every row at tt, ss and ff,
the mismatch samples and three planted faults), the lna alone with the
bank_via fault, the mixer and buffers, the bias block and the LO leaves,
each drawn leaf with DRC in both decks and LVS. The CI run of a534b67 on a
clean clone ended SIGNOFF PASS for bias, baseband and lna and SIGNOFF OPEN
for lo and texwur, with every open item in the pending list, in 26.4
minutes. The crossings, the curves above and the supply case are runs
outside CI, named where they are used. We did not simulate the out-of-band
IIP3 on transistors in CI, mismatch beyond the eight samples, or the chain
with the LO path extracted, which it simulates as schematics with
estimated wire loads.

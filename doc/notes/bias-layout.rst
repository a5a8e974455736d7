Layout of the bias block
========================

The bias block is drawn by ``layout/bias.tcl`` from the kit's device
generators with the procedures of ``layout/library.tcl``. ``make layout``
writes ``build/layout/bias.gds`` and the merged extraction
``build/layout/bias_merged.spice``, which ``signoff/bias.toml`` judges alone
and the chain benches of ``signoff/texwur.toml`` simulate. The cell is
214.8 by 179.5 um.

.. image:: ../bias-layout.png

Floorplan
---------

Every device terminal goes by metal 2 to a vertical metal 3 bus of its net,
and the fifteen buses share one channel. Every port is labelled on the top
of its bus.

- The MIM capacitors lie west of the channel: the decoupling on vdd_lo, the
  buffers' gate filter on vb_cb and the capacitor on the mirror gate. Bottom
  plates on vss reach the vss bus on metal 3. The other plates cross the
  channel on metal 4 to their buses, and the mirror capacitor's bottom plate
  (vdd) comes up to metal 4 on the generator's contact strip.
- East of the channel one substrate ring holds the NMOS: the reference pair
  at the bottom, the sleep clamps, the enable inverters' NMOS, the buffer
  replica and the three poly resistors.
- One n-well above holds every PMOS: xpoff, the enable inverters' PMOS, the
  mirror row and the header's rows at the top, next to the vdd_lo and vdd
  buses. vdd and vdd_lo run on 3 um buses, and each header row reaches them
  by 1.2 um taps with via arrays.
- N-tap strips cross the well between the groups and after every second
  header row, so that every diffusion is within 15 um of a tap (LU.3).

Matching
--------

- The nine PMOS mirror units (xpref, xpcg, xpcs0 to xpcs4, xpcb0 and xpcb1,
  24/3 um each) are one row of generator fingers on shared sources: two 12 um
  fingers to each unit around its own drain column, in the order cs cb cs cg
  ref cs cs cb cs, with a dummy finger at each end whose gate is tied to
  vdd. Every group's centroid lies within one unit of the reference's. Each
  drain column rises on metal 3 to a track of its net above the row.
- The reference pair (40/4 um each) is one row of 10 um fingers, two pairs
  to each device in the order ABBA, with a dummy finger at each end tied to
  vss.
- The header (1200/0.5 um) is four rows of 60 fingers of 5 um.
- The capacitors are 28.75 um units for the decoupling, and single units for
  the 22 um filter and the 10 um mirror capacitor.

The schematic lists what is drawn, so that LVS compares like with like. The
decoupling was one 100 um plate (20.06 pF in the kit's model) and is twelve
28.75 um units (20.05 pF). The mirror and reference devices carry their
finger counts and the dummies, and the header its 240 fingers. The mirror
and the reference pair were also resized for the ratio row (note on the bias
mirror ratios).

Library
-------

The block added general procedures to ``layout/library.tcl``: ``mos`` (the
device with its gate bars and straps, as every leaf draws it, with a margin
for wide straps), ``tap`` and ``tap_mos`` for bus taps, ``resistor``,
``mim_array`` and ``mim_box`` for MIM unit arrays with the pitch as an
argument, and ``finger_row``, ``column_x``, ``column_via``, ``row_gates``
and ``tie_gate`` for rows of fingers whose columns are wired one by one.
The other leaves still define their own copies after sourcing the library,
so their geometry is unchanged. The XOR of the GDS of cbuf, lna, mixer,
phgen and lodrv built with the library before and after the addition was
empty (commit 73e509f).

Checks
------

``signoff run signoff/bias.toml -j 2`` at commit cb99a37 ended SIGNOFF PASS:
zero DRC errors in KLayout's deck and in Magic's rules, LVS matched (45
devices and 10 ports), 2658 fF of wiring capacitance in signoff's own
extraction, and every row met on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - mirror_ratio, worst of 8 samples
     - 5 %
     - 2.70 %
     - 2.38 %
     - 3.77 %
   * - mirror_ratio, least of 8 samples
     -
     - 0.45 %
     - 0.73 %
     - 1.77 %
   * - sleep_own
     - 20 nA
     -
     -
     - 0.264 nA
   * - sleep_header
     - 60 nA
     -
     -
     - 0.589 nA

Without mismatch (``signoff sim signoff/bias.toml bias --samples 0``, same
commit) the reference current is 19.34, 19.29 and 19.38 uA at tt, ss and
ff, and the errors of ib_cg, ib_cs and rep_cb are +1.13, +0.95 and +1.13 %
at tt, -0.70, -1.12 and -0.71 % at ss, and +2.37, +2.23 and +2.37 % at ff.

The bias bench holds each output at its operating voltage with its own next
stage (M1's replica, M2's four-finger replica and divider, the four
buffers), feeds ibias through 1 Mohm and loads vdd_lo with the LO leaves'
schematics, clocks parked. rep_cb is not a port, so its current is read from
the drop across the replica's two resistor units, whose value a copy of the
same units in the bench gives from a known 40 uA. The mismatch of the two
pairs of units adds about 0.4 % sigma to that reading (the kit's 2.06 % over
the square root of each unit's area). The sleep rows are taken from the
operating point with en low and the reference let go, the state that a long
sleep reaches, where the LO domain's leakage holds vdd_lo near vss and the
header sees its full drain voltage.

Extracted wiring on the block's own nets, from the merged extraction: pref
154 fF, ibias 77 fF, vb_cb 86 fF, ib_cs 41 fF, ib_cg 19 fF and en_l 299 fF.
The estimated wire loads on the nets between blocks stay in the top level.

In the chain
------------

``signoff/texwur.toml`` gives bias its layout and extracted keys. At commit
cb99a37 we ran the rx bench at tt, 868 MHz and 27 C, the sleep bench at ff
and the wake bench at ss, 433 MHz, each once with the extracted bias and
the rx and sleep benches once more from a copy of the configuration under
``build/`` without the bias keys (the resized schematic). The first column
is the CI run of ae7caee in ``doc/results.csv``, with the first bias
schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - First schematic (CI run of ae7caee)
     - Resized schematic
     - Extracted
   * - rx gain_db, tt
     - 23.06
     - 23.447
     - 23.446
   * - rx s11_db, tt
     - -9.43
     - -9.355
     - -9.352
   * - rx power_mw, tt
     - 17.06
     - 17.605
     - 17.604
   * - sleep idd_na, ff
     - 0.75
     - 0.85
     - 1.33
   * - wake wake_ns, ss, 433 MHz
     - 572.2
     - not run
     - 705.5

- The extraction moves none of the rx figures by more than 0.003 dB or
  0.01 mW. Their change comes from the resized mirrors. ib_cg and ib_cs rise
  by about 7 % at tt (19.56 and 97.6 uA in the bias bench against 18.31 and
  91.0 uA), because the outputs sit about 1 % above ratio where the first
  ones sat 3.3 % below, and because ibias now sits at 0.66 V rather than
  1.06 V and loses less of the 20 uA in the source's 1 Mohm. That gives
  0.39 dB of gain and 0.54 mW, and moves S11 by 0.08 dB toward its limit.
- Sleep grows by 0.48 nA with the extraction, mostly in the header. The
  extraction gives it as 240 devices of 5 um, which leak 0.45 nA more at ff
  in the bias bench than the schematic's one device of 240 fingers. The
  chain's sleep bench with the first bias schematic read 0.747 nA in our
  run, as in the CI run.
- Wake at ss grows by 133 ns, because pref carries more gate (note on the
  bias mirror ratios). It keeps 295 ns of margin.

Planted fault
-------------

header_gate puts the header's gate on en_h in both ``layout/bias.tcl`` and
``spice/bias.spice``. With bias extracted in the chain a patch of the
schematic alone would not reach the simulation, because the extracted
netlist must match the schematic. The fault's entry rebuilds the block with
``make layout-bias``. We applied the patch to a copy of the worktree's
files at commit cb99a37, built the layout and ran ``signoff sim signoff/texwur.toml
sleep --corner ff --samples 0`` there. The patched layout still matched its
patched schematic, and the sleep current read 1.14 mA against the
specification's 200 nA, so spec:sleep catches it.

Commands
--------

::

    make layout-bias
    signoff run signoff/bias.toml -j 2
    signoff sim signoff/bias.toml bias --corner ss --samples 8 -j 2
    signoff sim signoff/texwur.toml rx --corner tt --samples 0 --at flo=868e6 --at temp=27 --out build/check-rx
    signoff sim signoff/texwur.toml sleep --corner ff --samples 0
    signoff sim signoff/texwur.toml wake --corner ss --samples 0 --at flo=433e6
    $PYTHON_EXE layout/plot.py build/layout/bias.gds doc/bias-layout.png

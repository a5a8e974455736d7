LO path layout
==============

phgen and lodrv are drawn by ``layout/phgen.tcl`` and ``layout/lodrv.tcl`` from the kit's device
generators, with the lna's helpers. lodiv is not drawn yet. Each device terminal goes by metal 2
to a vertical metal 3 bus of its net beside the devices, the buses of shared nets are joined by
metal 4 rails across the row, and every port is labelled on metal in the top cell.

- phgen is four identical gate cells in a row, in phase order. ckp and ckn each span their two
  gates on metal 4, the same length for both. The interlock stays in lodiv, because moving it
  would change the ports of both leaves and the top level, and the gating clocks would then be
  drawn twice as long.
- lodrv is four identical pairs of driver columns, one pair a phase, the bank driver mirrored on
  the left and the mixer driver on the right with their input buses facing. Each column holds
  the three inverters and the sleep clamp at its output. A first floorplan with the four bank
  columns beside the four mixer columns put 46 to 49 fF of wiring on each phase input.
- The mixer columns' last pull-up is eight fingers of 5 um, redrawn from six of 5.67 um when the
  schematic's mixer drivers went to 40 um for the drawn mixer's gate routes (note on the mixer
  drivers). The wiring figures below were taken before that change.

Both leaves have zero DRC errors in the kit's KLayout deck and in Magic's rules, and match their
schematics (``signoff run signoff/lo.toml --only drc,lvs,pex``).

Wiring
------

Wiring capacitance from the merged extraction, per net, summed over every capacitor on it:

.. list-table::
   :header-rows: 1

   * - Leaf
     - Net
     - Wiring
   * - phgen
     - ckp, ckn
     - 17.4 and 17.6 fF
   * - phgen
     - p0b to p3b
     - 8.6 fF each
   * - phgen
     - i, ib, q, qb
     - 10.2 fF each
   * - lodrv
     - p0b to p3b (inputs)
     - about 13.6 fF each
   * - lodrv
     - first and second stage outputs
     - 12.4 to 13.2 fF and 20.2 to 21.2 fF
   * - lodrv
     - ph0 to ph3, mx0 to mx3
     - 20.9 to 22.2 fF

signoff's extraction gives 154 fF for phgen and 789 fF for lodrv in the first floorplan
(``CELL.wiring_fF``, supply pairs included). The wiring is balanced: the phases and the driver
outputs differ by less than 0.5 fF. It is far more than 15 % of the switched capacitance of the
first stages, which the schematic sized for no wiring.

Results
-------

The lo bench of ``signoff/texwur.toml`` was run with the drawn leaves in a copy of the
configuration that gave phgen and lodrv their layout and extracted keys, one run at a time:

.. list-table::
   :header-rows: 1

   * - Leaves
     - Corner, f_LO
     - Failures
     - Widths
     - Bank dead time at turn-on, at vdd/2
   * - schematic
     - tt, 400 MHz
     - 0
     - 23.87 to 23.95 %
     - 37.1, 27.6 ps
   * - schematic
     - ff, 400 MHz
     - 0
     - 24.00 to 24.05 %
     - 17.6, 23.8 ps
   * - schematic
     - ss, 85 C, 900 MHz
     - 0
     - 20.32 to 20.36 %
     - 71.0, 51.3 ps
   * - phgen drawn
     - tt, 400 MHz
     - 208
     - 24.82 to 25.10 %
     - 7.4, -1.6 ps
   * - phgen drawn
     - ss, 85 C, 900 MHz
     - 0
     - 22.45 %
     - 37.2, 17.2 ps
   * - lodrv drawn (first floorplan)
     - tt, 400 MHz
     - 0
     - 23.20 to 23.90 %
     - 40.7, 29.2 ps
   * - phgen and lodrv drawn
     - tt, 400 MHz
     - 0
     - from 24.21 %
     - 25.6, 14.1 ps
   * - phgen and lodrv drawn
     - ff, 400 MHz
     - 0
     - from 24.22 %
     - 5.6, 13.0 ps
   * - phgen and lodrv drawn
     - ss, 85 C, 900 MHz
     - no pulses
     -
     -

- The gating clocks fall through a deliberately weak pull-down in lodiv, which trims the dead
  time. phgen's drawn wiring slows that fall by about 29 ps at tt and takes the dead time with it.
  A wider pull-down (1.8 um in place of 1.3 um, bare runs of copies of the schematic) restored
  it at tt and ff (39.2 and 35.0 ps at vdd/2), but not at ss.
- With the drawn lodrv the phases stop at 900 MHz at ss, and at tt too. The first stage (1.6/0.8
  um) does not charge its output within a pulse once the output carries about 12 fF of wiring,
  and the phase input rises in 116 ps in place of 79 ps. The drivers must be sized again for the
  drawn loads. Until they are, the texwur configuration keeps the schematics of the LO path.

Sizing for the drawn loads
--------------------------

We looked for sizes that carry the drawn wiring by scaling device widths, with their junction
areas and perimeters, in copies of the lo run folders of ``signoff sim signoff/texwur.toml lo
--samples 0 -j 1`` (commit f96ac00), run with a configuration copy that gave phgen and lodrv their
layout and extracted keys. The extracted wiring was kept as drawn, so a redraw would add a little
more. Each row below is one ngspice run of the lo deck at tt, 400 MHz and one at ss, 85 C, 900
MHz, read by the lo post script. Factors multiply the present widths: phgen's clocked pull-ups
and its NMOS stacks, lodrv's first stage (PMOS and NMOS), its second stage, and lodiv's gating
clock pull-down (1.3 um now).

.. list-table::
   :header-rows: 1

   * - phgen
     - lodrv first stage P, N
     - lodrv second stage
     - lodiv pull-down
     - tt, 400 MHz: failures, dead time at turn-on and vdd/2
     - ss, 85 C, 900 MHz: failures, widths
   * - 1
     - 1, 1
     - 1
     - 1
     - 0, 25.6 and 14.1 ps
     - no pulses
   * - 1
     - 2, 2
     - 1
     - 1
     - not run
     - no pulses
   * - N only 2
     - 2, 2
     - 1
     - 1
     - not run
     - 208, 31.3 to 33.9 % (overlap)
   * - 2
     - 2, 2
     - 1
     - 1
     - 206, 8.6 and -2.7 ps
     - 208, 17.7 to 19.7 %
   * - 2
     - 2, 2
     - 1
     - 2
     - 0, 86.7 and 75.6 ps
     - no pulses
   * - 2
     - 2, 2
     - N 1.6
     - 1.4
     - 0, 13.8 and 3.0 ps
     - no gaps
   * - 2
     - 2, 2
     - N 2
     - 1.3
     - 208, -9.1 and -19.5 ps
     - 208, 10.1 to 17.5 %
   * - 2
     - 3, 2
     - N 1.3
     - 1.4
     - 208, -5.0 and -16.1 ps
     - 208, 12.1 to 17.0 %
   * - 2
     - 4, 2
     - N 1.6
     - 1.5
     - 208, -34.2 and -45.1 ps
     - 208, 13.8 to 19.9 %
   * - 2
     - 2, 2
     - 1.5
     - 1.5
     - 0, 60.4 and 50.4 ps
     - no pulses
   * - 1.5
     - 2, 2
     - 1.3
     - 1.3
     - 0, 42.7 and 32.2 ps
     - no pulses
   * - 2
     - 2.5, 2
     - 1
     - 1.2
     - 0, 13.4 and 2.3 ps
     - 208, 13.0 to 16.2 %
   * - 2.5
     - 2, 2
     - 1
     - 1.3
     - 0, 43.4 and 32.2 ps
     - no gaps
   * - 2
     - 2, 1
     - 1
     - 1.5
     - 206, -10.6 and -21.9 ps
     - no gaps
   * - 2
     - 3, 1
     - 1
     - 1.6
     - 206, -40.0 and -51.1 ps
     - no gaps

At ss the narrowest pulses were always ph0, ph1, mx0 and mx1 (17.8 % against 19.6 % for the
others in the fourth row). Their selects qb and i leave lodiv one inverter ahead of q and ib,
so at ss they change before the slowed gating clocks have fallen. In the runs below lodiv's i
and qb output inverters are also halved (2/0.8 um in place of 4/1.6 um), which holds those
selects back.

.. list-table::
   :header-rows: 1

   * - phgen
     - lodrv first stage P, N
     - lodrv second stage
     - lodiv pull-down
     - tt, 400 MHz: failures, dead time at turn-on and vdd/2
     - ss, 85 C, 900 MHz: failures, widths
   * - 2
     - 2, 2
     - 1
     - 1.3
     - 0, 44.0 and 32.6 ps
     - no pulses
   * - 2
     - 2, 2
     - 1
     - 1
     - 206, 9.5 and -1.8 ps
     - 208, 18.2 to 19.3 %
   * - 2
     - 2, 2
     - 1
     - 1.15
     - 0, 28.7 and 17.4 ps
     - 208, 10.0 to 11.7 %
   * - 2
     - 2, 2
     - N 1.3
     - 1.15
     - 207, 5.4 and -5.3 ps
     - 208, 16.1 to 17.4 %
   * - 2
     - 2, 2
     - N 1.6
     - 1.15
     - 206, -10.3 and -20.7 ps
     - 208, 19.0 to 20.1 %
   * - 2
     - 2, 2
     - N 1.6
     - 1.3
     - 208, 5.1 and -5.5 ps
     - 208, 9.8 to 13.8 %
   * - 2
     - 2, 2
     - 1.4
     - 1.15
     - 0, 29.3 and 19.0 ps
     - 208, 10.9 to 13.5 %
   * - 2
     - 2.5, 1
     - N 2
     - 1.6
     - 206, -86.8 and -97.0 ps
     - 208, 13.6 to 19.9 %
   * - 2
     - 2, 1
     - N 2
     - 1.8
     - 206, -53.3 and -63.7 ps
     - no pulses

No set holds both ends. The widest ss pulses (19.0 to 20.1 %) come with overlapping phases at
tt, and every set with 17 ps or more at vdd/2 at tt gives ss pulses of 13.8 % or less, or none.
The tt dead time moves far with small changes (28.7, 5.4 and -10.3 ps for second stage
pull-downs of 1, 1.3 and 1.6 times, pull-down 1.15). In those three tt runs ckn crosses vdd/2
about 20 ps after ckp, and p0b rises as p1b falls, so phgen hands on no dead time. All of it is
the difference between the rising and the falling path through the drivers, about 250 ps each,
and that difference grows two to three times at ss, 85 C, where it comes out of the window. With
the drawn loads the dead time has to come from the interlock, whose delay scales with the
corner far less, and the drivers have to be balanced so that they add none. Waveforms of the internal nodes
show why. At ss, 85 C and 900 MHz a phase is one gating clock window, about 250 ps, and p0b is
below vdd/2 for about 200 ps of it. With its drawn 12 fF, the first stage output then peaks at
0.9 to 1.6 V, the second stage output dips to 0.8 to 1.3 V and the last stage never switches.
A larger first stage loads p0b and makes it slower in turn, and a larger second stage loads the
first. A stronger gating clock pull-down moves the interlock's delay at tt a lot (13 to 64 ps
from 1.3 to 2.6 um) and at ss shortens the gated window further.

The drivers' three stages and phgen's NAND do not keep full swing through a 250 ps window at
ss and 85 C with the drawn wiring, so uniform scaling will not close both corners. Shorter
first and second stage wiring, or fewer stages between the gating clock and the switch, is
still to be tried. phgen and lodrv keep their drawn sizes, and the texwur configuration keeps
the schematics of the LO path.

The leaves' own rows are in ``signoff/lo.toml``. ``signoff run signoff/lo.toml -j 2`` gives
lodiv_toggle met on the schematic (0 failures at ss, -40 and 85 C, 2.3 GHz clock), phgen_order
met with the drawn phgen (0 failures at tt, ss and ff, 400 and 900 MHz, gaps at vdd/2 of -41.6 to
-17.3 ps, which the drivers turn into the dead time), and lodrv_bank_edge unmeasured because the
drawn lodrv gives no edges at ss and 900 MHz.

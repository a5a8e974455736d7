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

The leaves' own rows are in ``signoff/lo.toml``. ``signoff run signoff/lo.toml -j 2`` gives
lodiv_toggle met on the schematic (0 failures at ss, -40 and 85 C, 2.3 GHz clock), phgen_order
met with the drawn phgen (0 failures at tt, ss and ff, 400 and 900 MHz, gaps at vdd/2 of -41.6 to
-17.3 ps, which the drivers turn into the dead time), and lodrv_bank_edge unmeasured because the
drawn lodrv gives no edges at ss and 900 MHz.

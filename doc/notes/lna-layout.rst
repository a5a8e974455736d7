Layout of the lna cell
======================

The lna cell (the LNA with its input switch bank) is drawn by one Magic Tcl
script, ``layout/lna.tcl``, from the kit's device generators. The script
places and routes every device itself, and ``make layout`` writes
``build/layout/lna.gds`` with the cells' ``.mag`` files beside it.

.. image:: ../lna-layout.png

Floorplan
---------

The bank is a cross around the input node X. One arm cell holds a bank
switch and its C_BB, and the top cell places it four times, turned by a
quarter each time, so the routes from X and from each phase are equal by
construction.

- Each arm is a 5 x 5 grid of stacked MIM slots. The switch takes the
  corner slot nearest X and C_BB fills the other 24.
- X leaves each switch on metal 2 along the street between two arms to a
  hub at the centre, which rises to metal 4.
- Each phase runs along a street to the edge of the bank, so ph0 leaves to
  the east, ph1 to the north, ph2 to the west and ph3 to the south.
- bb rises from the switch through one via stack to the middle plates of
  the unit above it. The middle plates are joined in columns and across the
  far edge of the arm on metal 4.
- vss is metal 3 over the whole bank (the bottom plates of C_BB among it),
  with islands at the hub and the four bank vias, and a slot under the X line
  to C_in. The top plates on metal 5 are tied to it in every unit.
- A p-tap ring with metal 1 surrounds each switch and the whole bank.

The LNA core sits west of the bank in rows, each inside one substrate ring
with tap strips between the transistor rows. From the bottom: the replica
chain with the upper string of M2's replica divider beside it, R_X with the
lower string, M1's replica, M1, M2 in two rows, R_F with the two sleep
clamps, and the load poly (three units for the common-gate branch, 21
for the common-source branch, each group together). The load switches sit
above in their own n-well, the common-gate one in one row and the
common-source one in two, with an n-tap ring and n-tap strips between the
rows. Every transistor and resistor terminal leaves on metal 2 to a vertical
metal 3 bus of its net, and the buses run between the core and C_in. C_G
and the C_F column stand above the core, and C_in (with X on its middle
plates and rf_in on metal 3 and metal 5) lies furthest west.

Each row of M2 holds a dummy finger, 32 M2 fingers, two replica fingers,
32 M2 fingers and a dummy finger, so the replica's centroid is M2's. The M2
segments are tapped on metal 4, which passes over the replica and the
dummies to the buses. The replica's drain and gate rise on metal 3 above the
rows and reach their buses on metal 2, and its sources and the dummies go
to the tap strip below each row.

Every port is labelled on metal in the top cell. rf_in is on metal 3 at the
west edge of C_in, the phases on metal 2 just outside the bank ring, and the
other seven ports on the tops of their buses.

Devices
-------

The MIM units are at most 30 um a side, as Magic's generator draws them, and
the schematic lists one instance a unit. The unit capacitance comes from the
kit's model (2 fF/um^2 on the drawn size plus 0.15 um).

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Units
     - Unit (um)
     - Total
   * - C_in
     - 12 stacked pairs (cap_mim_m3_1 under cap_mim_m3_2)
     - 28.76
     - 40.1 pF
   * - C_BB, each of four
     - 24 stacked pairs
     - 28.76
     - 80.2 pF
   * - C_F
     - 5 cap_mim_m3_1
     - 28.09
     - 8.0 pF
   * - C_G
     - 2 cap_mim_m3_1
     - 28.09
     - 3.2 pF

That makes 223 MIM devices. Both decks accept the stacked pairs, so no
capacitor fell back to a single plate. The m3_2 unit is mirrored over the
m3_1 unit, so that the two contact strips land on opposite sides. The m3_1
unit is drawn with ``end_spacing 1.4``, because its contact strip (metal 4 on
the bottom plate's net) must stay 1.34 um from the m3_2 plate (cap2m.11).

The bank switches' gates are contacted at both ends of every finger. The
generator interleaves the contacts below 0.26 um of gate length, so the
script calls it with ``min_allc 0`` and joins the end contacts with poly, li
and metal 1 bars.

We draw the core devices at the schematic's sizes. M2 and the
common-source load switch are split into equal parts, which LVS merges
back into one device each.

.. list-table::
   :header-rows: 1

   * - Device
     - Drawn
   * - M2
     - 4 segments of 32 fingers, 3.2 um each (409.6 um), two a row
   * - M2's replica
     - 2 fingers of 3.2 um in the middle of each M2 row (12.8 um)
   * - Dummies
     - 1 finger of 3.2 um at each end of each M2 row
   * - Replica divider
     - 9 and 13 units in series, 0.69 um by 7.1 um
   * - Common-source load switch
     - 2 rows of 47 fingers, 5 um each (470 um)
   * - Common-source load poly
     - 21 units
   * - Common-gate load switch
     - 20 fingers, 5 um each (100 um)
   * - Common-gate load poly
     - 4 units
   * - R_X
     - 6 units
   * - R_F
     - 1 unit, 0.69 um by 7.1 um

The sizes that a later redesign may change (M2's fingers, its replica's
fingers and the divider's units, C_F, C_G, R_F's length, R_X's units and the
load units and switches) are variables at the top of the script.

The cell is 670.1 um by 523.6 um (350,864 um^2). It was 462.6 um tall
before the redesign. The C_F column is 55 um taller with five units of
28.09 um, and the second row of the common-source load switch moves C_G and
C_F up by 8 um.

Results
-------

All figures below come from one run of ``signoff run -j 2 signoff/lna.toml``
on the layout script as committed with the note on M2 at the balance (M2 of
128 regular-threshold fingers with its replica in its rows), which ended in
SIGNOFF PASS. The bench ran on the extracted netlist (parasitics "c").

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit's KLayout deck
     - 0 errors
   * - DRC, Magic's full rules
     - 0 errors
   * - LVS (Magic and netgen)
     - circuits match uniquely
   * - Planted fault bank_via
     - LVS fails, caught

The front bench drives the lna alone from a 50-ohm source at f_LO + 2 MHz,
with the phases from pulse sources through 240 ohm and the real mixer, four
buffers and detector loads behind it. switch_ohms is the on resistance of a
copy of one bank switch held on at the DC voltage of X.

.. list-table::
   :header-rows: 1

   * - Corner
     - f_LO
     - s11_db (limit -8)
     - switch_ohms
   * - tt
     - 433 MHz
     - -10.44
     - 19.21
   * - tt
     - 868 MHz
     - -9.38
     - 19.21
   * - ss
     - 433 MHz
     - -10.20
     - 18.87
   * - ss
     - 868 MHz
     - -9.14
     - 18.87
   * - ff
     - 433 MHz
     - -10.56
     - 18.77
   * - ff
     - 868 MHz
     - -9.58
     - 18.77
   * - ss, 85 C
     - 868 MHz
     - -9.19
     - 30.31

The worst case is ss at 868 MHz, 1.14 dB inside the limit.

Earlier layout
--------------

In the first sign-off run of this layout, before the match at ss and 85 C
and the balance change, the worst case was ss at 868 MHz, 0.28 dB inside the
limit. On the schematic
the same bench gave -10.33 dB at tt and -9.95 dB at ss, both at 868 MHz
(``signoff sim signoff/lna.toml front --corner tt --schematic --at
flo=868e6``, and the same with ``--corner ss``). The layout loses 1.8 dB at
tt, as before the redesign, and 1.7 dB at ss. The largest extracted wiring
capacitances are these (``signoff extract signoff/lna.toml lna``).

.. list-table::
   :header-rows: 1

   * - Nets
     - Capacitance
   * - each bb to vss
     - 3.84 pF (4.8 % of C_BB)
   * - rf_in to x
     - 1.87 pF (beside C_in)
   * - g2 to x
     - 384 fF (beside C_F)
   * - rf_in to vss
     - 197 fF (C_in's bottom plate)
   * - x to vss
     - 151 fF
   * - g2 to vss
     - 133 fF (C_F's bottom plate)
   * - lna_n to vss
     - 105 fF
   * - each phase to vss
     - 53 fF (under the vss sheet)

Problems met
------------

- The generators paint at the origin whatever the box, so the first
  switch landed on the hub. Every device is now a cell of its own, placed as
  an instance.
- Metal 5 needs 1.6 um of spacing. The strips of neighbouring stacked units
  were 1.04 um and 1.43 um apart, so the slot pitch went from 36 x 31 um to
  37 x 31.5 um.
- Magic's LU.2 flagged 152 places in the core where n-diffusion lay more
  than 15 um from a p-tap. We added tap strips between the transistor rows.
- The stubs of the 0.42 um sleep clamps met via 1 with no metal 2 enclosure
  (m2.5 and met2.5). They are now widened to the outside.
- The X line to C_in ran over the bank's vss sheet and added 49 fF to X, and
  the 2 um phase lines under the sheet carried 71 fF each. The sheet is now
  slotted under the X line and the phase lines are 1 um wide (53 fF). With
  both changes S11 at tt, 868 MHz went from -9.41 dB (``signoff sim
  signoff/lna.toml front --corner tt --at flo=868e6``) to -9.55 dB in the
  sign-off run of the first layout, before the redesign.
- With R_F at 7.1 um its terminal taps landed on the metal 2 taps of the
  sleep clamps, which shorted ib_cs to vss. The clamps now sit 2 um either
  side of R_F's centre (3 um before), so that their taps lie between R_F's.
- With three rows of load switches the middle row lay 15 um from the n-tap
  ring, and Magic flagged 36 places (LU.3). We added n-tap strips between
  the switch rows.
- Now that the cell is more than 500 um on both sides, Magic writes an
  areaid.lowTapDensity marker (81/14, the orange outline in the picture)
  over the cell's box shrunk by 250 um. Both decks pass with it in the GDS.

Commands
--------

::

    make layout
    signoff extract signoff/lna.toml lna
    signoff run signoff/lna.toml --only drc,lvs
    signoff sim signoff/lna.toml front --corner tt --schematic --at flo=868e6
    signoff run -j 2 signoff/lna.toml
    $PYTHON_EXE layout/plot.py build/layout/lna.gds doc/lna-layout.png

The fault was also run outside the faults check. After ``patch -p1 <
tests/faults/bank_via.patch`` on a clean copy, ``make layout`` and ``signoff
extract signoff/lna.toml lna`` reported 22 nets in the layout against 21 in
the schematic.

Layout of the mixer and the baseband buffer
===========================================

The mixer and the common-gate buffer are each drawn by one Magic Tcl script
(``layout/mixer.tcl``, ``layout/cbuf.tcl``) from the kit's device generators,
with the helpers of ``layout/lna.tcl``. ``make layout`` writes
``build/layout/NAME.gds`` and the merged extraction
``build/layout/NAME_merged.spice``, which ``signoff/baseband.toml`` and the
chain benches of ``signoff/texwur.toml`` simulate after the LVS match.

Mixer
-----

.. image:: ../mixer-layout.png

The eight switches form two common-centroid quads, I on the left and Q on
the right, and the Q quad is the I quad mirrored.

- Each switch (64 um, eight 8 um fingers) is drawn as two halves of four
  fingers, placed diagonally in a 2 x 4 array, so that all four switches of a
  quad have their centroid at its centre.
- The sources of both rows meet on metal 4 buses (sw_p, sw_n) in the channel
  between the rows, and the drains leave on metal 4 above and below. Every
  switch has one half with its source on the outer diffusion strips and one
  with it on the inner, so the eight are alike in their junctions too.
- The two gate buses of a quad run on metal 2 in the same channel and leave
  on the quad's outer side, so mx0 and mx2 leave to the west and mx1 and mx3
  to the east over mirrored routes. Their extracted loads are equal for I
  and Q (42.5 fF on mx0 and mx1, 41.6 fF on mx2 and mx3).
- The coupling capacitors (six 29 um units a side) stand above the quads.
  Their top plates are lna_p and lna_n, and their bottom plates are fed down
  between the quads to the source buses.
- The four C_mx arrays (six 29 um units each) lie below on one vss sheet.
  i_n and q_p drop straight onto the inner arrays, and i_p and q_n reach the
  outer ones through a metal 3 jog.
- A p-tap ring surrounds each quad and is tied to the vss sheet.

Buffer
------

.. image:: ../cbuf-layout.png

The cell is instanced four times at the top level. Every terminal leaves on
metal 2 to a vertical metal 3 bus of its net, as in the lna, with C_B to the
west of the buses and the devices to the east.

- The common-gate device (17 fingers of 4 um) sits at the cell's lower edge
  in its own substrate ring. Its gate-bias replica is shared by the four
  buffers and lives in the bias block, so it cannot stand beside any one
  device inside this cell. We put the device on the cell's edge next to the
  vb bus, so that the macro can place the replica against the row of four
  buffers with equal distance to their input devices.
- R_B is two 7.26 um units of res_high_po_1p41 side by side in series, and
  R_S one 10.8 um unit below them.
- The load switch (20 fingers of 5 um, hvt) has its own n-well and n-tap
  ring. With 10 um fingers, the source and drain straps became wide metal 2
  and broke met2.3b against the gate taps.
- C_B is six 29.75 um units, with its bottom plates (top) joined straight to
  the top bus and its top plates (out) over the buses on metal 4.

Every port is labelled on metal in the top cell: the mixer's on the
capacitor bars (metal 4), the gate buses' outer ends (metal 2) and the vss
sheet (metal 3), the buffer's on the tops of its buses.

Devices
-------

The MIM units are at most 30 um a side, as the generator draws them, and the
schematics list one instance a unit, with the bottom-plate estimates removed.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Before
     - Units
     - Model value
   * - coupling, each side
     - two 50.2 um plates, 10.16 pF
     - six of 29 um
     - 10.22 pF
   * - C_mx, each output
     - one 71 um plate, 10.14 pF
     - six of 29 um
     - 10.22 pF
   * - C_B
     - one 73.1 um plate, 10.74 pF
     - six of 29.75 um
     - 10.76 pF

R_B was one 15.7 um unit. Two units in series add a second head resistance
(about 220 ohm in the kit's model), so each is 7.26 um long, and the buffer's
transimpedance at tt is 3534 ohm in both the schematic and the extraction.

Wiring capacitance
------------------

Magic's extraction gives 3567 fF of wiring capacitance in the mixer and 791
fF in the buffer (signoff's pex figure).

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted
     - Estimate it replaces
   * - sw_p, sw_n to vss
     - 99 and 102 fF
     - 77 fF
   * - buffer's top node to vss
     - 100 fF
     - 76 fF
   * - each mixer gate route, all neighbours
     - 41.6 to 42.5 fF
     - none inside the block
   * - each MIM, top plate to bottom plate
     - 490 to 520 fF
     - none

The last row is Magic's metal 4 to metal 3 overlap (84 aF/um^2 in the tech
file) counted under every MIM top plate, beside the MIM device itself. Where
the capacitor is a MIM, its capm plate lies between the two metals, so this
counts the overlap twice and adds about 5 % to each MIM. The lna's extraction
carries the same term. We keep it, because it is Magic's netlist that
signoff simulates, and it makes the buffer's pole about 4 % lower than the
schematic's.

Figures
-------

``signoff run signoff/baseband.toml -j 2`` at commit d0d1ab6 ended SIGNOFF
PASS (DRC clean in KLayout and Magic, LVS matched, every row met) on the
extracted netlists:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, 85 C
   * - mixer switch, largest (ohm)
     - 15.77
     - 15.88
     - 15.31
     - 26.58
   * - mixer I/Q imbalance, 8 mismatch samples at tt (%)
     - 0.235 worst
     -
     -
     -
   * - buffer input resistance (ohm)
     - 324
     - 310
     - 341
     -
   * - buffer pole (MHz)
     - 3.35
     - 2.76
     - 4.20
     -

The buffer's pole on its schematic at tt is 3.51 MHz (``signoff sim
signoff/baseband.toml cbuf --corner tt --schematic``).

In the chain
------------

The rx bench ran once at tt, 868 MHz and 27 C with the extracted lna, mixer
and buffers (``signoff sim signoff/texwur.toml rx --corner tt --samples 0
--at flo=868e6 --at temp=27 -j 1``, commit 20ff87b). To split the change, we
ran the same bench from copies of the configuration under ``build/`` that
left one block or one group of the mixer's wiring capacitors out; those
copies are not kept.

.. list-table::
   :header-rows: 1

   * - Chain
     - gain_db
     - rejection_db
     - s11_db
     - power_mw
   * - schematics of mixer and cbuf before the units (earlier reference)
     - 25.85
     - 16.73
     - -9.27
     - 21.14
   * - schematics with the units, no bottom-plate estimates
     - 26.04
     - 16.81
     - -9.29
     - 21.14
   * - extracted cbuf, schematic mixer
     - 25.95
     - 17.08
     - -9.29
     - 21.14
   * - extracted mixer, schematic cbuf
     - 25.48
     - 16.68
     - -9.20
     - 21.58
   * - the same without the mixer's gate-route capacitance
     - 25.58
     - 16.63
     - -9.25
     - 21.14
   * - the same without sw_p and sw_n coupling to the outputs and each other
     - 25.68
     - 16.76
     - -9.22
     - 21.58
   * - the same without sw_p and sw_n capacitance to vss
     - 25.71
     - 16.77
     - -9.22
     - 21.58
   * - extracted mixer and cbuf
     - 25.40
     - 16.96
     - -9.21
     - 21.58

Against the earlier reference the gain falls 0.45 dB and the rejection rises
0.23 dB. The buffer costs 0.1 dB of gain and gives 0.3 dB of rejection
through its lower pole. The mixer costs about 0.55 dB. Its gate routes to the
cell edge (about 42 fF each) slow the phases behind the drivers' 240 ohm and
cost 0.1 dB and 0.44 mW of LO power, and they overlap the top level's
estimated 50 fF on each mx net, which stays until the macro is drawn.
The rest is the capacitance on the switches' common nodes. sw_p and sw_n
each carry about 100 fF to vss (mostly the coupling capacitors' bottom
plates) and about 75 fF to the four outputs and to each other (mostly the
switches' own source and drain straps), and each group costs about 0.2 dB.
The three parts add up to the 0.56 dB that the mixer costs.

The chain keeps 7.4 dB of margin on the specification's 18 dB gain and 5 dB
on its 12 dB rejection at tt, and the power of 21.58 mW is within the 22.5 mW
that the LO path's drawing may reach.

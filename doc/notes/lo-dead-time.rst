LO phases lost their dead time to clock skew
============================================

The phases ph0 to ph3 and mx0 to mx3 are gated in phgen by ckp and ckn, and
adjacent phases always take opposite gating clocks. The dead time between
them is judged at each switch's turn-on voltage, its source voltage plus its
threshold at that source voltage. The lo bench reads both from the run: the
mixer's from its own switch (threshold probe of xs0p and xs0n, sources sw_p
and sw_n), the bank's from a copy of one bank switch in the deck whose
terminals follow the bank's input node x. The copy is there because the LNA
will be simulated from its extracted netlist, where the switch itself cannot
be probed. It draws its own mismatch, not the bank switch's.

Cause
-----

- In the first cut ckp and ckn came from clk_p and clk_n through separate
  chains, and one weak pull-down in each chain slowed the rising gating edge.
  That gave 18 ps at vdd/2 at tt, and any skew between clk_p and clk_n moved
  ckp against ckn one for one. With clk_n 10 ps late the bank kept 7.8 ps at
  vdd/2 and 15.7 ps at its turn-on voltage (lo_clock, skew_late, 400 MHz).
- The bank switch does not turn on near 0.75 V as first estimated. The
  kit's model gives the 48 um lvt switch a threshold of 0.64 V at a source of
  0.36 V (tt), so it turns on near 1.0 V, above vdd/2. At ff and 1.9 V it
  turns on at 0.87 V, below vdd/2, and ff is where the dead time at turn-on
  is least.

Fix
---

- ckp and ckn come from a cross-coupled NAND pair fed by clk_p and clk_n.
  Each gating clock rises only after the other has fallen, so the dead time
  is one NAND delay whatever the skew or duty of the input clock. The output
  inverters (6 um up, 1.6 um down) trim it to 23 to 25 ps at vdd/2 at tt.
- With the interlock the gating clocks fall later than before, and the
  selects i and qb then changed up to 28 ps before their window closed,
  which left the end of the pulse to the weak holder in phgen. Two small
  inverters now hold every select back, so it changes about 58 ps after its
  gating clock has fallen (tt, 900 MHz).
- The mixer drivers' last stage went from 28/11.5 um to 34/14 um. With the
  smaller stage the mixer's rise lagged at ss, and its 900 MHz pulses came
  to 20.1 % of the period.

Results
-------

``signoff sim signoff/texwur.toml lo -j 2 --samples 0 --corner tt,ss,ff``
on the schematics. Dead times are the least over 100 cycles, in ps, at the
turn-on voltage printed beside them. Widths are at vdd/2, in % of the LO
period, over all eight phases.

.. list-table::
   :header-rows: 1

   * - Corner, f_LO
     - Bank dead time
     - Bank turn-on
     - Mixer dead time
     - Mixer turn-on
     - Widths
   * - tt, 400 MHz
     - 31.3
     - 1.00 V
     - 35.9
     - 1.04 V
     - 24.06 to 24.12
   * - tt, 900 MHz
     - 32.7
     - 1.00 V
     - 38.8
     - 1.04 V
     - 22.54 to 22.80
   * - ss, 400 MHz
     - 48.1
     - 1.12 V
     - 63.0
     - 1.18 V
     - 23.98 to 24.09
   * - ss, 900 MHz
     - 57.7
     - 1.10 V
     - 79.2
     - 1.17 V
     - 21.34 to 21.87
   * - ff, 400 MHz
     - 13.9
     - 0.87 V
     - 14.3
     - 0.90 V
     - 24.23 to 24.25
   * - ff, 900 MHz
     - 14.9
     - 0.87 V
     - 17.0
     - 0.89 V
     - 23.01 to 23.15

The first cut gave 25.6 ps (bank) and 31.7 ps (mixer) at tt, 400 MHz, and
12.5 ps and 9.9 ps at ff, 400 MHz, from the same deck. The dead time now
grows from ff to ss about twice over, because it is a gate delay. That
spread is what limits it: more dead time at ff narrows the 900 MHz pulses
at ss and 85 C, which are at 20.26 % (see the note on the LO crossings).

With mismatch, ``signoff sim signoff/texwur.toml lo -j 1 --samples 8
--corner tt --at flo=400e6`` gave 22.6 to 31.1 ps for the bank (sigma
2.9 ps) and 30.6 to 37.4 ps for the mixer. The row lo_dead_time_mismatch
holds the bank, the thinner set, to 18 ps. ff takes 17.4 ps off the tt dead
time at 400 MHz, so a draw that keeps 18 ps at tt would stay positive at ff.
The nine runs took 5.3 minutes on one core.

The receiver chain still converts as before. ``signoff sim
signoff/texwur.toml rx -j 1 --samples 0 --corner tt --at flo=868e6`` gave
22.95 dB of gain, a sideband of 49.3 dB and 14.64 mW, against 22.94 dB,
59.7 dB and 14.36 mW for the first cut in the same run. The pulse widths at
tt, 900 MHz now vary by about 0.2 % of the period from cycle to cycle
(0.02 % in the first cut), which may account for the lower sideband. That
cause was not traced.

The whole lo deck drew 15.53 mW at tt, 900 MHz against 15.23 mW for the
first cut (average vdd current over the last 100 cycles, from a copy of the
deck that also saves i(vdd)). The mixer drivers take 0.2 mW of the rise.
One lo run at 900 MHz takes 21 CPU-seconds.

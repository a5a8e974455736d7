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
  is one NAND delay whatever the skew or duty of the input clock.
- With the interlock the gating clocks fall later than before, and the
  selects i and qb then changed up to 28 ps before their window closed,
  which left the end of the pulse to the weak holder in phgen. Two small
  inverters now hold every select back, so it changes about 47 ps after its
  gating clock has fallen (tt, 900 MHz).
- The mixer drivers' last stage went from 28/11.5 um to 34/14 um. With the
  smaller stage the mixer's rise lagged at ss, and its 900 MHz pulses came
  to 20.1 % of the period.
- The dead time at the switches is the interlock's less the difference
  between the falling and the rising path through phgen and the drivers.
  That difference shrinks at hot corners, because the rising path holds
  more PMOS delay. It was 14 ps at tt and 5 ps at ss, 85 C (900 MHz). With
  the interlock alone the dead time at vdd/2 went from 23.4 ps at tt
  (400 MHz) to 47.6 ps at ss, 85 C (900 MHz), which left the pulses there
  at 20.26 %.
  Stronger pull-ups in the drivers' middle stage (8 um in the bank, 8.7 um
  in the mixer) and a weaker pull-down in the gating clock's inverters
  (1.3 um) now give 26.6 ps at tt and 46.2 ps at ss, 85 C, and raised the
  least dead time at ff from 13.9 ps to 18.5 ps.

Results
-------

``signoff sim signoff/texwur.toml lo -j 1 --samples 0`` on the schematics,
which runs lo_logic at tt, ss and ff and lo_logic_slow_hot. Dead times are
the least over 100 cycles, in ps, at the turn-on voltage printed beside
them. Widths are at vdd/2, in % of the LO period, over all eight phases.

.. list-table::
   :header-rows: 1

   * - Corner, f_LO
     - Bank dead time
     - Bank turn-on
     - Mixer dead time
     - Mixer turn-on
     - Widths
   * - tt, 400 MHz
     - 33.5
     - 1.00 V
     - 40.5
     - 1.04 V
     - 23.91 to 23.94
   * - tt, 900 MHz
     - 34.6
     - 1.00 V
     - 41.9
     - 1.04 V
     - 22.19 to 22.56
   * - ss, 400 MHz
     - 51.9
     - 1.12 V
     - 68.0
     - 1.18 V
     - 23.66 to 23.88
   * - ss, 900 MHz
     - 62.0
     - 1.10 V
     - 83.6
     - 1.17 V
     - 20.78 to 21.39
   * - ff, 400 MHz
     - 18.5
     - 0.87 V
     - 19.9
     - 0.90 V
     - 24.02 to 24.06
   * - ff, 900 MHz
     - 19.1
     - 0.87 V
     - 21.3
     - 0.89 V
     - 22.62 to 22.81
   * - ss at 85 C, 900 MHz
     - 61.4
     - 1.01 V
     - 79.8
     - 1.08 V
     - 20.38 to 20.81

The bank gates keep their 60 ps edge at ss and 1.7 V. At 900 MHz they rise
in 54.4 ps and fall in 41.0 ps (20 to 80 %) at -40 C, and 56.9 ps and
47.5 ps at 85 C, from the records of the same runs.

The first cut gave 25.6 ps (bank) and 31.7 ps (mixer) at tt, 400 MHz, and
12.5 ps and 9.9 ps at ff, 400 MHz, from the same deck. The dead time is a
gate delay and still doubles from tt to ss at 85 C. That spread is what
limits it: more dead time at ff narrows the 900 MHz pulses at ss and 85 C,
and less fails the 52 % clock at 400 MHz (see the note on the LO
crossings).

With mismatch, ``signoff sim signoff/texwur.toml lo -j 1 --samples 8
--corner tt --at flo=400e6`` gave 25.4 to 33.3 ps for the bank (sigma
2.9 ps) and 34.8 to 40.5 ps for the mixer. The row lo_dead_time_mismatch
holds the bank, the thinner set, to 18 ps. ff takes 15.0 ps off the tt dead
time at 400 MHz, so a draw that keeps 18 ps at tt would keep about 3 ps at
ff. The nine runs took about 5 minutes on one core.

The receiver chain still converts as before. ``signoff sim
signoff/texwur.toml rx -j 1 --samples 0 --corner tt --at flo=868e6`` gave
22.98 dB of gain, a sideband of 59.1 dB and 14.71 mW, against 22.94 dB,
59.7 dB and 14.36 mW from the same command on the first cut. The pulse widths at
tt, 900 MHz vary by about 0.2 % of the period from cycle to cycle (0.02 %
in the first cut). That was not traced.

The lo deck drew 15.59 mW at tt, 900 MHz against 15.23 mW for the first
cut (average vdd current of the whole chain over the last 100 cycles, from
a copy of the deck that also saves i(vdd)). The mixer drivers' last stage
takes about 0.2 mW of the rise. One lo run at 900 MHz takes 21 CPU-seconds.

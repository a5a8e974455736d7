M2 at the noise-cancelling balance
==================================

The common-source device M2 cancels M1's noise when g_m2 alpha R matches
the ratio k1/k2 of the shares of M1's and M2's currents that enter the
mixer. The second cut ran M2 at 5.5 mA (nfet_01v8_lvt, 112 fingers) with
g_m2 alpha R near 2.9 against k1/k2 near 1.5, so lna_n carried about twice
lna_p's signal current into the mixer and half of M2's current was lost in
its 110 ohm load. M2's current came from a 1.6 um replica at 224:1, which
sat at 0.70 V of V_DS against M2's 1.17 V. In twelve mismatch samples at tt
M2 ran from 4.59 to 6.49 mA.

We now run M2 as a regular-threshold nfet_01v8 at L = 0.15 um, 128
fingers at about 2.9 mA, with the same 110 ohm load. A replica of four
full fingers, interleaved in M2's rows, sets its current.

Replica
-------

- Two replica fingers sit in the middle of each of M2's two rows, between
  two M2 segments of 32 fingers, with a dummy finger at each end of the row
  (gate, drain and source at vss). The replica's centroid is M2's.
- The bias block feeds the replica five 20 uA mirror units (100 uA) into
  ib_cs.
- A poly divider from the replica's drain (ib_cs) to its gate (g2r, nine
  3.8 kohm units) and from the gate to vss (thirteen units) holds the drain
  at 1.69 times the gate voltage instead of at V_GS. It takes about 15 uA.
  R_F carries g2r to M2's gate as before.
- The replica's area is 1.92 um^2 against 0.32 um^2 for the 1.6 um finger
  at L = 0.2 um, so the current's mismatch falls by about 2.4 times.

The divider tracks the gate voltage, not the supply, so the drain follows
lna_n at the slow corner and sits lower at the fast one. From the lna with
the bias block at its DC operating point (schematic, scratch deck, the
drain fed with 1 uA of AC current to probe the loop):

.. list-table::
   :header-rows: 1

   * - Corner
     - V(g2r) (V)
     - Replica drain (V)
     - lna_n (V)
     - M2 (mA)
     - Closed-loop -3 dB (MHz)
   * - tt, 1.8 V, 27 C
     - 0.714
     - 1.209
     - 1.461
     - 3.00
     - 8.1
   * - ss, 1.7 V, -40 C
     - 0.778
     - 1.317
     - 1.404
     - 2.62
     - 9.8
   * - ss, 1.7 V, 85 C
     - 0.718
     - 1.215
     - 1.356
     - 2.82
     - 7.1
   * - ff, 1.9 V, 85 C
     - 0.656
     - 1.110
     - 1.516
     - 3.36
     - 5.9
   * - ff, 1.9 V, -40 C
     - 0.715
     - 1.210
     - 1.568
     - 3.16
     - 10.9

The drain-voltage difference is 0.09 to 0.41 V against 0.47 V before, and
the ratio of M2 to replica current reads 36.8 at tt for 32 drawn. The
divider closes a loop through the replica. Its response from the drain
current to g2r has no peaking at any of the five corners (the largest
magnitude is the value at DC), so the loop is well damped. The divider was
sized for the 64-finger M2 of the first attempt below, where the replica's
gate sat 40 mV higher, and was not trimmed again for 128 fingers.

Attempts
--------

Every figure is at 868 MHz. rx runs are ``signoff sim signoff/texwur.toml rx
--corner tt --samples 0 --at flo=868e6 --at temp=27 -j 1``, nf runs are
``signoff sim signoff/texwur.toml nf --corner ff --samples 0 --at
flo=868e6 -j 1``, both with ``--schematic`` where the table says schematic,
and the front runs are ``signoff sim signoff/lna.toml front --corner ss --at
temp=85 --at flo=868e6``. Each run had an ``--out`` folder of its own.

.. list-table::
   :header-rows: 1

   * - Design
     - Netlist
     - S11 tt (dB)
     - Gain tt (dB)
     - Power tt (mW)
     - current_ratio tt
     - NF ff (dB)
     - S11 ss, 85 C (dB)
   * - second cut (CI figures and one rx run)
     - extracted
     - -9.27
     - 25.85
     - 21.14
     - 2.10
     - 8.05
     - -8.87
   * - A: 64 fingers, nine mirror units
     - schematic
     - -12.29
     - 23.41
     - 15.65
     - 0.92
     - 8.25
     - not run
   * - B: 80 fingers, nine mirror units
     - schematic
     - -11.94
     - 24.23
     - 16.67
     - 1.17
     - 7.90
     - not run
   * - B
     - extracted
     - -10.13
     - 23.64
     - 17.28
     - 1.18
     - 8.17
     - -9.86
   * - C: 128 fingers, five mirror units
     - extracted
     - -9.47
     - 23.45
     - 16.51
     - 1.18
     - 8.03
     - -9.19

The second cut's current_ratio comes from an rx run on its own netlist at
the commit before this change, with the new probe. Its other figures are
those of CI.

- **A.** With g_m2 halved (36 mS at tt), lna_n carried 0.92 of lna_p's
  current. M1's share of the LNA's output noise fell to 0.3 %, but the gain
  fell by 2.4 dB and the mixer and buffer terms rose with it. The estimate
  gave 8.25 dB, 0.2 dB worse than the second cut on a schematic that is
  usually better than the extraction.
- **B.** 25 % more fingers at the same density (44 mS, 3.2 mA) took the
  ratio just past the balance, which the estimate prefers, and gave
  7.90 dB on the schematic. On the extracted lna the estimate read
  8.17 dB, 0.12 dB worse than the second cut, and the power was 17.28 mW.
- **C.** The same g_m at a lower density. 128 fingers at about 22 uA a
  finger give g_m/I near 16 against 13.6, so 45 mS costs 2.9 mA. The .noise
  deck of bench nf (schematic, ff, 85 C) gave F_LNA at the run's
  temperature of 3.22 against 3.40 for B.

Other trials in the same .noise deck (schematic, ff, 85 C, F_LNA at the
run's temperature) and in the operating point at tt:

.. list-table::
   :header-rows: 1

   * - Fingers, mirror units
     - M2 (mA)
     - g_m2 (mS)
     - F_LNA
   * - 80, 9 (B)
     - 3.21
     - 43.8
     - 3.40
   * - 96, 7
     - 3.02
     - 44.1
     - 3.32
   * - 112, 6
     - 3.00
     - 45.6
     - 3.25
   * - 128, 5 (C)
     - 2.86
     - 45.3
     - 3.22
   * - 128, 6
     - 3.36
     - 51.2
     - 3.15
   * - 144, 5
     - 3.16
     - 50.1
     - 3.13

128 fingers at six units and 144 at five would cost about 0.2 mW and
0.3 mW more than B at tt. Three lna_p load units instead of four moved
F_LNA from 3.40 to 3.38 and were not taken, because the match at ss and
85 C needed the fourth unit.

Results
-------

We kept C. Its figures on the extracted lna, against the second cut's:

.. list-table::
   :header-rows: 1

   * - Figure
     - Second cut
     - C
     - Run
   * - power at tt (mW)
     - 21.14
     - 16.51
     - rx, tt
   * - S11 at tt (dB)
     - -9.27
     - -9.47
     - rx, tt
   * - gain at tt (dB)
     - 25.85
     - 23.45
     - rx, tt
   * - rejection at tt (dB)
     - 16.73
     - 16.70
     - rx, tt
   * - current_ratio at tt
     - 2.10
     - 1.18
     - rx, tt
   * - NF at ff (dB)
     - 8.05
     - 8.03
     - nf, ff
   * - S11 of the lna at ss, 85 C (dB)
     - -8.87
     - -9.19
     - front, ss, 85 C

The gain at tt is 2.4 dB lower, because M2 no longer carries twice M1's
signal. The noise estimate at ff kept its figure (F_LNA 3.78 against 4.09,
the post term 1.06), M2's share of the LNA's output noise fell from 48.7 %
to 40.7 % and M1's is 1.1 %.

With mismatch (``signoff sim signoff/texwur.toml rx --corner tt --samples 8
--at flo=868e6 --at temp=27 -j 2``), the eight samples gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Most
     - Sigma
   * - power (mW)
     - 16.10
     - 17.17
     - 0.34
   * - gain (dB)
     - 23.12
     - 23.89
     - 0.26
   * - current_ratio
     - 1.10
     - 1.32
     - 0.08
   * - sideband (dB)
     - 32.5
     - 46.0
     - 4.3
   * - S11 (dB)
     - -9.48
     - -9.41
     - 0.03

The power's sigma is 0.34 mW against about 1.2 mW before, and includes the
mismatch of the five mirror units. The power row with mismatch (24 mW)
stands about 22 sigma away.

The lna alone passed its own sign-off (``signoff run -j 2
signoff/lna.toml``, SIGNOFF PASS): DRC clean in both decks, LVS matched, the
bank_via fault caught, and the front bench's S11 at every corner from
-10.56 to -9.14 dB, worst at ss and 868 MHz (-8.28 dB in the layout note's
first run, before the match at ss and 85 C).

The chain at ss and 868 MHz (rx, ``--corner ss --samples 0 --at
flo=868e6`` with ``--at temp=85`` or ``--at temp=-40``) gave S11 of
-9.17 dB at 85 C (the chain's s11_slow_hot row, -8.82 dB before) and
-9.15 dB at -40 C (-8.80 dB before), gain 22.80 and 24.40 dB and rejection
17.03 and 17.78 dB.

Not run for this change: rx at ff (the gain's worst corner before,
23.98 dB), the 433 MHz cases of the chain, wake, sleep, lo and the model.
The sleep current gains four hvt mirror units in the bias block, which are
off in sleep.

Bias mirror ratios at the slow corner
=====================================

The bias block's output currents must stay within 5 % of 1, 5 and 2 times
the current into ibias (ib_cg, ib_cs, rep_cb), with eight mismatch samples
at tt, ss and ff. The first drawn sizes missed that row at ss by 3 % without
mismatch.

Cause
-----

With the first sizes (thick-oxide NMOS pair of 10/2 um, hvt PMOS units of
8/1 um) the PMOS diode needed 1.42 V of V_SG at 20 uA at ss, -40 C and
1.7 V, which left pref at 0.28 V. xnmir then ran at 0.28 V of drain voltage
against 1.12 V on the diode-connected xnref, and the output PMOS ran at 0.39
to 0.55 V against 1.42 V on xpref. The channel-length modulation of both
pairs took every output low. The bias bench on the first drawn layout
(73e509f, extracted) gave, without mismatch:

.. list-table::
   :header-rows: 1

   * - Corner
     - ib_cg
     - ib_cs
     - rep_cb
   * - tt
     - -3.3 %
     - -3.9 %
     - -3.3 %
   * - ss
     - -7.0 %
     - -8.0 %
     - -7.0 %
   * - ff
     - -1.5 %
     - -2.0 %
     - -1.5 %

Eight mismatch samples on the schematic of the same sizes reached 10.3 % at
ss and 6.4 % at tt (``signoff sim signoff/bias.toml bias --schematic
--samples 8``). The outputs spread with about 3.5 % sigma at ss, because at
-40 C and low overdrive both pairs run at a high g_m/I.

What we tried
-------------

Each line is a bare run of the bias bench's deck with the bias schematic
edited, nominal at tt, ss and ff and 16 mismatch samples at ss.

- Hvt PMOS of 48/3 um with a thick-oxide pair of 40/4 um: -1.9 % at ss
  without mismatch, but 16 samples reached -4.2 % and the mirror settled
  433 ns after en rose, against 52 ns with the first sizes.
- Regular or lvt PMOS in place of hvt: the regular device raised pref by
  only 0.08 V at ss, and an lvt unit of 16/1 um leaked 19 nA at ff, 85 C.
- A resistor between xpref's drain and pref, which lowers the diode's drain
  voltage toward the outputs': with the first sizes it gave +0.8 % at tt
  but -3.5 % at ss and +2.9 % at ff, because its drop is fixed while the
  diode's V_SG moves with the corner.
- A resistor on xnref's drain, the same idea for the NMOS pair: it works,
  because xnmir's drain at pref moves less over the corners than xpref's.

Fix
---

- The reference pair is thin-oxide nfet_01v8 of 40/4 um, common-centroid
  (ABBA) between dummies. It matches to 0.7 % sigma at ss and stays
  saturated with pref at 0.32 V. Two 20 um units of res_high_po (0.69 um)
  put xnref's drain 0.42 V below its gate, near xnmir's, which takes the
  pair's error at ss from -2.6 % to 0.3 %. They are now 14 um each (the
  crossing below).
- The PMOS units are regular pfet_01v8 of 24/3 um. At this length they leak
  under 10 pA at ff, 85 C, so they need no hvt, and their own
  channel-length error stays within 1.4 % at ss.

With the 20 um units (extracted, commit cb99a37) the errors without mismatch are
+1.1, +1.0 and +1.1 % at tt, -0.7, -1.1 and -0.7 % at ss, and +2.4, +2.2
and +2.4 % at ff. The worst of eight samples is 2.7 % at tt, 2.4 % at ss and
3.8 % at ff (layout note, figures).

Crossing of transistors and passives
------------------------------------

A review run of the schematic with these sizes found the outputs +9.0 %
(ib_cg, ib_cs) and +8.4 % (rep_cb) high at ff with R and C high, 1.9 V and
85 C, without mismatch. The two 20 um poly units dropped 0.47 V there, at
the high sheet resistance and its positive temperature coefficient, while
xnref's gate sat lower than at any signoff corner, so xnref was pressed to
the edge of triode (V_DS 0.15 V against V_DSAT 0.15 V). The signoff corners
pair ff with low resistors, which is why the row did not see it.

The units are now 14 um each, which the review's sweep of the length gave
as +2.5 % at that crossing and -1.9 % at ss with R low and -40 C, without
mismatch. The row mirror_ratio_crossings holds both crossings with eight
samples. ``signoff run signoff/bias.toml`` on the drawn block with 14 um
units (extracted, a534b67) gave, worst of eight samples:

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst ratio error
   * - tt
     - 1.77 %
   * - ss
     - 3.32 %
   * - ff
     - 2.83 %
   * - ff, R and C high (ff_rc_high)
     - 3.41 %
   * - ss, R and C low (ss_rc_low)
     - 3.79 %

Sleep current at ff, 1.9 V, 85 C was unchanged (0.26 nA of the block's own,
0.59 nA through the header).

Cost
----

- pref carries about 5 pF more gate, so the mirror settles about 200 ns
  later from sleep (bare bench at ss). The chain's wake bench at ss, 433 MHz
  gave 705.5 ns against 572.2 ns in the CI run of ae7caee (limit 1000 ns).
- The outputs now sit about 1 % above their ratio at tt rather than 3.3 %
  below, and ibias sits at 0.66 V rather than 1.06 V, so less of the 20 uA
  is lost in the source's 1 Mohm. ib_cg and ib_cs rise by about 7 %, and the
  LNA and the buffers draw more: the rx bench at tt, 868 MHz gave 17.60 mW
  against 17.06 mW.

Leakage of narrow fingers
-------------------------

While the block was drawn the en_l inverter's NMOS (16 um) was first split
into four 4 um fingers to keep its metal 2 straps narrow. At ff, 1.9 V and
85 C that version leaked 1.3 nA more than the two 8 um fingers of the
schematic: the chain's sleep bench read 2.01 nA against 0.75 nA with only
that device changed. The device keeps its 8 um fingers, and its straps stop
0.3 um inside the diffusion to keep the wide-metal spacing to the gate taps.

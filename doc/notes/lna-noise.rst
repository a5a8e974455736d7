LNA noise
=========

The LNA's noise is set by M2's own channel noise. M1's noise is cancelled
at the mixer's input, and what is left of the rest is the source, the held-on
mixer switches, the loads and R_X. We lowered M2's share by giving it more
current at a higher density and a lower load, so that its noise current
divides into its own load rather than into the mixer, and we raised the
gain so that the mixer and buffer noise counts for less.

Noise estimate
--------------

``python3 -m texwur.nf`` (bench nf) states the noise figure single-sideband
on I + jQ, with every term referred to the 50 ohm source at T0 = 290 K:

  F = F_LNA * folding / L_bank^2 + S / (2 G^2 4kT0R_S)

- F_LNA = 1 + (v_in^2 - 4kTR_S) / (4kT0R_S), from .noise of the chain with
  the bank held off and mixer phase 0 held on, at f_LO + 2 MHz on
  v(lna_p, lna_n). T is the run's own temperature.
- L_bank is the I gain with the bank running over the gain with it held off,
  both from transients.
- folding = pi^2/8 is the white-noise folding of the 25 % mixer from
  3 f_LO, 5 f_LO and above, a stated factor.
- S is the one-sided density that the mixer switches, the buffers and the
  buffers' gate bias add at the I output at 2 MHz with phase 0 held on, and
  G the amplitude of I over the source's open-circuit amplitude with the LO
  running.

ngspice has no periodic noise analysis and its devices are silent in
transient, so this is an estimate. The held-on mixer loads the LNA at RF
with C_mx instead of the running mixer's baseband impedance, and its
switches' noise voltage at RF is counted in F_LNA (6 to 8 % of the LNA's
output noise at 868 MHz, 2 to 3 % at 433 MHz) as well as at baseband in S.

The command prints each device group's share of the LNA's output noise at
f_LO + 2 MHz. Devices are grouped by the nets they touch in the lna's
netlist (M1 is the nfet from lna_p to x, R_X the resistors from x to vss,
the loads everything that reaches vdd or ties to lna_p or lna_n, the gate
coupling what touches g2, the bias replicas what reaches ib_cg or ib_cs),
so the grouping holds for the extracted netlist. It fails when a poly
resistor of the lna makes no noise or when the source resistor's share
differs from 4kTR_S / v_in^2.

Where the noise was
-------------------

Shares of the LNA's output noise from bench nf at ff, 868 MHz
(``signoff sim signoff/texwur.toml nf --corner ff --at flo=868e6``):

========================  ===========  ===========
Group                     First cut    This design
========================  ===========  ===========
M2                        53.0 %       46.5 %
source                    23.6 %       30.8 %
held-on mixer switches    11.5 %       6.4 %
loads                     5.1 %        4.4 %
R_X                       4.0 %        4.4 %
M1                        0.5 %        5.6 %
buffers                   1.6 %        0.9 %
bias replicas and C_G     0.3 %        0.5 %
gate coupling C_F, R_F    0.3 %        0.2 %
========================  ===========  ===========

F_LNA went from 5.00 to 3.77 at T0, and the whole estimate from 8.76 dB to
7.49 dB.

Design decisions
----------------

- **M1 was already cancelled.** M1's share of the LNA's output noise was
  0.5 % in bench nf at ff, 868 MHz. In the first cut's rx run there, the
  running mixer took 0.72 of M1's drain current at the tone (k1) and 0.65 of
  M2's (k2), so M1's noise cancels at g_m2 alpha R_p = k1/k2 = 1.11 rather
  than 1.
- **Trimming M2 to the balance does not help.** With the mixer taking
  current, M2's part of F is about gamma (k2/k1)(1 + R_S/R_X)/alpha at the
  balance, whatever g_m2 is, and gamma of nfet_01v8_lvt is 1.7 to 1.9 here.
  A smaller M2 costs gain that the mixer and buffer terms then feel. The
  .noise deck of bench nf, run alone on the first cut with M2 at 72 instead
  of 96 fingers, gave F_LNA 5.34 against 5.00 at ff, 868 MHz.
- **More M2 current with a lower load.** k2 falls when the lna_n load is
  low against the mixer's input, and M2's current then buys the signal back
  without its noise. M2 takes 5.5 mA (2.4 mA before) in 112 fingers against
  a half-width replica, and the lna_n load is 110 ohm (195 ohm before).
  k2 went from 0.65 to 0.48 at ff, 868 MHz, and M2 now runs past the
  balance (M1's share 5.6 %), which the estimate prefers because M2's
  signal current grows faster than M1's returning noise.
- **Density, not width.** Doubling M2's width took S11 at ss to -8.6 dB (see
  the note on M2's input capacitance). At twice the density M2's gate
  capacitance is 0.34 pF at tt.
- **C_F 8 pF, R_F 3.8 kohm.** alpha goes from about 0.9 to 0.95, and
  R_F C_F stays at 30 ns for the wake.
- **CG load 740 ohm (550 before), R_X 400 ohm (333 before).** More of M1's
  current enters the mixer, and R_X puts less noise on x. M1 runs at about
  0.9 mA and keeps 0.59 V of V_DS at ss, -40 C.
- **C_G stays 0.75 pF.** A 3 pF C_G moved the noise estimate by +0.02 dB
  and S11 by 0.1 dB at ff, 868 MHz, in the .noise deck of bench nf run alone
  with an AC analysis of the port admittance added, so we took no extra
  charge at wake.

  The match at ss and 85 C later took C_G to 3.2 pF, R_X to six units
  (333 ohm) and the CG load to four units (555 ohm), which raised the
  estimate by about 0.25 dB (see the note on S11 at ss and 85 C).
- **R_B 4.0 kohm, C_B 10.7 pF.** The buffer's own R_B noise falls against
  the gain. The baseband pole stays at 3.4 MHz.
- **Not done here.** A regular-threshold M2 is the better device (gamma
  1.1 to 1.2, less gate capacitance) but broke the rx bench's probe (see its
  note). It was taken later, at the balance (see the note on M2 at the
  balance). Larger mixer switches would lower the held-on switch share, but
  load the LO drivers.

Results
-------

All from ``signoff sim signoff/texwur.toml BENCH --corner C --at flo=F``
(rx with ``--samples 0``) on the schematic of this design.

======  ========  =====  =====  ======  =======  ============  ========
Corner  f_LO MHz  nf dB  F_LNA  S11 dB  gain dB  rejection dB  power mW
======  ========  =====  =====  ======  =======  ============  ========
tt      433       6.20   2.98   -11.3   27.6     17.6          16.4
tt      868       6.61   3.18   -10.5   27.2     17.5          19.8
ss      433       5.18   2.41   -11.2   29.4     19.4          15.0
ss      868       5.75   2.55   -10.0   28.5     19.1          17.9
ff      433       7.12   3.51   -11.4   25.4     15.5          18.0
ff      868       7.49   3.77   -10.8   25.2     15.6          22.1
======  ========  =====  =====  ======  =======  ============  ========

The power row is judged at tt alone (19.8 mW at 868 MHz, 14.4 mW for the
first cut). The wake bench at ss gave 325 ns at 433 MHz and 349 ns at 868 MHz
(274 ns for the first cut), and the sleep bench at ff, 85 C, 1.9 V gave
0.36 nA. The sideband over its image was 46.9 dB at ss, 400 MHz and
67.5 dB at ff, 900 MHz, and at least 34.9 dB over the eight mismatch samples
at tt, 868 MHz (``--samples 8``, sample 6). The lo bench and the crossings
were not rerun for this design.

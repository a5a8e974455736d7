A wider M2 took S11 to the limit at ss
======================================

To lower M2's share of the noise we first doubled M2 at the same current
density (192 fingers instead of 96, C_F 12 pF, R_F 2.6 kohm, eighteen poly
units and a 400 um switch on the lna_n load). The nf bench at ff, 868 MHz
gave 7.65 dB, but the rx bench at ss, 868 MHz gave S11 = -8.60 dB against
-11.3 dB for the first cut.

Cause: M2's gate capacitance reaches x through C_F. The port admittance at
ss went to 20.6 + j16.1 mS, and the extra 0.5 pF at x sets the reflection,
since the conductance was already near 20 mS. A larger C_G (up to 3 pF)
raised M1's share of the conductance but moved S11 by 0.1 dB only.

Fix: M2 runs at twice the current density instead. Its replica is 1.6 um
wide, so 112 fingers of 3.2 um carry 5.6 mA. At ff that gives 65 mS with
0.34 pF of gate capacitance, against 69 mS with 0.56 pF for the wide M2
(operating points of the nf bench's noise deck).
The rx bench at ss, 868 MHz then gave S11 = -10.1 dB, and -10.0 dB with
the final loads, R_X and R_B.

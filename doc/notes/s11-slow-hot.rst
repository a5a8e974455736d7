S11 at ss, 1.7 V and 85 C
=========================

The input of the lna is matched by the common-gate device M1 and by R_X,
which carries M1's current from x to vss. Behind C_in, x also carries the
bank's in-band resistance and a capacitance of about 2.7 pF (M2's gate
through C_F with its Miller part, M1, the bank switches, the wiring and the
bottom plates of C_in and C_F). The crossing run put S11 of the extracted
lna at -7.84 dB at ss, 1.7 V, 85 C and 868 MHz, so the row s11_slow_hot was
kept.

Where the conductance went
--------------------------

We repeated the crossing run on the extracted lna and read the port
admittance from the same transient (complex bins of port voltage and current
at the tone, over the bench's window). It was 15.22 + j14.71 mS. The
schematic gave 15.48 + j11.67 mS, so the extraction adds about 0.55 pF and
takes 0.3 mS. The conductance is below the 20 mS of the source at every
corner on the schematic (15.5 to 18.5 mS), so more conductance helps every
corner until it reaches about sqrt(20² + B²) mS, near 25 mS.

The operating point of the schematic at ss, 85 C showed two losses.

- M1 carries 0.90 mA with g_m = 14.0 mS and g_mb = 1.7 mS, yet M1 and R_X
  together gave only 12.7 mS with the bank held off. M1's gate sits on C_G
  (0.75 pF), which is not an AC ground against C_gs and the overlap to
  lna_p. The gate follows x by about a fifth, and M1's conductance loses that
  share.
- Raising M1's current by lowering R_X alone pushes M1 out of saturation,
  because the load drops more. With eight R_X units the conductance fell
  below the starting value.

These scratch runs edited a copy of the front deck from a schematic
``signoff sim`` run folder and ran it in ngspice by hand, about 35 CPU-s
each. They were not kept. Admittance at ss, 85 C, 868 MHz, schematic:

.. list-table::
   :header-rows: 1

   * - Change
     - Y (mS)
     - S11 (dB)
   * - none
     - 15.48 + j11.67
     - -9.50
   * - bank held off
     - 12.67 + j10.15
     - -8.73
   * - R_X of six units
     - 16.83 + j12.13
     - -9.80
   * - R_X of seven units
     - 17.48 + j12.71
     - -9.70
   * - R_X of eight units
     - 15.42 + j13.86
     - -8.32
   * - R_X of six units, R_L1 of four
     - 17.20 + j12.03
     - -10.01
   * - R_X of seven units, R_L1 of four
     - 18.49 + j12.45
     - -10.17
   * - R_X of eight units, R_L1 of five
     - 19.95 + j12.79
     - -10.32
   * - C_G of 3.2 pF
     - 17.60 + j11.77
     - -10.32
   * - C_G of 3.2 pF, R_X of seven units, R_L1 of four
     - 21.16 + j12.65
     - -10.60
   * - C_G of 3.2 pF, R_X of six units, R_L1 of four
     - 19.61 + j12.18
     - -10.63

At ss, -40 C the same runs gave 18.46 + j12.79 mS unchanged, 21.33 +
j13.01 mS with C_G alone, 23.74 + j13.60 mS with C_G, six R_X units and four
R_L1 units, and 25.69 + j14.21 mS with seven R_X units. Seven units take ss
cold past the best conductance, so we chose six.

Attempt 1: C_G, R_X and R_L1
----------------------------

Change, in the schematic and the layout script:

- C_G from one 0.75 pF unit to two 28.09 um units (3.2 pF). The gate then
  follows x by about 6 % instead of about 20 %, which on paper gives 2 mS
  more at ss, 85 C without more current.
- R_X from five to six 2 kohm units (333 ohm). It adds 0.5 mS directly, and
  since the replica holds M1's gate, V_X falls and M1's current rises from
  0.90 to 1.06 mA at ss, 85 C (g_m from 14.0 to 15.9 mS).
- R_L1 from three to four poly units (555 ohm), so the load drops no more
  than before. M1 keeps 0.55 V of V_DS at ss, 85 C (0.49 V before) and
  0.64 V at ss, -40 C (0.59 V before).

On paper this is about 4 mS more. With the extraction's offset from the
first run it should give about -8.85 dB at ss, 85 C and -8.76 dB at ss,
-40 C. The C_F column moves up by 36 um to make room for C_G, and the cell
grows from 524 to 564 um in height.

The front bench on the extracted lna, ``--samples 0``, one run at a time
(two at most side by side). The ff corners are the crossing corners of
``crossings/lna.toml``. Each command also set ``--out`` to a folder of its
own under ``build/s11``.

.. list-table::
   :header-rows: 1

   * - Corner
     - f_LO (MHz)
     - Before (dB)
     - Attempt 1 (dB)
     - Y (mS)
     - Command
     - CPU
   * - ss, 1.7 V, 85 C
     - 868
     - -7.84
     - -8.87
     - 19.18 + j15.10
     - ``signoff sim signoff/lna.toml front --corner ss --at flo=868e6 --at temp=85``
     - 4.5 min
   * - ss, 1.7 V, -40 C
     - 868
     - -8.28
     - -8.83
     - 23.14 + j16.40
     - ``signoff sim signoff/lna.toml front --corner ss --at flo=868e6 --at temp=-40``
     - 4.6 min
   * - ff, 1.9 V, 85 C
     - 868
     - not run
     - -9.41
     - 21.17 + j14.76
     - ``signoff sim signoff/lna.toml front --corner ff --at flo=868e6 --at temp=85``
     - 4.9 min
   * - tt, 1.8 V, 27 C
     - 433
     - not run
     - -10.32
     - 20.93 + j13.06
     - ``signoff sim signoff/lna.toml front --corner tt --at flo=433e6,868e6 --at temp=27``
     - 7.6 min for both
   * - tt, 1.8 V, 27 C
     - 868
     - not run
     - -9.16
     - 22.01 + j15.47
     - the same run
     -
   * - ff, 1.7 V, 85 C, R and C low
     - 868
     - -8.49
     - -9.33
     - 20.36 + j14.66
     - ``signoff sim crossings/lna.toml front --corner ff_hot_low --at flo=868e6 --at temp=85``
     - 4.6 min
   * - ff, 1.9 V, 85 C, R and C high
     - 868
     - -8.06
     - -8.93
     - 20.42 + j15.48
     - ``signoff sim crossings/lna.toml front --corner ff_rc_high --at flo=868e6 --at temp=85``
     - 5.0 min

The figures before the change are those of the crossings note and of CI,
except at ss, 85 C, which was run again here (``signoff sim signoff/lna.toml
front --corner ss --at flo=868e6 --at temp=85``, 4.6 CPU-min). The explicit
temperature keeps the row s11_slow_hot from adding a second run at 85 C to
each corner.

Every corner now meets -8 dB by at least 0.83 dB. The worst are ss at 85 C
and at -40 C, within 0.04 dB of each other. The susceptance grew by about
0.4 mS with the change and still sets the limit. More conductance would gain
little, since ss, -40 C is already near the best.

The layout passes DRC and LVS (``signoff run signoff/lna.toml --only
drc,lvs``, 1.2 CPU-min).

Chain with attempt 1
--------------------

The chain with the extracted lna, ``--samples 0``, with 868 MHz unless
noted.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - S11 (dB)
     - Gain (dB)
     - Rejection (dB)
     - Power (mW)
     - Command
     - CPU
   * - rx, tt, 27 C
     - -9.27
     - 25.85
     - 16.73
     - 21.14
     - ``signoff sim signoff/texwur.toml rx --corner tt --at flo=868e6 --at temp=27``
     - 8.2 min
   * - rx, ss, -40 C
     - -8.79
     - 27.20
     - 17.86
     - 18.59
     - ``signoff sim signoff/texwur.toml rx --corner ss --at flo=868e6 --at temp=-40``
     - 8.2 min
   * - rx, ss, 85 C
     - -8.82
     - 25.29
     - 17.10
     - 18.62
     - ``signoff sim signoff/texwur.toml rx --corner ss --at flo=868e6 --at temp=85``
     - 6.9 min

The nf bench at ff, 1.9 V, 85 C, 868 MHz gave 8.05 dB (``signoff sim
signoff/texwur.toml nf --corner ff --at flo=868e6 --at temp=85``, 17.1
CPU-min). F_LNA is 4.09, and M2 (48.7 %), the source (28.6 %), R_X
(4.9 %), the loads (4.9 %) and M1 (4.7 %) make the LNA's output noise.
The larger C_G charges from the 20 uA mirror at wake, so the wake bench was
run at its CI worst corner, ss at 433 MHz. It gave 385 ns (``signoff sim
signoff/texwur.toml wake --corner ss --at flo=433e6 --at temp=-40``, 7.2
CPU-min).

Against the CI figures before the change, every row still holds with
margin.

.. list-table::
   :header-rows: 1

   * - Figure
     - CI before
     - Attempt 1
     - Limit
   * - gain (dB)
     - 24.47 (ff)
     - 25.85 (tt), 27.20 (ss)
     - at least 18
   * - rejection (dB)
     - 15.42
     - 16.73 (tt), 17.86 (ss)
     - at least 12
   * - power at tt (mW)
     - 20.85
     - 21.14
     - at most 24
   * - S11 at ss, 868 MHz (dB)
     - -8.12
     - -8.79
     - at most -8
   * - S11 at ss, 85 C, 868 MHz (dB)
     - -7.74
     - -8.82
     - at most -8
   * - nf at ff (dB)
     - 7.80
     - 8.05
     - at most 9
   * - wake at ss, 433 MHz (ns)
     - 362
     - 385
     - at most 1000

The noise figure gave back 0.25 dB, since R_X and the lna_p load are near
the values that the noise work had left for noise. The gain and rejection
at ff, the sleep current and the mismatch samples were not run here, so
their figures come from the next CI run. The sleep current should not move,
because the change adds no transistor.

We kept attempt 1, and no further attempt was needed.

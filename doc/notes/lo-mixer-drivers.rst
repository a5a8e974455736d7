Mixer phases narrowed at ss with the drawn mixer
================================================

With the mixer drawn and simulated from its extraction, the lo bench at ss,
1.7 V, 900 MHz counted 104 failing cycles at -40 C and at 85 C. Every
failure was a mixer phase, the narrowest 19.93 % of the period against the
20 % floor (signoff run of the texwur configuration at 4eb1341, lo at ss).
The bank's phases were unchanged.

Cause
-----

- The drawn mixer carries its own LO routes to the two quads, about 42 fF on
  each of mx0 to mx3, on top of the 50 fF that the top level still
  estimates for the route from lodrv to the mixer.
- The mixer drivers' last stage (34 um PMOS, 14 um NMOS) was set so that its
  rise sat near its fall at ss. The added load slowed the rise more than the
  fall, and the 900 MHz pulses lost 0.4 % of the period.

Fix
---

The last pull-up of each mixer driver went from 34 to 40 um (eight fingers
of 5 um). The lo bench on the schematic LO path with the drawn mixer gave:

.. list-table::
   :header-rows: 1

   * - Corner, f_LO
     - Failures
     - Widths
     - Bank and mixer dead time at turn-on
   * - ss, -40 C, 900 MHz
     - 0
     - 20.39 to 20.93 %
     - 78.1, 89.4 ps
   * - ss, 85 C, 900 MHz
     - 0
     - 20.26 to 20.43 %
     - 71.7, 83.8 ps
   * - tt, 400 MHz
     - 0
     - 23.87 to 24.15 %
     - 37.1, 35.5 ps
   * - tt, 900 MHz
     - 0
     - 22.10 to 22.66 %
     - 39.8, 41.5 ps
   * - ff, 85 C, 400 MHz
     - 0
     - 24.04 to 24.24 %
     - 17.7, 14.2 ps
   * - ff, 85 C, 900 MHz
     - 0
     - 22.64 to 23.09 %
     - 19.5, 16.3 ps

These are single runs without mismatch, made with ``signoff sim`` on a copy
of the tree with the new sizes. The slow, hot pulses with mismatch still
fail (LO slow-hot mismatch note).

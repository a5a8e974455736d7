LNA bias replicas gave M2 too much current at minimum length
============================================================

M1 and M2 take their gate voltages from one-finger diode replicas that run
at a lower drain voltage than the amplifying devices. At L = 0.15 um the
drain-voltage sensitivity of the current (g_ds/I_d near 0.9 per volt) made
the replica set M2 at 3.0 mA instead of 2.4 mA.

Fix: M1, M2 and their replicas are at L = 0.2 um, and the finger counts (54
for M1, 96 for M2) were trimmed against the replicas in the LNA's DC
operating point at tt. M2 then takes 2.41 mA at tt and 2.26 to 2.53 mA over
the corners.

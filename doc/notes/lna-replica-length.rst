LNA bias replicas gave M2 too much current at minimum length
============================================================

M1 and M2 take their gate voltages from one-finger diode replicas that run
at a lower drain voltage than the amplifying devices. At L = 0.15 um the
drain-voltage sensitivity of the current (g_ds/I_d near 0.9 per volt) made
the replica set M2 about a quarter above its design current.

Fix: M1, M2 and their replicas are at L = 0.2 um, and the finger counts
(54 for M1, 96 for M2) were trimmed against the replicas in the LNA's DC
operating point at tt. That trim was made in scratch runs that were not
kept. The active power of the rx bench at tt, 868 MHz, printed by every CI
run, carries the LNA's current.

M2's one-finger replica was later replaced by four full M2 fingers at
L = 0.15 um in M2's own rows, with a poly divider that lifts the replica's
drain towards M2's V_DS (see the note on M2 at the balance).

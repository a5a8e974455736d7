LNA loads could not stay in triode at ss
========================================

The plan made each LNA load a triode PMOS with its gate at vss. For the sleep
limit the load has to be a pfet_01v8_hvt at L = 0.5 um, whose threshold is
about 1.05 V at tt and 1.19 V at ss, -40 C. To give r_1 near 540 ohm at tt
the PMOS had to sit at about 0.4 V of drain-source voltage, and at ss,
-40 C, 1.7 V it saturated and pulled lna_p down to 0.38 V, which left M1 in
triode with 26 mV across it. ss at 85 C failed the same way.

Fix: each load is now the hvt PMOS used as a switch (100 um for lna_p, 200 um
for lna_n, still in triode with 0.12 to 0.18 V across it) in series with
poly resistors that set the resistance. M1 keeps 0.50 V of drain-source
voltage at ss, -40 C, 1.7 V against a saturation voltage of 0.08 V. These
figures come from the DC operating points of the LNA alone at each corner,
with its outputs loaded as the mixer loads them.

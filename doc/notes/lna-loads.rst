LNA loads could not stay in triode at ss
========================================

The plan made each LNA load a triode PMOS with its gate at vss. For the
sleep limit the load has to be a pfet_01v8_hvt at L = 0.5 um, whose
threshold is near 1.05 V at tt and higher at ss, -40 C.

- To give r_1 near 540 ohm at tt the PMOS had to sit at about 0.4 V of
  drain-source voltage.
- At ss, -40 C, 1.7 V it saturated and pulled lna_p down far enough to leave
  M1 in triode. ss at 85 C failed the same way.

Fix: each load is now the hvt PMOS used as a switch (100 um for lna_p and
470 um for lna_n, still in triode with a small drop across it) in series
with poly resistors that set the resistance. The operating points of the
first cut came from scratch runs of the LNA alone that were not kept. The
rx bench at ss and ff, which every CI run makes, shows the chain working
with these loads.

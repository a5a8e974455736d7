Tests of small quantities
=========================

``make mutants`` at 4e3eb82 missed two of its new breaks: C_X halved in
the block measurement, and the check that the held-on bank phase reads a
capacitive reactance at the IF.

Cause
-----

- ``pytest.approx`` adds an absolute tolerance of 1e-12 to the relative one.
  A capacitance in farads is smaller than that, so the tests held 1.4 pF to
  within 1 pF, and a halved C_X passed. The same tolerance hid a mistyped
  expectation in the noise tests: 4kT0 times 50 ohm is 8.0078e-19 V^2/Hz,
  not the 8.0062e-19 that the test asked for (the product code was right).
- The swapped-phase case of the bank test fails on its negative resistance
  first, so the reactance check was never the one that caught anything.

Fix
---

- Every tolerance on a capacitance, a noise density or a fitted coefficient
  in the block and noise tests now sets ``abs=0``, and the density test
  expects 8.00776e-19 V^2/Hz within 1e-5.
- A bank case with an inductive held-on phase and a positive resistance
  must now fail on the reactance alone.
- Both breaks fail a test since (run by hand on a copy, as
  ``tests/mutants.py`` does).

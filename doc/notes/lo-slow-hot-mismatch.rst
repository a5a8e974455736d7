LO pulses with mismatch at the slow and hot crossing
===================================================

At ss, 1.7 V, 85 C and 900 MHz the phases are 20.32 % of the period wide on the schematic, and
the bank's dead time is 71.0 ps at its turn-on voltage (51.3 ps at vdd/2). The row
lo_logic_slow_hot_mismatch holds that case with 8 mismatch samples, and every sample fails.

Cause
-----

- The narrowest pulse over the samples is 17.29 % of the period (``signoff sim
  signoff/texwur.toml lo --corner ss --at temp=85 --at flo=900e6 --samples 8 -j 2``). In the
  worst samples the phases gated by ckp and those gated by ckn differ by up to 3.5 % of the
  period, bank and mixer alike, so the error comes from the gating clock chain in lodiv, whose
  receiver, NAND and output inverters are small devices with slow edges.
- The nominal dead time grows from 27.6 ps at tt, 400 MHz to 51.3 ps at vdd/2. Of the growth,
  11.3 ps is the interlock (its NAND delay goes from 53.6 to 72.0 ps, 1.34 times) and 12.5 ps
  is the drivers, whose rising path slows more than their falling path (the first stage's 1.6 um
  pull-up, 76.8 ps at tt and 102.2 ps at ss).

Attempts
--------

Bare runs of copies of the schematic, tt at 400 MHz and ss, 85 C at 900 MHz:

- lvt devices in the interlock's pull-downs: dead time at vdd/2 14.3 and 29.7 ps. The ratio
  barely changes, and tt falls below what the mismatch row needs.
- Interlock input moved next to the output: 26.6 and 50.5 ps.
- Interlock pull-ups 3 um in place of 2 um: 35.2 and 66.6 ps.
- Gating clock chain at twice the width: the spread of the narrowest pulse over the samples
  fell from 3.0 % to 2.1 % of the period, but the nominal pulse fell to 18.50 %.

Not fixed. The row stands in the pending list with its best figure.

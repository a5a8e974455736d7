LO bench stopped with a time step too small at 400 MHz
======================================================

The first lo deck asked ngspice for 5 ps print steps. At f_LO = 400 MHz, tt,
the transient stopped at 33 ns with "Timestep too small" on the clock
source's branch, at a clock edge breakpoint, while the 900 MHz run passed.

Fix: the deck's step is 20 ps, which bounds the largest internal step and
leaves the edges to the truncation-error control. The 400 MHz run then
finished with no failures and pulses of 24.3 to 24.4 % of the LO period.

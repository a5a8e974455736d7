Changes to the plan in the first transistor cut
===============================================

The first cut of every block followed the plan except where simulation
showed the plan wrong. These are the changes, each with its reason.

LNA loads
---------

The plan made each load a triode PMOS with its gate at vss. A
pfet_01v8_hvt at L = 0.5 um, which the sleep limit requires, has a
threshold near 1.05 V at tt and 1.19 V at ss, -40 C. Alone it saturated at
ss and left M1 in triode. Each load is now an hvt PMOS switch (gate at
en_l, 100 um for lna_p and 200 um for lna_n, 0.12 to 0.18 V across it) in
series with res_high_po units that set the resistance (about 470 ohm for
lna_p and 210 ohm for lna_n). M1 and M2 are at L = 0.2 um and C_in is
40 pF. r_2 was set for equal open-circuit gains at the two outputs rather
than at 270 ohm, because C_F passes only about 0.8 of v_X to M2's gate.

Buffer gate bias
----------------

The plan left the common-gate buffers' gate bias open. One replica in the
bias block (an nfet_01v8_lvt diode at the buffers' current density with a
scaled poly resistor, fed with 40 uA from the PMOS mirror) drives the gates
of all four buffers through a filter of about 5 kohm and 1 pF. Its noise is common
to the two buffers of each differential pair and cancels in the I and Q
differential outputs. A sleep pull-down holds the gate line at vss. Each
buffer's vdd path holds an hvt PMOS switch (100 um, L = 0.5 um, gate at
en_l) in series with R_B.

LO domain sleep switch
----------------------

The sleep switch is a pfet_01v8_hvt header (1200 um, L = 0.5 um, gate at
en_l) between vdd and vdd_lo, with 20 pF of MIM decoupling on vdd_lo. A
footer would let every driver output float up to vdd in sleep and turn the
switches on. With the header, the domain drains to vss and an NMOS clamp
on each of ph0 to ph3 and mx0 to mx3, gated by en_l, holds the switch gates
at vss.

LO path
-------

lodiv squares each clock with an inverter and divides with two TSPC
flip-flops on opposite clock edges and one loop inverter, so the loop has
an odd number of inversions and forms a two-stage Johnson counter (I takes
not-Q on the rising edge of clk_p, Q takes I on the rising edge of clk_n).
Every start state is on the loop, so only the 180 degree ambiguity
remains. A second copy of each clock is delayed by two stages to gate the
phases. phgen forms
each phase as a NAND of a gating clock and a divider output that is steady
across that half period, so both edges of a phase come from the clock and
the width does not depend on the divider delays. A weak pull-down in the
delay chain sets about 18 ps of dead time at tt.

Benches
-------

The rx deck runs 1.3 us (0.3 us of settling from the operating point and
the 1 us window) instead of 2.2 us, because one 2.2 us run took about 10
CPU-minutes against a budget of 4. The wake deck raises en at 100 ns and
stops at 1.7 us, which leaves the 0.5 us fit after the 1 us limit.

The wake fit removes the I/Q image as an I/Q error that rises with the
tone, z - r conj(z) with r = B/conj(A), rather than subtracting a fixed
B e^(-jwt). The noise estimate measures the switching conversion gain
in a transient with the bank running and with it held off, instead of
deriving it from the held-on gain with pi/sqrt(2).

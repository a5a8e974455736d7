Plan changes
============

First transistor cut
--------------------

The first cut of every block followed the plan except where simulation
showed the plan wrong. These are the changes, each with its reason.

LNA loads
~~~~~~~~~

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
~~~~~~~~~~~~~~~~

The plan left the common-gate buffers' gate bias open. One replica in the
bias block (an nfet_01v8_lvt diode at the buffers' current density with a
scaled poly resistor, fed with 40 uA from the PMOS mirror) drives the gates
of all four buffers through a filter of about 5 kohm and 1 pF. Its noise is common
to the two buffers of each differential pair and cancels in the I and Q
differential outputs. A sleep pull-down holds the gate line at vss. Each
buffer's vdd path holds an hvt PMOS switch (100 um, L = 0.5 um, gate at
en_l) in series with R_B.

LO domain sleep switch
~~~~~~~~~~~~~~~~~~~~~~

The sleep switch is a pfet_01v8_hvt header (1200 um, L = 0.5 um, gate at
en_l) between vdd and vdd_lo, with 20 pF of MIM decoupling on vdd_lo. A
footer would let every driver output float up to vdd in sleep and turn the
switches on. With the header, the domain drains to vss and an NMOS clamp
on each of ph0 to ph3 and mx0 to mx3, gated by en_l, holds the switch gates
at vss.

LO path
~~~~~~~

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
~~~~~~~

The rx deck runs 1.3 us (0.3 us of settling from the operating point and
the 1 us window) instead of 2.2 us, because one 2.2 us run took about 10
CPU-minutes against a budget of 4. The wake deck raises en at 100 ns and
stops at 1.7 us, which leaves the 0.5 us fit after the 1 us limit.

The wake fit removes the I/Q image as an I/Q error that rises with the
tone, z - r conj(z) with r = B/conj(A), rather than subtracting a fixed
B e^(-jwt). The noise estimate measures the switching conversion gain
in a transient with the bank running and with it held off, instead of
deriving it from the held-on gain with pi/sqrt(2).

Second cut
----------

The review of the first cut, the noise estimate's repair and the drawn LNA
changed the plan in these places. Each has its note in ``doc/notes``.

LNA sizes
~~~~~~~~~

Referred to T0 on one sideband convention, the first cut's noise estimate
read 8.76 dB at ff, 868 MHz, against the 9 dB limit. M2's channel noise was
half of the LNA's output noise, and M1 was already cancelled at the running
mixer's current split. We therefore bought gain with M2's current rather
than its width, and lowered the load that M2's noise current sees:

- M2 takes 5.5 mA (2.4 mA before) in 112 fingers at twice the current
  density, against a replica half a finger wide, and the lna_n load is
  110 ohm (21 poly units and a 470 um hvt switch).
- The lna_p load is 740 ohm (three units) and R_X 400 ohm (five units), so
  more of M1's current enters the mixer and R_X puts less noise on x. The
  match at ss and 85 C later moved them to 555 ohm (four units) and 333 ohm
  (six units), with C_G at 3.2 pF, for 0.25 dB more noise.
- C_F is 8 pF (five MIM units) and R_F 3.8 kohm, so 0.95 of v_x reaches M2's
  gate and R_F C_F stays at 30 ns for the wake.
- Each buffer's R_B is 4.0 kohm with C_B at 10.7 pF, which keeps the
  baseband pole near 3.4 MHz.

The active power budget grows from 13.9 mW to about 20 mW at tt, 868 MHz
(limit 24 mW).

LO path
~~~~~~~

The dead time between adjacent phases is judged at each switch's turn-on
voltage (its source voltage plus its threshold there), which the lo bench
reads from the run. The gating clocks ckp and ckn are now the inverted
outputs of a cross-coupled NAND pair. A NAND pair's outputs never overlap
low, so the inverted clocks never overlap high: each rises only after the
other has fallen, and clock skew or duty no longer moves one against the
other. Each select is
held back about 47 ps by two small inverters, the mixer drivers' last stage
is 34/14 um and the middle stages have stronger pull-ups. A project row
holds the least bank dead time to 18 ps in eight mismatch samples at
400 MHz, and another keeps the LO path checked at ss, 1.7 V and 85 C.

The drawn LNA
~~~~~~~~~~~~~

The lna is drawn by ``layout/lna.tcl`` and every chain bench simulates its
extracted netlist. Its MIM capacitors are arrays of units of at most 30 um,
which the schematic lists one by one, and the bank switches' gates are
contacted at both ends. The front bench judges the lna alone with its real
next stage. The blocks that stay schematic carry estimates of their MIM
bottom plates, since the kit's model has none.

Benches
~~~~~~~

The chain decks share one stimulus (supply, clocks, source and loads), and
each prints the values that its post script reads. The sleep deck instances
the top level and takes each branch's current from device probes. The
chain runs with a charge tolerance of 1e-13, ten times ngspice's default,
which halves the transients' time with the extracted lna.

The model and the datasheet
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The third step kept the plan's blocks and benches and changed the
following. None of it touches the product's architecture, so no fresh
review was held for it.

- The chain and lna configurations simulate Magic's extraction of the lna
  with parallel fingers merged into one device each, which signoff matches
  against the schematic before use. It cut a chain transient to 0.4 of its
  time with no figure moving by more than 0.0002 dB (CI time note).
- The match at ss and 85 C took C_G to 3.2 pF, R_X to six units and the
  lna_p load to four units (note on S11 at ss and 85 C).
- The model's buffer is a current gain with a cubic and a clip at its bias
  current, both from a dc sweep of the buffer, rather than a linear gain.
  The LNA's polynomials alone could not compress, because the chain
  compresses in its buffers (note on the model's nonlinearity).
- The out-of-band IIP3 uses tones at f_LO + 52 and + 102 MHz, so that the
  third-order product falls at a 2 MHz IF rather than at DC.
- The rx bench also prints the baseband's DC offset and common mode, and
  three benches outside CI (sweep, supply, compression) give the datasheet's
  curves.

The drawn bias block
--------------------

Drawing the bias block changed its devices, because its first sizes missed
the ratio row at ss (bias mirror ratio note).

- The reference pair is a thin-oxide nfet_01v8 of 40/4 um, common-centroid
  between dummies, with two 14 um poly units on the diode's drain that set
  its drain near the mirror's. The PMOS output units are regular pfet_01v8
  of 24/3 um.
- The sleep rule admits long thin-oxide devices as the low-leakage device
  of a path: pfet_01v8 at L of 3 um or more and nfet_01v8 at L of 4 um or
  more. A review run gave 8.1 pA for a 24/3 um pfet_01v8 at ff, 1.9 V and
  85 C, junction included, and 75 pA for the 40/4 um nfet_01v8, against the
  bias block's 20 nA share.
- The mirror's gate carries about 5 pF more, and xnmir slews pref down by
  about 1 V before the outputs conduct. The wake budget's mirror line grows
  from 200 ns to about 300 ns at ss (the review's bare run of the block gave
  240 ns to 95 % of the outputs), and its sum to about 700 ns. The chain's
  wake bench at ss, 433 MHz gave 705.5 ns, before the drain units were
  shortened.
- The ibias pin sits near 0.66 V at tt rather than 1.06 V, so the
  integrator's reference needs less compliance. It must still be switched
  off in sleep, because the block grounds the pin there.

.subckt phgen ckp ckn i ib q qb p0b p1b p2b p3b vdd_lo vss

* Each phase is one half period of the gating clock, picked by a divider output that stays steady
* over that half (p0 = ckp.qb, p1 = ckn.i, p2 = ckp.q, p3 = ckn.ib). Both edges of a phase come from
* the clock, so its width does not depend on the divider delays. Outputs are active low.

xg0pc p0b ckp vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pull-up balanced against the 2.1 um stack
xg0ps p0b qb vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holder only: a strong one would end the phase early when the select falls
xg0nc p0b ckp g0_m vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ clock next to the output
xg0ns g0_m qb vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

xg1pc p1b ckn vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pull-up balanced against the 2.1 um stack
xg1ps p1b i vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holder only: a strong one would end the phase early when the select falls
xg1nc p1b ckn g1_m vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ clock next to the output
xg1ns g1_m i vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

xg2pc p2b ckp vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pull-up balanced against the 2.1 um stack
xg2ps p2b q vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holder only: a strong one would end the phase early when the select falls
xg2nc p2b ckp g2_m vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ clock next to the output
xg2ns g2_m q vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

xg3pc p3b ckn vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pull-up balanced against the 2.1 um stack
xg3ps p3b ib vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holder only: a strong one would end the phase early when the select falls
xg3nc p3b ckn g3_m vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ clock next to the output
xg3ns g3_m ib vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
.ends phgen

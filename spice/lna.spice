.subckt lna rf_in lna_p lna_n ph0 ph1 ph2 ph3 ib_cg ib_cs en_l vdd vss

* INPUT COUPLING
* 21 pF: 400 MHz corner of the match
xcin rf_in x sky130_fd_pr__cap_mim_m3_1 w=102 l=102

* INPUT SWITCH BANK
xsw0 x ph0 bb0 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xsw1 x ph1 bb1 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xsw2 x ph2 bb2 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xsw3 x ph3 bb3 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* baseband capacitors, m3 and m4 stacked
xcbb0a bb0 vss sky130_fd_pr__cap_mim_m3_1 w=141.5 l=141.5
xcbb0b bb0 vss sky130_fd_pr__cap_mim_m3_2 w=141.5 l=141.5
xcbb1a bb1 vss sky130_fd_pr__cap_mim_m3_1 w=141.5 l=141.5
xcbb1b bb1 vss sky130_fd_pr__cap_mim_m3_2 w=141.5 l=141.5
xcbb2a bb2 vss sky130_fd_pr__cap_mim_m3_1 w=141.5 l=141.5
xcbb2b bb2 vss sky130_fd_pr__cap_mim_m3_2 w=141.5 l=141.5
xcbb3a bb3 vss sky130_fd_pr__cap_mim_m3_1 w=141.5 l=141.5
xcbb3b bb3 vss sky130_fd_pr__cap_mim_m3_2 w=141.5 l=141.5

* COMMON-GATE BRANCH
* 60 fingers of the replica
xm1 lna_p ib_cg x vss sky130_fd_pr__nfet_01v8_lvt w=172.8 l=0.2 nf=54 ad=25.056 as=25.984 pd=188.46 ps=195.44
* about 540 ohm in triode at 1.2 mA
xpl1 lna_p en_l vdd vdd sky130_fd_pr__pfet_01v8_hvt w=44 l=0.5 nf=8 ad=6.38 as=7.975 pd=46.32 ps=57.9

* source resistor, six units in parallel
xrx0 x vss vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xrx1 x vss vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xrx2 x vss vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xrx3 x vss vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xrx4 x vss vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xrx5 x vss vss sky130_fd_pr__res_high_po w=1.41 l=7.48

* COMMON-SOURCE BRANCH
* 120 fingers of the replica
xm2 lna_n g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=288 l=0.2 nf=90 ad=41.76 as=42.688 pd=314.1 ps=321.08
* twice the common-gate load
xpl2 lna_n en_l vdd vdd sky130_fd_pr__pfet_01v8_hvt w=88 l=0.5 nf=16 ad=12.76 as=14.355 pd=92.64 ps=104.22

* gate coupling from the input node
* 4 pF, ten times the gate load
xcf x g2 sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
* 7 kohm, 28 ns with the coupling capacitor
xrf g2 ib_cs vss sky130_fd_pr__res_high_po w=0.69 l=13.75

* COMMON-GATE BIAS REPLICA
xm1r ib_cg ib_cg xr vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xrr0 xr r1 vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xrr1 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xrr2 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xrr3 r3 r4 vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xrr4 r4 r5 vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xrr5 r5 r6 vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xrr6 r6 r7 vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xrr7 r7 r8 vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xrr8 r8 r9 vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xrr9 r9 vss vss sky130_fd_pr__res_high_po w=1.41 l=7.48
* 1.5 pF, gate held at RF
xcg ib_cg vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

* COMMON-SOURCE BIAS REPLICA
xm2r ib_cs ib_cs vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98

* SLEEP CLAMPS
xoff1 ib_cg en_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff2 ib_cs en_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends lna

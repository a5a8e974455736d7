.subckt lna rf_in lna_p lna_n ph0 ph1 ph2 ph3 ib_cg ib_cs en_l vdd vss

* INPUT COUPLING
* 40 pF stacked, x on the shielded middle plate
xcina x rf_in sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcinb rf_in x sky130_fd_pr__cap_mim_m3_2 w=100 l=100

* INPUT SWITCH BANK
* 48 um in 8 fingers: 17 ohm at tt, 30 ohm at ss hot
xsw0 x ph0 bb0 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xsw1 x ph1 bb1 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xsw2 x ph2 bb2 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xsw3 x ph3 bb3 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* baseband capacitors, 80 pF as two stacked plates
xcbb0a bb0 vss sky130_fd_pr__cap_mim_m3_1 w=141.5 l=141.5
xcbb0b vss bb0 sky130_fd_pr__cap_mim_m3_2 w=141.5 l=141.5
xcbb1a bb1 vss sky130_fd_pr__cap_mim_m3_1 w=141.5 l=141.5
xcbb1b vss bb1 sky130_fd_pr__cap_mim_m3_2 w=141.5 l=141.5
xcbb2a bb2 vss sky130_fd_pr__cap_mim_m3_1 w=141.5 l=141.5
xcbb2b vss bb2 sky130_fd_pr__cap_mim_m3_2 w=141.5 l=141.5
xcbb3a bb3 vss sky130_fd_pr__cap_mim_m3_1 w=141.5 l=141.5
xcbb3b vss bb3 sky130_fd_pr__cap_mim_m3_2 w=141.5 l=141.5

* COMMON-GATE BRANCH
* 54 replica fingers, since the replica sits at lower drain voltage
xm1 lna_p ib_cg x vss sky130_fd_pr__nfet_01v8_lvt w=172.8 l=0.2 nf=54 ad=25.056 as=25.984 pd=188.46 ps=195.44
* load, a triode switch over three poly units, 740 ohm
* 740 ohm keeps more of M1's current out of the load and in the mixer
* 100 um: about 120 ohm, still in triode at ss cold
xpl1 pl1 en_l vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xrl10 pl1 lna_p vss sky130_fd_pr__res_high_po w=1.41 l=6.96
xrl11 pl1 lna_p vss sky130_fd_pr__res_high_po w=1.41 l=6.96
xrl12 pl1 lna_p vss sky130_fd_pr__res_high_po w=1.41 l=6.96

* source resistor, five 2 kohm units in parallel
* 400 ohm puts less noise on x, and M1 at about 0.9 mA keeps 0.59 V of V_DS at ss
xrx0 x vss vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xrx1 x vss vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xrx2 x vss vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xrx3 x vss vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xrx4 x vss vss sky130_fd_pr__res_high_po w=1.41 l=7.48

* COMMON-SOURCE BRANCH
* M2's channel noise sets the noise figure, so it takes 5.5 mA against a
* 1.6 um replica: twice the current density halves the gate capacitance
* that C_F puts on x for the same g_m, which keeps S11 at ss
xm2 lna_n g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=358.4 l=0.2 nf=112 ad=51.968 as=52.896 pd=390.88 ps=397.86
* load, a triode switch over 21 poly units, 110 ohm
* a low load sends more of M2's noise current into it than into the mixer
xpl2 pl2 en_l vdd vdd sky130_fd_pr__pfet_01v8_hvt w=470 l=0.5 nf=94 ad=68.15 as=69.6 pd=497.26 ps=507.84
xrl20 pl2 lna_n vss sky130_fd_pr__res_high_po w=1.41 l=6.96
xrl21 pl2 lna_n vss sky130_fd_pr__res_high_po w=1.41 l=6.96
xrl22 pl2 lna_n vss sky130_fd_pr__res_high_po w=1.41 l=6.96
xrl23 pl2 lna_n vss sky130_fd_pr__res_high_po w=1.41 l=6.96
xrl24 pl2 lna_n vss sky130_fd_pr__res_high_po w=1.41 l=6.96
xrl25 pl2 lna_n vss sky130_fd_pr__res_high_po w=1.41 l=6.96
xrl26 pl2 lna_n vss sky130_fd_pr__res_high_po w=1.41 l=6.96
xrl27 pl2 lna_n vss sky130_fd_pr__res_high_po w=1.41 l=6.96
xrl28 pl2 lna_n vss sky130_fd_pr__res_high_po w=1.41 l=6.96
xrl29 pl2 lna_n vss sky130_fd_pr__res_high_po w=1.41 l=6.96
xrl210 pl2 lna_n vss sky130_fd_pr__res_high_po w=1.41 l=6.96
xrl211 pl2 lna_n vss sky130_fd_pr__res_high_po w=1.41 l=6.96
xrl212 pl2 lna_n vss sky130_fd_pr__res_high_po w=1.41 l=6.96
xrl213 pl2 lna_n vss sky130_fd_pr__res_high_po w=1.41 l=6.96
xrl214 pl2 lna_n vss sky130_fd_pr__res_high_po w=1.41 l=6.96
xrl215 pl2 lna_n vss sky130_fd_pr__res_high_po w=1.41 l=6.96
xrl216 pl2 lna_n vss sky130_fd_pr__res_high_po w=1.41 l=6.96
xrl217 pl2 lna_n vss sky130_fd_pr__res_high_po w=1.41 l=6.96
xrl218 pl2 lna_n vss sky130_fd_pr__res_high_po w=1.41 l=6.96
xrl219 pl2 lna_n vss sky130_fd_pr__res_high_po w=1.41 l=6.96
xrl220 pl2 lna_n vss sky130_fd_pr__res_high_po w=1.41 l=6.96

* gate coupling from the input node
* 8 pF, 0.95 of the input swing reaches the gate
xcf x g2 sky130_fd_pr__cap_mim_m3_1 w=63 l=63
* 3.8 kohm, 30 ns with the coupling capacitor
xrf g2 ib_cs vss sky130_fd_pr__res_high_po w=0.69 l=7.1

* COMMON-GATE BIAS REPLICA
* one M1 finger over ten 2 kohm units sets M1's gate at V_X plus V_GS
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
* 0.75 pF, small enough to charge quickly at wake
xcg ib_cg vss sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21

* COMMON-SOURCE BIAS REPLICA
* half an M2 finger, reaching the gate through the coupling resistor
xm2r ib_cs ib_cs vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.2 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78

* SLEEP CLAMPS
* hold both bias gates at vss while the bias currents are off
xoff1 ib_cg en_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff2 ib_cs en_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends lna

.subckt lna rf_in lna_p lna_n ph0 ph1 ph2 ph3 ib_cg ib_cs en_l vdd vss

* INPUT COUPLING
* 40 pF as twelve stacked pairs of 28.76 um units, x on the shielded middle plate
xcina0 x rf_in sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcinb0 rf_in x sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcina1 x rf_in sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcinb1 rf_in x sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcina2 x rf_in sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcinb2 rf_in x sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcina3 x rf_in sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcinb3 rf_in x sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcina4 x rf_in sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcinb4 rf_in x sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcina5 x rf_in sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcinb5 rf_in x sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcina6 x rf_in sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcinb6 rf_in x sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcina7 x rf_in sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcinb7 rf_in x sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcina8 x rf_in sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcinb8 rf_in x sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcina9 x rf_in sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcinb9 rf_in x sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcina10 x rf_in sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcinb10 rf_in x sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcina11 x rf_in sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcinb11 rf_in x sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76

* INPUT SWITCH BANK
* 48 um in 8 fingers: 17 ohm at tt, 30 ohm at ss hot
* gates contacted at both finger ends, 20 ohm of gate resistance rather than 80
xsw0 x ph0 bb0 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xsw1 x ph1 bb1 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xsw2 x ph2 bb2 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xsw3 x ph3 bb3 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* baseband capacitors, 80 pF each as 24 stacked pairs of 28.76 um units
xcbb0a0 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb0b0 vss bb0 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb0a1 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb0b1 vss bb0 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb0a2 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb0b2 vss bb0 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb0a3 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb0b3 vss bb0 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb0a4 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb0b4 vss bb0 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb0a5 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb0b5 vss bb0 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb0a6 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb0b6 vss bb0 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb0a7 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb0b7 vss bb0 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb0a8 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb0b8 vss bb0 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb0a9 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb0b9 vss bb0 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb0a10 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb0b10 vss bb0 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb0a11 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb0b11 vss bb0 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb0a12 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb0b12 vss bb0 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb0a13 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb0b13 vss bb0 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb0a14 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb0b14 vss bb0 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb0a15 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb0b15 vss bb0 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb0a16 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb0b16 vss bb0 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb0a17 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb0b17 vss bb0 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb0a18 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb0b18 vss bb0 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb0a19 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb0b19 vss bb0 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb0a20 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb0b20 vss bb0 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb0a21 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb0b21 vss bb0 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb0a22 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb0b22 vss bb0 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb0a23 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb0b23 vss bb0 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76

xcbb1a0 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb1b0 vss bb1 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb1a1 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb1b1 vss bb1 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb1a2 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb1b2 vss bb1 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb1a3 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb1b3 vss bb1 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb1a4 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb1b4 vss bb1 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb1a5 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb1b5 vss bb1 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb1a6 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb1b6 vss bb1 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb1a7 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb1b7 vss bb1 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb1a8 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb1b8 vss bb1 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb1a9 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb1b9 vss bb1 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb1a10 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb1b10 vss bb1 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb1a11 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb1b11 vss bb1 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb1a12 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb1b12 vss bb1 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb1a13 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb1b13 vss bb1 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb1a14 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb1b14 vss bb1 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb1a15 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb1b15 vss bb1 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb1a16 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb1b16 vss bb1 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb1a17 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb1b17 vss bb1 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb1a18 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb1b18 vss bb1 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb1a19 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb1b19 vss bb1 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb1a20 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb1b20 vss bb1 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb1a21 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb1b21 vss bb1 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb1a22 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb1b22 vss bb1 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb1a23 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb1b23 vss bb1 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76

xcbb2a0 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb2b0 vss bb2 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb2a1 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb2b1 vss bb2 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb2a2 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb2b2 vss bb2 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb2a3 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb2b3 vss bb2 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb2a4 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb2b4 vss bb2 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb2a5 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb2b5 vss bb2 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb2a6 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb2b6 vss bb2 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb2a7 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb2b7 vss bb2 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb2a8 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb2b8 vss bb2 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb2a9 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb2b9 vss bb2 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb2a10 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb2b10 vss bb2 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb2a11 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb2b11 vss bb2 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb2a12 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb2b12 vss bb2 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb2a13 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb2b13 vss bb2 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb2a14 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb2b14 vss bb2 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb2a15 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb2b15 vss bb2 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb2a16 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb2b16 vss bb2 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb2a17 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb2b17 vss bb2 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb2a18 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb2b18 vss bb2 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb2a19 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb2b19 vss bb2 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb2a20 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb2b20 vss bb2 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb2a21 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb2b21 vss bb2 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb2a22 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb2b22 vss bb2 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb2a23 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb2b23 vss bb2 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76

xcbb3a0 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb3b0 vss bb3 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb3a1 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb3b1 vss bb3 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb3a2 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb3b2 vss bb3 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb3a3 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb3b3 vss bb3 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb3a4 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb3b4 vss bb3 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb3a5 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb3b5 vss bb3 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb3a6 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb3b6 vss bb3 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb3a7 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb3b7 vss bb3 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb3a8 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb3b8 vss bb3 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb3a9 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb3b9 vss bb3 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb3a10 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb3b10 vss bb3 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb3a11 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb3b11 vss bb3 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb3a12 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb3b12 vss bb3 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb3a13 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb3b13 vss bb3 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb3a14 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb3b14 vss bb3 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb3a15 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb3b15 vss bb3 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb3a16 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb3b16 vss bb3 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb3a17 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb3b17 vss bb3 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb3a18 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb3b18 vss bb3 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb3a19 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb3b19 vss bb3 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb3a20 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb3b20 vss bb3 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb3a21 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb3b21 vss bb3 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb3a22 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb3b22 vss bb3 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76
xcbb3a23 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=28.76 l=28.76
xcbb3b23 vss bb3 sky130_fd_pr__cap_mim_m3_2 w=28.76 l=28.76

* COMMON-GATE BRANCH
* 54 replica fingers, since the replica sits at lower drain voltage
xm1 lna_p ib_cg x vss sky130_fd_pr__nfet_01v8_lvt w=172.8 l=0.2 nf=54 ad=25.056 as=25.984 pd=188.46 ps=195.44
* load, a triode switch over four poly units, 555 ohm
* 555 ohm still keeps most of M1's current out of the load and in the mixer,
* and leaves M1 0.55 V of V_DS at ss and 85 C with the larger current below
* 100 um: about 120 ohm, still in triode at ss cold
xpl1 pl1 en_l vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xrl10 pl1 lna_p vss sky130_fd_pr__res_high_po w=1.41 l=6.96
xrl11 pl1 lna_p vss sky130_fd_pr__res_high_po w=1.41 l=6.96
xrl12 pl1 lna_p vss sky130_fd_pr__res_high_po w=1.41 l=6.96
xrl13 pl1 lna_p vss sky130_fd_pr__res_high_po w=1.41 l=6.96

* source resistor, six 2 kohm units in parallel
* 333 ohm and M1 at about 1.05 mA give the input conductance that S11 needs
* at ss and 85 C, where g_m is least
xrx0 x vss vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xrx1 x vss vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xrx2 x vss vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xrx3 x vss vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xrx4 x vss vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xrx5 x vss vss sky130_fd_pr__res_high_po w=1.41 l=7.48

* COMMON-SOURCE BRANCH
* M2's channel noise sets the noise figure. Regular threshold at L = 0.15 um
* has gamma near 1.15 against 1.8 for lvt. 2.9 mA in 128 fingers puts
* g_m2 alpha R near the balance where M1's noise cancels at the mixer, and
* the low density buys g_m for the current.
xm2 lna_n g2 vss vss sky130_fd_pr__nfet_01v8 w=409.6 l=0.15 nf=128 ad=59.392 as=63.104 pd=446.72 ps=474.64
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
* 8 pF in five units, 0.95 of the input swing reaches the gate
xcf0 x g2 sky130_fd_pr__cap_mim_m3_1 w=28.09 l=28.09
xcf1 x g2 sky130_fd_pr__cap_mim_m3_1 w=28.09 l=28.09
xcf2 x g2 sky130_fd_pr__cap_mim_m3_1 w=28.09 l=28.09
xcf3 x g2 sky130_fd_pr__cap_mim_m3_1 w=28.09 l=28.09
xcf4 x g2 sky130_fd_pr__cap_mim_m3_1 w=28.09 l=28.09
* 3.8 kohm, 30 ns with the coupling capacitor
xrf g2 g2r vss sky130_fd_pr__res_high_po w=0.69 l=7.1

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
* 3.2 pF in two units
* M1's gate must stay an AC ground. With 0.75 pF it followed x by about a fifth
* through C_gs, which cost that share of g_m in the input conductance.
xcg ib_cg vss sky130_fd_pr__cap_mim_m3_1 w=28.09 l=28.09
xcg1 ib_cg vss sky130_fd_pr__cap_mim_m3_1 w=28.09 l=28.09

* COMMON-SOURCE BIAS REPLICA
* four M2 fingers, two in the middle of each M2 row, at 32:1
xm2r0 ib_cs g2r vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
xm2r1 ib_cs g2r vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
* The divider holds the replica's drain near M2's V_DS rather than at its own
* V_GS, since a 0.5 V difference moved the current by a quarter.
xrda0 ib_cs rd1 vss sky130_fd_pr__res_high_po w=0.69 l=7.1
xrda1 rd1 rd2 vss sky130_fd_pr__res_high_po w=0.69 l=7.1
xrda2 rd2 rd3 vss sky130_fd_pr__res_high_po w=0.69 l=7.1
xrda3 rd3 rd4 vss sky130_fd_pr__res_high_po w=0.69 l=7.1
xrda4 rd4 rd5 vss sky130_fd_pr__res_high_po w=0.69 l=7.1
xrda5 rd5 rd6 vss sky130_fd_pr__res_high_po w=0.69 l=7.1
xrda6 rd6 rd7 vss sky130_fd_pr__res_high_po w=0.69 l=7.1
xrda7 rd7 rd8 vss sky130_fd_pr__res_high_po w=0.69 l=7.1
xrda8 rd8 g2r vss sky130_fd_pr__res_high_po w=0.69 l=7.1
xrdb0 g2r rb1 vss sky130_fd_pr__res_high_po w=0.69 l=7.1
xrdb1 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.69 l=7.1
xrdb2 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.69 l=7.1
xrdb3 rb3 rb4 vss sky130_fd_pr__res_high_po w=0.69 l=7.1
xrdb4 rb4 rb5 vss sky130_fd_pr__res_high_po w=0.69 l=7.1
xrdb5 rb5 rb6 vss sky130_fd_pr__res_high_po w=0.69 l=7.1
xrdb6 rb6 rb7 vss sky130_fd_pr__res_high_po w=0.69 l=7.1
xrdb7 rb7 rb8 vss sky130_fd_pr__res_high_po w=0.69 l=7.1
xrdb8 rb8 rb9 vss sky130_fd_pr__res_high_po w=0.69 l=7.1
xrdb9 rb9 rb10 vss sky130_fd_pr__res_high_po w=0.69 l=7.1
xrdb10 rb10 rb11 vss sky130_fd_pr__res_high_po w=0.69 l=7.1
xrdb11 rb11 rb12 vss sky130_fd_pr__res_high_po w=0.69 l=7.1
xrdb12 rb12 vss vss sky130_fd_pr__res_high_po w=0.69 l=7.1
* dummies at both ends of each M2 row
xm2d0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xm2d1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xm2d2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xm2d3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98

* SLEEP CLAMPS
* hold both bias gates at vss while the bias currents are off
xoff1 ib_cg en_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff2 ib_cs en_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends lna

.subckt bias en ibias en_h en_l vdd_lo ib_cg ib_cs vb_cb vdd vss

* ENABLE BUFFERS
* hvt PMOS at L = 0.5 keep every inverter inside the sleep budget
xpen1 en_b en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnen1 en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpen2 en_h en_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnen2 en_h en_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* en_l carries the header gate (about 5 pF), the LNA load gates and the clamps
xpen3 en_l en_h vdd vdd sky130_fd_pr__pfet_01v8_hvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* 8 um fingers: in 4 um fingers it leaked 1.3 nA more at ff, 85 C
xnen3 en_l en_h vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* REFERENCE MIRROR
* 40 um at L = 4, thin oxide: the pair matches to 0.7 % (sigma at ss, -40 C)
* and xnmir stays saturated with pref down at 0.32 V there
* each as two pairs of 10 um fingers, ABBA on one diffusion between two dummies
xnref ibias_d ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
xnmir pref ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
xndum0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=1.45 pd=20.58 ps=10.29
xndum1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=1.45 pd=20.58 ps=10.29
* xnref's drain sits about 0.3 V below its gate, near xnmir's drain at pref.
* 14 um units: with 20 um the drop starved xnref at ff with R high, 85 C
* (outputs +9 % on the schematic), because the poly drop grows with R and
* temperature while the gate voltage falls
xrn0 ibias rn1 vss sky130_fd_pr__res_high_po w=0.69 l=14
xrn1 rn1 ibias_d vss sky130_fd_pr__res_high_po w=0.69 l=14
* ibias floats in sleep once the bench lets go of it
xnoff ibias en_l vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS OUTPUT MIRRORS
* 20 uA unit of 24 um at L = 3, long enough that the outputs' lower drain
* voltage costs at most 1.4 % at ss; at this length the regular device leaks
* under 10 pA at ff, 85 C, so it needs no hvt
* Every unit is two 12 um fingers around its own drain, interdigitated in one
* row on shared sources with a dummy finger at each end.
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpoff pref en_h vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcg ib_cg pref vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* five units, 100 uA into M2's four-finger replica and its divider
xpcs0 ib_cs pref vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcs1 ib_cs pref vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcs2 ib_cs pref vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcs3 ib_cs pref vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcs4 ib_cs pref vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 40 uA into the buffer replica
xpcb0 rep_cb pref vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcb1 rep_cb pref vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpdum0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=1.74 pd=24.58 ps=12.29
xpdum1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=1.74 pd=24.58 ps=12.29
* supply filter on the mirror gate
xcref pref vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* BUFFER GATE BIAS
* One gate voltage serves all four buffers, so the replica's noise is common
* to each differential pair and cancels at the baseband output.
* replica of the buffer at the same current density, 40 uA against 170 uA
xncbr rep_cb rep_cb rep_src vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.25 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 11.7 kohm, 4.25 times the buffer's input resistor
xrcbr0 rep_src rep_mid vss sky130_fd_pr__res_high_po w=1.41 l=22.95
xrcbr1 rep_mid vss vss sky130_fd_pr__res_high_po w=1.41 l=22.95
* LO feedthrough filter, 10 ns
xrcbf rep_cb vb_cb vss sky130_fd_pr__res_high_po w=1.41 l=21.6
xccbf vb_cb vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xncboff vb_cb en_l vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LO DOMAIN SLEEP SWITCH
* 1200 um keeps vdd_lo above 1.65 V at ss while the drivers switch
* four rows of 60 fingers of 5 um
xphead vdd_lo en_l vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1200 l=0.5 nf=240 ad=174 as=185.6 pd=1269.6 ps=1354.24
* 20 pF decoupling on the LO domain
* Twelve 28.75 um units give 20.05 pF in the kit's model, where the single
* 100 um plate that they replace gave 20.06 pF.
xcdec0 vdd_lo vss sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xcdec1 vdd_lo vss sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xcdec2 vdd_lo vss sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xcdec3 vdd_lo vss sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xcdec4 vdd_lo vss sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xcdec5 vdd_lo vss sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xcdec6 vdd_lo vss sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xcdec7 vdd_lo vss sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xcdec8 vdd_lo vss sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xcdec9 vdd_lo vss sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xcdec10 vdd_lo vss sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xcdec11 vdd_lo vss sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75

.ends

.subckt mixer lna_p lna_n mx0 mx1 mx2 mx3 i_p i_n q_p q_n vss

* COUPLING CAPACITORS
* 10 pF a side, two plates each, against about 300 ohm of buffer input
xccp0 lna_p sw_p sky130_fd_pr__cap_mim_m3_1 w=50.2 l=50.2
xccp1 lna_p sw_p sky130_fd_pr__cap_mim_m3_1 w=50.2 l=50.2
xccn0 lna_n sw_n sky130_fd_pr__cap_mim_m3_1 w=50.2 l=50.2
xccn1 lna_n sw_n sky130_fd_pr__cap_mim_m3_1 w=50.2 l=50.2

* BOTTOM PLATES
* The kit's MIM model has no bottom plate, so its capacitance to the substrate
* stands here until the mixer is drawn (12 aF/um2 and 41 aF/um of edge on met3,
* from the Magic tech file, for two 50.2 um plates).
cbpp sw_p vss 77f
cbpn sw_n vss 77f

* SWITCHES
* 64 um lvt, about 16 ohm on at tt with the sources near 0.45 V
* phase 0
xs0p i_p mx0 sw_p vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xs0n i_n mx0 sw_n vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* phase 1, Q window ahead of the I window
xs1p q_n mx1 sw_p vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xs1n q_p mx1 sw_n vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* phase 2
xs2p i_n mx2 sw_p vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xs2n i_p mx2 sw_n vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* phase 3
xs3p q_p mx3 sw_p vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xs3n q_n mx3 sw_n vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* OUTPUT CAPACITORS
* 10 pF returns the 2 f_LO current, 18 ohm at 868 MHz
xcmip i_p vss sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xcmin i_n vss sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xcmqp q_p vss sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xcmqn q_n vss sky130_fd_pr__cap_mim_m3_1 w=71 l=71

.ends mixer

.subckt mixer lna_p lna_n mx0 mx1 mx2 mx3 i_p i_n q_p q_n vss

* COUPLING CAPACITORS
* 10.2 pF a side in six 29 um units, against about 300 ohm of buffer input
xccp0 lna_p sw_p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xccp1 lna_p sw_p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xccp2 lna_p sw_p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xccp3 lna_p sw_p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xccp4 lna_p sw_p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xccp5 lna_p sw_p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xccn0 lna_n sw_n sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xccn1 lna_n sw_n sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xccn2 lna_n sw_n sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xccn3 lna_n sw_n sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xccn4 lna_n sw_n sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xccn5 lna_n sw_n sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* SWITCHES
* 64 um lvt, about 16 ohm on at tt with the sources near 0.45 V, each drawn
* as two 4-finger halves in the common-centroid quads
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
* 10.2 pF in six 29 um units returns the 2 f_LO current, 18 ohm at 868 MHz
xcmip0 i_p vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmip1 i_p vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmip2 i_p vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmip3 i_p vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmip4 i_p vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmip5 i_p vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmin0 i_n vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmin1 i_n vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmin2 i_n vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmin3 i_n vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmin4 i_n vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmin5 i_n vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmqp0 q_p vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmqp1 q_p vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmqp2 q_p vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmqp3 q_p vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmqp4 q_p vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmqp5 q_p vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmqn0 q_n vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmqn1 q_n vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmqn2 q_n vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmqn3 q_n vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmqn4 q_n vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmqn5 q_n vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29

.ends mixer

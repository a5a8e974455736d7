.subckt cbuf in out vb en_l vdd vss

* COMMON-GATE DEVICE
* 68 um at 2.5 uA/um, input resistance near 300 ohm at 0.17 mA
xmcg out vb in vss sky130_fd_pr__nfet_01v8_lvt w=68 l=0.25 nf=17 ad=11.83 as=12.73 pd=103.4 ps=111.4

* INPUT RESISTOR
* 2.75 kohm carries the buffer's DC with the source near 0.47 V
xrs in vss vss sky130_fd_pr__res_high_po w=1.41 l=10.8

* LOAD
* hvt switch is the branch's low-leakage device, about 105 ohm on
xmsw top en_l vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
* R_B 4.0 kohm in two units in series, which lowers the buffer noise against the gain
xrb0 top rb vss sky130_fd_pr__res_high_po w=1.41 l=7.26
xrb1 rb out vss sky130_fd_pr__res_high_po w=1.41 l=7.26
* C_B 10.8 pF in six 29.75 um units, a 3.4 MHz pole with the 1 pF detector load
xcb0 out top sky130_fd_pr__cap_mim_m3_1 w=29.75 l=29.75
xcb1 out top sky130_fd_pr__cap_mim_m3_1 w=29.75 l=29.75
xcb2 out top sky130_fd_pr__cap_mim_m3_1 w=29.75 l=29.75
xcb3 out top sky130_fd_pr__cap_mim_m3_1 w=29.75 l=29.75
xcb4 out top sky130_fd_pr__cap_mim_m3_1 w=29.75 l=29.75
xcb5 out top sky130_fd_pr__cap_mim_m3_1 w=29.75 l=29.75

.ends cbuf

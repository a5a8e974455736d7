* cbuf: common-gate current buffer, one per mixer output (instanced four times)
* SKY130 (sky130_fd_pr), ngspice. The caller loads the PDK models, e.g.
*   .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
*
* Ports: in    mixer output (CG source), about 0.47 V DC
*        out   baseband output, about 1.27 V DC at vdd = 1.8 V (loaded by 1 pF outside)
*        ib    10 uA sourced into the block while awake, 0 in sleep; this node sits at
*              about 1.04 V (0.87 to 1.23 V over corners)
*        en_l  high (vdd) = sleep, low (vss) = awake
*
* Awake, tt 27 C, 1.8 V: R_B current 171 uA. Add 5 uA for the replica helper, plus ib.
* Rin is 325 ohm at 100 kHz and k_cb is 0.88; the baseband pole is at 3.6 MHz
* (R_B with C_B and the 1 pF load).
* Sleep: the only vdd paths go through hvt pfets (L = 0.5) gated by en_l:
* 24 pA at ff, 85 C, 1.9 V.
*
* CG bias: M_r is 1/17 of the CG (one 4 um finger), with a 17x input resistor. It carries ib.
* A native follower M_h closes the replica loop (ib node -> a), so node a is low-impedance
* and settles in about 60 ns. The CG gate g is filtered from a through R_f (26 Mohm pfet in
* triode, gate at vss) with C_f (1.4 pF MIM). That keeps the replica/helper/ib noise off the
* gate. For about 1.9 us after en_l falls (and all through sleep), a transmission gate
* shorts a to g, so the filter does not slow the wake-up.
*   (The RC delay R_d * C_d, through an inverter, sets that window.)

.subckt cbuf in out ib en_l vdd vss

* ---- signal path -------------------------------------------------------------
* common-gate device: 17 fingers x 4 um, L = 0.25
XMcg  out g in vss sky130_fd_pr__nfet_01v8_lvt w=68 l=0.25 nf=17
+     ad=10.44 as=10.44 pd=77.22 ps=77.22
* input resistor R_S (about 2.75 kohm), carries the buffer DC
XRs   in vss vss sky130_fd_pr__res_high_po w=1.41 l=10.8
* load: sleep switch (hvt, L = 0.5, about 105 ohm on) in series with R_B || C_B
XMsw  t en_l vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.5 nf=10
+     ad=14.5 as=17.4 pd=102.9 ps=123.5
* R_B about 3.0 kohm
XRb   t out vss sky130_fd_pr__res_high_po w=1.41 l=11.8
* C_B: 11 x 1.265 pF + 0.70 pF = 14.6 pF
XCb   out t sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=11
XCb2  out t sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5

* ---- gate bias: replica with follower helper -----------------------------------
* replica: drain at ib, gate at a, 17 x R_S
XMr   ib a rs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 nf=1
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
XRsr  rs vss vss sky130_fd_pr__res_high_po w=1.41 l=202.82
* native follower (gate at ib, source at a), enabled by an hvt pfet; R_pd biases it
* at about 5 uA
XMh   h ib a vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5
XMsh  h en_l vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5
XRpd  a vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
* loop compensation at ib: R_z + C_c (0.13 pF)
XRz   ib cz vss sky130_fd_pr__res_xhigh_po w=0.35 l=16
XCc   cz vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* sleep pull-downs: ib node and a to vss while en_l is high
XMpd  ib en_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMpa  a en_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

* ---- gate filter ------------------------------------------------------------------
* R_f: pfet in triode with gate at vss; 26 Mohm at tt (9 to 210 Mohm over corners)
XMrf  g vss a vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20
* C_f: 1.37 pF
XCf   g vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* ---- wake kick: a <-> g transmission gate, closed while dl is high ------------------
XMtp  a kdn g vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMtn  a dl g vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* dl = en_l delayed by about 2 us (R_d about 2 Mohm, C_d about 1 pF); kdn = not dl
XRd   en_l dl vss sky130_fd_pr__res_xhigh_po w=0.35 l=270
XCd   dl vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMip  kdn dl vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5
XMin  kdn dl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

.ends cbuf

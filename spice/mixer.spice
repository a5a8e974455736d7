* mixer: current-driven 25 % passive quadrature mixer, SKY130 (sky130_fd_pr), ngspice
* The caller loads the PDK models (.lib .../sky130A/libs.tech/combined/sky130.lib.spice tt).
*
* Ports: lna_p, lna_n   LNA outputs, about 1.15 V DC, AC-coupled here
*        mx0..mx3       25 % non-overlapping LO phases (mxk high in the k-th quarter)
*        i_p i_n q_p q_n  outputs to the cbuf inputs (about 0.47 V DC, set by the cbufs)
*        vss
* Phase map:  lna_p -> i_p, q_n, i_n, q_p  on mx0, mx1, mx2, mx3
*             lna_n -> i_n, q_p, i_p, q_n  on mx0, mx1, mx2, mx3
* A tone at f_LO + f comes out at +f in I + jQ (I leads Q by 90 degrees).
*
* Coupling: 4 MIM capacitors, two in parallel per side, each 4 x 1.265 pF (10.1 pF per side).
* Switches: nfet_01v8_lvt W = 64 um (8 fingers x 8 um), L = 0.15, bulk at vss;
*           about 16 ohm on at tt with vgs = 1.35 V.
* C_mx: 10.1 pF MIM from each output to vss.

.subckt mixer lna_p lna_n mx0 mx1 mx2 mx3 i_p i_n q_p q_n vss

* ---- coupling capacitors (switch side: xp, xn) --------------------------------------
XCcp0 lna_p xp sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4
XCcp1 lna_p xp sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4
XCcn0 lna_n xn sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4
XCcn1 lna_n xn sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4

* ---- switches ----------------------------------------------------------------------
* phase 0: lna_p -> i_p, lna_n -> i_n
XS0p  i_p mx0 xp vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XS0n  i_n mx0 xn vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* phase 1: lna_p -> q_n, lna_n -> q_p
XS1p  q_n mx1 xp vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XS1n  q_p mx1 xn vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* phase 2: lna_p -> i_n, lna_n -> i_p
XS2p  i_n mx2 xp vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XS2n  i_p mx2 xn vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* phase 3: lna_p -> q_p, lna_n -> q_n
XS3p  q_p mx3 xp vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XS3n  q_n mx3 xn vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* ---- C_mx: 8 x 1.265 pF = 10.1 pF per output -----------------------------------------
XCmip i_p vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=8
XCmin i_n vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=8
XCmqp q_p vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=8
XCmqn q_n vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=8

.ends mixer

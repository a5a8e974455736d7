texwur bias alone: output currents against the reference, and the sleep current with en low
.include $ROOT/spice/cbuf.spice
.include $ROOT/spice/lodiv.spice
.include $ROOT/spice/phgen.spice
.include $ROOT/spice/lodrv.spice

* STIMULUS VALUES
.param ibias_ref=20u
.csparam ibias_ref={ibias_ref}
.csparam i_cal={2*ibias_ref}
.csparam tstop=2u
.csparam window=1u

* SUPPLIES AND REFERENCE
* The next stages have their own supply, so that i(vdd) is the block's alone.
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ven en 0 {vdd}
iref 0 isrc {ibias_ref}
rref isrc 0 1meg
vibias isrc ibias 0

xdut en ibias en_h en_l vdd_lo ib_cg ib_cs vb_cb vdd 0 bias

* M1'S REPLICA ON IB_CG, AS SPICE/LNA.SPICE DRAWS IT
vcg ib_cg cg 0
xm1r cg cg xr 0 sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xrr0 xr r1 0 sky130_fd_pr__res_high_po w=1.41 l=7.48
xrr1 r1 r2 0 sky130_fd_pr__res_high_po w=1.41 l=7.48
xrr2 r2 r3 0 sky130_fd_pr__res_high_po w=1.41 l=7.48
xrr3 r3 r4 0 sky130_fd_pr__res_high_po w=1.41 l=7.48
xrr4 r4 r5 0 sky130_fd_pr__res_high_po w=1.41 l=7.48
xrr5 r5 r6 0 sky130_fd_pr__res_high_po w=1.41 l=7.48
xrr6 r6 r7 0 sky130_fd_pr__res_high_po w=1.41 l=7.48
xrr7 r7 r8 0 sky130_fd_pr__res_high_po w=1.41 l=7.48
xrr8 r8 r9 0 sky130_fd_pr__res_high_po w=1.41 l=7.48
xrr9 r9 0 0 sky130_fd_pr__res_high_po w=1.41 l=7.48
xcg cg 0 sky130_fd_pr__cap_mim_m3_1 w=28.09 l=28.09
xcg1 cg 0 sky130_fd_pr__cap_mim_m3_1 w=28.09 l=28.09
xoff1 cg en_l 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* M2'S FOUR-FINGER REPLICA AND ITS DIVIDER ON IB_CS
vcs ib_cs cs 0
xm2r0 cs g2r 0 0 sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
xm2r1 cs g2r 0 0 sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
xrda0 cs rd1 0 sky130_fd_pr__res_high_po w=0.69 l=7.1
xrda1 rd1 rd2 0 sky130_fd_pr__res_high_po w=0.69 l=7.1
xrda2 rd2 rd3 0 sky130_fd_pr__res_high_po w=0.69 l=7.1
xrda3 rd3 rd4 0 sky130_fd_pr__res_high_po w=0.69 l=7.1
xrda4 rd4 rd5 0 sky130_fd_pr__res_high_po w=0.69 l=7.1
xrda5 rd5 rd6 0 sky130_fd_pr__res_high_po w=0.69 l=7.1
xrda6 rd6 rd7 0 sky130_fd_pr__res_high_po w=0.69 l=7.1
xrda7 rd7 rd8 0 sky130_fd_pr__res_high_po w=0.69 l=7.1
xrda8 rd8 g2r 0 sky130_fd_pr__res_high_po w=0.69 l=7.1
xrdb0 g2r rb1 0 sky130_fd_pr__res_high_po w=0.69 l=7.1
xrdb1 rb1 rb2 0 sky130_fd_pr__res_high_po w=0.69 l=7.1
xrdb2 rb2 rb3 0 sky130_fd_pr__res_high_po w=0.69 l=7.1
xrdb3 rb3 rb4 0 sky130_fd_pr__res_high_po w=0.69 l=7.1
xrdb4 rb4 rb5 0 sky130_fd_pr__res_high_po w=0.69 l=7.1
xrdb5 rb5 rb6 0 sky130_fd_pr__res_high_po w=0.69 l=7.1
xrdb6 rb6 rb7 0 sky130_fd_pr__res_high_po w=0.69 l=7.1
xrdb7 rb7 rb8 0 sky130_fd_pr__res_high_po w=0.69 l=7.1
xrdb8 rb8 rb9 0 sky130_fd_pr__res_high_po w=0.69 l=7.1
xrdb9 rb9 rb10 0 sky130_fd_pr__res_high_po w=0.69 l=7.1
xrdb10 rb10 rb11 0 sky130_fd_pr__res_high_po w=0.69 l=7.1
xrdb11 rb11 rb12 0 sky130_fd_pr__res_high_po w=0.69 l=7.1
xrdb12 rb12 0 0 sky130_fd_pr__res_high_po w=0.69 l=7.1
xoff2 cs en_l 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* THE FOUR BUFFERS ON VB_CB
xbuf0 in0 out0 vb_cb en_l vload 0 cbuf
xbuf1 in1 out1 vb_cb en_l vload 0 cbuf
xbuf2 in2 out2 vb_cb en_l vload 0 cbuf
xbuf3 in3 out3 vb_cb en_l vload 0 cbuf
cdet0 out0 0 1p
cdet1 out1 0 1p
cdet2 out2 0 1p
cdet3 out3 0 1p

* THE LO DOMAIN ON VDD_LO, CLOCKS PARKED
vlo vdd_lo lo 0
vclkp clkp_src 0 0
vclkn clkn_src 0 {vdd}
rclkp clkp_src clk_p 100
rclkn clkn_src clk_n 100
xlodiv clk_p clk_n ckp ckn i ib q qb lo 0 lodiv
xphgen ckp ckn i ib q qb p0b p1b p2b p3b lo 0 phgen
xlodrv p0b p1b p2b p3b ph0 ph1 ph2 ph3 mx0 mx1 mx2 mx3 en_l lo 0 lodrv

* REPLICA RESISTOR READ-OUT
* rep_cb is not a port, so its current is read as the drop across the replica's resistor over that
* resistor's value, which a copy of the same two units here gives from a known current.
ical 0 cal {2*ibias_ref}
xcal0 cal calm 0 sky130_fd_pr__res_high_po w=1.41 l=22.95
xcal1 calm 0 0 sky130_fd_pr__res_high_po w=1.41 l=22.95

.save i(vibias) i(vcg) i(vcs) v(xdut.rep_src) v(cal) i(vdd) i(vlo)
.control
set num_threads=1
set numdgt=12
print ibias_ref i_cal tstop window > stimulus.txt
tran 5n $&tstop
wrdata bias_awake.txt i(vibias) i(vcg) i(vcs) v(xdut.rep_src) v(cal)

* Sleep starts from the operating point with en low and the reference let go, the state that a
* long sleep reaches.
alter ven dc=0
alter iref dc=0
tran 5n $&tstop
wrdata bias_sleep.txt i(vdd) i(vlo)
.endc
.end

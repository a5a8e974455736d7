texwur receiver chain: match, gain, rejection, sideband and power
.include $ROOT/spice/texwur.spice

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref 0 ibias 20u
rref ibias 0 1meg

* LO CLOCK AT 2 FLO, 50 PS 10-90 EDGES, 100 OHM
.param tclk={0.5/flo} tedge=62.5p
vclkp clkp_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkn clkn_src 0 pulse({vdd} 0 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
rclkp clkp_src clk_p 100
rclkn clkn_src clk_n 100

* 50 OHM SOURCE, WANTED TONE AND THE REJECTION PAIR
.param amp=2m
vwant s1 0 sin(0 {amp} {flo+2e6})
vupper s2 s1 sin(0 {amp} {flo+20e6})
vlower s3 s2 sin(0 {amp} {flo-20e6})
rsrc s3 port 50
vport port rf_in 0

* DETECTOR LOAD
cip bb_ip 0 1p
cin bb_in 0 1p
cqp bb_qp 0 1p
cqn bb_qn 0 1p

xdut rf_in clk_p clk_n en ibias bb_ip bb_in bb_qp bb_qn vdd 0 texwur

* LNA drain currents and the current into the mixer, for k_split
.save @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xlna.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
.save @c.xdut.xmix.xccp0.c1[i] @c.xdut.xmix.xccp1.c1[i] @c.xdut.xmix.xccn0.c1[i] @c.xdut.xmix.xccn1.c1[i]
.save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) i(vport) i(vdd) v(clkp_src) i(vclkp) v(clkn_src) i(vclkn) v(ibias)
.control
set num_threads=1
tran 40p 1.3u
wrdata rx_baseband.txt v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
wrdata rx_port.txt v(rf_in) i(vport) i(vdd) v(clkp_src) i(vclkp) v(clkn_src) i(vclkn) v(ibias)
wrdata rx_split.txt @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xlna.xm2.msky130_fd_pr__nfet_01v8_lvt[id] @c.xdut.xmix.xccp0.c1[i] @c.xdut.xmix.xccp1.c1[i] @c.xdut.xmix.xccn0.c1[i] @c.xdut.xmix.xccn1.c1[i]
.endc
.end

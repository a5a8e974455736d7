texwur sleep current, each branch on its own supply
* The chain is wired as in texwur.spice, with each block fed from its own
* source so that every branch's share of the leakage shows.

* SUPPLIES
vbias vdd_bias 0 {vdd}
vlna vdd_lna 0 {vdd}
vcb vdd_cb 0 {vdd}
* the LO domain's current through the header is split off the bias supply here
vlo vdd_lo_blocks vdd_lo 0

* CONTROL AND PARKED CLOCKS
ven en 0 0
rref ibias 0 1meg
vclkp clkp_src 0 0
vclkn clkn_src 0 {vdd}
rclkp clkp_src clk_p 100
rclkn clkn_src clk_n 100
rsrc rf_in 0 50

* DETECTOR LOAD
cip bb_ip 0 1p
cin bb_in 0 1p
cqp bb_qp 0 1p
cqn bb_qn 0 1p

* CHAIN
xbias en ibias en_h en_l vdd_lo ib_cg ib_cs vb_cb vdd_bias 0 bias
xlna rf_in lna_p lna_n ph0 ph1 ph2 ph3 ib_cg ib_cs en_l vdd_lna 0 lna
xmix lna_p lna_n mx0 mx1 mx2 mx3 i_p i_n q_p q_n 0 mixer
xcbip i_p bb_ip vb_cb en_l vdd_cb 0 cbuf
xcbin i_n bb_in vb_cb en_l vdd_cb 0 cbuf
xcbqp q_p bb_qp vb_cb en_l vdd_cb 0 cbuf
xcbqn q_n bb_qn vb_cb en_l vdd_cb 0 cbuf
xlodiv clk_p clk_n lo_ckp lo_ckn lo_i lo_ib lo_q lo_qb vdd_lo_blocks 0 lodiv
xphgen lo_ckp lo_ckn lo_i lo_ib lo_q lo_qb lo_p0b lo_p1b lo_p2b lo_p3b vdd_lo_blocks 0 phgen
xlodrv lo_p0b lo_p1b lo_p2b lo_p3b ph0 ph1 ph2 ph3 mx0 mx1 mx2 mx3 en_l vdd_lo_blocks 0 lodrv

* the average is taken over the second half, after the supply nodes settle
.save i(vbias) i(vlo) i(vlna) i(vcb)
.control
set num_threads=1
tran 1n 1u
let ibias_only = i(vbias) - i(vlo)
wrdata sleep.txt ibias_only i(vlo) i(vlna) i(vcb)
.endc
.end

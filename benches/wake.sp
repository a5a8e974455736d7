texwur wake-up from sleep to a settled baseband
.include $ROOT/spice/texwur.spice

* SUPPLY AND CONTROL
* en rises at 100 ns with a 1 ns edge, and ibias follows it through 1 Meg
.param ton=100n
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {ton} 0 {ton+1n} {vdd})
iref 0 ibias pwl(0 0 {ton} 0 {ton+1n} 20u)
rref ibias 0 1meg

* LO CLOCK AT 2 FLO, 50 PS 10-90 EDGES, 100 OHM
.param tclk={0.5/flo} tedge=62.5p
vclkp clkp_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkn clkn_src 0 pulse({vdd} 0 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
rclkp clkp_src clk_p 100
rclkn clkn_src clk_n 100

* 50 OHM SOURCE, WANTED TONE ONLY
vwant src 0 sin(0 2m {flo+2e6})
rsrc src rf_in 50

* DETECTOR LOAD
cip bb_ip 0 1p
cin bb_in 0 1p
cqp bb_qp 0 1p
cqn bb_qn 0 1p

xdut rf_in clk_p clk_n en ibias bb_ip bb_in bb_qp bb_qn vdd 0 texwur

.save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(en)
.control
set num_threads=1
tran 40p 1.7u
wrdata wake.txt v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(en)
.endc
.end

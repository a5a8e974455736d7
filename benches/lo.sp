texwur LO path driving its bank and mixer switches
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

* QUIET 50 OHM SOURCE
rsrc rf_in 0 50

* DETECTOR LOAD
cip bb_ip 0 1p
cin bb_in 0 1p
cqp bb_qp 0 1p
cqn bb_qn 0 1p

xdut rf_in clk_p clk_n en ibias bb_ip bb_in bb_qp bb_qn vdd 0 texwur

* 20 ns of start-up, then 110 LO cycles to judge
.csparam tstop={20n+110/flo}
.save v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.mx0) v(xdut.mx1) v(xdut.mx2) v(xdut.mx3)
.control
set num_threads=1
tran 20p $&tstop
wrdata lo.txt v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.mx0) v(xdut.mx1) v(xdut.mx2) v(xdut.mx3)
.endc
.end

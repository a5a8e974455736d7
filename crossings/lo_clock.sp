texwur LO path with a skewed or distorted clock
.include $ROOT/spice/texwur.spice

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref 0 ibias 20u
rref ibias 0 1meg

* LO CLOCK AT 2 FLO, 50 PS 10-90 EDGES, 100 OHM
* The corner sets skew (clk_n late against clk_p) and duty (clk_p high, clk_n its complement).
* This deck holds no default for them, because a deck's .param would override the corner's.
.param tclk={0.5/flo} tedge=62.5p tlead=20p
vclkp clkp_src 0 pulse(0 {vdd} {tlead} {tedge} {tedge} {duty*tclk-tedge} {tclk})
vclkn clkn_src 0 pulse({vdd} 0 {tlead+skew} {tedge} {tedge} {duty*tclk-tedge} {tclk})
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

* BANK THRESHOLD SENSE
* A copy of one bank switch, all terminals at the bank's input node, gives the switch's threshold
* at its source voltage. The drawn LNA is simulated from its extracted netlist, whose renumbered
* devices cannot be probed, while its net x can.
esense sense 0 xdut.xlna.x 0 1
xsense sense sense sense 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* 20 ns of start-up, then 110 LO cycles, the last 105 judged
.csparam lo_frequency={flo}
.csparam supply={vdd}
.csparam tstop={20n+110/flo}
.csparam tstart={20n+5/flo}
.save v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.mx0) v(xdut.mx1) v(xdut.mx2) v(xdut.mx3)
.save v(xdut.xlna.x) v(xdut.xmix.sw_p) v(xdut.xmix.sw_n)
.save @m.xsense.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xdut.xmix.xs0p.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xmix.xs0n.msky130_fd_pr__nfet_01v8_lvt[vth]
.control
set num_threads=1
set numdgt=12
tran 20p $&tstop
wrdata lo.txt v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.mx0) v(xdut.mx1) v(xdut.mx2) v(xdut.mx3)
wrdata lo_levels.txt v(xdut.xlna.x) @m.xsense.msky130_fd_pr__nfet_01v8_lvt[vth] v(xdut.xmix.sw_p) @m.xdut.xmix.xs0p.msky130_fd_pr__nfet_01v8_lvt[vth] v(xdut.xmix.sw_n) @m.xdut.xmix.xs0n.msky130_fd_pr__nfet_01v8_lvt[vth]
print lo_frequency supply tstart tstop > lo_run.txt
.endc
.end

texwur LO path with a skewed or distorted clock
.include $ROOT/spice/texwur.spice
.include $ROOT/benches/stimulus.sp
.include $ROOT/benches/lo_probes.sp

* LO CLOCK AT 2 FLO, 50 PS 10-90 EDGES, 100 OHM
* The corner sets skew (clk_n late against clk_p) and duty (clk_p high, clk_n its complement).
* This deck holds no default for them, because a deck's .param would override the corner's.
.param tclk={0.5/flo} tedge=62.5p tlead=20p
vclkp clkp_src 0 pulse(0 {vdd} {tlead} {tedge} {tedge} {duty*tclk-tedge} {tclk})
vclkn clkn_src 0 pulse({vdd} 0 {tlead+skew} {tedge} {tedge} {duty*tclk-tedge} {tclk})
rclkp clkp_src clk_p 100
rclkn clkn_src clk_n 100

* ENABLED, QUIET SOURCE
ven en 0 {vdd}
iref 0 ibias {ibias_ref}
vquiet rf_src 0 0

* 20 ns of start-up, then 110 LO cycles, the last 105 judged
.csparam tstop={20n+110/flo}
.csparam tstart={20n+5/flo}

.control
set num_threads=1
set numdgt=12
print flo tstart tstop > stimulus.txt
tran 20p $&tstop
wrdata lo.txt v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.mx0) v(xdut.mx1) v(xdut.mx2) v(xdut.mx3)
wrdata lo_levels.txt v(xdut.xlna.x) @m.xsense.msky130_fd_pr__nfet_01v8_lvt[vth] v(xdut.xmix.sw_p) @m.xsensep.msky130_fd_pr__nfet_01v8_lvt[vth] v(xdut.xmix.sw_n) @m.xsensen.msky130_fd_pr__nfet_01v8_lvt[vth]
.endc
.end

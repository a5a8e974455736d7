texwur interface: clock and enable input charge, the ibias pin at 20 uA and the enable threshold
.include $ROOT/spice/texwur.spice

* SUPPLY, QUIET SOURCE AND DETECTOR LOAD
vdd vdd 0 {vdd}
rsrc rf_in 0 50
cip bb_ip 0 1p
cin bb_in 0 1p
cqp bb_qp 0 1p
cqn bb_qn 0 1p

* TIMES
* The first run is awake with the clocks running. The second parks the clocks and
* takes en slowly down and up, then through six fast edges.
.param tclock0=0.1u tclock1=0.3u tclockstop=0.3u
.param tfall0=0.2u tfall1=20.2u trise0=20.3u trise1=40.3u tedges=40.4u tgap=30n tstop=40.6u
.param ibias_pin=20u clock_start=0
.csparam flo={flo}
.csparam ibias_pin={ibias_pin}
.csparam tclock0={tclock0}
.csparam tclock1={tclock1}
.csparam tclockstop={tclockstop}
.csparam tfall0={tfall0}
.csparam tfall1={tfall1}
.csparam trise0={trise0}
.csparam trise1={trise1}
.csparam tedges={tedges}
.csparam tgap={tgap}
.csparam tstop={tstop}

* LO CLOCK
* as in the chain benches, 2 f_LO with 50 ps edges through 100 ohm, held at
* clk_p low and clk_n high until clock_start
.param tclk={0.5/flo} tedge=62.5p
vclkp clkp_src 0 pulse(0 {vdd} {clock_start} {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkn clkn_src 0 pulse({vdd} 0 {clock_start} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclkp clkp_src clk_p 100
rclkn clkn_src clk_n 100

* IBIAS REFERENCE
* The 1 Meg source resistance takes about 1 uA, so the reference is ramped until
* the pin itself carries 20 uA, and the pin voltage is read there.
iref 0 ibias_src pwl(0 20.5u {tclock0} 20.5u {tclock1} 22.5u {tclock1+20n} 21u)
rref ibias_src 0 1meg
vpin ibias_src ibias 0

* ENABLE
* a CMOS driver of about 1 kohm, 1 ns edges
ven en_src 0 pwl(0 {vdd} {tfall0} {vdd} {tfall1} 0 {trise0} 0 {trise1} {vdd}
+ {tedges} {vdd} {tedges+1n} 0 {tedges+tgap} 0 {tedges+tgap+1n} {vdd}
+ {tedges+2*tgap} {vdd} {tedges+2*tgap+1n} 0 {tedges+3*tgap} 0 {tedges+3*tgap+1n} {vdd}
+ {tedges+4*tgap} {vdd} {tedges+4*tgap+1n} 0 {tedges+5*tgap} 0 {tedges+5*tgap+1n} {vdd})
ren en_src en 1k

xdut rf_in clk_p clk_n en ibias bb_ip bb_in bb_qp bb_qn vdd 0 texwur

.save v(clk_p) i(vclkp) v(clk_n) i(vclkn) v(ibias) i(vpin) v(en) i(ven) v(xdut.en_l)
.control
set num_threads=1
set numdgt=12
print flo ibias_pin tclock0 tclock1 tclockstop tfall0 tfall1 trise0 trise1 tedges tgap tstop > stimulus.txt
tran 40p $&tclockstop
wrdata interface_clock.txt v(clk_p) i(vclkp) v(clk_n) i(vclkn)
wrdata interface_ibias.txt v(ibias) i(vpin)

* parked clocks let the slow ramps take 4 ns steps
alterparam clock_start=1
reset
tran 4n $&tstop
wrdata interface_enable.txt v(en) i(ven) v(xdut.en_l)
.endc
.end

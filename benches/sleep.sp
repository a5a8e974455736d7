texwur sleep current with enable low and the clocks parked
.include $ROOT/spice/texwur.spice

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
ven en 0 0
rref ibias 0 1meg

* PARKED CLOCKS
vclkp clkp_src 0 0
vclkn clkn_src 0 {vdd}
rclkp clkp_src clk_p 100
rclkn clkn_src clk_n 100

* QUIET SOURCE AND DETECTOR LOAD
rsrc rf_in 0 50
cip bb_ip 0 1p
cin bb_in 0 1p
cqp bb_qp 0 1p
cqn bb_qn 0 1p

xdut rf_in clk_p clk_n en ibias bb_ip bb_in bb_qp bb_qn vdd 0 texwur

* The average is taken over the second half, after the supply nodes settle.
.csparam tstop=1u

* The drawn leaves are simulated from their extracted netlists, whose devices are
* renumbered, so the current is taken from the supply alone.
.save i(vdd)
.control
set num_threads=1
set numdgt=12
print tstop > stimulus.txt
tran 1n $&tstop
wrdata sleep.txt i(vdd)
.endc
.end

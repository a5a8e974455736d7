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

* BRANCH PROBES
* Each branch is the drain current of every PMOS that joins vdd in it, with its
* GIDL and drain junction, which carry most of the LO header's leakage. The lna
* is simulated from its extracted netlist, whose devices are renumbered, so its
* share is what the probes leave of i(vdd).
.save i(vdd)
.save @m.xdut.xbias.xpen1.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xbias.xpen1.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xdut.xbias.xpen1.msky130_fd_pr__pfet_01v8_hvt[ibd]
.save @m.xdut.xbias.xpen2.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xbias.xpen2.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xdut.xbias.xpen2.msky130_fd_pr__pfet_01v8_hvt[ibd]
.save @m.xdut.xbias.xpen3.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xbias.xpen3.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xdut.xbias.xpen3.msky130_fd_pr__pfet_01v8_hvt[ibd]
.save @m.xdut.xbias.xpref.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xbias.xpref.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xdut.xbias.xpref.msky130_fd_pr__pfet_01v8_hvt[ibd]
.save @m.xdut.xbias.xpoff.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xbias.xpoff.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xdut.xbias.xpoff.msky130_fd_pr__pfet_01v8_hvt[ibd]
.save @m.xdut.xbias.xpcg.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xbias.xpcg.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xdut.xbias.xpcg.msky130_fd_pr__pfet_01v8_hvt[ibd]
.save @m.xdut.xbias.xpcs.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xbias.xpcs.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xdut.xbias.xpcs.msky130_fd_pr__pfet_01v8_hvt[ibd]
.save @m.xdut.xbias.xpcb0.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xbias.xpcb0.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xdut.xbias.xpcb0.msky130_fd_pr__pfet_01v8_hvt[ibd]
.save @m.xdut.xbias.xpcb1.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xbias.xpcb1.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xdut.xbias.xpcb1.msky130_fd_pr__pfet_01v8_hvt[ibd]
.save @m.xdut.xbias.xphead.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xbias.xphead.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xdut.xbias.xphead.msky130_fd_pr__pfet_01v8_hvt[ibd]
.save @m.xdut.xcbip.xmsw.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xcbip.xmsw.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xdut.xcbip.xmsw.msky130_fd_pr__pfet_01v8_hvt[ibd]
.save @m.xdut.xcbin.xmsw.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xcbin.xmsw.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xdut.xcbin.xmsw.msky130_fd_pr__pfet_01v8_hvt[ibd]
.save @m.xdut.xcbqp.xmsw.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xcbqp.xmsw.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xdut.xcbqp.xmsw.msky130_fd_pr__pfet_01v8_hvt[ibd]
.save @m.xdut.xcbqn.xmsw.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xcbqn.xmsw.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xdut.xcbqn.xmsw.msky130_fd_pr__pfet_01v8_hvt[ibd]
.control
set num_threads=1
set numdgt=12
print tstop > stimulus.txt
tran 1n $&tstop
let bias = @m.xdut.xbias.xpen1.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.xbias.xpen1.msky130_fd_pr__pfet_01v8_hvt[igidl] - @m.xdut.xbias.xpen1.msky130_fd_pr__pfet_01v8_hvt[ibd]
let bias = bias + @m.xdut.xbias.xpen2.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.xbias.xpen2.msky130_fd_pr__pfet_01v8_hvt[igidl] - @m.xdut.xbias.xpen2.msky130_fd_pr__pfet_01v8_hvt[ibd]
let bias = bias + @m.xdut.xbias.xpen3.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.xbias.xpen3.msky130_fd_pr__pfet_01v8_hvt[igidl] - @m.xdut.xbias.xpen3.msky130_fd_pr__pfet_01v8_hvt[ibd]
let bias = bias + @m.xdut.xbias.xpref.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.xbias.xpref.msky130_fd_pr__pfet_01v8_hvt[igidl] - @m.xdut.xbias.xpref.msky130_fd_pr__pfet_01v8_hvt[ibd]
let bias = bias + @m.xdut.xbias.xpoff.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.xbias.xpoff.msky130_fd_pr__pfet_01v8_hvt[igidl] - @m.xdut.xbias.xpoff.msky130_fd_pr__pfet_01v8_hvt[ibd]
let bias = bias + @m.xdut.xbias.xpcg.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.xbias.xpcg.msky130_fd_pr__pfet_01v8_hvt[igidl] - @m.xdut.xbias.xpcg.msky130_fd_pr__pfet_01v8_hvt[ibd]
let bias = bias + @m.xdut.xbias.xpcs.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.xbias.xpcs.msky130_fd_pr__pfet_01v8_hvt[igidl] - @m.xdut.xbias.xpcs.msky130_fd_pr__pfet_01v8_hvt[ibd]
let bias = bias + @m.xdut.xbias.xpcb0.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.xbias.xpcb0.msky130_fd_pr__pfet_01v8_hvt[igidl] - @m.xdut.xbias.xpcb0.msky130_fd_pr__pfet_01v8_hvt[ibd]
let bias = bias + @m.xdut.xbias.xpcb1.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.xbias.xpcb1.msky130_fd_pr__pfet_01v8_hvt[igidl] - @m.xdut.xbias.xpcb1.msky130_fd_pr__pfet_01v8_hvt[ibd]
let lo = @m.xdut.xbias.xphead.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.xbias.xphead.msky130_fd_pr__pfet_01v8_hvt[igidl] - @m.xdut.xbias.xphead.msky130_fd_pr__pfet_01v8_hvt[ibd]
let cbuf = @m.xdut.xcbip.xmsw.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.xcbip.xmsw.msky130_fd_pr__pfet_01v8_hvt[igidl] - @m.xdut.xcbip.xmsw.msky130_fd_pr__pfet_01v8_hvt[ibd]
let cbuf = cbuf + @m.xdut.xcbin.xmsw.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.xcbin.xmsw.msky130_fd_pr__pfet_01v8_hvt[igidl] - @m.xdut.xcbin.xmsw.msky130_fd_pr__pfet_01v8_hvt[ibd]
let cbuf = cbuf + @m.xdut.xcbqp.xmsw.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.xcbqp.xmsw.msky130_fd_pr__pfet_01v8_hvt[igidl] - @m.xdut.xcbqp.xmsw.msky130_fd_pr__pfet_01v8_hvt[ibd]
let cbuf = cbuf + @m.xdut.xcbqn.xmsw.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.xcbqn.xmsw.msky130_fd_pr__pfet_01v8_hvt[igidl] - @m.xdut.xcbqn.xmsw.msky130_fd_pr__pfet_01v8_hvt[ibd]
wrdata sleep.txt i(vdd) bias lo cbuf
.endc
.end

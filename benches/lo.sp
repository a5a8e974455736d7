texwur LO path driving its bank and mixer switches
.include $ROOT/spice/texwur.spice
.include $ROOT/benches/stimulus.sp
.include $ROOT/benches/clock.sp
.include $ROOT/benches/lo_probes.sp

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

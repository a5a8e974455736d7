texwur drivers into the drawn bank's gates
.include $ROOT/spice/texwur.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/mixer.spice
.include $ROOT/spice/cbuf.spice
.include $ROOT/build/layout/lna_merged.spice
.include $ROOT/benches/stimulus.sp
.include $ROOT/benches/clock.sp

* ENABLED, QUIET SOURCE
ven en 0 {vdd}
iref 0 ibias {ibias_ref}
vquiet rf_src 0 0

* 20 ns of start-up, then 40 LO cycles, the last 35 judged
.csparam tstop={20n+40/flo}
.csparam tstart={20n+5/flo}
.save v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3)

.control
set num_threads=1
set numdgt=12
print flo tstart tstop > stimulus.txt
tran 5p $&tstop
wrdata lodrv.txt v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3)
.endc
.end

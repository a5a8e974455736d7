texwur phase gates between the divider and the drivers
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

* 20 ns of start-up, then 110 LO cycles, the last 105 judged
.csparam tstop={20n+110/flo}
.csparam tstart={20n+5/flo}
.save v(xdut.lo_p0b) v(xdut.lo_p1b) v(xdut.lo_p2b) v(xdut.lo_p3b)

.control
set num_threads=1
set numdgt=12
print flo tstart tstop > stimulus.txt
tran 20p $&tstop
wrdata phgen.txt v(xdut.lo_p0b) v(xdut.lo_p1b) v(xdut.lo_p2b) v(xdut.lo_p3b)
.endc
.end

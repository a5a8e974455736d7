texwur in-band compression: one wanted tone at a level set per run
.include $ROOT/spice/texwur.spice
.include $ROOT/benches/stimulus.sp
.include $ROOT/benches/clock.sp

ven en 0 {vdd}
iref 0 ibias {ibias_ref}
vwant rf_src 0 sin(0 {level} {flo+f_if})
.csparam level={level}
.csparam tstop=1.3u
.csparam window=1u

.save v(bb_ip) v(bb_in) v(rf_in) i(vport)
.control
set num_threads=1
set numdgt=12
print flo f_if level tstop window > stimulus.txt
tran 40p $&tstop
wrdata compression.txt v(bb_ip) v(bb_in) v(rf_in) i(vport)
.endc
.end

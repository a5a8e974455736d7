texwur wake-up from sleep to a settled baseband
.include $ROOT/spice/texwur.spice
.include $ROOT/benches/stimulus.sp
.include $ROOT/benches/clock.sp

* ENABLE AT 100 NS
* ibias follows en through the 1 Meg source resistance
.param ton=100n
ven en 0 pwl(0 0 {ton} 0 {ton+1n} {vdd})
iref 0 ibias pwl(0 0 {ton} 0 {ton+1n} {ibias_ref})

* WANTED TONE ONLY
vwant rf_src 0 sin(0 {amp} {flo+f_if})

* the fit takes the last 0.5 us, which must start after the 1 us limit
.csparam tstop=1.7u
.csparam window=1u

.save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(en)
.control
set num_threads=1
set numdgt=12
print flo f_if amp tstop window > stimulus.txt
tran 40p $&tstop
wrdata wake.txt v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(en)
.endc
.end

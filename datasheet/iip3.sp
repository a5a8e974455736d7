texwur out-of-band IIP3: two tones at f_LO + 52 and 102 MHz and a small reference below the LO
.include $ROOT/spice/texwur.spice
.include $ROOT/benches/stimulus.sp
.include $ROOT/benches/clock.sp

* ENABLED, TWO TONES AND THE REFERENCE
* The reference at f_LO - f_IF gives the in-band gain at the image bin, so the IM3 at
* f_LO + f_IF is referred to the input in the same run.
ven en 0 {vdd}
iref 0 ibias {ibias_ref}
vnear rf_src s1 sin(0 {level} {flo+52e6})
vfar s1 s2 sin(0 {level} {flo+102e6})
vref s2 0 sin(0 {amp} {flo-f_if})
.csparam level={level}

* The strong tones' start-up must fall below IM3 before the window, as in the model
.csparam tstop=2.3u
.csparam window=1u

.save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) i(vport)
.control
set num_threads=1
set numdgt=12
print flo f_if amp level tstop window > stimulus.txt
tran 40p $&tstop
wrdata iip3.txt v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) i(vport)
.endc
.end

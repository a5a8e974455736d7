texwur receiver chain: match, gain, rejection, sideband and power
.include $ROOT/spice/texwur.spice
.include $ROOT/benches/stimulus.sp
.include $ROOT/benches/clock.sp

* ENABLED
ven en 0 {vdd}
iref 0 ibias {ibias_ref}

* WANTED TONE AND THE REJECTION PAIR
vwant rf_src s1 sin(0 {amp} {flo+f_if})
vupper s1 s2 sin(0 {amp} {flo+f_reject})
vlower s2 0 sin(0 {amp} {flo-f_reject})

* 0.3 us of settling from the operating point, then the 1 us window
.csparam tstop=1.3u
.csparam window=1u

.save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) i(vport) i(vdd) v(clkp_src) i(vclkp) v(clkn_src) i(vclkn) v(ibias)
* across the mixer's equal coupling capacitors, for the ratio of its input currents
.save v(xdut.lna_p) v(xdut.xmix.sw_p) v(xdut.lna_n) v(xdut.xmix.sw_n)
.control
set num_threads=1
set numdgt=12
print flo f_if f_reject amp ibias_ref tstop window > stimulus.txt
tran 40p $&tstop
wrdata rx_baseband.txt v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
wrdata rx_port.txt v(rf_in) i(vport) i(vdd) v(clkp_src) i(vclkp) v(clkn_src) i(vclkn) v(ibias)
wrdata rx_mixer.txt v(xdut.lna_p) v(xdut.xmix.sw_p) v(xdut.lna_n) v(xdut.xmix.sw_n)
.endc
.end

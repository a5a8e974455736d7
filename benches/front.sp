texwur lna front end: input match of the drawn LNA with its bank driven by the LO path
.include $ROOT/spice/texwur.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/mixer.spice
.include $ROOT/spice/cbuf.spice
.include $ROOT/spice/lodiv.spice
.include $ROOT/spice/phgen.spice
.include $ROOT/spice/lodrv.spice
.include $ROOT/benches/stimulus.sp
.include $ROOT/benches/clock.sp

* ENABLED, WANTED TONE ALONE
* The bank's phases come from the LO path's own divider, gates and drivers, so S11 sees the
* dead time and edges that the phases have at each corner.
ven en 0 {vdd}
iref 0 ibias {ibias_ref}
vwant rf_src 0 sin(0 {amp} {flo+f_if})

* 0.3 us of settling from the operating point, then the 1 us window
.param probe=1m
.csparam probe={probe}
.csparam tstop=1.3u
.csparam window=1u

* SWITCH ON RESISTANCE
* A copy of one bank switch, held on with 1 mV across it, follows the DC voltage of x, so its
* resistance includes the body effect at the real bias. The filter keeps the RF out of it.
bxcopy xfollow 0 v=v(xdut.xlna.x)
rxcopy xfollow xmean 10k
cxcopy xmean 0 10p
vron xmean xdrain {probe}
xron xdrain vdd xmean 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

.save v(rf_in) i(vport) i(vron)
.control
set num_threads=1
set numdgt=12
print flo f_if probe tstop window > stimulus.txt
tran 40p $&tstop
wrdata front.txt v(rf_in) i(vport) i(vron)
.endc
.end

texwur cbuf alone: input resistance and baseband pole into the detector load
.include $ROOT/spice/bias.spice

* STIMULUS VALUES
* Two tones of current, 1 and 5 MHz, in a coherent 1 us window after 0.5 us. The source is
* 10 kohm behind a coupling capacitor, with C_mx on the buffer's side as the mixer has it.
.param ibias_ref=20u f_low=1e6 f_high=5e6 amp=0.1
.csparam f_low={f_low}
.csparam f_high={f_high}
.csparam tstop=1.5u
.csparam window=1u

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref 0 ibias {ibias_ref}
rref ibias 0 1meg
xbias en ibias en_h en_l vdd_lo ib_cg ib_cs vb_cb vdd 0 bias

* MIXER SIDE
vlow s1 0 sin(0 {amp} {f_low})
vhigh s2 s1 sin(0 {amp} {f_high})
rsrc s2 s3 10k
csrc s3 feed 100n
xcmx0 feed 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmx1 feed 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmx2 feed 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmx3 feed 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmx4 feed 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcmx5 feed 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
vamp feed in 0
cwin in 0 30f

xdut in out vb_cb en_l vdd 0 cbuf

* DETECTOR LOAD
cwout out 0 20f
cdet out 0 1p

.save v(in) v(out) i(vamp)
.control
set num_threads=1
set numdgt=12
print f_low f_high tstop window > stimulus.txt
tran 0.5n $&tstop
wrdata cbuf.txt v(in) v(out) i(vamp)
.endc
.end

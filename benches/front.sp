texwur lna front end: input match of the drawn LNA with its running switch bank
.include $ROOT/spice/bias.spice
.include $ROOT/spice/mixer.spice
.include $ROOT/spice/cbuf.spice

* STIMULUS VALUES
.param f_if=2e6 amp=2m ibias_ref=20u probe=1m
.csparam flo={flo}
.csparam f_if={f_if}
.csparam probe={probe}
.csparam tstop=1.3u
.csparam window=1u

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref 0 ibias {ibias_ref}
rref ibias 0 1meg
xbias en ibias en_h en_l vdd_lo ib_cg ib_cs vb_cb vdd 0 bias

* BANK AND MIXER PHASES
* The last stage of each bank driver (32 um pfet, 12 um nfet) gives about 240 ohm, the mean of
* vdd/I at full and at half swing in a dc sweep at tt for either device, so every phase is
* driven through 240 ohm. Pulses are 25 % of the LO period less 30 ps of dead time at vdd/2.
.param rdrive=240 tquarter={0.25/flo} tedge=62.5p tdead=30p
.param twidth={tquarter-tdead-tedge}
vph0 p0 0 pulse(0 {vdd} 0 {tedge} {tedge} {twidth} {4*tquarter})
vph1 p1 0 pulse(0 {vdd} {tquarter} {tedge} {tedge} {twidth} {4*tquarter})
vph2 p2 0 pulse(0 {vdd} {2*tquarter} {tedge} {tedge} {twidth} {4*tquarter})
vph3 p3 0 pulse(0 {vdd} {3*tquarter} {tedge} {tedge} {twidth} {4*tquarter})
rph0 p0 ph0 {rdrive}
rph1 p1 ph1 {rdrive}
rph2 p2 ph2 {rdrive}
rph3 p3 ph3 {rdrive}
rmx0 p0 mx0 {rdrive}
rmx1 p1 mx1 {rdrive}
rmx2 p2 mx2 {rdrive}
rmx3 p3 mx3 {rdrive}

* 50 OHM SOURCE AT THE WANTED TONE
vwant src 0 sin(0 {amp} {flo+f_if})
rsrc src port 50
vport port rf_in 0

* ROUTES BETWEEN BLOCKS
* estimated at 0.2 fF per um, as in the top level
cwrf rf_in 0 20f
cwlnap lna_p 0 40f
cwlnan lna_n 0 40f
cwph0 ph0 0 50f
cwph1 ph1 0 50f
cwph2 ph2 0 50f
cwph3 ph3 0 50f
cwmx0 mx0 0 50f
cwmx1 mx1 0 50f
cwmx2 mx2 0 50f
cwmx3 mx3 0 50f

xdut rf_in lna_p lna_n ph0 ph1 ph2 ph3 ib_cg ib_cs en_l vdd 0 lna

* MIXER, BUFFERS AND DETECTOR LOAD
xmix lna_p lna_n mx0 mx1 mx2 mx3 i_p i_n q_p q_n 0 mixer
xcbip i_p bb_ip vb_cb en_l vdd 0 cbuf
xcbin i_n bb_in vb_cb en_l vdd 0 cbuf
xcbqp q_p bb_qp vb_cb en_l vdd 0 cbuf
xcbqn q_n bb_qn vb_cb en_l vdd 0 cbuf
cip bb_ip 0 1p
cin bb_in 0 1p
cqp bb_qp 0 1p
cqn bb_qn 0 1p

* SWITCH ON RESISTANCE
* A copy of one bank switch, held on with 1 mV across it, follows the DC voltage of x, so its
* resistance includes the body effect at the real bias. The filter keeps the RF out of it.
bxcopy xfollow 0 v=v(xdut.x)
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

texwur mixer alone: on-resistance of the eight switches with the LO running into the buffers
.include $ROOT/spice/bias.spice

* STIMULUS VALUES
* The LO runs slowly so that each phase holds for 50 ns, in which the switch current from the
* probe settles through C_mx and the buffer input. Edges and drive resistance are the real ones.
.param ibias_ref=20u flo_slow=5e6 cycles=3 rdrive=240 tedge=62.5p tdead=30p
.param rprobe=10k vprobe=1.5 vlna=1.0
.param tquarter={0.25/flo_slow} twidth={tquarter-tdead-tedge}
.csparam flo={flo_slow}
.csparam tstop={cycles/flo_slow}
.csparam tedge={tedge}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref 0 ibias {ibias_ref}
rref ibias 0 1meg
xbias en ibias en_h en_l vdd_lo ib_cg ib_cs vb_cb vdd 0 bias

* MIXER PHASES
* through the output resistance of the mixer drivers' last stage, about 240 ohm
vph0 p0 0 pulse(0 {vdd} 0 {tedge} {tedge} {twidth} {4*tquarter})
vph1 p1 0 pulse(0 {vdd} {tquarter} {tedge} {tedge} {twidth} {4*tquarter})
vph2 p2 0 pulse(0 {vdd} {2*tquarter} {tedge} {tedge} {twidth} {4*tquarter})
vph3 p3 0 pulse(0 {vdd} {3*tquarter} {tedge} {tedge} {twidth} {4*tquarter})
rmx0 p0 mx0 {rdrive}
rmx1 p1 mx1 {rdrive}
rmx2 p2 mx2 {rdrive}
rmx3 p3 mx3 {rdrive}

* LNA OUTPUTS
* the CG and CS outputs' resistances, r_1 and r_2
vlna lna 0 {vlna}
rlnap lna lna_p 540
rlnan lna lna_n 270

* ROUTES
cwlnap lna_p 0 40f
cwlnan lna_n 0 40f
cwmx0 mx0 0 50f
cwmx1 mx1 0 50f
cwmx2 mx2 0 50f
cwmx3 mx3 0 50f
cwip i_p 0 30f
cwin i_n 0 30f
cwqp q_p 0 30f
cwqn q_n 0 30f

xmix lna_p lna_n mx0 mx1 mx2 mx3 i_p i_n q_p q_n 0 mixer

* BUFFERS AND DETECTOR LOAD
xcbip i_p bb_ip vb_cb en_l vdd 0 cbuf
xcbin i_n bb_in vb_cb en_l vdd 0 cbuf
xcbqp q_p bb_qp vb_cb en_l vdd 0 cbuf
xcbqn q_n bb_qn vb_cb en_l vdd 0 cbuf
cip bb_ip 0 1p
cin bb_in 0 1p
cqp bb_qp 0 1p
cqn bb_qn 0 1p

* SWITCH PROBES
* about 100 uA into each switch node, which leaves only through the switch that is on
vprobe probe 0 {vprobe}
rprobep probe pp {rprobe}
vampp pp xmix.sw_p 0
rproben probe pn {rprobe}
vampn pn xmix.sw_n 0

.save v(xmix.sw_p) v(xmix.sw_n) v(i_p) v(i_n) v(q_p) v(q_n) i(vampp) i(vampn)
.control
set num_threads=1
set numdgt=12
print flo tstop tedge > stimulus.txt
tran 20p $&tstop
wrdata mixer.txt v(xmix.sw_p) v(xmix.sw_n) v(i_p) v(i_n) v(q_p) v(q_n) i(vampp) i(vampn)
.endc
.end

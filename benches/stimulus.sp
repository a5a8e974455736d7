* STIMULUS VALUES
.param f_if=2e6 f_reject=20e6 amp=2m ibias_ref=20u
.csparam flo={flo}
.csparam f_if={f_if}
.csparam f_reject={f_reject}
.csparam amp={amp}
.csparam ibias_ref={ibias_ref}

* SUPPLY AND BIAS REFERENCE
vdd vdd 0 {vdd}
rref ibias 0 1meg

* 50 OHM SOURCE WITH ITS PORT CURRENT
rsrc rf_src port 50
vport port rf_in 0

* DETECTOR LOAD
cip bb_ip 0 1p
cin bb_in 0 1p
cqp bb_qp 0 1p
cqn bb_qn 0 1p

xdut rf_in clk_p clk_n en ibias bb_ip bb_in bb_qp bb_qn vdd 0 texwur

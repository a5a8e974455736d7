lodiv toggling into the phase gates and drivers
.include $ROOT/benches/clock.sp

* SUPPLY AND SLEEP CLAMPS OFF
vdd vdd_lo 0 {vdd}
vsleep en_l 0 0

* DIVIDER WITH ITS NEXT STAGES
xdut clk_p clk_n ckp ckn i ib q qb vdd_lo 0 lodiv
xgate ckp ckn i ib q qb p0b p1b p2b p3b vdd_lo 0 phgen
xdrive p0b p1b p2b p3b ph0 ph1 ph2 ph3 mx0 mx1 mx2 mx3 en_l vdd_lo 0 lodrv

* WIRE LOADS AS IN THE TOP LEVEL
cwckp ckp 0 10f
cwckn ckn 0 10f
cwi i 0 10f
cwib ib 0 10f
cwq q 0 10f
cwqb qb 0 10f
cwp0 p0b 0 10f
cwp1 p1b 0 10f
cwp2 p2b 0 10f
cwp3 p3b 0 10f
cwph0 ph0 0 50f
cwph1 ph1 0 50f
cwph2 ph2 0 50f
cwph3 ph3 0 50f
cwmx0 mx0 0 50f
cwmx1 mx1 0 50f
cwmx2 mx2 0 50f
cwmx3 mx3 0 50f

* 5 ns of start-up, then 110 LO cycles, the last 105 judged
.csparam flo={flo}
.csparam tstop={5n+110/flo}
.csparam tstart={5n+5/flo}
.save v(i) v(q)

.control
set num_threads=1
set numdgt=12
print flo tstart tstop > stimulus.txt
tran 5p $&tstop
wrdata lodiv.txt v(i) v(q)
.endc
.end

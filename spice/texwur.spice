.subckt texwur rf_in clk_p clk_n en ibias bb_ip bb_in bb_qp bb_qn vdd vss

* BIAS AND SLEEP
xbias en ibias en_h en_l vdd_lo ib_cg ib_cs vb_cb vdd vss bias

* LNA WITH ITS INPUT BANK
xlna rf_in lna_p lna_n ph0 ph1 ph2 ph3 ib_cg ib_cs en_l vdd vss lna

* MIXER AND CURRENT BUFFERS
xmix lna_p lna_n mx0 mx1 mx2 mx3 i_p i_n q_p q_n vss mixer
xcbip i_p bb_ip vb_cb en_l vdd vss cbuf
xcbin i_n bb_in vb_cb en_l vdd vss cbuf
xcbqp q_p bb_qp vb_cb en_l vdd vss cbuf
xcbqn q_n bb_qn vb_cb en_l vdd vss cbuf

* LO PATH
xlodiv clk_p clk_n lo_ckp lo_ckn lo_i lo_ib lo_q lo_qb vdd_lo vss lodiv
xphgen lo_ckp lo_ckn lo_i lo_ib lo_q lo_qb lo_p0b lo_p1b lo_p2b lo_p3b vdd_lo vss phgen
xlodrv lo_p0b lo_p1b lo_p2b lo_p3b ph0 ph1 ph2 ph3 mx0 mx1 mx2 mx3 en_l vdd_lo vss lodrv

* ESTIMATED WIRE LOADS
* 0.2 fF per um of route between blocks, which are not drawn yet. rf_in has
* none, because the drawn lna holds the port and all of its wiring.
cwlnap lna_p vss 40f
cwlnan lna_n vss 40f
cwph0 ph0 vss 50f
cwph1 ph1 vss 50f
cwph2 ph2 vss 50f
cwph3 ph3 vss 50f
cwmx0 mx0 vss 50f
cwmx1 mx1 vss 50f
cwmx2 mx2 vss 50f
cwmx3 mx3 vss 50f
cwip i_p vss 30f
cwin i_n vss 30f
cwqp q_p vss 30f
cwqn q_n vss 30f
cwbip bb_ip vss 20f
cwbin bb_in vss 20f
cwbqp bb_qp vss 20f
cwbqn bb_qn vss 20f
cwcg ib_cg vss 20f
cwcs ib_cs vss 20f
cwcb vb_cb vss 60f
cwenl en_l vss 100f
cwckp lo_ckp vss 10f
cwckn lo_ckn vss 10f
cwi lo_i vss 10f
cwib lo_ib vss 10f
cwq lo_q vss 10f
cwqb lo_qb vss 10f
cwp0 lo_p0b vss 10f
cwp1 lo_p1b vss 10f
cwp2 lo_p2b vss 10f
cwp3 lo_p3b vss 10f

.ends texwur

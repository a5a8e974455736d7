* BANK THRESHOLD SENSE
* A copy of one bank switch, all terminals at the bank's input node, gives the switch's threshold
* at its source voltage. The drawn LNA is simulated from its extracted netlist, whose renumbered
* devices cannot be probed, while its net x can.
esense sense 0 xdut.xlna.x 0 1
xsense sense sense sense 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* PHASES AND TURN-ON LEVELS
.save v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.mx0) v(xdut.mx1) v(xdut.mx2) v(xdut.mx3)
.save v(xdut.xlna.x) v(xdut.xmix.sw_p) v(xdut.xmix.sw_n)
.save @m.xsense.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xdut.xmix.xs0p.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xmix.xs0n.msky130_fd_pr__nfet_01v8_lvt[vth]

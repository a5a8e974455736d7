* SWITCH THRESHOLD SENSES
* A copy of one bank switch, all terminals at the bank's input node, gives the switch's threshold
* at its source voltage, and a copy of one mixer switch does the same at sw_p and at sw_n. The
* drawn blocks are simulated from their extracted netlists, whose renumbered devices cannot be
* probed, while their nets x, sw_p and sw_n can.
esense sense 0 xdut.xlna.x 0 1
xsense sense sense sense 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
esensep sensep 0 xdut.xmix.sw_p 0 1
xsensep sensep sensep sensep 0 sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
esensen sensen 0 xdut.xmix.sw_n 0 1
xsensen sensen sensen sensen 0 sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* PHASES AND TURN-ON LEVELS
.save v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.mx0) v(xdut.mx1) v(xdut.mx2) v(xdut.mx3)
.save v(xdut.xlna.x) v(xdut.xmix.sw_p) v(xdut.xmix.sw_n)
.save @m.xsense.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xsensep.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xsensen.msky130_fd_pr__nfet_01v8_lvt[vth]

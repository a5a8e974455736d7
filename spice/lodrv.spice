.subckt lodrv p0b p1b p2b p3b ph0 ph1 ph2 ph3 mx0 mx1 mx2 mx3 en_l vdd_lo vss

* BANK DRIVERS
* The last stage is set by the 60 ps gate edge at ss, 1.7 V and 85 C into one 48 um switch and
* 50 fF of route. Every stage is near balance, so the dead time set in lodiv survives the corners.
xbk0ap bk0a p0b vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ fanout 4
xbk0an bk0a p0b vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xbk0bp bk0b bk0a vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.714 ps=17.43 $ strong pull-up puts a PMOS delay in the falling path too, so hot corners widen the dead time less
xbk0bn bk0b bk0a vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xbk0cp ph0 bk0b vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ rise 53 ps at ss, 1.7 V, 85 C
xbk0cn ph0 bk0b vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

xbk1ap bk1a p1b vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xbk1an bk1a p1b vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xbk1bp bk1b bk1a vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.714 ps=17.43
xbk1bn bk1b bk1a vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xbk1cp ph1 bk1b vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xbk1cn ph1 bk1b vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

xbk2ap bk2a p2b vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xbk2an bk2a p2b vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xbk2bp bk2b bk2a vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.714 ps=17.43
xbk2bn bk2b bk2a vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xbk2cp ph2 bk2b vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xbk2cn ph2 bk2b vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

xbk3ap bk3a p3b vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xbk3an bk3a p3b vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xbk3bp bk3b bk3a vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.714 ps=17.43
xbk3bn bk3b bk3a vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xbk3cp ph3 bk3b vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xbk3cn ph3 bk3b vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* MIXER DRIVERS
* Two 64 um switches and 50 fF a phase. The mixer has no edge limit, so its last stage is smaller
* than the load ratio would give and its edges run about 15 ps slower than the bank's.
xmx0ap mx0a p0b vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmx0an mx0a p0b vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmx0bp mx0b mx0a vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=8.7 l=0.15 nf=2 ad=1.261 as=2.523 pd=9.421 ps=18.84 $ trimmed so the mixer keeps about the bank's dead time at tt
xmx0bn mx0b mx0a vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmx0cp mx0 mx0b vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.9 ps=53.6 $ a rise near the fall at ss keeps the 900 MHz pulse above 20 %
xmx0cn mx0 mx0b vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.029 as=3.045 pd=15.41 ps=23.12

xmx1ap mx1a p1b vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmx1an mx1a p1b vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmx1bp mx1b mx1a vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=8.7 l=0.15 nf=2 ad=1.261 as=2.523 pd=9.421 ps=18.84
xmx1bn mx1b mx1a vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmx1cp mx1 mx1b vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.9 ps=53.6
xmx1cn mx1 mx1b vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.029 as=3.045 pd=15.41 ps=23.12

xmx2ap mx2a p2b vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmx2an mx2a p2b vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmx2bp mx2b mx2a vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=8.7 l=0.15 nf=2 ad=1.261 as=2.523 pd=9.421 ps=18.84
xmx2bn mx2b mx2a vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmx2cp mx2 mx2b vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.9 ps=53.6
xmx2cn mx2 mx2b vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.029 as=3.045 pd=15.41 ps=23.12

xmx3ap mx3a p3b vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmx3an mx3a p3b vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmx3bp mx3b mx3a vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=8.7 l=0.15 nf=2 ad=1.261 as=2.523 pd=9.421 ps=18.84
xmx3bn mx3b mx3a vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmx3cp mx3 mx3b vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.9 ps=53.6
xmx3cn mx3 mx3b vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.029 as=3.045 pd=15.41 ps=23.12

* SLEEP CLAMPS
* en_l is high in sleep and comes from the vdd domain, so the clamps hold every switch gate at vss
* after vdd_lo has collapsed. At sleep entry the driver that was high keeps its output up until
* vdd_lo has drained through it and its clamp, which takes about 30 ns at ff.
xclph0 ph0 en_l vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclph1 ph1 en_l vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclph2 ph2 en_l vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclph3 ph3 en_l vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclmx0 mx0 en_l vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclmx1 mx1 en_l vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclmx2 mx2 en_l vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclmx3 mx3 en_l vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lodrv

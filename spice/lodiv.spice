.subckt lodiv clk_p clk_n ckp ckn i ib q qb vdd_lo vss

* RECEIVER
xrxp1p rxp clk_p vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives both branches; the weak pull-down adds to the dead time
xrxp1n rxp clk_p vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xrxn1p rxn clk_n vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrxn1n rxn clk_n vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xrxp2p ffckp rxp vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ divider clock, one flip-flop
xrxp2n ffckp rxp vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xrxn2p ffckn rxn vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrxn2n ffckn rxn vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

* GATING CLOCK
* The gating clock lags the divider clock by two stages, so each select is steady from before its
* window opens until after it closes. The weak pull-down of the second delay stage slows every rising
* gating edge against the falling one, which sets the dead time between adjacent phases.
xdlp1p dlp1 rxp vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdlp1n dlp1 rxp vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xdln1p dln1 rxn vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdln1n dln1 rxn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xdlp2p dlp2 dlp1 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pull-down 0.8 um sets the dead time (about 18 ps at tt)
xdlp2n dlp2 dlp1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xdln2p dln2 dln1 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdln2n dln2 dln1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xckpp ckp dlp2 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two NAND clock inputs and the route to phgen
xckpn ckp dlp2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcknp ckn dln2 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcknn ckn dln2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DIVIDER
* Two inverting TSPC flip-flops on opposite clock phases and one inverter form a single Johnson loop:
* I takes not Q on the rising edge of clk_p, and Q takes I on the rising edge of clk_n. Every start
* state lies on the loop, so Q always lags I by a quarter period and only a 180 degree ambiguity is left.
xffip2 ffi_a ffckp vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xffip1 ffi_x qloop ffi_a vdd_lo sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ data next to the output node, clock at the rail
xffin1 ffi_x qloop vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xffip3 ffi_y ffckp vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xffin3 ffi_y ffckp ffi_b vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xffin2 ffi_b ffi_x vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xffip4 iraw ffi_y vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xffin5 iraw ffckp ffi_c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xffin4 ffi_c ffi_y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xffqp2 ffq_a ffckn vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xffqp1 ffq_x iraw ffq_a vdd_lo sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ data next to the output node, clock at the rail
xffqn1 ffq_x iraw vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xffqp3 ffq_y ffckn vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xffqn3 ffq_y ffckn ffq_b vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xffqn2 ffq_b ffq_x vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xffqp4 qbraw ffq_y vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xffqn5 qbraw ffckn ffq_c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xffqn4 ffq_c ffq_y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloopp qloop qbraw vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ loop node kept light for the 2.3 GHz toggle margin
xloopn qloop qbraw vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SELECT BUFFERS
* The flip-flop outputs are dynamic while their clock is low, so every select leaves through a static
* inverter sized for the route and a NAND input.
xib1p ibar1 iraw vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib1n ibar1 iraw vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xib2p itrue2 ibar1 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib2n itrue2 ibar1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xqb1p qtrue1 qbraw vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqb1n qtrue1 qbraw vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xqb2p qbar2 qtrue1 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqb2n qbar2 qtrue1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xoutip i ibar1 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutin i ibar1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xoutibp ib itrue2 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutibn ib itrue2 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xoutqbp qb qtrue1 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutqbn qb qtrue1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xoutqp q qbar2 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutqn q qbar2 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
.ends lodiv

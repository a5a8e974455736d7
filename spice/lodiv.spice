.subckt lodiv clk_p clk_n ckp ckn i ib q qb vdd_lo vss

* RECEIVER
xrxp1p rxp clk_p vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the divider clock and the gating clock
xrxp1n rxp clk_p vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xrxn1p rxn clk_n vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrxn1n rxn clk_n vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xrxp2p ffckp rxp vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ divider clock, one flip-flop
xrxp2n ffckp rxp vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xrxn2p ffckn rxn vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrxn2n ffckn rxn vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

* GATING CLOCK
* ckp and ckn come from a cross-coupled NAND pair, so each rises only after the other has fallen
* and its NAND has switched. Adjacent phases are gated by ckp and ckn, and their dead time is that
* NAND delay whatever the skew or duty between clk_p and clk_n.
xdlp1p dlp1 rxp vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdlp1n dlp1 rxp vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xdln1p dln1 rxn vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdln1n dln1 rxn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xnkpa ckpb dlp1 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnkpb ckpb cknb vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnkpc ckpb dlp1 nkp_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnkpd nkp_m cknb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ interlock input at the rail sets the dead time
xnkna cknb dln1 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnknb cknb ckpb vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnknc cknb dln1 nkn_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnknd nkn_m ckpb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckpp ckp ckpb vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast rise and slow fall trim the dead time to about 27 ps at tt
xckpn ckp ckpb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xcknp ckn cknb vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcknn ckn cknb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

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
* inverter sized for the route and a NAND input. Each select changes as its own window closes, so two
* small inverters hold it back until the gating clock has fallen, even with clk_n 10 ps early.
xisd1p isd1 iraw vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisd1n isd1 iraw vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xisd2p isd2 isd1 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisd2n isd2 isd1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xqsd1p qsd1 qbraw vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqsd1n qsd1 qbraw vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xqsd2p qsd2 qsd1 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqsd2n qsd2 qsd1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xib1p ibar1 isd2 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib1n ibar1 isd2 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xib2p itrue2 ibar1 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib2n itrue2 ibar1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xqb1p qtrue1 qsd2 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqb1n qtrue1 qsd2 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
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

* LO CLOCK AT 2 FLO, 50 PS 10-90 EDGES, 100 OHM
.param tclk={0.5/flo} tedge=62.5p
vclkp clkp_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkn clkn_src 0 pulse({vdd} 0 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
rclkp clkp_src clk_p 100
rclkn clkn_src clk_n 100

* clock and reset through kit buffers
* RST_N is released midway between two falling edges, clear of the encoder's recovery window.
vclk clk_source 0 pulse(0 {vdd} {clock_start} 100p 100p 1.9n 4n)
xclk clk_source 0 0 vsup vsup CLK sky130_fd_sc_hd__clkbuf_4
vrst rst_source 0 pwl(0 0 {clock_start + 4n} 0 {clock_start + 4.1n} {vdd})
xrst rst_source 0 0 vsup vsup RST_N sky130_fd_sc_hd__buf_2

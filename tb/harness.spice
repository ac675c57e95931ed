* supplies through their routes
vdda vdda_source 0 {vdd}
rdda vdda_source VDDA 0.5
vddd vddd_source 0 {vdd}
rddd vddd_source VDDD 0.5
vsup vsup 0 {vdd}

* grounds through their routes
rssa VSSA 0 0.5
rss VSS 0 0.5

* bias current, drawn from the analog supply
ibias vdda_source IBIAS 20u
ribias vdda_source IBIAS 1meg

* input from 50 ohm
rin vin_source VIN 50

* buffered references and their routes
rrefp vrefp_source refp_route 2
lrefp refp_route VREFP 1n
rrefn vrefn_source refn_route 2
lrefn refn_route VREFN 1n

* clock and reset through kit buffers
* RST_N is released midway between two falling edges, clear of the encoder's recovery window.
vclk clk_source 0 pulse(0 {vdd} {clock_start} 100p 100p 1.9n 4n)
xclk clk_source 0 0 vsup vsup CLK sky130_fd_sc_hd__clkbuf_4
vrst rst_source 0 pwl(0 0 {clock_start + 4n} 0 {clock_start + 4.1n} {vdd})
xrst rst_source 0 0 vsup vsup RST_N sky130_fd_sc_hd__buf_2

* output loads
xload3 CLK DOUT3 0 0 vsup vsup capture3 sky130_fd_sc_hd__dfxtp_1
xload2 CLK DOUT2 0 0 vsup vsup capture2 sky130_fd_sc_hd__dfxtp_1
xload1 CLK DOUT1 0 0 vsup vsup capture1 sky130_fd_sc_hd__dfxtp_1
xload0 CLK DOUT0 0 0 vsup vsup capture0 sky130_fd_sc_hd__dfxtp_1

littap bypass: full-scale 123.05 MHz input on two analog cores, one with its gates shorted

.include ../cells/core.spice
.include encoder_pins.spice
.include clock.spice
.param clock_start=20n

* one core with the routes of feeds.spice and its encoder pins
.subckt fed_core vin_source vdda_source vddd_source vrefp_source vrefn_source CLK RST_N
rdda vdda_source VDDA 0.5
rddd vddd_source VDDD 0.5
rssa VSSA 0 0.5
rss VSS 0 0.5
ibias vdda_source IBIAS 20u
ribias vdda_source IBIAS 1meg
rin vin_source VIN 50
rrefp vrefp_source refp_route 2
lrefp refp_route VREFP 1n
rrefn vrefn_source refn_route 2
lrefn refn_route VREFN 1n
xcore VIN VREFP VREFN IBIAS CLK RST_N CLKD RSTD THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7
+ THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 VDDA VDDD VSSA VSS core
xpins CLKD RSTD THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12
+ THERM13 THERM14 THERM15 VSS encoder_pins
.ends fed_core

* shared sources
* The cores share only the ideal sources, the clock and reset buffers and the bench ground. Each has
* its own supply, ground, reference and input routes and its own bias current, so neither core's
* kicks reach the other through the bench.
vdda vdda_source 0 {vdd}
vddd vddd_source 0 {vdd}
vsup vsup 0 {vdd}
vrefp vrefp_source 0 1.5
vrefn vrefn_source 0 0.9

* 63 cycles in 128 samples; the taps are read at mid-scale before the clock starts
vin vin_source 0 sin(1.2 0.3 123.046875meg 20n)

xgated vin_source vdda_source vddd_source vrefp_source vrefn_source CLK RST_N fed_core
xbypassed vin_source vdda_source vddd_source vrefp_source vrefn_source CLK RST_N fed_core

* gate bypass
* No ideal element may join two blocks of the macro, so each tap is shorted by a square of kit metal1,
* 0.13 ohm at tt and 0.08 to 0.20 ohm over the corners, against several kohm through the gate.
rbypass1 xbypassed.xcore.l1 xbypassed.xcore.t1 sky130_fd_pr__res_generic_m1 w=1 l=1
rbypass2 xbypassed.xcore.l2 xbypassed.xcore.t2 sky130_fd_pr__res_generic_m1 w=1 l=1
rbypass3 xbypassed.xcore.l3 xbypassed.xcore.t3 sky130_fd_pr__res_generic_m1 w=1 l=1
rbypass4 xbypassed.xcore.l4 xbypassed.xcore.t4 sky130_fd_pr__res_generic_m1 w=1 l=1
rbypass5 xbypassed.xcore.l5 xbypassed.xcore.t5 sky130_fd_pr__res_generic_m1 w=1 l=1
rbypass6 xbypassed.xcore.l6 xbypassed.xcore.t6 sky130_fd_pr__res_generic_m1 w=1 l=1
rbypass7 xbypassed.xcore.l7 xbypassed.xcore.t7 sky130_fd_pr__res_generic_m1 w=1 l=1
rbypass8 xbypassed.xcore.l8 xbypassed.xcore.t8 sky130_fd_pr__res_generic_m1 w=1 l=1
rbypass9 xbypassed.xcore.l9 xbypassed.xcore.t9 sky130_fd_pr__res_generic_m1 w=1 l=1
rbypass10 xbypassed.xcore.l10 xbypassed.xcore.t10 sky130_fd_pr__res_generic_m1 w=1 l=1
rbypass11 xbypassed.xcore.l11 xbypassed.xcore.t11 sky130_fd_pr__res_generic_m1 w=1 l=1
rbypass12 xbypassed.xcore.l12 xbypassed.xcore.t12 sky130_fd_pr__res_generic_m1 w=1 l=1
rbypass13 xbypassed.xcore.l13 xbypassed.xcore.t13 sky130_fd_pr__res_generic_m1 w=1 l=1
rbypass14 xbypassed.xcore.l14 xbypassed.xcore.t14 sky130_fd_pr__res_generic_m1 w=1 l=1
rbypass15 xbypassed.xcore.l15 xbypassed.xcore.t15 sky130_fd_pr__res_generic_m1 w=1 l=1

.control
set num_threads=1
save v(vsup) v(xgated.xcore.clkc) v(xgated.xcore.l8) v(xgated.xcore.t8) v(xbypassed.xcore.l8) v(xbypassed.xcore.t8)
tran 40p 188n 0 200p
set wr_singlescale
set wr_vecnames
wrdata bypass.txt v(vsup) v(xgated.xcore.clkc) v(xgated.xcore.l8) v(xgated.xcore.t8) v(xbypassed.xcore.l8) v(xbypassed.xcore.t8)
.endc
.end

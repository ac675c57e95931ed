littap sine: full-scale 123.05 MHz input, 8 settling and 128 measured samples at 250 MS/s, encoder as RTL

.include ../cells/core.spice
.include feeds.spice
.include clock.spice
.include encoder_pins.spice
.include encoder_cosim.spice
.param clock_start=20n

xdut VIN VREFP VREFN IBIAS CLK RST_N CLKD RSTD THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8
+ THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 VDDA VDDD VSSA VSS core

* encoder pins and RTL
* The tap rows rest on the analog core and the codes on the encoder's function, so the encoder runs
* as its RTL here and as kit cells in the power bench.
xpins CLKD RSTD THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12
+ THERM13 THERM14 THERM15 VSS encoder_pins
xencoder CLKD RSTD THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11
+ THERM12 THERM13 THERM14 THERM15 DOUT3 DOUT2 DOUT1 DOUT0 encoder_cosim

vrefp vrefp_source 0 1.5
vrefn vrefn_source 0 0.9

* 63 cycles in 128 samples; the taps are read at mid-scale before the clock starts
vin vin_source 0 sin(1.2 0.3 123.046875meg 20n)

.control
set num_threads=1
* xtrtol keeps trtol at 7 beside the XSPICE encoder, as in ramp
set xtrtol=7
save v(vsup) v(xdut.clkc) v(dout3) v(dout2) v(dout1) v(dout0) v(xdut.l8) v(xdut.t8)
tran 40p 572n 0 200p
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(vsup) v(xdut.clkc) v(dout3) v(dout2) v(dout1) v(dout0) v(xdut.l8) v(xdut.t8)
.endc
.end

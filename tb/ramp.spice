littap ramp: 0.9 V to 1.5 V at 16 samples per code, encoder as RTL

.include ../cells/core.spice
.include feeds.spice
.include clock.spice
.include encoder_pins.spice
.include encoder_cosim.spice
.param clock_start=20n
* The rows of this bench read codes alone, so it runs at a relative tolerance of 2e-3 in place of
* 1e-3 (design notes, Codes at a looser tolerance).
.option reltol=2e-3

xdut VIN VREFP VREFN IBIAS CLK RST_N CLKD RSTD THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8
+ THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 VDDA VDDD VSSA VSS core

* encoder pins and RTL
xpins CLKD RSTD THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12
+ THERM13 THERM14 THERM15 VSS encoder_pins
xencoder CLKD RSTD THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11
+ THERM12 THERM13 THERM14 THERM15 DOUT3 DOUT2 DOUT1 DOUT0 encoder_cosim

vrefp vrefp_source 0 1.5
vrefn vrefn_source 0 0.9

* 256 samples from the ninth clock edge, one LSB beyond the outer transitions at each end
vin vin_source 0 pwl(0 0.9 52n 0.9 1076n 1.5)

.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 for the whole circuit when an XSPICE device is present, which
* doubles the time points. xtrtol keeps the truncation tolerance of the other benches.
set xtrtol=7
save v(vsup) v(xdut.clkc) v(dout3) v(dout2) v(dout1) v(dout0) v(vin_source) v(vrefp_source) v(vrefn_source)
tran 40p 1084n 0 2n
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(vsup) v(xdut.clkc) v(dout3) v(dout2) v(dout1) v(dout0) v(vin_source) v(vrefp_source) v(vrefn_source)
.endc
.end

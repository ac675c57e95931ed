littap sine: full-scale 123.05 MHz input, 8 settling and 128 measured samples at 250 MS/s

.include ../cells/littap.spice
.include harness.spice
.param clock_start=20n

xdut VIN VREFP VREFN IBIAS CLK RST_N DOUT3 DOUT2 DOUT1 DOUT0 VDDA VDDD VSSA VSS littap

vrefp vrefp_source 0 1.5
vrefn vrefn_source 0 0.9

* 63 cycles in 128 samples; the taps are read at mid-scale before the clock starts
vin vin_source 0 sin(1.2 0.3 123.046875meg 20n)

.control
set num_threads=1
save v(vsup) v(xdut.xcore.clkc) v(dout3) v(dout2) v(dout1) v(dout0) v(xdut.xcore.l8) v(xdut.xcore.t8) i(vdda) i(vddd) i(vrefp)
tran 40p 572n 0 200p
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(vsup) v(xdut.xcore.clkc) v(dout3) v(dout2) v(dout1) v(dout0) v(xdut.xcore.l8) v(xdut.xcore.t8) i(vdda) i(vddd) i(vrefp)
.endc
.end

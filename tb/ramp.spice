littap ramp: 0.88 V to 1.52 V at 16 samples per code

.include ../cells/littap.spice
.include harness.spice
.param clock_start=20n

vrefp vrefp_source 0 1.5
vrefn vrefn_source 0 0.9

* 273 samples from the ninth clock edge; the run ends before the ramp does
vin vin_source 0 pwl(0 0.88 52n 0.88 1144n 1.52)

.control
set num_threads=1
save v(vsup) v(xdut.clkc) v(dout3) v(dout2) v(dout1) v(dout0) v(vin_source) v(vrefp_source) v(vrefn_source)
tran 40p 1152n
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(vsup) v(xdut.clkc) v(dout3) v(dout2) v(dout1) v(dout0) v(vin_source) v(vrefp_source) v(vrefn_source)
.endc
.end

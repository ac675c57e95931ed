littap power: full-scale 117.19 MHz input, 8 settling and 32 measured samples at 250 MS/s, kit-cell encoder

.include ../cells/littap.spice
.include harness.spice
.param clock_start=4n

xdut VIN VREFP VREFN IBIAS CLK RST_N DOUT3 DOUT2 DOUT1 DOUT0 VDDA VDDD VSSA VSS littap

vrefp vrefp_source 0 1.5
vrefn vrefn_source 0 0.9

* 15 cycles in 32 samples, so every comparator and encoder flip-flop toggles in the window
vin vin_source 0 sin(1.2 0.3 117.1875meg 4n)

.control
set num_threads=1
save v(vsup) v(xdut.xcore.clkc) i(vdda) i(vddd) i(vrefp)
tran 40p 170n 0 200p
set wr_singlescale
set wr_vecnames
wrdata power.txt v(vsup) v(xdut.xcore.clkc) i(vdda) i(vddd) i(vrefp)
.endc
.end

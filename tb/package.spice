littap package: the sine bench with every supply and ground pin through a bond wire, references and input on the package ground

.include ../cells/littap.spice
.include package_feeds.spice
.include clock.spice
.include loads.spice
.param clock_start=20n

* bond wires, regulator feed and package capacitors
.param pin_l=1n pin_r=0.5 board_r=0.5 package_c=100p

xdut VIN VREFP VREFN IBIAS CLK RST_N DOUT3 DOUT2 DOUT1 DOUT0 VDDA VDDD VSSA VSS littap

* references and input referred to the package ground
vsense sense 0 0
vrefp vrefp_source sense 1.5
vrefn vrefn_source sense 0.9

* 63 cycles in 128 samples; the taps are read at mid-scale before the clock starts
vin vin_source sense sin(1.2 0.3 123.046875meg 20n)

.control
set num_threads=1
save v(vsup) v(xdut.xcore.clkc) v(dout3) v(dout2) v(dout1) v(dout0) v(xdut.xcore.l8) v(xdut.xcore.t8) v(sense)
+ v(vssa) v(vss) i(vdda) i(vddd) i(vrefp) i(lpina) i(lpind) i(lpinsa) i(lpins)
* 35 ps cap. With 40 ps, the steps after each clock breakpoint (4, 8, 16 and 32 ps, then the cap) reach
* the next one exactly, so none is forced onto it and rounding drift builds up until the forced step is
* 5.5e-21 s and fails to converge (ss_cold, ss_hot).
tran 40p 572n 0 35p

* ladder, tap and grounds against the references' ground, which sets both the taps and VIN
let ladder8 = v(xdut.xcore.l8) - v(sense)
let tap8 = v(xdut.xcore.t8) - v(sense)
let vssa_bounce = v(vssa) - v(sense)
let vss_bounce = v(vss) - v(sense)
set wr_singlescale
set wr_vecnames
wrdata package.txt v(vsup) v(xdut.xcore.clkc) v(dout3) v(dout2) v(dout1) v(dout0) ladder8 tap8 vssa_bounce vss_bounce
+ i(vdda) i(vddd) i(vrefp) i(lpina) i(lpind) i(lpinsa) i(lpins)
.endc
.end

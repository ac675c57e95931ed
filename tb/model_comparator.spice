* one comparator with its own bias, supplies and clock buffer, for the model's offset and delay
* searches

.subckt comparator_alone VIN_SOURCE VREF_SOURCE CLK Q

* supplies and grounds through their routes
vdda vdda_source 0 {vdd}
rdda vdda_source VDDA 0.5
vddd vddd_source 0 {vdd}
rddd vddd_source VDDD 0.5
rssa VSSA 0 0.5
rss VSS 0 0.5
vsup vsup 0 {vdd}

* bias current
ibias vdda_source IBIAS 20u
ribias vdda_source IBIAS 1meg
xbias IBIAS VBN VDDA VSSA bias

* input from 50 ohm, reference from a buffer
rin VIN_SOURCE VIN 50
rref VREF_SOURCE VREF 2

* clock through a kit buffer, rising at 1 ns and falling at 2.9 ns
vclk clk_source 0 pulse(0 {vdd} 0.9n 100p 100p 1.9n 4n)
xclk clk_source 0 0 vsup vsup CLK sky130_fd_sc_hd__clkbuf_4

xcmp VIN VREF CLK Q VBN VDDA VDDD VSSA VSS comparator

* encoder pin load, as in the ramp bench
xpin Q VSS sky130_fd_pr__cap_mim_m3_1 w=0.84 l=0.84 $ one D pin, 1.97 fF

.ends comparator_alone

littap ramp: 0.88 V to 1.52 V at 16 samples per code, encoder as RTL

.include ../cells/core.spice
.include harness.spice
.param clock_start=20n

xdut VIN VREFP VREFN IBIAS CLK RST_N CLKD RSTD THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8
+ THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 VDDA VDDD VSSA VSS core

* encoder pin loads
* Each MIM capacitor matches the tt Liberty capacitance of the dfrtn_1 pins that the net drives in the
* kit-cell encoder, with the model's 0.15 um edge growth included.
xpin_clkd CLKD VSS sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97 $ 19 CLK_N pins, 34.0 fF
xpin_rstd RSTD VSS sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67 $ 19 RESET_B pins, 67.6 fF
xpin_therm1 THERM1 VSS sky130_fd_pr__cap_mim_m3_1 w=0.84 l=0.84 $ one D pin each, 1.97 fF
xpin_therm2 THERM2 VSS sky130_fd_pr__cap_mim_m3_1 w=0.84 l=0.84
xpin_therm3 THERM3 VSS sky130_fd_pr__cap_mim_m3_1 w=0.84 l=0.84
xpin_therm4 THERM4 VSS sky130_fd_pr__cap_mim_m3_1 w=0.84 l=0.84
xpin_therm5 THERM5 VSS sky130_fd_pr__cap_mim_m3_1 w=0.84 l=0.84
xpin_therm6 THERM6 VSS sky130_fd_pr__cap_mim_m3_1 w=0.84 l=0.84
xpin_therm7 THERM7 VSS sky130_fd_pr__cap_mim_m3_1 w=0.84 l=0.84
xpin_therm8 THERM8 VSS sky130_fd_pr__cap_mim_m3_1 w=0.84 l=0.84
xpin_therm9 THERM9 VSS sky130_fd_pr__cap_mim_m3_1 w=0.84 l=0.84
xpin_therm10 THERM10 VSS sky130_fd_pr__cap_mim_m3_1 w=0.84 l=0.84
xpin_therm11 THERM11 VSS sky130_fd_pr__cap_mim_m3_1 w=0.84 l=0.84
xpin_therm12 THERM12 VSS sky130_fd_pr__cap_mim_m3_1 w=0.84 l=0.84
xpin_therm13 THERM13 VSS sky130_fd_pr__cap_mim_m3_1 w=0.84 l=0.84
xpin_therm14 THERM14 VSS sky130_fd_pr__cap_mim_m3_1 w=0.84 l=0.84
xpin_therm15 THERM15 VSS sky130_fd_pr__cap_mim_m3_1 w=0.84 l=0.84

* encoder RTL
* XSPICE bridges and d_cosim default to 1 ns delays and edges. The inputs switch at half supply after
* 1 ps. DOUT crosses half supply 200 ps after the falling latch clock, as the kit-cell encoder's does at
* tt, with 100 ps edges.
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model encoder_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/encoder/encoder.vvp"] delay=150p
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
asense [CLKD RSTD THERM15 THERM14 THERM13 THERM12 THERM11 THERM10 THERM9 THERM8 THERM7 THERM6 THERM5
+ THERM4 THERM3 THERM2 THERM1] [clkd_bit rstd_bit therm15_bit therm14_bit therm13_bit therm12_bit
+ therm11_bit therm10_bit therm9_bit therm8_bit therm7_bit therm6_bit therm5_bit therm4_bit therm3_bit
+ therm2_bit therm1_bit] sense
aencoder [clkd_bit rstd_bit therm15_bit therm14_bit therm13_bit therm12_bit therm11_bit therm10_bit
+ therm9_bit therm8_bit therm7_bit therm6_bit therm5_bit therm4_bit therm3_bit therm2_bit therm1_bit]
+ [dout3_bit dout2_bit dout1_bit dout0_bit] encoder_rtl
adrive [dout3_bit dout2_bit dout1_bit dout0_bit] [DOUT3 DOUT2 DOUT1 DOUT0] drive

vrefp vrefp_source 0 1.5
vrefn vrefn_source 0 0.9

* 273 samples from the ninth clock edge; the run ends before the ramp does
vin vin_source 0 pwl(0 0.88 52n 0.88 1144n 1.52)

.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 for the whole circuit when an XSPICE device is present, which
* doubles the time points. xtrtol keeps the truncation tolerance of the other benches.
set xtrtol=7
save v(vsup) v(xdut.clkc) v(dout3) v(dout2) v(dout1) v(dout0) v(vin_source) v(vrefp_source) v(vrefn_source)
tran 40p 1152n 0 2n
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(vsup) v(xdut.clkc) v(dout3) v(dout2) v(dout1) v(dout0) v(vin_source) v(vrefp_source) v(vrefn_source)
.endc
.end

.include core.spice
.include ../build/encoder/encoder.spice

.subckt littap VIN VREFP VREFN IBIAS CLK RST_N DOUT3 DOUT2 DOUT1 DOUT0 VDDA VDDD VSSA VSS
xcore VIN VREFP VREFN IBIAS CLK RST_N CLKD RSTD THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8
+ THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 VDDA VDDD VSSA VSS core
xenc CLKD RSTD THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12
+ THERM13 THERM14 THERM15 DOUT3 DOUT2 DOUT1 DOUT0 VDDD VSS encoder
.ends littap

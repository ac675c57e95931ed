.include refcore.spice
.include bias.spice
.include comparator.spice

.subckt core VIN VREFP VREFN IBIAS CLK RST_N CLKD RSTD THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7
+ THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 VDDA VDDD VSSA VSS

* reference ladder and tap filters
xref VREFP VREFN VDDA VSSA L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 refcore
xbias IBIAS VBN VDDA VSSA bias

* comparator row, in tap order along VIN and CLKC
xcmp1 VIN T1 CLKC THERM1 VBN VDDA VDDD VSSA VSS comparator
xcmp2 VIN T2 CLKC THERM2 VBN VDDA VDDD VSSA VSS comparator
xcmp3 VIN T3 CLKC THERM3 VBN VDDA VDDD VSSA VSS comparator
xcmp4 VIN T4 CLKC THERM4 VBN VDDA VDDD VSSA VSS comparator
xcmp5 VIN T5 CLKC THERM5 VBN VDDA VDDD VSSA VSS comparator
xcmp6 VIN T6 CLKC THERM6 VBN VDDA VDDD VSSA VSS comparator
xcmp7 VIN T7 CLKC THERM7 VBN VDDA VDDD VSSA VSS comparator
xcmp8 VIN T8 CLKC THERM8 VBN VDDA VDDD VSSA VSS comparator
xcmp9 VIN T9 CLKC THERM9 VBN VDDA VDDD VSSA VSS comparator
xcmp10 VIN T10 CLKC THERM10 VBN VDDA VDDD VSSA VSS comparator
xcmp11 VIN T11 CLKC THERM11 VBN VDDA VDDD VSSA VSS comparator
xcmp12 VIN T12 CLKC THERM12 VBN VDDA VDDD VSSA VSS comparator
xcmp13 VIN T13 CLKC THERM13 VBN VDDA VDDD VSSA VSS comparator
xcmp14 VIN T14 CLKC THERM14 VBN VDDA VDDD VSSA VSS comparator
xcmp15 VIN T15 CLKC THERM15 VBN VDDA VDDD VSSA VSS comparator

* clock driver
xclkin CLK VSS VSS VDDD VDDD CLKB sky130_fd_sc_hd__clkbuf_2 $ one input load on the pin
xclkc CLKB VSS VSS VDDD VDDD CLKC sky130_fd_sc_hd__clkbuf_16 $ 15 latch clocks and the row wire
xclkd CLKB VSS VSS VDDD VDDD CLKD sky130_fd_sc_hd__clkbuf_4 $ 19 encoder flip-flops
xrstin RST_N VSS VSS VDDD VDDD RSTD sky130_fd_sc_hd__buf_4 $ 19 reset pins

* decoupling
xdecd1 VSS VSS VDDD VDDD sky130_fd_sc_hd__decap_12
xdecd2 VSS VSS VDDD VDDD sky130_fd_sc_hd__decap_12
xdecd3 VSS VSS VDDD VDDD sky130_fd_sc_hd__decap_12
xdecd4 VSS VSS VDDD VDDD sky130_fd_sc_hd__decap_12
xdecd5 VSS VSS VDDD VDDD sky130_fd_sc_hd__decap_12
xdecd6 VSS VSS VDDD VDDD sky130_fd_sc_hd__decap_12
xdecd7 VSS VSS VDDD VDDD sky130_fd_sc_hd__decap_12
xdecd8 VSS VSS VDDD VDDD sky130_fd_sc_hd__decap_12
xdeca1 VSSA VSSA VDDA VDDA sky130_fd_sc_hd__decap_12
xdeca2 VSSA VSSA VDDA VDDA sky130_fd_sc_hd__decap_12
xdeca3 VSSA VSSA VDDA VDDA sky130_fd_sc_hd__decap_12
xdeca4 VSSA VSSA VDDA VDDA sky130_fd_sc_hd__decap_12

.ends core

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

* supply decoupling
* The latches draw about 1 pC at each clock edge. Close it here, because through 1 nH bond
* wires it rings both grounds against the references' ground and the taps follow VSSA.
xcd1 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 4 pF unit, 25 hold the latch charge per edge to a few mV
xcd2 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcd3 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcd4 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcd5 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcd6 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcd7 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcd8 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcd9 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcd10 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcd11 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcd12 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcd13 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcd14 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcd15 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcd16 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcd17 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcd18 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcd19 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcd20 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcd21 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcd22 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcd23 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcd24 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcd25 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

xca1 VSSA VDDA VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 4 pF unit, 13 tie VDDA to VSSA for the cross caps on VDDA
xca2 VSSA VDDA VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xca3 VSSA VDDA VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xca4 VSSA VDDA VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xca5 VSSA VDDA VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xca6 VSSA VDDA VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xca7 VSSA VDDA VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xca8 VSSA VDDA VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xca9 VSSA VDDA VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xca10 VSSA VDDA VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xca11 VSSA VDDA VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xca12 VSSA VDDA VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xca13 VSSA VDDA VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* cross decoupling between the domains
* The StrongARM's common-mode kick enters the preamp outputs and would return to VSS through
* the package. Each cap has its gate on the other domain's supply to stay in inversion,
* because a MOS capacitor between the two grounds at 0 V has under a third of the capacitance.
xcx1 VSS VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 9 and 9 give about 50 pF from VSSA to VSS
xcx2 VSS VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcx3 VSS VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcx4 VSS VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcx5 VSS VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcx6 VSS VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcx7 VSS VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcx8 VSS VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcx9 VSS VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

xcy1 VSSA VDDD VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcy2 VSSA VDDD VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcy3 VSSA VDDD VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcy4 VSSA VDDD VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcy5 VSSA VDDD VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcy6 VSSA VDDD VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcy7 VSSA VDDD VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcy8 VSSA VDDD VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcy9 VSSA VDDD VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* supply damping
* The pin routes ring against the banks near the clock's harmonics, and VSSA carries the ring into
* every tap. Each supply pair gets a capacitor larger than its bank through a resistor near the
* loop impedance, so that the ring is damped and the banks keep their own path for the latch charge.
xrdampd VDDD dampd sky130_fd_pr__res_generic_po w=16 l=1 $ 3 ohm, and 2 to 4.5 ohm damp alike over 0.1 to 1 nH routes
xdd1 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 38 units, 150 pF, above the 99 pF bank
xdd2 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd3 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd4 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd5 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd6 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd7 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd8 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd9 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd10 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd11 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd12 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd13 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd14 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd15 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd16 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd17 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd18 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd19 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd20 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd21 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd22 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd23 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd24 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd25 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd26 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd27 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd28 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd29 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd30 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd31 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd32 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd33 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd34 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd35 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd36 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd37 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdd38 VSS dampd VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

xrdampa VDDA dampa sky130_fd_pr__res_generic_po w=16 l=1 $ 3 ohm
xda1 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 38 units, 150 pF, above the 51 pF bank and the cross sets
xda2 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda3 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda4 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda5 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda6 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda7 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda8 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda9 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda10 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda11 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda12 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda13 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda14 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda15 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda16 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda17 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda18 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda19 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda20 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda21 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda22 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda23 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda24 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda25 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda26 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda27 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda28 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda29 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda30 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda31 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda32 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda33 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda34 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda35 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda36 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda37 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xda38 VSSA dampa VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* ground damping
* The loop between the two ground pins has no supply pair to damp it. A resistor rather than a
* capacitor, because a MOS capacitor between the grounds at 0 V has under a third of its capacitance.
xrdampg VSSA VSS sky130_fd_pr__res_generic_po w=8 l=1 $ 6 ohm, carries under 0.1 mA of DC

.ends core

.subckt preamp INP INN OUTP OUTN VBN VDDA VSSA

* input pair
xm1 OUTN INP TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=28 l=0.3 nf=4 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ 8.4 um2 at W/L 93, 0.3 um long for output resistance
xm2 OUTP INN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=28 l=0.3 nf=4 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ 8.4 um2 at W/L 93, 0.3 um long for output resistance

* end dummies of the two pair islands, on TAIL
xmd1 TAIL VSSA TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=7 l=0.3 ad=1.015 as=2.03 pd=7.29 ps=14.58 $ one pair finger, off
xmd2 TAIL VSSA TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=7 l=0.3 ad=1.015 as=2.03 pd=7.29 ps=14.58 $ one pair finger, off
xmd3 TAIL VSSA TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=7 l=0.3 ad=1.015 as=2.03 pd=7.29 ps=14.58 $ one pair finger, off
xmd4 TAIL VSSA TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=7 l=0.3 ad=1.015 as=2.03 pd=7.29 ps=14.58 $ one pair finger, off

* loads
* Each load is drawn as two short units in series. Their extra pair of heads is paid for
* in length, so the two give the 6.6 kohm of the single 13 um unit they replace.
xr1a VDDA LOADN VSSA sky130_fd_pr__res_high_po_0p69 l=5.97 $ half of 6.6 kohm, output common mode 1.2 V at ss_hot
xr1b LOADN OUTN VSSA sky130_fd_pr__res_high_po_0p69 l=5.97 $ half of 6.6 kohm, output common mode 1.2 V at ss_hot
xr2a VDDA LOADP VSSA sky130_fd_pr__res_high_po_0p69 l=5.97 $ half of 6.6 kohm, output common mode 1.2 V at ss_hot
xr2b LOADP OUTP VSSA sky130_fd_pr__res_high_po_0p69 l=5.97 $ half of 6.6 kohm, output common mode 1.2 V at ss_hot

* tail
xm3 TAIL VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=80 l=1 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ ten 8/1 bias units at 10 uA each

.ends preamp

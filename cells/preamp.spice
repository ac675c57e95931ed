.subckt preamp INP INN OUTP OUTN VBN VDDA VSSA

* input pair
xm1 OUTN INP TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=0.2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 4 um2 at W/L 100, weak inversion for gm/Id of 16 to 24
xm2 OUTP INN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=0.2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 4 um2 at W/L 100, weak inversion for gm/Id of 16 to 24

* loads
xr1 VDDA OUTN VSSA sky130_fd_pr__res_high_po_0p69 l=13.0 $ 6.6 kohm, output common mode 1.2 V at ss_hot
xr2 VDDA OUTP VSSA sky130_fd_pr__res_high_po_0p69 l=13.0 $ 6.6 kohm, output common mode 1.2 V at ss_hot

* tail
xm3 TAIL VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=80 l=1 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ ten 8/1 bias units at 10 uA each

.ends preamp

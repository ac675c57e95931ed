.subckt bias IBIAS VBN VDDA VSSA

* cascoded reference
xm1 VBN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one tail unit at 20 uA, drain at the tail mid-range voltage
xm2 IBIAS IBIAS VBN VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ wide lvt cascode, IBIAS sits at 1.48 V at ss_cold

* bias decoupling
xc1 VSSA VBN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.8 pF against tail kick

.ends bias

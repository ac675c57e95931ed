.subckt strongarm INP INN CLK SETB RSTB VDDD VSS

* clocked tail
xm0 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clocked tail, 0.2 ns regeneration start at ss_hot

* input pair
xm1 DP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.435 pd=6.58 ps=3.29 $ 0.9 um2 for matching, held narrow because its overlap loads the preamp
xm2 DN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.435 pd=6.58 ps=3.29 $ drawn beside xm1 on one shared tail strip

* cross-coupled pairs
xm3 LATP LATN DP VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide for matching, minimum length for fast regeneration
xm4 LATN LATP DN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm5 LATP LATN VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, adds little offset
xm6 LATN LATP VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset
xm7 LATP CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset within the 2 ns low phase
xm8 LATN CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset within the 2 ns low phase
xm9 DP CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset within the 2 ns low phase
xm10 DN CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset within the 2 ns low phase

* Buffer both latch nodes before the SR latch. A NAND input loads its node more when the
* NAND is about to change state, which gave 2 to 4 mV of hysteresis at the latch input.

* output buffers
xm11 SET LATP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small first stage, light load on the latch node
xm12 SET LATP VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos width for equal edges
xm13 RESET LATN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small first stage, light load on the latch node
xm14 RESET LATN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos width for equal edges
xm15 SETB SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one sr latch input
xm16 SETB SET VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos width for equal edges
xm17 RSTB RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one sr latch input
xm18 RSTB RESET VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos width for equal edges

.ends strongarm

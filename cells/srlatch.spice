.subckt srlatch SETB RSTB Q QB VDDD VSS

* The latch inputs drive the bottom NMOS of each stack. Their gate load then stays the same
* whichever way the latch holds, which keeps the held state from biasing the next decision.

* set side nand
xm1 Q SETB VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one flip-flop load, equal on both sides
xm2 Q QB VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one flip-flop load, equal on both sides
xm3 Q QB SET VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one flip-flop load, equal on both sides
xm4 SET SETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one flip-flop load, equal on both sides

* reset side nand
xm5 QB RSTB VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one flip-flop load, equal on both sides
xm6 QB Q VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one flip-flop load, equal on both sides
xm7 QB Q RESET VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one flip-flop load, equal on both sides
xm8 RESET RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one flip-flop load, equal on both sides

.ends srlatch

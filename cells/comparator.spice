.include preamp.spice
.include strongarm.spice
.include srlatch.spice

.subckt comparator VIN VREF CLK Q VBN VDDA VDDD VSSA VSS

xpre VIN VREF OUTP OUTN VBN VDDA VSSA preamp
xlatch OUTP OUTN CLK SETB RSTB VDDD VSS strongarm
xsr SETB RSTB Q QB VDDD VSS srlatch

* QB dummy, matches the flip-flop D input on Q
xdummy QB VSS VSS VDDD VDDD DUMMY sky130_fd_sc_hd__buf_1

.ends comparator

.subckt core VIN VREFP VREFN CLK THERM1 VDDA VDDD VSSA VSS
xcmp1 VIN T1 CLK THERM1 VBN VDDA VDDD VSSA VSS comparator
rprobe VIN VSSA 1meg
.ends core

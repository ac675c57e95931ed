* regulators through the board to the package capacitors
vdda vdda_source 0 {vdd}
rboarda vdda_source vdda_package {board_r}
cpackagea vdda_package 0 {package_c}
vddd vddd_source 0 {vdd}
rboardd vddd_source vddd_package {board_r}
cpackaged vddd_package 0 {package_c}
vsup vsup 0 {vdd}

* supply pins through their bond wires
rpina vdda_package vdda_wire {pin_r}
lpina vdda_wire VDDA {pin_l}
rpind vddd_package vddd_wire {pin_r}
lpind vddd_wire VDDD {pin_l}

* ground pins through their bond wires to the package ground
rpinsa VSSA vssa_wire {pin_r}
lpinsa vssa_wire 0 {pin_l}
rpins VSS vss_wire {pin_r}
lpins vss_wire 0 {pin_l}

* bias current, drawn from the analog supply
ibias vdda_source IBIAS 20u
ribias vdda_source IBIAS 1meg

* input from 50 ohm
rin vin_source VIN 50

* buffered references and their routes
rrefp vrefp_source refp_route 2
lrefp refp_route VREFP 1n
rrefn vrefn_source refn_route 2
lrefn refn_route VREFN 1n

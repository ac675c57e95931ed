* supplies through their routes
vdda vdda_source 0 {vdd}
rdda vdda_source VDDA 0.5
vddd vddd_source 0 {vdd}
rddd vddd_source VDDD 0.5
vsup vsup 0 {vdd}

* grounds through their routes
rssa VSSA 0 0.5
rss VSS 0 0.5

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

* the taps start discharged, so every gate must charge its tap within 150 ns
vrefp vrefp_source 0 pwl(0 0 3.5n 0 4.5n 1.5)
vrefn vrefn_source 0 pwl(0 0 3.5n 0 4.5n 0.9)

* codes 0 15 1 14 ... 7 8, changed on the falling edges
vin vin_source 0 pwl(0 1.2 153.9n 1.2 154n 0.91875 161.9n 0.91875 162n 1.48125 169.9n 1.48125
+ 170n 0.95625 177.9n 0.95625 178n 1.44375 185.9n 1.44375 186n 0.99375 193.9n 0.99375 194n 1.40625
+ 201.9n 1.40625 202n 1.03125 209.9n 1.03125 210n 1.36875 217.9n 1.36875 218n 1.06875 225.9n 1.06875
+ 226n 1.33125 233.9n 1.33125 234n 1.10625 241.9n 1.10625 242n 1.29375 249.9n 1.29375 250n 1.14375
+ 257.9n 1.14375 258n 1.25625 265.9n 1.25625 266n 1.18125 273.9n 1.18125 274n 1.21875 281.9n 1.21875)

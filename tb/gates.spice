littap gates: transmission-gate on-resistance and comparator-side tap impedance

.include ../cells/refcore.spice
.include ../cells/preamp.spice
.include ../cells/bias.spice

* supply and ground
vsupply supply 0 {vdd}
rsupply supply vdda 0.5
rssa vssa 0 0.5

* reference network
vrefp refp_source 0 1.5
rrefp refp_source refp_feed 2
lrefp refp_feed vrefp 1n
vrefn refn_source 0 0.9
rrefn refn_source refn_feed 2
lrefn refn_feed vrefn 1n

* input and bias
vin vin_source 0 1.2
rin vin_source vin 50
ibias vdda ibias 20u
rbias vdda ibias 1meg
xbias ibias vbn vdda vssa bias

* core
xcore vrefp vrefn vdda vssa
+ l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 refcore

* preamp loads
xpre1 vin t1 outp1 outn1 vbn vdda vssa preamp
xpre2 vin t2 outp2 outn2 vbn vdda vssa preamp
xpre3 vin t3 outp3 outn3 vbn vdda vssa preamp
xpre4 vin t4 outp4 outn4 vbn vdda vssa preamp
xpre5 vin t5 outp5 outn5 vbn vdda vssa preamp
xpre6 vin t6 outp6 outn6 vbn vdda vssa preamp
xpre7 vin t7 outp7 outn7 vbn vdda vssa preamp
xpre8 vin t8 outp8 outn8 vbn vdda vssa preamp
xpre9 vin t9 outp9 outn9 vbn vdda vssa preamp
xpre10 vin t10 outp10 outn10 vbn vdda vssa preamp
xpre11 vin t11 outp11 outn11 vbn vdda vssa preamp
xpre12 vin t12 outp12 outn12 vbn vdda vssa preamp
xpre13 vin t13 outp13 outn13 vbn vdda vssa preamp
xpre14 vin t14 outp14 outn14 vbn vdda vssa preamp
xpre15 vin t15 outp15 outn15 vbn vdda vssa preamp

* test currents into the comparator-side taps
iprobe1 0 t1 0
iprobe8 0 t8 0
iprobe15 0 t15 0
iac8 0 t8 0 ac 1

.control
set num_threads=1
save v(l1) v(t1) v(l8) v(t8) v(l15) v(t15)

* on-resistance
* The drop is taken across the gate alone, so the ladder's own response to the probe current cancels.
dc iprobe1 -0.5u 0.5u 1u
let ron_t1_kohm = ((v(t1)[1] - v(l1)[1]) - (v(t1)[0] - v(l1)[0])) / 1u / 1k
print ron_t1_kohm
dc iprobe8 -0.5u 0.5u 1u
let ron_t8_kohm = ((v(t8)[1] - v(l8)[1]) - (v(t8)[0] - v(l8)[0])) / 1u / 1k
print ron_t8_kohm
dc iprobe15 -0.5u 0.5u 1u
let ron_t15_kohm = ((v(t15)[1] - v(l15)[1]) - (v(t15)[0] - v(l15)[0])) / 1u / 1k
print ron_t15_kohm

* tap 8 at 123.05 MHz
* ccomp8_pf is the whole capacitance at T8 (tap capacitor, gate and preamp input), taken from
* the imaginary part of the admittance. The resistive path through the gate adds almost none.
ac lin 1 123.05meg 123.05meg
let ztap8_ohm = abs(v(t8))
let ccomp8_pf = imag(1 / v(t8)) / (2 * pi * 123.05e6) * 1e12
print ztap8_ohm
print ccomp8_pf
.endc

.end

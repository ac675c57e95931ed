littap model taps: refcore at DC with the benches' reference network and 15 comparators as its load

* supplies and grounds through their routes
vdda vdda_source 0 {vdd}
rdda vdda_source VDDA 0.5
vddd vddd_source 0 {vdd}
rddd vddd_source VDDD 0.5
rssa VSSA 0 0.5
rss VSS 0 0.5
vsup vsup 0 {vdd}

* bias current
ibias vdda_source IBIAS 20u
ribias vdda_source IBIAS 1meg
xbias IBIAS VBN VDDA VSSA bias

* buffered references and their routes
vrefp vrefp_source 0 1.5
rrefp vrefp_source refp_route 2
lrefp refp_route VREFP 1n
vrefn vrefn_source 0 0.9
rrefn vrefn_source refn_route 2
lrefn refn_route VREFN 1n

xref VREFP VREFN VDDA VSSA L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 refcore

* comparator load, input at mid-scale from 50 ohm, clock held low by a kit buffer
vin vin_source 0 1.2
rin vin_source VIN 50
vclk clk_source 0 0
xclk clk_source 0 0 vsup vsup CLK sky130_fd_sc_hd__clkbuf_4
xcmp1 VIN T1 CLK Q1 VBN VDDA VDDD VSSA VSS comparator
xcmp2 VIN T2 CLK Q2 VBN VDDA VDDD VSSA VSS comparator
xcmp3 VIN T3 CLK Q3 VBN VDDA VDDD VSSA VSS comparator
xcmp4 VIN T4 CLK Q4 VBN VDDA VDDD VSSA VSS comparator
xcmp5 VIN T5 CLK Q5 VBN VDDA VDDD VSSA VSS comparator
xcmp6 VIN T6 CLK Q6 VBN VDDA VDDD VSSA VSS comparator
xcmp7 VIN T7 CLK Q7 VBN VDDA VDDD VSSA VSS comparator
xcmp8 VIN T8 CLK Q8 VBN VDDA VDDD VSSA VSS comparator
xcmp9 VIN T9 CLK Q9 VBN VDDA VDDD VSSA VSS comparator
xcmp10 VIN T10 CLK Q10 VBN VDDA VDDD VSSA VSS comparator
xcmp11 VIN T11 CLK Q11 VBN VDDA VDDD VSSA VSS comparator
xcmp12 VIN T12 CLK Q12 VBN VDDA VDDD VSSA VSS comparator
xcmp13 VIN T13 CLK Q13 VBN VDDA VDDD VSSA VSS comparator
xcmp14 VIN T14 CLK Q14 VBN VDDA VDDD VSSA VSS comparator
xcmp15 VIN T15 CLK Q15 VBN VDDA VDDD VSSA VSS comparator

.control
set num_threads=1
op
shell rm -f model_taps.txt
let k = 1
while k <= 15
  let tap = v(t$&k)
  echo "tap $&k $&tap" >> model_taps.txt
  let k = k + 1
end
.endc
.end

littap bias: tail currents of the fifteen preamps and IBIAS headroom over the input range

.include ../cells/refcore.spice
.include ../cells/preamp.spice
.include ../cells/bias.spice

* supply and ground through their routes, fed at the middle of the row beside the bias
vdda vdda_source 0 {vdd}
rdda vdda_source VDDA 0.5
rssa VSSA 0 0.5

* rail bus along the comparator row
* VDDA and VSSA are the slices' 10 um metal4 bus, one 24.84 um segment between neighbouring slices.
* Slice 8 sits on the feed, so its rails are VDDA and VSSA themselves.
.param rail_width=10
rvdda1 vdda1 vdda2 sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84
rvdda2 vdda2 vdda3 sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84
rvdda3 vdda3 vdda4 sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84
rvdda4 vdda4 vdda5 sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84
rvdda5 vdda5 vdda6 sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84
rvdda6 vdda6 vdda7 sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84
rvdda7 vdda7 VDDA sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84
rvdda8 VDDA vdda9 sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84
rvdda9 vdda9 vdda10 sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84
rvdda10 vdda10 vdda11 sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84
rvdda11 vdda11 vdda12 sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84
rvdda12 vdda12 vdda13 sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84
rvdda13 vdda13 vdda14 sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84
rvdda14 vdda14 vdda15 sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84
rvssa1 vssa1 vssa2 sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84
rvssa2 vssa2 vssa3 sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84
rvssa3 vssa3 vssa4 sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84
rvssa4 vssa4 vssa5 sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84
rvssa5 vssa5 vssa6 sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84
rvssa6 vssa6 vssa7 sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84
rvssa7 vssa7 VSSA sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84
rvssa8 VSSA vssa9 sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84
rvssa9 vssa9 vssa10 sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84
rvssa10 vssa10 vssa11 sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84
rvssa11 vssa11 vssa12 sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84
rvssa12 vssa12 vssa13 sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84
rvssa13 vssa13 vssa14 sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84
rvssa14 vssa14 vssa15 sky130_fd_pr__res_generic_m4 w={rail_width} l=24.84

* bias current, with a zero-volt probe at the pin
ibias vdda_source ibias_feed 20u
ribias vdda_source ibias_feed 1meg
vprobe ibias_feed IBIAS 0
xbias IBIAS VBN VDDA VSSA bias

* reference network
vrefp refp_source 0 1.5
rrefp refp_source refp_feed 2
lrefp refp_feed VREFP 1n
vrefn refn_source 0 0.9
rrefn refn_source refn_feed 2
lrefn refn_feed VREFN 1n

xcore VREFP VREFN VDDA VSSA
+ L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 refcore

* input from 50 ohm
vin vin_source 0 1.2
rin vin_source VIN 50

* the fifteen tails on one VBN, each on its own stretch of the bus
xpre1 VIN T1 OUTP1 OUTN1 VBN vdda1 vssa1 preamp
xpre2 VIN T2 OUTP2 OUTN2 VBN vdda2 vssa2 preamp
xpre3 VIN T3 OUTP3 OUTN3 VBN vdda3 vssa3 preamp
xpre4 VIN T4 OUTP4 OUTN4 VBN vdda4 vssa4 preamp
xpre5 VIN T5 OUTP5 OUTN5 VBN vdda5 vssa5 preamp
xpre6 VIN T6 OUTP6 OUTN6 VBN vdda6 vssa6 preamp
xpre7 VIN T7 OUTP7 OUTN7 VBN vdda7 vssa7 preamp
xpre8 VIN T8 OUTP8 OUTN8 VBN VDDA VSSA preamp
xpre9 VIN T9 OUTP9 OUTN9 VBN vdda9 vssa9 preamp
xpre10 VIN T10 OUTP10 OUTN10 VBN vdda10 vssa10 preamp
xpre11 VIN T11 OUTP11 OUTN11 VBN vdda11 vssa11 preamp
xpre12 VIN T12 OUTP12 OUTN12 VBN vdda12 vssa12 preamp
xpre13 VIN T13 OUTP13 OUTN13 VBN vdda13 vssa13 preamp
xpre14 VIN T14 OUTP14 OUTN14 VBN vdda14 vssa14 preamp
xpre15 VIN T15 OUTP15 OUTN15 VBN vdda15 vssa15 preamp

.control
set num_threads=1
save v(VDDA) v(IBIAS) i(vprobe)

* worst cases, held in the const plot so every operating point sees them
setplot const
let error_worst = 0
let headroom_worst = 10
let tail_low = 1
let tail_high = 0

* tail error against five times the pin current, so the bench source's own 1 Mohm is not counted
foreach level 0.9 1.0 1.1 1.2 1.3 1.4 1.5
  alter vin dc = $level
  op
  let pin = i(vprobe)
  let error = 0
  let low = 1
  let high = 0
  foreach unit xpre1 xpre2 xpre3 xpre4 xpre5 xpre6 xpre7 xpre8 xpre9 xpre10 xpre11 xpre12 xpre13 xpre14 xpre15
    let tail = @m.{$unit}.xm3.msky130_fd_pr__nfet_01v8[id]
    let share = abs(tail / (5 * pin) - 1) * 100
    if share > error
      let error = share
    end
    if tail < low
      let low = tail
    end
    if tail > high
      let high = tail
    end
  end
  let headroom = v(VDDA) - v(IBIAS)
  set error = "$&error"
  set low = "$&low"
  set high = "$&high"
  set headroom = "$&headroom"
  destroy all
  setplot const
  if $error > error_worst
    let error_worst = $error
  end
  if $low < tail_low
    let tail_low = $low
  end
  if $high > tail_high
    let tail_high = $high
  end
  if $headroom < headroom_worst
    let headroom_worst = $headroom
  end
end

let tail_min_ua = tail_low * 1e6
let tail_max_ua = tail_high * 1e6
echo "tail_error_pct = $&error_worst"
echo "ibias_headroom_v = $&headroom_worst"
echo "tail_min_ua = $&tail_min_ua"
echo "tail_max_ua = $&tail_max_ua"
.endc

.end

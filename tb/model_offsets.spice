littap model offsets: 15 comparators alone, each threshold searched to 0.1 mV against its own tap

* Sparse 1.3 in place of KLU. On 15 extracted slices with a small input pair, KLU took about
* 30 Newton iterations a time point where sparse takes two.
.option sparse

vsup vsup 0 {vdd}

* references at the taps, inputs searched about them
vref1 vref1 0 dc {tap1}
vbase1 base1 0 dc {tap1}
vin1 vin1 base1 dc 0
xcomparator1 vin1 vref1 clk1 q1 comparator_alone

vref2 vref2 0 dc {tap2}
vbase2 base2 0 dc {tap2}
vin2 vin2 base2 dc 0
xcomparator2 vin2 vref2 clk2 q2 comparator_alone

vref3 vref3 0 dc {tap3}
vbase3 base3 0 dc {tap3}
vin3 vin3 base3 dc 0
xcomparator3 vin3 vref3 clk3 q3 comparator_alone

vref4 vref4 0 dc {tap4}
vbase4 base4 0 dc {tap4}
vin4 vin4 base4 dc 0
xcomparator4 vin4 vref4 clk4 q4 comparator_alone

vref5 vref5 0 dc {tap5}
vbase5 base5 0 dc {tap5}
vin5 vin5 base5 dc 0
xcomparator5 vin5 vref5 clk5 q5 comparator_alone

vref6 vref6 0 dc {tap6}
vbase6 base6 0 dc {tap6}
vin6 vin6 base6 dc 0
xcomparator6 vin6 vref6 clk6 q6 comparator_alone

vref7 vref7 0 dc {tap7}
vbase7 base7 0 dc {tap7}
vin7 vin7 base7 dc 0
xcomparator7 vin7 vref7 clk7 q7 comparator_alone

vref8 vref8 0 dc {tap8}
vbase8 base8 0 dc {tap8}
vin8 vin8 base8 dc 0
xcomparator8 vin8 vref8 clk8 q8 comparator_alone

vref9 vref9 0 dc {tap9}
vbase9 base9 0 dc {tap9}
vin9 vin9 base9 dc 0
xcomparator9 vin9 vref9 clk9 q9 comparator_alone

vref10 vref10 0 dc {tap10}
vbase10 base10 0 dc {tap10}
vin10 vin10 base10 dc 0
xcomparator10 vin10 vref10 clk10 q10 comparator_alone

vref11 vref11 0 dc {tap11}
vbase11 base11 0 dc {tap11}
vin11 vin11 base11 dc 0
xcomparator11 vin11 vref11 clk11 q11 comparator_alone

vref12 vref12 0 dc {tap12}
vbase12 base12 0 dc {tap12}
vin12 vin12 base12 dc 0
xcomparator12 vin12 vref12 clk12 q12 comparator_alone

vref13 vref13 0 dc {tap13}
vbase13 base13 0 dc {tap13}
vin13 vin13 base13 dc 0
xcomparator13 vin13 vref13 clk13 q13 comparator_alone

vref14 vref14 0 dc {tap14}
vbase14 base14 0 dc {tap14}
vin14 vin14 base14 dc 0
xcomparator14 vin14 vref14 clk14 q14 comparator_alone

vref15 vref15 0 dc {tap15}
vbase15 base15 0 dc {tap15}
vin15 vin15 base15 dc 0
xcomparator15 vin15 vref15 clk15 q15 comparator_alone

.control
set num_threads=1
save v(vsup) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
shell rm -f model_offsets.txt

* search windows in volts, held in the const plot so every run sees them
setplot const
let k = 1
while k <= 15
  let low$&k = -0.2
  let high$&k = 0.2
  let k = k + 1
end

let count = 0
while count < 12
  let k = 1
  while k <= 15
    let trial = (low$&k + high$&k) / 2
    alter vin$&k dc = $&trial
    let k = k + 1
  end
  * the first rising clock edge decides, and the run ends before the clock falls
  tran 20p 2.8n 0 200p
  let last = length(v(vsup)) - 1
  let k = 1
  while k <= 15
    let trial = (low$&k + high$&k) / 2
    let decision = 0
    if v(q$&k)[last] > v(vsup)[last] / 2
      let decision = 1
    end
    echo "step $&k $&trial $&decision" >> model_offsets.txt
    if decision > 0
      let high$&k = trial
    else
      let low$&k = trial
    end
    let k = k + 1
  end
  destroy all
  setplot const
  let count = count + 1
end
.endc
.end

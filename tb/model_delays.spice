littap model delays: 15 comparators alone, each aperture searched to 4 ps against its clock pin

* Sparse 1.3 in place of KLU. On 15 extracted slices with a small input pair, KLU took about
* 30 Newton iterations a time point where sparse takes two.
.option sparse

vsup vsup 0 {vdd}

* references at the taps; each input steps by 1 LSB about its own threshold with a 20 ps edge,
* and starts after the end of the run until the search moves it
vref1 vref1 0 dc {tap1}
vbase1 base1 0 dc {threshold1}
vin1 vin1 base1 pulse(-18.75m 18.75m 10n 20p 20p 10n 20n)
xcomparator1 vin1 vref1 clk1 q1 comparator_alone

vref2 vref2 0 dc {tap2}
vbase2 base2 0 dc {threshold2}
vin2 vin2 base2 pulse(-18.75m 18.75m 10n 20p 20p 10n 20n)
xcomparator2 vin2 vref2 clk2 q2 comparator_alone

vref3 vref3 0 dc {tap3}
vbase3 base3 0 dc {threshold3}
vin3 vin3 base3 pulse(-18.75m 18.75m 10n 20p 20p 10n 20n)
xcomparator3 vin3 vref3 clk3 q3 comparator_alone

vref4 vref4 0 dc {tap4}
vbase4 base4 0 dc {threshold4}
vin4 vin4 base4 pulse(-18.75m 18.75m 10n 20p 20p 10n 20n)
xcomparator4 vin4 vref4 clk4 q4 comparator_alone

vref5 vref5 0 dc {tap5}
vbase5 base5 0 dc {threshold5}
vin5 vin5 base5 pulse(-18.75m 18.75m 10n 20p 20p 10n 20n)
xcomparator5 vin5 vref5 clk5 q5 comparator_alone

vref6 vref6 0 dc {tap6}
vbase6 base6 0 dc {threshold6}
vin6 vin6 base6 pulse(-18.75m 18.75m 10n 20p 20p 10n 20n)
xcomparator6 vin6 vref6 clk6 q6 comparator_alone

vref7 vref7 0 dc {tap7}
vbase7 base7 0 dc {threshold7}
vin7 vin7 base7 pulse(-18.75m 18.75m 10n 20p 20p 10n 20n)
xcomparator7 vin7 vref7 clk7 q7 comparator_alone

vref8 vref8 0 dc {tap8}
vbase8 base8 0 dc {threshold8}
vin8 vin8 base8 pulse(-18.75m 18.75m 10n 20p 20p 10n 20n)
xcomparator8 vin8 vref8 clk8 q8 comparator_alone

vref9 vref9 0 dc {tap9}
vbase9 base9 0 dc {threshold9}
vin9 vin9 base9 pulse(-18.75m 18.75m 10n 20p 20p 10n 20n)
xcomparator9 vin9 vref9 clk9 q9 comparator_alone

vref10 vref10 0 dc {tap10}
vbase10 base10 0 dc {threshold10}
vin10 vin10 base10 pulse(-18.75m 18.75m 10n 20p 20p 10n 20n)
xcomparator10 vin10 vref10 clk10 q10 comparator_alone

vref11 vref11 0 dc {tap11}
vbase11 base11 0 dc {threshold11}
vin11 vin11 base11 pulse(-18.75m 18.75m 10n 20p 20p 10n 20n)
xcomparator11 vin11 vref11 clk11 q11 comparator_alone

vref12 vref12 0 dc {tap12}
vbase12 base12 0 dc {threshold12}
vin12 vin12 base12 pulse(-18.75m 18.75m 10n 20p 20p 10n 20n)
xcomparator12 vin12 vref12 clk12 q12 comparator_alone

vref13 vref13 0 dc {tap13}
vbase13 base13 0 dc {threshold13}
vin13 vin13 base13 pulse(-18.75m 18.75m 10n 20p 20p 10n 20n)
xcomparator13 vin13 vref13 clk13 q13 comparator_alone

vref14 vref14 0 dc {tap14}
vbase14 base14 0 dc {threshold14}
vin14 vin14 base14 pulse(-18.75m 18.75m 10n 20p 20p 10n 20n)
xcomparator14 vin14 vref14 clk14 q14 comparator_alone

vref15 vref15 0 dc {tap15}
vbase15 base15 0 dc {threshold15}
vin15 vin15 base15 pulse(-18.75m 18.75m 10n 20p 20p 10n 20n)
xcomparator15 vin15 vref15 clk15 q15 comparator_alone

.control
set num_threads=1
save v(vsup) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7) v(clk8) v(clk9) v(clk10) v(clk11) v(clk12) v(clk13) v(clk14) v(clk15) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
shell rm -f model_delays.txt

* Every run decides on the first rising clock edge and ends before the clock falls. The operating
* point holds the latch in reset with the input settled, as a reset phase would.

* search windows in seconds about the clock source's midpoint at 0.95 ns, held in the const plot so
* every run sees them
setplot const
let k = 1
while k <= 15
  let low$&k = -500p
  let high$&k = 500p
  let edge$&k = 0
  let k = k + 1
end

* A step whose midpoint comes after the aperture is missed. Every step is written against the
* crossing of its own clock pin in the first run, so no run is spent finding the edges. The
* crossing moves by a few tenths of a picosecond with the input's kick, so it is taken once.
let count = 0
while count < 8
  let k = 1
  while k <= 15
    let start = 0.95n + (low$&k + high$&k) / 2 - 10p
    alter vin$&k pulse = [ -18.75m 18.75m $&start 20p 20p 10n 20n ]
    let k = k + 1
  end
  tran 20p 2.8n 0 50p
  let half = v(vsup)[0] / 2
  let last = length(v(vsup)) - 1
  let k = 1
  while k <= 15
    if count = 0
      meas tran crossing when v(clk$&k)=$&half rise=1
      let edge$&k = crossing
    end
    let trial = (low$&k + high$&k) / 2
    let pin = trial + 0.95n - edge$&k
    let missed = 1
    if v(q$&k)[last] > v(vsup)[last] / 2
      let missed = 0
    end
    echo "step $&k $&pin $&missed" >> model_delays.txt
    if missed > 0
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

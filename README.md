# littap

littap is a 4-bit, 250 MS/s flash ADC hard macro in SKY130. It converts a single-ended input between 0.9 V and 1.5 V (1 LSB = 37.5 mV) from one supply of 1.62 V to 1.98 V over -40 C to 125 C. The input is sampled on the rising edge of CLK, and the binary code appears on DOUT after the rising edge two cycles later.

Fifteen comparators see the same near-Nyquist input, so their kickback and feedthrough add coherently on the reference ladder. Each ladder tap therefore reaches its comparator through an always-on transmission gate. The ladder node, the gate's on-resistance and a kit MOS capacitor on the comparator side form a C-R-C pi-section. It low-passes injection travelling toward the shared ladder and carries no DC current, so the tap voltages stay exact. The technique follows A Low-Noise and Small-Size DC Reference Circuit for High Speed CMOS A/D Converters (Hwang and Song), Sections II and III.

```
 VREFP --R16--+--R15-- ... --+--R1-- VREFN        refcore: 16 x 37.5 ohm res_high_po segments
              | L15          | L1                 ladder-side taps
             TG15           TG1                   always-on lvt transmission gates
              | T15 == Cc    | T1 == Cc           comparator-side taps with MOS capacitance
 VIN ------ comparator15 .. comparator1           preamp -> strongarm -> srlatch
              | Q15          | Q1
              +---- THERM[15:1] ----> encoder --> DOUT[3:0]
 IBIAS --> bias --> VBN (15 preamp tails)
 CLK --> clock driver (kit cells) --> CLKC (latches), CLKD (encoder)
```

## Results

All figures below come from one clean-clone run of `.ci/run` on commit 5c8fbbc, the first with the supply damping (`signoff run` on `signoff/comparator.toml`, `signoff/littap.toml` and `signoff/refcore.toml`, ngspice with the gear method and KLU). The converter benches simulate the reference core and the 15 comparator slices as extracted from their layouts (capacitance only), with the schematic bias, clock driver and decoupling, and `signoff` labels those rows "on the schematic" even so. They feed each supply and ground pin through 0.5 ohm with no inductance and no package, and doc/package.rst gives the tap rows with the datasheet's connection. `gates` simulates the extracted core with schematic preamps as its load, in both configurations. `offset` and the preamp's gain, bandwidth and output common mode are taken on the extracted slice, and the tail margin on a schematic copy of the preamp beside it. `bias` is a schematic bench that carries the drawn metal4 rail bus as kit resistors. `sine`, `convert`, `ramp` and `sine300` run the encoder as its RTL through d_cosim with its pin capacitance, and `power` runs it as kit-cell transistors. Outside CI, `make convert-cells` runs `convert`'s input with the kit-cell encoder at the five corners, for its codes and DOUT's timing at the bench's load flip-flops. `agreement` and `sndr` rest on the real-number model, whose parameters come from block simulations at the bench's corner on the same netlists, the extracted slices among them. The typical corner is tt, 1.80 V, 27 C, and the worst is taken over the five corners of `signoff/corners.toml` (tt, ss_cold, ss_hot, ff_cold, ff_hot). A single bench at tt is `make bench` (once, for the encoder netlist, its RTL for d_cosim, the drawn layouts and the model) followed by `signoff sim signoff/littap.toml BENCH --corner tt`. doc/datasheet.rst gives every row with its least, typical and greatest figure.

`sine` and `bypass` take a 200 ps maximum time step. It reads the ladder-side ripple peak, a kick about 50 ps wide, about 0.02 mV lower than a 40 ps step does (design notes, Ripple read from a 50 ps kick).

| Row | Bench | At tt | Worst of five corners | Limit | Status |
|---|---|---|---|---|---|
| Wrong codes, 16 mid-code levels after a power-up step of the references | convert | 0 | 0 | 0 | met |
| Peak ripple at the ladder side of tap 8, 123.05 MHz full-scale sine | sine | 0.78 mV | 0.88 mV (ff_cold) | 5 mV | met |
| Tap-8 error at the comparator side at each decision instant | sine | 3.95 mV | 3.95 mV (tt) | 5 mV | met |
| Missing codes, 123.05 MHz full-scale sine | sine | 0 | 0 | 0 | met |
| SNDR of the 128 transistor-level samples of that sine | sine | 25.58 dB | 25.58 dB (tt) | 23 dB | met |
| Power at 250 MS/s, 117.19 MHz full-scale sine, ladder and bias current included | power | 6.18 mW | tt only | 9 mW | met |
| DNL, 16 samples per code | ramp | 0.063 LSB | 0.063 LSB | 0.5 LSB | met |
| INL against the reference sources, no end-point correction | ramp | 0.100 LSB | 0.104 LSB (ss_cold) | 0.5 LSB | met |
| SNDR of the model at 124.76 MHz, 1024 samples, 10 mismatch samples | sndr, model | 25.11 to 25.37 dB | tt only | 23 dB | met |
| Model transition levels against the transistors | agreement, model | 0.010 LSB | 0.011 LSB (ff_cold) | 0.1 LSB | met |
| Comparator offset sigma, 30 mismatch samples | offset | 3.01 mV | 3.33 mV (ff_hot), 2.98 mV (ss_hot) | 6 mV | met |
| Offset sigma of the slice alone, 30 mismatch samples (comparator.toml) | offset | 3.00 mV | tt only | 6 mV | met |
| Systematic offset of the slice alone, mean of 30 mismatch samples (comparator.toml) | offset | 0.15 mV | 0.23 mV (ff_hot), 0.02 mV (ss_hot) | -0.5 to 0.5 mV | met |
| Gate on-resistance at taps 1, 8 and 15 | gates | 7.97, 6.15, 4.59 kohm | 3.58 (tap 15, ff_cold) to 12.36 kohm (tap 1, ss_cold) | 2 to 20 kohm | met |
| Comparator-side impedance of tap 8 at 123.05 MHz | gates | 668 ohm | 676 ohm (ss_hot) | 860 ohm | met |
| Tail current error against five times the IBIAS pin current, input 0.9 to 1.5 V, drawn rail bus | bias | 2.97% | 3.59% (ff_cold) | 5% | met |
| IBIAS pin below VDDA | bias | 0.63 V | 0.37 V (ss_cold) | 0.3 V | met |
| Preamp gain into the latch | preamp | 6.29 | 4.93 (ff_hot); 4.65 at the ss_hot_rclow crossing | 6 | unmet at ss_hot and ff_hot; out of reach, listed |
| Preamp -3 dB bandwidth into the latch | preamp | 1.01 GHz | 0.82 GHz (ss_hot) | 0.8 GHz | met |
| Preamp output common mode, the lower of the 0.9 V and 1.5 V inputs (1.5 V binds, where the tail current is highest) | preamp | 1.44 V | 1.206 V (ss_hot) | 1.2 V | met |
| Preamp tail margin (drain-source voltage less the model's vdsat, input at 0.9 V) | preamp | 0.19 V | 0.15 V (ss_cold) | 0.1 V | met |
| Encoder bench failures (Verilator, with the model ramp) | logic | 0 | no corner | 0 | met |
| Unknown outputs after reset (Icarus, RTL and kit cells) | logic | 0 | no corner | 0 | met |
| Setup and hold slack of the routed encoder, 5% derate, high phase at 40% and 60% | flow | 0.454 ns (ss_n40C_1v60), 0.165 ns (ff_n40C_1v95) | Liberty corners | 0 | met |
| RST_N recovery and removal slack of the routed encoder, released 0 to 1.0 ns after a falling edge | flow | 0.697 ns, 0.849 ns | Liberty corners | 0 | met |
| Earliest THERM change after the capture edge at the encoder's CLKD pin | convert | ff_cold and ff_hot only | 0.399 ns (ff_cold) | 0.04 ns | met |
| Route and antenna violations of the routed encoder | flow | 0 and 0 | no corner | 0 | met |
| Ladder-side ripple over that with the gates bypassed (stretch, tt, ss_hot and ff_cold) | bypass | 0.164 | 0.191 (ff_cold) | 0.5 | met |
| Missing codes at 300 MS/s, 64 samples of a 145.31 MHz full-scale sine (stretch, tt, ss_hot and ff_cold only, encoder as RTL; not specified at ss_cold, where the flow's slack at 3.33 ns would be about -0.21 ns, datasheet) | sine300 | 0 | 0 (three corners) | 0 | met |

The gate and impedance rows are held in both configurations with the same figures. The drawn reference core is 412 by 26 um. The comparator slice is 24.84 by 76.4 um (1,898 um2), and its row of 15 is 372.6 by 76.4 um, which sits on the core's top edge with slice k over tap k. Both pass DRC in the PDK's KLayout deck and Magic's rules and match their schematics in LVS. The routed encoder has 65 cells on 778 um2 of cells in a 53.7 by 53.7 um die (`make flow`), with its registers on the CLK pin and no clock tree. The macro's decoupling and supply damping (about 520 pF of kit MOS capacitors, 66,000 um2 of gate, with three kit poly resistors) are in the schematic and not drawn yet.

The drawn slice's systematic offset came from the clock coupling unequally into the two latch nodes, and the latch straps and clock spine are now placed for equal coupling. After that change, `signoff run signoff/comparator.toml` in the CI run gives the offset bench's 30 samples on the extracted slice a mean of 0.15 mV at tt, 0.02 mV at ss_hot and 0.23 mV at ff_hot (row offset_mean, within 0.5 mV), against 2.46, 1.67 and 4.20 mV from the same command on the previous layout, and INL fell from 0.163 to 0.104 LSB at its worst corner (design notes, Systematic offset of the drawn slice).

The four planted faults are caught: the gate-tie fault (the PMOS gates of the transmission gates tied to VDDA in the layout and the schematic, `tests/faults/gate_tie.patch`) by `convert` at tt, the layout fault (one gate's ladder-side via left out, `tests/faults/missing_tap_contact.patch`) by LVS of refcore, the comparator-area fault (the preamp pair at the generator's minimum size, drawn in the slice and written in the schematic, `tests/faults/comparator_area.patch`) by `sndr`, and the encoder fault (the top bit's majority vote dropped, `tests/faults/encoder_vote.patch`) by the logic bench.

Outside CI, doc/package.rst gives the sine through bond wires over the datasheet's range of pin routes, doc/crossings.rst every block bench and `convert` at the six crossing corners, and doc/mismatch_ramp.rst the ramp at tt over 10 mismatch samples. The crossings record is a run of `make crossings` on the extracted slices, in which the preamp output common mode misses its 1.2 V at the two crossings with high passives at 1.62 V and 125 C (1.1919 V at worst), listed in `signoff/pending`. The mismatch record was made on schematic comparators, before the slice was drawn. The package record is a run of `make package` on the extracted slices with the supply damping, 23 runs of 343 CPU-minutes in all. Its tap-8 error is at most 4.47 mV (ff_hot, 1 nH and 0.01 ohm) over every pin route and corner that it runs. Its ladder-side ripple misses at ff_cold with 1 nH and 0.5 ohm (5.56 mV), which is listed in `signoff/pending`, and holds elsewhere. The package decks take a 35 ps maximum step, because with 40 ps ngspice's time points fell behind the clock breakpoints by rounding until a forced step of 5.5e-21 s failed to converge at ss_cold and ss_hot. The ripple is the peak of a kick of about 20 ps and reads higher with finer steps.

The preamp gain row is still unmet and stands in `signoff/pending` with its three attempts as out-of-reach records. The list also holds the rail resistance extraction that `signoff` cannot make, the CI time, which is within its budget of 120 CPU-minutes and over its aim of 100, the package ripple at ff_cold, the tap error through the Kelvin route that the datasheet rules out, and the preamp output common mode at the two hot crossings with high passives.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| VDDA | supply | 1.62 to 1.98 V | preamps, bias, transmission-gate NMOS gates |
| VDDD | supply | 1.62 to 1.98 V | latches, clock driver, encoder |
| VSSA | ground | 0 V | quiet ground of refcore (tap capacitors, gate ties, ladder body), the preamps and bias |
| VSS | ground | 0 V | latches, SR latches, clock driver and encoder |
| VIN | analog in | 0.9 to 1.5 V | 15 preamp inputs |
| VREFP, VREFN | analog in | 1.5 V, 0.9 V | ladder ends, about 1 mA |
| IBIAS | analog in | 20 uA into the pin | sets 100 uA in each preamp tail |
| CLK | digital in | rail to rail | 250 MHz, high phase 40% to 60% of the period, rising edge samples |
| RST_N | digital in | rail to rail | asynchronous, active low, released 0 to 1.0 ns after a falling edge of CLK |
| DOUT[3:0] | digital out | rail to rail | changes after the rising edge of CLK |

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file: refcore, bias, preamp, strongarm, srlatch, the drawn comparator slice (comparator) and its row of 15 (comparator_row), and the parents core (the analog core with its clock driver and decoupling) and littap (core and encoder) |
| layout/refcore.tcl, layout/comparator.tcl | the Magic scripts that draw the reference core, and the comparator slice with its row of 15, from the PDK's device generators and kit cells |
| rtl/encoder.sv | bubble-correcting thermometer-to-binary encoder: majority vote and a binary search of the voted code |
| model/littap.sv, model/littap_parameters.sv | the real-number model of the converter for Verilator, around the encoder RTL, and the package that reads its parameter file |
| flow/ | the encoder through the stock OpenROAD flow on sky130hd (run.tcl, config.mk, constraint.sdc, post_cts.tcl) |
| scripts/synth.tcl, scripts/cdl.tcl | Yosys synthesis to sky130_fd_sc_hd and OpenROAD's write_cdl, which writes build/encoder/encoder.spice |
| tb/ | ngspice testbenches (harness.spice includes the sources, clock and loads that the converter benches share), the encoder's Verilator and Icarus benches and the model's testbenches |
| scripts/measure.tcl | measurements on the benches' waveforms, with one post script a bench |
| scripts/model_params.tcl, scripts/agreement.tcl, scripts/sndr.tcl | the model's block simulations and the two command benches that rest on the model |
| scripts/logic.tcl | the logic bench: the encoder's Verilator bench, the model ramp and the Icarus reset test |
| scripts/datasheet.tcl | writes doc/characteristics.rst and the datasheet's plots from a sign-off run |
| scripts/mismatch_record.tcl | writes doc/mismatch_ramp.rst from a run of `make mismatch-ramp` |
| scripts/package_record.tcl | writes doc/package.rst from a run of `make package` |
| scripts/render.py | KLayout script that renders doc/refcore.png and doc/comparator.png (KLayout runs Python or Ruby, not Tcl) |
| tests/ | tests of the measurements, the model, the datasheet generator and the package record's generator (tests/cases holds their inputs) and the planted faults (tests/faults) |
| signoff/ | the sign-off configurations (littap.toml for the converter, refcore.toml and comparator.toml for the drawn blocks), the locked rows copied from the lock, the list of open items and the records of the preamp gain's three attempts (out_of_reach/) |
| sweeps/ | configurations run outside CI: the crossings, the ramp with mismatch, the sine through bond wires and `convert` with the kit-cell encoder |
| doc/ | the datasheet with its generated table and plots, the design review, the design notes, the crossings, the mismatch ramp and package records and the pictures of the core and the slice |

## Running

The project needs ngspice, Yosys, OpenROAD with the stock flow scripts under `$FLOW_HOME`, Icarus Verilog, Verilator, Magic, Tcl, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification. KLayout is needed only for the picture of the core and gnuplot only for the datasheet's plots. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`. At present `signoff/littap.toml` ends `SIGNOFF OPEN`, and `signoff/comparator.toml` and `signoff/refcore.toml` end `SIGNOFF PASS`. refcore's is the last line of `.ci/run`'s sign-off before it prints the list.

The whole sign-off, from a clean tree (every configuration):

    make signoff

The tests of the measurement scripts:

    make test

`.ci/run` installs the packages, builds the encoder netlist, its RTL for d_cosim and the layout, runs the tests and the sign-off, and prints `signoff/pending`. The sign-off runs every configuration even when the tests or another configuration have failed, and `.ci/run` fails at the end if any of them did. Other targets:

| Target | Does |
|---|---|
| `make bench` | builds what every bench needs: the encoder netlist, its RTL for d_cosim, the layout and the model |
| `make sine` | the converter on the near-Nyquist sine at tt alone |
| `make layout` | draws build/layout/refcore.mag, comparator.mag and comparator_row.mag with their GDS copies |
| `make picture` | renders doc/refcore.png and doc/comparator.png from the layouts |
| `make crossings` | block benches and `convert` at the four crossing corners (outside CI); doc/crossings.rst records the result |
| `make mismatch-ramp` | the ramp at tt over 10 mismatch samples beside the offset bench, and regenerates doc/mismatch_ramp.rst (outside CI) |
| `make package` | the sine through bond wires over the datasheet's range of pin routes, and regenerates doc/package.rst (outside CI) |
| `make convert-cells` | `convert` with the kit-cell encoder at the five corners, with DOUT's setup and hold at the bench's load flip-flops (outside CI) |
| `make model` | builds the model's Verilator testbenches in build/model |
| `make logic` | the logic bench into build/logic |
| `make flow` | the encoder's OpenROAD flow into build/flow |
| `make datasheet` | regenerates doc/characteristics.rst and the plots doc/dnl_inl.png, doc/spectrum.png and doc/tap8.png from the last `signoff run signoff/littap.toml` (needs gnuplot) |
| `make lock` | copies the locked rows from the project's lock into `signoff/` |

## Run time

CI is budgeted in CPU-minutes, because its run is cut off after 120 minutes and may get two cores on a machine up to about twice as slow as this one. The table gives each bench's CPU time in the clean-clone run below (the sum of its runs' wall times, each run a single-threaded process with never more runs than cores, read from the times of its run folder's files), its slowest run in wall time over that run and four earlier clean-clone runs of the same benches, one of them made while three other simulations shared the eight cores, and its time-out, which is at least three times that slowest run. Each ngspice run is single-threaded, and the flow allows OpenROAD two threads.

| Bench | Simulated time, maximum step | Runs | CPU | Slowest run | Time-out |
|---|---|---|---|---|---|
| ramp (encoder RTL, reltol 2e-3) | 1,084 ns, 2 ns | 5 | 27.5 min | 12.9 min (6.3 min in the run below) | 45 min |
| sine (encoder RTL) | 572 ns, 200 ps | 5 | 18.9 min | 7.2 min | 32 min |
| convert (encoder RTL, reltol 2e-3, THERM and CLKD saved) | 292 ns, 2 ns | 5 | 7.5 min | 3.7 min | 16 min |
| agreement (block simulations and 15 parallel searches) | 13.5 ns a search step, 200 ps | 5 | 7.8 min | 3.1 min | 12 min |
| bypass (two analog cores) | 188 ns, 200 ps | 3 | 8.1 min | 3.7 min | 12 min |
| sine300 (encoder RTL, reltol 2e-3) | 270 ns, 2 ns | 3 | 5.1 min | 3.9 min | 15 min |
| sndr (block simulations and the model's sine) | 2.8 ns a search step | 10 samples | 6.7 min | 1.0 min | 6 min |
| power (kit-cell encoder) | 170 ns, 200 ps | 1 | 2.3 min | 2.9 min | 12 min |
| offset (littap.toml and comparator.toml) | 11 steps of 5.6 ns | 180 samples | 9.6 min (4.0 in littap.toml, 5.6 in comparator.toml) | 0.1 min | 10 min |
| flow (OpenROAD, sky130hd, timed at 40% and 60% duty) | | 1 | 1.0 min of wall time on two threads, at most 1.6 min of CPU in an earlier run | 1.1 min | 10 min |
| logic (Verilator and Icarus) | | 1 | 0.3 min | 0.4 min | 5 min |
| gates, preamp, bias | DC and AC | 20 | 0.4 min | under 0.1 min | 10 min |
| comparator-area fault (sndr, 10 samples, two at a time) | | 10 | 4.9 min | 0.7 min | 6 min |
| gate-tie fault (convert at tt) | | 1 | 1.3 min | 1.6 min | 16 min |
| encoder fault (logic) | | 1 | 0.3 min | 0.3 min | 5 min |

The whole `.ci/run` in a clean-clone run of commit 5c8fbbc took 103.1 CPU-minutes (user and system time of every process it started) and 16.5 minutes of wall time on eight cores with nothing else running, ending SIGNOFF PASS for `signoff/comparator.toml` and `signoff/refcore.toml` and SIGNOFF OPEN for `signoff/littap.toml`, with all four faults caught. A clean-clone run of b82c9ef, whose later commits change only the documents, the package record's generator and a comment, gave identical figures in 91.4 CPU-minutes and 14.9 minutes. The same benches without the supply damping took 105.2 CPU-minutes in a run of b2666d2 and 108.3 in one of e12ec9c, the benches before the whole-cycle encoder and the offset mean row took 104.8 CPU-minutes in one clean-clone run, and two runs of the benches before the codes-only benches took their looser tolerance, with identical figures, took 110.4 and 120.9 CPU-minutes, so the same benches vary by about a tenth from run to run on this machine. The rest of the CPU time goes to the builds, `make test`, the layouts' extraction, DRC and LVS, the post scripts and the short offset runs. The run is within the budget of 120 CPU-minutes and over the aim of 100, which stays in `signoff/pending`. The specification's 30-minute aim is met on eight cores only. On two cores the same work takes at least 52 minutes on this machine, about 103 minutes on a machine twice as slow, and about 119 minutes on one 2.3 times slower, which is at CI's cut-off. The ramp is the largest part, because its 16 samples a code at every corner take 272 clock cycles of the whole converter, and every clock cycle of the converter costs about 1.2 to 1.9 s of CPU with the 15 extracted slices. The design notes give the levers taken and the ones tried and not taken (CI time on a two-core machine, Codes at a looser tolerance).

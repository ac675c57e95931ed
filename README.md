# littap

littap is a 4-bit, 250 MS/s flash ADC hard macro in SKY130. It converts a single-ended input between 0.9 V and 1.5 V (1 LSB = 37.5 mV) from one supply of 1.62 V to 1.98 V over -40 C to 125 C. The input is sampled on the rising edge of CLK, and the binary code appears on DOUT one and a half cycles later.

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

Every figure below is from the schematic (hand-written SPICE with junction areas and estimated wire loads, the encoder as kit-cell transistors). All of them come from one run of the whole sign-off, `signoff run signoff/littap.toml`, on the netlists of this commit, with ngspice's gear method and KLU. The typical corner is tt, 1.80 V, 27 C; the worst is taken over the five corners of `signoff/corners.toml` (tt, ss_cold, ss_hot, ff_cold, ff_hot). A single bench at tt is `signoff sim signoff/littap.toml BENCH --corner tt`.

| Row | Bench | At tt | Worst of five corners | Limit | Status |
|---|---|---|---|---|---|
| Wrong codes, 16 mid-code levels after a power-up step of the references | convert | 0 | 0 | 0 | met |
| Peak ripple at the ladder side of tap 8, 123.05 MHz full-scale sine | sine | 0.42 mV | 0.47 mV (ff_cold) | 5 mV | met on the schematic; the extracted core is still to come |
| Tap-8 error at the comparator side at each decision instant | sine | 2.13 mV | 2.17 mV (ss_cold) | 5 mV | met on the schematic; the extracted core is still to come |
| Missing codes, 123.05 MHz full-scale sine | sine | 0 | 0 | 0 | met |
| Power at 250 MS/s, ladder and bias current included | sine | 5.45 mW | tt only | 9 mW | met |
| DNL, 16 samples per code | ramp | 0.062 LSB | 0.062 LSB | 0.5 LSB | met |
| INL against the reference sources, no end-point correction | ramp | 0.069 LSB | 0.129 LSB (ff_hot) | 0.5 LSB | met |
| Comparator offset sigma, 30 mismatch samples | offset | 4.46 mV | tt only | 6 mV | met |
| Gate on-resistance at taps 1, 8 and 15 | gates | 7.96, 6.14, 4.58 kohm | 3.57 (tap 15, ff_cold) to 12.33 kohm (tap 1, ss_cold) | 2 to 20 kohm | met |
| Comparator-side impedance of tap 8 at 123.05 MHz | gates | 683 ohm | 691 ohm (ss_hot) | 860 ohm | met |
| Preamp gain into the latch | preamp | 5.82 | 4.44 (ff_hot) | 6 | unmet at tt, ss_hot, ff_cold and ff_hot; listed |
| Preamp -3 dB bandwidth into the latch | preamp | 2.08 GHz | 1.60 GHz (ss_hot) | 0.8 GHz | met |
| Preamp output common mode at the lower input | preamp | 1.45 V | 1.20 V (ss_hot) | 1.2 V | met |

The planted gate-tie fault (the PMOS gates of the transmission gates tied to VDDA, `tests/faults/gate_tie.patch`) is caught by `convert` at tt.

The SNDR, the model's agreement with the transistors, the encoder's logic bench and its flow, the layout of the reference core and the stretch rows are not built yet. They stand in `signoff/pending` with every row that is still unmet.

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
| CLK | digital in | rail to rail | 250 MHz, rising edge samples |
| RST_N | digital in | rail to rail | asynchronous, active low |
| DOUT[3:0] | digital out | rail to rail | changes after the falling edge of CLK |

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file: refcore, bias, preamp, strongarm, srlatch, and the parents comparator and littap |
| rtl/encoder.sv | bubble-correcting thermometer-to-binary encoder |
| scripts/synth.tcl, scripts/cdl.tcl | Yosys synthesis to sky130_fd_sc_hd and OpenROAD's write_cdl, which writes build/encoder/encoder.spice |
| tb/ | ngspice testbenches; harness.spice holds the sources and loads that every converter bench shares |
| scripts/measure.tcl | measurements on the benches' waveforms, with one post script a bench |
| tests/ | tests of the measurements (tests/cases holds their inputs) and the planted faults (tests/faults) |
| signoff/ | the sign-off configuration, the locked rows copied from the lock, and the list of open items |
| doc/ | the design review and the design notes |

## Running

The project needs ngspice, Yosys, OpenROAD, Tcl, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`.

The whole sign-off, from a clean tree:

    make signoff

The tests of the measurement scripts:

    make test

The converter on the near-Nyquist sine at the typical corner alone:

    make sine

`.ci/run` installs the packages, builds the encoder netlist, runs the tests and the sign-off, and prints `signoff/pending`. `make lock` copies the locked rows from the project's lock into `signoff/`.

## Run time

Wall time of each ngspice run of the sign-off above, with one thread a run and eight runs at once on eight cores; a run alone is somewhat faster. Each converter bench at tt:

| Bench | Simulated time | Time at tt | Slowest corner |
|---|---|---|---|
| convert | 292 ns | 4.1 min | 5.0 min (ff_cold) |
| sine | 572 ns | 9.2 min | 12.7 min (ff_cold) |
| ramp | 1,152 ns | 13.7 min | 16.4 min (ff_cold) |
| offset | 11 steps of 5.6 ns, each sample | 2 to 4 s a sample | tt only |
| gates | DC and one AC point | 1 s | |
| preamp | DC and AC | under 1 s | |

The converter has about 1,800 transistors, 1,096 of them in the encoder. The whole sign-off runs each converter bench at five corners, 30 offset samples and the planted gate-tie fault, and took about 32 minutes.

.subckt refcore VREFP VREFN VDDA VSSA L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15

* ladder
* The contact heads are about half of each unit's 150 ohm. Draw every unit, dummies included,
* with the same heads and contacts to keep the segments matched.
xr1a VREFN L1 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr1b VREFN L1 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr1c VREFN L1 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr1d VREFN L1 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment

xr2a L1 L2 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr2b L1 L2 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr2c L1 L2 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr2d L1 L2 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment

xr3a L2 L3 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr3b L2 L3 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr3c L2 L3 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr3d L2 L3 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment

xr4a L3 L4 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr4b L3 L4 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr4c L3 L4 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr4d L3 L4 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment

xr5a L4 L5 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr5b L4 L5 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr5c L4 L5 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr5d L4 L5 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment

xr6a L5 L6 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr6b L5 L6 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr6c L5 L6 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr6d L5 L6 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment

xr7a L6 L7 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr7b L6 L7 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr7c L6 L7 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr7d L6 L7 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment

xr8a L7 L8 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr8b L7 L8 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr8c L7 L8 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr8d L7 L8 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment

xr9a L8 L9 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr9b L8 L9 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr9c L8 L9 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr9d L8 L9 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment

xr10a L9 L10 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr10b L9 L10 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr10c L9 L10 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr10d L9 L10 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment

xr11a L10 L11 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr11b L10 L11 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr11c L10 L11 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr11d L10 L11 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment

xr12a L11 L12 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr12b L11 L12 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr12c L11 L12 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr12d L11 L12 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment

xr13a L12 L13 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr13b L12 L13 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr13c L12 L13 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr13d L12 L13 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment

xr14a L13 L14 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr14b L13 L14 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr14c L13 L14 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr14d L13 L14 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment

xr15a L14 L15 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr15b L14 L15 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr15c L14 L15 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr15d L14 L15 VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment

xr16a L15 VREFP VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr16b L15 VREFP VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr16c L15 VREFP VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment
xr16d L15 VREFP VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ 150 ohm unit, four per segment

* end dummies
xrdummyn VREFN VREFN VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ matches the ladder units
xrdummyp VREFP VREFP VSSA sky130_fd_pr__res_high_po_5p73 l=1.365 $ matches the ladder units

* transmission gates
* The PMOS sets Ron at every tap. The NMOS is kept weak because at tap 1 in the fast corners
* it would otherwise widen the Ron spread. Each PMOS well is tied to its ladder-side tap to keep
* well leakage out of the gate.
xgn1 L1 VDDA T1 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, limits the Ron floor at ff_cold
xgp1 L1 VSSA T1 L1 sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ Ron 3.6 to 12.4 kohm over taps and corners
xgn2 L2 VDDA T2 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, limits the Ron floor at ff_cold
xgp2 L2 VSSA T2 L2 sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ Ron 3.6 to 12.4 kohm over taps and corners
xgn3 L3 VDDA T3 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, limits the Ron floor at ff_cold
xgp3 L3 VSSA T3 L3 sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ Ron 3.6 to 12.4 kohm over taps and corners
xgn4 L4 VDDA T4 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, limits the Ron floor at ff_cold
xgp4 L4 VSSA T4 L4 sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ Ron 3.6 to 12.4 kohm over taps and corners
xgn5 L5 VDDA T5 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, limits the Ron floor at ff_cold
xgp5 L5 VSSA T5 L5 sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ Ron 3.6 to 12.4 kohm over taps and corners
xgn6 L6 VDDA T6 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, limits the Ron floor at ff_cold
xgp6 L6 VSSA T6 L6 sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ Ron 3.6 to 12.4 kohm over taps and corners
xgn7 L7 VDDA T7 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, limits the Ron floor at ff_cold
xgp7 L7 VSSA T7 L7 sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ Ron 3.6 to 12.4 kohm over taps and corners
xgn8 L8 VDDA T8 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, limits the Ron floor at ff_cold
xgp8 L8 VSSA T8 L8 sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ Ron 3.6 to 12.4 kohm over taps and corners
xgn9 L9 VDDA T9 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, limits the Ron floor at ff_cold
xgp9 L9 VSSA T9 L9 sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ Ron 3.6 to 12.4 kohm over taps and corners
xgn10 L10 VDDA T10 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, limits the Ron floor at ff_cold
xgp10 L10 VSSA T10 L10 sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ Ron 3.6 to 12.4 kohm over taps and corners
xgn11 L11 VDDA T11 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, limits the Ron floor at ff_cold
xgp11 L11 VSSA T11 L11 sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ Ron 3.6 to 12.4 kohm over taps and corners
xgn12 L12 VDDA T12 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, limits the Ron floor at ff_cold
xgp12 L12 VSSA T12 L12 sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ Ron 3.6 to 12.4 kohm over taps and corners
xgn13 L13 VDDA T13 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, limits the Ron floor at ff_cold
xgp13 L13 VSSA T13 L13 sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ Ron 3.6 to 12.4 kohm over taps and corners
xgn14 L14 VDDA T14 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, limits the Ron floor at ff_cold
xgp14 L14 VSSA T14 L14 sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ Ron 3.6 to 12.4 kohm over taps and corners
xgn15 L15 VDDA T15 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, limits the Ron floor at ff_cold
xgp15 L15 VSSA T15 L15 sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ Ron 3.6 to 12.4 kohm over taps and corners

* tap capacitors
* The model has no channel resistance. Units are kept short because a long channel would add
* real series resistance at 123 MHz that simulation does not show.
xc1a VSSA T1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc1b VSSA T1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc1c VSSA T1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc1d VSSA T1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more

xc2a VSSA T2 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc2b VSSA T2 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc2c VSSA T2 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc2d VSSA T2 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more

xc3a VSSA T3 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc3b VSSA T3 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc3c VSSA T3 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc3d VSSA T3 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more

xc4a VSSA T4 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc4b VSSA T4 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc4c VSSA T4 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc4d VSSA T4 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more

xc5a VSSA T5 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc5b VSSA T5 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc5c VSSA T5 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc5d VSSA T5 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more

xc6a VSSA T6 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc6b VSSA T6 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc6c VSSA T6 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc6d VSSA T6 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more

xc7a VSSA T7 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc7b VSSA T7 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc7c VSSA T7 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc7d VSSA T7 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more

xc8a VSSA T8 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc8b VSSA T8 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc8c VSSA T8 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc8d VSSA T8 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more

xc9a VSSA T9 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc9b VSSA T9 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc9c VSSA T9 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc9d VSSA T9 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more

xc10a VSSA T10 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc10b VSSA T10 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc10c VSSA T10 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc10d VSSA T10 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more

xc11a VSSA T11 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc11b VSSA T11 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc11c VSSA T11 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc11d VSSA T11 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more

xc12a VSSA T12 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc12b VSSA T12 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc12c VSSA T12 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc12d VSSA T12 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more

xc13a VSSA T13 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc13b VSSA T13 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc13c VSSA T13 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc13d VSSA T13 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more

xc14a VSSA T14 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc14b VSSA T14 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc14c VSSA T14 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc14d VSSA T14 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more

xc15a VSSA T15 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc15b VSSA T15 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc15c VSSA T15 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more
xc15d VSSA T15 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 um2, four give 1.79 pF or more

.ends refcore

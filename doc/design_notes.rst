Design notes
============

Each entry is a failure met while the circuit was built, with its cause and the fix that was taken. Every figure is from the schematic, except where an entry says that the reference core was extracted from its layout (the Layout section, and the converter benches since the core was drawn). A figure that names a bench comes from that sign-off bench at the corner named. The others come from scratch simulations of the block alone, at the corner named or else at tt, with the same models and ngspice settings. Those scratch decks are not kept in the project.

Reference core
--------------

Ron spread too wide
   A symmetric gate (nfet_01v8_lvt 1/0.15 beside pfet_01v8_lvt 1/0.35) spread 13:1 over taps and corners, down to 1.18 kohm at tap 1 at ff_cold, because the low-threshold NMOS has over 1 V of drive there. The PMOS now carries the gate (w=1.2 l=0.35) and the NMOS is kept weak (w=0.42 l=1). The spread in ``gates`` is 3.5:1, 3.57 to 12.33 kohm over the five corners.

Tap capacitor below 1.5 pF
   180 um2 of nfet_01v8_lvt (three units of 10 by 6 um) gave 1.35 pF, because the MOS capacitor gives about 7.5 fF/um2 in inversion. Four units of 12 by 5 um (240 um2) give 1.79 pF or more at every corner and tap voltage.

Channel resistance of the tap capacitor
   The kit's models run with acnqsmod=0, so a 5 um and a 20 um long capacitor show the same series resistance. The units are kept short, and a hand estimate of about 60 ohm per tap stands in for the missing term. This is not a failure of the circuit, but the simulated tap impedance is optimistic by about that much.

Resistor heads
   A 150 ohm res_high_po unit 5.73 um wide is only 1.365 um long, and its contact heads are about half of its resistance. The ladder's matching therefore rests on identical heads, and every unit (dummies included) must be drawn the same way.

Comparator
----------

Wrong decisions with 9 mV at the latch input
   The SR latch's set and reset inputs drove the top NMOS of each NAND stack, so the load on the StrongARM outputs depended on the held state. The inputs were moved to the bottom NMOS.

Hysteresis of 2 to 4 mV at the latch input
   A NAND input is loaded more just as that NAND starts to flip, which fed back into the regenerating latch nodes. Two inverters per side now sit between the latch nodes and SETB and RSTB. The cost is about 50 ps at ss_hot.

Tail current 12 to 21% high
   A self-cascode bias left its reference device at 0.22 V drain voltage, at the edge of saturation, so the tails carried 112 to 121 uA. It was replaced by a diode-connected reference with a diode-connected lvt device stacked on it, which the next entry describes.

Stacked diodes in place of a cascode
   With the lvt device stacked as a second diode, the reference drain sat at its own gate voltage whatever the upper device did, so the mirror had no cascode. The stack also put the IBIAS pin at 1.48 V at ss_cold (1.37 V at tt), which leaves a real current source about 0.14 V at 1.62 V. The bench's source and its 1 Mohm do not show this.

   The usual low-voltage cascode, with the reference gate taken from the cascode drain, does not fit here. Its cascode has only VBN less the reference drain voltage across it, and with the reference drain at the tails' mid-range voltage that is 0.04 V at ff_hot (VBN 0.66 V, tail drain 0.62 V with the input at 1.2 V).

   The bias now takes the reference gate from a res_high_po level shift below the cascode gate. IBIAS enters the drain and gate of the cascode (xm2), which is one input-pair device at the pair's current density, so it drops the same gate-source voltage as the pair. xr1 carries part of IBIAS from the pin down to VBN, where xm3 sinks it. The reference drain then sits at VBN plus the resistor drop less the pair's gate-source voltage, which is the tail drain with the input near 1.2 V. In a scratch operating point it is within 0.04 V of the tail drain at tt, ss_cold and ss_hot, and 0.09 V and 0.13 V below it at ff_cold and ff_hot, where the low resistors shorten the shift. The tail current changes by about 1% for 0.1 V of drain voltage, so this is enough.

   The level shift was chosen over a second branch (a follower or a replica stack from VDDA), because it needs no current beyond IBIAS and no bias of its own. Its cost is that IBIAS splits between the reference and xm3, so the reference carries 10 uA and the tail has ten 8/1 units. xm3 is 2.5% narrower than the reference, which centres the error band over the input range. The IBIAS pin sits at VBN plus the resistor drop, 1.17 V at tt and 1.25 V at ss_cold.

   ``bias`` holds the 15 tails of a refcore-loaded row over VIN from 0.9 to 1.5 V. The row bias_tail_error takes each tail against five times the current that actually enters the pin. The bench's 1 Mohm adds 0.37 to 0.90 uA to the pin current, which the mirror passes on, so the absolute tail currents are also listed.

   ===========  ==============  ================  ===================
   Corner       tail error (%)  IBIAS below VDDA  tail current (uA)
   ===========  ==============  ================  ===================
   tt           3.14            0.63 V            100.9 to 106.4
   ss_cold      3.42            0.37 V            98.7 to 105.3
   ss_hot       3.55            0.40 V            100.8 to 105.7
   ff_cold      3.25            0.85 V            100.9 to 107.0
   ff_hot       3.05            0.90 V            103.2 to 107.7
   ===========  ==============  ================  ===================

   The figures are from ``signoff sim signoff/littap.toml bias --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`` on the schematic. Because the higher tail current lowered the output common mode at ss_hot to 1.19 V in ``preamp``, the load resistors were shortened from 13.4 to 13.0 um (6.6 kohm), which gives 1.203 V.

Tail out of saturation at ss_cold
   4/1 tail units left no margin at 1.62 V and -40 C with the input at 0.9 V. The unit was widened to 8/1 (0.100 V margin from the kit's Vdsat in a scratch operating point).

Two readings of the tail margin
   ``preamp`` estimated the margin from a threshold replica (the tail drain less VBN plus the gate voltage of a lightly biased 8/1 unit) and gave 0.059 V at ss_cold, while the kit's vdsat gave about 0.10 V for the same circuit. The replica is gone. tail_margin_v is now the tail's drain-source voltage less the model's vdsat for the tail device, with the input and the reference at 0.9 V, and the row preamp_tail_margin holds it at 0.1 V or more. The ten-unit tail at 10 uA a unit gives the margins below (``signoff sim signoff/littap.toml preamp --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``, schematic).

   ===========  ===========
   Corner       margin (V)
   ===========  ===========
   tt           0.170
   ss_cold      0.123
   ss_hot       0.149
   ff_cold      0.193
   ff_hot       0.225
   ===========  ===========

Output common mode binds at the upper input
   ``preamp`` takes the output common mode with the input and the reference both at 0.9 V and both at 1.5 V, and prints the lower of the two as output_cm_v. The upper end binds at every corner. The pair's common source follows the input, so the tail's drain-source voltage rises by about 0.6 V over the range, and through the tail's output resistance its current rises by about 5%. The loads then drop more, and the outputs sit about 20 mV lower at 1.5 V than at 0.9 V. The figures below are from a scratch copy of ``tb/preamp.spice`` that also printed both ends and the tail current (``signoff sim signoff/littap.toml preamp`` at each corner, schematic). In each run output_cm_v was the 1.5 V figure.

   ===========  ==============  ==============  ================  ================
   Corner       cm at 0.9 V     cm at 1.5 V     tail at 0.9 V     tail at 1.5 V
   ===========  ==============  ==============  ================  ================
   tt           1.4647 V        1.4457 V        100.9 uA          106.6 uA
   ss_cold      1.2620 V        1.2374 V        98.8 uA           105.6 uA
   ss_hot       1.2228 V        1.2030 V        100.9 uA          105.9 uA
   ff_cold      1.6976 V        1.6794 V        100.6 uA          107.1 uA
   ff_hot       1.6660 V        1.6513 V        102.9 uA          107.8 uA
   ===========  ==============  ==============  ================  ================

Preamp gain below 6
   The gain is gm/Id times the load drop times ro/(R + ro), where the drop is the load resistance times half the tail current. The drop is capped by the output common-mode floor of 1.2 V, which binds at ss_hot (1.62 V, high resistors). With a fixed tail current the drop at ff_hot is smaller by the resistor spread, because the kit gives res_high_po a sheet resistance of 277 ohm at the low corner against 370 ohm at the high one. For the first pair (20/0.2), a scratch operating point at ff_hot gave gm/Id of 16.4 and ro of 33 kohm against 6.3 kohm, which with a 0.32 V drop gives about 4.4, as ``preamp`` did.

   The pair was then widened and lengthened to 28/0.3 (8.4 um2), deeper in weak inversion and with a higher ro, and the bias cascode follows it at 5.6/0.3. The cost is the signal feedthrough into the tap, which grows with the pair. At 123.05 MHz a scratch AC run gave 29.5 uA/V into the reference input against 16.9 uA/V for the first pair, 1.74 times as much. With the 28/0.3 pair, ``signoff sim signoff/littap.toml sine --corner tt -j 1`` gave a tap-8 error of 3.68 mV and a ladder ripple of 0.78 mV, against 2.06 mV and 0.51 mV for the first pair in the same bench.

   With a fixed IBIAS the gain at ff_hot is bounded near 5.4, whatever the loads. The figures for the bound come from a scratch copy of ``tb/preamp.spice`` that also printed the tail current, the drop and the pair's gm/Id and ro at each operating point (``signoff sim signoff/littap.toml preamp`` at each corner, schematic, 28/0.3 pair).

   - At ss_hot the floor holds the drop at the 1.5 V input to 1.62 - 1.2 = 0.420 V. The tail carries 105.9 uA there and 103.8 uA at the 1.2 V input where the gain is taken, so the drop at 1.2 V is at most 0.420 x 103.8 / 105.9 = 0.412 V.
   - With its heads, a 13.0 um load is 6.10 kohm at ff_hot and 7.88 kohm at ss_hot, a ratio of 0.774 (0.75 for the sheet alone).
   - The row bias_tail_error holds each tail within 5% of five times IBIAS, so with a fixed IBIAS the tail at ff_hot can be up to 1.05 / 0.95 = 1.105 times the tail at ss_hot.
   - At ff_hot the pair has gm/Id of 16.4 and ro of 77.7 kohm against 6.10 kohm, so gm/Id times ro/(R + ro) is 16.4 x 0.927 = 15.2.

   The drop at ff_hot is then at most 0.412 x 0.774 x 1.105 = 0.352 V, and the gain at most 15.2 x 0.352 = 5.36. With the tails as they are (105.7 uA at ff_hot, 1.018 times the ss_hot tail) the same product is about 4.94, which attempt 3 below nearly reaches. At the ss_hot_rclow crossing (load ratio 0.750, factor 15.05) the bound is 5.1. The bound rests on four things: the floor at 1.62 V, a fixed IBIAS, the kit's resistor spread between its high and low corners, and the pair's gm/Id at 125 C. Reaching 6 at ff_hot with a drop of 0.352 V needs gm/Id near 18.4 at 125 C against the pair's 16.4, close to the weak-inversion limit of about 22, and the 32/0.3 pair of attempt 2 moved the gain by only 1.6%.

   Three attempts were run at the five corners and the four crossings with ``signoff sim signoff/littap.toml preamp --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`` and ``signoff sim sweeps/crossings.toml preamp --corner ff_hot_1v62,ss_cold_1v98,ff_cold_rchigh,ss_hot_rclow --samples 0`` on the schematic, attempts 2 and 3 in a scratch copy of the project. Their records are ``signoff/out_of_reach/preamp_gain_1.txt`` to ``_3.txt``, which the row preamp_gain names.

   - Attempt 1 (kept) is the 28/0.3 pair with 13.0 um loads.
   - Attempt 2 is a 32/0.3 pair with the bias cascode at 6.4/0.3, at the same current density.
   - Attempt 3 is the 28/0.3 pair with the loads lengthened to 13.1 um, the longest in 0.05 um steps that keeps the floor at ss_hot (13.2 um gives 1.197 V).

   ================  ===========  ===========  ===========
   Gain              attempt 1    attempt 2    attempt 3
   ================  ===========  ===========  ===========
   tt                6.26         6.38         6.30
   ss_cold           7.51         7.66         7.56
   ss_hot            5.97         6.08         6.01
   ff_cold           6.17         6.29         6.21
   ff_hot            4.90         4.97         4.93
   ff_hot_1v62       4.79         4.87         4.82
   ss_cold_1v98      7.69         7.85         7.74
   ff_cold_rchigh    7.89         8.04         7.94
   ss_hot_rclow      4.66         4.75         4.69
   ================  ===========  ===========  ===========

   ==========================  ===========  ===========  ===========
   Least over all nine runs    attempt 1    attempt 2    attempt 3
   ==========================  ===========  ===========  ===========
   bandwidth (GHz, ss_hot)     1.134        1.038        1.126
   output cm (V, ss_hot)       1.203        1.203        1.2001
   tail margin (V, ss_cold)    0.150        0.155        0.150
   ==========================  ===========  ===========  ===========

   Attempts 2 and 3 close ss_hot but not ff_hot. On the 28/0.3 pair, loads of 13.2 to 16 um break the floor at ss_hot long before ff_hot reaches 6 (16 um gives 5.84 at ff_hot with 1.114 V at ss_hot). The row preamp_gain stays unmet, with 4.66 at ss_hot_rclow as the worst figure over the corners and crossings and 4.90 at ff_hot over the five corners. A load with a narrower process spread does not close it either. The kit's n-diffusion resistor spreads by 10% against 14% (a ratio of 0.82 against 0.77), which would add about 6%, with a junction on each output.

IBIAS that tracks the load resistors
   The bound above loses its resistor ratio when IBIAS scales as 1/R of res_high_po, as a reference voltage across a res_high_po resistor would make it. In a scratch copy of ``tb/preamp.spice`` the fixed 20 uA source was replaced by an ideal voltage across seven res_high_po_0p69 units in series, each as long as a load, and a current-controlled current source in the bench copied that current into the IBIAS pin. The voltage was set for 20.0 uA at tt (0.931 V with 13.0 um units, 1.089 V with 15.4 um), so IBIAS follows the kit's process spread and temperature coefficient of res_high_po. The drop is then nearly the same at every corner, and the floor at the 1.62 V corners sets it. With the 13.0 um loads the gain was 5.31 at ss_hot and 5.21 at ff_hot. With loads and reference units of 15.4 um, in a scratch copy of ``cells/preamp.spice``, the floor binds at ss_hot and the gain is 6 or more at every corner (``signoff sim signoff/littap.toml preamp --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`` and the crossings as above, schematic).

   ================  ==========  ======  ================  ==============  ================
   Corner            IBIAS (uA)  gain    bandwidth (GHz)   output cm (V)   tail margin (V)
   ================  ==========  ======  ================  ==============  ================
   tt                20.00       7.20    1.226             1.386           0.189
   ss_cold           18.35       8.12    1.087             1.206           0.155
   ss_hot            16.87       6.10    0.965             1.202           0.193
   ff_cold           23.70       7.96    1.551             1.570           0.189
   ff_hot            21.80       6.01    1.378             1.564           0.222
   ff_hot_1v62       21.80       5.84    1.348             1.211           0.219
   ss_cold_1v98      18.35       8.34    1.119             1.559           0.158
   ff_cold_rchigh    17.78       8.37    1.155             1.564           0.209
   ss_hot_rclow      22.50       5.83    1.298             1.207           0.165
   ================  ==========  ======  ================  ==============  ================

   Once the drop is fixed, the pair's gm/Id at 125 C limits the gain, so the two hot crossings at 1.62 V stay at 5.83 and 5.84. The tails carry five times 16.9 to 23.7 uA. The sign-off benches keep the fixed 20 uA that the specification gives for IBIAS, and the datasheet states the tracking current as a user's option.

Output common mode at the hot crossings with high resistors
   At 1.62 V and 125 C with high resistors and capacitors, ``preamp`` on the extracted slice gave an output common mode of 1.1919 V with ff devices and 1.1990 V with tt devices, against 1.2060 V at ss_hot. The loads were sized at ss_hot as the corner with the highest load resistance. The kit, however, ties the width of res_high_po to the transistor corner through the poly's critical dimension (sw_polycd, 5.5 nm narrower at ff and 5.5 nm wider at ss), so a 0.69 um load unit has about 3% more resistance at ff than at ss. A scratch copy of ``tb/preamp.spice`` that also printed the tail current and the bias nodes at both ends of the input range (``signoff sim`` on it at each corner, extracted slice) gave 8.18 kohm a load at ff_hot_1v62_rchigh, 8.00 kohm at tt_hot_1v62_rchigh and 7.82 kohm at ss_hot. The tail is not the cause. With the input at 1.5 V it carried 104.6 uA at ff_hot_1v62_rchigh, less than the 105.9 uA at ss_hot. At that crossing the common mode falls steadily with temperature (1.2044 V at 75 C and 1.1984 V at 100 C with ``--at temp``), so 125 C binds.

   By these figures, a tail of exactly five times the pin current would still leave only 1.2027 V there. The tail must therefore sit near the bottom of the 5% band at that crossing, about 1.9% below where it was, while the band (-2.50 to +1.73% in ``bias``) leaves 2.5% to the limit. The ratio and the reference drain voltage move every corner nearly alike. In scratch copies of ``cells/bias.spice`` run with the commands below, with xm3 at 8.2 um the common mode reached 1.2028 V, but the tail error at ff_cold_rchigh rose to 6.86% and the gain at ss_hot_rclow fell to 4.55. With xr1 at 56 um it reached only 1.1952 V, with 0.288 V of IBIAS headroom at ss_cold. An xm3 of another length (0.5 to 4 um, its width reset for the same band at tt) shifts the corners against each other, and the best of them (0.7 um) met every row by under 0.1% of tail error and 0.3 mV of common mode.

   A fourth attempt met both rows at every corner and crossing and was not taken. xm4, an lvt device of 460/0.15 um in 40 fingers with its gate and source on VSSA and its drain on VBN, was held off so that its leakage carried part of IBIAS past the mirror: 0.43 uA at ff and 125 C, 0.11 uA at tt, 0.04 uA at ss and under 0.1 nA at -40 C, which lowered the tails by about 2.2% at the hot fast corners and not at all when cold. It left ff_hot_1v62_rchigh 1.3 mV of common mode and 0.40% of tail error to spare, but a leakage 20% away from the model's misses one of the two rows (scratch widths of 368 and 552 um gave 1.1994 V and 5.02%), so the bias would rest on the off-state leakage of one large device. It also lowered the worst gain of the five CI corners from 4.932 to 4.847 at ff_hot. ``preamp`` at the two new crossings with ``--at temp=75,90,100,110,125`` gave 1.2060 to 1.2013 V (ff) and 1.2117 to 1.2013 V (tt) with it, least at 125 C.

   The figures below are from ``signoff sim signoff/littap.toml preamp bias --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2`` and ``signoff sim sweeps/crossings.toml preamp bias --corner ff_hot_1v62,ss_cold_1v98,ff_cold_rchigh,ss_hot_rclow,ff_hot_1v62_rchigh,tt_hot_1v62_rchigh --samples 0 -j 2``, on the bias as it is and on the scratch copy with xm4, both with the slice layout before its latch straps were moved. ``preamp`` runs the extracted slice and ``bias`` the schematic bias with the extracted reference core. The bandwidth and the tail margin moved by under 0.002 GHz and 0.003 V with xm4.

   ====================  =================  =================  ================  ================
   Corner                output cm (V)      gain               tail error (%)    IBIAS below
                                                                                 VDDA (V)
   ====================  =================  =================  ================  ================
   tt                    1.4442, 1.4443     6.285, 6.285       2.97, 2.96        0.629, 0.629
   ss_cold               1.2391, 1.2391     7.493, 7.493       3.27, 3.27        0.369, 0.369
   ss_hot                1.2060, 1.2068     5.940, 5.932       3.09, 2.91        0.404, 0.403
   ff_cold               1.6742, 1.6742     6.258, 6.258       3.59, 3.59        0.854, 0.854
   ff_hot                1.6483, 1.6554     4.932, 4.847       2.81, 3.81        0.897, 0.889
   ff_hot_1v62           1.2938, 1.3009     4.823, 4.741       2.77, 3.85        0.546, 0.538
   ss_cold_1v98          1.5926, 1.5926     7.672, 7.672       3.29, 3.29        0.719, 0.719
   ff_cold_rchigh        1.5790, 1.5790     7.981, 7.981       4.42, 4.42        0.716, 0.716
   ss_hot_rclow          1.3048, 1.3053     4.645, 4.639       4.00, 3.82        0.542, 0.541
   ff_hot_1v62_rchigh    1.1919, 1.2013     6.135, 6.035       2.51, 4.60        0.399, 0.388
   tt_hot_1v62_rchigh    1.1990, 1.2013     6.040, 6.016       2.37, 2.52        0.402, 0.400
   ====================  =================  =================  ================  ================

   Each cell gives the figure without and with xm4. The mends in the bias either rest on leakage or leave under 0.3 mV and 0.1% to the two rows, and loads about 2% shorter would, by the figures above, add about 8 mV at the crossing for about 2% of gain at every corner, where the gain row is already out of reach (not run). The bias is therefore unchanged, and the row preamp_output_cm stands in ``signoff/pending`` for the two crossings with its worst figure from ``make crossings`` (Crossings record). At the CI corners it holds.

Offset close to the limit at ff_hot
   ``offset`` over 30 fixed-seed samples (``signoff sim signoff/littap.toml offset --corner CORNER --samples 30``, schematic) gives the sigma below with the 28/0.3 pair. The rows offset_sigma_ss_hot and offset_sigma_ff_hot hold the two hot corners, where the preamp gain is lowest.

   =======  ============  ====================
   Corner   sigma (mV)    first pair (20/0.2)
   =======  ============  ====================
   tt       4.54          4.46
   ss_hot   4.28          4.38
   ff_hot   5.93          5.38
   =======  ============  ====================

   The latch term dominates. The preamp alone gives 2.5 mV at tt over 60 seeds in a scratch DC run, so the rest, about 3.7 mV at tt and 5.2 mV at ff_hot, comes from the StrongARM through the preamp gain. That puts the latch near 23 mV at its own input, well above the 15 mV of its budget, and it is why a larger pair moves the total so little. With that latch the aim of 4.2 mV at tt was not reached. The next entry resizes the latch.

   A 30-sample sigma is uncertain by about 13%, and the draws follow the order of the devices in the netlist. Two unconnected devices added to the bias moved the tt figure of the first pair from 4.46 to 4.99 mV, which is why the first pair reads lower than the new one at ff_hot. Over 100 samples the 28/0.3 pair gives 4.46 mV at tt and 5.89 mV at ff_hot, against 4.95 mV and 6.07 mV for the first pair, so the ff_hot row is met with these seeds by a margin of about 0.1 mV and a true sigma near 5.9 mV. With an IBIAS scaled by the sheet resistance alone (17.57 uA at the ss corners and 23.47 uA at the ff corners) and 14.8 um loads, ff_hot gave 4.78 mV over the same 30 samples.

Latch offset near 20 mV
   The StrongARM had a 1.5/0.3 input pair and 1/0.15 cross-coupled devices. A scratch deck of the latch alone, with each input fed through 6.6 kohm and 12 fF (the preamp's load resistor and an estimate of its drain capacitance) and the threshold searched to 0.03 mV, gave a sigma of 19.1 mV at its own input over 60 seeds at tt (common mode 1.45 V). Widening one group at a time over 30 seeds showed where it comes from. The input pair at 6/0.3 gave 10.4 mV and the cross-coupled NMOS at 2/0.3 gave 13.2 mV, while the cross-coupled PMOS at 2/0.3 gave 21.5 mV, no better than the original.

   The first resize (input pair 6/0.3, cross-coupled NMOS 2/0.15) gave 7.0 mV but cut the preamp bandwidth at ss_hot from 1.23 to 0.98 GHz in ``preamp``. That bench holds the latch in reset, where the input pair is nearly off, so the preamp sees mostly its overlap and fringe capacitance, which grows with the width rather than the area. A 6/0.15 pair (0.9 um2) gave 1.05 GHz where a 3/0.3 pair of the same area gave 1.13 GHz. Long narrow pairs load the preamp least but are slow, and 2/0.5 took 496 ps to decide at ss_hot.

   The latch now has a 3/0.3 input pair and 3/0.15 cross-coupled NMOS devices, and the PMOS pair and the tail are unchanged. The decision time is taken from the same scratch deck with nominal devices at ss_hot and a 1 mV input at the latch, after a cycle that decided the other way, from CLK crossing half the supply to SETB or RSTB crossing it. The SR latch output Q then settles 571 ps after the rising edge at worst, which is 1.44 ns before the falling edge that captures THERM.

   ===============================  =========  =========  ===========  ==================
   Latch (input, NMOS pair)         sigma tt   decision   bandwidth    note
   ===============================  =========  =========  ===========  ==================
   1.5/0.3, 1/0.15 (first)          19.1 mV    429 ps     1.23 GHz     60 seeds
   6/0.3, 2/0.15                    7.0 mV     383 ps     0.98 GHz     60 seeds
   4/0.3, 2/0.15                    8.6 mV     385 ps     1.08 GHz
   3/0.3, 2/0.15                    9.9 mV     392 ps     1.13 GHz
   2/0.5, 2/0.15                    9.8 mV     496 ps     1.16 GHz
   3/0.3, 3/0.15 (kept)             8.6 mV     415 ps     1.13 GHz     60 seeds
   3/0.3, 4/0.15                    8.5 mV     438 ps     1.13 GHz
   ===============================  =========  =========  ===========  ==================

   Sigma is at the latch input from the scratch deck at tt over 30 seeds unless marked. Decision time is from the same deck at ss_hot. Bandwidth is ``signoff sim signoff/littap.toml preamp --corner ss_hot`` on the schematic. The kept latch gives 8.2 mV at ss_hot (common mode 1.2 V) and 10.1 mV at ff_hot (1.65 V) over 30 seeds.

   With the kept latch, ``signoff sim signoff/littap.toml offset --corner CORNER --samples 30`` (schematic, the same 30 seeds) gives the comparator sigma below. The device order is unchanged, so each sample keeps its draw.

   =======  =============  ============
   Corner   before (mV)    after (mV)
   =======  =============  ============
   tt       4.54           3.43
   ss_hot   4.28           3.45
   ff_hot   5.93           3.83
   =======  =============  ============

   Over 100 samples the comparator gives 3.32 mV at tt and 3.73 mV at ff_hot, against 4.46 mV and 5.89 mV with the first latch. The latch-alone sigma over the preamp gain is now about 1.4 mV at tt and 2.1 mV at ff_hot, so the preamp pair sets most of the offset.

   The latch's input capacitance lowers the preamp bandwidth by 7 to 9%, and gain, output common mode and tail margin do not change (``signoff sim signoff/littap.toml preamp --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``, schematic).

   =======  =====  ==================  =================  ==============  ================
   Corner   gain   bandwidth (GHz)     bandwidth (GHz)    output cm (V)   tail margin (V)
                   first latch         kept latch
   =======  =====  ==================  =================  ==============  ================
   tt       6.26   1.557               1.435              1.446           0.189
   ss_cold  7.51   1.371               1.270              1.237           0.150
   ss_hot   5.97   1.226               1.134              1.203           0.178
   ff_cold  6.17   1.973               1.804              1.679           0.202
   ff_hot   4.90   1.788               1.624              1.651           0.231
   =======  =====  ==================  =================  ==============  ================

   ``signoff sim signoff/littap.toml convert --corner tt,ss_hot`` gives no code error at either corner with the kept latch. Under the full-scale sine (``signoff sim signoff/littap.toml sine --corner tt -j 1``, extracted reference core with schematic comparators) the larger latch costs 0.16 mW and leaves the tap error where it was. ``sine`` was run at tt alone.

   ============  ===============  ===============  ==========
   Latch         tap error (mV)   ladder ripple    power (mW)
                                  (mV)
   ============  ===============  ===============  ==========
   first         3.64             0.79             5.54
   kept          3.61             0.81             5.70
   ============  ===============  ===============  ==========

Preamp pair kept at 28/0.3
   The offset margin would allow a smaller preamp pair, which would lower the tap feedthrough. Every pair of 4 to 7 um2 tried lowered the gain at ff_hot, which is already below the preamp_gain row, so the 28/0.3 pair was kept. The smaller pairs lose gm/Id or output resistance or both. The gains below are from ``signoff sim signoff/littap.toml preamp --corner ss_hot,ff_hot`` on the schematic.

   =========  ======  ========  ========
   Pair       um2     ss_hot    ff_hot
   =========  ======  ========  ========
   28/0.3     8.4     5.97      4.90
   28/0.25    7.0     5.97      4.69
   24/0.3     7.2     5.84      4.79
   20/0.3     6.0     5.67      4.65
   18/0.3     5.4     5.54      4.56
   16/0.3     4.8     5.40      4.45
   20/0.25    5.0     5.69      4.54
   26/0.2     5.2     5.68      4.52
   32/0.2     6.4     5.77      4.58
   30/0.18    5.4     5.53      4.32
   36/0.15    5.4     5.03      3.53
   14/0.35    4.9     5.10      4.21
   12/0.4     4.8     4.73      3.91
   =========  ======  ========  ========

Encoder
-------

Output stuck near 0.16 V
   ``write_cdl`` sorts the ports of the encoder by name, so a connection by position put THERM bits on DOUT pins. ``scripts/cdl.tcl`` now checks the port set and writes the header in a fixed order.

Power-domain cells in the netlist
   abc mapped a buffer to ``sky130_fd_sc_hd__lpflow_isobufsrc_1``, which belongs to designs with several power domains. lpflow and probe cells are excluded, as in the stock flow's platform.

No supply ports
   ``write_cdl`` wrote no supply ports until VDDD and VSS were created as special nets with ports before the power pins were connected.

Logic bench
   The self-checking bench (``tb/encoder_tb.sv``, Verilator) drives THERM 1 ns after each rising edge and compares DOUT on every falling edge with a reference pipeline of its own, two rising-edge ranks as in the RTL. Its reference takes the vote of each comparator with ``$countones`` over the three around it, rather than the RTL's gate expression, and finds the code by halving an interval in a loop, where the RTL indexes the votes by the upper code bits. It runs every thermometer code with each single bubble and sparkle, a reset asserted between edges in mid-run, and 200,000 seeded cycles of random words and single-error thermometer codes. A single error next to the top of the thermometer may move the code by one, and further away it must vanish, which the bench checks of its reference too. In ``make logic`` on the whole-cycle encoder it made 200,236 checks with no failure. A second top (``tb/model_ramp_tb.sv``) runs a slow ramp of 16 samples per code through the real-number model with ideal parameters (``tests/cases/model_ideal.txt``), half a ramp step off every transition, and checks each code on the falling edge after the second rising edge after its sample against an ideal quantiser; moving one tap by 12.5 mV in a scratch copy of the parameters gave five failures, one for each 2.5 mV step it covers. Verilator's ``-Wall`` flags ordinary testbench style (initialised counters, blocking assignments in clocked checks), so the bench compiles with the default warnings.

Unknown outputs after reset
   The Icarus reset test starts with every register unknown, drives random THERM words, asserts RST_N between edges in mid-run and checks DOUT (and, in the RTL, both register ranks) for unknown bits on every clock edge and output change from then on. It runs on the RTL and on the kit-cell netlist with the kit's functional cell models. With the check armed from time zero it reports the unknown DOUT before the first falling edges, which shows that it sees them. The whole logic bench took 12 s of CPU time.

Encoder flow
------------

``flow/run.tcl`` takes ``rtl/encoder.sv`` through the stock OpenROAD-flow-scripts flow on sky130hd, with ``flow/config.mk``, ``flow/constraint.sdc`` and the hook ``flow/post_cts.tcl``. It works in the folder it is given, or in ``$SIGNOFF_DIR`` as the command bench ``flow``, and ``make flow`` runs it into build/flow. After routing it opens the final database in OpenROAD with the parasitics that the flow extracted (the platform's one RCX rule set, used at both corners), reads the project's SDC again and takes the worst setup and hold slack over both corners, each with the clock's high phase at 40% and at 60% of the period, and the worst recovery and removal slack of RST_N at the 19 registers. The route violations are the detailed router's count, which must agree with the router's metric, and the antenna violations are the count from ``check_antennas``.

The slow corner is ``ss_n40C_1v60`` and the fast corner ``ff_n40C_1v95``, each with the 5% derate on cell and net delays. The cold slow Liberty is the slower of the two at 1.60 V for this logic. The worst path of the Yosys netlist in build/encoder takes 8.0 ns after its clock edge there, against 6.9 ns in ``ss_100C_1v60``, and the transistor models agree (see the last entry). The registers hang on the CLK pin without a clock tree. CTS builds one for the 19 registers (three clkbuf_16 and a dummy load), and ``post_cts.tcl`` takes it out again, connects every register's clock pin to CLK and then repairs the timing (Clock tree ahead of the capture rank, below). The synthesised netlist has no conb_1, so no placement padding is needed for it.

The port budgets are taken against the encoder's CLK pin, which is CLKD in the converter, and the registers see it through the wire alone. The clock-driver figures come from scratch runs of ``convert`` at ss_hot, ss_cold and ff_cold that also saved CLK, CLKD, CLKC and THERM, and THERM's earliest change from ``convert`` itself (therm_hold_ns).

=======  ===========================================  =========================================================
Port     Budget                                       Basis
=======  ===========================================  =========================================================
THERM    valid at most 1.2 ns after the rising edge   the architecture's budget, over 0.61 ns for a 1 mV decision
THERM    changes at least 0.15 ns after the edge      0.40 ns, the earliest THERM change after CLKD in convert at ff_cold
THERM    edge up to 0.5 ns                            0.12 ns from the SR latch, plus about 200 um of route
RST_N    released 0 to 1.0 ns after a falling edge    clear of the rising edge on which both ranks capture
DOUT     0.85 ns before the next rising edge          dfxtp_1 setup of 0.46 ns plus the clock driver's 0.39 ns
DOUT     load 1.8 fF                                  one dfxtp_1 D pin
CLK      edge 0.08 to 0.13 ns                         CLKD at ff_cold and ss_cold
=======  ===========================================  =========================================================

``make flow`` on the whole-cycle encoder gives the figures below (routed with parasitics, 5% derate, stock mapping, the worst over both corners and both duty limits). It took about 60 s of CPU time.

==============================  ==========================  ========
Figure                          Value                       Limit
==============================  ==========================  ========
setup_slack_ns                  0.454 (slow corner)         0
hold_slack_ns                   0.165 (fast corner)         0
recovery_slack_ns               0.697 (fast corner, 60%)    0
removal_slack_ns                0.849 (slow corner, 40%)    0
dout_setup_slow_ns              2.309
dout_hold_slow_ns               0.643
dout_setup_fast_ns              2.883
dout_hold_fast_ns               0.205
route_violations                0                           0
antenna_violations              0                           0
cells, with fill and taps       65
cell area                       778 um2
die                             53.7 by 53.7 um
==============================  ==========================  ========

The worst setup path at the slow corner is captured[7] through the search to DOUT[1] (0.45 ns), which is register to register and so the same at either duty limit. The worst hold path is THERM to the capture rank at the fast corner (0.17 ns), which rests on THERM's 0.15 ns budget. The entries below record how the flow got there, first on the ones-count encoder with its falling-edge ranks.

DOUT margin at the user's register
   The datasheet first promised about half a cycle of setup margin on DOUT, while the flow gave 0.108 ns at the slow corner. The flow now prints the DOUT slacks at each Liberty corner (the dout figures above). The output budget of 0.85 ns already holds the register's setup time and the clock driver's lead, so each slack is the margin left to the user. In the flow's worst path DOUT[2] arrives 1.57 ns after the falling edge at the CLK pin. In transistors, ``signoff sim signoff/littap.toml convert --corner ss_cold`` printed dout_setup_ns = 1.116 and dout_hold_ns = 2.804 at the DOUT flip-flops of ``tb/loads.spice`` on schematic comparators, so DOUT changes about 0.88 ns after the falling edge there. The CI run on the extracted slices gave 1.095 and 2.803 ns. The slow Liberty takes about 1.8 times as long for this clock-to-output path, as it does 2.3 times for the logic in the last entry of this section.

Ones count through a chain of full adders
   The stock flow maps additions to the kit's full adders, and the ones count became a chain of fa_2 cells of about 1 ns each at the slow corner. Setup slack was -6.01 ns. ``ADDER_MAP_FILE`` is now empty, so abc maps the count as gates. ``SWAP_ARITH_OPERATORS`` then sends the logic through abc9, which maps it faster. The flow stops in synth_odb unless ``OPENROAD_HIERARCHICAL`` is set with it.

Ones count over the cycle by 2.4 ns
   The vote and the ones count of 15 bits must settle in one 4 ns cycle between the two falling-edge ranks. In the kept run the worst path, from captured[9] to DOUT[2], has 1.06 ns of clock-to-output in dfrtn_1, twelve cells of logic taking 4.89 ns, and 0.45 ns of setup. The half cycles on either side have nothing to lend, since THERM and DOUT miss too. A lower delay target for abc (``ABC_CLOCK_PERIOD_IN_PS``) changed nothing, because the flow's abc scripts carry no delay target. The attempts are below, each a whole run of ``flow/run.tcl`` with the constraints above.

   =======  =====================================  ================  =======
   Attempt  Mapping                                Setup slack (ns)  Cells
   =======  =====================================  ================  =======
   1        stock, with the kit's full adders      -6.014            97
   2        no adders, abc                         -3.001            243
   3        no adders, abc9 (kept)                 -2.435            245
   =======  =====================================  ================  =======

   With ``ss_100C_1v60`` as the slow corner that flow gave -1.54 ns. Closing the row needed a change to ``rtl/encoder.sv`` (next entries) rather than the mapping.

THERM and DOUT budgets short by under 0.1 ns
   At the slow corner THERM reached its register with -0.088 ns, because its port buffer took 0.4 ns with the 0.5 ns edge and dfrtn_1 needs 0.45 ns of setup. DOUT left with -0.047 ns. Both misses came with the cold slow corner, and in ``ss_100C_1v60`` they were -0.007 and +0.049 ns (with a DOUT budget of 0.75 ns for the setup there).

Encoder as a binary search of the voted code
   The ones count was replaced in ``rtl/encoder.sv`` by a binary search of the voted thermometer: DOUT[3] is vote 8, DOUT[2] is vote 12 or vote 4 as DOUT[3] selects, and so on down to DOUT[0]. It reads one vote per output bit through at most three multiplexer levels and keeps the latency of one and a half cycles. It gives the ones count's code wherever the vote leaves a clean thermometer, which a single bubble or sparkle always does, and differs only where two or more errors survive the vote. With the stock mapping (the adder settings above removed) the setup slack went from -2.435 ns to -0.083 ns, with THERM's port buffer left as the worst path. With ``DONT_BUFFER_PORTS`` set, each THERM and DOUT port drives or is driven by its one register pin directly, and the setup slack is 0.108 ns. The logic bench's reference was rewritten as the same search over its own vote, the planted fault was regenerated against the new RTL (2,732 failures with it applied), and the transistor benches run the new kit-cell netlist of 57 cells.

Slow Liberty against the transistors
   A scratch deck of the kit-cell encoder (build/encoder), clocked through the clock driver's cells at 10 ns and stepped through 13 code changes, had the inputs of the DOUT rank settled at most 2.98 ns after CLKD fell at ss_hot, 3.52 ns at ss_cold and 1.94 ns at tt. OpenSTA gives the same netlist's worst path, without wires, 6.9 ns in ``ss_100C_1v60``, 8.0 ns in ``ss_n40C_1v60`` and 3.3 ns in ``tt_025C_1v80``. The steps need not excite the worst path, so the settling times are not bounds. The ratio of Liberty to simulation is 2.3 at both slow corners and 1.7 at tt, so part of the miss lies in the slow Liberty's margin over the models that the benches use. ``convert`` at ss_hot and ss_cold decoded every code with that ones-count netlist.

Half-cycle paths against the clock's duty cycle
   With THERM captured and DOUT launched on the falling edge, the slow Liberty corner's slacks were taken on a 50% clock, 0.17 ns for THERM into the capture rank and 0.108 ns for DOUT at the user's register. Each 1% of duty moves the falling edge by 40 ps, so DOUT failed above a high phase of 52.7% and THERM below about 46%. Both ranks now capture on the rising edge: THERM on the edge after the sampling edge and DOUT on the edge after that, so DOUT changes two cycles after the sampling edge and every path inside the encoder and to the user's register has a whole cycle. The flow takes each figure with the high phase at 40% and at 60% of the period (table above). The logic bench, the reset test, the model's benches and the scripts follow the two-cycle latency. The scripts read DOUT 2.5 periods after the decision and the SystemVerilog benches on the falling edge after rising edge n + 2, because DOUT now changes just after rising edge n + 2. The planted encoder fault still fails the logic bench (2,731 failures in ``make logic`` on a patched copy).

Clock tree ahead of the capture rank
   The flow's clock tree (two levels of clkbuf_16) delayed the capture rank's clock by about 0.1 ns per level at the fast corner, while THERM's hold budget was taken against the registers' mean clock arrival and so did not see the tree. With THERM captured on the rising edge its hold at the fast corner binds. ``flow/post_cts.tcl`` now takes the tree out, and THERM's budget is taken against the CLK pin. On the transistors, ``convert`` prints the earliest THERM change after the capture edge at CLKD (therm_hold_ns), and the project row therm_hold holds it above 0.04 ns at ff_cold and ff_hot, the largest dfrtp_1 hold time of the fast Liberty corners for edges up to 0.5 ns being 0.036 ns. ``signoff sim signoff/littap.toml convert --corner tt`` and ``--corner ff_cold,ff_hot`` (extracted slices and reference core, encoder RTL with its pin loads) gave 0.542, 0.398 and 0.431 ns, with THERM settled 3.28, 3.40 and 3.43 ns ahead of the next capture edge (therm_setup_ns). The schematic comparators of the first circuit had changed THERM 0.18 ns after CLKD at ff_cold, and the extracted slices' wiring makes the latch slower.

Reset release on the capture edge
   With both ranks on the rising edge, RST_N released 0 to 1.0 ns after that edge, as the constraint and the benches had it, falls inside the dfrtp_1 removal time (0.22 ns at the fast Liberty corner in the flow's report). RST_N is now released 0 to 1.0 ns after a falling edge: in the constraint, 0.4 ns after the source's falling edge in ``tb/clock.spice``, ``tb/agreement.spice`` and ``tb/sine300.spice``, 0.5 ns after it in the logic bench and 0.9 ns in the reset test. The flow prints the worst recovery and removal slack of the 19 registers over both corners and both duty limits (0.697 and 0.849 ns).

Duty cycle on the transistors
   Scratch copies of the ``convert_cells`` deck of ``make convert-cells`` (kit-cell encoder and clock driver, extracted slices and reference core) were run at ss_cold and ff_cold with the clock source's high time changed from 1.9 ns to 1.5 ns and 2.3 ns, a high phase of 40% and 60% between the edges' midpoints, and read with ``scripts/convert.tcl margins``. None gave a wrong code. DOUT margins are at the bench's dfxtp_1 load flip-flops on CLK, with no setup or hold time taken off.

   =========  ======  ===========  ===========  ==============  =============
   Corner     Duty    THERM setup  THERM hold   DOUT setup      DOUT hold
   =========  ======  ===========  ===========  ==============  =============
   ss_cold    40%     2.851 ns     0.873 ns     3.187 ns        0.737 ns
   ss_cold    50%     2.850 ns     0.873 ns     3.210 ns        0.726 ns
   ss_cold    60%     2.849 ns     0.872 ns     3.196 ns        0.729 ns
   ff_cold    40%     3.493 ns     0.400 ns     3.670 ns        0.320 ns
   ff_cold    50%     3.479 ns     0.401 ns     3.662 ns        0.317 ns
   ff_cold    60%     3.491 ns     0.401 ns     3.673 ns        0.318 ns
   =========  ======  ===========  ===========  ==============  =============

   The 50% rows are ``make convert-cells`` itself, whose other corners gave THERM 0.423 to 0.799 ns after the capture edge and DOUT setup of 3.210 to 3.652 ns and hold of 0.332 to 0.726 ns. The margins move by at most 0.02 ns with the duty cycle, because every path runs from a rising edge to the next. With the kit-cell encoder, whose 19 clock pins sit on CLKD itself, THERM's earliest change at ff_cold comes 0.401 ns after the capture edge, against 0.398 ns with the RTL's pin loads in ``convert``.

Simulation
----------

Converter benches too slow
   The first ``convert`` run at tt with reltol=1e-4 and the default sparse solver took more than 11 minutes for 292 ns before it was stopped. With the default reltol and KLU, 24 ns of the same deck took 24 s against 59 s, and the whole ``convert`` ran in 4.5 minutes.

Timestep too small at the slow corners
   With KLU and the trapezoidal method, ``sine`` and ``ramp`` at ss_cold stopped at 272 ns, and ``ramp`` at ss_hot at 364 ns, with "Timestep too small" on a rising clock edge, where the clock source puts a breakpoint. A scratch run of the same deck at ss_cold with the gear method (and a 50 ps print step) ran through. The benches now run with ``method=gear`` at their 40 ps print step, and ``sine`` and ``ramp`` complete at all five corners in the full sign-off run.

Accuracy of the default tolerance
   ``sine`` at tt with reltol=1e-4 gave 0.426 mV of ladder ripple and 2.15 mV of tap error, against 0.424 mV and 2.12 mV at the default reltol (both with KLU and the trapezoidal method). The benches with analog figures keep the default tolerance (Codes at a looser tolerance).

Converter benches over the CI time
   The 40 ps print step of every ``tran`` also capped its time step, and every point of ``ramp`` carried the 1,096 transistors of the kit-cell encoder. ``convert`` and ``ramp`` now allow a 2 ns maximum step, and ``ramp`` runs the encoder as its RTL. ``sine`` kept the 40 ps cap at first (see the next entry). Above about 1 ns the clock's breakpoints, 1.9 ns apart at most, bind instead of the maximum step, so 1 ns and 2 ns gave the same points within two. The run time follows the Newton iterations more than the points, because longer steps need more iterations and are rejected more often. CPU times on the shared machine varied by up to half for one deck (``convert`` at 40 ps took 168 s and 244 s), so the iterations are the firmer measure.

   The table gives the runs at tt, all on the schematic. The rows marked scratch are ``signoff sim`` runs of copies of the decks that differ only in the ``tran`` line and, for the kit-cell ``ramp``, in the encoder. The others are ``signoff sim signoff/littap.toml BENCH --corner tt`` on the decks as committed.

   ========================== ============= =========== ================ ===========================================
   Bench and encoder          Maximum step  Time points Iterations, CPU  Figures
   ========================== ============= =========== ================ ===========================================
   convert, kit cells         40 ps         8,538       35,608, 168 s    0 code errors
   convert, kit cells         200 ps        4,928       29,939, 209 s    0 (scratch)
   convert, kit cells         1 ns          4,554       28,756, 182 s    0 (scratch)
   convert, kit cells         2 ns          4,554       161 s            0
   sine, kit cells            40 ps         16,599      470 s            0.510 mV, 2.061 mV, 0 codes, 5.447 mW
   sine, kit cells            200 ps        10,624      365 s            0.490 mV, 2.065 mV, 0 codes, 5.441 mW (scratch)
   sine, kit cells            2 ns          10,247      74,818, 440 s    0.488 mV, 2.053 mV, 0 codes, 5.441 mW (scratch)
   ramp, kit cells            40 ps         33,337      644 s            DNL 0.0623, INL 0.0687 LSB
   ramp, kit cells            200 ps        17,979      494 s            DNL 0.0623, INL 0.0687 LSB (scratch)
   ramp, kit cells            1 ns          15,770      650 s            DNL 0.0623, INL 0.0687 LSB (scratch)
   ramp, RTL                  1 ns          15,667      209 s            DNL 0.0623, INL 0.0687 LSB (scratch)
   ramp, RTL                  2 ns          15,665      173 s            DNL 0.0623, INL 0.0687 LSB
   ========================== ============= =========== ================ ===========================================

   Every ``ramp`` run above decoded the same code at each of its 281 decisions. INL moved by at most 2e-5 LSB, because the decision instants are interpolated on the clock edge and moved by up to 8 ps.

   The first ``convert``, ``sine`` and ``ramp`` rows at 40 ps were run before littap was split into its core and the encoder. The split ``sine`` at tt gave the same 16,599 points and the same four figures. At ss_cold the committed decks ran through. ``convert`` gave 0 code errors (4,491 points, 152 s), ``sine`` 0.434 mV, 2.210 mV, 0 codes and 4.571 mW (16,144 points, 548 s), and ``ramp`` DNL 0.0623 and INL 0.0718 LSB (16,007 points, 150 s).

   With the slices drawn, every converter bench simulates 15 extracted comparators (59 devices and about 150 capacitors each) in place of the schematic ones. ``sine`` and ``bypass`` now allow a 200 ps maximum step to pay for them. ``sine`` at tt then took 8.0 minutes on the extracted slices against 9.6 minutes before at 40 ps, with 0.770 mV of ripple, 3.888 mV of tap error and 25.69 dB (``signoff sim signoff/littap.toml sine --corner tt``, on a machine shared with other runs). As the next entry shows, the longer step reads the ripple peak about 0.02 mV low, against the 5 mV limit.

CI time with the drawn slices
   The clean-clone CI run on the extracted slices took 165 CPU-minutes and 27.1 minutes of wall time on 8 cores, against 145 CPU-minutes and 22.2 minutes before the slices were drawn. ``convert`` at tt took 205 s with the extracted slices against 168 s with the schematic comparators, and 203 s with the extracted slices but without the macro's decoupling, so the cost is the slices' devices and capacitors (59 devices a slice where the schematic has 42, because each finger of the tail and the input pair is a device of its own) and not the decoupling (scratch runs of ``signoff sim signoff/littap.toml convert --corner tt`` in copies of the project). The comparator-area fault's 10 ``sndr`` samples run two at a time after the rows, which takes 6.4 minutes of the wall time. A 200 ps maximum step in the delay search of the model (``model_delays.spice``, against 50 ps) saved 28% of that deck's time, but moved the delays of one sample by up to 7 ps, so it was not taken. A later clean-clone run of the final commit, with nothing else running, gave the same figures in 193 CPU-minutes and 31.7 minutes, and a first one, made while other simulations shared the machine, took 210 CPU-minutes and 36.2 minutes. The CI time stays in ``signoff/pending``.

CI time on a two-core machine
   CI's run is cut off after 120 minutes and may get two cores on a machine about twice as slow as this one, so ``.ci/run`` is held to 120 CPU-minutes here. Three clean-clone runs were made on this machine. The first, with ``sine`` and ``convert`` on the encoder RTL, the ``power`` bench, the model's block simulations on the first clock edge and the shorter ramp, took 145.6 CPU-minutes and 32.9 minutes beside three other simulations. ``ramp`` alone took 42.1 CPU-minutes in it, and the committed deck before the shorter span took 7.1 minutes at tt in a scratch run, against the 4.7 minutes that the previous record gave for it. The second run added the DOUT flip-flops left off the RTL benches, the third decision in ``agreement`` and ``sine300`` on 64 samples, and took 115.3 CPU-minutes and 24.9 minutes, again beside three other simulations. The third, on the final benches with nothing else running, took 110.4 CPU-minutes and 17.8 minutes with the same figures in ``values.csv``. The README gives each bench's share.

   Every converter clock cycle costs 1.5 to 1.9 s of CPU, with about 60 time points, 4.2 Newton iterations a point and about 80% of the time in device evaluation of the 1,147 transistors, 795 of them in the 15 extracted slices (a 60 ns scratch cut of ``convert`` at tt with ngspice's ``rusage``). The method and tolerances stay, since ``method=trap`` took 22% less time but had stopped at the slow corners before, and device bypass moved the figures (Device bypass tried). The budget is met, and the aim of 100 CPU-minutes is not and stays in ``signoff/pending``. Below it, the next levers change the benches' records rather than their cost: fewer measured samples in ``sine`` or ``bypass``, or ``ramp`` at half an LSB beyond the outer transitions.

Ripple read from a 50 ps kick
   The ladder-side ripple of ``sine`` peaks about 0.45 ns after each falling clock edge, in a kick about 50 ps wide, and the script reads the peak from the points that ngspice writes. Any change of the step pattern therefore moves the figure. Over 52 to 100 ns at tt (scratch runs of ``sine`` cut to 100 ns) the peak read 0.510 mV with the 40 ps cap, 0.503 mV with 50 ps, 0.487 mV with 100 and 200 ps, and 0.527 mV with 10 ps. The tap error at the decisions in the same window read 1.509, 1.533, 1.518, 1.520 and 1.540 mV. The 40 ps cap itself thus reads the ripple about 0.02 mV low and the tap error about 0.03 mV low. A 50 ps cap saved nothing (83 s against 81 s for the 100 ns), and from 100 ps up the whole ``sine`` read the ripple 0.020 to 0.022 mV lower, so ``sine`` kept the 40 ps cap until the comparators were drawn. ``option trtol=1`` with a 200 ps cap read 0.529 mV and 1.535 mV, but took 136 s.

XSPICE lowers trtol
   With the d_cosim encoder, ngspice lowered trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"), and ``ramp`` with a 200 ps cap took 33,432 points against 17,979 with the kit-cell encoder. ``set xtrtol=7`` in the deck restores the default, which gave 17,401 points and the same codes (scratch runs at tt).

Encoder RTL without a timescale
   Icarus output reached ngspice only when the module had a timescale. In a scratch deck of the encoder alone, DOUT stayed at 0 without one. ``make cosim`` compiles a one-line timescale file ahead of ``rtl/encoder.sv``, which stays unchanged.

Encoder as RTL in sine and convert
   ``sine`` and ``convert`` run the encoder as its RTL through d_cosim with its pin loads, as ``ramp`` and ``sine300`` do. The kit-cell encoder runs in the ``power`` bench at tt and in ``convert_cells`` at the five corners (``make convert-cells``, outside CI). At tt ``sine`` took 4.0 minutes and read 0.769 mV of ladder ripple, 3.950 mV of tap error, no missing code and 25.62 dB, against 0.77 mV, 3.91 mV, no missing code and 25.69 dB with kit cells in the previous CI run (``signoff sim signoff/littap.toml sine --corner tt``, extracted core and slices, on a machine shared with other runs). ``convert`` at tt took 2.5 minutes with no wrong code, and the gate-tie fault still gave 30 wrong codes in it. The RTL's DOUT edges come from its bridges at a fixed delay, so ``scripts/convert.tcl`` prints DOUT's setup and hold at the load flip-flops only for ``convert_cells`` (argument ``margins``).

   Both versions were then run side by side at tt and ff_cold on the final decks, four runs at once on an otherwise idle machine: ``signoff sim signoff/littap.toml sine --corner tt,ff_cold -j 2`` in one clean clone of the project as committed and in another whose ``tb/sine.spice`` placed the kit-cell encoder and the bench's DOUT flip-flops in place of the pins and the RTL (extracted core and slices).

   ============ ================ ============ ============== ============= ========== ==========
   Corner       Encoder          Ripple       Tap-8 error    Missing codes SNDR       Wall time
   ============ ================ ============ ============== ============= ========== ==========
   tt           RTL              0.770 mV     3.940 mV       0             25.57 dB   5.2 min
   tt           kit cells        0.772 mV     3.909 mV       0             25.69 dB   9.9 min
   ff_cold      RTL              0.865 mV     3.589 mV       0             25.58 dB   5.6 min
   ff_cold      kit cells        0.863 mV     3.539 mV       0             25.68 dB   15.8 min
   ============ ================ ============ ============== ============= ========== ==========

   Ripple differs by 0.002 mV at both corners and the tap error by 0.031 mV at tt and 0.050 mV at ff_cold, within 0.1 mV, and neither version misses a code, so ``sine`` keeps the RTL.

Power on its own bench
   ``power`` (``tb/power.spice``) runs the macro with the kit-cell encoder on a full-scale sine of 15 cycles in 32 samples (117.19 MHz), so that every comparator and encoder flip-flop toggles in the window. ``scripts/power.tcl`` averages the VDDA, VDDD and VREFP power over the 32 decisions after 8 settling ones, as a buffer on the same supply would draw it. At tt it read 6.18 mW in 2.7 minutes (``signoff sim signoff/littap.toml power --corner tt``), against 6.19 mW over the 128 samples of the kit-cell ``sine`` in the previous CI run.

Block simulations on the first clock edge
   The model's offset and delay searches ran 6 ns a step and decided on the second rising clock edge. Each step now decides on the first edge after the operating point, which holds every latch in reset with its input settled, and ends at 2.8 ns, before the clock falls. The delay search takes 8 steps to 4 ps in place of 10 to 1 ps, and places its trials against the clock source's midpoint, so no run is spent finding the clock pin's edge. Each step is still written against the crossing of the comparator's own clock pin, taken from the first run, because the crossing moved by up to 0.3 ps between runs with the input's kick and a crossing taken in every run spoiled the bracket.

   Over two mismatch samples at tt (``signoff sim signoff/littap.toml sndr --corner tt --samples 2``, before and after), the offsets moved by -0.10 to +0.29 mV (+0.14 mV on average), the delays by -3.2 and -2.0 ps on average with a spread of a few picoseconds, and the SNDR from 25.117 and 25.035 dB to 25.086 and 25.043 dB. A sample took about 43 s in place of 100 s. Setting every delay of the first sample to the mean moved its SNDR by +0.03 dB, and adding a uniform +-4 ps to each delay moved it by -0.035 dB, so a 4 ps search is enough for the model's SNDR. The transition levels of ``agreement`` do not depend on the delays. ``agreement`` gave 0.0241 LSB at tt and 0.0423 LSB at ff_hot, as before the change, and the comparator-area fault gave 18.3 and 19.0 dB over its first two samples.

No DOUT flip-flops beside the RTL encoder
   The d_cosim bridges drive DOUT without a source impedance, so the four kit flip-flops on DOUT load nothing in ``sine``, ``convert``, ``ramp`` and ``sine300`` but the bench's CLK buffer, and they were 96 of the 1,147 transistors of each of those decks. They are left out there and kept in the kit-cell benches (``power``, ``convert_cells``, ``package``). In a 60 ns scratch cut of ``sine`` at tt the transient took 29.8 s in place of 32.3 s. The whole ``sine`` at tt then read 0.770 mV of ripple, 3.940 mV of tap error, no missing code and 25.57 dB, against 0.769 mV, 3.950 mV and 25.62 dB with the flip-flops, and ``ramp`` at tt 0.0625 and 0.163 LSB as before (``signoff sim signoff/littap.toml sine ramp --corner tt``).

Sine300 on 64 samples
   ``sine300`` takes 64 measured samples of 31 cycles in place of 128 of 63. The 64 sampling phases are 2 pi / 64 apart, so the full-scale input moves by at most 29.5 mV between neighbouring phases at its steepest, under one LSB, and every inner code is hit at least once on each slope of an ideal converter. At tt, ss_hot and ff_cold every code appeared, each inner code two to six times (``signoff sim signoff/littap.toml sine300 --corner tt,ss_hot,ff_cold``), and a run took about 2.3 minutes in place of 5.

Device bypass tried
   ngspice leaves device bypass off. With ``bypass=1`` a 20 ns cut of ``convert`` spent 4.6 s in device evaluation in place of 7.6 s, but at tt ``agreement`` read 0.041 LSB in place of 0.024 LSB and ``sine`` 3.81 mV of tap error in place of 3.95 mV, because a bypassed device keeps its last evaluation until its voltages move by about the relative tolerance, which is larger than the searches' resolution. The benches keep bypass off. Raising the transient iteration limit (itl4 from 10 to 20 and 40) left the iterations and rejected points of a 60 ns cut of ``sine`` unchanged, so no time point is cut short by the iteration limit.

Ramp span
   ``ramp`` runs from 0.9 V to 1.5 V, one LSB beyond the outer transition levels at each end, in place of 0.88 V to 1.52 V. It keeps 16 samples a code (256 measured samples) and stops at 1,084 ns in place of 1,152 ns. At tt both decks gave a DNL of 0.0625 LSB, and the INL read 0.163 LSB against 0.131 LSB, both at transition 1 (``signoff sim signoff/littap.toml ramp --corner tt`` on each deck, 6.3 and 7.1 minutes). Each transition is read on the ramp's grid of 1/16 LSB, and the new start moved that grid by 0.53 of a sample, so every level moved by about half a sample (1.2 mV).

Codes at a looser tolerance
   ``ramp``, ``convert`` and ``sine300`` read codes alone, and they run at a relative tolerance of 2e-3 in place of ngspice's 1e-3. In a 200 ns cut of the ramp deck of a clean-clone CI run at tt (scratch runs with ngspice's ``rusage``, extracted core and slices), the transient took 2,685 time points and 12,128 iterations in 66 s, against 3,407, 14,850 and 83 s at 1e-3. An absolute current tolerance of 1e-10 in place of 1e-12 changed nothing (81.6 s). The whole benches were then run in a clean clone with the change (``signoff sim signoff/littap.toml ramp convert`` at the five corners with six runs at once and ``sine300`` at tt, ss_hot and ff_cold beside them). The five ramps took 1,981 s of wall time in all against 2,227 s in the clean-clone CI run before the change, the five converts 521 s against 656 s, and the three sine300 runs 374 s against 377 s. ``convert`` had no code error and ``sine300`` no missing code at any corner. DNL stayed at 0.0625 LSB at every corner and INL moved by at most 1.2e-4 LSB (0.16298 against 0.16286 LSB at tt). Of the 15 transition levels at each corner, four moved by one ramp step of 2.34 mV (1/16 LSB), where a decision lay within the simulation's error of its threshold: transition 10 at tt, 6 and 13 at ff_cold and 7 at ff_hot. The rest moved by under 0.01 mV. The benches with analog figures (``sine``, ``bypass``, ``power``, the block benches and the model's block simulations) keep the default tolerance. The clean-clone CI run before the change took 120.9 CPU-minutes with the same figures as the 110.4 of the run before it, with ramp, sine, convert, agreement and sndr 5 to 28% slower each, and the clean-clone run after the change took 104.8 CPU-minutes (README, Run time).

Layout
------

The reference core is drawn by ``layout/refcore.tcl`` from the PDK's Magic device generators. ``make layout`` runs it in Magic in batch and writes ``build/layout/refcore.mag`` and a GDS copy. The core is 412 um wide and 26 um high (10,712 um2), and ``doc/refcore.png`` shows it. Figures in this section are from the extracted layout unless they are marked as schematic.

The ladder is one row of 66 res_high_po_5p73 units at a pitch of 6.21 um, drawn by a single generator call. Every unit, the two end dummies included, therefore has the same heads, contacts and orientation. Each segment is four adjacent units. Odd taps join two segments at the top heads and even taps at the bottom heads. The current changes direction from one segment to the next, and no unit is turned. The taps are 24.84 um apart. The gates and tap capacitors are placed at this pitch, and the comparator row above the core must keep it too. Each dummy is shorted by a metal1 strip to its own end of the ladder.

Above each tap, the gate's PMOS (in its own n-well, with the generator's n-tap ring) and NMOS are placed side by side, and the tap capacitor above them is one four-finger nfet_01v8_lvt of 12/5 fingers in its own p-tap ring. The ladder-side wire rises in metal2 from its strap to a short metal1 bar that joins the ladder-side terminals of both devices and ties the PMOS well ring. The comparator-side terminals are joined in metal2 above the devices, and the tap leaves on one metal2 wire per tap through the middle of its capacitor to the top edge. VSSA runs in metal1 along the ladder ring and along the capacitor rings, and 16 metal2 straps join the two. VDDA runs in metal1 between the gates and the capacitors.

Every substrate tie (the ladder's guard ring and the capacitor rings) is on VSSA. The whole core is covered by 81/53 and extracted with capacitance only, so the core's substrate is the VSSA net in LVS. A scratch extraction of the core beside a substrate tap labelled VSS kept VSSA and VSS as two nets. Note that Magic returns the wiring's capacitance to the substrate (112 fF in all) to a substrate node that the sign-off ties to the simulation ground rather than to VSSA. Because both grounds reach the bench ground through 0.5 ohm, the difference is small.

``signoff/littap.toml`` gives refcore its layout, so every converter bench simulates the extracted core with the schematic comparators as its load. Note that a change to ``cells/refcore.spice`` then no longer reaches those benches until the layout is drawn to match. A scratch copy with the gate-tie slip applied to the schematic alone gave the same Ron at tt in ``gates`` as the clean tree, so ``tests/faults/gate_tie.patch`` now draws the slip in ``layout/refcore.tcl`` as well (each PMOS gate taken up to VDDA in metal2) and writes it in the schematic, and LVS of the slipped pair matches. ``convert`` at tt on the slipped extracted core gave 30 wrong codes (``signoff sim signoff/littap.toml convert --corner tt`` in a patched copy).

Ports are labelled in the top cell. Positions are relative to the cell origin, which is at tap 8 on the ladder's centre line.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Position
   * - VREFN, VREFP
     - metal2
     - bottom edge, x = -189.41 um and 189.41 um
   * - VSSA
     - metal1
     - rail from edge to edge, y = 3.2 to 3.7 um
   * - VDDA
     - metal1
     - rail from edge to edge, y = 6.8 to 7.3 um
   * - T1 to T15
     - metal2
     - top edge, x = 24.84 (k - 8) um
   * - L1 to L15
     - metal2
     - inside the core for probing, x = 24.84 (k - 8) um

Checks
~~~~~~

``signoff run signoff/refcore.toml`` gives no DRC error in the kit's KLayout deck (on one thread) or in Magic's full rules, and LVS matches 156 devices and 34 ports. The resistor units extract with l = 1.37 um against the schematic's 1.365 um, which is within the 1% that LVS allows. The planted slip ``tests/faults/missing_tap_contact.patch`` leaves out the via between L8 and the ladder-side bar of the tap-8 gate, and LVS reports that L8 lacks the gate's two ladder-side terminals and the PMOS well.

The ``gates`` bench on the extracted core, from the same run, at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Ron tap 1 (kohm)
     - Ron tap 8 (kohm)
     - Ron tap 15 (kohm)
     - Tap-8 impedance at 123.05 MHz (ohm)
   * - tt
     - 7.97
     - 6.15
     - 4.58
     - 676
   * - ss_cold
     - 12.36
     - 6.78
     - 4.77
     - 673
   * - ss_hot
     - 10.89
     - 7.79
     - 5.91
     - 684
   * - ff_cold
     - 5.32
     - 4.54
     - 3.58
     - 668
   * - ff_hot
     - 6.54
     - 5.53
     - 4.64
     - 680

At tt, ``signoff sim signoff/littap.toml gates --corner tt`` gives the same Ron on the extracted core as with ``--schematic`` (7.97, 6.15 and 4.58 kohm). The capacitance at T8 rises from 1.882 pF on the schematic to 1.901 pF on the extracted core, and the tap-8 impedance falls from 683 ohm to 676 ohm.

The converter's ``sine`` bench at tt was run once on each netlist, with ``signoff sim signoff/littap.toml sine --corner tt`` and the same command with ``--schematic``. Both runs keep the estimated 5 fF wire load on each T_k in ``cells/littap.spice``.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Schematic
     - Extracted core
   * - Ladder-side ripple at tap 8 (mV)
     - 0.510
     - 0.522
   * - Comparator-side error at tap 8 (mV)
     - 2.061
     - 2.040
   * - Missing codes
     - 0
     - 0
   * - Power (mW)
     - 5.447
     - 5.444

Wiring capacitance
~~~~~~~~~~~~~~~~~~

``signoff extract signoff/refcore.toml refcore`` gives 609.5 fF of wiring capacitance in all. Each figure below is the sum of every extracted capacitor on that net, and the second column is the part to VSSA and the substrate.

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - To VSSA and substrate (fF)
   * - T1 to T15, each
     - 19.8
     - 18.6
   * - L1, L3 to L15 (odd taps), each
     - 17.4 to 17.6
     - 13.7
   * - L2 to L14 (even taps), each
     - 16.5
     - 12.6
   * - VDDA
     - 83.9
     - 67.9
   * - VREFN, VREFP, each
     - 10.3
     - 8.5

Most of the capacitance at each T_k belongs to the tap capacitor itself, between its poly fingers and its VSSA source and drain strips. A scratch Magic extraction of the capacitor cell alone gives 16.2 fF of it. The remaining 3.6 fF is the gate's comparator-side wiring and the 14.5 um of metal2 from the gate to the top edge of the core. The route from the top edge to the preamp lies outside the core and is not in the extraction.

Comparator slice
~~~~~~~~~~~~~~~~

One comparator is drawn by ``layout/comparator.tcl`` as a slice 24.84 um wide (the tap pitch) and 76.4 um high (1,897.8 um2). The same script places 15 slices side by side as ``comparator_row`` (372.6 by 76.4 um), which sits on the top edge of refcore with slice k over tap k. ``make layout`` writes both cells and their GDS copies into ``build/layout``, and ``doc/comparator.png`` shows the slice. Positions below are in the slice's own frame, whose origin is the middle of its bottom edge.

The preamp fills the lower 33.4 um, under 81/53, with every substrate tie on VSSA. From the bottom up it holds the tail (one ten-finger 8/1 device whose gate contacts are the VBN rail), the input pair and the load resistors. The pair is one row of two mirrored islands, dummy A A B B dummy and dummy B B A A dummy, with A on VIN and B on VREF, so each input device has four 7/0.3 fingers about a common centroid. Like fingers share their drain, so the island ends and the four dummies are on TAIL. The loads are six res_high_po_0p69 units in one array, dummy A B B A dummy, where each load is two 5.97 um units in series joined at their lower heads. The dummy units are shorted head to head on VDDA. The pair strips run on local interconnect and keep metal1 only around their via to the metal2 straps.

The latches sit above the preamp on VSS, outside the marker. The StrongARM's input pair is one two-finger device on the centre line with the clocked tail switch below it. Its cross-coupled NMOS, cross-coupled PMOS and the four reset PMOS devices are mirrored about the centre line, and so are the output inverters and the two NAND gates of the SR latch. Each device has its own guard ring, and the rings of a row abut, so the ring sides carry the row's supply out to metal3 spines at both slice edges. The QB dummy (kit cell buf_1 with a tap cell) is placed at the top, and the kit cells are kept as instances. Signals run on metal2 along the channels between device rows and cross the rows on metal3.

Supply buses
   The four supplies run on metal4 from edge to edge and are strapped down in every slice. The widths come from the kit's metal4 sheet resistance (rm4, 0.047 ohm/sq typical and 0.056 ohm/sq at res_high), with a row of 15 slices fed at its middle. VDDA and VSSA carry 0.1 mA a slice (1.5 mA for the row). VDDD and VSS are sized for a peak of 0.3 mA a slice, when all 15 latches fire at once, so that the drop averaged over the 15 slices at that peak stays under 0.5 mV. The drop at the row ends then reaches 0.65 mV at the peak.

   ========  =====  ================  ============  =================  ==================
   Bus       Layer  Height (um)       Width (um)    End drop, typical  End drop, res_high
   ========  =====  ================  ============  =================  ==================
   VSSA      m4     0.6 to 10.6       10            0.327 mV           0.389 mV
   VDDA      m4     22.0 to 32.0      10            0.327 mV           0.389 mV
   VSS       m4     45.6 to 60.6      15            0.654 mV (peak)    0.779 mV (peak)
   VDDD      m4     61.1 to 76.1      15            0.654 mV (peak)    0.779 mV (peak)
   ========  =====  ================  ============  =================  ==================

   The averaged drop of VDDD and VSS at the peak is 0.436 mV (0.519 mV at res_high). The figures are hand calculations with the sheet resistance at 30 C. Its temperature coefficient (3.424e-3/K) raises them by a third at 125 C.

Ports
   Every port is labelled in the top cell. VREF lands where refcore's T pins leave its top edge, so a slice placed over tap k takes T_k without a route.

   ======  ======  ===========================================
   Port    Layer   Position
   ======  ======  ===========================================
   VREF    metal2  bottom edge, x = 0, 0.3 um wide
   Q       metal3  top edge, x = -0.655 um, 0.3 um wide
   VIN     metal2  rail from edge to edge, y = 18.425 to 18.725
   VBN     metal1  rail from edge to edge, y = 0.88 to 1.11
   CLK     metal2  rail from edge to edge, y = 46.65 to 46.95
   VSSA    metal4  bus, y = 0.6 to 10.6
   VDDA    metal4  bus, y = 22.0 to 32.0
   VSS     metal4  bus, y = 45.6 to 60.6
   VDDD    metal4  bus, y = 61.1 to 76.1
   ======  ======  ===========================================

   In ``comparator_row`` slice k is centred at x = 24.84 (k - 8) um, and its VREF and Q pins are labelled T_k and Q_k. The rails and buses are labelled once across the row.

Checks
   ``signoff run -j 2 signoff/comparator.toml`` ends SIGNOFF PASS. The slice and the row have no error in the kit's KLayout deck or in Magic's full rules, and both match their schematics in LVS. The slice extracts 59 devices (25 nfet_01v8, 12 nfet_01v8_lvt with the four pair dummies, 14 pfet_01v8, the two pfet_01v8_hvt of buf_1 and six res_high_po units with the two dummies) and 182 fF of wiring capacitance. The row offset_sigma gives 3.00 mV over 30 fixed-seed samples at tt on the extracted slice in the clean-clone CI run of e12ec9c (3.03 mV before the latch straps were moved). The bias is the deck's own schematic there, because a listed cell without a layout holds the row to the schematic only.

   The preamp on the extracted slice was first checked at ss_hot, where its bandwidth is lowest, with a scratch copy of ``tb/preamp.spice`` that leaves out the tail-margin probe (the extracted netlist renames the tail device). Each output carries 9.5 fF of wiring. ``tb/preamp.spice`` now takes gain, bandwidth and output common mode on the extracted comparator, and the tail margin from a schematic preamp on the same bias, input and reference, loaded by its own StrongARM.

   ===========  ===========  ===========
   ss_hot       Schematic    Extracted
   ===========  ===========  ===========
   gain         5.97         5.94
   bandwidth    1.355 GHz    0.817 GHz
   output cm    1.203 V      1.206 V
   ===========  ===========  ===========

Resistance extraction of the rails
   One extraction of the row with resistance was meant to record the buses' end-to-end resistance. ``signoff extract`` on a configuration that gives comparator_row parasitics "rc" stopped with "Magic changed the circuit: 291 nets in the layout, 292 in the schematic", with the bodies of the VSS-side devices on VSSA. The resistance extraction loses the separation that 81/53 gives the capacitance extraction, which ``signoff help drawn`` names among its traps. The record therefore rests on the drawn widths and the kit's sheet resistance (the Supply buses table), and the bias bench carries each bus segment as a kit metal4 resistor of the drawn width. The item stays in ``signoff/pending``.

Systematic offset of the drawn slice
   The drawn slice first had a systematic offset that the schematic lacks, because the clock coupled unequally into the two latch nodes. The metal2 straps that join the cross-coupled gates to LATP and LATN both ran below the CLK rail. LATP's ran 0.4 um from the rail over 5.3 um and shielded LATN's, which lay 0.7 um lower. The metal3 clock spine ran at x = -0.22 um, nearer DP's column than DN's. The straps now lie on either side of the rail, LATP's 0.62 um above its centre and LATN's 0.6 um below, and the spine steps onto the centre line in metal2 at the tail switch's gate. The aim is equal clock coupling rather than the least, because the offset follows the difference between the two nodes. With both straps exactly 0.62 um from the rail, CLK coupled 0.813 fF into LATP and 0.749 fF into LATN, and the nominal offset from the command of the second table below was 0.12 mV at tt and 0.27 mV at ff_hot. LATN's strap was therefore brought 0.02 um nearer. LATP's strap can go no higher, because the via to the right NMOS gate would then come within 0.14 um of the PMOS row's metal1. The couplings between the preamp outputs and the latch nodes are still unequal (OUTN to LATN 0.48 fF, OUTP to LATP 0.38 fF) and were left as they are.

   The couplings below are from ``signoff extract signoff/comparator.toml comparator`` (``build/extracted/comparator.spice``) on the previous and the present layout.

   ============  ===========  ==========
   Coupling      Before (fF)  After (fF)
   ============  ===========  ==========
   CLK to LATP   0.708        0.813
   CLK to LATN   0.349        0.764
   CLK to DP     0.628        0.514
   CLK to DN     0.500        0.529
   ============  ===========  ==========

   With nominal devices on the extracted slice, ``signoff sim signoff/comparator.toml offset --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`` gives the offsets below. The bench's search resolves 0.05 mV.

   =======  ===========  ==========
   Corner   Before (mV)  After (mV)
   =======  ===========  ==========
   tt       2.37         0.02
   ss_cold  1.20         0.02
   ss_hot   1.59         -0.02
   ff_cold  2.91         0.12
   ff_hot   4.08         0.07
   =======  ===========  ==========

   Over 30 mismatch samples on the extracted slice, ``signoff run -j 2 signoff/comparator.toml`` gives the means of the row offset_mean. The sigmas at ss_hot and ff_hot are taken from the same runs' sample figures, because the row offset_sigma runs at tt alone. The before figures come from the same command on the previous layout, where offset_mean fails at all three corners.

   ======  ================  ===============  =================  ================
   Corner  Mean before (mV)  Mean after (mV)  Sigma before (mV)  Sigma after (mV)
   ======  ================  ===============  =================  ================
   tt      2.46              0.15             3.03               3.00
   ss_hot  1.67              0.03             2.99               2.98
   ff_hot  4.20              0.23             3.35               3.32
   ======  ================  ===============  =================  ================

   Through the converter's configuration on the present layout, ``signoff sim signoff/littap.toml offset --corner tt --samples 30`` gives a mean of 0.14 mV and a sigma of 3.00 mV, and the same command at ss_hot and ff_hot gives means of 0.03 and 0.22 mV with sigmas of 2.97 and 3.33 mV. The clean-clone CI run of b4080d8 had given means of 2.49, 1.71 and 4.26 mV on the previous layout. The row offset_mean holds the 30-sample mean within 0.5 mV of zero at tt, ss_hot and ff_hot. Its statistic ``mean`` is the arithmetic mean of offset_mv, which the run's ``spec/values.csv`` matches to the sample figures. The bench's load flip-flop on Q then became a dfrtp_1, the encoder's capture cell since it captures on the rising edge, and ``signoff sim signoff/comparator.toml offset --corner tt,ss_hot,ff_hot --samples 30`` gave means of 0.15, 0.02 and 0.23 mV and sigmas of 3.00, 2.98 and 3.32 mV. The sndr bench and the ramp's INL were not rerun for this entry, and the CI run's figures are in the README.

Dummies on the preamp outputs
   The pair was first drawn as dummy A B B A dummy and dummy B A A B dummy. With shared diffusion every island of that order ends in a drain, so its end dummies sat on OUTN and OUTP. LVS keeps such a dummy, so the schematic carried it too, and the two 7/0.3 dummies on each output cut the bandwidth of ``preamp`` at ss_hot on the schematic from 1.134 to 0.687 GHz. The islands are now dummy A A B B dummy and dummy B B A A dummy, which keeps the common centroid in pairs of fingers and puts the island ends and the dummies on TAIL. The schematic carries the dummies on TAIL.

Load resistance high after the split
   Two 6.5 um units in series have twice the contact heads of the 13 um unit they replace. On the extracted slice the output common mode at ss_hot was 1.175 V, under the 1.2 V floor. The units are now 5.97 um long, and the schematic draws the same two units, so LVS and simulation see the drawn load (1.203 V on the schematic, 1.206 V extracted).

Output wiring three to six times the estimate
   The first extraction gave 17.3 fF on each preamp output against the 3 fF estimate. With the dummies moved it gave 14.2 fF and 0.649 GHz at ss_hot. Most of the rest was the coupling between the pair's drain strips and the tail strips beside them, and the output columns under the metal4 buses. The pair strips now carry metal1 only around their vias, the outputs drop to metal2 under the VDDA bus, and the VSS and VDDD buses moved above the output route, which gave 9.5 fF and 0.817 GHz. The margin to the 0.8 GHz floor is small, and it rests on the latch input staying as it is.

Integer division in the layout script
   Widths written as whole numbers (w 1, w 2, w 3) were halved by Tcl's integer division, so the source ties of those devices landed on their drains. LVS showed LATP, LATN, DP and DN on VDDD. Every half in the script is now taken with 2.0.

Kit cells flattened into the slice
   Flattened, buf_1 and its tap cell lost the standard-cell marker that Magic derives from the cell boundary, and Magic's full rules then reported licon.11 at six contacts of buf_1. The kit cells stay instances in the slice.

Supply and ground bounce
------------------------

``package`` and ``package_kelvin`` (``sweeps/package.toml``, ``make package``) run the sine bench with every supply and ground pin through a bond wire, 1 nH and 0.5 ohm unless a row of ``sweeps/package.toml`` names another route, as the Package record describes. Their figures are taken against the ground of the reference sources, because that ground sets both the taps and VIN, and each comparator decides on VIN less its tap. A tap that follows VSSA would read no error against VSSA and still be wrong at the comparator. In ``package`` the references' ground is the package ground. The rows marked scratch come from copies of ``package`` at tt with a 117.19 MHz input (15 cycles in 32 measured samples) and a 200 ps maximum step. Where a row names plain capacitors, they were placed between the macro's pins as ideal elements.

Taps riding on VSSA
   With the macro as it was (eight decap_12 cells on VDDD and four on VDDA, 52 fF each at tt), ``package`` at tt gave 9.89 mV of tap error and 13.68 mV of ladder-side ripple, against 3.58 and 0.81 mV in ``sine``. VSSA moved by up to 19.5 mV and VSS by up to 72.0 mV against the package ground. The tap capacitors hold each comparator-side tap to VSSA above 7 to 25 MHz (1.8 pF against 3.6 to 12.4 kohm), and VIN, fed from 50 ohm, does not follow. Folded over the clock period, the scratch run's tap 8 followed VSSA within 0.7 mV at every phase.

   With bond wires on VDDA and VSSA only, the scratch tap error was 11.5 mV (VSSA 21.0 mV). With them on VDDD and VSS only, it was 3.7 mV (VSSA 0.6 mV, VSS 71.2 mV). The drive is therefore current in the analog pins, not the bounce of VSS. The preamplifiers and the bias draw steady current, yet at each falling clock edge the VSSA pin current rose by 0.7 mA while that of VDDA fell by 0.6 mA. This common-mode current of about 1.3 mA enters the analog domain from the latches, as the StrongARM's common-mode kick on the preamplifier outputs, and returns to VSS through the package ground. It rings the analog pins at about 3.3 GHz against the macro's own capacitance. The digital pins carried up to 6.0 mA (VDDD) and 5.1 mA (VSS) about their mean, because 0.41 pF of decap_12 cells cannot hold the latches' charge of about 1 pC per clock edge (0.54 mA from VDDD at 250 MHz).

Decoupling trials
   Capacitors from each supply to its own ground leave the kick's return path through the package, and a capacitor between the grounds alone passes the bounce of VSS into VSSA. Only both together held the rows. Scratch runs, ideal capacitors:

   ==============================================================  ===============  ==================
   Capacitors added                                                Tap error (mV)   Ladder ripple (mV)
   ==============================================================  ===============  ==================
   none                                                            9.70             13.56
   50 pF VDDD-VSS                                                  10.09            16.12
   50 pF VDDD-VSS, 50 pF VDDA-VSSA                                 9.50             15.51
   200 pF VDDD-VSS, 200 pF VDDA-VSSA                               8.91             19.93
   50 pF VSSA-VSS through 3 ohm                                    9.59             18.49
   50 pF VDDD-VSS, 50 pF VSSA-VSS through 3 ohm                    5.30             2.36
   100 pF VDDD-VSS, 50 pF VDDA-VSSA, 20 pF VSSA-VSS through 3 ohm  4.30             2.35
   100 pF VDDD-VSS, 50 pF VDDA-VSSA, 50 pF VSSA-VSS                3.89             2.16
   100 pF VDDD-VSS, 50 pF VDDA-VSSA, 50 pF VSSA-VSS through 3 ohm  3.76             2.03
   ==============================================================  ===============  ==================

   The response is not monotonic. 50 pF on each domain with the 50 pF cross capacitor through 3 ohm gave 7.82 mV, more than without the analog capacitor, and this was not traced further.

Decoupling as built
   ``cells/core.spice`` now holds kit MOS capacitors of one unit, an nfet_01v8 of ten 10 by 5 um fingers (500 um2, 3.96 pF at tt with 1.8 V across it in a scratch AC run). The cross capacitors take their gate from the other domain's supply, so that they stay in inversion. The same unit between VSSA and VSS at 0 V gives 1.13 pF. Through the decoupling of each domain, the two cross sets give about 47 pF from VSSA to VSS, which is the 50 pF of the scratch runs.

   =========  =====  =============  =====  ======  ==================================================
   Instances  Gate   Other plate    Units  Total   Reason
   =========  =====  =============  =====  ======  ==================================================
   xcd        VDDD   VSS            25     99 pF   the latch and clock charge, about 1 pC per edge
   xca        VDDA   VSSA           13     51 pF   carries the VDDA-side cross set to VSSA
   xcx        VDDA   VSS            9      36 pF   returns the kick from the preamplifier outputs
   xcy        VDDD   VSSA           9      36 pF   the same kick, from the other side
   =========  =====  =============  =====  ======  ==================================================

   The other plate is the source, drain and body of each unit.

   A 3 ohm metal1 resistor (sky130_fd_pr__res_generic_m1) in series with each cross set was tried against the ring. At ff_cold it gave 3.12 mV of tap error and 4.92 mV of ripple against 3.46 and 4.02 mV without it (scratch), so it was left out. The 56 units hold 28,000 um2 of gate, about 31,000 um2 with their diffusion, which the comparator row's floorplan must provide. They are not drawn yet.

   ``package`` before and after, from ``signoff sim`` runs of the committed deck at 40 ps and 128 samples. The runs before used a copy of the macro as it was, and the runs after are those of the Package record:

   ==========================================  =========  ========  ==============  =============
   Figure                                      tt before  tt after  ff_cold before  ff_cold after
   ==========================================  =========  ========  ==============  =============
   Tap-8 error at the decision instants (mV)   9.89       3.35      16.09           2.96
   Ladder-side ripple at tap 8 (mV)            13.68      2.68      16.38           4.44
   VSSA against the package ground (mV)        19.51      4.07      34.84           5.28
   VSS against the package ground (mV)         71.97      4.68      122.17          7.78
   VDDD pin current about its mean (mA)        6.04       1.08      8.43            1.26
   VSS pin current about its mean (mA)         5.13       1.06      7.56            1.22
   ==========================================  =========  ========  ==============  =============

   In the sign-off benches, ``sine`` gave 0.755 mV of ripple and 3.667 mV of tap error at tt, and 0.868 mV and 3.229 mV at ff_cold, with 25.53 and 25.76 dB of SNDR and 5.623 mW at tt (``signoff sim signoff/littap.toml sine --corner tt,ff_cold``). The README's run before the change gave 0.81 mV, 3.58 mV, 25.53 dB and 5.62 mW at tt. ``convert`` at tt gave no wrong code, and ``gates``, ``bias``, ``ramp``, ``bypass``, ``sine300`` and ``agreement`` at tt met their rows (Ron 4.59 to 7.97 kohm, 668 ohm at tap 8, 3.17% tail error, DNL 0.062 and INL 0.130 LSB, ripple ratio 0.166, no missing code at 300 MS/s, 0.0072 LSB of model agreement).

Kick at the DOUT edge
   The ladder-side peak left in ``package`` at ff_cold is a kick about 25 ps wide as DOUT changes after the falling clock edge. VSSA and VSS move together in it by 4 to 8 mV against the package ground while the pin currents stay smooth, so decoupling between the rails cannot hold it. Note also that the substrate capacitance of the extracted reference core (112 fF in all) returns to the simulation ground, which in these benches is the package ground and not VSSA.

References and input on VSSA
   With the macro as it was and the sources referred to the VSSA pin through a sense route of their own (1 nH and 0.5 ohm), the scratch tap error was 3.30 mV, but the ladder-side ripple was 9.95 mV. An ideal sense of the VSSA pin gave 3.73 and 9.40 mV. The references' ground alone therefore did not mend the macro as it was.

   After the change, ``package_kelvin`` missed the ripple limit at tt, ff_cold and ff_hot (5.42, 6.72 and 6.33 mV) and met the tap-error limit with 4.77 mV at most (ff_hot), against 4.44 and 3.82 mV at most in ``package``. VSSA now stays within 5.3 mV of the package ground, and the sense route, which carries the sources' own return current through its 1 nH, moves the references' ground by more than that (VSSA against it reached 9.20 mV at ff_cold). An ideal sense of the VSSA pin (a controlled source in the bench) gave 1.69 and 2.70 mV of ripple at tt and ff_cold (scratch), so the route fails and not the choice of VSSA. The datasheet therefore asks for the package ground.

Bond wires of 2 nH
   With 2 nH on every pin (``signoff sim sweeps/package.toml package --corner ff_cold --at pin_l=2e-9``), ff_cold gave 5.76 mV of tap error and 6.37 mV of ripple, so the datasheet gives 1 nH.

Package bench on the extracted slices
   ``make package`` was run once more after the slices were drawn. At tt, ff_cold and ff_hot ``package`` gave 3.86, 3.23 and 3.18 mV of tap error, 2.07, 1.97 and 2.13 mV of ladder-side ripple and no missing code. At ss_cold and ss_hot ngspice stopped with "Timestep too small" at 454 ns and 262 ns, with the trouble at the reset source's branch (vrst#branch), so ``make package`` failed and the Package record was not regenerated. ``package_kelvin`` ran at every corner, with 4.96 mV of tap error and 3.89 mV of ripple at ff_hot at worst. The cause of the two failures was not traced. ``scripts/package_record.tcl`` now takes the netlists it names from the run's cell file, and it stops on a run with a corner missing. The Package record is still the run on schematic comparators.

Time-step failure at the slow corners
   The two stops fall exactly on the start of a falling edge of the clock source (22 ns plus a whole number of 4 ns periods), where ngspice holds a breakpoint. ``signoff sim sweeps/package.toml package --corner ss_hot`` stopped again at 262 ns, and copies of that run's deck which saved every node from 250 ns at ss_hot and from 444 ns at ss_cold stopped at the same instants. In both, the last accepted point lay 104 ulps (5.5e-21 s) short of the breakpoint. ngspice, which is built with XSPICE here, takes a breakpoint as reached within 100 ulps or within its minimum breakpoint interval, which is 10 times its minimum step (4e-21 s with the 40 ps cap). Beyond that it forces a step of the remainder, so it stepped 5.5e-21 s, failed to converge, failed again at its minimum step of 4e-22 s and stopped at 5e-23 s. At so short a step the charge terms swamp every current, and the unknown reported is the reset source's branch current, which is almost zero against the 1 pA absolute tolerance because its only load is a kit buffer's gate.

   The shortfall is rounding in the time axis. After each clock breakpoint ngspice steps a tenth of the previous step and doubles it up to the cap, which with 40 ps gives 4, 8, 16 and 32 ps and then 40 ps steps. That pattern ends exactly on the next breakpoint after both the 100 ps edge and the 1.9 ns flat, so no step was ever computed onto a breakpoint. Each was taken as reached within the window, the time was never set onto it, and the shortfall grew by 6 ulps every 2 ns (74 ulps at 252 ns, 98 at 260 ns, and the same at 444 to 452 ns at ss_cold). No point at a breakpoint in the saved windows lay on it. At ss_hot, THERM4 to THERM12 had fallen only 0.1 to 0.7 ns before the failing edge and the encoder's flip-flops were still settling at it. Why the runs at tt and the fast corners got through with the 40 ps cap was not traced.

   The circuit is not at fault, so the bench was changed. Both package decks now cap the step at 35 ps, at which neither spacing is a whole number of steps after the 3.5 to 28 ps start, so that every stretch ends on a step computed onto its breakpoint. Copies of ``package`` at ss_cold and ss_hot with that cap ran the full 572 ns, and 447 of their points at breakpoints lay exactly on them, with none more than 2 ulps off. The 200 ps cap of ``sine`` also ran through at both slow corners (441 and 443 exact points), but it moved the ladder-side ripple at tt from 2.07 to 3.59 mV, so it was not taken.

   The ladder-side ripple is the peak of the kick at the DOUT edge, a dip reached in about 20 ps, read from the simulated points, so it depends on the step far more than in ``sine``. ``package`` on the extracted slices:

   ======  =======  ===============  ==================  ==================================================
   Cap     Corner   Tap error (mV)   Ladder ripple (mV)  Run
   ======  =======  ===============  ==================  ==================================================
   10 ps   tt       4.04             3.39                scratch copy of the committed deck
   20 ps   tt       3.98             2.90                scratch copy of the committed deck
   35 ps   tt       3.89             2.09                ``make package``
   40 ps   tt       3.86             2.07                ``signoff sim`` of the deck before the change
   200 ps  tt       4.13             3.59                ``make package`` with a 200 ps cap, stopped early
   10 ps   ss_cold  4.43             2.08                scratch copy of the committed deck
   35 ps   ss_cold  4.51             1.17                ``make package``
   10 ps   ff_cold  3.57             5.14                scratch copy of the committed deck
   20 ps   ff_cold  3.48             3.48                scratch copy of the committed deck
   35 ps   ff_cold  3.28             2.07                ``make package``
   10 ps   ff_hot   3.55             4.18                scratch copy of the committed deck
   20 ps   ff_hot   3.44             3.44                scratch copy of the committed deck
   35 ps   ff_hot   3.22             2.21                ``make package``
   ======  =======  ===============  ==================  ==================================================

   The ripple read higher at every cap finer than 35 ps and had not settled at 10 ps. At ff_cold it read 5.14 mV with a 10 ps cap, over its 5 mV limit, against 2.07 mV with 35 ps, so the ripple row is not shown met at ff_cold and stands in ``signoff/pending``. The 40 ps cap, with which the earlier records were made, read 0.02 mV below 35 ps at tt. The tap error moved by 0.33 mV at most and stayed within its limit at every cap. The 10 ps runs took 29 to 32 CPU-minutes each on a quiet machine, about twice the 35 ps runs.

   ``make package`` with the 35 ps cap then ran both benches at all five corners on the extracted slices and regenerated the Package record. With that cap ``package`` met both tap rows at every corner, with 4.51 mV of tap error at ss_cold and 2.21 mV of ripple at ff_hot at worst and no missing code. ``package_kelvin`` gave 4.98 mV of tap error and 3.93 mV of ripple at ff_hot at worst, also with no missing code. The ten runs took 144 CPU-minutes, three at a time and partly beside other simulations:

   ==============  =====  =======  ======  =======  ======
   Bench           tt     ss_cold  ss_hot  ff_cold  ff_hot
   ==============  =====  =======  ======  =======  ======
   package         13.8   14.9     13.5    16.6     12.4
   package_kelvin  14.4   14.4     12.9    17.6     13.7
   ==============  =====  =======  ======  =======  ======

   The figures are CPU-minutes of each ngspice run.

Tap error on short pin routes
   The datasheet allows any pin route up to 1 nH and 0.5 ohm, and ``make package`` ran only that stated worst case. With every pin through 0.6 nH and 0.3 ohm (row package_short_tap_error), ``signoff sim sweeps/package.toml package --corner tt,ff_cold`` on the macro before the change gave 5.60 mV of tap error at tt and 5.62 mV at ff_cold, against 4.07 and 3.47 mV with 1 nH and 0.5 ohm in the same run, with no missing code. VSSA moved by up to 4.74 and 7.61 mV against the package ground.

   A Fourier analysis of the runs' waveforms (a scratch script) gave 3.0 mV at 500 MHz, the clock's second harmonic, in VSSA and the same in tap 8 with either route. The shorter route moved the ring toward 750 MHz, where VSSA's component rose from 0.47 to 1.22 mV at tt. A ring at the clock's harmonics falls on the same phase at every decision, so it adds a fixed offset: VSSA at the decision instants averaged -2.65 mV against the package ground with 0.6 nH and 0.34 mV with 1 nH. The banks had no damping of their own, so the ring was damped by the route resistance alone.

   The network was then studied in scratch AC runs of the decoupling as built with the pins, package capacitors and board, fed by a current between VDDD and VSS (the latches), between VDDA and VSS (the StrongARM's common-mode kick) and between VDDA and VSSA. Each figure is the peak of VSSA's impedance against the package ground from 50 MHz to 5 GHz, in ohm, the worst over routes of 0.1 to 1 nH and 0 to 0.5 ohm. Without damping each peak was worst at 1 nH and 0 ohm. The branches are ideal resistors and capacitors:

   ================================================================  =======  ==========  ==========
   Damping added                                                     Latches  VDDA-VSS    VDDA-VSSA
   ================================================================  =======  ==========  ==========
   none                                                              9.76     26.11       28.13
   3 ohm and 150 pF across VDDD-VSS and across VDDA-VSSA             0.66     26.25       2.92
   the same and 3 ohm and 150 pF across VDDA-VSS                     0.62     2.48        2.77
   the pairs' branches and 3 ohm with 150 pF between the grounds     0.84     1.45        2.90
   the pairs' branches and 6 ohm between the grounds                 0.66     2.30        2.43
   the same with 100 pF in each branch                               1.13     2.40        3.23
   the same with 50 pF in each branch                                2.49     2.73        4.66
   the pairs' branches and 3 ohm in series with each cross set       0.52     4.08        2.87
   ================================================================  =======  ==========  ==========

   The branches across the supply pairs damp the latches' loop and the analog pair's own loop, but the common-mode kick rings through the two ground pins, which no supply pair spans. A branch between the grounds damps it. That branch is a plain resistor, because a MOS capacitor with 0 V across it has under a third of its capacitance, and 150 pF between the grounds would take about three times the area of the others. Across the pairs, resistors from 2 to 4.5 ohm moved each peak by at most a quarter. Between the grounds, 4 ohm gave 0.85 ohm for the latches and 1.54 ohm for the kick, and 10 ohm gave 0.47 and 3.74 ohm, so 6 ohm was taken between them. The 150 pF branches were taken over 100 pF because at 1 nH and 0.05 ohm they hold the latches' impedance at 250 MHz to 0.57 ohm against 1.00 ohm. With 10 nF package capacitors in place of 100 pF, outside the datasheet's range, the undamped network peaked at 225 ohm and the damped one at 3.2 ohm.

   ``cells/core.spice`` now holds 38 units of the bank's 3.96 pF nfet_01v8 between VSS and a node fed from VDDD through a 3 ohm sky130_fd_pr__res_generic_po (16 by 1 um), 38 more between VSSA and a node fed from VDDA through the same resistor, and an 8 by 1 um res_generic_po (6 ohm) between VSSA and VSS. The resistor's 3.02 ohm at tt becomes 2.85 ohm at -40 C and 3.31 ohm at 125 C. The same AC runs with these kit devices gave 0.65, 2.32 and 2.42 ohm. The ground resistor carried about 50 uA of DC in ``package`` at tt (the VSSA pin's mean current fell from 1.592 to 1.540 mA). The 76 units add 38,000 um2 of gate, so the decoupling and damping take 132 units, about 520 pF and 66,000 um2 of gate. They are not drawn yet.

   ``make package`` on the damped macro then ran the rows of ``sweeps/package.toml`` in 23 runs (343 CPU-minutes, 53 minutes on eight cores), with the extracted reference core and slices. The tap-8 error, against 5 mV:

   ================  =====  =======  ======  =======  ======
   Pin route         tt     ss_cold  ss_hot  ff_cold  ff_hot
   ================  =====  =======  ======  =======  ======
   1 nH, 0.5 ohm     4.30   4.05     3.77    4.08     4.24
   before            4.07   4.51     4.08    3.47     3.48
   1 nH, 0.01 ohm    4.40   4.09     3.84    4.24     4.47
   0.6 nH, 0.3 ohm   3.92                    3.66
   before            5.60                    5.62
   0.6 nH, 0.01 ohm  3.71                    3.39
   0.3 nH, 0.01 ohm  4.03                    3.67
   0.1 nH, 0.01 ohm  3.82                    3.42
   ================  =====  =======  ======  =======  ======

   The rows marked before are ``signoff sim`` runs of the same deck on the macro before the change. At 0.6 nH and 0.3 ohm the 500 MHz component of VSSA fell from 2.96 to 0.22 mV at tt, and VSSA at the decision instants averaged 0.08 mV. What is left is the tap's own feedthrough: ``sine``, with 0.5 ohm routes and no inductance, gave 3.95 mV at tt with the damping and 3.94 mV without it. With 1 nH and 0.5 ohm the tap error rose at tt, ff_cold and ff_hot, by up to 0.76 mV at ff_hot, while VSSA's peak fell. There VSSA at the decision instants averaged 0.09 to 0.34 mV before the change, because the undamped ring happened to pass near zero at the decision phase, and 0.39 to 0.69 mV after it. No missing code was found in any run. At ss_cold, ss_hot and ff_hot, 0.6 nH and 0.3 ohm were also run once outside the record and gave 3.79, 3.49 and 3.84 mV. The converter benches at tt in ``signoff/littap.toml`` (``agreement``, ``bypass``, ``power``, ``convert``, ``bias`` and ``gates``) met their rows, and the figures that the README gives at tt moved by no more than their last digit (ripple ratio 0.164 against 0.163, power 6.184 against 6.18 mW, model agreement 0.0098 against 0.010 LSB).

Ladder ripple at ff_cold after the whole-cycle encoder
   ``package`` at ff_cold with 1 nH and 0.5 ohm gave 5.37 mV of ladder-side ripple before the supply damping and 5.56 mV after it, against 2.07 mV in the Package record that was made before the encoder's ranks moved to the rising edge and the slice's latch straps were moved. The peak is a dip of about 20 ps in which VSSA and VSS fall together against the package ground, as the four DOUT bits change just after the rising edge of the latch clock, so the DOUT edge now falls on the latches' own kick. That coincidence is read from the waveforms, and the cause was not traced further. The ripple holds at the other four corners and at every other route of the record, 4.60 mV at ff_cold with 0.6 nH and 0.01 ohm at most, and the miss is listed in ``signoff/pending``.

Stretch benches
---------------

``sine300`` runs the analog core at 300 MS/s. Its input is a full-scale sine at 31/64 of the sample rate (145.31 MHz) from 50 ohm, with 8 settling and 64 measured samples, and it prints missing_codes for the row missing_codes_300. The encoder runs as its RTL through d_cosim, as in ``ramp``, because missing codes rest on the encoder's function and not on its cells. The deck has its own clock and reset lines with a period of 10/3 ns, and ``scripts/sine300.tcl`` fails if the decisions are not 300 MS/s apart.

``bypass`` runs two analog cores on the sine bench's 123.05 MHz input. In one of them each ladder tap L1 to L15 is shorted to its comparator-side tap T1 to T15 by a 1 by 1 um kit metal1 resistor (sky130_fd_pr__res_generic_m1), which is 0.13 ohm at tt and 0.08 to 0.20 ohm over the corners. Each core has its own supply, ground, reference and input routes and its own bias current, and its THERM, CLKD and RSTD pins carry the encoder's pin capacitance as in ``ramp``. The cores share only the ideal sources, the clock and reset buffers and the bench ground. ``scripts/bypass.tcl`` reads the tap-8 ladder-side ripple of each core as ``sine`` reads ladder_ripple_mv, over 8 settling and 32 measured samples. It prints ripple_gated_mv, ripple_bypassed_mv and their ratio ripple_ratio, and writes L8 and T8 of both cores with the gated core's latch clock over the measured samples to ``tap8.txt`` in its run folder.

The shared parts of the benches are in ``tb/``:

=====================  ==========================================================================
File                   Contents
=====================  ==========================================================================
feeds.spice            supplies, grounds, IBIAS, the 50 ohm input and the reference routes
clock.spice            the 250 MS/s clock and reset through kit buffers
loads.spice            the DOUT flip-flops, for the benches with the kit-cell encoder
harness.spice          the three files above, for ``power`` and ``convert_cells``
encoder_pins.spice     the encoder's pin capacitance on THERM, CLKD and RSTD (``sine``, ``convert``, ``ramp``, ``sine300``, ``bypass``)
encoder_cosim.spice    the encoder RTL through d_cosim with its bridges (``sine``, ``convert``, ``ramp``, ``sine300``)
convert_feeds.spice    the references' power-up step and the 16 mid-code input levels (``convert``, ``convert_cells``)
package_feeds.spice    supplies and grounds through bond wires with package capacitors (``package``, ``package_kelvin``)
=====================  ==========================================================================

Clock period as a harness parameter
   A .param for the clock period in the harness, 4 ns by default and 10/3 ns in ``sine300``, changed the time points of the other benches although the values were the same. The substituted pulse values differ from the literals in the last bit, so ``ramp`` at tt took 16,782 points against 16,779 and its record differed from the tenth digit on, with the same DNL and INL. The harness is now split into three files, and ``sine300`` includes the feeds and the loads with its own clock lines. The netlists that ``signoff`` writes for ``sine`` and ``convert`` are unchanged, and ``ramp`` with the shared encoder files gives the same record, byte for byte, as before the split.

Codes at marginal decisions in sine300
   The codes at a few of the 128 decisions change by one code with the maximum step. At 20 ps the codes come closest to the ideal codes (5 of 128 differ) when the input is taken 110 ps before each rising edge of the latch clock. At that instant every decision that changed lies within 2 mV of a transition level, which the full-scale input crosses in 7 ps, so any change of the time points can move it. Missing codes stay at 0 at every step. The deck takes the largest step tried, 2 ns, as ``ramp`` and ``convert`` do. Above about 1.6 ns the clock's breakpoints bind instead.

   The runs were made at tt with ``signoff sim signoff/littap.toml sine300 --corner tt`` on copies of the deck that differ only in the ``tran`` line. The runs at 40 and 200 ps used a first version of the deck that released RST_N 0.67 ns later.

   ==============  ===========  =========  ==============  ==========================
   Maximum step    Time points  Wall time  Missing codes   Decisions unlike 20 ps
   ==============  ===========  =========  ==============  ==========================
   20 ps           26,110       297 s      0
   40 ps           14,901       198 s      0               6
   100 ps          10,472       163 s      0               4
   200 ps          9,472        161 s      0               4
   500 ps          9,188        197 s      0               4
   2 ns            9,163        156 s      0               4
   ==============  ===========  =========  ==============  ==========================

   Wall times on this shared machine vary by up to half between runs of one deck (``bypass`` at ff_cold took 197 s and 123 s), so the 500 ps run is not slower because of its step.

Record length of bypass
   Scratch runs of ``bypass`` at tt and ff_cold with the record lengthened to 572 ns (128 measured samples, as in ``sine``) gave the same ripples over their first 32 measured samples as the committed deck, and within 0.03% over all 128.

   ========  ========  ==========  =============  =======
   Corner    Samples   gated (mV)  bypassed (mV)  ratio
   ========  ========  ==========  =============  =======
   tt        32        0.8224      4.4909         0.1831
   tt        128       0.8224      4.4924         0.1831
   ff_cold   32        1.0079      4.5283         0.2226
   ff_cold   128       1.0079      4.5283         0.2226
   ========  ========  ==========  =============  =======

   The 572 ns runs took 16,932 points in 531 s at tt and 17,620 points in 320 s at ff_cold, with other work on the machine.

   The gated ripple at tt agrees with ladder_ripple_mv of ``sine`` (0.81 mV). The shorted ladder's 4.49 mV is higher than the 2.52 mV of the scratch run in the design review, which was made with the first preamp pair. That pair fed 1/1.74 as much current into the tap as the present 28/0.3 pair.

Kit metal resistor model
   ngspice ignores the tref parameter of sky130_fd_pr__res_generic_m1 with a warning, so the resistor's temperature coefficients are taken from 27 C rather than 30 C. For a 0.13 ohm short this does not matter.

Figures
~~~~~~~

Each figure below is from ``signoff sim signoff/littap.toml BENCH --corner CORNER`` on the committed decks, with the extracted reference core and the schematic comparators, bias and clock driver. Each run had one thread, with at most one other run of these benches beside it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
     - Time points
     - Wall time
   * - sine300
     - tt
     - missing_codes 0
     - 9,163
     - 162 s
   * - sine300
     - ff_cold
     - missing_codes 0
     - 9,573
     - 237 s
   * - bypass
     - tt
     - ripple_gated_mv 0.822, ripple_bypassed_mv 4.491, ripple_ratio 0.183
     - 5,493
     - 111 s
   * - bypass
     - ff_cold
     - ripple_gated_mv 1.008, ripple_bypassed_mv 4.528, ripple_ratio 0.223
     - 5,700
     - 123 s

The CPU time of each run is within 2 s of its wall time. The other three corners were not run here. Each of these runs takes about a third of the 12.0 minutes of ``sine`` at ff_cold in CI or less, so neither bench should lengthen the CI run, whose longest run is that of ``sine``.

Model
-----

``model/littap.sv`` is a real-number model of the converter for Verilator. Comparator k decides on vin(t - delay_k) > tap_k + offset_k at the rising edge of CLK, and ``rtl/encoder.sv`` is instantiated to turn the 15 decisions into DOUT. The parameter file is read by the package in ``model/littap_parameters.sv``. ``make model`` builds the model with its two testbenches into ``build/model``. The model keeps the last 2 ns of VIN, so a comparator can sample before or after the clock edge. Its decisions are written 1 ns after the edge, so every delay must lie within 1 ns of zero.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Notes
   * - VIN
     - real
     - volts, held between changes
   * - CLK
     - logic
     - rising edge samples
   * - RST_N
     - logic
     - clears the encoder's two ranks
   * - DOUT[3:0]
     - logic
     - changes after the rising edge two cycles after the sampling edge

The parameter file is named by the plusarg ``+params=FILE``. Each line holds a name, an index from 1 to 15 and a number, and lines starting with ``#`` are comments. A missing file, a line that does not parse, an unknown name, a parameter given twice or one left out stops the simulation with ``$fatal``.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Block simulation (deck body in ``tb/``)
   * - tap
     - V
     - DC operating point of refcore with the benches' reference network (2 ohm and 1 nH to each reference, supplies through 0.5 ohm), loaded by 15 comparators with their own bias and the clock held low (``model_taps.spice``)
   * - offset
     - V
     - VIN - VREF at the turnover of each comparator alone, with its own bias, its reference from 2 ohm at its own tap and VIN from 50 ohm, searched to 0.1 mV over +-0.2 V (``model_offsets.spice``)
   * - delay
     - s
     - minus the aperture of each comparator alone against its clock pin, from a step of 1 LSB centred on its own threshold (20 ps edge, 50 ohm source), searched to 4 ps over +-0.5 ns about the clock source's midpoint (``model_delays.spice``)

``scripts/model_params.tcl`` writes these decks into the run folder with the header and netlist that signoff supplies, runs them and writes ``model_parameters.txt``. The 15 offset searches run in one deck of 15 comparators that share nothing (``tb/model_comparator.spice``), and so do the delays. The delay is taken against the comparator's own clock pin, so the model leaves out the common delay of the macro's clock driver, which shifts every sampling instant alike.

``agreement`` searches each transition to 0.01 LSB in two ways. On the transistors, the analog core is rewritten at run time from ``cells/core.spice`` (``model::split_core``) so that each comparator has its own input from 50 ohm. Each drawn slice carries its own stretch of the VIN rail, so the extraction splits the input wire with the comparators. Everything else, including refcore, bias, the clock driver, decaps and wire loads, is as in littap. THERM is loaded by MIM capacitors as in ``ramp``, and each decision is read from THERM after the third rising clock edge. On the model, ``tb/model_search.sv`` searches DOUT with parameters from the same corner's block simulations. The bench prints transition_error_lsb and worst_transition, and writes ``agreement.txt`` with the 15 levels on both sides.

``sndr`` makes the block simulations with the sample's own mismatch, runs ``tb/model_sine.sv`` on a coherent sine from 0.9 to 1.5 V in bin 511 of 1024 samples at 250 MS/s (124.755859375 MHz), and prints sndr_db and offsets_sigma_mv (the sigma of the sample's 15 offsets). The codes are written to ``sndr_codes.txt`` in the run folder. The input is updated on a 1 ps grid, which moves a sample by at most 0.23 mV. An ideal set of parameters gives 25.60 dB on this record.

Latency checked on the transistors
   In ``convert_cells`` at tt (``make convert-cells``: kit-cell encoder, extracted slices and reference core), the input steps to code 0 at 154 ns. The first sampling edge of the latch clock after the step is at 156.46 ns, and DOUT changes at 164.60 ns, 0.20 ns after CLKD rises at 164.40 ns, so the code appears after the rising edge two cycles after its sampling edge. The RTL encoder of the other benches gives DOUT 200 ps after CLKD by its d_cosim delay and bridge edge, which matches. The model's DOUT changes on the same rising edge of CLK, and the benches read it on the falling edge after it. With the first circuit's falling-edge ranks the code appeared 1.5 cycles after its sampling edge.

Parameter file read with ``$sscanf``
   Verilator's ``$sscanf`` returns -1 when a line ends before every conversion is made, whatever was matched, so a count could not tell a short line from a full one. The reader (package ``littap_parameters`` in ``model/littap_parameters.sv``) therefore splits each line into words and checks the index and the number character by character.

Control loops in ngspice
   In ``@vref$&k[dc]`` ngspice reads ``$&k[dc]`` as an element of the vector k, and ``@$name[dc]`` crashed ngspice 45. ``echo`` also prints only six significant digits. Every searched input is therefore an ideal source at its base level (tap, threshold or ideal transition) in series with a source that carries only the trial, which is altered by name (``alter vin$&k dc = ...``) and printed relative to its base. The search windows are held in the const plot, one scalar per circuit (``low$&k``).

Two definitions of the drawn comparator
   The decks of the block simulations and of ``agreement`` wrote the comparator's schematic after the sign-off netlist, which already holds the drawn slice's extraction under the same name. ngspice kept the first definition, so the extraction was simulated, but the result rested on that rule. ``model::parent`` now writes a parent only when the sign-off netlist does not define it. ``agreement`` at tt and ff_cold gave the same offsets and the same 0.023 and 0.033 LSB before and after the change (``signoff sim signoff/littap.toml agreement --corner tt,ff_cold``).

KLU on the comparator-area fault
   With the minimum pair drawn in the slice, every sample of the fault's ``sndr`` run stopped at its 4-minute limit in ``model_offsets.spice``. One search step took 110 s against about 2 s, with about 30 Newton iterations a time point. Each of the 15 comparators alone ran at about three iterations a point, and so did the schematic of the same slip, and the whole deck with sparse 1.3 in place of KLU took 334 iterations for the step. The offset and delay decks now select sparse 1.3. ``sndr`` at tt gave the same figures with either solver on the clean tree (25.035 to 25.117 dB over two samples), and the fault then gave 17.9 to 21.2 dB over its 10 samples. ``convert`` at tt took 301 s with sparse 1.3 against about 205 s with KLU, so the converter benches keep KLU.

Records written to the project root
   The first runs wrote their search records into the project root, because ngspice was started from the command's folder. ``model::simulate`` now runs ngspice in the run folder.

Rewrite stopped on a comment
   ``model::split_core`` refuses any use of VIN that it does not rewrite, and it first stopped on the comment line of ``cells/core.spice`` that names VIN. Comments are now left out of that check.

Block simulations over the time budget
   With the offset bench's 20 ps print step as the maximum step and a dfrtn_1 flip-flop on each output, the offset deck took 73 s and the delay deck 71 s at tt. A MIM capacitor of one D pin (as in ``ramp``) replaced the flip-flop, and the maximum step was raised. The offsets were unchanged by the load at tt, and with a mismatch draw (seed 3) a 200 ps maximum step gave the same 15 offsets as 20 ps within one 0.1 mV search step (two of 15 moved by one step). The delay itself does not converge with the step (58.1, 60.1, 63.0 and 64.5 ps at 200, 50, 20 and 10 ps maximum steps, nominal devices, each comparator sampling that long before its clock pin's edge), but with mismatch the differences between comparators moved by at most 1.5 ps between 50 ps and 20 ps. Shifting every delay of sample 1 by 3 ps moved its SNDR by 0.02 dB. The offset deck now takes about 16 s with a 200 ps maximum step, and the delay deck about 26 s with 50 ps.

Maximum step of the agreement search
   A 200 ps maximum step gave the same 15 thresholds at tt as 40 ps (32 s) and as 1 ns (44 s, slower from its Newton iterations), and reading the tenth decision in place of the fifth (41.5 ns) gave the same thresholds too, so the decisions have settled by the fifth edge. On the extracted slices the third decision (13.5 ns a step) gave the same 15 thresholds as the fifth at tt, ss_hot and ff_cold (scratch copy, ``signoff sim signoff/littap.toml agreement --corner tt,ss_hot,ff_cold``, against the CI run), and the search now reads the third. A corner's eight steps then took about 57 s in place of 94 s.

Agreement
~~~~~~~~~

The figures below are from a run of ``signoff run signoff/littap.toml --only faults -j 2``, whose run of the clean project covers every corner (extracted reference core, schematic comparators and bias, model with block simulations of the same netlists). The tt figure was first taken with ``signoff sim signoff/littap.toml agreement --corner tt``, with the same result.

.. list-table::
   :header-rows: 1

   * - Corner
     - transition_error_lsb
     - Worst transition
     - Transistor search, s
   * - tt
     - 0.0085
     - 14
     - 31.8
   * - ss_cold
     - 0.0254
     - 3
     - 37.8
   * - ss_hot
     - 0.0111
     - 15
     - 36.2
   * - ff_cold
     - 0.0710
     - 1
     - 47.2
   * - ff_hot
     - 0.0228
     - 2
     - 43.1

The search steps are 0.0078 LSB on each side, so a difference under about 0.01 LSB is not resolved. The run of the bench alone at tt took 62 s of wall time and 61 s of CPU time (taps 1.6 s, offsets 15.4 s, delays 15.4 s, transistor search 26.6 s).

Model against the transistors at ff_cold
   At ff_cold the difference follows the tap, from +0.071 LSB at transition 1 to -0.062 LSB at transition 15 (model minus transistors, in LSB: +0.071, +0.065, +0.058, +0.042, +0.036, +0.029, +0.023, -0.007, -0.014, -0.020, -0.036, -0.042, -0.049, -0.055, -0.062). Every comparator alone turns over 0.15 mV above its reference at ff_cold, whatever its tap. In the core, the thresholds lie about 2.5 mV below the tap at tap 1 and 2.8 mV above it at tap 15, an offset of roughly -10 mV for each volt of input common mode. Scratch copies of the agreement deck at ff_cold, each searched like the bench, narrowed the cause:

   - T1 stayed at its DC value (0.939543 V) within 1 uV over 41.5 ns of clocking, so the taps are not moved by the kicks.
   - With each comparator's reference taken from its own 2 ohm source at the model's tap in place of T_k, the thresholds did not change, so neither the tap voltage nor the gate and capacitor behind it is the cause.
   - The thresholds also stayed the same with 2 ohm inputs in place of 50 ohm, with 1 mohm supply and ground routes in place of 0.5 ohm, and with a bias block of its own for each comparator.

   What is left is the latch clock, which in the core comes from the clkbuf_16 driving 15 latches and the row wire, against a clkbuf_4 driving one latch in the block simulation, and the coupling along the row. In a waveform of comparator 1 with its input 1.04 mV below its reference, the preamp output stood at -6.3 mV before each edge, the first decision was right, and every later one was wrong. The row is met at every corner with the extraction as it is, so the block simulations were not changed.

SNDR
~~~~

``signoff sim signoff/littap.toml sndr --corner tt --samples 10 -j 2`` (schematic comparators and bias, extracted core) gave the figures below. It took 3.9 minutes of wall time for 7.4 CPU-minutes, about 45 s of CPU time a sample (taps 1.8 s, offsets 16.4 s, delays 26.3 s on average).

.. list-table::
   :header-rows: 1

   * - Sample
     - sndr_db
     - offsets_sigma_mv
   * - 1
     - 25.44
     - 2.26
   * - 2
     - 25.49
     - 2.86
   * - 3
     - 25.32
     - 2.34
   * - 4
     - 25.24
     - 3.41
   * - 5
     - 25.48
     - 1.72
   * - 6
     - 24.98
     - 2.71
   * - 7
     - 25.22
     - 3.21
   * - 8
     - 25.18
     - 3.01
   * - 9
     - 25.21
     - 3.99
   * - 10
     - 25.19
     - 3.58

Every sample draws its own offsets (sample 1 gives 0.73, -3.47 and -0.83 mV for comparators 1 to 3, sample 2 gives -3.17, -5.42 and -1.90 mV). Over all 150 comparators the offsets have a mean of 0.47 mV and a sigma of 2.91 mV, below the 3.43 mV of the offset bench (30 samples) and the 3.31 mV spread of the mismatch ramp's 150 transition levels (doc/mismatch_ramp.rst).

Offsets of the sndr bench against the offset bench
   The difference is the sampling of the offset bench's 30-sample figure, whose standard error is about 13%, and the model's offset search carries no bias. Comparator 1 of the offset deck (``tb/model_offsets.spice``) is the first comparator in its netlist, as the offset bench's one comparator is, so at a given seed both get the same mismatch draw, although comparator 1 is searched at tap 1 (0.94 V) and the offset bench at 1.2 V. ``signoff sim signoff/littap.toml sndr --corner tt --samples 20 -j 1`` and ``signoff sim signoff/littap.toml offset --corner tt --samples 30`` (schematic comparators and bias) gave the pairs below. They agree within 0.17 mV at every seed, which is about the two searches' combined resolution.

   ======  =====================  ====================  ============
   Seed    sndr, comp. 1 (mV)     offset bench (mV)     difference
   ======  =====================  ====================  ============
   1       0.73                   0.71                  +0.02
   2       -3.17                  -3.34                 +0.17
   3       -2.98                  -3.00                 +0.02
   4       -3.56                  -3.59                 +0.02
   5       0.83                   0.76                  +0.07
   6       4.74                   4.76                  -0.02
   7       -5.03                  -5.05                 +0.02
   8       5.32                   5.40                  -0.07
   9       -1.71                  -1.64                 -0.07
   10      5.22                   5.25                  -0.02
   11      -0.83                  -0.85                 +0.02
   12      6.10                   6.03                  +0.07
   13      -5.03                  -4.91                 -0.12
   14      1.03                   1.00                  +0.02
   15      0.24                   0.22                  +0.02
   16      -3.08                  -3.10                 +0.02
   17      4.44                   4.42                  +0.02
   18      -3.27                  -3.20                 -0.07
   19      3.08                   2.91                  +0.17
   20      -4.64                  -4.71                 +0.07
   ======  =====================  ====================  ============

   Over the 20 samples the 300 model offsets have a mean of 0.40 mV and a sigma of 3.03 mV, with a standard error of about 0.12 mV. The offset bench's 30 samples give 3.43 mV (standard error about 0.45 mV), its first 10 give 3.97 mV and its first 20 give 3.80 mV, which comparator 1 of the sndr bench repeats over the same 20 seeds. The design review's scratch runs found 2.83 mV for 300 model offsets at seeds 1 to 20, which this run did not reproduce, and a bench sigma that moved by at most 0.10 mV between input levels of 0.94 and 1.46 V. The 20-sample run took 16.8 minutes of wall time on one thread and gave an SNDR of 24.85 to 25.50 dB.


Comparator-area fault
   ``tests/faults/comparator_area.patch`` leaves the preamp pair at 0.42/0.15. On a patched copy of the project, ``signoff sim signoff/littap.toml sndr --corner tt --samples 10 -j 2`` gave an SNDR of 16.91 to 20.95 dB, below 23 dB in every sample, with the offsets at a sigma of 29.4 mV over the 150 comparators (largest 112.5 mV, inside the search window of 0.2 V). The run took 5.4 minutes of wall time for 10.3 CPU-minutes, about 62 s a sample.

littap
======

4-bit, 250 MS/s flash ADC hard macro in SKY130

Description
-----------

littap converts a single-ended input between 0.9 V and 1.5 V into a 4-bit binary code at up to 250 MS/s. The full scale is set by two buffered reference voltages, VREFP and VREFN, across a 16-segment resistor ladder (1 LSB = 37.5 mV with 1.5 V and 0.9 V). The input is sampled on the rising edge of CLK by 15 comparators at once, each a resistively loaded preamplifier, a StrongARM latch and an SR latch. A bubble-correcting encoder turns the thermometer code into DOUT[3:0], which changes after the rising edge of CLK two cycles after the sampling edge. It takes a majority vote of each comparator with its two neighbours and finds the code by a binary search of the voted thermometer, so a single bubble or sparkle costs at most one code.

Each ladder tap reaches its comparator through an always-on transmission gate. The ladder node, the gate's on-resistance and a MOS capacitor on the comparator side form a C-R-C pi-section, which low-passes the latches' kickback and the input's feedthrough on their way to the shared ladder and carries no DC current, so the static tap voltages are those of the ladder. The technique follows A Low-Noise and Small-Size DC Reference Circuit for High Speed CMOS A/D Converters (Hwang and Song), Sections II and III.

.. code-block:: text

    VREFP --R16--+--R15-- ... --+--R1-- VREFN      16 x 37.5 ohm ladder segments
                 | L15          | L1               ladder-side taps
                TG15           TG1                 always-on transmission gates
                 | T15 == Cc    | T1 == Cc         comparator-side taps, MOS capacitors
    VIN ------ comparator15 .. comparator1         preamplifier, StrongARM, SR latch
                 | Q15          | Q1
                 +---- THERM[15:1] ----> encoder --> DOUT[3:0]
    IBIAS --> bias --> VBN (15 preamplifier tails)
    CLK --> clock driver --> latch clock, encoder clock

.. figure:: refcore.png
   :width: 100%

   The drawn reference core: ladder segments with end dummies, transmission gates and tap capacitors at the comparator pitch (412 by 26 um, ``make picture``).

.. figure:: comparator.png
   :width: 30%

   One comparator slice at the tap pitch (24.84 by 76.4 um, ``make picture``): the preamplifier on VSSA at the bottom, the StrongARM and SR latch above it, and the metal4 supply buses that join when the 15 slices abut over the core.

Ports
-----

========= =========== ============== ===========================================================
Port      Direction   Level          Function
========= =========== ============== ===========================================================
VIN       analog in   0.9 to 1.5 V   input, 15 preamplifier gates in parallel
VREFP     analog in   1.5 V          top of the ladder, about 1 mA from a buffer
VREFN     analog in   0.9 V          bottom of the ladder, about 1 mA into a buffer
IBIAS     analog in   20 uA          bias current into the pin, sets 100 uA in each preamplifier
CLK       digital in  rail to rail   sampling clock, rising edge samples
RST_N     digital in  rail to rail   asynchronous reset of the encoder, active low
DOUT[3:0] digital out rail to rail   binary code, changes after the rising edge of CLK
VDDA      supply      1.62 to 1.98 V preamplifiers, bias, transmission-gate NMOS gates
VDDD      supply      1.62 to 1.98 V latches, clock driver, encoder
VSSA      ground      0 V            reference core, preamplifiers and bias
VSS       ground      0 V            latches, clock driver and encoder
========= =========== ============== ===========================================================

VSSA and VSS are separate nets in the macro, joined inside it only through a 6 ohm damping resistor, and the reference core sits on its own substrate region tied to VSSA. They must be joined outside the macro at the package or board ground.

Operating conditions
--------------------

=============================================== ================================================
Condition                                        Range
=============================================== ================================================
VDDA, VDDD                                       1.62 to 1.98 V
Temperature                                      -40 to 125 C
Process                                          tt, ss and ff with typical, high and low resistors and capacitors
CLK                                              250 MHz, high phase 40% to 60% of the period, 100 ps edges, from a kit clock buffer
RST_N release                                    0 to 1.0 ns after a falling edge of CLK
VIN source                                       50 ohm or less
VREFP, VREFN                                     buffered, each through at most 2 ohm and 1 nH of route
IBIAS                                            20 uA from a source of 1 Mohm or more
DOUT load                                        one kit flip-flop input per bit
=============================================== ================================================

The five corners that every bench runs are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, high resistors and capacitors), ss_hot (1.62 V, 125 C, high), ff_cold (1.98 V, -40 C, low) and ff_hot (1.98 V, 125 C, low).

Supply and ground connection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each comparator-side tap is held to VSSA by its capacitor above 7 to 25 MHz, so any voltage between VSSA and the ground of the reference buffers and the input source reaches the comparators as tap error. The macro closes its own switching current in about 220 pF of MOS decoupling, part of which ties VSSA to VSS. The pin routes ring against that decoupling near the clock's harmonics, and a ring at a harmonic falls on the same phase at every decision. Each supply pair therefore also carries a damping branch of 150 pF through 3 ohm, and a 6 ohm resistor joins VSSA to VSS, so that the ring is damped inside the macro and not by the resistance of the routes.

=============================================== ================================================
Connection                                       Condition
=============================================== ================================================
VDDA, VDDD, VSSA, VSS                            each on its own route of at most 1 nH and 0.5 ohm to the package
Supply sources                                   regulated, each through 0.5 ohm of board route to the package
Supply decoupling                                100 pF from VDDA and from VDDD to the package ground, at the package end of the route
VSSA and VSS                                     joined at the package ground
VIN and the references                           referred to that package ground
=============================================== ================================================

Any route up to those limits is allowed, the shortest and least resistive included. ``make package`` (Package record) runs the near-Nyquist sine with the same route on all four supply and ground pins: 1 nH with 0.5 ohm and with 0.01 ohm at all five corners, and 0.1, 0.3 and 0.6 nH with 0.01 ohm and 0.6 nH with 0.3 ohm at tt and ff_cold. The tap-8 error stays within its 5 mV in every one of them, at most 4.47 mV (ff_hot, 1 nH and 0.01 ohm), with no missing code. The ladder-side ripple stays within its 5 mV except at ff_cold with 1 nH and 0.5 ohm, where it reads 5.56 mV with the record's 35 ps simulation step and higher with finer steps (design notes, Time-step failure at the slow corners). The decoupling and damping are in the macro's schematic and are not drawn yet. The record's reference core and comparator slices are extracted from their layouts.

The reference buffers and the input source must not be referred to the VSSA pin through a sense route of their own, because that route carries their return current. With 1 nH and 0.5 ohm in it, the tap-8 error reached 5.04 mV and the ladder-side ripple 4.22 mV at ff_hot (Package record).

Electrical characteristics
--------------------------

Every figure in the table below comes from the clean-clone run of ``.ci/run`` whose results the README gives, through ``make datasheet``. Min and Max are taken over the corners that the row runs, which are the five corners except for the two stretch rows (tt, ss_hot and ff_cold) and the rows that name their corners, and Typ is the tt figure. A row measured at one corner only gives its corner in brackets. The converter benches feed each supply and ground pin through 0.5 ohm, with no inductance and no package, and the Package record gives the tap-8 error, the ladder-side ripple and the missing codes with the connection that Supply and ground connection states. The Netlist column says what was simulated: ``extracted`` or ``schematic`` as the sign-off run reports it. The converter benches (sine, power, sine300, ramp, convert, bypass) simulate the reference core and the 15 comparator slices as extracted from their layouts (capacitance only) with the schematic bias, clock driver and decoupling, and the sign-off run reports them as schematic even so. ``power`` runs the encoder as kit-cell transistors, and the others run it as its RTL through d_cosim with its pin capacitance. The offset rows and the preamplifier's gain, bandwidth and output common mode are taken on the extracted slice, and the tail margin on a schematic copy of the preamplifier beside it. The bias rows are schematic, with the drawn metal4 rail bus as kit resistors. The model rows (sndr, agreement) come from the real-number model, whose parameters are simulated on the same netlists (the extracted slices among them) at the bench's corner.

.. include:: characteristics.rst

The tap-8 error is the largest distance of the comparator-side tap 8 from its static voltage at the decision instants, which are the rising crossings of the latch clock through half the supply. The static voltage is read before the clock starts, with VIN at 1.2 V and the taps settled.

The 300 MS/s row runs at tt, ss_hot and ff_cold with the encoder as its RTL, and it counts missing codes only, so it says nothing of the encoder's timing or of ss_cold. 300 MS/s is not specified at ss_cold (1.62 V, -40 C). There the encoder's binary search between its two ranks is the path that binds, and the flow's worst setup slack at the slow Liberty corner, 0.454 ns at 4 ns on that path, would be about -0.21 ns at 3.33 ns. A scratch copy of ``sine300`` with the kit-cell encoder at ss_cold gave no code more than one away from the input, and DOUT settled 2.54 ns before the capturing CLK edge, so the transistors met 300 MS/s in that run. The kit's slow Liberty is slower than the transistor models there (design notes, Slow Liberty against the transistors), and the flow's slack is the figure to budget from.

The rows hold nominal devices except those that name mismatch samples. With mismatch, the ramp at tt over 10 samples (``make mismatch-ramp``, recorded in the Mismatch ramp record, schematic comparators) gives DNL between 0.125 and 0.312 LSB and INL between 0.131 and 0.318 LSB, and a transition-level sigma of 3.31 mV, against 3.43 mV of comparator offset sigma in the offset bench of the same run. In the CI run, on the extracted slices, the sndr bench's block simulations drew 15 offsets in each of its 10 samples, with a sigma between 1.71 and 3.19 mV per sample and 2.59 mV over all 150 offsets (mean 0.05 mV), each offset decided on the first clock edge after the operating point, against 3.00 mV (mean 0.14 mV) for the offset bench's 30 samples. On the schematic comparators the two were paired seed by seed: the first comparator of the sndr bench gets the same mismatch draw as the offset bench's comparator, the two offsets agreed within 0.17 mV over seeds 1 to 20, and the 300 model offsets of those 20 samples had a sigma of 3.03 mV (``signoff sim signoff/littap.toml sndr --corner tt --samples 20`` beside ``signoff sim signoff/littap.toml offset --corner tt --samples 30``, recorded in the design notes). The lower figure of 150 offsets is therefore the sampling of a 30-sample figure, whose standard error is about 13%, and not a bias of the model's offsets. The pairing was not repeated on the extracted slices.

.. figure:: dnl_inl.png
   :width: 70%

   DNL and INL against code from the ramp at tt (16 samples per code, so the figures lie on a grid of 1/16 LSB).

Timing
------

============================ ==============================================================
Event                         Timing
============================ ==============================================================
Sampling instant              rising edge of CLK
THERM capture (internal)      next rising edge of CLK
DOUT update                   rising edge of CLK two cycles after the sampling edge
Latency                       2 clock cycles (8 ns at 250 MS/s) plus the DOUT clock-to-output delay
CLK high phase                40% to 60% of the period
Reset                         RST_N low clears both encoder ranks and DOUT at once. Release it 0 to 1.0 ns after a falling edge of CLK, away from the rising edge on which both ranks capture.
Start-up                      codes are valid from 150 ns after VREFP and VREFN reach their levels, with IBIAS already at its level. The comparator-side taps charge through the gates, so earlier codes are wrong: in ``convert`` in the CI run a 1.2 V input still read codes 10 to 13 about 30 ns after the reference step, at every corner.
============================ ==============================================================

Every path inside the encoder and from DOUT to the user's register runs from one rising edge to the next, so the margins below do not depend on the duty cycle within its range. DOUT is meant for a register on the rising edge of CLK, one dfxtp_1 per bit clocked from the CLK pin. The flow's slacks are the worst over the high phase at 40% and at 60% of the period. They are taken against an output budget of 0.85 ns before the encoder's rising clock edge, which is the dfxtp_1 setup time at the slow Liberty corner (0.46 ns) plus the clock driver's delay at ss_cold (0.39 ns), by which the register's edge leads the encoder's, and a hold budget of 0. Each slack is therefore the margin left to that register after its own setup or hold time. The comparators' outputs reach the encoder's capture rank directly on CLKD, and their hold is taken on the transistors as the earliest THERM change after the capture edge at CLKD. The transistor DOUT figures are the times from a DOUT change to the rising CLK edge at the bench's DOUT flip-flops that captures it, and from that edge to the next change, with no setup or hold time taken off.

============================================  ==========  =========================================================
Figure                                        Value       Run
============================================  ==========  =========================================================
DOUT setup slack, ss_n40C_1v60 Liberty        2.309 ns    ``make flow`` (dout_setup_slow_ns), routed, 5% derate
DOUT hold slack, ss_n40C_1v60 Liberty         0.643 ns    ``make flow`` (dout_hold_slow_ns)
DOUT setup slack, ff_n40C_1v95 Liberty        2.883 ns    ``make flow`` (dout_setup_fast_ns)
DOUT hold slack, ff_n40C_1v95 Liberty         0.205 ns    ``make flow`` (dout_hold_fast_ns)
RST_N recovery slack, both Liberty corners    0.697 ns    ``make flow`` (recovery_slack_ns)
RST_N removal slack, both Liberty corners     0.849 ns    ``make flow`` (removal_slack_ns)
THERM after the capture edge, ff_cold         0.399 ns    ``convert`` in the CI run (therm_hold_ns), encoder RTL
DOUT settled before the capturing CLK edge    3.210 ns    ``convert_cells`` at ss_cold (dout_setup_ns), 16 input steps
DOUT held after the capturing CLK edge        0.317 ns    ``convert_cells`` at ff_cold (dout_hold_ns), 16 input steps
============================================  ==========  =========================================================

The transistor DOUT figures come from the run of ``make convert-cells`` (outside CI: ``convert``'s input with the kit-cell encoder and clock driver, extracted comparator slices and reference core), over every DOUT change from the first decision that the bench counts to the end of its record. Over the five corners that run gave 3.210 to 3.662 ns of setup and 0.317 to 0.726 ns of hold, with no wrong code, and scratch copies of it with the high phase at 40% and at 60% at ss_cold and ff_cold gave no wrong code either (design notes, Duty cycle on the transistors). THERM's figure comes from ``convert`` in the clean-clone CI run, on the same extracted slices and reference core with the encoder RTL and its pin loads, and the kit-cell run gave 0.401 ns there. The 16 mid-code input steps do not exercise the encoder's longest search paths, and a full-scale sine settles DOUT later: a scratch copy of the power bench's 117.19 MHz full-scale sine (32 samples) with the kit-cell encoder at ss_cold gave 3.185 ns. The 123.05 MHz sine of 128 samples was not run with the kit-cell encoder. The kit's slow Liberty is also slower than the transistor models at ss_cold (see the Slow Liberty entry of the design notes), so the flow's slack is the figure to budget from.

Model
-----

``model/littap.sv`` is a real-number SystemVerilog model of the macro for Verilator. Its module ``littap`` has the macro's logic ports and a ``real`` VIN. Comparator k decides on vin(t - delay_k) > tap_k + offset_k at the rising edge of CLK, from the input's history, and writes its decision 1 ns after the edge. The encoder RTL (``rtl/encoder.sv``) itself turns the decisions into DOUT, so the model has the transistors' latency: the code of rising edge n leaves on rising edge n + 2 and is read on the falling edge after it.

The 45 parameters come from a text file named by the plusarg ``+params=FILE``, one ``tap K VOLTS``, ``offset K VOLTS`` or ``delay K SECONDS`` line each for K from 1 to 15, with ``#`` comments. A missing, repeated or garbled line stops the simulation, and a delay must lie within 1 ns. ``tests/cases/model_ideal.txt`` holds an ideal converter. The agreement and sndr benches write the parameters that their block simulations find into ``model_parameters.txt`` in each run folder. The taps come from a DC simulation of the reference core with the benches' reference network and the comparators as load, each offset from a threshold search of that comparator alone with its reference from a buffered source at its own tap, and each delay from a search of the timing of a steep input step against the CLK pin's rising edge. ``scripts/model_params.tcl`` runs them at the bench's corner on the netlists that the sign-off run supplies.

``make model`` builds the two testbenches in build/model: ``model_search`` finds the 15 transition levels to 0.01 LSB, and ``model_sine`` converts a coherent 1024-sample sine (bin 511, 124.76 MHz at 250 MS/s). Each takes ``+params=FILE``.

.. figure:: spectrum.png
   :width: 70%

   Output spectrum of the model's near-Nyquist sine at tt, first mismatch sample of the sndr bench.

Ladder isolation
----------------

The gates keep the comparators' kickback and the input's feedthrough off the ladder. The bypass bench runs two analog cores on the same input and clock, one with every gate shorted by a kit metal resistor, and compares the ripple at the ladder side of tap 8.

.. figure:: tap8.png
   :width: 80%

   Tap 8 under the near-Nyquist full-scale sine at tt, ladder side (top) and comparator side (bottom), with the gates and with them shorted (bypass bench, 32 measured samples).

Unmet figures
-------------

The preamplifier gain is under its limit of 6 at the hot corners: 4.93 at ff_hot and 5.94 at ss_hot, against 6.29 at tt (preamp bench, extracted slice). At the crossings of the corner ranges it falls to 4.65 at ss_hot_rclow (ss devices, 1.62 V, 125 C, low resistors), which is the worst figure. With a fixed bias current, a tail held within 5% of five times IBIAS and the 1.2 V floor on the output common mode at ss_hot, the gain at ff_hot is bounded near 5.4 whatever the load resistors, and three attempts are recorded in the design notes. The comparator offset it feeds still meets its limit at both hot corners (offset rows above), and the row stays listed in ``signoff/pending`` with its worst figure.

A bias current that scales as 1/R of res_high_po, as a reference voltage across a res_high_po resistor gives, holds a gain of 6 at every corner once the load resistors are lengthened by about a fifth. This rests on one scratch run of the preamp bench at the five corners on the schematic with the earlier load of one 13.0 um unit a side, lengthened to 15.4 um (the drawn load is two 5.97 um units in series), in which the fixed 20 uA was replaced by the current of a fixed voltage across seven res_high_po units of the load's length, copied into the IBIAS pin (20 uA at tt, 16.9 to 23.7 uA over the corners, as the design notes describe). The gain was 6.01 (ff_hot) to 8.12 (ss_cold), the output common mode 1.202 V or more and the bandwidth 0.965 GHz or more. At the two 1.62 V, 125 C crossings it reached 5.83 and 5.84. With the present 13.0 um loads the same current gives 5.31 at ss_hot and 5.21 at ff_hot. The macro is specified and signed off with the fixed 20 uA.

The preamplifier output common mode holds its 1.2 V floor at the five corners (1.206 V at ss_hot) and misses it at two crossings inside the specification's ranges, both at 1.62 V and 125 C with high resistors and capacitors: 1.1919 V with ff devices and 1.1990 V with tt devices (``make crossings``, extracted slice, Crossings record). The load resistors are about 3% higher there than at ss_hot, because the kit narrows the poly with fast devices. Every code was right at both crossings. The mends tried are in the design notes, and the figure stays listed in ``signoff/pending``.

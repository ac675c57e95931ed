Design notes
============

Each entry is a failure met while the first circuit was built, with its cause and the fix that was taken. Every figure is from the schematic. A figure that names a bench comes from that sign-off bench at the corner named. The others come from scratch simulations of the block alone, at the corner named or else at tt, with the same models and ngspice settings. Those scratch decks are not kept in the project.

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
   A self-cascode bias left its reference device at 0.22 V drain voltage, at the edge of saturation, so the tails carried 112 to 121 uA. The reference is now a diode at the tail's mid-range drain voltage with a low-threshold cascode above it, and the tails carry 95 to 101 uA over the input range.

Tail out of saturation at ss_cold
   4/1 tail units left no margin at 1.62 V and -40 C with the input at 0.9 V. The unit was widened to 8/1 (0.100 V margin from the kit's Vdsat in a scratch operating point).

Preamp gain below 6
   With a polysilicon load and a fixed 100 uA tail, the output common-mode floor (1.2 V at 1.62 V with high resistors) caps the load drop at 0.42 V. At ff_hot the low resistors leave 0.325 V, and the pair's gm/Id of about 17 at 125 C gives a gain near 5.4 at best. The common-mode row is met and the gain row is listed as unmet: ``preamp`` gives 5.82 at tt and 4.44 at ff_hot, below the hand estimate, with the worst common mode 1.20 V at ss_hot. The offset still meets its row, because the latch term is about 1.6 mV at this gain.

Bias pin headroom
   The stacked cascode leaves the IBIAS pin at 1.48 V at ss_cold (1.37 V at tt), so a real current source feeding it has about 0.14 V at 1.62 V. The bench's source and its 1 Mohm do not show this.

Encoder
-------

Output stuck near 0.16 V
   ``write_cdl`` sorts the ports of the encoder by name, so a connection by position put THERM bits on DOUT pins. ``scripts/cdl.tcl`` now checks the port set and writes the header in a fixed order.

Power-domain cells in the netlist
   abc mapped a buffer to ``sky130_fd_sc_hd__lpflow_isobufsrc_1``, which belongs to designs with several power domains. lpflow and probe cells are excluded, as in the stock flow's platform.

No supply ports
   ``write_cdl`` wrote no supply ports until VDDD and VSS were created as special nets with ports before the power pins were connected.

Simulation
----------

Converter benches too slow
   The first ``convert`` run at tt with reltol=1e-4 and the default sparse solver took more than 11 minutes for 292 ns before it was stopped. With the default reltol and KLU, 24 ns of the same deck took 24 s against 59 s, and the whole ``convert`` ran in 4.5 minutes.

Timestep too small at the slow corners
   With KLU and the trapezoidal method, ``sine`` and ``ramp`` at ss_cold stopped at 272 ns, and ``ramp`` at ss_hot at 364 ns, with "Timestep too small" on a rising clock edge, where the clock source puts a breakpoint. A scratch run of the same deck at ss_cold with the gear method (and a 50 ps print step) ran through. The benches now run with ``method=gear`` at their 40 ps print step, and ``sine`` and ``ramp`` complete at all five corners in the full sign-off run.

Accuracy of the default tolerance
   ``sine`` at tt with reltol=1e-4 gave 0.426 mV of ladder ripple and 2.15 mV of tap error, against 0.424 mV and 2.12 mV at the default reltol (both with KLU and the trapezoidal method). The benches keep the default tolerance.

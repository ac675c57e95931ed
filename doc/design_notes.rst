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

Converter benches over the CI time
   The 40 ps print step of every ``tran`` also capped its time step, and every point of ``ramp`` carried the 1,096 transistors of the kit-cell encoder. ``convert`` and ``ramp`` now allow a 2 ns maximum step, and ``ramp`` runs the encoder as its RTL. ``sine`` keeps the 40 ps cap (see the next entry). Above about 1 ns the clock's breakpoints, 1.9 ns apart at most, bind instead of the maximum step, so 1 ns and 2 ns gave the same points within two. The run time follows the Newton iterations more than the points, because longer steps need more iterations and are rejected more often. CPU times on the shared machine varied by up to half for one deck (``convert`` at 40 ps took 168 s and 244 s), so the iterations are the firmer measure.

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

Ripple read from a 50 ps kick
   The ladder-side ripple of ``sine`` peaks about 0.45 ns after each falling clock edge, in a kick about 50 ps wide, and the script reads the peak from the points that ngspice writes. Any change of the step pattern therefore moves the figure. Over 52 to 100 ns at tt (scratch runs of ``sine`` cut to 100 ns) the peak read 0.510 mV with the 40 ps cap, 0.503 mV with 50 ps, 0.487 mV with 100 and 200 ps, and 0.527 mV with 10 ps. The tap error at the decisions in the same window read 1.509, 1.533, 1.518, 1.520 and 1.540 mV. The 40 ps cap itself thus reads the ripple about 0.02 mV low and the tap error about 0.03 mV low. A 50 ps cap saved nothing (83 s against 81 s for the 100 ns), and from 100 ps up the whole ``sine`` read the ripple 0.020 to 0.022 mV lower, so ``sine`` keeps the 40 ps cap. ``option trtol=1`` with a 200 ps cap read 0.529 mV and 1.535 mV, but took 136 s.

XSPICE lowers trtol
   With the d_cosim encoder, ngspice lowered trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"), and ``ramp`` with a 200 ps cap took 33,432 points against 17,979 with the kit-cell encoder. ``set xtrtol=7`` in the deck restores the default, which gave 17,401 points and the same codes (scratch runs at tt).

Encoder RTL without a timescale
   Icarus output reached ngspice only when the module had a timescale. In a scratch deck of the encoder alone, DOUT stayed at 0 without one. ``make cosim`` compiles a one-line timescale file ahead of ``rtl/encoder.sv``, which stays unchanged.

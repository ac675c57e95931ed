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

Layout
------

The reference core is drawn by ``layout/refcore.tcl`` from the PDK's Magic device generators. ``make layout`` runs it in Magic in batch and writes ``build/layout/refcore.mag`` and a GDS copy. The core is 412 um wide and 26 um high (10,712 um2), and ``doc/refcore.png`` shows it. Figures in this section are from the extracted layout unless they are marked as schematic.

The ladder is one row of 66 res_high_po_5p73 units at a pitch of 6.21 um, drawn by a single generator call. Every unit, the two end dummies included, therefore has the same heads, contacts and orientation. Each segment is four adjacent units. Odd taps join two segments at the top heads and even taps at the bottom heads. The current changes direction from one segment to the next, and no unit is turned. The taps are 24.84 um apart. The gates and tap capacitors are placed at this pitch, and the comparator row above the core must keep it too. Each dummy is shorted by a metal1 strip to its own end of the ladder.

Above each tap, the gate's PMOS (in its own n-well, with the generator's n-tap ring) and NMOS are placed side by side, and the tap capacitor above them is one four-finger nfet_01v8_lvt of 12/5 fingers in its own p-tap ring. The ladder-side wire rises in metal2 from its strap to a short metal1 bar that joins the ladder-side terminals of both devices and ties the PMOS well ring. The comparator-side terminals are joined in metal2 above the devices, and the tap leaves on one metal2 wire per tap through the middle of its capacitor to the top edge. VSSA runs in metal1 along the ladder ring and along the capacitor rings, and 16 metal2 straps join the two. VDDA runs in metal1 between the gates and the capacitors.

Every substrate tie (the ladder's guard ring and the capacitor rings) is on VSSA. The whole core is covered by 81/53 and extracted with capacitance only, so the core's substrate is the VSSA net in LVS. A scratch extraction of the core beside a substrate tap labelled VSS kept VSSA and VSS as two nets. Note that Magic returns the wiring's capacitance to the substrate (112 fF in all) to a substrate node that the sign-off ties to the simulation ground rather than to VSSA. Because both grounds reach the bench ground through 0.5 ohm, the difference is small.

``signoff/littap.toml`` gives refcore its layout, so every converter bench simulates the extracted core with the schematic comparators as its load. Note that a change to ``cells/refcore.spice`` then no longer reaches those benches until the layout is drawn to match. A scratch copy with the gate-tie slip applied to the schematic gave the same Ron at tt in ``gates`` as the clean tree.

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

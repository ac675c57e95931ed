Design review
=============

The plan went through three reviews before design work and a second review later, each made from the specification and the plan alone, by hand calculation and with no simulation. Every row carries the number of its finding in the design review. Rows 1 to 9 are the first reviews' findings. The second review's one case has no number there and stands as row S1 after row 9. Rows 10 to 16 come from a review of the first landed circuit, which read its netlists and benches and made short scratch runs of copies of them, and rows 17 to 23 from a review of the drawn core and the model, made the same way. Rows 24 to 28 come from a review of the plan beyond the specification (the drawn comparator slice, the power-down mode and the assembled core), made by hand calculation alone. Rows 29 to 35 come from a review of the drawn comparator slice, made from a clean-clone CI run and scratch runs of copies of the benches, and rows 36 to 44 from a review of the plan's changed sections, made by hand calculation alone. A finding whose fix belongs to a part not built yet has no row yet: findings 25 and 26 (the power-down mode), 32 and 35 (the decoupling's channel resistance and a range of package capacitors) and 38 (the whole macro's LVS). Row 44 records a fix taken into the plan for the power-down mode and names the bench that will cover it. The table keeps the failing case, its severity, the fix taken into the plan or the design (or the reason for none) and the bench, row or test that covers it. Every covering part is built except the power-down bench that row 44 names, and a row that still misses is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Signal feedthrough was budgeted 4 to 6 times too low. At tt, with the near-Nyquist sine crossing 1.2 V and comparator 8 balanced, about 3.7 uA flows into tap 8 through the pair's Cgs and Cgd. Through a few kilohms and 150 fF this gives 5 to 10 mV at the comparator side.
     - serious
     - The budget carries 4 uA, and each comparator-side tap has at least 1.5 pF of kit MOS capacitance, which bounds the node impedance at 123 MHz to 0.86 kohm for any Ron.
     - ``sine`` (``tap_error``, every corner); ``gates`` (``tap_impedance``, every corner)
   * - 2
     - Standard-threshold gates are both below threshold at tap 1 and tap 8 at ss_cold and 1.62 V, so the taps float.
     - serious
     - Gates of nfet_01v8_lvt and pfet_01v8_lvt, each PMOS in its own n-well tied to its tap.
     - ``gates`` (``gate_ron_tap1``, ``gate_ron_tap8``, ``gate_ron_tap15``, every corner); ``make crossings`` at the six crossings outside CI
   * - 3
     - Ron spreads 12:1 or more over taps and corners, so a gate sized for a Ron times Ccomp window at the slow corner passes about 7 mV of kick at tap 8 at the fast ones.
     - serious
     - The binding rows no longer rest on Ron because Ccomp bounds the node impedance. Ron is held between 2 and 20 kohm, and ff_hot is a CI corner.
     - ``sine`` (``ladder_ripple``, every corner); the three gate Ron rows
   * - 4
     - At a 1 kohm floor and 150 fF, the gates make kick ripple at tap 8 worse than shorted gates (2.4 mV against 2.0 mV).
     - minor (stretch row)
     - At least 2 pF per tap and Ron of at least 2 kohm, so less than 40% of the kick reaches the ladder.
     - ``bypass`` (``ripple_ratio``, stretch, every corner); the Ron floor in the gate rows
   * - 5
     - A model built from the ladder alone misses the drop in the reference feeds, up to 0.27 LSB at the end taps, which is more than the 0.1 LSB agreement limit.
     - serious
     - Every bench feeds the references through 2 ohm and 1 nH, and the model's tap simulation uses the same network and the comparator load.
     - ``tb/harness.spice`` (every converter bench); ``ramp`` (``inl``); ``agreement``, whose tap simulation uses the same reference network and comparator load
   * - 6
     - The offset of a 4 um2 pair is 3.9 mV, not 2.5 mV, so the total sigma is 5.0 to 5.5 mV and a 30-sample estimate can pass 6 mV by chance.
     - serious
     - Preamp gain of 6 or more at every corner, which holds the latch term to 2.5 mV, and a sigma target of 4.7 mV.
     - ``offset`` (``offset_sigma``, 30 samples); ``preamp`` (``preamp_gain``, every corner)
   * - 7
     - The 16-per-code ramp resolves 0.0625 LSB, so it can neither pass nor fail a 0.1 LSB agreement reliably.
     - serious
     - A separate bench searches each transition to 0.01 LSB on the transistors and on the model. The ramp stays for DNL and INL.
     - ``agreement`` (``model_agreement``), searching each transition to 0.01 LSB on the transistors and on the model
   * - 8
     - CI time was underestimated, because the encoder alone is about 1,000 transistors and linear searches cost about 50 CPU-minutes.
     - minor
     - Threshold searches in place of ramps, and the run time of each bench recorded in the README.
     - The run-time table in the README
   * - 9
     - A comparator-area fault at a quarter of the pair area leaves SNDR near 23 dB, so its catch depends on the seed.
     - serious (for the fault)
     - The planted slip leaves the pair at the generator's minimum size, which gives about 30 mV of sigma and about 16 dB.
     - The comparator-area fault (the preamp pair at the generator minimum, ``tests/faults/comparator_area.patch``) against ``sndr``
   * - S1
     - Every bench started with the taps settled by the operating point, so a gate that does not conduct (PMOS gates tied to VDDA, or a gate far too resistive at ss_cold) passed every row. The 1.5 pF tap capacitor holds a pre-settled tap through a 128 ns run.
     - serious
     - ``convert`` starts with both references at 0 V, steps them up, and counts codes from 150 ns after the step, at every corner. Ron is limited to 20 kohm at every corner by a project row, not only reported.
     - ``convert`` (``convert_tt``, ``convert``); the three gate Ron rows; the gate-tie fault, which ``convert`` catches with 30 wrong codes at tt (schematic, fault run of ``signoff run signoff/littap.toml``). The old bench with pre-settled taps was not simulated with the fault.
   * - 10
     - The macro's ground was ideal in every bench, and the tap capacitors shared it with the latches. At ff_cold, in a row of refcore, bias and 15 comparators with VSS through 0.5 ohm, the tap-8 error rose from 1.84 to 3.38 mV and the ladder ripple from 0.47 to 1.27 mV.
     - serious
     - littap has a quiet ground VSSA for refcore (tap capacitors, gate ties, ladder body), the preamps and bias. VSS keeps the latches, SR latches, clock driver and encoder. Every bench routes each ground pin to the bench ground through 0.5 ohm. The drawn core has its substrate ties on VSSA alone under the isolated-substrate marker, so LVS keeps the two grounds apart.
     - ``sine`` (``ladder_ripple``, ``tap_error``) at every corner on the extracted core with both ground routes; ``lvs`` of ``signoff/refcore.toml``
   * - 11
     - The bias block's lvt device was a diode stacked on the reference diode, not a cascode, and it lifted the IBIAS pin to 1.48 V at ss_cold, 0.14 V below a 1.62 V supply.
     - serious
     - A cascode mirror whose cascode gate sits a res_high_po drop above VBN, so the reference drain lands near the tails' drain with the input at 1.2 V. The IBIAS pin sits 0.37 V or more below VDDA.
     - ``bias`` (``bias_tail_error``, each tail within 5% of five times the pin current over 0.9 to 1.5 V; ``ibias_headroom``, at least 0.3 V), every corner
   * - 12
     - The preamp tail margin was 0.059 V at ss_cold against the plan's 0.1 V, and no row held it.
     - minor
     - One definition (the tail's drain-source voltage less the model's vdsat, input at 0.9 V), and a tail of ten 8/1 units at 10 uA each.
     - ``preamp`` (``preamp_tail_margin``, at least 0.1 V), every corner
   * - 13
     - The preamp gain was 4.44 at ff_hot against the project's own row of 6, because the low resistors leave about 0.32 V of load drop under the 1.2 V output common-mode floor with a fixed tail current.
     - minor while the offset rows hold
     - Three attempts, recorded in ``doc/design_notes.rst``. The kept one (a 28/0.3 pair) reaches 4.90 at ff_hot. Closing the row needs a bias current that tracks the load resistors, which the fixed 20 uA bench current does not allow. The row stays unmet and listed.
     - ``preamp`` (``preamp_gain``), every corner, listed in ``signoff/pending``; ``offset`` (``offset_sigma``, ``offset_sigma_ss_hot``, ``offset_sigma_ff_hot``, 30 samples each)
   * - 14
     - ``convert`` released RST_N on the same 0.1 ns as a falling clock edge, so every encoder flip-flop saw a recovery hazard.
     - minor
     - RST_N is released 4 ns after the clock starts, midway between two falling edges.
     - ``convert`` (``convert_tt``, ``convert``)
   * - 15
     - CI had 3 minutes of headroom against its 30-minute aim, with half of the specification's benches still to come.
     - serious (for the aim)
     - The longest benches start first. ``convert`` and ``ramp`` allow a 2 ns maximum step, and ``ramp`` runs the encoder as its RTL through d_cosim, because its rows rest on the comparators alone. ``sine`` keeps the 40 ps step, because its ripple peak is a 50 ps kick that a longer step reads 0.02 mV lower.
     - The run-time table in the README; the wall time of ``.ci/run`` on a clean clone
   * - 16
     - The comparators spread more in the converter than on the offset bench (5.97 mV over 90 transition levels of six mismatch samples, against 4.46 mV on the offset bench).
     - serious
     - ``make mismatch-ramp`` runs the ramp at tt over 10 fixed-seed mismatch samples beside the offset bench's 30, and ``scripts/mismatch_record.tcl`` writes the spread, DNL and INL of each sample to ``doc/mismatch_ramp.rst``. In the record's run at tt (schematic comparators, extracted core), the 150 transition levels of 10 samples spread with a sigma of 3.31 mV about a mean of 1.40 mV, against 3.43 mV for the offset bench's 30 samples in the same run, so no excess spread remains. The earlier excess was not traced to one cause. Since then the grounds were split, the latch was resized and the preamp pair was enlarged, and the two figures now agree within their sampling uncertainty (about 6% and 13%).
     - ``doc/mismatch_ramp.rst``, outside CI
   * - 17
     - With every supply and ground pin through 1 nH and 0.5 ohm and 100 pF from each supply to its ground outside the macro, the tap-8 error at the decisions reached 9.8 mV at tt and 18.0 mV at ff_cold, and the ladder-side peak 24.6 mV at ff_cold. The macro's rails bounced together against the ground to which VIN and the references were referred.
     - serious
     - The drive was current in the analog pins. The StrongARM's common-mode kick on the preamplifier outputs, about 1.3 mA at each falling clock edge, entered the analog domain and returned to VSS through the package, and 0.41 pF of decap cells could not hold the latches' charge of about 1 pC an edge. The core now holds about 220 pF of kit MOS decoupling: 99 pF from VDDD to VSS, 51 pF from VDDA to VSSA, and two cross sets of 36 pF from VSS to VDDA and from VSSA to VDDD, which give about 47 pF between the grounds. The datasheet's supply and ground connection gives the pin impedance under which the tap rows hold and asks for the references and VIN to be referred to the package ground.
     - ``make package`` at the five corners (``sweeps/package.toml``, outside CI), recorded in ``doc/package.rst``; the datasheet's supply and ground connection
   * - 18
     - The gain row's record overstated what is out of reach (one attempt scaled current, width and load together and could not move the gain) and understated its worst figure (4.66 at the ss_hot_rclow crossing against the 4.90 quoted).
     - documentation
     - The bound is written as the analysis (about 5.4 at ff_hot with the tail at five times IBIAS within 5% and the 1.2 V floor at ss_hot). The row carries three real attempts (28/0.3, 32/0.3, 13.1 um loads) as its out-of-reach records in ``signoff/out_of_reach/``, ``signoff/pending`` quotes 4.66 at ss_hot_rclow, and the datasheet notes the gain that an IBIAS scaling as 1/R of res_high_po gives.
     - ``preamp`` at five corners and the four crossings; the ``preamp_gain`` row and its pending entry
   * - 19
     - The datasheet promised about half a cycle of setup margin on DOUT, where sign-off showed 0.108 ns at the slow Liberty corner.
     - documentation
     - The datasheet gives the DOUT setup and hold slack at each Liberty corner from the flow, and the setup and hold margins at the bench's output flip-flops at ss_cold (1.095 ns and 2.803 ns, kit-cell encoder, extracted slices), from ``convert`` in CI at first and from ``convert_cells`` (``make convert-cells``, outside CI) since ``convert`` runs the encoder as its RTL.
     - ``flow`` (``setup_slack_ns``, per-corner DOUT slack in its log); ``convert_cells`` (``dout_setup_ns``, ``dout_hold_ns``); the datasheet's timing table
   * - 20
     - The output common-mode row said that it binds at the lower input, but at ss_hot it binds at 1.5 V (1.2030 V against 1.2228 V at 0.9 V), because the tail current rises with the input.
     - documentation
     - The row's wording, the README and the design notes say that it binds at the upper end of the input range and why.
     - ``preamp_output_cm``
   * - 21
     - The lower offset sigma of the sndr bench's 150 block-level offsets (2.91 mV against 3.43 mV) was explained as a 2.4-sigma effect.
     - documentation
     - Paired runs replace the claim. Comparator 1 of the sndr bench reproduces the offset bench's draw within 0.17 mV at each of 20 seeds, and 300 model offsets give 3.03 mV, so the gap is the sampling of a 30-sample figure and not a bias of the block simulation.
     - The design notes' record of the paired runs
   * - 22
     - CI took 31.2 minutes for 199 CPU-minutes on another machine, over its 30-minute aim, before the comparators were drawn.
     - serious (for the aim)
     - ``sine`` and ``bypass`` take a 200 ps maximum step, which reads the ripple peak about 0.02 mV low. The model's offset and delay decks use sparse 1.3, which kept the comparator-area fault from stalling. With the slices drawn, two clean-clone runs on 8 cores took 27.1 and 31.7 minutes (165 and 193 CPU-minutes), over the aim, so the CI time is listed in ``signoff/pending``.
     - The README's run-time table; the wall time of ``.ci/run`` on a clean clone
   * - 23
     - A first bench on a fresh clone stopped with "there is no file build/layout/refcore.mag", because the default make target built only the encoder.
     - minor
     - ``make bench`` builds the encoder netlist, its RTL for d_cosim, the drawn layouts and the model, and the README names it beside ``signoff sim``.
     - The README's command, run on a fresh clone
   * - 24
     - A 2 um metal1 rail fed at one end of the row would put slice 15 16 mV above the bias's ground and cut its tail by about 20%, and a capacitance-only extraction shows every tail equal.
     - serious
     - VDDA and VSSA run as a 10 um metal4 bus and VDDD and VSS as a 15 um metal4 bus, strapped into every slice, for under 0.4 mV from the middle of the row to either end at 0.1 mA a slice. The bias bench carries each 24.84 um bus segment as a kit metal4 resistor, with the feed and the bias at slice 8.
     - ``bias`` (``bias_tail_error``, every tail within 5% of five times the pin current, every corner)
   * - 27
     - The comparator-area fault changed the schematic alone, so once the slice was drawn the benches would simulate the extracted 28/0.3 pair and the fault would go uncaught.
     - serious (for the fault)
     - The patch draws the minimum pair in ``layout/comparator.tcl`` as well, and the fault builds the layout first. The patched slice matches its patched schematic in LVS.
     - The comparator-area fault against ``sndr``
   * - 28
     - Extracted slices add 20 to 35% to each converter time point, for 250 to 335 CPU-minutes in all with a wake-up record on the converter.
     - serious (for the aim)
     - As for row 22. The extracted slices cost about 22% more a time point in ``convert``. The wake-up record is left to a block bench of the power-down mode, which is not built yet.
     - The README's run-time table; the wall time of ``.ci/run`` on a clean clone
   * - 29
     - CI did not land on a slower or a two-core machine. On the review's machine a clean clone took 58.5 minutes and about 329 CPU-minutes and failed, with seven runs lost to time-outs set 1.4 to 2.2 times above the runs they guard, and 165 to 330 CPU-minutes is 83 to 165 minutes on two cores against CI's limit of 120.
     - serious
     - ``sine`` and ``convert`` run the encoder as its RTL, and power has its own bench at tt with the kit-cell encoder (``make convert-cells`` runs the kit-cell ``convert`` at five corners outside CI). The model's block simulations decide on the first clock edge with a coarser delay search, ``agreement`` reads the third decision, the RTL benches carry no DOUT flip-flops, ``ramp`` stops one LSB beyond the outer transitions and ``sine300`` takes 64 samples, with the stretch rows at three corners as the lock sets them. Every time-out is at least three times the slowest run of four clean-clone runs. ``.ci/run`` runs every configuration even when the tests or another configuration fail, and fails at the end. The last clean-clone run (commit 5c8fbbc) took 103.1 CPU-minutes and 16.5 minutes on eight cores. The aim of 100 CPU-minutes is not met and is listed in ``signoff/pending``.
     - The README's run-time table; the CPU time of ``.ci/run`` on a clean clone
   * - 30
     - The drawn slice's systematic offset was the clock's coupling into one latch node: CLK coupled 0.708 fF into LATP and 0.349 fF into LATN, because LATP's cross-coupled gate strap ran 0.4 um from the CLK rail and shielded LATN's, and the clock spine lay 0.22 um off the centre line. The 30-sample means were 2.49, 1.71 and 4.26 mV at tt, ss_hot and ff_hot, and INL rose from 0.130 to 0.192 LSB.
     - minor
     - The two straps lie on either side of the CLK rail, 0.62 and 0.60 um from its centre, and the clock spine steps onto the centre line. Equal coupling is the aim (0.813 and 0.764 fF now), because cutting only the larger couplings over-corrects.
     - ``signoff/comparator.toml`` (``offset_mean``, the 30-sample mean within 0.5 mV of zero at tt, ss_hot and ff_hot); the offset sigma rows
   * - 31
     - The preamp's output common mode missed its 1.2 V floor at crossings that were not run: 1.1919 V with ff devices and 1.199 V with tt devices at 1.62 V and 125 C with high resistors, on the extracted slice. The crossings paired high passives only with ff devices at 1.98 V and -40 C.
     - serious (a project row missed inside the specification's ranges)
     - The crossings gain ff and tt devices at 1.62 V and 125 C with high passives. The cause is the loads, whose res_high_po is about 3% higher at ff than at ss because the kit ties the poly width to the device corner. Four mends in the bias were tried: a wider or longer xm3 and a longer xr1 either missed another row or left under 0.3 mV and 0.1%, and a leakage shunt that met both rows rested on the model's off-state leakage and was not taken. The row stands in ``signoff/pending`` for the two crossings with its worst figure and holds at the five CI corners.
     - ``make crossings`` and the Crossings record; ``preamp`` (``preamp_output_cm``, every CI corner)
   * - 33
     - ``make package`` on the extracted slices stopped with "Timestep too small" at ss_cold and ss_hot, reported at the reset source's branch.
     - minor (bench)
     - The stops fell on falling edges of the clock source where the time points had drifted 104 ulps short of the breakpoint by rounding, and the forced 5.5e-21 s step did not converge. The package decks take a 35 ps cap, which puts a computed step on every breakpoint, and the Package record is regenerated on the extracted slices at all five corners. The ladder-side ripple of that bench reads higher with finer steps (5.14 mV at ff_cold with 10 ps), which is listed in ``signoff/pending``.
     - ``make package`` and the Package record; the design notes' table of steps
   * - 34
     - The encoder's half-cycle paths left no room for the clock's duty cycle. THERM was captured and DOUT launched on the falling edge, so at the slow Liberty corner each 1% of duty took 40 ps from DOUT's 0.108 ns of setup slack and from THERM's 0.17 ns: DOUT failed above 52.7% and THERM below about 46%, and the datasheet gave no duty range.
     - serious (integration)
     - Both encoder ranks capture on the rising edge, THERM on the edge after the sampling edge and DOUT one edge later, so DOUT changes two cycles after the sampling edge and every path has a whole cycle. The flow takes its slacks with the high phase at 40% and at 60%, and the datasheet states that range.
     - ``flow`` (``flow_setup_slack``, ``flow_hold_slack``, worst over both duty limits and both Liberty corners); ``logic``; ``convert`` and ``agreement``; the kit-cell ``convert`` at ss_cold and ff_cold with 40% and 60% duty outside CI (design notes)
   * - 36
     - With both ranks on the rising edge, a reset released 0 to 1.0 ns after that edge falls inside the dfrtp_1 removal time (0.22 ns at the fast Liberty corner in the flow's report, longer at the slow one), and OpenSTA checks removal by default.
     - serious
     - RST_N is released 0 to 1.0 ns after a falling edge in the constraint, the benches (0.4 ns after the source's falling edge) and the datasheet. The flow prints the worst recovery and removal slack of the 19 registers at both duty limits.
     - ``flow`` (``flow_recovery_slack``, ``flow_removal_slack``)
   * - 37
     - THERM's hold budget was taken against the registers' mean clock arrival, so the check could not see the clock tree ahead of the capture rank: at the fast Liberty corner one kit clock buffer takes 0.11 to 0.14 ns, and two levels leave THERM short by about 0.1 ns.
     - serious
     - The registers hang on CLKD with no tree (``flow/post_cts.tcl`` removes the tree that CTS builds), and THERM's budget is taken against the encoder's CLK pin. ``convert`` prints the earliest THERM change after the capture edge at CLKD at every corner.
     - ``flow`` (``flow_hold_slack``); ``convert`` (``therm_hold``, ff_cold and ff_hot, at least the kit's largest fast-corner hold time)
   * - 39
     - The CPU budget did not close with the levers the plan named. From 165 CPU-minutes, the RTL sine, the power bench and a cheaper delay search left about 131, the power-down mode change would add 13 to 26 at five corners, a flat extraction of the whole macro would put the kit-cell encoder back into every converter bench, and 120 CPU-minutes on a machine 2.3 times slower is 138 minutes on two cores.
     - serious
     - ``convert`` runs the encoder as its RTL as well as ``sine``, ``ramp`` and ``sine300``, with the kit-cell ``convert`` at the five corners kept as ``make convert-cells`` outside CI, and the stretch rows run at tt, ss_hot and ff_cold as the lock sets them. ``ramp``, ``convert`` and ``sine300``, whose rows read codes alone, run at a relative tolerance of 2e-3. The clean-clone run of commit 5c8fbbc took 103.1 CPU-minutes and 16.5 minutes on eight cores with nothing else running, and earlier runs of nearly the same benches took 105.2, 108.3, 104.8, 110.4 and 120.9 CPU-minutes. The 30-minute aim is met on eight cores only: on two cores of this machine the run would take at least 52 minutes, on two cores of a machine twice as slow about 103 minutes, and on one 2.3 times slower about 119 minutes, at CI's cut-off. The aim of 100 CPU-minutes is not met and is listed in ``signoff/pending``. The mode change at three corners and the drawn core simulated as one cell without the encoder belong to the power-down mode and the assembled core, which are not built yet.
     - The README's run-time table; the CPU time of ``.ci/run`` on a clean clone
   * - 40
     - Pin routes of 0.6 nH and 0.3 ohm, inside the datasheet's limits, gave 5.6 mV tap-8 error.
     - serious
     - A 3 ohm, 150 pF branch across each supply pair, 6 ohm between the grounds.
     - ``make package`` over the pin routes
   * - 41
     - The plan's overview still gave 1.5 cycles of latency, as did the datasheet's timing table and comments in the model and the clock harness.
     - minor
     - Two cycles in the README, the datasheet's description, ports and timing, the model's comment and the harness's reset comment.
     - The files named
   * - 42
     - With DOUT updated on the rising edge, the scripts' code reads 2.125 periods after the decision and the SystemVerilog benches' reads at rising edge n + 2 fall on DOUT's update edge, 25 ps clear at ss_cold at 250 MHz and ahead of the change at 300 MHz.
     - minor
     - Every script reads DOUT 2.5 periods after the decision, and the SystemVerilog benches read it on the falling edge after rising edge n + 2.
     - ``convert``, ``sine``, ``sine300``, ``ramp``, ``agreement`` and ``sndr`` (model searches), ``logic``
   * - 43
     - The plan said that parents are not listed, but the slice's row, the core and the macro are drawn cells that signoff must list to judge them.
     - minor
     - ``signoff/comparator.toml`` lists the row of 15 slices (``comparator_row``) as a cell of its own, with its layout and ``cells/comparator_row.spice``, beside the slice. The core and the macro are not drawn yet.
     - ``signoff/comparator.toml``: in the clean-clone run, DRC found no violation in ``comparator_row`` and LVS matched its 630 devices and 37 ports
   * - 44
     - An asynchronous PD edge inside the clock-gating cell's gate setup window (0.19 to 0.35 ns before a rising edge at the slow Liberty corner) could leave its latch unresolved and give a short clock pulse.
     - minor
     - Taken into the plan: PD is synchronised to CLK by two kit flip-flops ahead of the gate. The power-down mode is not built yet.
     - The power-down bench at ss_hot, with a PD phase 0.2 ns before a rising edge, once the mode is built

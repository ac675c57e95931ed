Design review
=============

The plan went through three reviews before design work and a second review later, each made from the specification and the plan alone, by hand calculation and with no simulation. Rows 1 to 9 are the first reviews' findings and row 10 is the second review's. The table keeps the failing case, its severity, the fix taken into the plan or the design (or the reason for none) and the bench, row or test that covers it. Where the covering part is not built yet, it is named and listed in ``signoff/pending``.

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
     - ``gates`` (``gate_ron_tap1``, ``gate_ron_tap8``, ``gate_ron_tap15``, every corner); the crossings outside CI are still to be run
   * - 3
     - Ron spreads 12:1 or more over taps and corners, so a gate sized for a Ron times Ccomp window at the slow corner passes about 7 mV of kick at tap 8 at the fast ones.
     - serious
     - The binding rows no longer rest on Ron because Ccomp bounds the node impedance. Ron is held between 2 and 20 kohm, and ff_hot is a CI corner.
     - ``sine`` (``ladder_ripple``, every corner); the three gate Ron rows
   * - 4
     - At a 1 kohm floor and 150 fF, the gates make kick ripple at tap 8 worse than shorted gates (2.4 mV against 2.0 mV).
     - minor (stretch row)
     - At least 2 pF per tap and Ron of at least 2 kohm, so less than 40% of the kick reaches the ladder.
     - ``bypass`` (``ripple_ratio``), not built yet; the Ron floor in the gate rows
   * - 5
     - A model built from the ladder alone misses the drop in the reference feeds, up to 0.27 LSB at the end taps, which is more than the 0.1 LSB agreement limit.
     - serious
     - Every bench feeds the references through 2 ohm and 1 nH, and the model's tap simulation uses the same network and the comparator load.
     - ``tb/harness.spice`` (every converter bench); ``ramp`` (``inl``); ``agreement``, not built yet
   * - 6
     - The offset of a 4 um2 pair is 3.9 mV, not 2.5 mV, so the total sigma is 5.0 to 5.5 mV and a 30-sample estimate can pass 6 mV by chance.
     - serious
     - Preamp gain of 6 or more at every corner, which holds the latch term to 2.5 mV, and a sigma target of 4.7 mV.
     - ``offset`` (``offset_sigma``, 30 samples); ``preamp`` (``preamp_gain``, every corner)
   * - 7
     - The 16-per-code ramp resolves 0.0625 LSB, so it can neither pass nor fail a 0.1 LSB agreement reliably.
     - serious
     - A separate bench searches each transition to 0.01 LSB on the transistors and on the model. The ramp stays for DNL and INL.
     - ``agreement`` (``model_agreement``), not built yet
   * - 8
     - CI time was underestimated, because the encoder alone is about 1,000 transistors and linear searches cost about 50 CPU-minutes.
     - minor
     - Threshold searches in place of ramps, and the run time of each bench recorded in the README.
     - The run-time table in the README
   * - 9
     - A comparator-area fault at a quarter of the pair area leaves SNDR near 23 dB, so its catch depends on the seed.
     - serious (for the fault)
     - The planted slip leaves the pair at the generator's minimum size, which gives about 30 mV of sigma and about 16 dB.
     - The comparator-area fault against ``sndr``, not built yet
   * - 10
     - Every bench started with the taps settled by the operating point, so a gate that does not conduct (PMOS gates tied to VDDA, or a gate far too resistive at ss_cold) passed every row. The 1.5 pF tap capacitor holds a pre-settled tap through a 128 ns run.
     - serious
     - ``convert`` starts with both references at 0 V, steps them up, and counts codes from 150 ns after the step, at every corner. Ron is limited to 20 kohm at every corner by a project row, not only reported.
     - ``convert`` (``convert_tt``, ``convert``); the three gate Ron rows; the gate-tie fault, which ``convert`` catches with 30 wrong codes at tt (schematic, fault run of ``signoff run signoff/littap.toml``). The old bench with pre-settled taps was not simulated with the fault.

Crossings
=========

The five CI corners pair slow transistors with low supply and high passives, and fast transistors with high supply and low passives. The crossings below are the other ends of the specification's ranges. They are defined in ``sweeps/crossings.toml``, outside ``signoff/``, so CI does not run them. Every figure comes from one run of ``make crossings`` (``signoff sim sweeps/crossings.toml gates preamp bias offset convert --corner ...``), with the schematic comparators, preamps and bias and the extracted reference core. ``bias`` was added to the target after that run and was run alone at the same four corners with the same command. ``offset`` runs with nominal devices here, so its figure is the systematic offset.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_hot_1v62
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ss_cold_1v98
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_cold_rchigh
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ss_hot_rclow
     - ss
     - 1.62 V
     - 125 C
     - low

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_hot_1v62
     - ss_cold_1v98
     - ff_cold_rchigh
     - ss_hot_rclow
   * - Wrong codes (``convert``)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Gate Ron, tap 1 (kohm)
     - 2 to 20
     - 7.84
     - 8.40
     - 5.32
     - 10.88
   * - Gate Ron, tap 8 (kohm)
     - 2 to 20
     - 6.04
     - 6.46
     - 4.54
     - 7.79
   * - Gate Ron, tap 15 (kohm)
     - 2 to 20
     - 4.66
     - 4.77
     - 3.58
     - 5.91
   * - Tap-8 impedance at 123.05 MHz (ohm)
     - 860 at most
     - 673
     - 664
     - 658
     - 678
   * - Preamp gain
     - 6 at least
     - **4.79, missed**
     - 7.69
     - 7.89
     - **4.66, missed**
   * - Preamp bandwidth (GHz)
     - 0.8 at least
     - 1.58
     - 1.31
     - 1.35
     - 1.53
   * - Preamp output common mode (V)
     - 1.2 at least
     - 1.297
     - 1.591
     - 1.585
     - 1.303
   * - Tail margin (V)
     - 0.1 at least
     - 0.228
     - 0.153
     - 0.202
     - 0.178
   * - Tail error (%)
     - 5 at most
     - 3.03
     - 3.49
     - 3.91
     - 4.24
   * - IBIAS below VDDA (V)
     - 0.3 at least
     - 0.546
     - 0.719
     - 0.716
     - 0.542
   * - Systematic offset (mV)
     -
     - 0.17
     - 0.12
     - 0.12
     - 0.17

Every block works at every crossing. The one miss is the preamp gain at the two hot crossings with low resistors, which is the same unmet row as at ff_hot (4.90) and for the same reason: the low resistors leave about 0.32 V of load drop under the 1.2 V common-mode floor with a fixed tail current. It stays listed in ``signoff/pending`` and is kept in the CI corners through ff_hot. The tail error is largest at ss_hot_rclow (4.24% against 3.65% at ss_hot), so that crossing has the least margin on the bias row.

.. ----------------------------------------------------------------------------
.. design_review.rst
.. Review findings of the channel plan and their coverage
.. ----------------------------------------------------------------------------

=============================
Readout channel design review
=============================

1. Scope
========

The channel plan was reviewed before design work by readers who had only the
specification and the plan. Each finding below was worked as a concrete case,
fixed in the plan, and is covered by a bench, row or test of this project. A
second reading of the plan and the specification added the cases of section 3.
No limit of the specification was eased by any fix.

2. First review
===============

The findings of the first review are listed below with the run that covers
each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A +1 count left its discard edge 5 ns to settle through the trim
       string, so Q+ and Q- differed by about 8% at one code.
     - Blocking
     - The pulse rests high at VTAP. A -1 count first drops it to VQL from
       the stiff bench level, so every edge through the string has 15 ns.
       Implemented in ``rtl/channel_logic.sv`` (pulse register reset to 1).
     - ``quantum`` bench figures ``q_pos_fc``, ``q_neg_fc``,
       ``asymmetry_pct``; rows ``full_scale_pos`` and ``full_scale_neg``.
   * - R2
     - The trim range did not reach the cap-low corner (code 64.6 needed).
     - Blocking
     - 125 fF MIM units, string recentred at VSL = 0.985 V and
       VSH = 1.241 V, window widened to 180 mV, search clamped to 0 to 63.
     - ``quantum_trimmed`` at ``ss_cold`` and ``ff_hot`` with
       ``trim_code`` printed; ``conversion_zero``.
   * - R3
     - Charge errors of one sign for both polarities were budgeted as
       trimmed.
     - Major
     - Same-sign terms held to 0.1% each, the trim centres the mean of Q+
       and Q-, and the quantum rows report the worse polarity.
     - ``quantum_trimmed``, ``quantum_mismatch`` (figure ``error_pct`` is
       the worse polarity) and ``asymmetry_pct``.
   * - R4
     - Count and residual were read at different instants.
     - Major
     - The counter steps on the charge edge. COUNT loads at sequence time 3
       or on an idle clock and raises LATCHED, and the bench reads VA at the
       clock edge that loaded COUNT.
     - ``conversion`` and ``full_scale`` benches through
       ``measure.latched_readings``; ``tests/test_measure.py``.
   * - R5
     - Mid-rail switches nearly stopped conducting at ss, 1.62 V, 0 C, and a
       reset with 4.8 uA flowing could push VA out of the window.
     - Major
     - Low-Vt devices for steering, reset, mux and pulse pull-up, with
       Ron Cinj <= 1 ns and the reset switch <= 10 kohm at ss, 1.62 V, 0 C.
     - ``full_scale`` rows at ``ss_cold``; the ``conversion`` bench asserts
       and releases RESET_A with +1.2 uA flowing and prints
       ``reset_offset_mv`` before the -1.2 uA window.
   * - R6
     - The top-plate time constant depended on the code, so the trim landed
       on a wrong code.
     - Major
     - Two-level mux, at most 3 kohm and 0.5 pF from tap to top plate.
     - ``quantum_trimmed`` at all three corners, whose codes lie near both
       ends of the range.
   * - R7
     - The leakage budget did not add up, and a detector shunt drew 90 pA.
     - Major
     - n+ on the summing node held to 3 um2 and 10 um of edge, balanced by
       p+. The detector is a current source with 10 pF and no shunt.
     - ``leakage`` and ``leakage_mismatch``, on the detector capacitor only
       (``benches/leakage.sp``).
   * - R8
     - CI time rested on an unmeasured ngspice rate.
     - Minor
     - The rate is measured and CI wall time printed.
     - ``.ci/run`` prints ``CI wall time``; the README states the rate.

3. Second review
================

A second reading of the plan and the specification, with no simulation,
raised the six cases below. Each was run on the shortest bench that shows it
or put into the description of the part that will answer it. The table
gives the outcome of each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Outcome
     - Fix or reason
     - Covered by
   * - S1
     - Offset and steering injection move Q+ and Q- apart, and the trim
       centres only their mean, so mismatch can leave the worse polarity
       beyond 0.5%.
     - Fixed
     - A 5-bit offset trim of the amplifier (``circuits/offset_dac.spice``),
       set by the trim search together with the gain code, nulls Q+ - Q-
       on every die (section 4, R10).
     - ``quantum_mismatch``, with ``offset_code`` and ``asymmetry_pct``
       printed for every sample.
   * - S2
     - No bench runs the full-scale rows on the extracted core, so layout
       resistance at the steering switches could pass unseen.
     - Fixed in part
     - The core is drawn (``layout/core.tcl``) and ``signoff/channel.toml``
       gives it its layout key, so every channel row, the full-scale rows
       at both polarities and every corner among them, simulates the
       extracted core. The extraction is capacitance only, so wiring
       resistance at the switches is still not simulated. An estimate from
       the drawn wires (``doc/datasheet.rst`` section 10) puts it at 18 to
       58 ohm a path, above 1% of the steering switch. The steering
       block bench runs on the extracted core too, and found the first
       drawn driver's gap and charge out of budget (``doc/failures.rst``
       6.8).
     - ``full_scale_pos``, ``full_scale_neg``, ``steering_gap_to_sum``,
       ``steering_gap_to_ref`` and ``steering_injection`` on the extracted
       core.
   * - S3
     - The model bench would compare the model with the block runs that
       set its parameters.
     - Fixed
     - The model bench (``benches/model.py``) sets the model from block runs
       alone (steering, amplifier, comparator, reset switch and tap levels),
       trims it by the tester's procedure, and then runs the whole channel
       on transistors at the same corner and codes. That run sets no figure
       of the model.
     - ``model_agreement`` at every corner; the planted bias fault
       (``tests/faults/tail_diode_five_units.patch``) moves it to -14.3%
       and ``model_linearity`` to 4.3% at tt (``signoff sim``, commit
       970698e).
   * - S4
     - A full-scale bench that trims at the row's supply and temperature
       hides the drift from the trim condition.
     - Fixed
     - Every command bench uses the trim at 27 C and 1.8 V for its process
       corner (``benches/trim.py``), then measures at the row's conditions
       with that code. The quantum bench and the conversion bench search
       for the codes themselves; the drift runs and the 100 MHz full-scale
       runs take them from the trim record (``benches/trim_codes.txt``),
       which the quantum bench checks against its own search at every
       corner in the same run. The 125 MHz full-scale runs search at their
       own clock.
     - ``full_scale`` rows at ``ss_cold`` and ``ff_hot``;
       ``tests/test_harness.py`` checks the header override; the
       ``trim_record`` row.
   * - S5
     - The 5 ns preparatory fall of a -1 count passes through the driver
       and the VREF-side switch in series; at 1.5 ns the unmoved charge is
       taken from the summing node.
     - Fixed
     - The VREF-side gate is sized so that the driver NMOS and that gate
       settle Cinj with 0.61 ns at ss_cold, against 0.7 ns (block bench of
       the steering switch).
     - ``asymmetry_pct`` of the ``quantum`` bench; ``full_scale_neg``.
   * - S6
     - The power row counted the transistors only but used the whole
       channel's 2.2 mW.
     - Fixed
     - ``power_mw`` adds the routed logic's power at full-scale activity
       (``flow/logic_power.txt``) to the measured transistor power.
       ``transistor_power_mw`` and ``logic_power_mw`` are printed beside it.
     - ``power`` row, ``benches/full_scale.py``; the ``flow`` bench checks
       the record against a fresh run (``logic_power_record`` row).

4. Review of the offset trim
============================

The first landing missed ``quantum_mismatch``, so the plan gained an offset
trim of the amplifier and a measured CI budget. One reader who had no part
in that change read it against the specification and the plan and raised
the four findings below. Each is covered by the run named in the table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - The CI time did not add up: 32 trimming runs of 2 x 2.8 us, and a
       drift row that trimmed again for every pairing.
     - Major
     - KLU solver in every channel run. Trim windows cut from 1.0 to 0.5 us
       after the comparison recorded in ``doc/failures.rst`` (5.4). The
       drift row trims once a corner and measures its four pairings side by
       side.
     - ``.ci/run`` prints wall and CPU time; the README gives the split;
       ``make trim-method`` (``studies/trim_method.toml``) compares the
       trim's count readings with the latched readings and a long record
       at every corner and mismatch sample (``doc/failures.rst`` 5.10).
   * - R10
     - The offset range fell short and was centred on zero.
     - Major
     - A fixed pre-injection of 3 units out of FOLDR centres code 16 on the
       mean asymmetry of the extracted channel. Codes 0 to 31 move the
       summing node over -3.7 to +3.0 mV in 0.22 mV steps at tt. The step
       follows the amplifier's gm (0.18 mV at ss_cold), so the span misses
       the plan's 16 x 0.24 mV, which stays pending.
     - ``offset_dac`` bench (step, ends and centre at every corner); the
       ``quantum`` bench prints ``offset_code`` for every sample.
   * - R11
     - The full-scale offset of the summing node is a gain error, not
       asymmetry, and the offset trim cannot null it.
     - Minor
     - The ``quantum`` bench prints the charge per count at 4.8 uA
       (``q_full_scale_pos_fc``, ``q_full_scale_neg_fc``,
       ``full_scale_error_pct``) beside the one at the 2.4 uA trim current.
     - ``quantum`` bench at every corner; ``model_linearity`` when the
       model is built.
   * - R12
     - The offset trim at an end code could cost phase margin.
     - Risk
     - The trim switches on the folding nodes are minimum devices, and the
       two branches together lose the same current at every code, only
       its split moving.
     - Row ``phase_margin_offset_ends`` of the project's own
       (``loop_gain`` at codes 0 and 31, 1 to 50 pF, every corner).

The offset trim departs from the plan in three details, none of which eases
a limit. The step is 0.22 mV rather than 0.24 mV, because the unit sink
carries 0.48 uA. The bits are built of 31 repeated unit devices (W = 1 um,
L = 6 um) rather than five binary widths, because below 4 um the current
per um of width falls with width and the binary widths gave a jump of one
step at the most significant bit. The range is given as the move of the
summing node against VREF, which is the sign opposite to the plan's input-
referred correction. The pre-injection was first sized at 8 units on the
schematic and cut to 3 once the extracted channel's offset codes sat about
three codes above the centre (``doc/failures.rst`` 4.6).

5. Review of the built channel
==============================

One reader who had no part in the design read the built channel's
netlists, benches, logic and datasheet against the specification, and
found three faults that no row sees (B1 to B3, over the detector range, the
input range and the LATCH timing) and six lesser findings. Each is listed
below with the test or run that covers it. L1 to L3 were mended with the
cut of CI time, the others with the operating range of the channel.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - ``conversion_zero`` read the net count of the zero-input window, so a
       +1 and a -1 count would pass as zero.
     - Minor
     - The conversion bench counts every rise of the steering select in
       the window, one a count of either sign, and prints the net count
       beside it (``zero_net_count``).
     - ``conversion_zero`` (figure ``zero_counts``);
       ``tests/test_measure.py`` (steering pulses and count readings).
   * - L2
     - The bench drove RST_N, RESET_A and LATCH at the corner's supply while
       the drift runs simulate another.
     - Minor
     - The channel deck writes every bench control, offset pin and trim
       pin between 0 and ``{vdd}``, which the run's header sets
       (``benches/harness.py``).
     - ``quantum_drift`` at every corner; ``tests/test_harness.py``.
   * - L3
     - The trim search took the offset step from two runs at different gain
       codes, so the top-plate part of Q+ - Q- read as offset step
       (``doc/failures.rst`` 5.8).
     - Minor
     - The second trim run moves the offset code by twelve codes while the
       negative input goes on, and the search reads the step from the
       change of Q- at one gain code.
     - ``asymmetry_steps`` of the ``quantum`` bench at every corner;
       ``tests/test_measure.py`` (lever step).
   * - B1
     - The detector range of 1 to 50 pF was claimed but only the phase
       margin rows ran it. At 50 pF the summing node is not settled when
       the steering leaves it, so part of each count goes to VREF, and a
       reading at the load edge misses the part still on the detector.
     - Major
     - Rows of the project's own at 1 and 50 pF with the codes trimmed
       with 10 pF: the charge per count within 0.5% and counts plus
       residual at +-4.8 uA within 2%, at every corner. Both are met
       without a change of circuit or sequence: at 50 pF the charge per
       count is about 0.1% below its 10 pF figure at every corner (worst
       -0.27% against 200 fC, tt). The first run read -1.02% from
       readings at different states of the node, a fault of the bench
       (``doc/failures.rst`` 5.13). The datasheet gives the charge per
       count and the load-edge miss at 1, 10 and 50 pF (section 3.1).
     - Rows ``quantum_detectors`` and ``full_scale_detectors`` (quantum
       and full_scale benches with ``detectors = "1p 50p"``, every corner);
       ``tests/test_measure.py`` (settled readings, load-edge miss).
   * - B2
     - Above 5.0 uA charge was lost with no flag.
     - Major
     - ``channel_logic`` raises OVR after 16 back-to-back counts of one
       polarity, loaded with COUNT and restarted at each load; the d_cosim
       wrapper, the channel, the model and the datasheet carry it.
     - Row ``logic_bench`` (OVR clear at +-4.8 uA, set within 1 us at +-6 uA,
       charge counted or flagged, nominal figures); row
       ``logic_bench_corners`` (the same bench at each corner's model
       figures, model bench); rows ``over_range_flag`` (transistors at
       +6 uA, tt) and ``over_range_clear`` (full-scale runs, every corner);
       ``logic_reset`` (OVR known after reset).
   * - B3
     - A short LATCH pulse was lost and close pulses merged, while the
       datasheet called LATCH asynchronous.
     - Minor
     - The datasheet states LATCH's least high and low times (two clocks)
       and spacing (more than four clocks between rising edges), and what
       shorter pulses do (section 3.3). The logic is unchanged.
     - Row ``logic_bench``: trains of the least times at every phase and
       while idle, never lost; shorter cases printed, not judged, in the
       bench's log.
   * - L4
     - The phase margin was judged only with VA near VREF.
     - Minor
     - ``benches/loop_gain.sp`` sets VA through a DC source in series with
       its 1 Gohm operating-point path and prints the level it reaches.
     - Row ``phase_margin_output_range`` (VA = 0.70, 0.90 and 1.09 V, 1, 10
       and 50 pF, every corner); ``make crossings`` (``doc/crossings.rst``
       3.8); ``tests/test_loop_probe.py`` (level source).
   * - L5
     - The 125 MHz stretch rows read met while the flow timed the logic at
       10 ns only.
     - Minor
     - The flow bench times the same routed logic at 8 ns at the slow and
       fast corners with the 5% derate. The counter step is written as
       toggles under a prefix AND, since the adder missed 8 ns at the slow
       corner.
     - Rows ``flow_setup_slack_8ns`` and ``flow_hold_slack_8ns``.
   * - L6
     - The low comparator, whose input pair sees VTHN and VA at 0.81 V, was
       not characterised, and the model copied the high comparator's
       figures for it.
     - Minor
     - The low comparator has its own decks (offset, decision at 5 and
       1 mV, kickback, and offset over ten samples), and the model takes
       the offset and decision time of each comparator from its own deck.
       Examining the two outlying offset samples of the high comparator
       led to a larger input pair and latch (``doc/failures.rst`` 3.5).
     - Rows ``comparator_low_decision``, ``comparator_low_offset`` and the
       stretch rows at 1 mV; the model bench's block runs;
       ``tests/test_model.py`` (comparator figures).
   * - L7
     - ``model_agreement`` compared the model with transistors at the trim
       current only.
     - Minor
     - The model bench also compares at +-4.8 uA, with a transistor run as
       short as the one at the trim current, and prints the worse of the
       two as ``agreement_pct``.
     - Row ``model_agreement`` (figures ``agreement_trim_pct`` and
       ``agreement_full_scale_pct`` beside it); ``tests/test_model.py``.


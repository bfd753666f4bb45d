.. ----------------------------------------------------------------------------
.. failures.rst
.. Design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=========================
Design failures and fixes
=========================

Each note names the block, what failed, the cause and the fix. Figures are
from schematic runs in plain ngspice unless a note says otherwise.

1. Channel
==========

1.1 Summing node floating at the operating point
   The first whole-channel run started with IN at 1.98 V and the integrator
   railed when the reset opened. Cause: d_cosim drives its outputs low until
   the logic first evaluates, and a low reset output opened the integrator
   reset, so IN had no DC path. Fix: every logic output is low in the idle
   reset state (``pulse_n``, ``steer``, ``reset_int_n``), and the interface
   inverts where the block needs the other sense.

1.2 Registers missed the asynchronous reset
   The pulse and reset registers started at zero rather than at their reset
   values, because Verilator starts registers at zero and sees no falling
   edge on ``rst_n`` at time zero. Fix: every register's reset value is zero,
   so the zero start and the reset state are the same.

2. Amplifier and bias
=====================

2.1 Phase margin 41 to 44 degrees at 1 pF
   The first plain folded cascode (pair 600/0.5, low-Vt cascodes at
   L = 0.5) had too little margin. Cause: feedback through the pair's
   gate-drain capacitance onto the folding node, and slow folding and mirror
   nodes. Fix: low-Vt cascodes on the input pair, 0.35 um PMOS cascodes,
   0.7 um sinks and 250 fF of MIM on the output.

2.2 Gain 57 to 60 dB
   Cause: short low-Vt PMOS cascodes have an intrinsic gain of 14 to 26, and
   the pair's output conductance loaded the folding node. Fix: the input
   cascodes, giving 63.5 to 65 dB.

2.3 Offset sigma 0.80 mV
   Cause: 8/0.7 mirror sinks dominated the mismatch. Fix: sinks 12/0.7 and
   pair 700/0.7, giving 0.52 mV over ten seeds.

2.4 Input pair at the edge of saturation
   A 40 um input cascode with its gate diode at L = 3 left 0.08 V across the
   pair at ss_cold. Fix: 50 um cascode and the VBNC diode at L = 4, giving
   0.15 V.

2.5 Output swing lost to the cascode bias
   A low-Vt 1/1 VBPC diode left 0.42 V across the folding sources. Fix: a
   2.5/1 diode.

2.6 Gain below 60 dB at the top of the output range
   The ``ota`` bench (core with Cint, detector and comparators, offset code
   16) gives 55.1 dB at VA = 1.20 V and 61.2 dB at 1.10 V at ss_cold, and
   46.4 dB and 53.8 dB at the ff, 85 C, 1.62 V crossing, on the schematic
   and within 0.1 dB on the extracted core. It meets 60 dB over 0.60 to
   1.20 V at tt (62.3 dB) and ff_hot (63.6 dB). Cause: at 1.62 V and VA =
   1.20 V only 0.42 V is left for the folding source and its cascode. At
   ss_cold FOLDR sits at 1.33 V, so the source has 0.29 V and the cascode
   0.13 V, and both leave saturation. At the ff crossing the cascode has
   0.09 V. Fix: not made in the amplifier yet; the miss stays listed as
   ``ota_gain_at_top``.

2.7 Offset trim span short of 16 codes of 0.24 mV a side
   The ``offset_dac`` bench (core in unity feedback through its closed
   reset, all 32 codes) gives the spans below, on the schematic and within
   0.01 mV on the extracted core. The trim is monotonic at every corner and
   in ten mismatch samples (smallest step 0.18 mV).

   =========  =========  ===========  ===========  ==========
   Corner     Step (mV)  Below (mV)   Above (mV)   DAC (uA)
   =========  =========  ===========  ===========  ==========
   tt         0.212      3.46         3.25         18.2
   ss_cold    0.184      3.00         2.82         16.5
   ff_hot     0.257      4.18         3.92         19.5
   =========  =========  ===========  ===========  ==========

   Cause: five bits with the centre on code 16 leave 16 codes below it and
   15 above. The step is the unit current over gm, and the unit current,
   a copy of IBIAS in 6 um long devices, falls at ss while gm rises. Fix:
   not made. The span above the centre is too short for the extracted
   core's injection (note 4.8).

3. Comparator
=============

3.1 Decision stuck at the previous state
   The SR latch sat directly on the StrongARM outputs, and its input
   capacitance changed with the state it held, giving over 5 mV of
   hysteresis. Fix: buffer both outputs with low-threshold inverters into a
   NOR SR latch; hysteresis is now 0.03 mV.

3.2 Offset under the estimate
   The kit model scales mismatch by 1.18 at 4/0.5 and 1.73 at 1/0.3, which a
   hand estimate missed, and the first cut gave 4.3 mV. Fix: input pair
   4/0.75 and cross-coupled NMOS 1/0.5, giving 3.47 mV.

3.3 Kickback of 7 to 10 fC a strobe
   It moved the trip point by 3.6 mV with VA on 2 pF through 10 kohm. Fix:
   half-size dummies switched by CLK, giving 3.9 fC and a 0.9 mV shift.

3.4 Ten-sample offset sigma moved with the core's netlist
   The ``comparator`` bench gave an offset sigma of 2.65 mV over its ten
   fixed-seed samples with the core's schematic, then 4.43 mV and 3.33 mV
   with two successive extractions of the core, for the same comparator.
   Cause: ngspice draws mismatch in netlist order, so any change in the
   core's devices gives the comparator other draws, and a sigma from ten
   samples is uncertain by about a quarter. Thirty samples on the
   extracted core gave 3.55 mV (``signoff sim ... comparator --corner tt
   --samples 30``), as the estimate of note 3.2. Fix: none in the
   comparator, which met its 5 mV budget with every draw until the one
   below.

3.5 Two comparator samples at +12.0 and -14.4 mV
   Once the offset trim lost five pre-injection units, the CI run of commit
   798b307 drew ten new samples and the comparator bench read an offset
   sigma of 6.63 mV, with two samples at +12.0 and -14.4 mV and the other
   eight within +-4.1 mV. The same draw moved the amplifier's offset sigma
   to 0.704 mV against its 0.7 mV budget (0.548 mV on the previous draw).
   Cause: real offsets of the sized devices, not the bench. The sweep trips
   cleanly in both samples. Their draws put the input pair at +9.94 and
   -8.40 mV and the cross-coupled NMOS at +18.7 and -18.9 mV, each pair of
   the same sign; setting those draws to zero in the same decks left -1.0
   and -1.5 mV, the nominal offset, and every other device moved the offset
   by 0.5 mV or less (``signoff sim`` of ``comparator_offset`` at tt with its
   ten samples, on commit ec310a8, delvto read from each sample's deck).
   The pair reaches the input at about 1.0 and the latch NMOS at about 0.2,
   a true sigma of about 4.0 mV, so ten samples would often pass 5 mV. Fix:
   input pair and its dummies from W/L = 4/0.75 to 8/0.75, cross-coupled
   NMOS from 1/0.5 to 2/0.5, with the device count kept so the samples
   draw alike. The same ten samples then read 3.99 mV (samples 8 and 10 at
   -10.1 and +5.7 mV), and the low comparator 2.19 mV. Cost: kickback into
   VA from 3.8 to 7.9 fC a strobe at tt, and the nominal offset from -1.0
   to -2.8 mV. The trim search moved the offset codes down by one or two,
   and the trim record was written again.

4. Injection path
=================

4.1 Net injection up to -2.2 fC a count
   With a summing-side gate half as wide as the reference-side gate, the
   steps that each opening gate left on BOT did not match. Fix: equal gate
   widths, with half-size dummies on BOT. Nominal injection is now under
   0.001 fC; with mismatch it spreads to 0.36 fC (listed in the pending
   file).

4.2 Break-before-make gap of 1.39 ns at ss_cold
   The delay inverters at L = 1 were too slow. Fix: L = 0.5, giving 0.32 to
   0.60 ns.

4.3 Rise tail of 2.4 ns with every group's tap gate on
   Idle groups hung about 0.7 pF of bus on the string. A per-tap enable
   (NAND2 and inverter on each of 64 taps) brought it to 1.9 ns, but its
   384 static devices made the whole-channel transient ten times slower
   (about 190 s of CPU per simulated microsecond against 38 s), which no
   sign-off run could afford. Fix: the mux keeps one PMOS a tap on shared
   line selects, generated by ``scripts/trim_string.py``, and the rise tail
   stays over its 1.5 ns budget (listed in the pending file). Its effect on
   the quantum is measured directly by the ``quantum`` bench.

4.4 Injection bench scattered by 0.3 fC
   A 1e-12 ohm link resistor on SUM in a block bench caused numerical noise.
   Fix: a 0 V source as the ammeter.

4.5 Same-sign charge set by switch injection
   Each count draws an extra charge e = C_B (V_SUM - VREF) + q_inj from the
   summing node. The ``steering`` bench (offset code 16) reads e from two
   steering cycles with the pulse idle, and C_B from the change of e at
   code 0: 306 fF on the schematic and 385 fF on the extracted core at tt,
   not the 270 fF assumed. The split in fC is given below for ten
   fixed-seed mismatch samples at tt (``signoff sim ... steering --corner
   tt --samples 10``) and for the three corners without mismatch, on the
   schematic and on the extracted core.

   ===================  ================  ================  ================
   Run                  C_B (V_SUM-VREF)  q_inj             e
   ===================  ================  ================  ================
   schematic, samples   -0.54 to -0.07    -0.42 to +0.27    -0.97 to +0.17
   mean, sigma          -0.25, 0.15       +0.01, 0.21       -0.24, 0.32
   schematic, corners   -0.26 to -0.24    -0.006 to +0.003  -0.26 to -0.24
   extracted, samples   -0.75 to -0.15    -1.61 to -0.52    -2.31 to -1.08
   mean, sigma          -0.45, 0.18       -1.19, 0.29       -1.64, 0.36
   extracted, corners   -0.34 to -0.30    -1.18 to -1.08    -1.48 to -1.41
   ===================  ================  ================  ================

   Without mismatch the schematic's e is the offset term alone, set by the
   trim's fixed pre-injection (V_SUM 0.71 to 0.97 mV below VREF). Under
   mismatch the injection has twice the variance of the offset term,
   because Vt mismatch between the steering gates and their half-size
   dummies leaves their steps on BOT uncancelled. On the extracted core the
   injection dominates the mean as well (note 4.8). Q+ - Q- also holds a
   term outside 2e, +0.13, +0.51 and +0.05 fC at tt, ss_cold and ff_hot on
   the schematic, because the -1 count's charge edge is the rise through
   the trim string and the top plate is still 0.5 mV (tt) to 1.6 mV
   (ss_cold) short of VTAP when the steering opens. Fix: none in the
   switches. The offset trim nulls the measured Q+ - Q-, so it removes the
   sum whichever term dominates. One code moves e by C_B x 0.21 mV, 0.065
   fC on the schematic and 0.082 fC extracted, and Q+ - Q- by twice that.
   The schematic samples need -3 to +14 codes from the centre. The
   extracted core needs +17 codes at tt and +13 to +28 in the samples, so
   8 of 10 samples lie beyond the 15 codes above the centre.

4.6 Quantum asymmetry under mismatch, three attempts
   ``quantum_mismatch`` missed in the first landing: one of ten tt samples
   gave -0.54% on its worse polarity with Q+ and Q- 0.95% apart. Cause:
   every count takes C_B (V_SUM - VREF) + q_inj from the summing node
   whatever its polarity, and the gain trim centres only the mean of Q+
   and Q-. The attempts are recorded below.

   * Attempt 1, first landing: gain trim alone. Worst sample -0.54%
     (missed).
   * Attempt 2: offset trim of the amplifier (``circuits/offset_dac.spice``),
     set by the trim search with the gain code, 1.0 us trim windows.
     ``signoff sim signoff/channel.toml quantum --corner tt`` on the
     schematic (commit 1965dd3): every sample met, worst 0.25% (sample 3),
     Q+ - Q- within +-0.031% after trim against -0.57% to +0.26% before,
     offset codes 13 to 23.
   * Attempt 3: the same with 0.5 us trim windows on the extracted core,
     in the CI run of commit a176101: every sample met, worst -0.21%
     (sample 2), Q+ - Q- within +-0.045% after trim against -0.88% to
     +0.07% before, offset codes 15 to 27. The codes sat about three above
     the centre, so the pre-injection went from 8 units to 3, which moves
     the summing node at code 16 from -0.84 to -0.28 mV at tt (``offset_dac``
     bench). The CI run of commit 798b307, named in the README, repeats the
     row with that change on a new draw of samples: every sample met, worst
     -0.23% (sample 10), Q+ - Q- within +-0.034% after trim against -0.40%
     to +0.51% before, offset codes 10 to 21.

4.7 Offset trim bits of scaled width
   The first offset DAC used one sink a bit, 1 to 16 um wide at L = 4. At
   tt the step from code 15 to 16 was 0.8 mV against 0.31 mV elsewhere.
   Cause: below about 4 um the current per um of width falls with width.
   Fix: every bit is built of repeated unit devices (W = 1 um, L = 6 um),
   which gave 0.21 to 0.23 mV a step at tt with no jump at the most
   significant bit (DC operating points of the core in unity feedback).

4.8 Steering gap and injection lost in the drawn core
   The ``steering`` bench on the extracted core gives a break-before-make
   gap of 2.2 ns at tt, 3.5 ns at ss_cold and 1.6 ns at ff_hot against 0.2
   to 1 ns, and a net injection of -1.13, -1.18 and -1.08 fC a count
   against 0.2 fC. The schematic gives 0.41, 0.60 and 0.32 ns and under
   0.01 fC. Cause: every net of the gate drivers and gap delays carries 20
   to 28 fF of extracted wiring, which the minimum inverters at L = 0.5 drive
   about five times slower. BOT couples 1.74 fF to the reference PMOS gate
   and 1.17 fF to the reference NMOS gate, and the 0.6 fF left uncancelled
   puts about 1 fC on BOT as the reference switch opens, which the summing
   switch then carries into IN. Fix: not made yet. The driver must be
   compacted or its delays resized for the drawn wiring, and the two gates
   of each switch routed symmetrically about BOT.

4.9 Top-plate fall tail set by the reference gate
   The ``pulse_driver`` bench (extracted core, schematic driver and trim
   string) gives a fall tail of 0.69 ns at ss_cold against the driver's
   0.5 ns budget, at every code, and 0.39 ns at tt and 0.27 ns at ff_hot.
   Cause: the tail is not the driver's own. The falling top plate pushes
   BOT below VREF, and BOT returns through the reference steering gate. The
   return current flows through Cinj, the pull-down and the 50 ohm VQL
   source, so the top plate settles with the same time constant, which
   follows the ``steering`` bench's ``tau_ref_ns`` (0.72, 0.38 and 0.26 ns)
   at every corner and crossing. When the steering next moves, 5 ns after
   the fall, 0.042% of the swing is left on the top plate at ss_cold. A
   trial with the pull-down twice as wide, not kept, left the tail at
   0.69 ns and the swing left at 5 ns at 0.016%. Fix: not made. The tail
   can meet 0.5 ns only with a reference gate faster than the steering
   budget asks (Ron Cinj at most 1 ns).

4.10 Trim string source over 3 kohm and 0.5 pF
   The ``trim_string`` bench scans all 64 codes for the impedance seen from
   the top plate back to the bench levels with the pull-up on: R at 10 kHz,
   and C from the -3 dB frequency, Cinj included, so that R C is the
   top-plate time constant. R is 2.87, 3.25 and 2.60 kohm at tt, ss_cold
   and ff_hot, over 3 kohm at ss_cold (code 28), and C is 0.70, 0.77 and
   0.62 pF, over 0.5 pF at every corner (extracted core, schematic string
   and driver). The rise tail of the ``pulse_driver`` bench, 2.36, 2.88 and
   2.00 ns at code 32 or 29, misses the 1.5 ns budget at every corner, not
   at ss_cold alone, and 15 ns after a rise 0.24% of the swing is left at
   ss_cold (0.068% at tt) against the 0.01% of the charge budget. Cause:
   R is 1.1 to 1.25 kohm at the end codes, the mux and pull-up alone, and
   the string adds 1.5 to 2.0 kohm at mid codes. Cinj is about 250 fF of C,
   and most of the rest is the seven idle group buses that the shared line
   selects hang on the string (note 4.3). Fix: not made; the miss stays
   listed as ``trim_rise_tau``.

5. Benches
==========

5.1 Device bypass changed the quantum by 5%
   ``.options bypass=1`` made the channel run 1.3 times faster but moved Q+
   from 201.0 to 190.5 fC and Cint by 2% at tt. Fix: bypass stays off. A
   time step limit of 1 ns and one of 0.25 ns agree within 0.02% on Q+ and
   Q-, so the benches use 1 ns.

5.2 Trimmed quantum +0.56% at ss_cold
   With one step of the trim search from code 29, ss_cold trimmed to code 4
   and left Q+ at 201.1 fC, over the 0.5% limit. Cause: the linear law of
   the string, applied from code 29, misses by about 0.2% at the ends of the
   range, because the string current through the bench source resistance of
   VSL and VSH shortens the span, and rounding to a code adds up to a quarter
   of a step more. Fix: the search measures again at the code it found and
   steps once more from there (``benches/trim.py``). The same corner then
   trims to code 3 and gives -0.13% on the worse polarity.

5.3 Full-scale run at ff_hot and 125 MHz rejected its own record
   The measurement stopped with "time does not increase". Cause: ngspice
   accepted two time points at a breakpoint closer than the digits that
   wrdata prints, so the record held one time twice. Fix: the record reader
   keeps the later of two equal times, prints more digits, and still fails
   on time that goes back (``tests/test_harness.py``).

5.4 Trim window shortened, with its precision shown
   The trim runs were most of the CI time. The window of each polarity was
   cut from 1.0 us (12 counts at 2.4 uA) to 0.5 us. At tt on the schematic
   core, codes 28 and 17, Q+ - Q- read -0.020 fC with 0.5 us, -0.014 fC
   with 1.0 us and -0.010 fC with 2.0 us (``measure_quanta`` of
   ``benches/trim.py`` in the ngspice settings of signoff's runs), and a
   0.4 us window gave -0.052 fC and was not taken. A study target,
   since replaced by ``make trim-method`` (5.10), repeated the comparison
   through signoff after a trim: on the extracted
   core (commit 798b307, codes 30 and 15) Q+ - Q- read -0.009 fC with
   0.5 us and +0.001 fC with 2.0 us, 0.07 of an offset step apart, against
   the half step allowed.

5.5 Drift lists broke the model header
   The drift row passes its temperatures and supplies as lists
   (``drift_temps = "0 85"``). signoff writes them into the header as
   ``.param drift_temps=0 85``, which ngspice refuses, so every drift run
   stopped at its first simulation. Fix: the harness drops these two
   ``.param`` lines from the header it includes and reads the lists from
   ``SIGNOFF_DRIFT_TEMPS`` and ``SIGNOFF_DRIFT_VDDS``
   (``tests/test_harness.py``).

5.6 Hand runs disagreed with signoff's runs
   A deck run by hand gave Q+ 0.007% away from the same deck run through
   signoff. Cause: signoff's runs start ngspice with
   ``set ngbehavior=hsa``, which the hand runs lacked. Fix: comparisons are
   made only between runs with the same ngspice settings.

5.7 Leakage drift window shortened
   The leakage bench read the drift of VA from 10 to 50 us after the clock
   stopped, 2.6 minutes of CPU a run, and CI makes 13 such runs. On the
   extracted core the window from 3 to 13 us gave 4.106 pA at ff_hot and
   3.019 pA on tt mismatch sample 7, against 4.097 pA and 3.010 pA for a
   window from 5 to 25 us in the CI run of commit a176101
   (``benches/leakage.py`` on the header and netlist of those runs), so the
   bench read the drift from 3 to 13 us until an operating point replaced
   it (5.9).

5.8 Offset step misread across a change of gain code
   At ss_cold the quantum bench of the CI run of commit 798b307 left
   Q+ - Q- at +0.21% after trim (quantum_trimmed still met at +0.13%).
   The first trim run, at gain code 29 and offset code 16, read -0.28%;
   the second, at codes 6 and 20, read +0.35%; the search took the step
   from these two runs as 0.32 fC a code, held it at 0.30 fC, and moved to
   offset code 18. Cause: the two runs differ in gain code as well, and the
   part of Q+ - Q- that the top-plate rise leaves changes with the code, so
   their difference is not the offset step. With the nominal 0.15 fC step
   the search would have gone to code 15. Fix: the second trim run moves
   the offset code by twelve codes while the negative input goes on, and
   the search takes the step from the change of Q- at that one gain code
   (5.10). The quantum bench at ss_cold then left Q+ - Q- at +0.29 of the
   measured step after trim, codes 6 and 16 (``signoff sim`` of the quantum
   bench at tt and ss_cold on the bench code of commit a649361).

5.9 Leakage drift replaced by an operating point
   The leakage bench simulated the whole idle channel for 13 us with tight
   tolerances and read the drift of VA on Cint. Its 13 runs (three corners
   and ten tt samples, all at 85 C) took 36 of the 239 CPU-minutes of the
   CI run of commit ea69faa. Its tt deck, run again alone in ngspice, took
   116 s of CPU. Fix: ``benches/leakage.sp`` holds the channel's analog
   blocks and interface cells idle, without the logic, and takes 2.0 s of
   CPU at tt. A first operating point with the reset closed finds the
   levels of IN and VA, and a second with the reset open holds both there
   through 1 kohm and reads the current of the IN source. When a DC
   solution fails, ngspice falls back to a transient operating point and
   the log shows only "Transient op started". With such a failure forced
   (a copy of the deck with a current source into a lone capacitor), the
   deck printed -6.03 pA from the fallback's state and the row was met, so
   the deck turns the fallback off (``optran`` with a step of 0) and a
   failed point stops the run with an error.

   Both benches ran through ``signoff sim signoff/channel.toml leakage
   --corner tt,ss_cold,ff_hot`` on the extracted core, with the other
   blocks from their schematics, at commit da46652 with uncommitted
   changes in the working tree. The table gives both figures in pA.

   ===============  ==============  ===============  ==========
   Run              Drift of VA     Operating point  Difference
   ===============  ==============  ===============  ==========
   tt               3.006           2.952            -0.054
   ss_cold          1.915           1.872            -0.043
   ff_hot           4.100           4.031            -0.069
   tt, sample 1     3.002           2.953            -0.049
   tt, sample 2     2.998           2.949            -0.049
   tt, sample 3     2.997           2.955            -0.042
   tt, sample 4     2.995           2.956            -0.039
   tt, sample 5     3.010           2.951            -0.059
   tt, sample 6     3.003           2.959            -0.044
   tt, sample 7     3.027           2.948            -0.079
   tt, sample 8     3.000           2.947            -0.053
   tt, sample 9     3.005           2.954            -0.051
   tt, sample 10    3.001           2.954            -0.047
   ===============  ==============  ===============  ==========

   The operating point reads 0.04 to 0.08 pA lower at every point. The tt
   deck of that run, rerun by hand with signoff's start-up file, moved by
   less than 0.001 pA with tolerances ten times tighter or a hundred times
   looser, or with IN held through 100 ohm in place of 1 kohm.

   Both figures were mostly ngspice's gmin, 1 pS across every junction,
   which follows the node voltages and so the corner's supply: with gmin
   at 1e-13, 1e-14 and 1e-15 S the tt figure fell to -0.29, -0.61 and
   -0.65 pA. The deck now sets gmin to 1e-15 S and reads -0.645 pA at tt,
   -0.646 pA at ss_cold and -0.644 pA at ff_hot, with the same figure to
   0.001 pA on every mismatch sample (the same ``signoff sim`` command on
   the final deck). The junctions on the summing node leak out of it.

5.10 Trim read at every count in place of two latched windows
   The trim runs were again the largest part of CI: two or three runs of
   1.8 us for every trimming bench, 36% of the CI run of commit ea69faa.
   Each took Q+ and Q- from two LATCHED readings 0.5 us apart, about six
   counts, and a reading taken at sequence time 3, 20 ns after a charge
   edge, differs from an idle one by about 1.5 fC. Fix: every count is read
   at the clock edge three clocks after its charge edge, where COUNT would
   load, found from the steering and pulse selects in the record, so the
   summing node's settling is the same in both readings of a difference
   and drops out. One count then gives the charge to about 0.04 fC and two
   to about 0.01 fC. A trim is now a run of 0.69 us at codes 29 and 16 with
   one count a polarity, sized for the whole trim range, and a run of
   1.09 us at the new codes with two counts a polarity and one more at the
   offset lever, sized for counts within 5% of 200 fC. Every run checks
   that COUNT at its one latch equals the signed counts of the steering
   select. The untrimmed figures of the quantum bench come from the first
   run, and the drift pairings and the model bench's agreement run read one
   count a polarity.

   ``make trim-method`` (``studies/trim_method.toml``) trims at each corner
   and sample, then reads Q+ and Q- at the trimmed codes from a run of the
   final-codes kind (count), from the LATCHED readings 0.5 us apart of a
   1.8 us record of the former trim stimulus (latch), and from every count
   of that record, nine to eleven a polarity (long). It ran through
   ``signoff sim`` on the extracted core, on the bench code of commit
   e7daa24. The table gives the codes, Q+ and Q- in fC by each method, and
   the gap of the count method's Q+ - Q- from the other two in the offset
   step that the search measured.

   ==============  ======  ===============  ===============  ===============  =====  =====
   Run             Codes   Count Q+, Q-     Latch Q+, Q-     Long Q+, Q-      Latch  Long
   ==============  ======  ===============  ===============  ===============  =====  =====
   tt              30, 15  199.633 199.626  199.627 199.636  199.629 199.630  0.10   0.05
   tt, sample 1    30, 10  199.803 199.768  199.808 199.779  199.807 199.762  0.04   0.06
   tt, sample 2    30, 10  199.560 199.517  199.578 199.549  199.569 199.539  0.09   0.08
   tt, sample 3    30, 12  199.706 199.676  199.677 199.681  199.684 199.684  0.24   0.21
   tt, sample 4    30, 11  199.677 199.585  199.727 199.575  199.708 199.567  0.39   0.33
   tt, sample 5    30, 21  199.603 199.596  199.593 199.650  199.596 199.632  0.41   0.28
   tt, sample 6    30, 14  199.816 199.784  199.813 199.793  199.814 199.776  0.08   0.03
   tt, sample 7    30, 20  199.610 199.533  199.627 199.559  199.623 199.552  0.06   0.04
   tt, sample 8    31, 16  200.384 200.340  200.378 200.344  200.380 200.331  0.06   0.03
   tt, sample 9    30, 12  199.595 199.611  199.597 199.625  199.590 199.621  0.07   0.09
   tt, sample 10   30, 13  199.593 199.521  199.595 199.533  199.594 199.518  0.06   0.03
   ss_cold         6, 16   200.047 200.007  200.100 200.018  200.086 200.024  0.29   0.16
   ff_hot          60, 16  200.257 200.301  200.258 200.314  200.257 200.305  0.08   0.02
   ==============  ======  ===============  ===============  ===============  =====  =====

   Each polarity of the count method lies within 0.020% of the long record
   and 0.027% of the latch method, and its Q+ - Q- within 0.33 of an offset
   step of the long record and 0.41 of the latch method, against the half
   step allowed. Samples 3 to 5 and ss_cold show the largest gaps: a run
   sized for counts within 5% of 200 fC sometimes holds two counts a
   polarity in place of three when they fall nine clocks apart, and one
   count reads to about 0.04 fC. An earlier form of the search, whose runs
   allowed for the whole trim range, kept every gap within 0.13 of a step
   on the same corners and samples. The search reached the same codes as
   the former one at tt and at nine of the ten samples, and offset code 11
   in place of 10 at sample 4 (quantum bench of the former search,
   ``signoff sim`` at tt on commit da46652). The offset step measured at
   the lever was 0.137 to 0.169 fC over the samples and 0.139 to 0.164 fC
   at the corners.

5.11 Block decks cut to the figures of their rows
   The four block benches with a mismatch row ran their whole deck at each
   of ten tt samples for one figure of it, and the model's block runs
   reloaded the circuit for each of the 64 gain codes of ``taps.sp``. Fix:
   each mismatch row reads its figure from a deck of its own with the
   circuit of the full deck and only the analyses that the figure needs,
   and the full decks run at the three corners alone. ``ota_offset.sp``
   keeps the first operating point of ``ota.sp``, ``comparator_offset.sp``
   the park and sweep transients of ``comparator.sp``, and
   ``steering_injection.sp`` both runs of ``steering.sp`` cut at 420 ns,
   after the idle steering cycles. ``ota.sp`` and ``offset_dac.sp`` set
   their test current, hold and codes by ``alter`` of the sources in place
   of ``alterparam`` and ``reset``. ``taps.sp`` reads the high level of all
   64 codes from the string's taps at one operating point, since no DC
   current flows through the mux and the pull-up; tap 0 is VSL.

   The table gives the CPU time of one run at tt in seconds: the deck of
   that ``signoff sim`` run again alone in ngspice with signoff's start-up
   file and one thread. ``taps.sp`` ran on the header and netlist of the
   steering run.

   =========================  ======  =====  ==============
   Deck                       Before  After  Runs in CI
   =========================  ======  =====  ==============
   ``ota.sp``                 17.0    14.9   13, now 3
   ``ota_offset.sp``          --      1.0    10
   ``comparator.sp``          47.5    47.5   13, now 3
   ``comparator_offset.sp``   --      31.1   10
   ``steering.sp``            34.0    34.0   13, now 3
   ``steering_injection.sp``  --      26.1   10
   ``offset_dac.sp``          18.6    10.3   13
   ``taps.sp``                44.3    1.5    one a model run
   =========================  ======  =====  ==============

   At these figures the four benches take 16.8 CPU-minutes in place of
   25.4, and each model run 45 s less. Every figure that the four benches
   print, at tt, at its ten samples, at ss_cold and at ff_hot, agrees with
   the full deck's to 5e-9 of its value or better (``signoff sim
   signoff/channel.toml`` of these benches before and after the change, on
   commit 081512e with uncommitted changes in the working tree, on the
   extracted core with the other blocks from their schematics). The 64
   levels of ``taps.sp`` agree within 0.02 uV at tt, ss_cold and ff_hot
   (both decks, with every level printed to ten digits, on the headers of
   those runs). The model bench (``signoff sim`` at tt, same tree) took
   its 85 block figures unchanged but one: the level of code 4, which the
   taps deck prints to six digits, read 1.0027 V in place of 1.00271 V.
   Its printed figures from trim_code to population_rejects and its model
   readings of the agreement windows stayed the same. ``steering.sp`` keeps
   ``reset`` before its second run, where ``alter`` saved no CPU time.

   The comparator's offset sweep then stops at the trip (``stop when``,
   after 100 ns, where a sample's latch could start high), which halved
   the run of ``comparator_offset.sp`` from 31.1 to 15.5 s at tt sample 1
   and gave the same offset to every printed digit at tt and at all ten
   samples (``signoff sim`` of both comparator benches on the working tree
   after commit e777b70, against the CI run of that commit).
   ``comparator.sp`` clears the stop before its decision runs.

5.12 CI over its 120 CPU-minutes (open)
   The CI run of commit da46652 took 239 CPU-minutes on 8 cores and
   7323 s on two. Each row below is a ``.ci/run`` on a fresh clone with an
   empty HOME, on 8 cores, and names what it added to the one before.

   ========  =========================================================  ====  =====
   Commit    Change                                                     Wall  CPU
   ========  =========================================================  ====  =====
   081512e   count readings in the trim (5.10), leakage at an           1299  134.9
             operating point (5.9), one levels file
   e777b70   tstop written in full, lean decks for the mismatch         1251  130.7
             rows (5.11), one-count drift runs, trimmed sizing
   e7daa24   one simulation at a time in a bench, comparator sweep      1295  123.3
             stopped at the trip, one-count agreement run
   707a669   conversion windows of 1 us, the logic flow on one thread   1127  123.3
   95f10a1   documents only                                             1051  113.1
   44fc74d   trim record for the drift and 100 MHz full-scale runs      1026  110.3
   2ac7697   documents only                                             1258  133.9
   d9c0e34   the trim record refused to a mismatch sample               1436  156.7
   1162e16   studies and documents only                                 1093  117.2
   9ca7452   operating-range rows, low comparator, agreement at full    1222  124.5
             scale, windows of 1 us at 125 MHz
   3859826   logic bench cases at the corners' figures (8.2)            1244  127.2
   ========  =========================================================  ====  =====

   Wall time is in seconds and CPU time in CPU-minutes. In the first run the
   three 125 MHz full-scale runs stopped at their second trim run, because
   the deck cut the stop time to six digits, so its CPU time is short by
   about 13 CPU-minutes. In the third, other simulations ran beside the
   planted faults for their last minutes. The quantum and full-scale
   benches, unchanged between the last two runs, took 35.3 and 33.1
   CPU-minutes in the third and 39.0 and 35.5 in the fourth, where more of
   them ran side by side: their CPU time grows with the load beside them,
   about 41 s a simulated microsecond alone and 46 s six at once. Cause of
   the miss: the full-scale rows, with two windows of 2 us at every corner
   and again at 125 MHz, take a third of the CPU time, and each of the 24
   trims two runs. Not yet tried: a faster ramp at the polarity turn of the
   trim runs (about 5 CPU-minutes) and fewer benches side by side. Dropping
   the third segment of the second trim run, which moves the offset code
   (5.8), saves about 4.4 CPU-minutes but left ss_cold at -0.57 of an offset
   step after trim (``signoff sim`` of the quantum bench at tt and ss_cold on
   the working tree after commit e7daa24 with the segment removed), so the
   segment stays.

   Load beside a run. The first trim run of the quantum bench at tt (deck
   of the 95f10a1 run, 0.69 us) took 25.6 s of CPU alone and 25.6 to
   25.8 s each with four copies at once, but 27.3 to 31.2 s with five,
   29.7 to 34.2 s with six and 30.3 to 34.2 s with eight (``/usr/bin/time``
   of each ngspice). Past four runs at once the eight cores of this machine
   share their resources, so the same benches cost up to a fifth more CPU
   time when signoff runs eight side by side, and how long they overlap
   sets the spread between runs. Fewer benches side by side would not pay:
   four at once would take the simulations to about 27 minutes of wall
   time, past the 25-minute aim.

   Simulator tolerance. With any XSPICE device in the circuit ngspice
   lowers ``trtol`` from 7 to 1 (log line "Reducing trtol to 1 for xspice
   'A' devices"). The same deck with ``set xtrtol=7`` ran in 21.4 s in
   place of 26.0 s with 38% fewer Newton iterations, but moved Q+ by
   -0.33 fC, Q- by +0.32 fC and Cint by 0.4%, two offset steps, so the
   lower tolerance stays.

   Faster ramp at the polarity turn. The first reading of the new polarity
   must come after any extra current ends, and that reading comes about
   four clocks after the window is crossed. At the smallest swing across
   the window this bounds the saving to about 40 ns a run, about 2.5
   CPU-minutes in all, and would need the trim-method study again, so it
   was not made.

   Trim record. The drift runs and the 100 MHz full-scale runs each
   searched again for the codes that the quantum bench finds at the same
   corner, six searches of 1.78 us in all. They now take the codes from
   ``benches/trim_codes.txt``, written by ``make trim-record``, and the
   ``trim_record`` row fails when the quantum bench's own search at a
   corner finds other codes. ``signoff sim`` of the quantum bench (tt, two
   samples) and of the full-scale bench (tt, both clocks) on the working
   tree after commit f8a711d gave the same codes and figures as the run of
   95f10a1, and the drift invocation took 130 s of CPU in place of 214 s.

   Result: the run of commit 44fc74d took 1026 s and 110.3 CPU-minutes on
   8 cores, and 3228 s and 104.7 CPU-minutes as ``taskset -c 0,1
   .ci/run``, with the same specification tables in both. The run of
   commit 2ac7697, the same benches, took 1258 s and 133.9 CPU-minutes
   with the same tables: every bench took a fifth more CPU time. The run
   of commit d9c0e34, the same benches again, took 1436 s and 156.7
   CPU-minutes, and the run of commit 1162e16 1093 s and 117.2
   CPU-minutes, all with the same tables. The trim deck above, run alone,
   took 25.6 s of CPU before these runs, 32.3 s right after the second,
   33.3 s right after the third and 38.3 s right after the fourth: the
   speed of the machine itself moves by a third from hour to hour, and the
   deck alone does not follow the CI runs closely. The operating-range
   rows of commit 9ca7452 added about 31 CPU-minutes of runs, and the
   125 MHz full-scale runs, stretch rows with no window in their limits,
   read windows of 1 us in place of 2 us, which gave back 9.3 CPU-minutes
   (1227 s of CPU in the run of 1162e16, 672 s in that of 3859826); at tt
   both window lengths gave errors within 0.004% of each other
   (``signoff sim`` of the full-scale bench at 125 MHz on the working tree
   before and after the change, commit 363e512). Commit 3859826 took
   3862 s and 124.2 CPU-minutes as ``taskset -c 0,1 .ci/run``, with the
   same tables as on 8 cores. Both 8-core runs met the
   30-minute and 150 CPU-minute budget of that work. Cause of the open miss: the CPU time of the same benches
   follows the speed of the machine, and 110 CPU-minutes leaves too little
   room for it. Every run met the 25-minute and 80-minute aims. The aim
   stays open after the attempts recorded here.

5.13 Charge per count misread with a 50 pF detector
   The first run of the detector row read Q+ -0.31% and Q- -1.02% at tt
   with a 50 pF detector at the codes trimmed with 10 pF (quantum bench
   with ``detectors = "1p 50p"`` at tt, working tree after commit ec310a8).
   Cause: the bench read VA three clocks after each charge edge, where the
   summing node, with a time constant of about 14 ns at 50 pF, still holds
   part of the count, and at 2.4 uA the counts there come in pairs four
   clocks apart. The first and last readings of a polarity stood at
   different states of the node, the first and the second count of a pair.
   Fix: the detector runs read VA seven clocks after a charge edge, and only
   where no count follows sooner, with six counts a polarity. The same
   record then gave Q+ 199.36 fC and Q- 199.54 fC (-0.32% and -0.23%).
   The trim runs with 10 pF keep three clocks, where every reading comes
   before the next count's steering rise, so their codes do not move.

6. Core layout
==============

Figures in this section are from the extracted core in ``signoff sim
signoff/core.toml loop_gain`` and from Magic's rules in ``signoff run
signoff/core.toml --only drc,lvs``.

6.1 Contact stripes off by 0.125 to 0.18 um
   Wires placed from the computed stripe positions missed the contacts, and
   the dummies' ties broke the spacing rules. Cause: the kit's generator
   centres a cell on its bounding box, so a gate pad on one side only moves
   the channel off the cell origin. Fix: ``layout/core.tcl`` finds the
   channel of each generated cell and places the cell by it.

6.2 Input pair out of reach of its taps
   Magic's latch-up rule (tap within 15 um) failed in the middle of the
   pair, whose 43.75 um fingers span 34 um. Fix: two mirrored halves of
   ABBAABBA with a substrate tap column on the axis, the gate bars bridged
   over it in metal 2.

6.3 VA, VFB, TOP and VSS shorted in the first extraction
   Cause: the capacitor array reused two coordinate names of the amplifier,
   so the VREF and IN via stacks were drawn inside the array. Fix: names of
   their own.

6.4 Via stacks too close to the MIM plates
   The kit's deck asks 1.2 um from a MIM bottom plate to other metal 3, and
   Magic 1.34 um from the cap. Fix: the array moved 2 um down, the stacks
   at a fixed height above it.

6.5 Phase margin 54.0 degrees at ss_cold, 1 pF
   The first extracted core missed the 55 degree limit, where the schematic
   gave 56.2. Cause: the folding nodes carried 76 and 94 fF of extracted
   wiring and coupling, mostly metal 1 on the drain stripes of MPL and MPR
   beside the gates and the VDD stripes, FOLDL and FOLDR running side by
   side to the offset switches, and the pre-injection line beside D0. Fix:
   the drain stripes of the current sources and cascodes carry metal 1 only
   near their straps (local interconnect collects the current), FOLDL and
   FOLDR take separate routes, and the pre-injection units sit at the top of
   the sink column. The folding nodes now carry 54 and 63 fF, and the margin
   is 55.14 degrees at ss_cold, 55.66 at tt and 56.33 at ff_hot.

6.6 Contact arrays clashing on shared stripes
   Giving the stripes shared with the dummies less metal 1 left two
   different contact arrays on one stripe, and both decks failed. Fix: only
   the middle stripes of a cell, which no other cell shares, get less
   metal 1.

6.7 Phase margin with no room for the bias wiring
   The extracted core met the 55 degree limit at ss_cold and 1 pF by 0.14
   degrees, and every 20 fF on the VBNC line costs about 1 degree. Cause:
   an output capacitor of only two 125 fF units. Fix: four output units, in
   an array grown to 8 x 6. With no centre column, the two injection units
   share the array's centre only on a diagonal of the middle columns, so TOP
   crosses the OUT channel in metal 5 and BOT joins its units in metal 2
   under their contact strips. ``signoff run signoff/core.toml`` (extracted
   core, 1 pF) gives 59.08 degrees at ss_cold, 59.36 at tt and 59.82 at
   ff_hot, and the folding nodes keep their extracted capacitance.

6.8 Steering gap of 2.2 ns and -1.13 fC of net charge
   benches/steering.sp, run by ``signoff sim`` on the extracted core at tt,
   gave a break-before-make gap of 2.2 ns and a net steering charge of
   -1.13 fC a count, where the schematic gave 0.41 ns and -0.006 fC. Cause:
   the steering and reset devices stood in one row about 100 um long with a
   metal 3 track for every net along it, so each driver net carried 20 to
   28 fF of wiring. The antiphase gate lines of the reference side coupled
   0.57 fF more to BOT than those of the summing side, and BOT ran beside
   IN and VREF along the row (6.7 and 6.9 fF). Fix: the switches form two
   mirror halves about the BOT riser, BOT stripes running down to a strap
   and the gate lines across the tops, and the driver stands above them as
   a two-row block whose summing half mirrors the reference half. Each gate
   line now couples 0.60 or 0.64 fF to BOT, the same on both sides, the
   steering driver nets carry 2.1 to 6.9 fF, the reset driver nets 7.3 and
   5.6 fF, and BOT couples 2.5 fF to IN.

6.9 STEER beside a gate line
   With the driver first drawn as one channel, STEER ran the length of the
   block beside the summing NMOS gate line (1.5 fF), and the net steering
   charge moved to +0.06 to +0.10 fC over the three corners
   (benches/steering.sp, extracted). Cause: STEER has no mirror image, so
   its edges reach one side's gate line only. The same 1.5 fF added to the
   schematic moved its charge by +0.12 fC. Fix: STEER and steer_b run in
   metal 1 over the VSS rail and reach the NORs and the input inverter by
   short risers.

6.10 Gap of 1.14 ns at ss_cold
   With mirror halves the extracted gap still reached 1.14 ns at ss_cold
   (benches/steering.sp, extracted), against the 1 ns limit. Cause: each
   node of the gap delay lay beside the node that drives it, so its
   coupling counted twice against the weak L = 0.5 um inverters. With the
   wiring of the two delay middle nodes taken out of the extracted netlist
   the gap was 0.81 ns. Fix: every output of the gap path leaves on the
   stripe away from its own input (0.94 ns), and the delay inverters in
   circuits/steering.spice go from L = 0.5 to 0.4 um. Over the three corners
   the gap is now 0.26 to 0.49 ns in the schematic and 0.39 to 0.77 ns on
   the extracted core.

6.11 Integration capacitor of 2.13 pF after extraction
   The extraction adds about 7 fF of plate fringe between IN and VFB to each
   Cint unit, beside the model's 125 fF, so the extracted Cint was 2.13 pF
   and the quantum 5% high, which left the cap-high corner outside the trim
   range. Fix: every unit of the array, dummies included, is drawn at
   7.53 um (118 fF in the model) with the gaps between units kept.
   benches/steering.sp on the extracted core reads Cint 2.01 pF at tt. The
   smaller output units and the shorter VFB and VA wiring of 6.8 cost 0.18
   degree of phase margin: ``signoff run signoff/core.toml`` gives 58.90
   degrees at ss_cold and 1 pF, 59.20 at tt and 59.66 at ff_hot.

6.12 Well notch and gate vias in the new switch and driver rows
   Both decks failed the n-well spacing rule under the PMOS switches, where
   the drawn well ended 5 nm inside the wells that the kit's generator draws
   around each PMOS. Fix: the drawn wells reach past the generated ones. In
   the driver rows, a gate via of a narrow device met the metal 1 stripe of
   a wider neighbour, because the devices stood on their rail and so their
   gate pads lay at different heights. Fix: the devices of a row align on
   their gate side.

7. Model
========

7.1 Planted model fault that stopped a block run
   The first planted slip for the model drew the VBN diode of the bias ten
   times as wide as a tail unit. The amplifier's gm fell to 0.46 mS, VA no
   longer held still under the comparator's kickback, and the comparator
   deck's decision measurement found no crossing, so the model bench
   stopped before the model ran. A stopped bench is no catch. Fix: the
   planted slip draws the diode as five tail units, which leaves every
   block run working (gm 0.95 mS at tt) and moves model_linearity to 4.3%
   and model_agreement to -14.3% (``signoff sim`` at tt, commit 970698e).

8. Logic
========

8.1 Routed logic power over its 0.30 mW budget
   The plan gave the logic 0.30 mW at full scale. Routed with the flow's
   stock clock buffers, the logic draws 0.616 mW at full-scale activity,
   0.299 mW of it in the clock group (flow bench on a copy of commit
   1bc2b30 with the buffer list removed, typical library). Fix: the tree is
   built of clkbuf_4 alone (``flow/config.mk``), which brings the clock
   group to 0.171 mW and the logic to 0.487 mW. The rest is mostly the
   internal power of the 24-bit counter, its latch and the synchronizers
   (0.277 mW in the sequential group), which the plan underrated. The logic
   still misses its budget, and the channel meets the 2.2 mW row with
   1.597 mW (CI run of commit 1bc2b30). The over-range flag and the counter
   step written for 8 ns took the logic to 0.568 mW: six more flip-flops
   (0.028 mW more in the sequential group) and 0.056 mW more in the clock
   group with the same nine buffers, whose cause was not found. The channel
   then draws 1.700 mW (CI run of commit 3859826).

8.2 Logic bench short of its own cases at two corners' figures
   The first CI run with the logic bench at each corner's model figures
   (commit 9ca7452) failed one check at ss_cold and one at ff_hot; the
   logic itself lost no request and no charge. At ss_cold the trains of
   LATCH pulses three clocks high and one low never met phase 3 of a count,
   because the counts at full scale skip a clock now and then and the eight
   fixed offsets after a charge edge then missed one phase. At ff_hot the
   case that holds the sequencer with lo asserted drove 40 uA through the
   closed reset switch, whose lower resistance there left VA inside the
   window. Fix: the trains go on, up to 16 offsets, until phases 0 to 3 have
   been met, and the held case sets its current from the corner's reset
   resistance and window, to take VA twice the window's lower half below
   VREF. The bench then passed at the nominal figures and at the tt,
   ss_cold and ff_hot figures of that run.


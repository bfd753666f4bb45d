.. ----------------------------------------------------------------------------
.. crossings.rst
.. Block benches at the corner crossings
.. ----------------------------------------------------------------------------

=====================================
Block benches at the corner crossings
=====================================

1. Crossings
============

The sign-off corners join the slow process to the cold end, the low supply
and high resistors and capacitors, and the fast process to the hot end, the
high supply and low passives. The ranges of the specification also allow
the three crossings below. Every block bench runs at each of them, outside
CI, before the corners count as closed.

====================  =======  ======  ===========  =====================
Crossing              Process  Supply  Temperature  Resistors, capacitors
====================  =======  ======  ===========  =====================
ff_hot_low_supply     ff       1.62 V  85 C         typical
ss_cold_passives_low  ss       1.62 V  0 C          low
ff_hot_passives_high  ff       1.98 V  85 C         high
====================  =======  ======  ===========  =====================

2. Run
======

``crossings/blocks.toml`` holds the crossings, the cells of
``signoff/channel.toml``, the eight block benches and the loop's margin
row. After ``make all``, which builds the core's layout, ``make crossings``
runs the command below. The figures below are from that command, run with
``-j 2`` on commit 997fa89. It keeps its summary in ``build/crossings.log``
and each run's deck and log, with every figure the bench prints, in
``build/crossings/spec/BENCH/CROSSING``. The whole run took 11 CPU-minutes.

.. code-block:: sh

   signoff sim crossings/blocks.toml ota offset_dac steering reset_switch \
       comparator pulse_driver trim_string loop_gain \
       --corner ff_hot_low_supply,ss_cold_passives_low,ff_hot_passives_high \
       --out build/crossings -j $(nproc)

Each bench runs once at each crossing, without mismatch, except the loop
gain bench, which runs at each pairing of its row's three detectors and
three output levels. The core is its extracted layout (capacitance only,
extracted by signoff from ``build/layout/core.gds``), and the bias,
comparators, pulse driver, trim string and interface cells are schematics
with estimated wire loads. The figures of the amplifier, offset trim,
steering, reset switch and loop therefore come from the extracted layout,
with the bias and comparators from their schematics. Those of the
comparator, pulse driver and trim string come from their schematics, loaded
by or driving the extracted core. Rows that need mismatch samples (the
offset sigmas) are not run here.

Every bench ran to its end at every crossing, and no block stops working
at any of them. Section 4 lists the budgets that are missed.

3. Figures
==========

Each table gives the figures as the bench prints them, with the block
budget of the plan where there is one. A value that misses its budget is
marked with an asterisk.

3.1 Amplifier
-------------

The ``ota`` bench runs the core with its reset open and both comparators on
VA. Gains are open loop at 100 Hz at the output level in the name, and the
offset is V(IN) - V(VREF) at offset code 16.

====================  ==========  =================  ====================  ====================
Figure                Budget      ff_hot_low_supply  ss_cold_passives_low  ff_hot_passives_high
====================  ==========  =================  ====================  ====================
gm_ms                 >= 3        3.58               4.33                  3.73
supply_ma             <= 0.6      0.522              0.509                 0.542
gain_060_db           >= 60       63.1               67.4                  64.6
gain_090_db           >= 60       62.1               65.3                  66.1
gain_110_db           >= 60       53.8 *             61.2                  64.7
gain_120_db           >= 60       46.5 *             55.1 *                63.6
gain_worst_db         >= 60       46.5 *             55.1 *                63.6
offset_mv                         -0.38              -0.25                 -0.34
level_error_mv                    0.74               0.51                  0.57
====================  ==========  =================  ====================  ====================

3.2 Offset trim
---------------

The ``offset_dac`` bench reads V(IN) - V(VREF) of the core in unity
feedback at every code. The span budget is 16 codes of 0.24 mV on each side
of the centre.

====================  ==========  =================  ====================  ====================
Figure                Budget      ff_hot_low_supply  ss_cold_passives_low  ff_hot_passives_high
====================  ==========  =================  ====================  ====================
code0_mv                          -4.53              -3.26                 -4.51
code15_mv                         -0.63              -0.43                 -0.59
centre_mv                         -0.38              -0.25                 -0.34
code17_mv                         -0.12              -0.06                 -0.08
code31_mv                         3.52               2.57                  3.57
balanced_mv                       0.531              0.407                 0.571
step_mv               about 0.24  0.260              0.188                 0.261
step_centre_mv                    0.255              0.184                 0.256
min_step_mv           > 0         0.250              0.179                 0.251
max_step_mv                       0.261              0.189                 0.262
span_below_mv         >= 3.84     4.15               3.00 *                4.17
span_above_mv         >= 3.84     3.90               2.82 *                3.92
current_max_ua        <= 20       16.3               14.3                  17.0
====================  ==========  =================  ====================  ====================

3.3 Steering
------------

The ``steering`` bench drives the steering through the real top-plate
drive with Cinj and reads the charge of each count from VA.

======================  ==========  =================  ====================  ====================
Figure                  Budget      ff_hot_low_supply  ss_cold_passives_low  ff_hot_passives_high
======================  ==========  =================  ====================  ====================
ron_cinj_ns             <= 1        0.364              0.577                 0.318
tau_sum_ns                          0.364              0.577                 0.318
tau_ref_ns                          0.341              0.546                 0.296
gap_to_sum_ns           0.2 to 1    0.56               0.77                  0.39
gap_to_ref_ns           0.2 to 1    0.56               0.77                  0.39
injection_fc            +-0.2       -0.04              -0.02                 -0.05
cint_pf                             2.015              1.761                 2.280
cb_ff                               359                324                   387
vsum_offset_mv                      -0.34              -0.22                 -0.32
offset_term_fc                      -0.12              -0.07                 -0.12
extra_charge_fc                     -0.16              -0.10                 -0.18
extra_charge_repeat_fc              -0.002             0.002                 -0.003
q_plus_fc                           198.4              173.3                 225.8
q_minus_fc                          198.6              173.4                 225.8
asymmetry_pct                       -0.09              -0.07                 -0.003
======================  ==========  =================  ====================  ====================

3.4 Reset switch
----------------

The ``reset_switch`` bench reads the T-switch resistance with the
full-scale current flowing through it, at each polarity.

====================  ==========  =================  ====================  ====================
Figure                Budget      ff_hot_low_supply  ss_cold_passives_low  ff_hot_passives_high
====================  ==========  =================  ====================  ====================
resistance_in_kohm                3.25               7.58                  1.87
resistance_out_kohm               3.25               6.64                  1.87
resistance_kohm       <= 10       3.25               7.58                  1.87
====================  ==========  =================  ====================  ====================

3.5 Comparator
--------------

The ``comparator`` bench runs the high comparator on VA from the core, with
the low comparator on the same net and one interface cell on each output.
The decision time is from the clock at the comparator to its output, at
the overdrive printed beside it, and the kickback is the charge into the
input over one evaluation.

====================  ==========  =================  ====================  ====================
Figure                Budget      ff_hot_low_supply  ss_cold_passives_low  ff_hot_passives_high
====================  ==========  =================  ====================  ====================
decision_ns           <= 2        0.728              1.088                 0.579
overdrive_mv                      4.98               4.99                  4.99
offset_mv                         -2.20              -1.13                 -1.19
kickback_fc                       4.40               3.71                  4.39
====================  ==========  =================  ====================  ====================

3.6 Pulse driver
----------------

The ``pulse_driver`` bench drives the core's top plate through the trim
string and the pulse driver at four codes. Each time constant is that of
the settling tail from 1% to 0.1% of the swing. The last two figures are
the swing still to settle 15 ns after a rise and 5 ns after a fall, at the
worst code.

====================  ==========  =================  ====================  ====================
Figure                Budget      ff_hot_low_supply  ss_cold_passives_low  ff_hot_passives_high
====================  ==========  =================  ====================  ====================
rise_tau_ns_code0     <= 1.5      0.696              0.964                 0.742
rise_tau_ns_code29    <= 1.5      2.408 *            2.163 *               2.556 *
rise_tau_ns_code32    <= 1.5      2.411 *            2.166 *               2.561 *
rise_tau_ns_code63    <= 1.5      0.637              0.743                 0.674
rise_tau_ns           <= 1.5      2.411 *            2.166 *               2.561 *
fall_tau_ns_code0     <= 0.5      0.349              0.534 *               0.312
fall_tau_ns_code29    <= 0.5      0.347              0.535 *               0.310
fall_tau_ns_code32    <= 0.5      0.347              0.535 *               0.310
fall_tau_ns_code63    <= 0.5      0.349              0.538 *               0.312
fall_tau_ns           <= 0.5      0.349              0.538 *               0.312
rise_left_15ns_pct                0.062              0.036                 0.115
fall_left_5ns_pct                 0.00016            0.0052                0.00042
====================  ==========  =================  ====================  ====================

3.7 Trim string
---------------

The ``trim_string`` bench reads the string current, and scans all 64 codes
for the impedance seen from the top plate back to the bench levels with the
pull-up on. The resistance is taken at 10 kHz. The capacitance, Cinj
included, is the one that gives the impedance's -3 dB frequency with that
resistance, so that their product is the top-plate time constant. Each
figure is the worst over the codes, and the code is printed beside it.

====================  ==========  =================  ====================  ====================
Figure                Budget      ff_hot_low_supply  ss_cold_passives_low  ff_hot_passives_high
====================  ==========  =================  ====================  ====================
string_current_ua     <= 50       38.4               45.2                  34.0
tap_resistance_kohm   <= 3        2.80               2.83                  3.04 *
tap_resistance_code               30                 27                    30
tap_capacitance_pf    <= 0.5      0.696 *            0.616 *               0.729 *
tap_capacitance_code              35                 37                    36
tap_tau_ns                        1.94               1.71                  2.20
tap_tau_code                      32                 32                    32
====================  ==========  =================  ====================  ====================

3.8 Integrator loop
-------------------

The ``loop_gain`` bench breaks the loop at the feedback pin of the core,
with the reset open, the steering on VREF, both comparators on VA and the
detector through 100 ohm. A DC source in series with the 1 Gohm operating-
point path sets VA, which reached 0.696 to 0.698, 0.896 to 0.898 and 1.086
to 1.088 V for the three levels below. Each figure is the phase margin in
degrees at the detector capacitance and output level in its name, at
offset code 16. The specification's limit is 55 degrees.

====================  ==========  =================  ====================  ====================
Figure                Limit       ff_hot_low_supply  ss_cold_passives_low  ff_hot_passives_high
====================  ==========  =================  ====================  ====================
pm_deg 1 pF 0.70 V    >= 55       60.08              59.11                 60.15
pm_deg 1 pF 0.90 V    >= 55       60.04              59.10                 59.94
pm_deg 1 pF 1.09 V    >= 55       61.25              59.36                 59.93
pm_deg 10 pF 0.70 V   >= 55       89.20              89.84                 89.74
pm_deg 10 pF 0.90 V   >= 55       89.20              89.83                 89.65
pm_deg 10 pF 1.09 V   >= 55       89.85              89.97                 89.64
pm_deg 50 pF 0.70 V   >= 55       102.48             104.85                102.91
pm_deg 50 pF 0.90 V   >= 55       102.68             104.98                102.94
pm_deg 50 pF 1.09 V   >= 55       104.19             105.38                103.02
crossover_mhz 1 pF                112.3 to 114.6     132.1 to 133.4        120.1 to 120.6
====================  ==========  =================  ====================  ====================

The margin moves by at most 1.5 degrees over the output range at any
crossing. It is highest at the top of the range at ff_hot_low_supply, where
the amplifier's gain falls (3.1). The lowest margin, 59.10 degrees at
ss_cold_passives_low, is that of the ss_cold sign-off corner within 0.01
degree.

4. Budgets missed
=================

The comparator, the reset switch, the string current and the loop's phase
margin meet their budgets at every crossing. The misses are listed below.

====================  ============================================  ==================================
Block                 Miss                                          Crossings
====================  ============================================  ==================================
Amplifier             gain 46.5 dB at VA = 1.20 V and 53.8 dB at    ff_hot_low_supply,
                      1.10 V; 55.1 dB at 1.20 V                     ss_cold_passives_low
Offset trim           span 3.00 and 2.82 mV below and above the     ss_cold_passives_low
                      centre, step 0.188 mV
Pulse driver          rise tail 2.17 to 2.56 ns at mid codes        all three
Pulse driver          fall tail 0.538 ns                            ss_cold_passives_low
Trim string           capacitance 0.62 to 0.73 pF                   all three
Trim string           resistance 3.04 kohm                          ff_hot_passives_high
====================  ============================================  ==================================

The amplifier's gain at the top of its output range is lower at
ff_hot_low_supply than at any sign-off corner. At 1.62 V and VA = 1.20 V
the folding source and its cascode are left too little headroom
(``ota_gain_at_top``, failure note 2.6). The offset trim's span is shortest
at ss_cold_passives_low, where its unit current is smallest against the
amplifier's gm (note 2.7). The steering, whose first drawn driver missed
its gap and charge at every crossing (note 6.8), now meets them at all
three. The rise tail is longest at ff_hot_passives_high, where the
resistors are high, and misses at every crossing as at every corner
(``trim_rise_tau``, notes 4.3 and 4.10). The fall tail follows the
reference steering gate, whose time constant is 0.546 ns at
ss_cold_passives_low (note 4.9). The trim string's capacitance misses at
every crossing as at every corner, and its resistance passes 3 kohm at the
crossing with high resistors, as it does at ss_cold (note 4.10).

.. ---------------------------------------------------------------------------
.. datasheet.rst
.. Datasheet of the readout channel
.. ---------------------------------------------------------------------------

=========================================
sandglass-counter readout channel
=========================================

1. Description
==============

The channel converts the current of an ionization chamber into counts. It
is a recycling integrator on SKY130 1.8 V devices. A folded-cascode
amplifier integrates the input current on a 2 pF MIM capacitor (Cint). Two
clocked StrongARM comparators watch the integrator output VA against a
180 mV window about VREF. Each time VA leaves the window, the logic runs one
count: a 250 fF injection capacitor (Cinj), driven between VTAP and VQL,
puts one edge of its charge onto the summing node and the other into VREF,
and a 24-bit up/down counter steps by one. The charge per count is

    Q = Cinj (VTAP - VQL) = 200 fC,

so the counter reading times Q, plus the residual charge Cint dVA, equals
the input charge. Both polarities are converted. The count rate is limited
to one count per four clocks, which at the 100 MHz clock makes full scale
+-4.8 uA (96% of 25 Mcount/s).

Each die is trimmed on the tester by two pin codes. A 6-bit tap of a poly
resistor string sets VTAP, and with it Q, in 0.5% steps over 32%. A 5-bit
offset trim of the amplifier makes the charge of a +1 count equal to that of
a -1 count.

The block diagram is shown below.

::

                   VREF    VTHP  VTHN           CLK
                    |        |     |             |
   IN --+-----[core: ota, offset trim, Cint, reset]--VA--+--[comparator hi]--hi--+
        |               ^ OFFSET[4:0]                   +--[comparator lo]--lo--+
        +--[core: steering, Cinj]--top--[pulse driver]--VTAP--[trim string]--VSH, VSL
                ^ steer                   ^ pulse          TRIM[5:0]     |
                +------------------------ logic: synchronizer, sequencer, counter and latch
                                               COUNT[23:0], LATCHED, OVR, LATCH, RST_N, RESET_A

The two comparators are the same cell. The high one compares VA with VTHP
and the low one VTHN with VA, so their input pairs work at 0.99 and 0.81 V;
each is characterised on its own bench, and the model takes each one's
offset and decision time.

The core (amplifier, offset trim, Cint, Cinj, reset switch and steering
switches) is drawn. The trim string, pulse driver, comparators and bias are
schematics. The logic is synthesisable SystemVerilog
(``rtl/channel_logic.sv``).

2. Pins
=======

The pins of the channel are listed below. Analog levels are bench levels,
the same at every corner.

.. list-table::
   :header-rows: 1
   :widths: 16 12 22 50

   * - Pin
     - Direction
     - Level
     - Function
   * - IN
     - inout
     - VREF
     - summing node, detector input
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, 0 V
     - one supply for analog blocks, interface cells and logic
   * - IBIAS
     - input
     - about 0.6 V
     - bias current, 10 uA into the pin
   * - VREF
     - input
     - 0.90 V
     - amplifier and steering reference
   * - VTHP, VTHN
     - input
     - 0.99 V, 0.81 V
     - comparator window
   * - VQL
     - input
     - 0.30 V
     - low pulse level
   * - VSL, VSH
     - input
     - 0.985 V, 1.241 V
     - ends of the trim string
   * - TRIM[5:0]
     - input
     - CMOS, static
     - gain code G, 29 nominal
   * - OFFSET[4:0]
     - input
     - CMOS, static
     - offset code O, 16 at the centre of the range
   * - CLK
     - input
     - CMOS, 100 MHz
     - conversion clock, strobes on the rising edge
   * - RST_N
     - input
     - CMOS, asynchronous
     - clears the sequencer, counter and COUNT while low
   * - RESET_A
     - input
     - CMOS, asynchronous
     - closes the integrator reset and holds the sequencer idle while high
   * - LATCH
     - input
     - CMOS, sampled by CLK
     - a rising edge copies the counter into COUNT, no count lost; high and
       low for at least two clocks, rising edges more than four clocks
       apart (section 3.3)
   * - COUNT[23:0]
     - output
     - CMOS
     - latched counter, two's complement, +1 for 200 fC into IN
   * - LATCHED
     - output
     - CMOS
     - one-clock flag on the edge that loaded COUNT
   * - OVR
     - output
     - CMOS
     - over-range flag, loaded with COUNT: high when the window that this
       load closes holds the 16th or a later count of one polarity started
       back to back, so COUNT has lost charge (section 3.2); low under RST_N

VTAP follows the gain code as VTAP = VSL + G (VSH - VSL)/64, so the pulse
swing is 0.685 + 0.004 G volts.

3. Operating conditions
=======================

The conditions under which the characteristics of section 4 hold are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Note
   * - Supply VDD
     - 1.62 to 1.98 V
     -
   * - Temperature
     - 0 to 85 C
     -
   * - Clock
     - 100 MHz
     - 125 MHz as a stretch row
   * - Input current
     - -4.8 to +4.8 uA
     - 2 nA to 4.8 uA in the linearity row
   * - Detector capacitance
     - 1 to 50 pF
     - 10 pF through 100 ohm in the transient rows
   * - Trim condition
     - 27 C, 1.8 V
     - codes kept over supply and temperature

The sign-off corners are listed below. Every transistor row is run at the
three corners, and a row that names a single corner says so.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - 0 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low

3.1 Detector capacitance
------------------------

The gain and offset codes are trimmed with a 10 pF detector and serve every
detector from 1 to 50 pF. After a charge edge the summing node settles with
a time constant of about 1.1 Cs/gm, 14 ns at 50 pF, and the steering leaves
it 15 ns after the charge edge, so part of each count stays on the
injection capacitor and goes to VREF. In the run named below, the charge
per count at 1 and 50 pF stays within 0.25% of its figure with 10 pF at
every corner, about 0.1% lower at 50 pF, and inside the 0.5% of the trimmed
row (project row ``quantum_detectors``, section 4).

A reading at the load edge, 20 ns after the last charge edge, does not yet
hold the part of that count still on the detector. A difference of two
readings taken at the same current cancels it, since every load at full
scale comes at the same sequence time; a single reading after a change of
input current carries it: 43 to 45 fC at +4.8 uA and 28 to 37 fC at
-4.8 uA with 50 pF, against 3 to 7 fC with 10 pF. The table gives it as the
detector's charge at the load edge against its level one clock before the
charge edge.

.. generated detectors begin
.. Written by scripts/results_tables.py from the run named below.

The table below gives, for each detector, the charge per count at 2.4 uA and 27 C, 1.8 V with the codes trimmed with 10 pF, the full-scale error at +-4.8 uA at the corner's own supply and temperature, and the charge that a reading at the load edge misses, from the quantum and full_scale benches of the CI run of commit d737ce9 (whole channel, extracted core). The 10 pF rows come from the windows of 2 us, the others from windows of 0.6 us.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 14 14 16 16

   * - Corner
     - Detector (pF)
     - Q+ (fC)
     - Q- (fC)
     - Full scale + (%)
     - Full scale - (%)
     - Load-edge miss + (fC)
     - Load-edge miss - (fC)
   * - tt
     - 1
     - 200.13
     - 199.64
     - -0.113
     - +0.040
     - 0.0
     - 0.0
   * - tt
     - 10
     - 199.65
     - 199.62
     - +0.057
     - +0.039
     - 4.9
     - 4.2
   * - tt
     - 50
     - 199.45
     - 199.49
     - +0.316
     - +0.085
     - 43.1
     - 27.9
   * - ss_cold
     - 1
     - 200.45
     - 200.09
     - -0.300
     - -0.156
     - 0.0
     - 0.0
   * - ss_cold
     - 10
     - 200.08
     - 199.97
     - -0.146
     - -0.073
     - 6.4
     - 3.3
   * - ss_cold
     - 50
     - 199.92
     - 199.84
     - +0.037
     - -0.034
     - 44.7
     - 36.6
   * - ff_hot
     - 1
     - 200.62
     - 200.19
     - -0.605
     - -0.319
     - 0.0
     - 0.0
   * - ff_hot
     - 10
     - 200.26
     - 200.29
     - -0.365
     - -0.410
     - 3.6
     - 6.1
   * - ff_hot
     - 50
     - 200.06
     - 200.17
     - -0.019
     - -0.380
     - 43.1
     - 29.7

.. generated detectors end

3.2 Input above full scale
--------------------------

The channel counts at most one count every four clocks, 5.0 uA at 100 MHz.
Above that, VA runs to the amplifier's limit and the summing node rises
until every count takes the excess into VREF, so charge is lost while COUNT
still steps. OVR marks the windows where this happens. It is set when 16
counts of one polarity have started back to back, each at the first clock
the sequencer allows, and it is loaded with COUNT at the same edge, so it
belongs to the window that holds the event, and a run that goes on across a
load sets it in the next window too. Within full scale a run of back-to-back
counts is at most about 6 counts long, and at 6 uA the 16th comes about
0.7 us after the step. Bursts above 5.0 uA shorter than 16 counts are not
flagged, and the charge they lose is not marked. The logic bench checks
that OVR stays clear at +-4.8 uA, is set within 1 us at +-6 uA, and that the
charge of every window is either counted or flagged, on the model at the
nominal figures and at each corner's figures (rows ``logic_bench`` and
``logic_bench_corners``). A transistor run at +6 uA shows OVR set and the
full-scale runs show it clear (rows ``over_range_flag`` and
``over_range_clear``, section 4). In that transistor run the flag comes
before any charge is lost: counts plus residual read +0.12% of the input
charge over the flagged window (full_scale bench at tt with
``over_range = "6u"``, CI runs of commits 3859826 and d737ce9).

3.3 LATCH timing
----------------

LATCH is sampled on rising clock edges by two flip-flops and an edge
detector. A request is served at sequence time 3 or at an idle edge,
between three and five clocks after the first edge that sees LATCH high.
The table below gives the least times for which no request is lost.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Quantity
     - Least value
     - Note
   * - LATCH high
     - 2 clocks
     - one rising edge must see it; the second leaves room for the
       flip-flop's setup and hold
   * - LATCH low
     - 2 clocks
     - as for the high time
   * - Rising edge to rising edge
     - more than 4 clocks
     - a second request waits for the first load

The logic bench starts trains of LATCH pulses of these least times at every
phase of the count sequence and while idle, and checks that each gives one
LATCHED flag and a COUNT that pairs with the charge (row ``logic_bench``).
Trains one clock high and three low, and three high and one low, keep
every request in the same bench. It also prints, without judging them,
shorter pulses and closer spacings:
a pulse of half a clock is lost about 4 times in 10, and rising edges two
or three clocks apart can merge into one LATCHED flag of two clocks that
loads the same COUNT twice, or lose a request.

3.4 Clock
---------

The channel is specified at 100 MHz. At 125 MHz the full-scale rows are
stretch rows, and they count as met only with the logic closed at 8 ns:
the flow bench times the routed logic at 8 ns at the slow and fast library
corners with a 5% derate (project rows ``flow_setup_slack_8ns`` and
``flow_hold_slack_8ns``, section 4).

4. Electrical characteristics
=============================

Every channel transistor figure comes from a bench with the core extracted
from its layout (capacitance only, Magic) and the other blocks as
schematics with estimated wire loads. Block rows marked "schematic block"
simulate a schematic block with the extracted core beside it. The model rows
come from the real-number model (``rtl/channel_model.sv``) set at each
corner by block runs on the extracted core. The logic rows come from RTL
simulations (Verilator and Icarus), and the flow rows from the routed logic.
The leakage rows hold the idle summing node and VA at their own levels and
read the current into the node at a DC operating point, with ngspice's
gmin at 1e-15 S, since the default 1e-12 S across every junction would add
about 3.6 pA of its own (``doc/failures.rst`` 5.9).

.. generated characteristics begin
.. Written by scripts/results_tables.py from the run named below.

The figures below come from ``signoff run signoff/channel.toml`` in the CI run of commit d737ce9 on 2026-12-23, whose verdict was SIGNOFF OPEN. Each row gives its worst figure over the corners and samples, and the source of the figure. The rows of the specification come first.

.. list-table::
   :header-rows: 1
   :widths: 32 14 9 7 14 14 10

   * - Parameter
     - Limit
     - Worst
     - Unit
     - Corner
     - Source
     - Status
   * - counts plus residual against input charge, +1.2 uA, typical
     - at least -2, at most 2
     - 0.2443
     - %
     - tt
     - channel, extracted core
     - met
   * - counts plus residual against input charge, -1.2 uA, typical
     - at least -2, at most 2
     - 0.2778
     - %
     - tt
     - channel, extracted core
     - met
   * - counts with zero input after reset, typical
     - at most 0
     - 0
     - counts
     - tt
     - channel, extracted core
     - met
   * - counts over 2 us plus residual against input charge, +4.8 uA
     - at least -2, at most 2
     - -0.3653
     - %
     - ff_hot
     - channel, extracted core
     - met
   * - counts over 2 us plus residual against input charge, -4.8 uA
     - at least -2, at most 2
     - -0.4099
     - %
     - ff_hot
     - channel, extracted core
     - met
   * - full-scale error, +96% of the maximum rate, 125 MHz clock
     - at least -2, at most 2
     - -0.3589
     - %
     - ff_hot fclk=125000000.0
     - channel, extracted core
     - met, stretch
   * - full-scale error, -96% of the maximum rate, 125 MHz clock
     - at least -2, at most 2
     - -0.395
     - %
     - ff_hot fclk=125000000.0
     - channel, extracted core
     - met, stretch
   * - channel power at full scale, bias and pulse levels included
     - at most 2.2
     - 1.7
     - mW
     - tt
     - channel, extracted core
     - met
   * - charge per count against 200 fC, trimmed at 27 C and 1.8 V
     - at least -0.5, at most 0.5
     - -0.1878
     - %
     - tt temp=27 vdd=1.8
     - channel, extracted core
     - met
   * - charge per count against 200 fC over supply and temperature, no retrim, worst pairing
     - at least -1.5, at most 1.5
     - -0.286
     - %
     - tt drift_temps=0 85 drift_vdds=1.62 1.98
     - channel, extracted core
     - met
   * - trimmed charge per count against 200 fC, mismatch samples
     - at least -0.5, at most 0.5
     - -0.2201
     - %
     - tt temp=27 vdd=1.8 sample 2
     - channel, extracted core
     - met
   * - untrimmed charge per count, standard deviation over mismatch samples
     - no limit
     - 0.055174
     - %
     - tt temp=27 vdd=1.8, sigma of 10 samples
     - channel, extracted core
     - measured, stretch
   * - DC leakage into the summing node, switches idle, 85 C
     - at least -20, at most 20
     - -0.64641
     - pA
     - ss_cold temp=85
     - channel analog blocks, extracted core, operating point
     - met
   * - DC leakage into the summing node at 85 C, mismatch samples
     - at least -20, at most 20
     - -0.64535
     - pA
     - tt temp=85 sample 2
     - channel analog blocks, extracted core, operating point
     - met
   * - integrator loop phase margin, detector 1 to 50 pF
     - at least 55
     - 59.536
     - deg
     - ss_cold cdet=1p
     - extracted core
     - met
   * - model output against a fitted line with offset, 2 nA to 4.8 uA, both polarities
     - at most 1
     - 0.243
     - %
     - ss_cold
     - model, from block runs on the extracted core
     - met
   * - model against transistors, charge per count
     - at least -1, at most 1
     - 0.2539
     - %
     - ff_hot
     - model, from block runs on the extracted core
     - met
   * - self-checking logic bench around the model
     - at most 0
     - 0
     - failures
     - tt
     - RTL
     - met
   * - outputs unknown after reset, Icarus
     - at most 0
     - 0
     - outputs
     - tt
     - RTL
     - met
   * - worst setup slack, slow and fast corners, 5% derate
     - at least 0
     - 0.7193
     - ns
     - tt
     - routed logic
     - met
   * - worst hold slack, slow and fast corners, 5% derate
     - at least 0
     - 0.2164
     - ns
     - tt
     - routed logic
     - met
   * - routing violations after detailed route
     - at most 0
     - 0
     - violations
     - tt
     - routed logic
     - met
   * - antenna violations after detailed route
     - at most 0
     - 0
     - violations
     - tt
     - routed logic
     - met

The block budgets of the design plan, rows of the project's own, follow from the same run.

.. list-table::
   :header-rows: 1
   :widths: 32 14 9 7 14 14 10

   * - Parameter
     - Limit
     - Worst
     - Unit
     - Corner
     - Source
     - Status
   * - worst setup slack at an 8 ns clock, slow and fast corners, 5% derate
     - at least 0
     - 0.7193
     - ns
     - tt
     - routed logic
     - met
   * - worst hold slack at an 8 ns clock, slow and fast corners, 5% derate
     - at least 0
     - 0.2164
     - ns
     - tt
     - routed logic
     - met
   * - self-checking logic bench around the model at the corner's block figures and trim codes
     - at most 0
     - 0
     - failures
     - tt
     - model, from block runs on the extracted core
     - met
   * - committed logic power record against the routed run
     - at least -2, at most 2
     - -0.00881
     - %
     - tt
     - routed logic
     - met
   * - committed trim codes against the quantum bench's own search
     - at most 0
     - 0
     - codes
     - tt temp=27 vdd=1.8
     - channel, extracted core
     - met
   * - charge per count against 200 fC with a 1 and a 50 pF detector, codes trimmed with 10 pF, worse polarity
     - at least -0.5, at most 0.5
     - 0.3127
     - %
     - ff_hot detectors=1p 50p temp=27 vdd=1.8
     - channel, extracted core
     - met
   * - counts over 0.6 us plus residual against input charge, +-4.8 uA, 1 and 50 pF detector
     - at least -2, at most 2
     - -0.6047
     - %
     - ff_hot detectors=1p 50p
     - channel, extracted core
     - met
   * - OVR in the full-scale windows, +-96% of the maximum rate
     - at most 0
     - 0
     - flag
     - tt
     - channel, extracted core
     - met
   * - OVR in a window of 1.05 us starting 50 ns after a step to +6 uA
     - at least 1
     - 1
     - flag
     - tt over_range=6u
     - channel, extracted core
     - met
   * - amplifier short-circuit transconductance
     - at least 3
     - 3.728
     - mS
     - ff_hot
     - extracted core
     - met
   * - amplifier supply current, offset trim included
     - at most 0.6
     - 0.54145
     - mA
     - ff_hot
     - extracted core
     - met
   * - open-loop gain, worst output level from 0.60 to 1.20 V
     - at least 60
     - 55.094
     - dB
     - ss_cold
     - extracted core
     - missed, pending
   * - input offset, standard deviation over mismatch samples
     - at most 0.7
     - 0.7036
     - mV
     - tt, sigma of 10 samples
     - extracted core
     - missed, pending
   * - offset trim current, worst code
     - at most 20
     - 17.017
     - uA
     - ff_hot
     - extracted core
     - met
   * - smallest step between adjacent offset codes
     - at least 0
     - 0.17933
     - mV
     - ss_cold
     - extracted core
     - met
   * - smallest step between adjacent offset codes, mismatch samples
     - at least 0
     - 0.16261
     - mV
     - tt sample 3
     - extracted core
     - met
   * - offset moved by the 16 codes below the centre
     - at least 3.8
     - 3.0028
     - mV
     - ss_cold
     - extracted core
     - missed, pending
   * - offset moved by the codes above the centre
     - at least 3.8
     - 2.8232
     - mV
     - ss_cold
     - extracted core
     - missed, pending
   * - steering switch resistance times the injection capacitor, worse side
     - at most 1
     - 0.7112
     - ns
     - ss_cold
     - extracted core
     - met
   * - break-before-make gap, reference switch off to summing switch on
     - at least 0.2, at most 1
     - 0.3925
     - ns
     - ff_hot
     - extracted core
     - met
   * - break-before-make gap, summing switch off to reference switch on
     - at least 0.2, at most 1
     - 0.3924
     - ns
     - ff_hot
     - extracted core
     - met
   * - net steering-switch charge into the summing node a count
     - at least -0.2, at most 0.2
     - -0.041588
     - fC
     - ff_hot
     - extracted core
     - met
   * - net steering-switch charge a count, mismatch samples
     - at least -0.2, at most 0.2
     - -0.65677
     - fC
     - tt sample 7
     - extracted core
     - missed, pending
   * - reset T-switch resistance at 4.8 uA, worse polarity
     - at most 10
     - 7.5636
     - kohm
     - ss_cold
     - extracted core
     - met
   * - comparator input offset, standard deviation over mismatch samples
     - at most 5
     - 3.9875
     - mV
     - tt, sigma of 10 samples
     - schematic block
     - met
   * - comparator decision time at 5 mV overdrive, clock to output
     - at most 2
     - 1.0998
     - ns
     - ss_cold
     - schematic block
     - met
   * - comparator kickback charge into VA over one evaluation
     - no limit
     - 7.8716
     - fC
     - tt
     - schematic block
     - measured, stretch
   * - comparator decision time at 1 mV overdrive, clock to output
     - no limit
     - 0.8465
     - ns
     - tt
     - schematic block
     - measured, stretch
   * - low comparator input offset, standard deviation over mismatch samples
     - at most 5
     - 2.1865
     - mV
     - tt, sigma of 10 samples
     - schematic block
     - met
   * - low comparator decision time at 5 mV overdrive, clock to output
     - at most 2
     - 1.3455
     - ns
     - ss_cold
     - schematic block
     - met
   * - low comparator decision time at 1 mV overdrive, clock to output
     - no limit
     - 1.0401
     - ns
     - tt
     - schematic block
     - measured, stretch
   * - low comparator kickback charge into VA over one evaluation
     - no limit
     - 4.6425
     - fC
     - tt
     - schematic block
     - measured, stretch
   * - top-plate rise time constant through the trim string, worst of codes 0, 29, 32 and 63
     - at most 1.5
     - 2.8265
     - ns
     - ss_cold
     - schematic block
     - missed, pending
   * - top-plate fall time constant to VQL, worst of codes 0, 29, 32 and 63
     - at most 0.5
     - 0.64756
     - ns
     - ss_cold
     - schematic block
     - missed, pending
   * - trim string current
     - at most 50
     - 44.236
     - uA
     - ff_hot
     - schematic block
     - met
   * - resistance from the bench levels through the string, mux and pull-up to the top plate, worst code
     - at most 3
     - 3.2506
     - kohm
     - ss_cold
     - schematic block
     - missed, pending
   * - capacitance charged through the tap resistance, Cinj included, worst code
     - at most 0.5
     - 0.75197
     - pF
     - ss_cold
     - schematic block
     - missed, pending
   * - integrator loop phase margin at offset codes 0 and 31, detector 1 to 50 pF
     - at least 55
     - 59.449
     - deg
     - ss_cold cdet=1p offset=31
     - extracted core
     - met
   * - integrator loop phase margin at VA = 0.70, 0.90 and 1.09 V, detector 1 to 50 pF
     - at least 55
     - 59.536
     - deg
     - ss_cold cdet=1p va=0.9
     - extracted core
     - met

.. generated characteristics end

5. Count sequence
=================

A count takes four clocks. The comparators strobe on rising edges and the
first synchronizer stage samples on the falling edge, so a decision at edge
k uses the strobe of edge k-2. Pulse edges come from a rising-edge register
and steering changes from a falling-edge register. Idle, the steering rests
on VREF and the pulse rests at VTAP. The table gives a count that starts
from a decision at edge 0, with times in clock periods.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Time
     - Count +1 (VA below VTHN)
     - Count -1 (VA above VTHP)
   * - 0
     -
     - pulse falls to VQL, its charge goes to VREF
   * - 0.5
     - steering to the summing node
     - steering to the summing node
   * - 1
     - pulse falls to VQL, charge edge, counter steps
     - pulse rises to VTAP, charge edge, counter steps
   * - 2.5
     - steering to VREF
     - steering to VREF
   * - 3
     - pulse rises to VTAP, its charge goes to VREF
     -
   * - 4
     - next decision
     - next decision

LATCH passes two flip-flops and an edge detector. COUNT is loaded at
sequence time 3, or at any edge while idle, and LATCHED rises after that
edge. The last charge edge is then at least 20 ns old and no pulse edge has
started, so VA read at the edge that loaded COUNT pairs with the count. The
input charge of a window between two readings is

    Qin = Q (COUNT2 - COUNT1) - Cint (VA2 - VA1).

RST_N clears the logic at any time, and the first count after its release
starts from zero. RESET_A closes the integrator reset within two clocks,
lets a running count finish and starts none while high. Over range, the
channel counts at its limit of one count every four clocks, raises OVR
(section 3.2), and recovers with VA back inside the window once the input
returns inside full scale. The counter
wraps through zero in both directions. The logic bench checks each of these
cases on the model (row logic_bench).

6. Trim
=======

The tester trims each die at 27 C and 1.8 V with two known currents of
+2.4 uA and -2.4 uA and a counting window of 250 us
(``doc/trim_procedure.rst``). It measures the charge per count of each
polarity from counts alone, sets the offset code to null their difference
and then the gain code to bring their mean to 200 fC, and repeats once. A
die is rejected when a code sits at an end of its range, when either
polarity differs from 200 fC by more than 0.45%, or when the zero-input
window gives any count. The codes are kept over supply and temperature.

The transistor benches set each corner's codes by a shorter search at the
same currents, which a tester cannot run because it reads VA. Each count
is read at the clock edge where COUNT would load, three clocks after its
charge edge, and the charge of the counts between two such readings of one
polarity is I T + Cint (VA2 - VA1). A brief run at codes 29 and 16 steps
both codes by their laws. A second run at the new codes reads Q+ and Q-
there, then moves the offset code by twelve codes while the negative input
goes on, so the offset step comes from one gain code. The final codes take
one more step from that run (``benches/trim.py``).

.. generated trim begin
.. Written by scripts/results_tables.py from the run named below.

The table below gives the procedure run on the model at each corner, from the model bench of the CI run of commit d737ce9. The population is 100 model dies with fixed-seed spreads, each trimmed by the same procedure.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 14 12 14 14 10

   * - Corner
     - Gain code
     - Offset code
     - Trimmed error (%)
     - Zero-input counts
     - Population sigma (%)
     - Population worst (%)
     - Rejected dies
   * - tt
     - 30
     - 17
     - -0.117
     - 0
     - 0.113
     - -0.250
     - 0
   * - ss_cold
     - 6
     - 13
     - -0.117
     - 0
     - 0.091
     - -0.283
     - 1
   * - ff_hot
     - 59
     - 17
     - -0.076
     - 0
     - 0.091
     - +0.224
     - 0

.. generated trim end

7. Power
========

Power is given at full scale and the typical corner. The logic runs in
d_cosim and draws nothing in ngspice, so its power is the routed flow's
figure at full-scale activity (``flow/logic_power.txt``, which the flow
bench checks against a fresh run in every CI run).

.. generated power begin
.. Written by scripts/results_tables.py from the run named below.

The table below splits the power at full scale and the typical corner, from the full_scale bench of the CI run of commit d737ce9.

.. list-table::
   :header-rows: 1
   :widths: 45 15 40

   * - Part
     - Power (mW)
     - Source
   * - Analog blocks, interface cells and bench sources
     - 1.132
     - channel transient at full scale, extracted core
   * - Logic, routed, full-scale activity
     - 0.568
     - flow bench record, typical library
   * - Total
     - 1.700
     - limit 2.2 mW

.. generated power end

8. Noise
========

ngspice has no periodic noise analysis, and its devices are silent in
transient, so the charge noise below is an estimate from .noise of the idle
channel. The core sits in its closed loop with the reset open, the steering
on VREF and the top plate at the tap of code 29. A reading's residual is
Cint VA, so its noise is Cint times the VA noise, integrated from 100 Hz to
100 GHz. A window takes two readings. A count samples the voltage across
Cinj twice, at the charge edge and at the discard edge. The figures come
from ``make noise`` of commit 599dc82, with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Cint (pF)
     - VA noise (uV rms)
     - Across Cinj (uV rms)
     - Reading (fC rms)
     - Window (fC rms)
     - Count (fC rms)
   * - tt
     - 2.010
     - 268.8
     - 113.7
     - 0.540
     - 0.764
     - 0.040
   * - ss_cold
     - 2.280
     - 229.4
     - 99.9
     - 0.523
     - 0.740
     - 0.035
   * - ff_hot
     - 1.761
     - 333.3
     - 133.7
     - 0.587
     - 0.830
     - 0.047

A window of N counts therefore carries about 0.83 fC rms plus 0.047 fC rms
times the square root of N at worst, which is 0.004 of a count per window
and well below the trim step. Over a 1 ms window the reading noise is
0.83 pA rms of input current, against the 2 nA low end of the linearity
row. Flicker noise below 100 Hz is not integrated.

The trim string's poly resistors were checked for noise in the same run. One
segment (res_high_po, 5.73 by 0.5 um) shows exactly the thermal noise of a
plain resistor of its value at every corner (ratio 1.000), and no flicker
noise (the density at 10 Hz equals that at 100 kHz), because the kit's poly
models carry none. The estimate therefore holds no poly flicker noise.

9. Curves
=========

The curves below are drawn by ``scripts/plots.py`` from the outputs of the
CI run named in section 4. Each plot names its run and its source.

.. figure:: linearity.png

   Model error against a fitted line with offset, 2 nA to 4.8 uA, both
   polarities, at each corner.

.. figure:: quantum_gain_code.png

   Charge per count against gain code, model, at each corner.

.. figure:: quantum_drift.png

   Charge per count over supply and temperature without retrim, channel
   with the extracted core.

.. figure:: full_scale.png

   Full-scale waveform with counts, channel with the extracted core, tt.

10. Layout
==========

The core is drawn by a Magic script (``layout/core.tcl``) and signed off by
``signoff/core.toml`` with DRC, LVS against ``circuits/core.spice``,
extraction and its loop rows. In the CI run named in section 4 it extracts
to 190 transistors and 48 MIM units, Cint and Cinj in one common-centroid
array with dummies, with 1181 fF of wiring capacitance, on 24,592 um2. The trim string, pulse driver, comparators, bias and logic are
not drawn. The routed logic exists only inside the flow bench's run.

.. figure:: core_layout.png

   Layout of the core (``make layout-png``).

The core is extracted with capacitance only, so the wiring resistance in
series with the steering and reset switches is not simulated. The table
below estimates it from the drawn wires of ``layout/core.tcl`` at the
kit's typical sheet and via resistances. It is an estimate, not an
extraction. Each path starts at the metal 1 of the switch's contact
stripes, parallel stripes count by their share of the current, and every
via is a single cut.

.. list-table::
   :header-rows: 1
   :widths: 28 26 30 16

   * - Path
     - Layers (squares)
     - Contacts and vias
     - Estimate (ohm)
   * - BOT, far Cinj unit to the steering switches
     - metal 2 179, metal 1 20
     - 11 mcon on each of 3 stripes, 1 via1, 1 via2
     - 33
   * - Summing side, steering switch to Cint on IN
     - metal 1 3, metal 2 51, metal 5 35
     - 11 mcon and 1 via1 on each of 2 stripes, 1 via2, 1 via3, 2 via4
     - 18
   * - Reference side, steering switch to the VREF pin
     - metal 1 3, metal 2 17, metal 3 33, metal 4 94
     - 11 mcon and 1 via1 on each of 2 stripes, 1 via2, 3 via3
     - 25
   * - Reset, IN pin through both halves to the VFB pin, which the channel
       ties to VA
     - metal 1 3, metal 2 72, metal 3 25, metal 4 29, metal 5 6
     - 8 mcon, 1 via1 and 1 via2 on each of 6 stripes, 2 via3, 1 via4
     - 47
   * - Hold, middle node of the T-switch to the VREF pin
     - metal 1 1, metal 2 42, metal 3 52, metal 4 71
     - 2 mcon, 1 via1 and 1 via2 on each of 2 stripes, 3 via3
     - 47

A steering switch has BOT and its own side in series, 51 ohm on the
summing side and 58 ohm on the reference side. The table below sets these
against the switches' resistance from the CI run of commit 707a669: the
steering bench's time constant of each side over the bottom-plate
capacitance C_B of the same run (``tau_sum_ns``, ``tau_ref_ns``,
``cb_ff``), and the reset bench's T-switch resistance. Because the time
constant also holds the top-plate drive, this steering resistance is an
upper bound, and the ratios are lower bounds.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Switch and wiring
     - tt
     - ss_cold
     - ff_hot
   * - Summing side, 51 ohm, against tau_sum / C_B
     - 1.07 kohm, 4.8%
     - 1.83 kohm, 2.8%
     - 0.80 kohm, 6.4%
   * - Reference side, 58 ohm, against tau_ref / C_B
     - 1.00 kohm, 5.8%
     - 1.73 kohm, 3.4%
     - 0.75 kohm, 7.8%
   * - Reset T-switch, 47 ohm, against ``resistance_kohm``
     - 3.16 kohm, 1.5%
     - 7.56 kohm, 0.6%
     - 1.87 kohm, 2.5%

The wiring exceeds 1% of the steering switch at every corner, so it stays
an open item. It adds 58 ohm x 389 fF = 0.023 ns to the 0.71 ns steering
time constant at ss_cold, against the 1 ns budget, and 47 ohm to the reset
switch against its 10 kohm budget. The hold switch carries only the
T-switch's leakage, so its wiring drops no voltage of note. Vias and
contacts make up a quarter to three quarters of each path, and the kit's
high-end sheet and via resistances raise the estimate 1.6 to 2.3 times.
The diffusion contacts under the switches' stripes are counted as part of
the transistors. At the kit's 585 ohm for each p+ contact they would add
about 47 ohm to a steering switch and 220 ohm to the reset T-switch, if
the transistor models do not already hold them.

11. Open items
==============

.. generated pending begin
.. Written by scripts/results_tables.py from the run named below.

The table below is ``signoff/pending`` as committed with this datasheet. Keys with a colon are rows of the sign-off configuration, the others parts or checks of the project.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Reason and best figure
   * - ``channel:spec:ota_gain_at_top``
     - amplifier gain at VA = 1.20 V is 55.1 dB at ss_cold against 60 dB (61.2 dB at 1.10 V), and 46.5 dB at the crossing of ff, 85 C and 1.62 V (ota bench, make crossings): the folding source and its cascode leave saturation at the top of the output range at 1.62 V; full scale at that crossing still gave -0.33% and -0.24% (full_scale bench at ff_hot with vdd 1.62, one CI run of commit a176101, not a standing row because of CI time)
   * - ``channel:spec:ota_offset``
     - amplifier input offset sigma 0.704 mV over ten tt samples against 0.7 mV (ota_offset bench, extracted core); the run of commit a176101, whose netlist drew other samples, gave 0.548 mV; the offset trim nulls the quantum asymmetry that it causes
   * - ``channel:spec:offset_dac_span_below``
     - the 16 codes below the centre move the summing node 3.46 mV at tt and 3.00 mV at ss_cold against 16 x 0.24 mV (offset_dac bench): the step follows the amplifier's gm, 0.18 mV at ss_cold, and a unit large enough for ss_cold would pass the 20 uA budget at ff_hot; the ten mismatch samples of the quantum bench trim to offset codes well inside the range
   * - ``channel:spec:offset_dac_span_above``
     - the 15 codes above the centre move the summing node 3.25 mV at tt and 2.82 mV at ss_cold against 16 x 0.24 mV (offset_dac bench), for the reason above
   * - ``channel:spec:steering_injection_mismatch``
     - net steering charge over ten tt mismatch samples spans -0.66 to +0.58 fC against 0.2 fC (steering_injection bench, extracted core; the run of commit a176101, whose netlist drew other samples, gave -0.09 to +0.32 fC): Vt mismatch between the gates and their half-size dummies; the offset trim nulls it with the rest of Q+ - Q- on every die
   * - ``channel:spec:trim_rise_tau``
     - top-plate rise tail 2.83 ns at ss_cold, worst code, against 1.5 ns, and over 1.5 ns at every corner (pulse_driver bench): the idle group buses that the shared-select mux hangs on the string; per-tap enables cut it to about 1.9 ns but made the channel transient ten times slower
   * - ``channel:spec:pulse_fall_tau``
     - top-plate fall tail 0.65 ns at ss_cold against 0.5 ns (pulse_driver bench): the tail follows the reference steering gate, whose own budget allows 1 ns
   * - ``channel:spec:trim_tap_resistance``
     - 3.25 kohm at ss_cold against 3 kohm (trim_string bench): 2.0 kohm of string at mid codes plus mux and pull-up
   * - ``channel:spec:trim_tap_capacitance``
     - 0.60 to 0.75 pF against 0.5 pF, Cinj included (trim_string bench): the idle group buses on the string
   * - ``crossing_misses``
     - the crossings are run (make crossings, doc/crossings.rst) and no block stops working there; the blocks that miss budgets there are not mended: amplifier gain at the top of the range (46.5 dB at ff, 85 C, 1.62 V), offset trim span (ss, 0 C, 1.62 V, passives low), top-plate rise tail at every crossing, fall tail 0.54 ns (ss, passives low), trim tap resistance 3.04 kohm (ff, passives high) and capacitance at every crossing
   * - ``core_wiring_resistance``
     - the core is extracted with capacitance only; the wiring in series with the steering and reset switches, estimated from the drawn wires of layout/core.tcl at the kit's typical sheet and via resistances (doc/datasheet.rst 10), is 18 to 58 ohm a path, above 1% of the steering switch at every corner and of the reset T-switch at ff_hot, and is not simulated; an RC extraction of the channel's transients was not run
   * - ``ci_time``
     - the aim of 120 CPU-minutes on 8 cores for the benches before the operating-range rows: the same benches took 110.3 CPU-minutes for commit 44fc74d, 133.9 for 2ac7697, 156.7 for d9c0e34 and 117.2 for 1162e16, in 1026 to 1436 s of wall time (fresh clones, README section 3); one trim deck alone took 25.6 to 38.3 s of CPU at four times between these runs, so the speed of the machine moved by a third; five cuts are recorded in doc/failures.rst 5.12 and the aim stays open after them; with the operating-range rows, commit 3859826 took 1244 s and 127.2 CPU-minutes on 8 cores and 3862 s on two, inside the 30-minute, 150 CPU-minute and 100-minute budget of that work

.. generated pending end

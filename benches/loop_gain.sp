Integrator loop gain of the core, broken at the feedback pin
*------------------------------------------------------------------------------
* loop_gain.sp
* Integrator loop phase margin over detector and output level
*------------------------------------------------------------------------------
* The drawn core's configuration lists the core alone, so the blocks around
* it come from their schematics here; the channel's drops these copies.
.include ../circuits/bias.spice
.include ../circuits/comparator.spice
.param cdet=10p
.param va=0.9
.param probe=0
.param offset=16
.param trim=0

* Supply, bias and levels through their bench impedances
.include levels.spice

* Top plate through 1 kohm
Vtop top_source 0 1.1
Rtop top_source top 1k

* Switches idle: steering on VREF, reset open, comparators precharged
Vsteer steer 0 0
Vreset reset 0 0
Vclk clk 0 0

* Offset trim code, static pins through 1 kohm
.include codes.spice

* Detector capacitance through 100 ohm
Cdet det 0 {cdet}
Rdet det in 100

Xbias ibias vbn vbnc vbp vbpc vdd 0 bias
Xcore in va vfb vref vbn vbnc vbp vbpc top steer reset o4 o3 o2 o1 o0 vdd 0 core
Xhigh va vthp clk hi vdd 0 comparator
Xlow vthn va clk lo vdd 0 comparator
Cload_hi hi 0 2f
Cload_lo lo 0 2f

* Loop break between the amplifier output VA and the Cint plate VFB.
* The voltage and current probes run one at a time; the 1 Gohm path only
* sets the operating point, its pole lies near 80 Hz.
Vprobe vfb va dc 0 ac {1-probe}
Iprobe 0 va dc 0 ac {probe}
Rdc in level_shift 1G

* Output level: VA sits va - VREF above IN at DC. The source has no AC
* part, so the loop sees the same 1 Gohm path at every level. ngspice's
* gmin draws about 4 pA through that path and leaves VA about 4 mV below
* va, so the deck prints the level it reached.
Vlevel vfb level_shift dc {va-level_vref}

.control
set num_threads=1

* Operating point of the output
op
let va_level_v = v(va)
print va_level_v

ac dec 40 1k 10G
let vx1 = v(va)
let vy1 = v(vfb)
let iy1 = -i(vprobe)
alterparam probe=1
reset
ac dec 40 1k 10G
let vx2 = v(va)
let iy2 = -i(vprobe)
* Driver gain G, driver output impedance and load impedance from the two runs
let gain = (vx2*ac1.iy1 - ac1.vx1*(iy2-1)) / (ac1.vy1*(iy2-1) - vx2*ac1.iy1)
let zout = (-gain*ac1.vy1 - ac1.vx1) / ac1.iy1
let zload = ac1.vy1 / ac1.iy1
let loop = gain*zload/(zout+zload)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover when loop_db=0 fall=last
meas ac phase_at_crossover find loop_phase at=crossover
let pm_deg = 180 + phase_at_crossover
let crossover_mhz = crossover/1e6
print pm_deg
print crossover_mhz
.endc
.end

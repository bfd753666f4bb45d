Window comparator on the integrator output, offset, decision and kickback
*------------------------------------------------------------------------------
* comparator.sp
* StrongARM comparator offset, decision time and kickback
*------------------------------------------------------------------------------
* The comparator under test is the high one, VA against VTHP. The core
* integrates a detector current to park VA near VTHP, and a swept threshold
* in place of the VTHP bench level then moves across it.
.param centre={level_vthp}
.param offset=0
.param sweep=1

* Supply, bias and levels through their bench impedances
.include levels.spice

* Top plate through 1 kohm
Vtop top_source 0 1.1
Rtop top_source top 1k

* Threshold of the comparator under test, in place of VTHP: 25 mV above
* the parked VA, then a sweep of 0.5 mV a clock down to 25 mV below it, or
* steps of 5 mV and then 1 mV overdrive either side of the trip point
Vthreshold threshold_source threshold_step pwl(0 {centre+25m} 100n {centre+25m} 1100n {centre+25m-50m*sweep})
Vstep threshold_step 0 pwl(0 0 100n 0
+ 100.2n {(1-sweep)*(-30m-offset)} 110n {(1-sweep)*(-30m-offset)}
+ 110.2n {(1-sweep)*(-20m-offset)} 120n {(1-sweep)*(-20m-offset)}
+ 120.2n {(1-sweep)*(-30m-offset)} 130n {(1-sweep)*(-30m-offset)}
+ 130.2n {(1-sweep)*(-20m-offset)} 140n {(1-sweep)*(-20m-offset)}
+ 140.2n {(1-sweep)*(-26m-offset)} 150n {(1-sweep)*(-26m-offset)}
+ 150.2n {(1-sweep)*(-24m-offset)} 160n {(1-sweep)*(-24m-offset)}
+ 160.2n {(1-sweep)*(-26m-offset)} 170n {(1-sweep)*(-26m-offset)}
+ 170.2n {(1-sweep)*(-24m-offset)})
Rthreshold threshold_source threshold {level_ohms}

* Offset trim code 16, static pins through 1 kohm
Voffset4 offset4_source 0 {vdd}
Roffset4 offset4_source o4 1k
Roffset3 0 o3 1k
Roffset2 0 o2 1k
Roffset1 0 o1 1k
Roffset0 0 o0 1k

* Integrator reset closed for 20 ns, steering idle on VREF
Vreset reset_source 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
Rreset reset_source reset 50
Vsteer steer_source 0 0
Rsteer steer_source steer 50

* Detector: 4 uA out of IN for 45 ns raises VA by about 90 mV
Idet det 0 pwl(0 0 25n 0 25.2n 4u 70n 4u 70.2n 0)
Cdet det 0 10p
Rdet det in 100

* Clock, 100 MHz, rising edges at 5 ns and every 10 ns after
Vclk clk_source 0 pulse(0 {vdd} 5n 200p 200p 4.8n 10n)
Rclk clk_source clk 50
Xclock clk 0 0 vdd vdd clk_buf sky130_fd_sc_hd__clkbuf_4

* Integrator core, VA driving both comparators
Xbias ibias vbn vbnc vbp vbpc vdd 0 bias
Xcore in va va vref vbn vbnc vbp vbpc top steer reset o4 o3 o2 o1 o0 vdd 0 core

* Comparators, each into one interface cell input
* Vsense carries the kickback of the comparator under test only.
Vsense va va_pin 0
Xhigh va_pin threshold clk_buf hi vdd 0 comparator
Xlow vthn va clk_buf lo vdd 0 comparator
Xbuf_hi hi 0 0 vdd vdd hi_buf sky130_fd_sc_hd__buf_2
Xbuf_lo lo 0 0 vdd vdd lo_buf sky130_fd_sc_hd__buf_2

* Interface wires as estimated in the channel
Cwire_hi hi 0 3f
Cwire_lo lo 0 3f
Cwire_clock clk_buf 0 6f

.control
set num_threads=1
option klu
save va threshold clk_buf hi i(vsense) vdd_source

* Park VA and read where it settled
tran 0.1n 100n
meas tran supply find v(vdd_source) at=1n
let half_level = 0.5*supply
set half = $&half_level
meas tran parked find v(va) at=99n
alterparam centre = $&parked

* Sweep VTHP down across VA, trip at the first high decision. Stop the
* sweep at the trip, which is all that the offset needs.
reset
stop when time > 100n when v(hi) > $half
tran 0.1n 1100n
meas tran trip_out when v(hi)=$half rise=1 from=100n
meas tran trip_strobe when v(clk_buf)=$half rise=last from=100n to=$&trip_out
let before_trip = trip_strobe - 0.5n
let before_last = trip_strobe - 10.5n
meas tran va_trip find v(va) at=$&before_trip
meas tran vthp_trip find v(threshold) at=$&before_trip
meas tran va_last find v(va) at=$&before_last
meas tran vthp_last find v(threshold) at=$&before_last
let offset_v = (va_trip - vthp_trip + va_last - vthp_last)/2
let offset_mv = 1e3*offset_v
print offset_mv
delete all

* Alternate 5 mV, then 1 mV, of overdrive about the trip point, from VA
* as it stands just before a strobe, which the last kickback has left
* above its rest
set offset_value = $&offset_v
alterparam offset = $offset_value
alterparam centre = $&va_trip
alterparam sweep=0
reset
tran 20p 185n
meas tran strobe1 when v(clk_buf)=$half rise=11
meas tran strobe2 when v(clk_buf)=$half rise=12
meas tran strobe3 when v(clk_buf)=$half rise=13
meas tran strobe4 when v(clk_buf)=$half rise=14
meas tran strobe5 when v(clk_buf)=$half rise=15
meas tran strobe6 when v(clk_buf)=$half rise=16
meas tran strobe7 when v(clk_buf)=$half rise=17
meas tran strobe8 when v(clk_buf)=$half rise=18
let before1 = strobe1 - 0.5n
let before2 = strobe2 - 0.5n
let before3 = strobe3 - 0.5n
let before4 = strobe4 - 0.5n
let before5 = strobe5 - 0.5n
let before6 = strobe6 - 0.5n
let before7 = strobe7 - 0.5n
let before8 = strobe8 - 0.5n
meas tran va1 find v(va) at=$&before1
meas tran vthp1 find v(threshold) at=$&before1
meas tran va2 find v(va) at=$&before2
meas tran vthp2 find v(threshold) at=$&before2
meas tran va3 find v(va) at=$&before3
meas tran vthp3 find v(threshold) at=$&before3
meas tran va4 find v(va) at=$&before4
meas tran vthp4 find v(threshold) at=$&before4
meas tran va5 find v(va) at=$&before5
meas tran vthp5 find v(threshold) at=$&before5
meas tran va6 find v(va) at=$&before6
meas tran vthp6 find v(threshold) at=$&before6
meas tran va7 find v(va) at=$&before7
meas tran vthp7 find v(threshold) at=$&before7
meas tran va8 find v(va) at=$&before8
meas tran vthp8 find v(threshold) at=$&before8
* Odd strobes see VA above VTHP and decide high, even ones low
let overdrives = vector(8)
let overdrives[0] = va1 - vthp1 - $offset_value
let overdrives[1] = $offset_value - va2 + vthp2
let overdrives[2] = va3 - vthp3 - $offset_value
let overdrives[3] = $offset_value - va4 + vthp4
let overdrives[4] = va5 - vthp5 - $offset_value
let overdrives[5] = $offset_value - va6 + vthp6
let overdrives[6] = va7 - vthp7 - $offset_value
let overdrives[7] = $offset_value - va8 + vthp8
let overdrive_mv = 1e3*vecmin(overdrives[0,3])
let overdrive_1mv_mv = 1e3*vecmin(overdrives[4,7])
print overdrive_mv overdrive_1mv_mv
meas tran out1 when v(hi)=$half rise=1 from=$&strobe1
meas tran out2 when v(hi)=$half fall=1 from=$&strobe2
meas tran out3 when v(hi)=$half rise=1 from=$&strobe3
meas tran out4 when v(hi)=$half fall=1 from=$&strobe4
meas tran out5 when v(hi)=$half rise=1 from=$&strobe5
meas tran out6 when v(hi)=$half fall=1 from=$&strobe6
meas tran out7 when v(hi)=$half rise=1 from=$&strobe7
meas tran out8 when v(hi)=$half fall=1 from=$&strobe8
let decisions = vector(8)
let decisions[0] = out1 - strobe1
let decisions[1] = out2 - strobe2
let decisions[2] = out3 - strobe3
let decisions[3] = out4 - strobe4
let decisions[4] = out5 - strobe5
let decisions[5] = out6 - strobe6
let decisions[6] = out7 - strobe7
let decisions[7] = out8 - strobe8
let decision_ns = 1e9*vecmax(decisions[0,3])
let decision_1mv_ns = 1e9*vecmax(decisions[4,7])
print decision_ns decision_1mv_ns

* Charge into the input over each strobe's evaluation phase
let window1_end = strobe1 + 4.5n
let window2_end = strobe2 + 4.5n
meas tran charge1 integ i(vsense) from=$&before1 to=$&window1_end
meas tran charge2 integ i(vsense) from=$&before2 to=$&window2_end
let charges = vector(2)
let charges[0] = charge1
let charges[1] = charge2
let kickback_fc = 1e15*vecmax(abs(charges))
print kickback_fc
.endc
.end

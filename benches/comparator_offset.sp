Window comparator on the integrator output, offset
*------------------------------------------------------------------------------
* comparator_offset.sp
* StrongARM comparator offset for the mismatch samples
*------------------------------------------------------------------------------
* The circuit of comparator.sp with its park and sweep transients only:
* the offset as comparator.sp prints it, without the overdrive steps.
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
.endc
.end

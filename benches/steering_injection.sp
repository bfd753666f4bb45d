Steering switches of the core, net injection a count
*------------------------------------------------------------------------------
* steering_injection.sp
* Steering switch injection for the mismatch samples
*------------------------------------------------------------------------------
* The circuit of steering.sp, its two runs cut to the calibration and the
* two idle steering cycles: the net injection as steering.sp prints it.
.param offset=16
.param trim=29

* Supply, bias and levels through their bench impedances
.include levels.spice

* Trim and offset codes, static pins through 1 kohm
.include codes.spice

* Sequence, 60 ns slots
* Reset opens at 60 ns. A 1 uA detector pulse from 100 to 201 ns gives Cint.
* Two steering cycles with the pulse idle (300 and 360 ns) give e. A +1
* count (420 ns) and a -1 count (480 ns) follow the count sequence with
* steering 5 ns after a pulse edge and the charge edge at 10 ns.
Vreset_n reset_n_source 0 pwl(0 0 60n 0 60.2n {vdd})
Rreset_n reset_n_source reset_n_a 50
Vsteer steer_source 0 pwl(0 0 300n 0 300.2n {vdd} 320n {vdd} 320.2n 0
+ 360n 0 360.2n {vdd} 380n {vdd} 380.2n 0
+ 425n 0 425.2n {vdd} 445n {vdd} 445.2n 0
+ 485n 0 485.2n {vdd} 505n {vdd} 505.2n 0)
Rsteer steer_source steer_a 50
Vpulse_n pulse_n_source 0 pwl(0 0 430n 0 430.2n {vdd} 450n {vdd} 450.2n 0
+ 480n 0 480.2n {vdd} 490n {vdd} 490.2n 0)
Rpulse_n pulse_n_source pulse_n_a 50

* Comparators precharged, clock stopped
Vclk clk 0 0

* Detector, 10 pF through 100 ohm, with the calibration pulse
Idet 0 det_source pwl(0 0 100n 0 101n 1u 200n 1u 201n 0)
Vdet_meter det_source det 0
Cdet det 0 10p
Rdet det in 100

* Interface cells as in the channel
Xbuf_steer steer_a 0 0 vdd vdd steer sky130_fd_sc_hd__buf_2
Xbuf_pulse pulse_n_a 0 0 vdd vdd pulseb sky130_fd_sc_hd__buf_2
Xinv_reset reset_n_a 0 0 vdd vdd reset sky130_fd_sc_hd__inv_2

* Core in its channel connection, top-plate drive, comparators on VA
Xbias ibias vbn vbnc vbp vbpc vdd 0 bias
Xcore in va va vref vbn vbnc vbp vbpc top steer reset o4 o3 o2 o1 o0 vdd 0 core
Xtrim vsl vsh t0 t1 t2 t3 t4 t5 vtap vdd 0 trim_string
Xpulse pulseb top vtap vql vdd 0 pulse_driver
Xhigh va vthp clk hi vdd 0 comparator
Xlow vthn va clk lo vdd 0 comparator
Xbuf_hi hi 0 0 vdd vdd hi_buf sky130_fd_sc_hd__buf_2
Xbuf_lo lo 0 0 vdd vdd lo_buf sky130_fd_sc_hd__buf_2

* Tight tolerances: e moves VA by about 50 uV. These agree with reltol=1e-5
* and a 0.1 ns step within 0.002 fC and run six times faster.
.options reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17

.control
set num_threads=1
save v(va) v(in) v(vref) i(vdet_meter)
tran 0.1n 420n 0 0.5n

* Cint from the detector pulse
meas tran qdet integ i(vdet_meter) from=90n to=260n
meas tran va_cal_start find v(va) at=95n
meas tran va_cal_end find v(va) at=280n
let cint = qdet/(va_cal_start - va_cal_end)

* e from the two idle-pulse steering cycles
meas tran va_0 find v(va) at=295n
meas tran va_1 find v(va) at=355n
meas tran va_2 find v(va) at=415n
meas tran vsum find v(in) at=295n
meas tran vref_level find v(vref) at=295n
let e_first = cint*(va_1 - va_0)
let e_second = cint*(va_2 - va_1)
let e_main = (e_first + e_second)/2
let offset_main = vsum - vref_level

* Second offset code 0, steering cycles only
alterparam offset=0
reset
tran 0.1n 420n 0 0.5n
meas tran va_0 find v(va) at=295n
meas tran va_1 find v(va) at=355n
meas tran va_2 find v(va) at=415n
meas tran vsum find v(in) at=295n
meas tran vref_level find v(vref) at=295n
let e_slope = tran1.cint*((va_1 - va_0) + (va_2 - va_1))/2
let offset_slope_level = vsum - vref_level

* Split of e
let cb = (tran1.e_main - e_slope)/(tran1.offset_main - offset_slope_level)
let offset_term = cb*tran1.offset_main
let injection = tran1.e_main - offset_term
let injection_fc = injection*1e15
print injection_fc
.endc
.end

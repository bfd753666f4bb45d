Steering switches of the core, driven through the real top-plate drive
*------------------------------------------------------------------------------
* steering.sp
* Steering time constant, gap and charge per count
*------------------------------------------------------------------------------
* Each count draws an extra charge e = C_B (V_SUM - VREF) + q_inj from the
* summing node, read here from the integrator output as Cint dVA. A second
* run at another offset code moves V_SUM, and the change of e gives C_B and
* so splits e into its offset term and the net switch injection. A +1 and
* a -1 count through the pulse driver give Q+ - Q-, which holds 2e and a
* term of the -1 count alone: its charge edge is the slow rise through the
* trim string.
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
save v(va) v(in) v(vref) v(top) v(vdd) i(vdet_meter) v(xcore.bot)
+ v(xcore.xsteer.sum_ngate) v(xcore.xsteer.sum_pgate)
+ v(xcore.xsteer.ref_ngate) v(xcore.xsteer.ref_pgate)
tran 0.1n 540n 0 0.5n

* Cint from the detector pulse
meas tran qdet integ i(vdet_meter) from=90n to=260n
meas tran va_cal_start find v(va) at=95n
meas tran va_cal_end find v(va) at=280n
let cint = qdet/(va_cal_start - va_cal_end)

* Summing node and VA under the calibration current, then idle
meas tran vsum_ramp avg v(in) from=140n to=190n
meas tran va_ramp avg v(va) from=140n to=190n
meas tran vsum_rest avg v(in) from=240n to=290n
meas tran va_rest avg v(va) from=240n to=290n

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

* Charge of each polarity
meas tran va_3 find v(va) at=475n
meas tran va_4 find v(va) at=535n
let q_plus = cint*(va_3 - va_2)
let q_minus = cint*(va_3 - va_4)

* Top plate short of VTAP as the -1 count's steering opens
meas tran top_open find v(top) at=504.9n
meas tran top_final find v(top) at=535n
let top_deficit = top_final - top_open

* Ron Cinj on the two falling pulse edges, from 1/e to 1/e^3 of the peak
let swing_sum = v(xcore.bot) - v(in)
let swing_ref = v(xcore.bot) - v(vref)
meas tran peak_sum min swing_sum from=430n to=440n
meas tran peak_ref min swing_ref from=480n to=485n
let level_sum_1 = peak_sum*exp(-1)
let level_sum_3 = peak_sum*exp(-3)
let level_ref_1 = peak_ref*exp(-1)
let level_ref_3 = peak_ref*exp(-3)
meas tran t_sum_1 when swing_sum=$&level_sum_1 rise=1 td=430.3n
meas tran t_sum_3 when swing_sum=$&level_sum_3 rise=1 td=430.3n
meas tran t_ref_1 when swing_ref=$&level_ref_1 rise=1 td=480.3n
meas tran t_ref_3 when swing_ref=$&level_ref_3 rise=1 td=480.3n
let tau_sum = (t_sum_3 - t_sum_1)/2
let tau_ref = (t_ref_3 - t_ref_1)/2

* Break-before-make at mid-supply gate levels
meas tran vdd_level find v(vdd) at=420n
let half = vdd_level/2
meas tran ref_n_off when v(xcore.xsteer.ref_ngate)=$&half fall=1 td=425n
meas tran ref_p_off when v(xcore.xsteer.ref_pgate)=$&half rise=1 td=425n
meas tran sum_n_on when v(xcore.xsteer.sum_ngate)=$&half rise=1 td=425n
meas tran sum_p_on when v(xcore.xsteer.sum_pgate)=$&half fall=1 td=425n
meas tran sum_n_off when v(xcore.xsteer.sum_ngate)=$&half fall=1 td=445n
meas tran sum_p_off when v(xcore.xsteer.sum_pgate)=$&half rise=1 td=445n
meas tran ref_n_on when v(xcore.xsteer.ref_ngate)=$&half rise=1 td=445n
meas tran ref_p_on when v(xcore.xsteer.ref_pgate)=$&half fall=1 td=445n
* The opening switch is off once both of its gates are; the closing switch
* is on once either gate is.
let sum_on = (sum_n_on + sum_p_on - abs(sum_n_on - sum_p_on))/2
let ref_off = (ref_n_off + ref_p_off + abs(ref_n_off - ref_p_off))/2
let ref_on = (ref_n_on + ref_p_on - abs(ref_n_on - ref_p_on))/2
let sum_off = (sum_n_off + sum_p_off + abs(sum_n_off - sum_p_off))/2
let gap_to_sum = sum_on - ref_off
let gap_to_ref = ref_on - sum_off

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
let vsum_step = (tran1.offset_main - offset_slope_level)/16
let offset_term = cb*tran1.offset_main
let injection = tran1.e_main - offset_term

* Figures
let cint_pf = tran1.cint*1e12
let cb_ff = cb*1e15
let vsum_offset_mv = tran1.offset_main*1e3
let offset_term_fc = offset_term*1e15
let injection_fc = injection*1e15
let extra_charge_fc = tran1.e_main*1e15
let extra_charge_repeat_fc = (tran1.e_second - tran1.e_first)*1e15
let q_plus_fc = tran1.q_plus*1e15
let q_minus_fc = tran1.q_minus*1e15
let asymmetry_pct = 100*(tran1.q_plus - tran1.q_minus)/((tran1.q_plus + tran1.q_minus)/2)
let polarity_term_fc = q_plus_fc - q_minus_fc - 2*extra_charge_fc
let top_deficit_mv = tran1.top_deficit*1e3
let vsum_step_mv = vsum_step*1e3
let ramp_offset_mv = (tran1.vsum_ramp - tran1.vsum_rest)*1e3
let ramp_va_mv = (tran1.va_ramp - tran1.va_rest)*1e3
let tau_sum_ns = tran1.tau_sum*1e9
let tau_ref_ns = tran1.tau_ref*1e9
let ron_cinj_ns = (tau_sum_ns + tau_ref_ns + abs(tau_sum_ns - tau_ref_ns))/2
let gap_to_sum_ns = tran1.gap_to_sum*1e9
let gap_to_ref_ns = tran1.gap_to_ref*1e9
print cint_pf cb_ff vsum_offset_mv offset_term_fc injection_fc extra_charge_fc
print extra_charge_repeat_fc q_plus_fc q_minus_fc asymmetry_pct
print polarity_term_fc top_deficit_mv vsum_step_mv ramp_offset_mv ramp_va_mv
print tau_sum_ns tau_ref_ns ron_cinj_ns gap_to_sum_ns gap_to_ref_ns
.endc
.end

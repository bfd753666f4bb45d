Summing-node leakage of the idle channel at its operating point
*------------------------------------------------------------------------------
* leakage.sp
* DC leakage into the idle summing node
*------------------------------------------------------------------------------
* The first operating point closes the reset, and with it the loop at DC,
* to find the idle levels of IN and VA. The second opens the reset and
* holds IN and VA at those levels through 1 kohm, so the current of the IN
* source is the leakage, positive into the summing node.
.include levels.spice

* Trim code 29 and offset code 16, static pins through 1 kohm
Vpin_high pin_high_source 0 {vdd}
Rtrim5 0 t5 1k
Rtrim4 pin_high_source t4 1k
Rtrim3 pin_high_source t3 1k
Rtrim2 pin_high_source t2 1k
Rtrim1 0 t1 1k
Rtrim0 pin_high_source t0 1k
Roffset4 pin_high_source o4 1k
Roffset3 0 o3 1k
Roffset2 0 o2 1k
Roffset1 0 o1 1k
Roffset0 0 o0 1k

* Logic outputs through 1 kohm: pulse at the tap, steering on VREF, reset
* closed until the second point
Vpulse_n pulse_n_source 0 0
Rpulse_n pulse_n_source pulse_n_a 1k
Vsteer steer_source 0 0
Rsteer steer_source steer_a 1k
Vreset_n reset_n_source 0 0
Rreset_n reset_n_source reset_n_a 1k
Xbuf_pulse pulse_n_a 0 0 vdd vdd pulseb sky130_fd_sc_hd__buf_2
Xbuf_steer steer_a 0 0 vdd vdd steer sky130_fd_sc_hd__buf_2
Xinv_reset reset_n_a 0 0 vdd vdd reset sky130_fd_sc_hd__inv_2

* Clock stopped low, comparators precharged
Vclk clk_source 0 0
Rclk clk_source clk 50
Xclock clk 0 0 vdd vdd clk_buf sky130_fd_sc_hd__clkbuf_4

* Detector, 10 pF through 100 ohm
Cdet det 0 10p
Rdet det in 100

* Holds of IN and VA, open at 1e15 ohm until the second point
Vhold_in hold_in_source 0 0.9
Rhold_in hold_in_source det 1e15
Vhold_va hold_va_source 0 0.9
Rhold_va hold_va_source va 1e15

* Analog blocks in their channel connection
Xbias ibias vbn vbnc vbp vbpc vdd 0 bias
Xcore in va va vref vbn vbnc vbp vbpc top steer reset o4 o3 o2 o1 o0 vdd 0 core
Xtrim vsl vsh t0 t1 t2 t3 t4 t5 vtap vdd 0 trim_string
Xpulse pulseb top vtap vql vdd 0 pulse_driver
Xhigh va vthp clk_buf hi vdd 0 comparator
Xlow vthn va clk_buf lo vdd 0 comparator
Xbuf_hi hi 0 0 vdd vdd hi_buf sky130_fd_sc_hd__buf_2
Xbuf_lo lo 0 0 vdd vdd lo_buf sky130_fd_sc_hd__buf_2

* Tolerances for a current of a few pA. Set gmin to 1e-15 S: the default
* 1e-12 S across every junction adds about 3.6 pA of its own.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-15

.control
set num_threads=1

* Turn off the transient fallback (step 0), so a failed operating point
* stops the run with an error instead of giving an unsettled state.
optran 1 1 1 0 10u 0

* Idle levels, reset closed
op
let in_level = v(in)
let va_level = v(va)

* Leakage, reset open, IN and VA held
alter vreset_n dc = v(vdd_source)
alter vhold_in dc = in_level
alter vhold_va dc = va_level
alter rhold_in = 1k
alter rhold_va = 1k
op
let leak_pa = 1e12*i(vhold_in)
print leak_pa
.endc
.end

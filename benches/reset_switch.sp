Integrator reset switch of the core at full-scale input current
*------------------------------------------------------------------------------
* reset_switch.sp
* Reset T-switch resistance with the input current flowing
*------------------------------------------------------------------------------
* With the reset closed the amplifier holds IN near VREF and the detector
* current flows through the T-switch to VA, so the switch resistance is
* (V(IN) - V(VA)) / I at each polarity of the full-scale current.
.param detector=4.8u
.param offset=16
.param trim=0

* Supply, bias and levels through their bench impedances
.include levels.spice

* Top plate through 1 kohm
Vtop top_source 0 1.1
Rtop top_source top 1k

* Offset code 16, static pins through 1 kohm
.include codes.spice

* Reset closed through the interface inverter, steering on VREF
Vreset_n reset_n_source 0 0
Rreset_n reset_n_source reset_n_a 1k
Vsteer steer_source 0 0
Rsteer steer_source steer_a 1k
Vclk clk 0 0
Xinv_reset reset_n_a 0 0 vdd vdd reset sky130_fd_sc_hd__inv_2
Xbuf_steer steer_a 0 0 vdd vdd steer sky130_fd_sc_hd__buf_2

* Detector, current source beside 10 pF, joined through 100 ohm
Idet 0 det_source {detector}
Vdet_meter det_source det 0
Cdet det 0 10p
Rdet det in 100

* Core in its channel connection, comparators on VA
Xbias ibias vbn vbnc vbp vbpc vdd 0 bias
Xcore in va va vref vbn vbnc vbp vbpc top steer reset o4 o3 o2 o1 o0 vdd 0 core
Xhigh va vthp clk hi vdd 0 comparator
Xlow vthn va clk lo vdd 0 comparator
Xbuf_hi hi 0 0 vdd vdd hi_buf sky130_fd_sc_hd__buf_2
Xbuf_lo lo 0 0 vdd vdd lo_buf sky130_fd_sc_hd__buf_2

.control
set num_threads=1
op
let resistance_in_kohm = 1e-3*(v(in) - v(va))/i(vdet_meter)
alterparam detector=-4.8u
reset
op
let resistance_out_kohm = 1e-3*(v(in) - v(va))/i(vdet_meter)
let resistance_in_kohm = op1.resistance_in_kohm
let resistance_kohm = (resistance_in_kohm + resistance_out_kohm + abs(resistance_in_kohm - resistance_out_kohm))/2
print resistance_in_kohm resistance_out_kohm resistance_kohm
.endc
.end

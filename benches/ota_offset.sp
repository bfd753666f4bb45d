Integrator amplifier offset with its channel loads
*------------------------------------------------------------------------------
* ota_offset.sp
* Amplifier input offset for the mismatch samples
*------------------------------------------------------------------------------
* The circuit of ota.sp, at its first operating point only: the offset at
* the centre of the output range, as ota.sp prints it.
.param offset=16
.param trim=0

* Supply, bias and levels through their bench impedances
.include levels.spice

* Core supply through the same impedance
Vdd_core vdd_core_source 0 {vdd}
Rdd_core vdd_core_source vdd_core {supply_ohms}

* Top plate through 1 kohm
Vtop top_source 0 1.1
Rtop top_source top 1k

* Offset code, static pins through 1 kohm
.include codes.spice

* Reset open, steering on VREF, comparators precharged
Vreset_n reset_n_source 0 {vdd}
Rreset_n reset_n_source reset_n_a 1k
Vsteer steer_source 0 0
Rsteer steer_source steer_a 1k
Vclk clk 0 0
Xinv_reset reset_n_a 0 0 vdd vdd reset sky130_fd_sc_hd__inv_2
Xbuf_steer steer_a 0 0 vdd vdd steer sky130_fd_sc_hd__buf_2

* Detector, 10 pF through 100 ohm, test current at zero
Cdet det 0 10p
Rdet det in 100
Iinject 0 in dc 0 ac 1
Rdc in va 100Meg

* Output hold of the transconductance run, open
Vhold hold_source 0 0.9
Rhold hold_source va 1e15

* Core in its channel connection, comparators on VA
Xbias ibias vbn vbnc vbp vbpc vdd 0 bias
Xcore in va va vref vbn vbnc vbp vbpc top steer reset o4 o3 o2 o1 o0 vdd_core 0 core
Xhigh va vthp clk hi vdd 0 comparator
Xlow vthn va clk lo vdd 0 comparator
Xbuf_hi hi 0 0 vdd vdd hi_buf sky130_fd_sc_hd__buf_2
Xbuf_lo lo 0 0 vdd vdd lo_buf sky130_fd_sc_hd__buf_2

.control
set num_threads=1
op
let offset_mv = 1e3*(v(in) - v(vref))
print offset_mv
.endc
.end

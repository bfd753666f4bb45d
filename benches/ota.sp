Integrator amplifier of the core with its channel loads
*------------------------------------------------------------------------------
* ota.sp
* Amplifier transconductance, current, open-loop gain and offset
*------------------------------------------------------------------------------
* The core runs with its reset open, Cint from IN to VA, the detector on
* IN and both comparators on VA. A 100 Mohm path beside Cint closes the
* loop at DC only, and a small current into IN sets VA, so the gain is the
* ratio of VA to IN at 100 Hz at each output level. A 1 mohm hold on VA,
* switched in for the last run, gives the short-circuit transconductance.
* The core has its own supply, so its current is the amplifier's with the
* offset trim's branches inside it.
.param offset=16
.param trim=0
.param inject=0
.param hold=1e15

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

* Detector, 10 pF through 100 ohm, and the level and test current
Cdet det 0 10p
Rdet det in 100
Iinject 0 in dc {inject} ac 1
Rdc in va 100Meg

* Output hold for the transconductance run
Vhold hold_source 0 0.9
Rhold hold_source va {hold}

* Core in its channel connection, comparators on VA
Xbias ibias vbn vbnc vbp vbpc vdd 0 bias
Xcore in va va vref vbn vbnc vbp vbpc top steer reset o4 o3 o2 o1 o0 vdd_core 0 core
Xhigh va vthp clk hi vdd 0 comparator
Xlow vthn va clk lo vdd 0 comparator
Xbuf_hi hi 0 0 vdd vdd hi_buf sky130_fd_sc_hd__buf_2
Xbuf_lo lo 0 0 vdd vdd lo_buf sky130_fd_sc_hd__buf_2

.control
set num_threads=1

* Offset and current at the centre of the output range
op
let input_level = v(in)
let offset_mv = 1e3*(v(in) - v(vref))
let supply_ma = -1e3*i(vdd_core)
let leak_pa = 1e12*(v(in) - v(va))/100e6
print offset_mv supply_ma leak_pa

* Gain at output levels 0.60 to 1.20 V in 50 mV steps
setplot const
let levels = 0.6 + 0.05*vector(13)
let gains_db = vector(13)
let outputs = vector(13)
let index = 0
while index < 13
  let current = (op1.input_level - levels[index])/100e6
  alter iinject dc=$&current
  op
  let const.outputs[index] = v(va)
  ac lin 1 100 100
  let const.gains_db[index] = db(v(va)/v(in))
  let index = index + 1
end
setplot const
let gain_060_db = gains_db[0]
let gain_090_db = gains_db[6]
let gain_110_db = gains_db[10]
let gain_120_db = gains_db[12]
let gain_worst_db = vecmin(gains_db)
let level_error_mv = 1e3*vecmax(abs(outputs - levels))
print gain_060_db gain_090_db gain_110_db gain_120_db gain_worst_db level_error_mv

* Output range, the DC loop driven past each end
alter iinject dc=2u
op
let output_low_v = v(va)
print output_low_v
alter iinject dc=-2u
op
let output_high_v = v(va)
print output_high_v

* Short-circuit transconductance, VA held at 0.9 V
alter iinject dc=0
alter rhold 1m
ac lin 1 100 100
let gm_ms = 1e3*mag(i(vhold))/mag(v(in) - v(vref))
print gm_ms
.endc
.end

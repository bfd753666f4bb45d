Offset trim of the core, summing-node offset at every code
*------------------------------------------------------------------------------
* offset_dac.sp
* Offset trim step, range, monotonicity and current
*------------------------------------------------------------------------------
* The core runs in unity feedback through its closed reset switch, so V(IN)
* - V(VREF) is the input-referred offset that the trim sets. No pin of the
* core carries the trim's current alone, so a second offset_dac, taken
* from the schematic, gives the current with its folding nodes held at the
* core's own levels.
.include ../circuits/offset_dac.spice
.param offset=16
.param trim=0
.param fold_left=1.4
.param fold_right=1.4

* Supply, bias and levels through their bench impedances
.include levels.spice

* Top plate through 1 kohm
Vtop top_source 0 1.1
Rtop top_source top 1k

* Offset code, static pins through 1 kohm
.include codes.spice

* Reset closed, steering on VREF, comparators precharged
Vreset_n reset_n_source 0 0
Rreset_n reset_n_source reset_n_a 1k
Vsteer steer_source 0 0
Rsteer steer_source steer_a 1k
Vclk clk 0 0
Xinv_reset reset_n_a 0 0 vdd vdd reset sky130_fd_sc_hd__inv_2
Xbuf_steer steer_a 0 0 vdd vdd steer sky130_fd_sc_hd__buf_2

* Detector capacitance through 100 ohm
Cdet det 0 10p
Rdet det in 100

* Core in its channel connection, comparators on VA
Xbias ibias vbn vbnc vbp vbpc vdd 0 bias
Xcore in va va vref vbn vbnc vbp vbpc top steer reset o4 o3 o2 o1 o0 vdd 0 core
Xhigh va vthp clk hi vdd 0 comparator
Xlow vthn va clk lo vdd 0 comparator
Xbuf_hi hi 0 0 vdd vdd hi_buf sky130_fd_sc_hd__buf_2
Xbuf_lo lo 0 0 vdd vdd lo_buf sky130_fd_sc_hd__buf_2

* Current replica from the schematic, folding nodes at the core's levels
Vfold_left fold_left_source 0 {fold_left}
Vfold_right fold_right_source 0 {fold_right}
Xreplica fold_left_source fold_right_source o4 o3 o2 o1 o0 vbn vdd 0 offset_dac

.control
set num_threads=1

* Folding-node levels at the centre code
op
let level_left = v(xcore.foldl)
let level_right = v(xcore.foldr)
let supply = v(vdd_source)
alter vfold_left dc=$&level_left
alter vfold_right dc=$&level_right

* Every code, kept in the constants plot across the runs
* Set each code by its pin sources: alter needs no reset, which reloads the
* circuit for every code.
setplot const
let offset_mv = vector(32)
let current_ua = vector(32)
let code = 0
while code < 32
  let pin4 = op1.supply*(floor(code/16) - 2*floor(code/32))
  let pin3 = op1.supply*(floor(code/8) - 2*floor(code/16))
  let pin2 = op1.supply*(floor(code/4) - 2*floor(code/8))
  let pin1 = op1.supply*(floor(code/2) - 2*floor(code/4))
  let pin0 = op1.supply*(code - 2*floor(code/2))
  alter voffset4 dc=$&pin4
  alter voffset3 dc=$&pin3
  alter voffset2 dc=$&pin2
  alter voffset1 dc=$&pin1
  alter voffset0 dc=$&pin0
  op
  let const.offset_mv[code] = 1e3*(v(in) - v(vref))
  let const.current_ua[code] = -1e6*(i(vfold_left) + i(vfold_right))
  let code = code + 1
end

* Figures, with the amplifier's own offset midway between codes 19 and 20,
* where the trim sinks the same current from both folding nodes
setplot const
let code0_mv = offset_mv[0]
let code15_mv = offset_mv[15]
let centre_mv = offset_mv[16]
let code17_mv = offset_mv[17]
let code31_mv = offset_mv[31]
let balanced_mv = (offset_mv[19] + offset_mv[20])/2
let step_mv = (offset_mv[31] - offset_mv[0])/31
let step_centre_mv = (offset_mv[17] - offset_mv[15])/2
let span_below_mv = offset_mv[16] - offset_mv[0]
let span_above_mv = offset_mv[31] - offset_mv[16]
let steps_mv = offset_mv[1,31] - offset_mv[0,30]
let min_step_mv = vecmin(steps_mv)
let max_step_mv = vecmax(steps_mv)
let current_max_ua = vecmax(current_ua)
print code0_mv code15_mv centre_mv code17_mv code31_mv balanced_mv
print step_mv step_centre_mv span_below_mv span_above_mv
print min_step_mv max_step_mv current_max_ua
.endc
.end

Top-plate levels of the injection path at every gain code
*------------------------------------------------------------------------------
* taps.sp
* Top-plate high level by code, and low level
*------------------------------------------------------------------------------
* The trim string and the pulse driver run with their bench levels, and the
* core's top-plate pin as load. The pull-up holds TOP at the tap for each
* of the 64 codes, then the pull-down holds it at VQL.
.param trim=0
.param pulse=0

* Supply, bias and levels through their bench impedances
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 0.5
Vbias bias_source 0 {vdd}
Ibias bias_source ibias 10u
Rbias bias_source ibias 10Meg
Vvref vref_source 0 0.9
Rvref vref_source vref 50
Vvql vql_source 0 0.3
Rvql vql_source vql 50
Vvsl vsl_source 0 0.985
Rvsl vsl_source vsl 50
Vvsh vsh_source 0 1.241
Rvsh vsh_source vsh 50

* Trim code, static pins through 1 kohm
Vtrim5 trim5_source 0 {vdd*(floor(trim/32)-2*floor(trim/64))}
Vtrim4 trim4_source 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
Vtrim3 trim3_source 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
Vtrim2 trim2_source 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
Vtrim1 trim1_source 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vtrim0 trim0_source 0 {vdd*(trim-2*floor(trim/2))}
Rtrim5 trim5_source t5 1k
Rtrim4 trim4_source t4 1k
Rtrim3 trim3_source t3 1k
Rtrim2 trim2_source t2 1k
Rtrim1 trim1_source t1 1k
Rtrim0 trim0_source t0 1k

* Pulse select through its interface cell, reset closed, steering on VREF
Vpulse_n pulse_n_source 0 {vdd*pulse}
Rpulse_n pulse_n_source pulse_n_a 1k
Xbuf_pulse pulse_n_a 0 0 vdd vdd pulseb sky130_fd_sc_hd__buf_2
Vreset reset_source 0 {vdd}
Rreset reset_source reset 1k
Vsteer steer_source 0 0
Rsteer steer_source steer 1k
Roffset4 0 o4 1k
Roffset3 0 o3 1k
Roffset2 0 o2 1k
Roffset1 0 o1 1k
Roffset0 0 o0 1k

* Injection path with the core as its load
Xbias ibias vbn vbnc vbp vbpc vdd 0 bias
Xcore in va va vref vbn vbnc vbp vbpc top steer reset o4 o3 o2 o1 o0 vdd 0 core
Cdet in 0 10p
Xtrim vsl vsh t0 t1 t2 t3 t4 t5 vtap vdd 0 trim_string
Xpulse pulseb top vtap vql vdd 0 pulse_driver

.control
set num_threads=1

* High level at every code
let code = 0
while code < 64
  alterparam trim=$&code
  reset
  op
  let level = v(top)
  echo "top_high $&code $&level"
  let code = code + 1
end

* Low level
alterparam trim=29
alterparam pulse=1
reset
op
let top_low_v = v(top)
print top_low_v
.endc
.end

Top-plate levels of the injection path at every gain code
*------------------------------------------------------------------------------
* taps.sp
* Top-plate high level by code, and low level
*------------------------------------------------------------------------------
* The trim string and the pulse driver run with their bench levels, and the
* core's top-plate pin as load. The pull-up holds TOP at the tap for each
* of the 64 codes, then the pull-down holds it at VQL.
.param trim=0
.param offset=0
.param pulse=0

* Supply, bias and levels through their bench impedances
.include levels.spice

* Trim code and offset code 0, static pins through 1 kohm
.include codes.spice

* Pulse select through its interface cell, reset closed, steering on VREF
Vpulse_n pulse_n_source 0 {vdd*pulse}
Rpulse_n pulse_n_source pulse_n_a 1k
Xbuf_pulse pulse_n_a 0 0 vdd vdd pulseb sky130_fd_sc_hd__buf_2
Vreset reset_source 0 {vdd}
Rreset reset_source reset 1k
Vsteer steer_source 0 0
Rsteer steer_source steer 1k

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

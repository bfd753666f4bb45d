Top-plate levels of the injection path at every gain code
*------------------------------------------------------------------------------
* taps.sp
* Top-plate high level by code, and low level
*------------------------------------------------------------------------------
* The trim string and the pulse driver run with their bench levels, and the
* core's top-plate pin as load. The pull-down holds TOP at VQL, then the
* pull-up holds it at the tap of code 29, and the string's taps give the
* high level of all 64 codes.
.param trim=29
.param offset=0
.param pulse=1

* Supply, bias and levels through their bench impedances
.include levels.spice

* Trim code 29 and offset code 0, static pins through 1 kohm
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

* Low level
op
let top_low_v = v(top)
print top_low_v

* High level at every code, from the string's taps
* Read all 64 codes at one operating point: no DC current flows through the
* mux and pull-up, so TOP sits at the selected tap. Tap 0 is VSL.
alter vpulse_n dc=0
op
let level = v(vsl)
echo "top_high 0 $&level"
let code = 1
while code < 64
  let level = v(xtrim.tap$&code)
  echo "top_high $&code $&level"
  let code = code + 1
end
.endc
.end

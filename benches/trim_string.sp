Trim string current and top-plate source impedance at every code
*------------------------------------------------------------------------------
* trim_string.sp
* Trim string current, tap resistance and capacitance
*------------------------------------------------------------------------------
* The resistance is that seen from the Cinj top plate back to the bench
* levels with the pull-up on: string, mux and pull-up in series. The
* capacitance is the one that, with this resistance, gives the impedance's
* -3 dB frequency, so their product is the top-plate time constant.
.param trim=0
.param offset=16

* Supply, bias and levels through their bench impedances
.include levels.spice

* Trim code and offset code 16, static pins through 1 kohm
.include codes.spice

* Core idle: reset closed, steering on VREF, detector on IN
Vreset reset_source 0 {vdd}
Rreset reset_source reset 50
Vsteer steer_source 0 0
Rsteer steer_source steer 50
Cdet det 0 10p
Rdet det in 100

* Pulse at rest through its interface cell and wire: the pull-up holds the
* top plate at the tap
Vpulse pulse_source 0 0
Rpulse pulse_source pulse_n 50
Xbuf_pulse pulse_n 0 0 vdd vdd pulseb sky130_fd_sc_hd__buf_2
Cwire_pulseb pulseb 0 5f

* Injection path into the core's top plate
Xtrim vsl vsh t0 t1 t2 t3 t4 t5 vtap vdd 0 trim_string
Xpulse pulseb top vtap vql vdd 0 pulse_driver
Xbias ibias vbn vbnc vbp vbpc vdd 0 bias
Xcore in va va vref vbn vbnc vbp vbpc top steer reset o4 o3 o2 o1 o0 vdd 0 core

* Impedance probe on the top plate, AC only
Iprobe 0 top dc 0 ac 1

.control
set num_threads=1
save top vsh_source vsl_source vvsh#branch vvsl#branch

* String current from a short transient at code 0
tran 0.1n 20n
meas tran string_current find i(vvsh) at=19n
let string_current_ua = -1e6*string_current
print string_current_ua

* Impedance at every code, the worst resistance and capacitance kept
set worst_r = 0
set worst_c = 0
set worst_r_code = 0
set worst_c_code = 0
set worst_tau = 0
set worst_tau_code = 0
foreach trim 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alterparam trim = $trim
  reset
  ac dec 40 10k 10G
  meas ac resistance find vm(top) at=10k
  let corner_level = resistance/sqrt(2)
  meas ac corner_frequency when vm(top)=$&corner_level fall=1
  let capacitance = 1/(2*pi*corner_frequency*resistance)
  if resistance gt $worst_r
    set worst_r = $&resistance
    set worst_r_code = $trim
  end
  if capacitance gt $worst_c
    set worst_c = $&capacitance
    set worst_c_code = $trim
  end
  let tau = resistance*capacitance
  if tau gt $worst_tau
    set worst_tau = $&tau
    set worst_tau_code = $trim
  end
end

let tap_resistance_kohm = $worst_r/1e3
let tap_capacitance_pf = $worst_c*1e12
let tap_tau_ns = $worst_tau*1e9
print tap_resistance_kohm
echo "tap_resistance_code = $worst_r_code"
print tap_capacitance_pf
echo "tap_capacitance_code = $worst_c_code"
print tap_tau_ns
echo "tap_tau_code = $worst_tau_code"
.endc
.end

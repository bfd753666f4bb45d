Injection top-plate drive through the trim string, rise and fall settling
*------------------------------------------------------------------------------
* pulse_driver.sp
* Top-plate rise and fall time constants at four codes
*------------------------------------------------------------------------------
* Each time constant is that of the settling tail, from 1% to 0.1% of the
* swing left, which sets the charge error when the steering next moves:
* 15 ns after a rise through the string, 5 ns after a fall to VQL.
.param trim=29
.param offset=16

* The 0.1% point of the tail is under 1 mV from the settled level.
.option reltol=1e-4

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

* Pulse through its interface cell and wire: the top plate falls at 30 ns
* and rises at 60 ns
Vpulse pulse_source 0 pwl(0 0 30n 0 30.2n {vdd} 60n {vdd} 60.2n 0)
Rpulse pulse_source pulse_n 50
Xbuf_pulse pulse_n 0 0 vdd vdd pulseb sky130_fd_sc_hd__buf_2
Cwire_pulseb pulseb 0 5f

* Injection path into the core's top plate
Xtrim vsl vsh t0 t1 t2 t3 t4 t5 vtap vdd 0 trim_string
Xpulse pulseb top vtap vql vdd 0 pulse_driver
Xbias ibias vbn vbnc vbp vbpc vdd 0 bias
Xcore in va va vref vbn vbnc vbp vbpc top steer reset o4 o3 o2 o1 o0 vdd 0 core

.control
set num_threads=1
option klu
save top
foreach trim 0 29 32 63
  alterparam trim = $trim
  reset
  tran 20p 120n
  meas tran high find v(top) at=29n
  meas tran low find v(top) at=59n
  meas tran settled find v(top) at=119n
  let rise_swing = settled - low
  let rise_one = settled - 0.01*rise_swing
  let rise_tenth = settled - 0.001*rise_swing
  meas tran rise_one_time when v(top)=$&rise_one rise=1 from=60n
  meas tran rise_tenth_time when v(top)=$&rise_tenth rise=1 from=60n
  let fall_swing = high - low
  let fall_one = low + 0.01*fall_swing
  let fall_tenth = low + 0.001*fall_swing
  meas tran fall_one_time when v(top)=$&fall_one fall=1 from=30n
  meas tran fall_tenth_time when v(top)=$&fall_tenth fall=1 from=30n
  let rise_tau = 1e9*(rise_tenth_time - rise_one_time)/ln(10)
  let fall_tau = 1e9*(fall_tenth_time - fall_one_time)/ln(10)
  set rise_$trim = $&rise_tau
  set fall_$trim = $&fall_tau
  meas tran rise_late find v(top) at=75n
  meas tran fall_late find v(top) at=35n
  let rise_left = 100*(settled - rise_late)/rise_swing
  let fall_left = 100*(fall_late - low)/fall_swing
  set rise_left_$trim = $&rise_left
  set fall_left_$trim = $&fall_left
end

* Figures at each code, then the worst code
echo "rise_tau_ns_code0 = $rise_0"
echo "rise_tau_ns_code29 = $rise_29"
echo "rise_tau_ns_code32 = $rise_32"
echo "rise_tau_ns_code63 = $rise_63"
echo "fall_tau_ns_code0 = $fall_0"
echo "fall_tau_ns_code29 = $fall_29"
echo "fall_tau_ns_code32 = $fall_32"
echo "fall_tau_ns_code63 = $fall_63"
let rise_taus = vector(4)
let rise_taus[0] = $rise_0
let rise_taus[1] = $rise_29
let rise_taus[2] = $rise_32
let rise_taus[3] = $rise_63
let fall_taus = vector(4)
let fall_taus[0] = $fall_0
let fall_taus[1] = $fall_29
let fall_taus[2] = $fall_32
let fall_taus[3] = $fall_63
let rise_tau_ns = vecmax(rise_taus)
let fall_tau_ns = vecmax(fall_taus)
print rise_tau_ns
print fall_tau_ns

* Swing still to settle 15 ns after a rise and 5 ns after a fall
let rise_lefts = vector(4)
let rise_lefts[0] = $rise_left_0
let rise_lefts[1] = $rise_left_29
let rise_lefts[2] = $rise_left_32
let rise_lefts[3] = $rise_left_63
let fall_lefts = vector(4)
let fall_lefts[0] = $fall_left_0
let fall_lefts[1] = $fall_left_29
let fall_lefts[2] = $fall_left_32
let fall_lefts[3] = $fall_left_63
let rise_left_15ns_pct = vecmax(abs(rise_lefts))
let fall_left_5ns_pct = vecmax(abs(fall_lefts))
print rise_left_15ns_pct
print fall_left_5ns_pct
.endc
.end

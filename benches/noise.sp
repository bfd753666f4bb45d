Input charge noise of the idle channel, estimated by .noise
*------------------------------------------------------------------------------
* noise.sp
* Noise spectra of the idle integrator and injection path
*------------------------------------------------------------------------------
* The core runs in its closed integrator loop with the reset open, the
* steering on VREF and the top plate at the tap of trim code 29. A 1 Gohm
* path beside Cint sets the operating point only; its noise is removed from
* the output spectrum. Four .noise runs give VA, the injection capacitor's
* two plates and the voltage across it.
* Charge estimates: a reading's residual is Cint VA, so its noise is Cint
* times the VA noise; a count samples the voltage across Cinj twice, at the
* charge edge and at the discard edge.
.param trim=29
.param offset=16
.param detector_ac=1

* Supply, bias and levels through their bench impedances
.include levels.spice

* Trim and offset codes, static pins through 1 kohm
.include codes.spice

* Logic outputs idle: reset open, steering on VREF, pulse at the tap
Vreset_n reset_n_source 0 {vdd}
Rreset_n reset_n_source reset_n_a 50
Vsteer steer_source 0 0
Rsteer steer_source steer_a 50
Vpulse_n pulse_n_source 0 0
Rpulse_n pulse_n_source pulse_n_a 50

* Comparators precharged, clock stopped
Vclk clk_source 0 0
Rclk clk_source clk 50

* Detector, 10 pF through 100 ohm, and the operating-point path
Idet 0 det dc 0 ac {detector_ac}
Cdet det 0 10p
Rdet det in 100
Rdc in va 1G

* Interface cells as in the channel
Xinv_reset reset_n_a 0 0 vdd vdd reset sky130_fd_sc_hd__inv_2
Xbuf_steer steer_a 0 0 vdd vdd steer sky130_fd_sc_hd__buf_2
Xbuf_pulse pulse_n_a 0 0 vdd vdd pulseb sky130_fd_sc_hd__buf_2

* Core in its channel connection, top-plate drive, comparators on VA
Xbias ibias vbn vbnc vbp vbpc vdd 0 bias
Xcore in va va vref vbn vbnc vbp vbpc top steer reset o4 o3 o2 o1 o0 vdd 0 core
Xtrim vsl vsh t0 t1 t2 t3 t4 t5 vtap vdd 0 trim_string
Xpulse pulseb top vtap vql vdd 0 pulse_driver
Xhigh va vthp clk hi vdd 0 comparator
Xlow vthn va clk lo vdd 0 comparator
Xbuf_hi hi 0 0 vdd vdd hi_buf sky130_fd_sc_hd__buf_2
Xbuf_lo lo 0 0 vdd vdd lo_buf sky130_fd_sc_hd__buf_2

.control
set num_threads=1

* Cint from the detector transimpedance at 100 kHz
ac lin 1 100k 100k
let cint = 1/(2*pi*100e3*mag(v(va)))

* Summing-node capacitance from the noise gain VA/VREF at 100 kHz. Give
* VREF its AC input after the reset: a reset undoes an alter, so the next
* one removes it again.
alterparam detector_ac=0
reset
alter vvref acmag=1
ac lin 1 100k 100k
let sum_capacitance = ac1.cint*mag(v(va)/v(vref))
print ac1.cint sum_capacitance > capacitance.txt
let cint_pf = 1e12*ac1.cint
let sum_capacitance_pf = 1e12*sum_capacitance
set cint_pf = $&cint_pf
set sum_capacitance_pf = $&sum_capacitance_pf

* Output noise at VA, without the operating-point path. Each noise run
* leaves its totals as the current plot and its spectra one before it.
alterparam detector_ac=1
reset
noise v(va) idet dec 20 100 100G 1
let va_noise_uv = 1e6*sqrt(onoise_total^2 - onoise_total_rdc^2)
set va_noise_uv = $&va_noise_uv
setplot previous
let va_density = sqrt(onoise_spectrum^2 - onoise_rdc^2)
wrdata noise_va.txt va_density

* Injection capacitor: bottom plate, top plate, and across it
noise v(xcore.bot) idet dec 20 100 100G 1
let bottom_plate_noise_uv = 1e6*onoise_total
set bottom_plate_noise_uv = $&bottom_plate_noise_uv
setplot previous
wrdata noise_bottom.txt onoise_spectrum

noise v(top) idet dec 20 100 100G 1
let top_plate_noise_uv = 1e6*onoise_total
set top_plate_noise_uv = $&top_plate_noise_uv
print all > noise_top_totals.txt
setplot previous
wrdata noise_top.txt onoise_spectrum

noise v(xcore.bot,top) idet dec 20 100 100G 1
let across_noise_uv = 1e6*onoise_total
set across_noise_uv = $&across_noise_uv
setplot previous
wrdata noise_across.txt onoise_spectrum

* Charge noise
let cinj = 250e-15
let reading_noise_fc = 1e15*ac1.cint*1e-6*$va_noise_uv
let window_noise_fc = sqrt(2)*reading_noise_fc
let count_noise_fc = 1e15*sqrt(2)*cinj*1e-6*$across_noise_uv
set reading_noise_fc = $&reading_noise_fc
set window_noise_fc = $&window_noise_fc
set count_noise_fc = $&count_noise_fc

* Figures
echo "cint_pf = $cint_pf"
echo "sum_capacitance_pf = $sum_capacitance_pf"
echo "va_noise_uv = $va_noise_uv"
echo "bottom_plate_noise_uv = $bottom_plate_noise_uv"
echo "top_plate_noise_uv = $top_plate_noise_uv"
echo "across_noise_uv = $across_noise_uv"
echo "reading_noise_fc = $reading_noise_fc"
echo "window_noise_fc = $window_noise_fc"
echo "count_noise_fc = $count_noise_fc"
.endc
.end

Thermal and flicker noise of one trim string segment
*------------------------------------------------------------------------------
* poly_noise.sp
* Noise of a high-resistance poly segment against 4kTR
*------------------------------------------------------------------------------
* One segment of the trim string, as drawn, fed by a current source across a
* large resistor that carries no noise of its own. Its open-circuit noise
* density at 100 kHz is compared with that of a plain 100 ohm resistor at the
* same temperature, scaled as the square root of resistance, and its density
* at 10 Hz with that at 100 kHz.

* Supply, unused by the segment: signoff requires every deck to take {vdd}
Vdd vdd 0 {vdd}

* Segment as in the trim string
Ibias 0 node dc 10u ac 1
Rload node 0 1e12 noisy=0
Xsegment node 0 0 sky130_fd_pr__res_high_po w=5.73 l=0.5

* Thermal reference, 100 ohm
Ireference 0 reference dc 10u ac 1
Rreference reference 0 100

.control
set num_threads=1
op
let resistance = v(node)/10e-6
let resistance_ohm = resistance
set resistance_ohm = $&resistance_ohm

noise v(reference) ireference lin 2 10 100k
setplot previous
let reference_density = onoise_spectrum[1]
set reference_density = $&reference_density

noise v(node) ibias lin 2 10 100k
setplot previous
let density_low = onoise_spectrum[0]
let density_high = onoise_spectrum[1]
let expected = $reference_density*sqrt(op1.resistance/100)
let thermal_ratio = density_high/expected
let flicker_ratio = density_low/density_high
set thermal_ratio = $&thermal_ratio
set flicker_ratio = $&flicker_ratio
echo "resistance_ohm = $resistance_ohm"
echo "thermal_ratio = $thermal_ratio"
echo "flicker_ratio = $flicker_ratio"
.endc
.end

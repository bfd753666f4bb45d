*------------------------------------------------------------------------------
* channel.spice
* Readout channel top: analog blocks, interface cells and logic
*------------------------------------------------------------------------------

* The bench includes the leaf blocks and kit cells ahead of this file, and
* defines the d_cosim model channel_logic with the built library's path.
.subckt channel IN VA VDD VSS IBIAS VREF VTHP VTHN VQL VSL VSH
+ T5 T4 T3 T2 T1 T0 O4 O3 O2 O1 O0 CLK RST_N RESET_A LATCH LATCHED OVR
+ COUNT23 COUNT22 COUNT21 COUNT20 COUNT19 COUNT18 COUNT17 COUNT16 COUNT15 COUNT14 COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0

* Bias and core
Xbias IBIAS vbn vbnc vbp vbpc VDD VSS bias
Xcore IN VA VA VREF vbn vbnc vbp vbpc top steer reset O4 O3 O2 O1 O0 VDD VSS core

* Injection path
Xtrim VSL VSH T0 T1 T2 T3 T4 T5 vtap VDD VSS trim_string
Xpulse pulseb top vtap VQL VDD VSS pulse_driver

* Window comparators, strobed by the buffered clock
Xhigh VA VTHP clk_buf hi VDD VSS comparator
Xlow VTHN VA clk_buf lo VDD VSS comparator

* Clock buffer
Xclock CLK VSS VSS VDD VDD clk_buf sky130_fd_sc_hd__clkbuf_4

* Interface cells into the logic
Xbuf_hi hi VSS VSS VDD VDD hi_buf sky130_fd_sc_hd__buf_2
Xbuf_lo lo VSS VSS VDD VDD lo_buf sky130_fd_sc_hd__buf_2
Xbuf_rst RST_N VSS VSS VDD VDD rst_buf sky130_fd_sc_hd__buf_2
Xbuf_reset RESET_A VSS VSS VDD VDD reset_buf sky130_fd_sc_hd__buf_2
Xbuf_latch LATCH VSS VSS VDD VDD latch_buf sky130_fd_sc_hd__buf_2

* Interface cells out of the logic
Xbuf_pulse pulse_n_a VSS VSS VDD VDD pulseb sky130_fd_sc_hd__buf_2
Xbuf_steer steer_a VSS VSS VDD VDD steer sky130_fd_sc_hd__buf_2
Xinv_reset reset_n_a VSS VSS VDD VDD reset sky130_fd_sc_hd__inv_2

* Estimated wire loads on the interface nets, met2 at 0.1 fF/um
* comparator outputs to their interface cells, 30 um
Cwire_hi hi VSS 3f
Cwire_lo lo VSS 3f
* buffered clock to both comparators, 60 um
Cwire_clock clk_buf VSS 6f
* pulse, steering and reset controls into the analog blocks, 50 um
Cwire_pulseb pulseb VSS 5f
Cwire_steer steer VSS 5f
Cwire_reset reset VSS 5f

* Logic in d_cosim, through bridges with their delays set
* Every logic output is low at the operating point, which closes the
* integrator reset and gives the summing node a DC path.
Ato_logic [clk_buf rst_buf reset_buf latch_buf hi_buf lo_buf]
+ [clk_d rst_d reset_d latch_d hi_d lo_d] channel_to_logic
Alogic [clk_d rst_d reset_d latch_d hi_d lo_d]
+ [pulse_n_d steer_d reset_n_d latched_d ovr_d count_d23 count_d22 count_d21 count_d20 count_d19 count_d18 count_d17 count_d16 count_d15 count_d14 count_d13 count_d12 count_d11 count_d10 count_d9 count_d8 count_d7 count_d6 count_d5 count_d4 count_d3 count_d2 count_d1 count_d0]
+ channel_logic
Afrom_logic [pulse_n_d steer_d reset_n_d] [pulse_n_a steer_a reset_n_a] channel_from_logic
Aoutputs [latched_d ovr_d count_d23 count_d22 count_d21 count_d20 count_d19 count_d18 count_d17 count_d16 count_d15 count_d14 count_d13 count_d12 count_d11 count_d10 count_d9 count_d8 count_d7 count_d6 count_d5 count_d4 count_d3 count_d2 count_d1 count_d0]
+ [LATCHED OVR COUNT23 COUNT22 COUNT21 COUNT20 COUNT19 COUNT18 COUNT17 COUNT16 COUNT15 COUNT14 COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0] channel_from_logic

* Bridge thresholds at mid-supply, delays well under the cells' own
.model channel_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p
.model channel_from_logic dac_bridge out_low=0 out_high={vdd}
+ t_rise=100p t_fall=100p

.ends channel

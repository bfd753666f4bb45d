*------------------------------------------------------------------------------
* steering.spice
* Injection bottom-plate steering with break-before-make
*------------------------------------------------------------------------------

.subckt steering BOT SUM VREF STEER VDD VSS

* summing and reference gates, the same size, Ron 1.2 kohm at ss_cold
* Keep the two gates identical. BOT floats between them, so the net charge
* per count is the difference of the steps that each opening gate leaves on
* BOT, and equal gates cancel it at every corner.
* NMOS held at 1 um for the n+ leakage budget on SUM.
XPsum BOT sum_pgate SUM VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 as=2.32 ad=3.48 ps=17.16 pd=25.74
XNsum BOT sum_ngate SUM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPref BOT ref_pgate VREF VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 as=2.32 ad=3.48 ps=17.16 pd=25.74
XNref BOT ref_ngate VREF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* half-size dummies on BOT, driven in antiphase
XPsum_dummy BOT sum_ngate BOT VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 as=1.74 ad=1.74 ps=12.87 pd=12.87
XNsum_dummy BOT sum_pgate BOT VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XPref_dummy BOT ref_ngate BOT VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 as=1.74 ad=1.74 ps=12.87 pd=12.87
XNref_dummy BOT ref_pgate BOT VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* input inverter
XNin steer_b STEER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPin steer_b STEER VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* summing side, NOR of steer_b and the delayed reference NMOS gate,
* then 1:2 gate drivers
XNsum_nor_a sum_enable steer_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNsum_nor_b sum_enable ref_delayed VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPsum_nor_a sum_nor_stack steer_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XPsum_nor_b sum_enable ref_delayed sum_nor_stack VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XNsum_gate_p sum_pgate sum_enable VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPsum_gate_p sum_pgate sum_enable VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNsum_gate_n sum_ngate sum_pgate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPsum_gate_n sum_ngate sum_pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* reference side, NOR of STEER and the delayed summing NMOS gate,
* then 1:2 gate drivers
XNref_nor_a ref_enable STEER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNref_nor_b ref_enable sum_delayed VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPref_nor_a ref_nor_stack STEER VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XPref_nor_b ref_enable sum_delayed ref_nor_stack VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XNref_gate_p ref_pgate ref_enable VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPref_gate_p ref_pgate ref_enable VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNref_gate_n ref_ngate ref_pgate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPref_gate_n ref_ngate ref_pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* gap delays, two inverters at l=0.4 each; the drawn driver's wiring adds
* about half again to the gap, which l=0.4 keeps under 1 ns at ss_cold
XNsum_delay_a sum_delay_mid sum_ngate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPsum_delay_a sum_delay_mid sum_ngate VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.4 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNsum_delay_b sum_delayed sum_delay_mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPsum_delay_b sum_delayed sum_delay_mid VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.4 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNref_delay_a ref_delay_mid ref_ngate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPref_delay_a ref_delay_mid ref_ngate VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.4 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNref_delay_b ref_delayed ref_delay_mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPref_delay_b ref_delayed ref_delay_mid VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.4 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

.ends steering

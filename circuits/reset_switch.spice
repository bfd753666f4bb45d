*------------------------------------------------------------------------------
* reset_switch.spice
* Integrator reset T-switch across Cint
*------------------------------------------------------------------------------

.subckt reset_switch SUM FB VREF RESET VDD VSS

* summing-side gate, 6.7 kohm through both gates at ss_cold
* NMOS kept at 1 um for the n+ leakage budget on SUM
XPsum SUM reset_b middle VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 as=0.87 ad=1.74 ps=6.58 pd=13.16
XNsum SUM reset_buffered middle VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* output-side gate, same size
XPout FB reset_b middle VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 as=0.87 ad=1.74 ps=6.58 pd=13.16
XNout FB reset_buffered middle VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* middle node to VREF while open, so the summing-side gate sees no voltage
XPhold VREF reset_buffered middle VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNhold VREF reset_b middle VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* gate drive, two minimum inverters
XNinv_a reset_b RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPinv_a reset_b RESET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNinv_b reset_buffered reset_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPinv_b reset_buffered reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

.ends reset_switch

*------------------------------------------------------------------------------
* pulse_driver.spice
* Injection capacitor top-plate driver
*------------------------------------------------------------------------------

.subckt pulse_driver PULSEB TOP VTAP VQL VDD VSS

* pull-up to the tap, 0.5 kohm at ss_cold, small beside the divider
* Tie the well to VTAP, not VDD, to drop the body effect at ss_cold.
XPpull TOP PULSEB VTAP VTAP sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58

* pull-down to VQL, 0.32 kohm at ss_cold
* The top plate's fall tail is set by BOT's return through the reference
* steering gate, not by this device: twice the width leaves it unchanged.
XNpull TOP PULSEB VQL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* Estimated wire loads, met1 at 0.1 fF/um
* gate line over both fingers and the pull-down, 20 um
Cwire_pulseb PULSEB VSS 2f
* output to the core's top-plate pin, 20 um
Cwire_top TOP VSS 2f
* pull-up source and well tie, 10 um
Cwire_vtap VTAP VSS 1f

.ends pulse_driver

*------------------------------------------------------------------------------
* core.spice
* Integrator, charge injection and reset: the drawn core
*------------------------------------------------------------------------------
.include ota.spice
.include steering.spice
.include reset_switch.spice
.include offset_dac.spice

.subckt core IN VA VFB VREF VBN VBNC VBP VBPC TOP STEER RESET O4 O3 O2 O1 O0 VDD VSS

* Amplifier, plus input at VREF
Xota VREF IN VA foldl foldr VBN VBNC VBP VBPC VDD VSS ota

* Offset trim on the folding nodes
Xoffset foldl foldr O4 O3 O2 O1 O0 VBN VDD VSS offset_dac

* Integration capacitor, 16 units of 125 fF
* Draw 7.53 um units: 118 fF of model capacitance plus the 7 fF of plate
* fringe that the extraction adds to each unit of the array.
* Top plates on IN keep the bottom-plate parasitic off the summing node.
Xcint1  IN VFB sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53
Xcint2  IN VFB sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53
Xcint3  IN VFB sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53
Xcint4  IN VFB sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53
Xcint5  IN VFB sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53
Xcint6  IN VFB sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53
Xcint7  IN VFB sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53
Xcint8  IN VFB sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53
Xcint9  IN VFB sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53
Xcint10 IN VFB sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53
Xcint11 IN VFB sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53
Xcint12 IN VFB sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53
Xcint13 IN VFB sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53
Xcint14 IN VFB sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53
Xcint15 IN VFB sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53
Xcint16 IN VFB sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53

* Injection capacitor, 2 units of the same array
Xcinj1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53
Xcinj2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53

* Switches
Xsteer BOT IN VREF STEER VDD VSS steering
Xreset IN VFB VREF RESET VDD VSS reset_switch

.ends core

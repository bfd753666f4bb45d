*------------------------------------------------------------------------------
* bias.spice
* Cascode bias for the integrator amplifier
*------------------------------------------------------------------------------
* Every branch copies IBIAS, so no start-up circuit is needed.
* No NMOS cascodes here: VBNC would then depend on itself.
.subckt bias IBIAS VBN VBNC VBP VBPC VDD VSS
* input diode: pin near 0.6 V at 10 uA
XMIN IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 as=7 ad=7 ps=26 pd=26
* VBPC branch: lvt diode, 0.34 V over the sources
XMS1 VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 as=7 ad=7 ps=26 pd=26
XMPD VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 as=0.73 ad=0.73 ps=5.58 pd=5.58
* VBP branch: replica of one source unit and its cascode
XMS2 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 as=7 ad=7 ps=26 pd=26
XMP1 P1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.6 pd=20.6
XMPC1 VBP VBPC P1 VDD sky130_fd_pr__pfet_01v8_lvt w=6.67 l=0.35 as=1.93 ad=1.93 ps=13.9 pd=13.9
* VBN branch: diode is one tail unit
XMP2 P2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.6 pd=20.6
XMPC2 VBN VBPC P2 VDD sky130_fd_pr__pfet_01v8_lvt w=6.67 l=0.35 as=1.93 ad=1.93 ps=13.9 pd=13.9
XMND VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.6 pd=10.6
* VBNC branch: long diode, sinks at 0.37 V
XMP3 P3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.6 pd=20.6
XMPC3 VBNC VBPC P3 VDD sky130_fd_pr__pfet_01v8_lvt w=6.67 l=0.35 as=1.93 ad=1.93 ps=13.9 pd=13.9
XMNCD VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Estimated wire loads: bias lines to the core, 100 um of met2 at 0.1 fF/um
Cwire_vbn VBN VSS 10f
Cwire_vbnc VBNC VSS 10f
Cwire_vbp VBP VSS 10f
Cwire_vbpc VBPC VSS 10f
.ends

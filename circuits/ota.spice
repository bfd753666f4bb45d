*------------------------------------------------------------------------------
* ota.spice
* Folded-cascode integrator amplifier
*------------------------------------------------------------------------------
.subckt ota INP INM OUT FOLDL FOLDR VBN VBNC VBP VBPC VDD VSS
* input pair: 4.2 mS at 180 uA, 490 um2 for offset
XMINP DRAINP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=700 l=0.7 nf=70 as=203 ad=203 ps=741 pd=741
XMINM DRAINM INM TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=700 l=0.7 nf=70 as=203 ad=203 ps=741 pd=741
* input cascodes: small, hide the pair's drain capacitance
* Keep them narrow: VGS sets the pair's VDS near 0.15 V at ss_cold.
XMCASP FOLDL VBNC DRAINP VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=5 as=14.5 ad=14.5 ps=53 pd=53
XMCASM FOLDR VBNC DRAINM VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=5 as=14.5 ad=14.5 ps=53 pd=53
* tail: 36 units of the VBN diode
XMTAIL TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=180 l=1 nf=36 as=52.2 ad=52.2 ps=201 pd=201
* folding sources: 27 units, 270 um2 for offset
XMPL FOLDL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=270 l=1 nf=27 as=78.3 ad=78.3 ps=286 pd=286
XMPR FOLDR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=270 l=1 nf=27 as=78.3 ad=78.3 ps=286 pd=286
* folding cascodes: 9 units, short for speed
XMPCL MIRROR VBPC FOLDL VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=9 as=17.4 ad=17.4 ps=65 pd=65
XMPCR OUT VBPC FOLDR VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=9 as=17.4 ad=17.4 ps=65 pd=65
* sink cascodes
XMNCL MIRROR VBNC SINKL VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 as=5.8 ad=5.8 ps=21.2 pd=21.2
XMNCR OUT VBNC SINKR VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 as=5.8 ad=5.8 ps=21.2 pd=21.2
* mirror sinks: short for the mirror pole, 8.4 um2 for offset
XMNL SINKL MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.7 nf=2 as=3.5 ad=3.5 ps=13.2 pd=13.2
XMNR SINKR MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.7 nf=2 as=3.5 ad=3.5 ps=13.2 pd=13.2
* output capacitor: 2 MIM units, phase margin at 1 pF
XCOMP1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCOMP2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
.ends

*------------------------------------------------------------------------------
* ota.spice
* Folded-cascode integrator amplifier
*------------------------------------------------------------------------------
.subckt ota INP INM OUT FOLDL FOLDR VBN VBNC VBP VBPC VDD VSS
* input pair: 4.2 mS at 180 uA, 490 um2 for offset
XMINP DRAINP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=700 l=0.7 nf=16 as=101.5 ad=101.5 ps=704.6 pd=704.6
XMINM DRAINM INM TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=700 l=0.7 nf=16 as=101.5 ad=101.5 ps=704.6 pd=704.6
* input cascodes: small, hide the pair's drain capacitance
* Keep them narrow: VGS sets the pair's VDS near 0.15 V at ss_cold.
XMCASP FOLDL VBNC DRAINP VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=2 as=15.5 ad=8.25 ps=101.2 pd=50.66
XMCASM FOLDR VBNC DRAINM VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=2 as=15.5 ad=8.25 ps=101.2 pd=50.66
* tail: 36 units of the VBN diode
XMTAIL TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=180 l=1 nf=4 as=52.2 ad=26.1 ps=362.3 pd=181.2
* folding sources: 27 units, 270 um2 for offset
XMPL FOLDL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=270 l=1 nf=8 as=39.15 ad=39.15 ps=272.3 pd=272.3
XMPR FOLDR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=270 l=1 nf=8 as=39.15 ad=39.15 ps=272.3 pd=272.3
* folding cascodes: 9 units, short for speed
XMPCL MIRROR VBPC FOLDL VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=2 as=17.4 ad=8.7 ps=121.2 pd=60.58
XMPCR OUT VBPC FOLDR VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=2 as=17.4 ad=8.7 ps=121.2 pd=60.58
* sink cascodes
XMNCL MIRROR VBNC SINKL VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58
XMNCR OUT VBNC SINKR VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58
* mirror sinks: short for the mirror pole, 8.4 um2 for offset
XMNL SINKL MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.7 nf=4 as=1.74 ad=1.74 ps=13.16 pd=13.16
XMNR SINKR MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.7 nf=4 as=1.74 ad=1.74 ps=13.16 pd=13.16
* output capacitor: 4 MIM units, phase margin at 1 pF
* Two units would leave 55.1 degrees at ss_cold on the extracted core, and
* every 20 fF on the VBNC line costs about 1 degree, so the bias wiring of
* a later array could not be afforded.
XCOMP1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53
XCOMP2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53
XCOMP3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53
XCOMP4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.53 l=7.53
.ends

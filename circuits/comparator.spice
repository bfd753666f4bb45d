*------------------------------------------------------------------------------
* comparator.spice
* Clocked StrongARM comparator with SR output latch
*------------------------------------------------------------------------------
* Precharge while CLK is low, decide on its rising edge.
* OUT is high when INP > INN at the strobe, held until the next decision.

.subckt comparator INP INN CLK OUT VDD VSS

* Input pair: WL 6 um2 for 2.1 mV sigma, works at 0.81 V and ss, 0 C
XM1 drain_p INP tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.75 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM2 drain_n INN tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.75 as=2.32 ad=2.32 ps=16.58 pd=16.58

* Kickback dummies, half the pair
* Release channel charge into INP and INN as CLK rises, cancelling about
* 60% of the charge the pair draws when its channels form.
XM26 CLK INP CLK VSS sky130_fd_pr__nfet_01v8 w=4 l=0.75 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM27 CLK INN CLK VSS sky130_fd_pr__nfet_01v8 w=4 l=0.75 as=1.16 ad=1.16 ps=8.58 pd=8.58

* Tail switch
XM7 tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Cross-coupled NMOS, 2/0.5: a sixth of their 6.1 mV sigma reaches the input
XM3 set_n reset_n drain_p VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM4 reset_n set_n drain_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Cross-coupled PMOS
XM5 set_n reset_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM6 reset_n set_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Precharge, outputs and pair drains
XM8  set_n   CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM9  reset_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM10 drain_p CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM11 drain_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* Latch output inverters, low threshold
* Buffer both latch outputs: SR gates on set_n and reset_n load them
* by the held state, which gave more than 5 mV of hysteresis.
XM12 set   set_n   VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.19 ad=0.19 ps=1.86 pd=1.86
XM13 set   set_n   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XM14 reset reset_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.19 ad=0.19 ps=1.86 pd=1.86
XM15 reset reset_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* SR latch, q = nor(reset, q_n)
XM16 q     reset VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XM17 q     q_n   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XM18 q     reset mid_q VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XM19 mid_q q_n   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* SR latch, q_n = nor(set, q)
XM20 q_n     set VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XM21 q_n     q   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XM22 q_n     set mid_q_n VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XM23 mid_q_n q   VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* Output inverter, drives one kit cell input
XM24 OUT q_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XM25 OUT q_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* Estimated wire loads, met1 at 0.1 fF/um
* Both sides of the latch get the same length, so wiring adds no offset.
* inputs, 5 um of gate line each
Cwire_inp INP VSS 0.5f
Cwire_inn INN VSS 0.5f
* clock, 20 um to the tail switch, dummies and precharge devices
Cwire_clk CLK VSS 2f
* tail, 5 um
Cwire_tail tail VSS 0.5f
* pair drains, 8 um each
Cwire_drain_p drain_p VSS 0.8f
Cwire_drain_n drain_n VSS 0.8f
* latch outputs, 10 um each
Cwire_set_n set_n VSS 1f
Cwire_reset_n reset_n VSS 1f
* buffered outputs and SR latch, 5 um each
Cwire_set set VSS 0.5f
Cwire_reset reset VSS 0.5f
Cwire_q q VSS 0.5f
Cwire_q_n q_n VSS 0.5f

.ends

* StrongARM slicer with a buffered set-reset latch on its outputs.

.subckt slicer in ref clk q qb vdd vss

* TAIL AND INPUT PAIR
* 3 um tail for a fast first phase at the slow corner, clk sees 5.8 fF in all
Xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* lvt pair, 3 um x 0.18 um each, enough area for 30 mV offset at 3 sigma
Xin_p drain_in in tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xin_n drain_ref ref tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58

* REGENERATIVE LATCH
* n pair sized for regeneration with 20 mV in, p pair kept light on the outputs
Xlatch_np out_in out_ref drain_in vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xlatch_nn out_ref out_in drain_ref vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xlatch_pp out_in out_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
Xlatch_pn out_ref out_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* PRECHARGE
* minimum width, reset has the whole low half period
Xpre_out_in out_in clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpre_out_ref out_ref clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpre_drain_in drain_in clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpre_drain_ref drain_ref clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT BUFFERS
* Equal inverters isolate the latch nodes from the state of the output latch.
* A NAND latch loaded them unequally and gave 20 mV of hysteresis.
Xset_n set out_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xset_p set out_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xreset_n reset out_ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xreset_p reset out_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* OUTPUT LATCH
* q rises straight from out_in and falls through reset, one stage each way for qb too
Xq_up q out_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xq_down q reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xqb_up qb out_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xqb_down qb set vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* long-channel keeper, weak enough to be overdriven
Xkeep_qn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xkeep_qp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xkeep_qbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xkeep_qbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOADS
Cw_q q vss 2f $ est. wire
Cw_qb qb vss 2f $ est. wire

.ends slicer

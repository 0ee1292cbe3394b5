* StrongARM slicer with kickback cancellation and a buffered set-reset latch.

.subckt slicer in ref clk q qb vdd vss

* TAIL AND INPUT PAIR
* 3 um tail for a fast first phase at the slow corner
Xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* lvt pair, 3 um x 0.18 um each, enough area for 30 mV offset at 3 sigma
Xin_p drain_in in tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xin_n drain_ref ref tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58

* KICKBACK CANCELLATION
* The pair pulls about 2.6 fC from each input as the tail falls. ref sits on a large
* decoupling capacitor and in behind the pad's RC, so the same charge moved in by about
* 4 mV more and gave a 3 to 4 mV offset. Half-width lvt dummies with source and drain on
* a delayed copy of clk give most of that charge back at the same moment, on both inputs.
* low switching point so cancel_b falls early in the clk edge
Xcancel_b_n cancel_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xcancel_b_p cancel_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* strong pull-up, cancel must rise within about 30 ps into the two dummies
Xcancel_n cancel cancel_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcancel_p cancel cancel_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* half the pair's width, tuned for the smallest offset over the three corners
Xdummy_in cancel in cancel vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xdummy_ref cancel ref cancel vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58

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
* The latch nodes drive nothing but these two equal inverters. A pull-up gated straight
* from out_in loaded it by the state of q and gave 2 to 5 mV of hysteresis.
Xset_n set out_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xset_p set out_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xreset_n reset out_ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xreset_p reset out_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* strong n, set_b falling is the rising edge of q; p only has to reset it
Xset_b_n set_b set vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xset_b_p set_b set vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreset_b_n reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xreset_b_p reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT LATCH
* pull-up 2x the pull-down, q rises one stage later than it falls
Xq_up q set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xq_down q reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xqb_up qb reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xqb_down qb set vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* long-channel keeper, weak enough to be overdriven
Xkeep_qn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xkeep_qp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xkeep_qbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xkeep_qbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOADS
Cw_cancel cancel vss 1f $ est. wire
Cw_q q vss 2f $ est. wire
Cw_qb qb vss 2f $ est. wire

.ends slicer

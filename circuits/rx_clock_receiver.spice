.subckt rx_clock_receiver in out vdd vss

* MID-RAIL REFERENCE
* A plain inverter trip point moves about +50 mV at slow and -40 mV at fast against VDD/2,
* mostly with temperature, so the input is compared with a resistive tap instead.
Xref_top vdd ref vss sky130_fd_pr__res_high_po_0p35 l=40 $ equal pair, long for a few uA
Xref_bot ref vss vss sky130_fd_pr__res_high_po_0p35 l=40
Xref_cap ref vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ holds ref against tail kickback

* INPUT AMPLIFIER
Xamp_in_n amp_out in tail_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input pair, gate load under 10 fF
Xamp_ref_n amp_bias ref tail_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xamp_in_p amp_out in tail_p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x n for a mid-rail bias point
Xamp_ref_p amp_bias ref tail_p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xtail_n tail_n amp_bias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ self-biased from the reference branch
Xtail_p tail_p amp_bias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* GAIN STAGES
Xgain1_p mid amp_out vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ small first load on amp_out
Xgain1_n mid amp_out vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgain2_p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the divider clock pins
Xgain2_n out mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cw_mid mid vss 1f $ est. wire
Cw_out out vss 3f $ est. wire

.ends rx_clock_receiver

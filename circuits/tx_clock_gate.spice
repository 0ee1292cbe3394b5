.subckt tx_clock_gate clk_in idle clk_out vdd vss

* LATCH CLOCKS
* each drives eight minimum transmission-gate devices, 3.4 um of gate
Xclk_n_p clk_n clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xclk_n_n clk_n clk_in vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xclk_p_p clk_p clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xclk_p_n clk_p clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* IDLE INPUT
* minimum, idle is quasi-static
Xidle_n_p idle_n idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xidle_n_n idle_n idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SYNCHRONISER
* Idle comes from the cfg_clk domain at any phase of the 1 GHz clock. Two flops on the falling
* edge of clk_in take it up, the enable latch being the second one's slave, so the first latch
* has a period and a half to resolve before the enable can move, and the enable moves only
* while clk_in is low. An idle edge in the low half of period n first holds back pulse n + 3.
* minimum transmission gates and keepers, each output drives one gate and a keeper
* first flop, master open while clk_in is high
Xsync1_pass_n idle_n clk_p sync1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsync1_pass_p idle_n clk_n sync1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsync1_out_p sync1_out sync1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsync1_out_n sync1_out sync1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsync1_keep_p sync1_keep sync1_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsync1_keep_n sync1_keep sync1_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsync1_hold_n sync1_keep clk_n sync1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsync1_hold_p sync1_keep clk_p sync1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* first flop, slave open while clk_in is low
Xsync2_pass_n sync1_out clk_n sync2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsync2_pass_p sync1_out clk_p sync2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsync2_out_p sync2_out sync2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsync2_out_n sync2_out sync2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsync2_keep_p sync2_keep sync2_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsync2_keep_n sync2_keep sync2_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsync2_hold_n sync2_keep clk_p sync2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsync2_hold_p sync2_keep clk_n sync2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second flop, master open while clk_in is high
Xsync3_pass_n sync2_out clk_p sync3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsync3_pass_p sync2_out clk_n sync3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsync3_out_p sync3_out sync3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsync3_out_n sync3_out sync3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsync3_keep_p sync3_keep sync3_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsync3_keep_n sync3_keep sync3_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsync3_hold_n sync3_keep clk_n sync3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsync3_hold_p sync3_keep clk_p sync3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HOLD DELAY
* The enable latch closes a clock inverter after clk_in rises, as the second master opens. Two
* minimum inverters hold the master's new value off the enable latch until 72 ps or more after
* it has closed, at tt, ss and ff with 1.71 and 1.89 V and -40 and 125 C.
Xdelay_a_p sync3_mid sync3_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdelay_a_n sync3_mid sync3_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdelay_b_p sync3_late sync3_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdelay_b_n sync3_late sync3_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ENABLE LATCH, OPEN WHILE CLK_IN IS LOW
* enable drives one NAND gate and the keeper
Xheld_pass_n sync3_late clk_n held vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xheld_pass_p sync3_late clk_p held vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenable_p enable held vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xenable_n enable held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xheld_keep_p held_keep enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xheld_keep_n held_keep enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xheld_hold_n held_keep clk_p held vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xheld_hold_p held_keep clk_n held vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* GATE
* clk_in sits next to the output because it is the switching input
* equal n and p widths keep the clk_out duty cycle within 5 ps of clk_in
Xgate_p1 gate_n clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xgate_p2 gate_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xgate_n1 gate_n clk_in gate_mid vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xgate_n2 gate_mid enable vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18

* OUTPUT DRIVER
* 40 fF of divider, predriver and wire at about 50 ps edges
Xout_p clk_out gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
Xout_n clk_out gate_n vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Cw_clk_n clk_n vss 2f $ est. wire, four latches
Cw_clk_p clk_p vss 2f $ est. wire, four latches
Cw_gate_n gate_n vss 1f $ est. wire
Cw_clk_out clk_out vss 4f $ est. wire

.ends tx_clock_gate

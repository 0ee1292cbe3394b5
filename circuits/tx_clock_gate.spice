.subckt tx_clock_gate clk_in idle clk_out vdd vss

* LATCH CLOCKS
* minimum inverters, they only switch the latch gates
Xclk_n_p clk_n clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xclk_n_n clk_n clk_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclk_p_p clk_p clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xclk_p_n clk_p clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* IDLE LATCH, OPEN WHILE CLK_IN IS LOW
* The latch closes two inverter delays after clk_in rises. Idle must not move in that window,
* or the enable falls while clk_in is high and cuts the pulse short.
* minimum transmission gates, idle is quasi-static
Xpass_n idle clk_n idle_held vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpass_p idle clk_p idle_held vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* enable drives one NAND gate and the keeper
Xenable_p enable idle_held vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xenable_n enable idle_held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper, minimum
Xkeep_p keep enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkeep_n keep enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_n keep clk_p idle_held vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_p keep clk_n idle_held vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

Cw_gate_n gate_n vss 1f $ est. wire
Cw_clk_out clk_out vss 4f $ est. wire

.ends tx_clock_gate

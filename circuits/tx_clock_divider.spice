.subckt tx_clock_divider clk p0 p1 p2 p3 vdd vss

* LOCAL CLOCK
* The gates take clk itself and one inverted copy. The overlap at each edge is harmless
* because every flop input comes from the other flop and moves only after a clock-to-output delay.
* drives eight transmission-gate devices, 5 um of gate
Xclk_n_p clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xclk_n_n clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* FLOP A MASTER, OPEN WHILE CLK IS LOW
* minimum input gate, master outputs also write the slave
Xmaster_a_in_n b_mid clk_n master_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_a_in_p b_mid clk master_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_an_p master_an master_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
Xmaster_an_n master_an master_a vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmaster_af_p master_af master_an vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
Xmaster_af_n master_af master_an vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmaster_a_hold_n master_af clk master_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_a_hold_p master_af clk_n master_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FLOP A SLAVE, OPEN WHILE CLK IS HIGH
* Both slave nodes are written at once so that the true and complement phases switch together.
* long-channel keepers lose to the 0.84 um write gates at every corner
Xslave_a_true_n master_af clk state_a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xslave_a_true_p master_af clk_n state_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xslave_a_comp_n master_an clk state_an vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xslave_a_comp_p master_an clk_n state_an vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xkeep_a_p state_a state_an vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkeep_a_n state_a state_an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkeep_an_p state_an state_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkeep_an_n state_an state_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FLOP B MASTER, OPEN WHILE CLK IS LOW
* minimum input gate, master outputs also write the slave
Xmaster_b_in_n an_mid clk_n master_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_b_in_p an_mid clk master_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_bn_p master_bn master_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
Xmaster_bn_n master_bn master_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmaster_bf_p master_bf master_bn vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
Xmaster_bf_n master_bf master_bn vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmaster_b_hold_n master_bf clk master_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_b_hold_p master_bf clk_n master_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FLOP B SLAVE, OPEN WHILE CLK IS HIGH
* Both slave nodes are written at once so that the true and complement phases switch together.
* long-channel keepers lose to the 0.84 um write gates at every corner
Xslave_b_true_n master_bf clk state_b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xslave_b_true_p master_bf clk_n state_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xslave_b_comp_n master_bn clk state_bn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xslave_b_comp_p master_bn clk_n state_bn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xkeep_b_p state_b state_bn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkeep_b_n state_b state_bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkeep_bn_p state_bn state_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkeep_bn_n state_bn state_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PHASE BUFFERS
* first stage light on the storage nodes
Xa_mid_p a_mid state_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa_mid_n a_mid state_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xan_mid_p an_mid state_an vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xan_mid_n an_mid state_an vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb_mid_p b_mid state_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xb_mid_n b_mid state_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbn_mid_p bn_mid state_bn vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbn_mid_n bn_mid state_bn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* about 35 fF of retimer, two serializers and RTL clock pins
Xp0_drive_p p0 a_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xp0_drive_n p0 a_mid vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xp2_drive_p p2 an_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xp2_drive_n p2 an_mid vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xp1_drive_p p1 b_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xp1_drive_n p1 b_mid vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xp3_drive_p p3 bn_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xp3_drive_n p3 bn_mid vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38

Cw_clk_n clk_n vss 2f $ est. wire
Cw_a_mid a_mid vss 1f $ est. wire
Cw_an_mid an_mid vss 1f $ est. wire
Cw_b_mid b_mid vss 1f $ est. wire
Cw_bn_mid bn_mid vss 1f $ est. wire
Cw_p0 p0 vss 5f $ est. wire
Cw_p1 p1 vss 5f $ est. wire
Cw_p2 p2 vss 5f $ est. wire
Cw_p3 p3 vss 5f $ est. wire

.ends tx_clock_divider

* Half-rate 1:2 demultiplexer with capture, retiming and lane clock divider.

.subckt rx_demux d_even d_odd clk clkb lane_clk q0 q1 q2 q3 divide vdd vss

* STATIC FLOP
* Rising edge of clk_p, with clk_n its complement. All devices at minimum width,
* every load is another flop or a short wire.
.subckt demux_flop d q clk_p clk_n vdd vss
Xmaster_tn d clk_n master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmaster_tp d clk_p master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmaster_n master_b master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmaster_p master_b master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xmaster_keep_p1 master_keep_p master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmaster_keep_p2 master clk_n master_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmaster_keep_n2 master clk_p master_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmaster_keep_n1 master_keep_n master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xslave_tn master_b clk_p slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xslave_tp master_b clk_n slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xslave_n q slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xslave_p q slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xslave_keep_p1 slave_keep_p q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xslave_keep_p2 slave clk_p slave_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xslave_keep_n2 slave clk_n slave_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xslave_keep_n1 slave_keep_n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends demux_flop

* CAPTURE
* Each slicer output is taken half a period after its own firing edge,
* because a small input can keep the slicer resolving for 400 ps.
Xcapture_even d_even even_capture clkb clk vdd vss demux_flop
Xcapture_odd d_odd odd_capture clk clkb vdd vss demux_flop
Xdelay_even even_capture even_hold clk clkb vdd vss demux_flop

* LANE CLOCK DIVIDER
* lane_div is the divider state. It toggles on clkb so that the lane clock
* edges fall midway in the 2 ns windows of even_hold and odd_capture.
Xtoggle_p1 lane_next lane_div vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtoggle_p2 lane_next divide vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtoggle_n1 lane_next lane_div toggle_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtoggle_n2 toggle_stack divide vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdivider lane_next lane_div clkb clk vdd vss demux_flop

* LANE CLOCK DRIVER
* Tri-state, so the edge instance (divide low) takes lane_clk as an input.
* Sized for about 30 fF of flop clocks and wire.
Xdivide_n divide_b divide vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdivide_p divide_b divide vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdrive_p1 drive_p lane_div vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
Xdrive_p2 lane_clk divide_b drive_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
Xdrive_n2 lane_clk divide drive_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xdrive_n1 drive_n lane_div vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* LOCAL LANE CLOCKS
* 2x the minimum for six flop clock loads on each phase
Xlane_n_n lane_n lane_clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xlane_n_p lane_n lane_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xlane_p_n lane_p lane_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xlane_p_p lane_p lane_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* RETIMING
* The first pair is taken on the lane clock rising edge and moved with
* the second pair on the falling edge, so q0 to q3 change together
* half a lane period away from the rising edge that reads them.
Xfirst_even even_hold first_even lane_p lane_n vdd vss demux_flop
Xfirst_odd odd_capture first_odd lane_p lane_n vdd vss demux_flop
Xout_q0 first_even q0 lane_n lane_p vdd vss demux_flop
Xout_q1 first_odd q1 lane_n lane_p vdd vss demux_flop
Xout_q2 even_hold q2 lane_n lane_p vdd vss demux_flop
Xout_q3 odd_capture q3 lane_n lane_p vdd vss demux_flop

* WIRE LOADS
Cw_lane_clk lane_clk vss 10f $ est. wire
Cw_lane_p lane_p vss 3f $ est. wire
Cw_lane_n lane_n vss 3f $ est. wire
Cw_even_hold even_hold vss 2f $ est. wire
Cw_odd_capture odd_capture vss 2f $ est. wire
Cw_q0 q0 vss 2f $ est. wire
Cw_q1 q1 vss 2f $ est. wire
Cw_q2 q2 vss 2f $ est. wire
Cw_q3 q3 vss 2f $ est. wire

.ends rx_demux

.subckt tx_retimer d0 d1 d2 d3 p0 p1 p2 p3 main0 main1 main2 main3 post0 post1 post2 post3 vdd vss

* RISING-EDGE FLOP
* transmission-gate master-slave, minimum devices
.subckt retimer_flop d q clock clock_n vdd vss
Xin_n d clock_n master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xin_p d clock master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_n_p master_n master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmaster_n_n master_n master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_f_p master_f master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_f_n master_f master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_hold_n master_f clock master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_hold_p master_f clock_n master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslave_in_n master_n clock slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslave_in_p master_n clock_n slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* q drives up to two NAND3 inputs and one flop
Xq_p q slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xq_n q slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslave_f_p slave_f q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslave_f_n slave_f q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslave_hold_n slave_f clock_n slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslave_hold_p slave_f clock slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends retimer_flop

* PHASE BUFFERS
* one equal load on every phase, each pair clocks two or three flops
Xp0_n_p p0_n p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
Xp0_n_n p0_n p0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xp0_p_p p0_p p0_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
Xp0_p_n p0_p p0_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xp1_n_p p1_n p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
Xp1_n_n p1_n p1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xp1_p_p p1_p p1_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
Xp1_p_n p1_p p1_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xp2_n_p p2_n p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
Xp2_n_n p2_n p2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xp2_p_p p2_p p2_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
Xp2_p_n p2_p p2_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xp3_n_p p3_n p3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
Xp3_n_n p3_n p3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xp3_p_p p3_p p3_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
Xp3_p_n p3_p p3_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* MAIN TAP
* each bit is launched two UI ahead of its window
Xmain0 d0 main0 p2_p p2_n vdd vss retimer_flop
Xmain1 d1 main1 p3_p p3_n vdd vss retimer_flop
Xstage2 d2 stage2 p2_p p2_n vdd vss retimer_flop
Xstage3 d3 stage3 p3_p p3_n vdd vss retimer_flop
Xmain2 stage2 main2 p0_p p0_n vdd vss retimer_flop
Xmain3 stage3 main3 p1_p p1_n vdd vss retimer_flop

* POST TAP, MAIN ROTATED BY ONE BIT
* post0 takes bit 3 of the previous word while main3 still holds it
Xpost0 main3 post0 p2_p p2_n vdd vss retimer_flop
Xpost1 d0 post1 p3_p p3_n vdd vss retimer_flop
Xpost2 main1 post2 p0_p p0_n vdd vss retimer_flop
Xpost3 stage2 post3 p1_p p1_n vdd vss retimer_flop

Cw_p0_p p0_p vss 2f $ est. wire
Cw_p1_p p1_p vss 2f $ est. wire
Cw_p2_p p2_p vss 3f $ est. wire
Cw_p3_p p3_p vss 3f $ est. wire
Cw_p0_n p0_n vss 2f $ est. wire
Cw_p1_n p1_n vss 2f $ est. wire
Cw_p2_n p2_n vss 3f $ est. wire
Cw_p3_n p3_n vss 3f $ est. wire
Cw_main0 main0 vss 3f $ est. wire
Cw_main1 main1 vss 3f $ est. wire
Cw_main2 main2 vss 3f $ est. wire
Cw_main3 main3 vss 3f $ est. wire
Cw_post0 post0 vss 3f $ est. wire
Cw_post1 post1 vss 3f $ est. wire
Cw_post2 post2 vss 3f $ est. wire
Cw_post3 post3 vss 3f $ est. wire

.ends tx_retimer

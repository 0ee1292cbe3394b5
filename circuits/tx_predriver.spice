.subckt tx_predriver in up upb dn dnb vdd vss

* INPUT
Xin_b_n in_b in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ light load on the serializer
Xin_b_p in_b in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xin_t_n in_t in_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out near 4
Xin_t_p in_t in_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* UP DRIVE
* upb falls only once dnb has risen, that is once the down half has let go.
Xupb_n1 upb in_t upb_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ series pair sized for the pmos gates on upb
Xupb_n2 upb_mid dnb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xupb_p1 upb in_t vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xupb_p2 upb dnb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xup_n up upb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ down line precharge and the NOR
Xup_p up upb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* DOWN DRIVE
* dn rises only once up has fallen.
Xdn_n1 dn in_t vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdn_n2 dn up vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdn_p1 dn_mid in_t vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ series pair for equal edges on dn
Xdn_p2 dn up dn_mid vdd sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
Xdnb_n dnb dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ up line precharge and the NAND
Xdnb_p dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* WIRE LOADS
Cw_upb upb vss 4f $ est. wire to the driver
Cw_up up vss 4f $ est. wire to the driver
Cw_dnb dnb vss 4f $ est. wire to the driver
Cw_dn dn vss 4f $ est. wire to the driver

.ends tx_predriver

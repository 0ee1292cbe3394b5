.subckt sc_driver up upb dn dnb post_up post_upb post_dn post_dnb code0 code1 code2 code3 code4 pad vdd vss

* MAIN CAPACITORS
Xcap_up up_line up_plate sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3 $ C_S, set for 0.40 Vpp at the near end
Xcap_dn dn_line dn_plate sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3 $ equal to C_UP, no trim

* GATE BUFFERS
* Each half's pass switch and plate drive run from a local copy of its own
* gate, taken from the predriver's inverted output so that the copy lags the
* gate by two stages. The line pre-charge is gated by the gate and its copy
* together, which opens it for the whole idle phase less that lag.
Xupb_buf_n upb_buf up vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ drives the up pass, plate drive and plate precharge
Xupb_buf_p upb_buf up vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ fast rise turns the up pass off before dn_buf rises
Xdn_buf_n dn_buf dnb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ same delay as the up copy on its lighter load
Xdn_buf_p dn_buf dnb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

* UP HALF
* Only pmos touch up_line and only nmos touch dn_line. The two halves are
* mirror images, so both transfers see the same overdrive at every corner.
Xpass_up pad upb_buf up_line vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ about 2x the down pass, so both halves settle alike
Xdrive_up up_plate upb_buf vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=7 ad=5.303 as=5.303 pd=38.89 ps=38.89 $ sets the up transfer at ss and -40 C, where the pmos has the least overdrive
Xline_pc_up up_line up_line_pcb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ on while upb and its copy are both high
Xup_nand_n1 up_line_pcb upb_buf up_nand_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xup_nand_n2 up_nand_mid upb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xup_nand_p1 up_line_pcb upb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the precharge off as upb falls
Xup_nand_p2 up_line_pcb upb_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DOWN HALF
Xpass_dn pad dn_buf dn_line vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ mirror of the up half
Xdrive_dn dn_plate dn_buf vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xline_pc_dn dn_line dn_line_pc vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ on while dn and its copy are both low
Xdn_nor_p1 dn_nor_mid dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdn_nor_p2 dn_line_pc dn_buf dn_nor_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdn_nor_n1 dn_line_pc dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the precharge off as dn rises
Xdn_nor_n2 dn_line_pc dn_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PLATE PRECHARGE ARRAYS
* The plate drive shares its gate with the pass switch, so each plate is
* driven by an inverter whose other leg is the code array. Precharge then
* starts as the pass switch opens, which the 1 GHz clock copy needs.
Xpc_up_data up_plate upb_buf pc_up_mid vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=3 ad=2.707 as=2.707 pd=19.83 ps=19.83 $ about half the array resistance at code 11
Xpc_up_code0 pc_up_mid code0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xpc_up_code1 pc_up_mid code1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpc_up_code2 pc_up_mid code2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
Xpc_up_code3 pc_up_mid code3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xpc_up_code4 pc_up_mid code4 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=5 ad=4.176 as=4.176 pd=30.54 ps=30.54
Xpc_dn_data dn_plate dn_buf pc_dn_mid vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ 2.5x the nmos array
Xpc_dn_code0 pc_dn_mid code0_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08
Xpc_dn_code1 pc_dn_mid code1_b vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16
Xpc_dn_code2 pc_dn_mid code2_b vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
Xpc_dn_code3 pc_dn_mid code3_b vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
Xpc_dn_code4 pc_dn_mid code4_b vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* CODE INVERTERS
Xcode0_n code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xcode0_p code0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcode1_n code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcode1_p code1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcode2_n code2_b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcode2_p code2_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcode3_n code3_b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcode3_p code3_b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcode4_n code4_b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcode4_p code4_b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* POST TAP
* The post stream drives the opposite halves, so a post 1 pulls the pad
* down. Its precharge is fixed and settles within one UI.
Xpost_cap_up post_up_line post_up_plate sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0 $ 0.15 C_S
Xpost_cap_dn post_dn_line post_dn_plate sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0
Xpost_pass_up pad post_dnb post_up_line vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 0.15x main
Xpost_drive_up post_up_plate post_dnb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpost_line_pc_up post_up_line post_upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpost_pc_up post_up_plate post_up vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xpost_pass_dn pad post_up post_dn_line vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xpost_drive_dn post_dn_plate post_up vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xpost_line_pc_dn post_dn_line post_dn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xpost_pc_dn post_dn_plate post_dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sc_driver

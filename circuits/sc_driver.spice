.subckt sc_driver up upb dn dnb post_up post_upb post_dn post_dnb code0 code1 code2 code3 code4 pad vdd vss

* MAIN CAPACITORS
Xcap_up up_line up_plate sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3 $ C_S, set for 0.40 Vpp at the near end
Xcap_dn dn_line dn_plate sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3 $ equal to C_UP, no trim

* UP HALF
* Only pmos touch up_line and only nmos touch dn_line. The two halves are
* mirror images, so both transfers see the same overdrive at every corner.
Xpass_up pad upb up_line vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ about 2x the down pass, so both halves settle alike
Xdrive_up up_plate upb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weaker than the pass, keeps up_line near the rail
Xline_pc_up up_line dnb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ line precharge within the dnb window

* DOWN HALF
Xpass_dn pad dn dn_line vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror of the up half
Xdrive_dn dn_plate dn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xline_pc_dn dn_line up vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* PLATE PRECHARGE ARRAYS
* The data switch shares its gate with the plate drive, so each plate is
* driven by an inverter whose other leg is the code array. Precharge then
* starts as the pass switch opens, which the 1 GHz clock copy needs.
Xpc_up_data up_plate upb pc_up_mid vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ about half the array resistance at code 11
Xpc_up_code0 pc_up_mid code0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xpc_up_code1 pc_up_mid code1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpc_up_code2 pc_up_mid code2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xpc_up_code3 pc_up_mid code3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xpc_up_code4 pc_up_mid code4 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xpc_dn_data dn_plate dn pc_dn_mid vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2.5x the nmos array
Xpc_dn_code0 pc_dn_mid code0_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
Xpc_dn_code1 pc_dn_mid code1_b vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xpc_dn_code2 pc_dn_mid code2_b vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xpc_dn_code3 pc_dn_mid code3_b vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xpc_dn_code4 pc_dn_mid code4_b vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58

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

* WIRE LOADS
Cw_up_plate up_plate vss 12f $ est. wire, MIM bottom plate
Cw_dn_plate dn_plate vss 12f $ est. wire, MIM bottom plate
Cw_up_line up_line vss 4f $ est. wire
Cw_dn_line dn_line vss 4f $ est. wire
Cw_pad pad vss 8f $ est. wire to the bump

.ends sc_driver

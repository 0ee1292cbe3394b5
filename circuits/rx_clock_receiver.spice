.subckt rx_clock_receiver in settle hold out vdd vss

* COUPLING
Xcouple in bias sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 160 fF, 8x the inverter gate load
Cw_in in vss 3f $ est. wire, bottom plate on the pad side

* INPUT INVERTER
Xamp_p amp bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n for a mid-rail trip
Xamp_n amp bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_bias bias vss 2f $ est. wire
Cw_amp amp vss 2f $ est. wire

* TRIP-POINT REPLICA
* The feedback resistor is fed from a shorted copy of the input inverter, not from its
* own output. Fed from the output, the feedback averaged a rail-to-rail square wave and
* pulled the duty cycle towards the ratio of the trip point to VDD at large swings.
Xreplica_p replica replica vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to the input inverter
Xreplica_n replica replica vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_replica replica vss 1f $ est. wire

* FEEDBACK
* The hold switch sits at the quiet replica end. Next to bias it saw the whole clock
* swing and rectified it, so the bias point moved with the swing.
Xhold_n replica hold_b feedback vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well under the resistor, so it neither adds to the time constant nor rectifies
Xhold_p replica hold feedback vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfeedback feedback bias vss sky130_fd_pr__res_high_po_0p35 l=165 $ about 150 kohm, 24 ns with the coupling cap and near 40 ns with the input load at slow

* SETTLE SWITCH
* The switch carries a poly resistor in series, so the path stays linear. A bare transmission
* gate rectified the coupling current and moved the duty cycle to 34%. With 3 kohm the coupling
* current still moved the replica and the switch by 10 to 25 mV, which the coupling node kept
* when settle opened; 23 kohm cuts that current and leaves 1 to 7 mV.
Xsettle_n replica settle settle_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ well under the series resistor
Xsettle_p replica settle_b settle_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsettle_r settle_mid bias vss sky130_fd_pr__res_high_po_0p35 l=25 $ about 23 kohm, 5 ns with the coupling node, so settle still centres it within the 40 ns that benches hold it

* CONTROL INVERTERS
Xsettle_inv_p settle_b settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, quasi-static controls
Xsettle_inv_n settle_b settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_inv_p hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhold_inv_n hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RESTORING STAGES
Xgain_p mid amp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same ratio as the amplifier, so the trip points track
Xgain_n mid amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdrive_p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the divider clock pins
Xdrive_n out mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cw_mid mid vss 1f $ est. wire
Cw_out out vss 3f $ est. wire

.ends rx_clock_receiver

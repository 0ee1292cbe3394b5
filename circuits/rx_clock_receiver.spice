.subckt rx_clock_receiver in settle hold out vdd vss

* Two AC-coupled stages, each held at its trip point through a feedback resistor from one
* shorted replica. The first removes the wire's mean. The second is coupled from the first
* one's output, so it switches at that output's own mean, and the first stage's offset and
* skew drop out. Every device on a mid-rail node is low-threshold: at ss, 1.71 V and -40 C the
* standard thresholds add to more than the supply, and a standard first inverter gave no edges
* at 150 mVpp there, nor did standard hold and settle switches pass the replica's level.

* FIRST COUPLING
Xcouple in bias sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 160 fF, about 20x the amplifier's gate load, so the node keeps 0.93 of the pad swing
Cw_in in vss 3f $ est. wire, bottom plate on the pad side

* FIRST AMPLIFIER
Xamp_p amp bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 0.35 um is the shortest low-threshold pmos; 2x n puts the trip point near mid-rail
Xamp_n amp bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 50 uA at its trip point at typical and 16 uA at ss, 1.71 V, -40 C, where it still gains at 1 GHz
Xload_p amp amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shorted load, half the width at twice the length: gain near 2, so the first stage parks its output a few hundred mV off, not at the rail
Xload_n amp amp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_bias bias vss 2f $ est. wire
Cw_amp amp vss 5f $ est. wire and the second coupling cap's bottom plate

* TRIP-POINT REPLICA
* The feedback resistors are fed from a shorted copy of the amplifiers, not from their own
* outputs. Fed from the output, the feedback averaged a rail-to-rail square wave and pulled
* the duty cycle towards the ratio of the trip point to VDD at large swings. One replica serves
* both stages. A half-width replica, run first, left the first amplifier's output mean 0.4 V
* under its trip point at ss, 1.71 V, -40 C, before the first stage had its load.
Xreplica_p replica replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ equal to the first amplifier
Xreplica_n replica replica vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw_replica replica vss 2f $ est. wire to both stages

* FIRST FEEDBACK
* The hold switch sits at the quiet replica end. Next to bias it saw the whole clock
* swing and rectified it, so the bias point moved with the swing.
Xhold_n replica hold_b feedback vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-threshold: a standard switch barely conducts at the replica's level at ss, -40 C, and the node then took 100 ns to centre
Xhold_p replica hold feedback vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfeedback feedback bias vss sky130_fd_pr__res_high_po_0p35 l=165 $ about 180 kohm, near 30 ns with the coupling cap

* FIRST SETTLE SWITCH
* The switch carries a poly resistor in series, so the path stays linear. A bare transmission
* gate rectified the coupling current and moved the duty cycle to 34%. With 3 kohm the coupling
* current still moved the replica and the switch by 10 to 25 mV, which the coupling node kept
* when settle opened; 23 kohm cuts that current and leaves 1 to 7 mV.
Xsettle_n replica settle settle_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ well under the series resistor, low-threshold as the hold switch
Xsettle_p replica settle_b settle_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsettle_r settle_mid bias vss sky130_fd_pr__res_high_po_0p35 l=25 $ about 23 kohm, 5 ns with the coupling node, so settle still centres it within the 40 ns that benches hold it

* SECOND COUPLING
Xcouple2 amp bias2 sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 160 fF, the first stage's time constant again, so 500 MHz passes and the idle keeps its charge
Cw_bias2 bias2 vss 2f $ est. wire, bottom plate on the first stage's side

* SECOND AMPLIFIER
Xamp2_p mid bias2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.78 l=0.35 ad=0.5162 as=0.5162 pd=4.14 ps=4.14 $ the first amplifier with the pmos 6% wider, which centres the duty cycle of the standard output stage: 48.1 to 51.8% over the sign-off and crossed corners, against 49.6 to 54.5% at equal widths
Xamp2_n mid bias2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw_mid mid vss 1f $ est. wire

* SECOND FEEDBACK AND SETTLE SWITCH, as the first, so settle shorts and hold opens both stages
Xhold2_n replica hold_b feedback2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhold2_p replica hold feedback2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfeedback2 feedback2 bias2 vss sky130_fd_pr__res_high_po_0p35 l=165 $ about 180 kohm
Xsettle2_n replica settle settle_mid2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsettle2_p replica settle_b settle_mid2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsettle2_r settle_mid2 bias2 vss sky130_fd_pr__res_high_po_0p35 l=25 $ about 23 kohm

* CONTROL INVERTERS
Xsettle_inv_p settle_b settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, quasi-static controls
Xsettle_inv_n settle_b settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_inv_p hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhold_inv_n hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT STAGE
Xdrive_p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the divider clock pins
Xdrive_n out mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cw_out out vss 3f $ est. wire

.ends rx_clock_receiver

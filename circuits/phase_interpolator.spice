.subckt phase_interpolator i q ib qb code0 code1 code2 code3 code4 code5 half_speed clk clkb vdd vss

.subckt phase_interpolator_latch d q qb en en_b vdd vss
Xpass_n d en s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ writes the store gate within the strobe at slow
Xpass_p d en_b s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xstore_n qb s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives switch gates directly
Xstore_p qb s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* The keeper is switched off while the pass gate is open, so a write never fights it.
Xkeep_p1 keep_p qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the node
Xkeep_p2 s en keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkeep_n2 s en_b keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkeep_n1 keep_n qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xout_n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the store inverter, both drive switch gates
Xout_p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends phase_interpolator_latch

* CODE DECODE
* Decoded from the pins ahead of the latches, so that only two inverters lie between the
* strobe and the switch gates. The weight bits are inverted in odd quadrants (code4 high),
* so each quadrant starts from the phase the previous one ended on and a quadrant step moves
* only the single unit u. pick = code5 xor code4 chooses i or ib for the even pair.
Xcode4_b_n code4_b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pin inverters drive only pass gates
Xcode4_b_p code4_b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcode0_b_n code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcode0_b_p code0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xw0_keep_n code0 code4_b w0_d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ in series with the latch pass gate
Xw0_keep_p code0 code4 w0_d vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xw0_flip_n code0_b code4 w0_d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xw0_flip_p code0_b code4_b w0_d vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcode1_b_n code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcode1_b_p code1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xw1_keep_n code1 code4_b w1_d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xw1_keep_p code1 code4 w1_d vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xw1_flip_n code1_b code4 w1_d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xw1_flip_p code1_b code4_b w1_d vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcode2_b_n code2_b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcode2_b_p code2_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xw2_keep_n code2 code4_b w2_d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xw2_keep_p code2 code4 w2_d vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xw2_flip_n code2_b code4 w2_d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xw2_flip_p code2_b code4_b w2_d vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcode3_b_n code3_b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcode3_b_p code3_b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xw3_keep_n code3 code4_b w3_d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xw3_keep_p code3 code4 w3_d vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xw3_flip_n code3_b code4 w3_d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xw3_flip_p code3_b code4_b w3_d vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcode5_b_n code5_b code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcode5_b_p code5_b code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpick_keep_n code5 code4_b pick_d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpick_keep_p code5 code4 pick_d vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpick_flip_n code5_b code4 pick_d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpick_flip_p code5_b code4_b pick_d vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* UPDATE STROBE
* A code is taken only while both selected true phases are low. The strobe is read from the
* mux outputs, two inverters ahead of the phase drivers, and lasts three slow gates, and the
* switches follow within the 500 ps before the earlier phase rises again.
* The code pins must not move near the end of the strobe, because a code caught half changed
* is applied for one period.
Xquiet_p1 quiet_s even_t_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-up at twice the pull-downs
Xquiet_p2 quiet odd_t_in quiet_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xquiet_n1 quiet even_t_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xquiet_n2 quiet odd_t_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdelay1_n delay1 quiet vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channels set the strobe width
Xdelay1_p delay1 quiet vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdelay2_n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdelay2_p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdelay3_n delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdelay3_p delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xstrobe_b_n1 strobe_b quiet strobe_b_s vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stacked, pulls seven pass gates and the strobe inverter
Xstrobe_b_n2 strobe_b_s delay3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xstrobe_b_p1 strobe_b quiet vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xstrobe_b_p2 strobe_b delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xstrobe_n strobe strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong rise into seven pass gates
Xstrobe_p strobe strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Cw_strobe strobe vss 3f $ est. wire
Cw_strobe_b strobe_b vss 3f $ est. wire

* CODE LATCHES
Xlatch0 w0_d w0 w0_b strobe strobe_b vdd vss phase_interpolator_latch
Xlatch1 w1_d w1 w1_b strobe strobe_b vdd vss phase_interpolator_latch
Xlatch2 w2_d w2 w2_b strobe strobe_b vdd vss phase_interpolator_latch
Xlatch3 w3_d w3 w3_b strobe strobe_b vdd vss phase_interpolator_latch
Xlatch4 code4 c4 c4_b strobe strobe_b vdd vss phase_interpolator_latch
Xlatch5 code5 c5 c5_b strobe strobe_b vdd vss phase_interpolator_latch
Xlatch_pick pick_d pick pick_b strobe strobe_b vdd vss phase_interpolator_latch

* INPUT MUXES
* The true mixer takes ib and qb, so clk rises after i at code 0.
Xeven_t_ib_n ib pick_b even_t_in vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low resistance into the pre-driver gate
Xeven_t_ib_p ib pick even_t_in vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeven_t_i_n i pick even_t_in vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeven_t_i_p i pick_b even_t_in vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeven_c_i_n i pick_b even_c_in vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeven_c_i_p i pick even_c_in vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeven_c_ib_n ib pick even_c_in vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeven_c_ib_p ib pick_b even_c_in vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xodd_t_qb_n qb c5_b odd_t_in vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xodd_t_qb_p qb c5 odd_t_in vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xodd_t_q_n q c5 odd_t_in vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xodd_t_q_p q c5_b odd_t_in vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xodd_c_q_n q c5_b odd_c_in vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xodd_c_q_p q c5 odd_c_in vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xodd_c_qb_n qb c5 odd_c_in vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xodd_c_qb_p qb c5_b odd_c_in vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PHASE DRIVERS
* The driver's output resistance adds to the 5 kohm of 16 units in parallel, so it is kept
* small against it.
Xeven_t_pre_n even_t_pre even_t_in vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ a third of the driver
Xeven_t_pre_p even_t_pre even_t_in vdd vdd sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
Xeven_t_n even_t even_t_pre vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ p at 2.5 times n, equal pull-up and pull-down into the resistors
Xeven_t_p even_t even_t_pre vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
Xodd_t_pre_n odd_t_pre odd_t_in vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xodd_t_pre_p odd_t_pre odd_t_in vdd vdd sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
Xodd_t_n odd_t odd_t_pre vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
Xodd_t_p odd_t odd_t_pre vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
Xeven_c_pre_n even_c_pre even_c_in vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xeven_c_pre_p even_c_pre even_c_in vdd vdd sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
Xeven_c_n even_c even_c_pre vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
Xeven_c_p even_c even_c_pre vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
Xodd_c_pre_n odd_c_pre odd_c_in vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xodd_c_pre_p odd_c_pre odd_c_in vdd vdd sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
Xodd_c_n odd_c odd_c_pre vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
Xodd_c_p odd_c odd_c_pre vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
Xmatch_even_c_n vss even_c_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the gate load the strobe puts on the true side
Xmatch_even_c_p vdd even_c_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmatch_odd_c_n vss odd_c_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmatch_odd_c_p vdd odd_c_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw_even_t even_t vss 4f $ est. wire
Cw_odd_t odd_t vss 4f $ est. wire
Cw_even_c even_c vss 4f $ est. wire
Cw_odd_c odd_c vss 4f $ est. wire

* TRUE MIXER
* Each group of units is switched to the even or the odd driver while both drivers sit at the
* same level, and mixes through its own res_high_po. The groups are 1, 1, 2, 4 and 8 units,
* with the switch width and the resistor width in the same ratio.
Xt_u_even even_t c4_b t_u vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, under a tenth of the unit resistor
Xt_u_even_p even_t c4 t_u vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt_u_odd odd_t c4 t_u vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt_u_odd_p odd_t c4_b t_u vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt_u_res t_u mix_t vss sky130_fd_pr__res_high_po_0p35 l=80 $ 80 kohm unit, short enough that its own poly capacitance stays small
Xt_w0_even even_t w0_b t_w0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt_w0_even_p even_t w0 t_w0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt_w0_odd odd_t w0 t_w0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt_w0_odd_p odd_t w0_b t_w0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt_w0_res t_w0 mix_t vss sky130_fd_pr__res_high_po_0p35 l=80
Xt_w1_even even_t w1_b t_w1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xt_w1_even_p even_t w1 t_w1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2
Xt_w1_odd odd_t w1 t_w1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xt_w1_odd_p odd_t w1_b t_w1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2
Xt_w1_res t_w1 mix_t vss sky130_fd_pr__res_high_po_0p69 l=84.4 $ half the unit, lengths trimmed for the head resistance
Xt_w2_even even_t w2_b t_w2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xt_w2_even_p even_t w2 t_w2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4
Xt_w2_odd odd_t w2 t_w2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xt_w2_odd_p odd_t w2_b t_w2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4
Xt_w2_res t_w2 mix_t vss sky130_fd_pr__res_high_po_1p41 l=86.2 $ a quarter
Xt_w3_even even_t w3_b t_w3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
Xt_w3_even_p even_t w3 t_w3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8
Xt_w3_odd odd_t w3 t_w3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
Xt_w3_odd_p odd_t w3_b t_w3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8
Xt_w3_res t_w3 mix_t vss sky130_fd_pr__res_high_po_2p85 l=87.1 $ an eighth
Xt_mix_cap mix_t vss sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1 $ first pole
Xt_filter mix_t filt_t vss sky130_fd_pr__res_high_po_0p35 l=20 $ second pole, makes the mix nearly linear in the weight
Xt_filt_cap filt_t vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
* Only the first pole takes the half-speed load. With both poles doubled, the mix crossed about
* half a period after the input edge, and at slow an edge moved by a code step was still 70 ps
* off two periods later.
Xt_half_mix_n mix_t half_speed t_half_mix vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ small against the pole at 250 MHz
Xt_half_mix_p mix_t half_speed_b t_half_mix vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xt_half_mix_cap t_half_mix vss sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1 $ doubles the first pole for 1 ns spacing
Cw_mix_t mix_t vss 3f $ est. wire
Cw_filt_t filt_t vss 2f $ est. wire

* COMPLEMENT MIXER
Xc_u_even even_c c4_b c_u vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc_u_even_p even_c c4 c_u vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xc_u_odd odd_c c4 c_u vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc_u_odd_p odd_c c4_b c_u vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xc_u_res c_u mix_c vss sky130_fd_pr__res_high_po_0p35 l=80
Xc_w0_even even_c w0_b c_w0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc_w0_even_p even_c w0 c_w0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xc_w0_odd odd_c w0 c_w0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc_w0_odd_p odd_c w0_b c_w0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xc_w0_res c_w0 mix_c vss sky130_fd_pr__res_high_po_0p35 l=80
Xc_w1_even even_c w1_b c_w1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xc_w1_even_p even_c w1 c_w1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2
Xc_w1_odd odd_c w1 c_w1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xc_w1_odd_p odd_c w1_b c_w1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2
Xc_w1_res c_w1 mix_c vss sky130_fd_pr__res_high_po_0p69 l=84.4
Xc_w2_even even_c w2_b c_w2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xc_w2_even_p even_c w2 c_w2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4
Xc_w2_odd odd_c w2 c_w2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xc_w2_odd_p odd_c w2_b c_w2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4
Xc_w2_res c_w2 mix_c vss sky130_fd_pr__res_high_po_1p41 l=86.2
Xc_w3_even even_c w3_b c_w3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
Xc_w3_even_p even_c w3 c_w3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8
Xc_w3_odd odd_c w3 c_w3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
Xc_w3_odd_p odd_c w3_b c_w3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8
Xc_w3_res c_w3 mix_c vss sky130_fd_pr__res_high_po_2p85 l=87.1
Xc_mix_cap mix_c vss sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
Xc_filter mix_c filt_c vss sky130_fd_pr__res_high_po_0p35 l=20
Xc_filt_cap filt_c vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xc_half_mix_n mix_c half_speed c_half_mix vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc_half_mix_p mix_c half_speed_b c_half_mix vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc_half_mix_cap c_half_mix vss sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
Cw_mix_c mix_c vss 3f $ est. wire
Cw_filt_c filt_c vss 2f $ est. wire

Xhalf_speed_b_n half_speed_b half_speed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
Xhalf_speed_b_p half_speed_b half_speed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OUTPUT
* Each output comes from a self-biased complementary comparator of the two filtered mix nodes.
* clk rises where the true mix falls through the complement and falls at the opposite crossing,
* which is where clkb rises, so all four edges are zero crossings of the same difference and a
* common-mode offset of the mix nodes moves none of them.
* The comparators are low-threshold devices: each branch stacks a tail and an input device of
* each kind, and only with the lower thresholds does the stack still pull its output to both
* rails at every code at 1.71 V and -40 C, so that the next inverter switches at the same point
* of every edge.
Xcmp_t_np cmp_t_bias filt_c cmp_t_ns vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small pairs, a few fF on the filter nodes
Xcmp_t_nm cmp_t filt_t cmp_t_ns vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcmp_t_pp cmp_t_bias filt_c cmp_t_ps vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 0.35 um is the shortest low-threshold pmos the kit allows
Xcmp_t_pm cmp_t filt_t cmp_t_ps vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xcmp_t_ntail cmp_t_ns cmp_t_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ biased from its own pair, no reference needed
Xcmp_t_ptail cmp_t_ps cmp_t_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xsharp_t_n sharp_t cmp_t vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the comparator swing, fanout four
Xsharp_t_p sharp_t cmp_t vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xclk_n clk sharp_t vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two slicer clocks, the demux and wire, about 30 fF
Xclk_p clk sharp_t vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xcmp_c_np cmp_c_bias filt_t cmp_c_ns vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcmp_c_nm cmp_c filt_c cmp_c_ns vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcmp_c_pp cmp_c_bias filt_t cmp_c_ps vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xcmp_c_pm cmp_c filt_c cmp_c_ps vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xcmp_c_ntail cmp_c_ns cmp_c_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcmp_c_ptail cmp_c_ps cmp_c_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xsharp_c_n sharp_c cmp_c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsharp_c_p sharp_c cmp_c vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xclkb_n clkb sharp_c vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xclkb_p clkb sharp_c vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Cw_clk clk vss 4f $ est. wire
Cw_clkb clkb vss 4f $ est. wire

.ends phase_interpolator

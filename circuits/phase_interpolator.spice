.subckt phase_interpolator i q ib qb code0 code1 code2 code3 code4 code5 half_speed clk clkb vdd vss

.subckt code_latch d s sb en en_b vdd vss
Xpass_n d en s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the code pins are driven hard
Xpass_p d en_b s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstore_p sb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xstore_n sb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkeep_p s sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long keeper, overridden by the pass gate
Xkeep_n s sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends code_latch

* CODE RETIMING
* The latches are open while set is high, the first 600 to 800 ps after the true mixer fires.
* A new code then lands while both mixers sit past their crossing and is steady before the next one.
Xlatch0 code0 c0 c0_b set set_b vdd vss code_latch
Xlatch1 code1 c1 c1_b set set_b vdd vss code_latch
Xlatch2 code2 c2 c2_b set set_b vdd vss code_latch
Xlatch3 code3 c3 c3_b set set_b vdd vss code_latch
Xlatch4 code4 c4_held c4_b set set_b vdd vss code_latch
Xlatch5 code5 c5_held c5_b set set_b vdd vss code_latch
Xc4_buf_p c4 c4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong copy of code4 for slice 0 and the selects
Xc4_buf_n c4 c4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc5_buf_p c5 c5_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xc5_buf_n c5 c5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* COUNT DIRECTION
* The low bits are inverted in odd quadrants, so the weight counts back towards the phase
* that the next quadrant keeps and every quadrant step moves one unit.
Xdir0_keep_n c0 c4_b dir0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdir0_keep_p c0 c4 dir0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdir0_flip_n c0_b c4 dir0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdir0_flip_p c0_b c4_b dir0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xx0_b_p x0_b dir0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ enable gates of long devices, static between steps
Xx0_b_n x0_b dir0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xx0_p x0 x0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xx0_n x0 x0_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdir1_keep_n c1 c4_b dir1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdir1_keep_p c1 c4 dir1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdir1_flip_n c1_b c4 dir1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdir1_flip_p c1_b c4_b dir1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xx1_b_p x1_b dir1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xx1_b_n x1_b dir1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xx1_p x1 x1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xx1_n x1 x1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdir2_keep_n c2 c4_b dir2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdir2_keep_p c2 c4 dir2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdir2_flip_n c2_b c4 dir2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdir2_flip_p c2_b c4_b dir2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xx2_b_p x2_b dir2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xx2_b_n x2_b dir2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xx2_p x2 x2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xx2_n x2 x2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdir3_keep_n c3 c4_b dir3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdir3_keep_p c3 c4 dir3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdir3_flip_n c3_b c4 dir3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdir3_flip_p c3_b c4_b dir3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xx3_b_p x3_b dir3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xx3_b_n x3_b dir3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xx3_p x3 x3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xx3_n x3 x3_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PHASE SELECT
* sel_even = c5 xor c4. A select only changes while its path carries no weight.
Xsel_keep_n c5 c4_b sel_even vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_keep_p c5 c4 sel_even vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_flip_n c5_b c4 sel_even vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_flip_p c5_b c4_b sel_even vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_even_b_p sel_even_b sel_even vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsel_even_b_n sel_even_b sel_even vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xeven_t_i_n i sel_even_b even_t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two input gates of 3 fF
Xeven_t_i_p i sel_even even_t vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeven_t_ib_n ib sel_even even_t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xeven_t_ib_p ib sel_even_b even_t vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeven_c_ib_n ib sel_even_b even_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xeven_c_ib_p ib sel_even even_c vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeven_c_i_n i sel_even even_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xeven_c_i_p i sel_even_b even_c vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xodd_t_q_n q c5_b odd_t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xodd_t_q_p q c5 odd_t vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xodd_t_qb_n qb c5 odd_t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xodd_t_qb_p qb c5_b odd_t vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xodd_c_qb_n qb c5_b odd_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xodd_c_qb_p qb c5 odd_c vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xodd_c_q_n q c5 odd_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xodd_c_q_p q c5_b odd_c vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw_even_t even_t vss 2f $ est. wire
Cw_odd_t odd_t vss 2f $ est. wire
Cw_even_c even_c vss 2f $ est. wire
Cw_odd_c odd_c vss 2f $ est. wire

* TRUE MIXER
* Each path has one input pair in series with long enable devices, which set the weight.
* Units are 16 equal fingers (m) so the binary groups match exactly. The mix node is slowed
* by its capacitor to about the 500 ps phase spacing.
Xt_even_in_p mix_t even_t t_even_up vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair well above 16 units
Xt_even_in_n mix_t even_t t_even_dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt_odd_in_p mix_t odd_t t_odd_up vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xt_odd_in_n mix_t odd_t t_odd_dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt_even_up0 t_even_up c4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ about 13 uA a unit, p sized for equal edges
Xt_even_dn0 t_even_dn c4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt_odd_up0 t_odd_up c4_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xt_odd_dn0 t_odd_dn c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt_even_up1 t_even_up x0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xt_even_dn1 t_even_dn x0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt_odd_up1 t_odd_up x0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xt_odd_dn1 t_odd_dn x0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt_even_up2 t_even_up x1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=2
Xt_even_dn2 t_even_dn x1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xt_odd_up2 t_odd_up x1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=2
Xt_odd_dn2 t_odd_dn x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xt_even_up3 t_even_up x2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=4
Xt_even_dn3 t_even_dn x2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xt_odd_up3 t_odd_up x2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=4
Xt_odd_dn3 t_odd_dn x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xt_even_up4 t_even_up x3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=8
Xt_even_dn4 t_even_dn x3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
Xt_odd_up4 t_odd_up x3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=8
Xt_odd_dn4 t_odd_dn x3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
Xt_mix_cap mix_t vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ sets the mix edge
Xt_half_n mix_t half_speed t_half vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on-resistance small against the edge
Xt_half_p mix_t half_speed_b t_half vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt_half_cap t_half vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ doubles the mix load for 1 ns spacing
Cw_mix_t mix_t vss 2f $ est. wire

* COMPLEMENT MIXER
Xc_even_in_p mix_c even_c c_even_up vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc_even_in_n mix_c even_c c_even_dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc_odd_in_p mix_c odd_c c_odd_up vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc_odd_in_n mix_c odd_c c_odd_dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc_even_up0 c_even_up c4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xc_even_dn0 c_even_dn c4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc_odd_up0 c_odd_up c4_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xc_odd_dn0 c_odd_dn c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc_even_up1 c_even_up x0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xc_even_dn1 c_even_dn x0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc_odd_up1 c_odd_up x0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xc_odd_dn1 c_odd_dn x0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc_even_up2 c_even_up x1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=2
Xc_even_dn2 c_even_dn x1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xc_odd_up2 c_odd_up x1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=2
Xc_odd_dn2 c_odd_dn x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xc_even_up3 c_even_up x2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=4
Xc_even_dn3 c_even_dn x2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xc_odd_up3 c_odd_up x2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=4
Xc_odd_dn3 c_odd_dn x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xc_even_up4 c_even_up x3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=8
Xc_even_dn4 c_even_dn x3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
Xc_odd_up4 c_odd_up x3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=8
Xc_odd_dn4 c_odd_dn x3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
Xc_mix_cap mix_c vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xc_half_n mix_c half_speed c_half vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xc_half_p mix_c half_speed_b c_half vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xc_half_cap c_half vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Cw_mix_c mix_c vss 2f $ est. wire

Xhalf_speed_b_p half_speed_b half_speed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhalf_speed_b_n half_speed_b half_speed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* EDGE DETECT
* Each mixer may assert its side only while the other mixer has not fired, so set and
* reset never overlap at the latch, whatever the duty cycle of the mix nodes.
Xdetect_t_p detect_t mix_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, sees the slow mix edge
Xdetect_t_n detect_t mix_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdetect_t_b_p detect_t_b detect_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdetect_t_b_n detect_t_b detect_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdetect_c_p detect_c mix_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdetect_c_n detect_c mix_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdetect_c_b_p detect_c_b detect_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdetect_c_b_n detect_c_b detect_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xset_b_p1 set_b detect_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xset_b_p2 set_b detect_c_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xset_b_n1 set_b detect_t set_b_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xset_b_n2 set_b_s detect_c_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xreset_b_p1 reset_b detect_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xreset_b_p2 reset_b detect_t_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xreset_b_n1 reset_b detect_c reset_b_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xreset_b_n2 reset_b_s detect_t_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xset_p set set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch clock
Xset_n set set_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_set set vss 3f $ est. wire
Cw_set_b set_b vss 3f $ est. wire
Cw_reset_b reset_b vss 3f $ est. wire
Cmatch_reset_b reset_b vss 3f $ matches the set inverter and latch gates on set_b

* OUTPUT LATCH
* clk rises on the true mixer and falls on the complement mixer, so both edges
* come from alike paths and the duty cycle does not follow the p to n ratio.
Xhold_p1 hold set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhold_p2 hold hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhold_n1 hold set_b hold_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhold_n2 hold_s hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhold_b_p1 hold_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhold_b_p2 hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhold_b_n1 hold_b reset_b hold_b_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhold_b_n2 hold_b_s hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xclk_p clk hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two slicers, a demux and wire, weak n trims the duty cycle
Xclk_n clk hold_b vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xclkb_p clkb hold vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xclkb_n clkb hold vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
* weak pair aligns the clk and clkb crossings
Xalign_t_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xalign_t_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xalign_c_p clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xalign_c_n clk clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_clk clk vss 4f $ est. wire
Cw_clkb clkb vss 4f $ est. wire

.ends phase_interpolator

.subckt wire_hold pad enable vdd vss

* ENABLE
Xenable_inv_p enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, quasi-static
Xenable_inv_n enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DIVIDER
* The switches sit at the rails, where each has its full gate drive. Next to the pad the
* pmos would see only the 0.5 V held level as its source and stay nearly off.
* 0.40 VDD sits just under the clock wire's running low level (0.415 VDD at typical, 0.426
* at slow and 0.422 at fast). The clock receiver's coupling node then parks 140 to 200 mV under
* its trip point, and the first pulse after idle still lifts it over. Held at 0.30 VDD the node
* parked 300 mV under, and the idle bench lost the first two edges at typical and four at slow.
* Held higher, the wire's mean overshoots its running level after the restart at slow, and
* the receiver's first duty cycles fall (by 17 points at 0.42 VDD).
* The stopped driver's leakage lifts the held level, most at fast process and 125 C, where
* held_levels checks it against the running low level.
Xtop_switch top enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a few kohm, small against the divider
Xtop top pad vss sky130_fd_pr__res_high_po_0p35 l=190 $ about 175 kohm
Xbottom pad bottom vss sky130_fd_pr__res_high_po_0p35 l=127 $ 0.40 of the string, 70 kohm seen from the wire
Xbottom_switch bottom enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_top top vss 1f $ est. wire
Cw_bottom bottom vss 1f $ est. wire

.ends wire_hold

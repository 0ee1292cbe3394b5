.subckt wire_hold pad enable vdd vss

* ENABLE
Xenable_inv_p enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, quasi-static
Xenable_inv_n enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DIVIDER
* The switches sit at the rails, where each has its full gate drive. Next to the pad the
* pmos would see only the 0.5 V held level as its source and stay nearly off.
* 0.30 VDD lies under the clock wire's running low level, so the receiver's parked margin
* only grows when the clock stops. The stopped driver's leakage lifts the held level, most
* at fast process and 125 C, where held_levels checks it.
Xtop_switch top enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a few kohm, small against the divider
Xtop top pad vss sky130_fd_pr__res_high_po_0p35 l=250 $ about 230 kohm
Xbottom pad bottom vss sky130_fd_pr__res_high_po_0p35 l=107 $ 0.30 of the string, 70 kohm seen from the wire
Xbottom_switch bottom enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_top top vss 1f $ est. wire
Cw_bottom bottom vss 1f $ est. wire

.ends wire_hold

* Resistive VDD/2 reference with MIM decoupling.

.subckt reference_divider ref vdd vss

* DIVIDER
* 88 um of 0.35 um high_po is near 90 kohm, 10 uA from the supply at typical
Xtop vdd ref vss sky130_fd_pr__res_high_po_0p35 l=88
Xbottom ref vss vss sky130_fd_pr__res_high_po_0p35 l=88

* DECOUPLING
* 2 pF holds the slicers' kickback charge to a few millivolts
Xdecap ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1

.ends reference_divider

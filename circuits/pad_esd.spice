.subckt pad_esd pad vdd vss

* CLAMPS
* Gate-off MOS clamps stand in for the kit's pw2nd and pd2nw diodes, whose models stop
* the transient solver once the pad forward-biases them. The drain junctions clamp the same way.
* 27 um each, about 40 fF together at VDD/2, leaves the bump 96 fF of the 150 fF
Xclamp_n pad vss vss vss sky130_fd_pr__nfet_01v8 w=27 l=0.5 ad=13.5 as=13.5 pd=55 ps=55
Xclamp_p pad vdd vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.5 ad=13.5 as=13.5 pd=55 ps=55

* PAD METAL
Cw_pad pad vss 15f $ est. wire, microbump landing pad and strap

.ends pad_esd

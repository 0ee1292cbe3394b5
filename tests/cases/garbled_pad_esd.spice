.subckt pad_esd pad vdd vss
Xdn vss pad sky130_fd_pr__diode_pw2nd_05v5 area=24 perim=
Cw_pad pad vss
.ends

RC step written by wrdata for the reader tests
Vin in 0 PWL(0 0 1n 0 1.05n 1.8)
R1 in out 1k
C1 out 0 1p

.control
set wr_vecnames
set wr_singlescale
tran 0.1n 4n
wrdata rc_wrdata.txt v(in) v(out) i(Vin)
.endc
.end

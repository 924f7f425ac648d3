* rc step and ac response for the raw-file reader tests
v1 in 0 pulse(0 1 1n 0.1n 0.1n 2n 5n) ac 1
r1 in out 1k
c1 out 0 1p
.control
tran 0.5n 6n
linearize
set filetype=binary
write rc_binary.raw
set filetype=ascii
write rc_ascii.raw
ac dec 2 1e6 1e9
set appendwrite
set filetype=binary
write rc_binary.raw
set filetype=ascii
write rc_ascii.raw
.endc
.end

* lane logic d_cosim smoke test, standalone
.param vdd=1.2

vsupply vdd 0 {vdd}

* CK312 rises at 1.04 ns + k 3.2 ns and RST falls at 12.2 ns, halfway between two rising edges
vck312 ck312 0 pulse(0 {vdd} 1n 80p 80p 1.52n 3.2n)
vrst rst 0 pwl(0 {vdd} 12.16n {vdd} 12.24n 0)

.include lane_cosim.inc

* Loads
cser0 ser0 0 5f
cser1 ser1 0 5f
cser2 ser2 0 5f
cser3 ser3 0 5f
cser4 ser4 0 5f
cser5 ser5 0 5f
cser6 ser6 0 5f
cser7 ser7 0 5f
cwclk wclk 0 5f

.control
tran 5p 150n 0 10p
write cosim_smoke.raw v(vdd) v(ck312) v(rst) v(ser0) v(ser1) v(ser2) v(ser3) v(ser4) v(ser5) v(ser6) v(ser7) v(wclk)
.endc

.end

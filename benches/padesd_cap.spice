padesd capacitance at the output common mode
* pad held at 0.85 V with the core side open

vsup vdd 0 {vdd}
vpad pad 0 dc 0.85 ac 1
xpad pad core vdd 0 padesd

.control
set numdgt=5
ac lin 1 1.25g 1.25g
let pad_cap_ff = imag(-i(vpad)) / (2 * pi * 1.25e9) * 1e15
print pad_cap_ff
.endc
.end

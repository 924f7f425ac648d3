padesd capacitance at the output common mode
* pad at 0.85 V, core open: 200 fF expected

vsup vdd 0 {vdd}
vpad pad 0 dc 0.85 ac 1
xpad pad core vdd 0 padesd

.control
ac lin 1 1.25g 1.25g
let cpad = imag(-i(vpad)) / (2 * pi * 1.25e9)
print cpad
echo "pad_cap_ff = $&cpad" 
.endc
.end

input-slice bench: the extracted dr_input_3v3 at the corner's supplies, pad held at iovss and at iovdd
X1 pad_low p2c_low iovdd 0 vdd 0 dr_input_3v3
X2 pad_high p2c_high iovdd 0 vdd 0 dr_input_3v3
Vpad_low pad_low 0 0
Vpad_high pad_high 0 {vddio}
Viovdd iovdd 0 {vddio}
Vvdd vdd 0 {vdd}
.control
op
let low = v(p2c_low)
let high = v(p2c_high)
echo dc_low_v = $&low
echo dc_high_v = $&high
.endc
.end

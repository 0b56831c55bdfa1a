front-end bench: p2c follows the pad through the extracted primary pair, resistor, secondary pair and receiver
* pad held low
X1 pad_low iovdd 0 dr_diode_pn
X2 pad_low rxin_low 0 dr_res_secondary
X3 rxin_low iovdd 0 dr_diode_secondary
X4 rxin_low p2c_low iovdd vdd 0 dr_schmitt_hv
Vpad_low pad_low 0 0
* pad held high
X5 pad_high iovdd 0 dr_diode_pn
X6 pad_high rxin_high 0 dr_res_secondary
X7 rxin_high iovdd 0 dr_diode_secondary
X8 rxin_high p2c_high iovdd vdd 0 dr_schmitt_hv
Vpad_high pad_high 0 {vddio}
Viovdd iovdd 0 {vddio}
Vvdd vdd 0 {vdd}
.control
op
let low = v(p2c_low)
let high = v(p2c_high)
let follows = (low lt 0.1 * v(vdd)) * (high gt 0.9 * v(vdd))
echo p2c_low_v = $&low
echo p2c_high_v = $&high
echo follows = $&follows
.endc
.end

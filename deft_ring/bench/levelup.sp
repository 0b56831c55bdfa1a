level-shifter bench: the extracted split, level shifters, power-on control and hv driver, held off
X1 c2p en pgate_lv ngate_lv pgate_lv_b ngate_lv_b vdd 0 dr_predriver_ls
X2 pgate_lv pgate_lv_b ngate_lv ngate_lv_b off off_b pgate ngate iovdd 0 dr_levelup
X3 vdd off off_b iovdd 0 dr_poc
X4 pad ngate pgate iovdd 0 dr_driver_hv
Vpad pad 0 {vddio / 2}
Viovdd iovdd 0 {vddio}
Vvdd vdd 0 {vdd}
Vc2p c2p 0 {vdd}
Ven en 0 0
.control
op
let held = (v(pgate) gt 0.9 * v(iovdd)) * (v(ngate) lt 0.1 * v(iovdd))
echo held_off = $&held
.endc
.end

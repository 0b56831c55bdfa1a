power-on control bench: static iovdd current of the extracted level shifters and power-on control, pad off
X1 vdd 0 0 en vdd 0 dr_enable_latch
X2 vdd en pgate_lv ngate_lv pgate_lv_b ngate_lv_b vdd 0 dr_predriver_ls
X3 pgate_lv pgate_lv_b ngate_lv ngate_lv_b off off_b pgate ngate iovdd_lu 0 dr_levelup
X4 vdd off off_b iovdd_poc 0 dr_poc
X5 pad ngate pgate iovdd_drv 0 dr_driver_hv
Vpad pad 0 {vddio / 2}
Vlu iovdd_lu 0 {vddio}
Vpoc iovdd_poc 0 {vddio}
Vdrv iovdd_drv 0 {vddio}
Vvdd vdd 0 {vdd}
.control
op
let leaves = -(i(Vlu) + i(Vpoc)) * 1e6
let driver = -i(Vdrv) * 1e6
echo static_ua = $&leaves
echo driver_leakage_ua = $&driver
.endc
.end

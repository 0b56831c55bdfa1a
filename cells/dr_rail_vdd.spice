* dr_rail_vdd: vdd supply pad slice
* the bond pad is vdd itself; the lv rail clamp stands between vdd and vss, its substrate under the kit's
* digital marker, and the anti-parallel diodes join vss and iovss; iovdd only passes through on its bands

.subckt dr_rail_vdd iovdd iovss vdd vss
Xclamp vdd vss dr_clamp_lv
Xap vss iovss dr_diode_ap
.ends dr_rail_vdd

.include dr_clamp_lv.spice
.include dr_diode_ap.spice

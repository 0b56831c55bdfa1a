* dr_rail_iovdd: iovdd supply pad slice
* the bond pad is iovdd itself; the hv rail clamp stands between iovdd and iovss, and the anti-parallel
* diodes join vss and iovss; vdd only passes through on its bands

.subckt dr_rail_iovdd iovdd iovss vdd vss
Xclamp iovdd iovss dr_clamp_hv
Xap vss iovss dr_diode_ap
.ends dr_rail_iovdd

.include dr_clamp_hv.spice
.include dr_diode_ap.spice

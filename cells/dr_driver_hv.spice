* dr_driver_hv: hv output driver of a 3.3 V pad, drains on the pad strap
* NMOS 12 fingers and PMOS 42 fingers of 10 um, for 16 mA at 0.4 V from either rail at the slow corner

.subckt dr_driver_hv pad ngate pgate iovdd iovss
XN pad ngate iovss iovss sg13_hv_nmos w=120u l=0.45u
XP pad pgate iovdd iovdd sg13_hv_pmos w=420u l=0.45u
.ends dr_driver_hv

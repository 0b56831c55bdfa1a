* dr_schmitt_hv: hv Schmitt receiver in the iovdd domain, down-shifted to vdd
* The six-transistor Schmitt drives an hv inverter; two hv NMOS, gated by the Schmitt output and its
* complement, pull level_down to vdd and to vss, and an lv inverter drives p2c, so p2c follows rxin.
* vss is the ground of both domains; in a slice it is strapped to iovss.

.subckt dr_schmitt_hv rxin p2c iovdd vdd vss
XP1 mid_p rxin iovdd iovdd sg13_hv_pmos w=4u l=0.4u
XP2 schmitt rxin mid_p iovdd sg13_hv_pmos w=4u l=0.4u
XP3 mid_p schmitt vss iovdd sg13_hv_pmos w=2u l=0.4u
XN2 schmitt rxin mid_n vss sg13_hv_nmos w=2u l=0.45u
XN1 mid_n rxin vss vss sg13_hv_nmos w=2u l=0.45u
XN3 mid_n schmitt iovdd vss sg13_hv_nmos w=1u l=0.45u
XPI schmitt_b schmitt iovdd iovdd sg13_hv_pmos w=2u l=0.4u
XNI schmitt_b schmitt vss vss sg13_hv_nmos w=1u l=0.45u
XNU vdd schmitt level_down vss sg13_hv_nmos w=1u l=0.45u
XND level_down schmitt_b vss vss sg13_hv_nmos w=1u l=0.45u
XPO p2c level_down vdd vdd sg13_lv_pmos w=3u l=0.13u
XNO p2c level_down vss vss sg13_lv_nmos w=1.5u l=0.13u
.ends dr_schmitt_hv

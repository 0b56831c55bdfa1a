* dr_diode_ap: anti-parallel diodes between the two grounds of a rail slice
* n+/substrate from iovss to vss and p+/NWell from vss to an iovss well, three stripes each

.subckt dr_diode_ap vss iovss
XDP vss iovss dpantenna w=1.26u l=26.5u m=3
XDN iovss vss dantenna w=1.26u l=26.5u m=3
.ends dr_diode_ap

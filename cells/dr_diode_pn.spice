* dr_diode_pn: primary ESD diode pair of a pad
* p+/NWell from pad to iovdd, n+/substrate from iovss to pad, six stripes each

.subckt dr_diode_pn pad iovdd iovss
XDP pad iovdd dpantenna w=1.26u l=26.5u m=6
XDN iovss pad dantenna w=1.26u l=26.5u m=6
.ends dr_diode_pn

* dr_diode_secondary: secondary ESD diode pair on the core side of the series resistor, one stripe each

.subckt dr_diode_secondary rxin iovdd iovss
XDP rxin iovdd dpantenna w=1.26u l=26.5u
XDN iovss rxin dantenna w=1.26u l=26.5u
.ends dr_diode_secondary

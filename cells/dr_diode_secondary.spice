* dr_diode_secondary: secondary ESD diode pair on the core side of the series resistor, one kit ESD unit each
* diodevss_2kv: n+/substrate, anode iovss, cathode rxin; diodevdd_2kv: p+/NWell, anode rxin, cathode iovdd

.subckt dr_diode_secondary rxin iovdd iovss
XDN iovdd rxin iovss diodevss_2kv m=1
XDP iovdd rxin iovss diodevdd_2kv m=1
.ends dr_diode_secondary

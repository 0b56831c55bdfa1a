* dr_diode_pn: primary ESD diode pair of a pad, from the kit's ESD units (SG13_dev esd PCell)
* diodevss_2kv: n+/substrate, anode iovss, cathode pad; diodevdd_2kv: p+/NWell, anode pad, cathode iovdd
* each unit's third terminal is its outer guard ring: iovdd (n+ in NWell) or iovss (p+)

.subckt dr_diode_pn pad iovdd iovss
XDN iovdd pad iovss diodevss_2kv m=6
XDP iovdd pad iovss diodevdd_2kv m=6
.ends dr_diode_pn

* dr_input_3v3: 3.3 V input-only pad slice
* primary diodes at the pad, gate-off hv driver fingers, secondary resistor and diodes, hv Schmitt with
* down-shift to vdd; the Schmitt's substrate lies under the kit's digital marker and is its vss

.subckt dr_input_3v3 pad p2c iovdd iovss vdd vss
Xprimary pad iovdd iovss dr_diode_pn
Xdriver pad iovss iovdd iovdd iovss dr_driver_hv
Xresistor pad rxin iovss dr_res_secondary
Xsecondary rxin iovdd iovss dr_diode_secondary
Xreceiver rxin p2c iovdd vdd vss dr_schmitt_hv
.ends dr_input_3v3

.include dr_diode_pn.spice
.include dr_driver_hv.spice
.include dr_res_secondary.spice
.include dr_diode_secondary.spice
.include dr_schmitt_hv.spice

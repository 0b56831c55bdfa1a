* dr_poc: power-on control of the 3.3 V slice, in the iovdd domain. vdd is sensed at the gates of ND and SG
* only. d is pulled up by two diode-connected hv PMOS over SG, whose gate is vdd, so that the stack
* carries tens of nA with vdd up and a few uA with vdd at 0, and pulled down by ND. While vdd is low,
* d is high, off is high and off_b low; PF, on while off_b is low, raises the trip point of a rising vdd
* above that of a falling one. CD, CH and KO bring the detector up with off high when iovdd rises first.

.subckt dr_poc vdd off off_b iovdd iovss
XS1 s1 s1 iovdd iovdd sg13_hv_pmos w=8u l=0.5u
XS2 s2 s2 s1 iovdd sg13_hv_pmos w=8u l=0.5u
XSG d vdd s2 iovdd sg13_hv_pmos w=8u l=0.5u
XND d vdd iovss iovss sg13_hv_nmos w=10u l=0.45u
XPF d off_b iovdd iovdd sg13_hv_pmos w=0.5u l=1u
XCD iovdd d iovdd iovdd sg13_hv_pmos w=1u l=1u

* d to off_b to off
XPH off_b d iovdd iovdd sg13_hv_pmos w=1u l=0.45u
XNH off_b d iovss iovss sg13_hv_nmos w=1u l=0.45u
XCH iovss off_b iovss iovss sg13_hv_nmos w=4u l=1u
XPO off off_b iovdd iovdd sg13_hv_pmos w=2u l=0.45u
XNO off off_b iovss iovss sg13_hv_nmos w=1u l=0.45u
XKO iovdd off iovdd iovdd sg13_hv_pmos w=4u l=1u
.ends dr_poc

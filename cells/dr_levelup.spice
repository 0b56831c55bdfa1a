* dr_levelup: the two level shifters of the 3.3 V slice, from the vdd-domain split of dr_predriver_ls to the
* gates of dr_driver_hv. Each channel is a cross-coupled hv PMOS pair over hv NMOS pull-downs driven from
* the vdd domain in both senses, then a tapered hv inverter chain on iovdd and iovss. pgate follows
* pgate_lv and ngate follows ngate_lv. off high (off_b low), from dr_poc, forces pgate to iovdd and ngate
* to iovss. The MOS capacitors sit on the nodes that hold the off state.

.subckt dr_levelup pgate_lv pgate_lv_b ngate_lv ngate_lv_b off off_b pgate ngate iovdd iovss

* pgate channel: pgate_lv high pulls xbp low and lifts xp
XP1P xbp xp iovdd iovdd sg13_hv_pmos w=1u l=1u
XP2P xp xbp iovdd iovdd sg13_hv_pmos w=1u l=1u
XN1P xbp pgate_lv iovss iovss sg13_hv_nmos w=6u l=0.45u
XN2P xp pgate_lv_b iovss iovss sg13_hv_nmos w=6u l=0.45u
XHP xbp off iovss iovss sg13_hv_nmos w=2u l=0.45u
XCXBP iovss xbp iovss iovss sg13_hv_nmos w=4u l=1u

* three stages from xbp to pgate
XPA i1 xbp iovdd iovdd sg13_hv_pmos w=2u l=0.45u
XNA i1 xbp iovss iovss sg13_hv_nmos w=1u l=0.45u
XKI1 iovdd i1 iovdd iovdd sg13_hv_pmos w=4u l=1u
XPB i2 i1 iovdd iovdd sg13_hv_pmos w=8u l=0.45u
XNB i2 i1 iovss iovss sg13_hv_nmos w=3u l=0.45u
XCI2 iovss i2 iovss iovss sg13_hv_nmos w=8u l=1u
XPC pgate i2 iovdd iovdd sg13_hv_pmos w=48u l=0.45u
XNC pgate i2 iovss iovss sg13_hv_nmos w=10u l=0.45u
XHPG pgate off_b iovdd iovdd sg13_hv_pmos w=10u l=0.45u

* ngate channel: ngate_lv high pulls xbn low and lifts xn
XP1N xbn xn iovdd iovdd sg13_hv_pmos w=1u l=1u
XP2N xn xbn iovdd iovdd sg13_hv_pmos w=1u l=1u
XN1N xbn ngate_lv iovss iovss sg13_hv_nmos w=6u l=0.45u
XN2N xn ngate_lv_b iovss iovss sg13_hv_nmos w=6u l=0.45u
XHN xn off iovss iovss sg13_hv_nmos w=2u l=0.45u
XCXN iovss xn iovss iovss sg13_hv_nmos w=4u l=1u

* two stages from xn to ngate
XPD j1 xn iovdd iovdd sg13_hv_pmos w=4u l=0.45u
XND j1 xn iovss iovss sg13_hv_nmos w=2u l=0.45u
XKJ1 iovdd j1 iovdd iovdd sg13_hv_pmos w=4u l=1u
XPE ngate j1 iovdd iovdd sg13_hv_pmos w=16u l=0.45u
XNE ngate j1 iovss iovss sg13_hv_nmos w=40u l=0.45u
XHG ngate off iovss iovss sg13_hv_nmos w=10u l=0.45u
.ends dr_levelup

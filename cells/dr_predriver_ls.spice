* dr_predriver_ls: the enable split of dr_predriver without its buffers, for the level shifters of the
* 3.3 V slice. pgate_lv and ngate_lv have the senses of the hv driver's pgate and ngate, and each waits
* for the other to turn off (break before make). en low holds pgate_lv high and ngate_lv low. pgate_lv_b
* and ngate_lv_b are their complements, for the second pull-down of each shifter in dr_levelup.

.subckt dr_predriver_ls c2p en pgate_lv ngate_lv pgate_lv_b ngate_lv_b vdd vss
XPE en_b en vdd vdd sg13_lv_pmos w=4u l=0.13u
XNE en_b en vss vss sg13_lv_nmos w=2u l=0.13u

* feedback inverters, skewed as in dr_predriver
XPF1 nfb ngate_lv vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XNF1 nfb ngate_lv vss vss sg13_lv_nmos w=2u l=0.13u
XPF2 pfb pgate_lv vdd vdd sg13_lv_pmos w=2u l=0.13u
XNF2 pfb pgate_lv vss vss sg13_lv_nmos w=0.5u l=0.6u

* nand3 (c2p, en, nfb)
XPA pgate_lv c2p vdd vdd sg13_lv_pmos w=4u l=0.13u
XPB pgate_lv en vdd vdd sg13_lv_pmos w=4u l=0.13u
XPC pgate_lv nfb vdd vdd sg13_lv_pmos w=4u l=0.13u
XNA pgate_lv c2p pn_1 vss sg13_lv_nmos w=3u l=0.13u
XNB pn_1 en pn_2 vss sg13_lv_nmos w=3u l=0.13u
XNC pn_2 nfb vss vss sg13_lv_nmos w=3u l=0.13u

* nor3 (c2p, en_b, pfb)
XQA nn_1 c2p vdd vdd sg13_lv_pmos w=6u l=0.13u
XQB nn_2 en_b nn_1 vdd sg13_lv_pmos w=6u l=0.13u
XQC ngate_lv pfb nn_2 vdd sg13_lv_pmos w=6u l=0.13u
XMA ngate_lv c2p vss vss sg13_lv_nmos w=2u l=0.13u
XMB ngate_lv en_b vss vss sg13_lv_nmos w=2u l=0.13u
XMC ngate_lv pfb vss vss sg13_lv_nmos w=2u l=0.13u

* complements
XPPI pgate_lv_b pgate_lv vdd vdd sg13_lv_pmos w=2u l=0.13u
XNPI pgate_lv_b pgate_lv vss vss sg13_lv_nmos w=1u l=0.13u
XPNI ngate_lv_b ngate_lv vdd vdd sg13_lv_pmos w=2u l=0.13u
XNNI ngate_lv_b ngate_lv vss vss sg13_lv_nmos w=1u l=0.13u
.ends dr_predriver_ls

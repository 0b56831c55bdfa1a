* dr_predriver: enable split and tapered buffers into the gates of the 1.2 V slice's lv driver
* pgate low turns the driver's PMOS on, ngate high its NMOS: pgate = nand (c2p, en, nfb) and
* ngate = nor (c2p, en_b, pfb), each through two inverters. nfb is high only once ngate is low and pfb low
* only once pgate is high, so each side waits for the other to turn off (break before make).
* en low holds pgate high and ngate low, whatever c2p.

.subckt dr_predriver c2p en pgate ngate vdd vss
XPE en_b en vdd vdd sg13_lv_pmos w=4u l=0.13u
XNE en_b en vss vss sg13_lv_nmos w=2u l=0.13u

* feedback inverters, skewed: nfb rises late on a falling ngate, pfb falls late on a rising pgate, its
* NMOS also long because the last tenth of pgate's rise is slow
XPF1 nfb ngate vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XNF1 nfb ngate vss vss sg13_lv_nmos w=2u l=0.13u
XPF2 pfb pgate vdd vdd sg13_lv_pmos w=2u l=0.13u
XNF2 pfb pgate vss vss sg13_lv_nmos w=0.5u l=0.6u

* p side: nand3 and two buffer stages
XPA pn c2p vdd vdd sg13_lv_pmos w=4u l=0.13u
XPB pn en vdd vdd sg13_lv_pmos w=4u l=0.13u
XPC pn nfb vdd vdd sg13_lv_pmos w=4u l=0.13u
XNA pn c2p pn_1 vss sg13_lv_nmos w=3u l=0.13u
XNB pn_1 en pn_2 vss sg13_lv_nmos w=3u l=0.13u
XNC pn_2 nfb vss vss sg13_lv_nmos w=3u l=0.13u
XPP1 p1 pn vdd vdd sg13_lv_pmos w=8u l=0.13u
XNP1 p1 pn vss vss sg13_lv_nmos w=4u l=0.13u
XPP2 pgate p1 vdd vdd sg13_lv_pmos w=40u l=0.13u
XNP2 pgate p1 vss vss sg13_lv_nmos w=20u l=0.13u

* n side: nor3 and two buffer stages
XQA nn_1 c2p vdd vdd sg13_lv_pmos w=6u l=0.13u
XQB nn_2 en_b nn_1 vdd sg13_lv_pmos w=6u l=0.13u
XQC nn pfb nn_2 vdd sg13_lv_pmos w=6u l=0.13u
XMA nn c2p vss vss sg13_lv_nmos w=2u l=0.13u
XMB nn en_b vss vss sg13_lv_nmos w=2u l=0.13u
XMC nn pfb vss vss sg13_lv_nmos w=2u l=0.13u
XPN1 n1 nn vdd vdd sg13_lv_pmos w=4.8u l=0.13u
XNN1 n1 nn vss vss sg13_lv_nmos w=2.4u l=0.13u
XPN2 ngate n1 vdd vdd sg13_lv_pmos w=24u l=0.13u
XNN2 ngate n1 vss vss sg13_lv_nmos w=12u l=0.13u
.ends dr_predriver

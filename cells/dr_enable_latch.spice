* dr_enable_latch: DICE enable latch and transient filter in the vdd domain
* le high makes the latch transparent (en follows not inverted not_en), le low holds it. Each of the four
* storage nodes has its own pass gate and its own pair of le buffers. The latch output en_q charges an
* rppd chain into two MOS capacitors; the delayed copy en_d and en_q meet in an inverting C-element,
* whose output cb only changes when both agree, so a pulse shorter than the RC delay never reaches en.
* rst_n low forces d low, the stored state to off and cb high, so en is 0.

.subckt dr_enable_latch not_en le rst_n en vdd vss
* reset, and the data written: d = not_en nor rst, db its complement
XPR rst rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u
XNR rst rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u
XPD1 d_m not_en vdd vdd sg13_lv_pmos w=4u l=0.13u
XPD2 d rst d_m vdd sg13_lv_pmos w=4u l=0.13u
XND1 d not_en vss vss sg13_lv_nmos w=1u l=0.13u
XND2 d rst vss vss sg13_lv_nmos w=1u l=0.13u
XPB db d vdd vdd sg13_lv_pmos w=3u l=0.13u
XNB db d vss vss sg13_lv_nmos w=1.5u l=0.13u

* le buffers and pass gates: x0 and x2 take d, x1 and x3 take db
XPL0 lb0 le vdd vdd sg13_lv_pmos w=1u l=0.13u
XNL0 lb0 le vss vss sg13_lv_nmos w=0.5u l=0.13u
XPT0 lt0 lb0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XNT0 lt0 lb0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XPG0 x0 lb0 d vdd sg13_lv_pmos w=1u l=0.13u
XNG0 x0 lt0 d vss sg13_lv_nmos w=1u l=0.13u
XPL1 lb1 le vdd vdd sg13_lv_pmos w=1u l=0.13u
XNL1 lb1 le vss vss sg13_lv_nmos w=0.5u l=0.13u
XPT1 lt1 lb1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XNT1 lt1 lb1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XPG1 x1 lb1 db vdd sg13_lv_pmos w=1u l=0.13u
XNG1 x1 lt1 db vss sg13_lv_nmos w=1u l=0.13u
XPL2 lb2 le vdd vdd sg13_lv_pmos w=1u l=0.13u
XNL2 lb2 le vss vss sg13_lv_nmos w=0.5u l=0.13u
XPT2 lt2 lb2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XNT2 lt2 lb2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XPG2 x2 lb2 d vdd sg13_lv_pmos w=1u l=0.13u
XNG2 x2 lt2 d vss sg13_lv_nmos w=1u l=0.13u
XPL3 lb3 le vdd vdd sg13_lv_pmos w=1u l=0.13u
XNL3 lb3 le vss vss sg13_lv_nmos w=0.5u l=0.13u
XPT3 lt3 lb3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XNT3 lt3 lb3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XPG3 x3 lb3 db vdd sg13_lv_pmos w=1u l=0.13u
XNG3 x3 lt3 db vss sg13_lv_nmos w=1u l=0.13u

* DICE: node k pulled up by a PMOS gated by node k-1, down by an NMOS gated by node k+1
XPX0 x0 x3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XNX0 x0 x1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPX1 x1 x0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XNX1 x1 x2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPX2 x2 x1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XNX2 x2 x3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPX3 x3 x2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XNX3 x3 x0 vss vss sg13_lv_nmos w=0.3u l=0.13u

* asynchronous reset of the stored state: x0 and x2 low, x1 and x3 high
XNS0 x0 rst vss vss sg13_lv_nmos w=1u l=0.13u
XNS2 x2 rst vss vss sg13_lv_nmos w=1u l=0.13u
XPS1 x1 rst_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XPS3 x3 rst_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u

* latch output
XPQ en_q x1 vdd vdd sg13_lv_pmos w=4u l=0.13u
XNQ en_q x1 vss vss sg13_lv_nmos w=2u l=0.13u

* filter: six rppd segments into an NMOS and a PMOS capacitor, then two inverters
XR1 en_q r1 vss rppd w=0.5u l=2.9u b=0
XR2 r1 r2 vss rppd w=0.5u l=2.9u b=0
XR3 r2 r3 vss rppd w=0.5u l=2.9u b=0
XR4 r3 r4 vss rppd w=0.5u l=2.9u b=0
XR5 r4 r5 vss rppd w=0.5u l=2.9u b=0
XR6 r5 en_rc vss rppd w=0.5u l=2.9u b=0
XCN vss en_rc vss vss sg13_lv_nmos w=3.2u l=2u
XCP vdd en_rc vdd vdd sg13_lv_pmos w=3.2u l=2u
XPT en_t en_rc vdd vdd sg13_lv_pmos w=1u l=0.13u
XNT en_t en_rc vss vss sg13_lv_nmos w=1u l=0.13u
XPE en_d en_t vdd vdd sg13_lv_pmos w=1u l=0.13u
XNE en_d en_t vss vss sg13_lv_nmos w=0.5u l=0.13u

* inverting C-element: cb is the complement of the majority of en_q, en_d and en, so it holds while
* en_q and en_d differ; rst_n low pulls cb up and cuts the pull-down at its foot
XPC1 cb_a en_q vdd vdd sg13_lv_pmos w=3u l=0.13u
XPC2 cb en_d cb_a vdd sg13_lv_pmos w=3u l=0.13u
XPC3 cb_b en_q vdd vdd sg13_lv_pmos w=3u l=0.13u
XPC4 cb_b en_d vdd vdd sg13_lv_pmos w=3u l=0.13u
XPC5 cb en cb_b vdd sg13_lv_pmos w=3u l=0.13u
XPC6 cb rst_n vdd vdd sg13_lv_pmos w=3u l=0.13u
XNC1 cb en_q cb_c vss sg13_lv_nmos w=1.5u l=0.13u
XNC2 cb_c en_d foot vss sg13_lv_nmos w=1.5u l=0.13u
XNC3 cb en cb_d vss sg13_lv_nmos w=1.5u l=0.13u
XNC4 cb_d en_q foot vss sg13_lv_nmos w=1.5u l=0.13u
XNC5 cb_d en_d foot vss sg13_lv_nmos w=1.5u l=0.13u
XNC6 foot rst_n vss vss sg13_lv_nmos w=3u l=0.13u
XPO en cb vdd vdd sg13_lv_pmos w=4u l=0.13u
XNO en cb vss vss sg13_lv_nmos w=2u l=0.13u
.ends dr_enable_latch

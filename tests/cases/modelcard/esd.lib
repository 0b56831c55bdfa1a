.MODEL desd_mod D (tnom=27 is=1E-018 n=1.0 rs=100 ikf=1m)

.subckt desd VDD PAD VSS
.param DEV_A=20 DEV_P=40 sub_A=100 m=1
D1 VSS PAD desd_mod area=DEV_A pj=DEV_P m=m
D2 VSS VDD desd_mod area=sub_A m=m
.ends desd

.subckt dtwice VDD PAD VSS
.param DEV_A=20 DEV_P=40
D1 VSS PAD desd_mod area=DEV_A pj=DEV_P
D2 PAD VDD desd_mod area=DEV_A pj=DEV_P
.ends dtwice

.subckt dunsized VDD PAD VSS
.param sub_A=100
D1 VSS PAD desd_mod area=20
D2 VSS VDD desd_mod area=sub_A
.ends dunsized

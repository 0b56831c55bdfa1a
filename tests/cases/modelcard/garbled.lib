.MODEL dgarbled D (tnom=27 is=1E-015 n=1.5 rs=1.0.0e3)

.subckt dgarbled 1 2
.params l=1u  w=1u  DEV_A=(l*w)/1p
D1 1 2 dgarbled area=DEV_A
.ends dgarbled

.subckt desd_garbled VDD PAD VSS
.param DEV_A=3.5.0 DEV_P=40
D1 VSS PAD desd_mod area=DEV_A pj=DEV_P
.ends desd_garbled

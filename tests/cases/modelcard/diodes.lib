.MODEL dhand D (tnom=27 is=1E-015 n = 1.5 rs=1k cj0=1f m=0.4 vj=0.7
+ bv=10 ibv=1u tt=1n)

.subckt dhand 1 2
.params l=1u  w=1u  DEV_A=(l*w)/1p
D1 1 2 dhand area=DEV_A
.ends dhand

.subckt dorphan 1 2
.params l=1u  w=1u  DEV_A=(l*w)/1p
D1 1 2 dnowhere area=DEV_A
.ends dorphan

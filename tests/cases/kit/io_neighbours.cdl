* three cells of sg13g2_io cut down to their .SUBCKT lines, one with its ports in another order
.PARAM
*.GLOBAL sub!

.SUBCKT sg13g2_Filler200 iovdd iovss vdd vss
*.PININFO iovdd:B iovss:B vdd:B vss:B
XR1 vss sub! / ptap1 r=246.192 A=680.625f Perim=3.3u w=825n l=825n
XR0 iovss sub! / ptap1 r=14.724 A=40.96p Perim=25.6u w=6.4u l=6.4u
.ENDS

.SUBCKT sg13g2_IOPadVss vss vdd
+ iovss iovdd
*.PININFO iovdd:B iovss:B vdd:B vss:B
XR0 vss sub! / ptap1 r=22.832 A=23.523p Perim=19.4u w=4.85u l=4.85u
.ENDS

.SUBCKT sg13g2_Corner iovdd iovss vdd vss
*.PININFO iovdd:B iovss:B vdd:B vss:B
XR0 iovss sub! / ptap1 r=93.041m A=10.13n Perim=402.6u w=100.65u l=100.65u
.ENDS

* dr_res_secondary: secondary series resistor between the pad and the receiver side
* 8 squares of rppd; the bulk is the substrate, tied to iovss by the guard ring

.subckt dr_res_secondary pad rxin iovss
XR1 pad rxin iovss rppd w=2u l=16u b=0
.ends dr_res_secondary

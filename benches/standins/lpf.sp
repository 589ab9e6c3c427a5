* lpf stand-in: floating RC between vc_p and vc_n (R 5k in series with 2 pF,
* 200 fF across); ideal elements.
* ports: vc_p:B vc_n:B vss:B
.subckt lpf vc_p vc_n vss
R1 vc_p mid 5k
C1 mid vc_n 2p
C2 vc_p vc_n 200f
.ends lpf

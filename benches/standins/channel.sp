* channel stand-in: per leg 16 LC sections of a 50 ohm line (6.25 ps each,
* 100 ps in all) with series loss R = 1.25 ohm + skin-like R||L shelves.
* ports: in_p:I in_n:I out_p:O out_n:O vss:B
.subckt channel in_p in_n out_p out_n vss
Xp in_p out_p vss channel_leg
Xn in_n out_n vss channel_leg
.ends channel
.subckt channel_leg a b vss
.param lsec=0.3125n csec=0.125p rsec=1.25
R1 a n1 {rsec}
L1 n1 m1 {lsec}
C1 m1 vss {csec}
R2 m1 n2 {rsec}
L2 n2 m2 {lsec}
C2 m2 vss {csec}
R3 m2 n3 {rsec}
L3 n3 m3 {lsec}
C3 m3 vss {csec}
R4 m3 n4 {rsec}
L4 n4 m4 {lsec}
C4 m4 vss {csec}
R5 m4 n5 {rsec}
L5 n5 m5 {lsec}
C5 m5 vss {csec}
R6 m5 n6 {rsec}
L6 n6 m6 {lsec}
C6 m6 vss {csec}
R7 m6 n7 {rsec}
L7 n7 m7 {lsec}
C7 m7 vss {csec}
R8 m7 n8 {rsec}
L8 n8 m8 {lsec}
C8 m8 vss {csec}
* skin-like loss: a shelf that adds ~25 ohm above ~2 GHz
Rs1 m8 s1 20
Ls1 m8 s1 1.6n
Rs2 s1 b 10
Ls2 s1 b 0.4n
.ends channel_leg

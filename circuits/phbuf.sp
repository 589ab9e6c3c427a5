* phbuf: CML clock buffer from a ring tap to the I or Q loads (the ring has
* four: I on s0, Q on s2, dummies on s1 and s3 for equal stage loads).
*
*      vdd ---+-----------+--- vdd
*            Rl_n        Rl_p
*   out_n ---+            +--- out_p
*            |            |
*     in_p -| Nin_p    Nin_n |- in_n
*             \          /
*                 tail
*             Ntail (vbn)
*                 vss
*
* ports: in_p:I in_n:I out_p:O out_n:O vbn:I vdd:B vss:B
*   (non-inverting: in_p high pulls out_n low)
*
* operating point (schematic, tt 25 C, vdd 0.7 V, 4 GHz from the ring, each
*   output loaded with 10 cml_latch clock pairs (nfin=8 gates); run:
*   python3 -m benches.ring --corner tt):
*   tail ~250 uA (26 fins at ~9.5 uA/fin), output swing 0.378 V single-ended
*   (high ~vdd, low ~vdd - 0.38 V), CM 0.508 V; input: the ring's ~0.28 V.
*   slow 0.369 V / CM 0.468 V, fast 0.325 V / CM 0.571 V (same bench, --corner).
*
* sizes:
*   Rl 1.65k at ~250 uA: I*R ~0.41 V; at 4 GHz into ~6 fF (80 fins of latch
*     gates, wire, own drains) the output settles to ~0.37 V: the latches
*     need 0.3 V at their clock inputs, and the swing follows rscale
*     (-20 % at fast), so tt sits at ~0.37 V to keep fast above 0.3 V.
*   Npair 20 fins: steers the whole tail with the ring's ~0.28 V swing.
*   Ntail 26 fins: the current that gives Rl*C ~10 ps (fast edges at 4 GHz).
*
* corners: swing ~ I*R follows rscale (+-20 %) and the tail current follows
*   iref; slow (rscale 1.2) is band-limited and stays near 0.35-0.38 V,
*   fast (rscale 0.8) is the low end. The CM follows vdd - swing/2.
.subckt phbuf in_p in_n out_p out_n vbn vdd vss
.param rl=1.65k ntail=26 npair=20
Rl_p vdd out_p {rl*rscale}
Rl_n vdd out_n {rl*rscale}
Nin_p out_n in_p tail vss nmos_lvt l=20n nfin={npair}
Nin_n out_p in_n tail vss nmos_lvt l=20n nfin={npair}
Ntail tail vbn vss vss nmos_lvt l=20n nfin={ntail}
Cw_out_p out_p vss {cwire*wscale}
Cw_out_n out_n vss {cwire*wscale}
Cw_tail tail vss {cwire*wscale}
.ends phbuf

* deser stand-in: CML 1:4 of sample/hold flip-flops.
*   de is valid while ck is low (taken at the rising ck), do while ck is high
*   (taken at the falling ck); two flip-flops deep each; a 4-bit output latch
*   transparent while ck2 and ck are both low; c2c to CMOS. Time order (from
*   the stand-in lane: the stand-in PD's do bit comes 1 UI before its de bit):
*   d0 = o2, d1 = e2, d2 = o1, d3 = e1.
*   d0..d3 change while ck2g is low and hold from the rising ck2g for a whole
*   ck2 period: the bench samples them on the FALLING ck2g edge.
* ports: de_p:I de_n:I do_p:I do_n:I ck_p:I ck_n:I ck2_p:I ck2_n:I d0:O d1:O
*        d2:O d3:O ck2g:O vbn:I vdd:B vss:B
.subckt deser de_p de_n do_p do_n ck_p ck_n ck2_p ck2_n d0 d1 d2 d3 ck2g vbn vdd vss
Xe1 de_p de_n ck_p ck_n e1_p e1_n vdd vss sl_ff
Xe2 e1_p e1_n ck_p ck_n e2_p e2_n vdd vss sl_ff
Xo1 do_p do_n ck_n ck_p o1_p o1_n vdd vss sl_ff
Xo2 o1_p o1_n ck_n ck_p o2_p o2_n vdd vss sl_ff
* window: ck2 low and ck low (one a ck2 period, after the last bit is held)
Bw w_p vss V={v(vdd)-0.175+0.175*tanh(-(v(ck2_p)-v(ck2_n))/0.03)*0.5+0.175*tanh(-(v(ck_p)-v(ck_n))/0.03)*0.5-0.0875}
Bwn w_n vss V={v(vdd)-0.175}
X0 o2_p o2_n w_p w_n r0_p r0_n vdd vss sl_latch
X1 e2_p e2_n w_p w_n r1_p r1_n vdd vss sl_latch
X2 o1_p o1_n w_p w_n r2_p r2_n vdd vss sl_latch
X3 e1_p e1_n w_p w_n r3_p r3_n vdd vss sl_latch
Xc0 r0_p r0_n d0 vdd vss sl_c2c
Xc1 r1_p r1_n d1 vdd vss sl_c2c
Xc2 r2_p r2_n d2 vdd vss sl_c2c
Xc3 r3_p r3_n d3 vdd vss sl_c2c
Xcg ck2_p ck2_n ck2g vdd vss sl_c2c
.ends deser

* offdac: 6-bit segmented current-steering offset DAC into the first
* la_stage's loads. Offset binary: code 32 is near zero (+1 LSB), code 0 the
* most negative offset, code 63 the most positive.
*
*   os5..os3 -> thermometer t1..t7 (CMOS decoder) -> 7 segments of 8 units
*   os2, os1, os0 -> binary segments of 4, 2, 1 units
*   each segment:   out_p --Nsw_x_p(gate x_b)--+--Nsw_x_n(gate x)-- out_n
*                                             seg_x
*                              w x [3-stack of nmos_lvt nfin=1, gate vbn]
*                                             vss
*   a set bit (segment on) pulls its current from out_n, so
*   v(out_p) - v(out_n) rises with the code: Vod = Rl * (2*code - 63) * Iu.
*
* ports: os5:I os4:I os3:I os2:I os1:I os0:I out_p:O out_n:O vbn:I vdd:B vss:B
* operating point (~ until measured, see docs/notes/frontend-offdac.md):
*   unit Iu ~3.3 uA (a 3-stack of nfin=1 at gate vbn: 3.28 uA measured at
*   0.3 V, tt); 63 units ~ 205 uA always flow, split between out_p and
*   out_n by the code. Input-referred step = 2*Iu/gm1 ~ 2 mV with the first
*   stage's gm1 ~ 3 mS, range ~ +-63 mV.
* sizes: a unit is three series nfin=1 devices so that it carries 1/3 of a
*   fin's current and each device's threshold offset moves it by 1/3 to 1/2
*   as much as one device would (unit sigma ~6-7 % at 12 mV); segments are
*   built of w parallel unit rows (w devices a level), so the 8-unit MSB
*   segment averages 24 devices: the thermometer boundary step (8 units
*   against 7) keeps sigma ~0.25 Iu against its 1 Iu, monotonic at ~4 sigma.
*   Switches nfin=2 (MSB) / 1 (LSB) at gate vdd leave ~0.3 V across the
*   stack. The decoder is minimum static CMOS (nfin=1); it never switches
*   in operation.
* corners: Iu follows vbn like the tails; the input-referred step follows
*   Iu/gm1 (larger at slow, hot: gm/Id falls).
* mismatch: no parameters; benches set BSIM-CMG's instance parameter
*   delvtrand per device with ngspice `alter` (device names below, e.g.
*   n.<path>.ncs_t3_b5), see benches/offset_cal.py.
.subckt offdac os5 os4 os3 os2 os1 os0 out_p out_n vbn vdd vss
* ---- bit complements for the binary segments
Ninv_os2_n os2_b os2 vss vss nmos_lvt l=20n nfin=1
Ninv_os2_p os2_b os2 vdd vdd pmos_lvt l=20n nfin=1
Ninv_os1_n os1_b os1 vss vss nmos_lvt l=20n nfin=1
Ninv_os1_p os1_b os1 vdd vdd pmos_lvt l=20n nfin=1
Ninv_os0_n os0_b os0 vss vss nmos_lvt l=20n nfin=1
Ninv_os0_p os0_b os0 vdd vdd pmos_lvt l=20n nfin=1
* ---- thermometer decoder: tk_b = not(code_msb >= k), tk = not(tk_b)
* t1_b = nor3(os5, os4, os3)
Nt1_pd_os5 t1_b os5 vss vss nmos_lvt l=20n nfin=1
Nt1_pd_os4 t1_b os4 vss vss nmos_lvt l=20n nfin=1
Nt1_pd_os3 t1_b os3 vss vss nmos_lvt l=20n nfin=1
Nt1_pu_os5 vdd os5 t1_x1 vdd pmos_lvt l=20n nfin=1
Nt1_pu_os4 t1_x1 os4 t1_x2 vdd pmos_lvt l=20n nfin=1
Nt1_pu_os3 t1_x2 os3 t1_b vdd pmos_lvt l=20n nfin=1
* t2_b = nor2(os5, os4)
Nt2_pd_os5 t2_b os5 vss vss nmos_lvt l=20n nfin=1
Nt2_pd_os4 t2_b os4 vss vss nmos_lvt l=20n nfin=1
Nt2_pu_os5 vdd os5 t2_x1 vdd pmos_lvt l=20n nfin=1
Nt2_pu_os4 t2_x1 os4 t2_b vdd pmos_lvt l=20n nfin=1
* t3_b = not(os5 or (os4 and os3))
Nt3_pd_os5 t3_b os5 vss vss nmos_lvt l=20n nfin=1
Nt3_pd_os4 t3_b os4 t3_y vss nmos_lvt l=20n nfin=1
Nt3_pd_os3 t3_y os3 vss vss nmos_lvt l=20n nfin=1
Nt3_pu_os5 vdd os5 t3_z vdd pmos_lvt l=20n nfin=1
Nt3_pu_os4 t3_z os4 t3_b vdd pmos_lvt l=20n nfin=1
Nt3_pu_os3 t3_z os3 t3_b vdd pmos_lvt l=20n nfin=1
* t4_b = not(os5)
Nt4_inv_n t4_b os5 vss vss nmos_lvt l=20n nfin=1
Nt4_inv_p t4_b os5 vdd vdd pmos_lvt l=20n nfin=1
* t5_b = not(os5 and (os4 or os3))
Nt5_pd_os5 t5_b os5 t5_y vss nmos_lvt l=20n nfin=1
Nt5_pd_os4 t5_y os4 vss vss nmos_lvt l=20n nfin=1
Nt5_pd_os3 t5_y os3 vss vss nmos_lvt l=20n nfin=1
Nt5_pu_os5 t5_b os5 vdd vdd pmos_lvt l=20n nfin=1
Nt5_pu_os4 vdd os4 t5_z vdd pmos_lvt l=20n nfin=1
Nt5_pu_os3 t5_z os3 t5_b vdd pmos_lvt l=20n nfin=1
* t6_b = nand2(os5, os4)
Nt6_pd_os5 t6_b os5 t6_y vss nmos_lvt l=20n nfin=1
Nt6_pd_os4 t6_y os4 vss vss nmos_lvt l=20n nfin=1
Nt6_pu_os5 t6_b os5 vdd vdd pmos_lvt l=20n nfin=1
Nt6_pu_os4 t6_b os4 vdd vdd pmos_lvt l=20n nfin=1
* t7_b = nand3(os5, os4, os3)
Nt7_pd_os5 t7_b os5 t7_y1 vss nmos_lvt l=20n nfin=1
Nt7_pd_os4 t7_y1 os4 t7_y2 vss nmos_lvt l=20n nfin=1
Nt7_pd_os3 t7_y2 os3 vss vss nmos_lvt l=20n nfin=1
Nt7_pu_os5 t7_b os5 vdd vdd pmos_lvt l=20n nfin=1
Nt7_pu_os4 t7_b os4 vdd vdd pmos_lvt l=20n nfin=1
Nt7_pu_os3 t7_b os3 vdd vdd pmos_lvt l=20n nfin=1
Nt1_inv2_n t1 t1_b vss vss nmos_lvt l=20n nfin=1
Nt1_inv2_p t1 t1_b vdd vdd pmos_lvt l=20n nfin=1
Nt2_inv2_n t2 t2_b vss vss nmos_lvt l=20n nfin=1
Nt2_inv2_p t2 t2_b vdd vdd pmos_lvt l=20n nfin=1
Nt3_inv2_n t3 t3_b vss vss nmos_lvt l=20n nfin=1
Nt3_inv2_p t3 t3_b vdd vdd pmos_lvt l=20n nfin=1
Nt4_inv2_n t4 t4_b vss vss nmos_lvt l=20n nfin=1
Nt4_inv2_p t4 t4_b vdd vdd pmos_lvt l=20n nfin=1
Nt5_inv2_n t5 t5_b vss vss nmos_lvt l=20n nfin=1
Nt5_inv2_p t5 t5_b vdd vdd pmos_lvt l=20n nfin=1
Nt6_inv2_n t6 t6_b vss vss nmos_lvt l=20n nfin=1
Nt6_inv2_p t6 t6_b vdd vdd pmos_lvt l=20n nfin=1
Nt7_inv2_n t7 t7_b vss vss nmos_lvt l=20n nfin=1
Nt7_inv2_p t7 t7_b vdd vdd pmos_lvt l=20n nfin=1
* ---- segments: steering pair and w parallel 3-stack units (levels a, b, c)
* segment t1: 8 unit(s)
Nsw_t1_n out_n t1 seg_t1 vss nmos_lvt l=20n nfin=2
Nsw_t1_p out_p t1_b seg_t1 vss nmos_lvt l=20n nfin=2
Ncs_t1_a0 seg_t1 vbn m1_t1 vss nmos_lvt l=20n nfin=1
Ncs_t1_a1 seg_t1 vbn m1_t1 vss nmos_lvt l=20n nfin=1
Ncs_t1_a2 seg_t1 vbn m1_t1 vss nmos_lvt l=20n nfin=1
Ncs_t1_a3 seg_t1 vbn m1_t1 vss nmos_lvt l=20n nfin=1
Ncs_t1_a4 seg_t1 vbn m1_t1 vss nmos_lvt l=20n nfin=1
Ncs_t1_a5 seg_t1 vbn m1_t1 vss nmos_lvt l=20n nfin=1
Ncs_t1_a6 seg_t1 vbn m1_t1 vss nmos_lvt l=20n nfin=1
Ncs_t1_a7 seg_t1 vbn m1_t1 vss nmos_lvt l=20n nfin=1
Ncs_t1_b0 m1_t1 vbn m2_t1 vss nmos_lvt l=20n nfin=1
Ncs_t1_b1 m1_t1 vbn m2_t1 vss nmos_lvt l=20n nfin=1
Ncs_t1_b2 m1_t1 vbn m2_t1 vss nmos_lvt l=20n nfin=1
Ncs_t1_b3 m1_t1 vbn m2_t1 vss nmos_lvt l=20n nfin=1
Ncs_t1_b4 m1_t1 vbn m2_t1 vss nmos_lvt l=20n nfin=1
Ncs_t1_b5 m1_t1 vbn m2_t1 vss nmos_lvt l=20n nfin=1
Ncs_t1_b6 m1_t1 vbn m2_t1 vss nmos_lvt l=20n nfin=1
Ncs_t1_b7 m1_t1 vbn m2_t1 vss nmos_lvt l=20n nfin=1
Ncs_t1_c0 m2_t1 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t1_c1 m2_t1 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t1_c2 m2_t1 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t1_c3 m2_t1 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t1_c4 m2_t1 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t1_c5 m2_t1 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t1_c6 m2_t1 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t1_c7 m2_t1 vbn vss vss nmos_lvt l=20n nfin=1
* segment t2: 8 unit(s)
Nsw_t2_n out_n t2 seg_t2 vss nmos_lvt l=20n nfin=2
Nsw_t2_p out_p t2_b seg_t2 vss nmos_lvt l=20n nfin=2
Ncs_t2_a0 seg_t2 vbn m1_t2 vss nmos_lvt l=20n nfin=1
Ncs_t2_a1 seg_t2 vbn m1_t2 vss nmos_lvt l=20n nfin=1
Ncs_t2_a2 seg_t2 vbn m1_t2 vss nmos_lvt l=20n nfin=1
Ncs_t2_a3 seg_t2 vbn m1_t2 vss nmos_lvt l=20n nfin=1
Ncs_t2_a4 seg_t2 vbn m1_t2 vss nmos_lvt l=20n nfin=1
Ncs_t2_a5 seg_t2 vbn m1_t2 vss nmos_lvt l=20n nfin=1
Ncs_t2_a6 seg_t2 vbn m1_t2 vss nmos_lvt l=20n nfin=1
Ncs_t2_a7 seg_t2 vbn m1_t2 vss nmos_lvt l=20n nfin=1
Ncs_t2_b0 m1_t2 vbn m2_t2 vss nmos_lvt l=20n nfin=1
Ncs_t2_b1 m1_t2 vbn m2_t2 vss nmos_lvt l=20n nfin=1
Ncs_t2_b2 m1_t2 vbn m2_t2 vss nmos_lvt l=20n nfin=1
Ncs_t2_b3 m1_t2 vbn m2_t2 vss nmos_lvt l=20n nfin=1
Ncs_t2_b4 m1_t2 vbn m2_t2 vss nmos_lvt l=20n nfin=1
Ncs_t2_b5 m1_t2 vbn m2_t2 vss nmos_lvt l=20n nfin=1
Ncs_t2_b6 m1_t2 vbn m2_t2 vss nmos_lvt l=20n nfin=1
Ncs_t2_b7 m1_t2 vbn m2_t2 vss nmos_lvt l=20n nfin=1
Ncs_t2_c0 m2_t2 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t2_c1 m2_t2 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t2_c2 m2_t2 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t2_c3 m2_t2 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t2_c4 m2_t2 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t2_c5 m2_t2 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t2_c6 m2_t2 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t2_c7 m2_t2 vbn vss vss nmos_lvt l=20n nfin=1
* segment t3: 8 unit(s)
Nsw_t3_n out_n t3 seg_t3 vss nmos_lvt l=20n nfin=2
Nsw_t3_p out_p t3_b seg_t3 vss nmos_lvt l=20n nfin=2
Ncs_t3_a0 seg_t3 vbn m1_t3 vss nmos_lvt l=20n nfin=1
Ncs_t3_a1 seg_t3 vbn m1_t3 vss nmos_lvt l=20n nfin=1
Ncs_t3_a2 seg_t3 vbn m1_t3 vss nmos_lvt l=20n nfin=1
Ncs_t3_a3 seg_t3 vbn m1_t3 vss nmos_lvt l=20n nfin=1
Ncs_t3_a4 seg_t3 vbn m1_t3 vss nmos_lvt l=20n nfin=1
Ncs_t3_a5 seg_t3 vbn m1_t3 vss nmos_lvt l=20n nfin=1
Ncs_t3_a6 seg_t3 vbn m1_t3 vss nmos_lvt l=20n nfin=1
Ncs_t3_a7 seg_t3 vbn m1_t3 vss nmos_lvt l=20n nfin=1
Ncs_t3_b0 m1_t3 vbn m2_t3 vss nmos_lvt l=20n nfin=1
Ncs_t3_b1 m1_t3 vbn m2_t3 vss nmos_lvt l=20n nfin=1
Ncs_t3_b2 m1_t3 vbn m2_t3 vss nmos_lvt l=20n nfin=1
Ncs_t3_b3 m1_t3 vbn m2_t3 vss nmos_lvt l=20n nfin=1
Ncs_t3_b4 m1_t3 vbn m2_t3 vss nmos_lvt l=20n nfin=1
Ncs_t3_b5 m1_t3 vbn m2_t3 vss nmos_lvt l=20n nfin=1
Ncs_t3_b6 m1_t3 vbn m2_t3 vss nmos_lvt l=20n nfin=1
Ncs_t3_b7 m1_t3 vbn m2_t3 vss nmos_lvt l=20n nfin=1
Ncs_t3_c0 m2_t3 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t3_c1 m2_t3 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t3_c2 m2_t3 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t3_c3 m2_t3 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t3_c4 m2_t3 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t3_c5 m2_t3 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t3_c6 m2_t3 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t3_c7 m2_t3 vbn vss vss nmos_lvt l=20n nfin=1
* segment t4: 8 unit(s)
Nsw_t4_n out_n t4 seg_t4 vss nmos_lvt l=20n nfin=2
Nsw_t4_p out_p t4_b seg_t4 vss nmos_lvt l=20n nfin=2
Ncs_t4_a0 seg_t4 vbn m1_t4 vss nmos_lvt l=20n nfin=1
Ncs_t4_a1 seg_t4 vbn m1_t4 vss nmos_lvt l=20n nfin=1
Ncs_t4_a2 seg_t4 vbn m1_t4 vss nmos_lvt l=20n nfin=1
Ncs_t4_a3 seg_t4 vbn m1_t4 vss nmos_lvt l=20n nfin=1
Ncs_t4_a4 seg_t4 vbn m1_t4 vss nmos_lvt l=20n nfin=1
Ncs_t4_a5 seg_t4 vbn m1_t4 vss nmos_lvt l=20n nfin=1
Ncs_t4_a6 seg_t4 vbn m1_t4 vss nmos_lvt l=20n nfin=1
Ncs_t4_a7 seg_t4 vbn m1_t4 vss nmos_lvt l=20n nfin=1
Ncs_t4_b0 m1_t4 vbn m2_t4 vss nmos_lvt l=20n nfin=1
Ncs_t4_b1 m1_t4 vbn m2_t4 vss nmos_lvt l=20n nfin=1
Ncs_t4_b2 m1_t4 vbn m2_t4 vss nmos_lvt l=20n nfin=1
Ncs_t4_b3 m1_t4 vbn m2_t4 vss nmos_lvt l=20n nfin=1
Ncs_t4_b4 m1_t4 vbn m2_t4 vss nmos_lvt l=20n nfin=1
Ncs_t4_b5 m1_t4 vbn m2_t4 vss nmos_lvt l=20n nfin=1
Ncs_t4_b6 m1_t4 vbn m2_t4 vss nmos_lvt l=20n nfin=1
Ncs_t4_b7 m1_t4 vbn m2_t4 vss nmos_lvt l=20n nfin=1
Ncs_t4_c0 m2_t4 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t4_c1 m2_t4 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t4_c2 m2_t4 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t4_c3 m2_t4 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t4_c4 m2_t4 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t4_c5 m2_t4 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t4_c6 m2_t4 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t4_c7 m2_t4 vbn vss vss nmos_lvt l=20n nfin=1
* segment t5: 8 unit(s)
Nsw_t5_n out_n t5 seg_t5 vss nmos_lvt l=20n nfin=2
Nsw_t5_p out_p t5_b seg_t5 vss nmos_lvt l=20n nfin=2
Ncs_t5_a0 seg_t5 vbn m1_t5 vss nmos_lvt l=20n nfin=1
Ncs_t5_a1 seg_t5 vbn m1_t5 vss nmos_lvt l=20n nfin=1
Ncs_t5_a2 seg_t5 vbn m1_t5 vss nmos_lvt l=20n nfin=1
Ncs_t5_a3 seg_t5 vbn m1_t5 vss nmos_lvt l=20n nfin=1
Ncs_t5_a4 seg_t5 vbn m1_t5 vss nmos_lvt l=20n nfin=1
Ncs_t5_a5 seg_t5 vbn m1_t5 vss nmos_lvt l=20n nfin=1
Ncs_t5_a6 seg_t5 vbn m1_t5 vss nmos_lvt l=20n nfin=1
Ncs_t5_a7 seg_t5 vbn m1_t5 vss nmos_lvt l=20n nfin=1
Ncs_t5_b0 m1_t5 vbn m2_t5 vss nmos_lvt l=20n nfin=1
Ncs_t5_b1 m1_t5 vbn m2_t5 vss nmos_lvt l=20n nfin=1
Ncs_t5_b2 m1_t5 vbn m2_t5 vss nmos_lvt l=20n nfin=1
Ncs_t5_b3 m1_t5 vbn m2_t5 vss nmos_lvt l=20n nfin=1
Ncs_t5_b4 m1_t5 vbn m2_t5 vss nmos_lvt l=20n nfin=1
Ncs_t5_b5 m1_t5 vbn m2_t5 vss nmos_lvt l=20n nfin=1
Ncs_t5_b6 m1_t5 vbn m2_t5 vss nmos_lvt l=20n nfin=1
Ncs_t5_b7 m1_t5 vbn m2_t5 vss nmos_lvt l=20n nfin=1
Ncs_t5_c0 m2_t5 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t5_c1 m2_t5 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t5_c2 m2_t5 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t5_c3 m2_t5 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t5_c4 m2_t5 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t5_c5 m2_t5 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t5_c6 m2_t5 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t5_c7 m2_t5 vbn vss vss nmos_lvt l=20n nfin=1
* segment t6: 8 unit(s)
Nsw_t6_n out_n t6 seg_t6 vss nmos_lvt l=20n nfin=2
Nsw_t6_p out_p t6_b seg_t6 vss nmos_lvt l=20n nfin=2
Ncs_t6_a0 seg_t6 vbn m1_t6 vss nmos_lvt l=20n nfin=1
Ncs_t6_a1 seg_t6 vbn m1_t6 vss nmos_lvt l=20n nfin=1
Ncs_t6_a2 seg_t6 vbn m1_t6 vss nmos_lvt l=20n nfin=1
Ncs_t6_a3 seg_t6 vbn m1_t6 vss nmos_lvt l=20n nfin=1
Ncs_t6_a4 seg_t6 vbn m1_t6 vss nmos_lvt l=20n nfin=1
Ncs_t6_a5 seg_t6 vbn m1_t6 vss nmos_lvt l=20n nfin=1
Ncs_t6_a6 seg_t6 vbn m1_t6 vss nmos_lvt l=20n nfin=1
Ncs_t6_a7 seg_t6 vbn m1_t6 vss nmos_lvt l=20n nfin=1
Ncs_t6_b0 m1_t6 vbn m2_t6 vss nmos_lvt l=20n nfin=1
Ncs_t6_b1 m1_t6 vbn m2_t6 vss nmos_lvt l=20n nfin=1
Ncs_t6_b2 m1_t6 vbn m2_t6 vss nmos_lvt l=20n nfin=1
Ncs_t6_b3 m1_t6 vbn m2_t6 vss nmos_lvt l=20n nfin=1
Ncs_t6_b4 m1_t6 vbn m2_t6 vss nmos_lvt l=20n nfin=1
Ncs_t6_b5 m1_t6 vbn m2_t6 vss nmos_lvt l=20n nfin=1
Ncs_t6_b6 m1_t6 vbn m2_t6 vss nmos_lvt l=20n nfin=1
Ncs_t6_b7 m1_t6 vbn m2_t6 vss nmos_lvt l=20n nfin=1
Ncs_t6_c0 m2_t6 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t6_c1 m2_t6 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t6_c2 m2_t6 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t6_c3 m2_t6 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t6_c4 m2_t6 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t6_c5 m2_t6 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t6_c6 m2_t6 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t6_c7 m2_t6 vbn vss vss nmos_lvt l=20n nfin=1
* segment t7: 8 unit(s)
Nsw_t7_n out_n t7 seg_t7 vss nmos_lvt l=20n nfin=2
Nsw_t7_p out_p t7_b seg_t7 vss nmos_lvt l=20n nfin=2
Ncs_t7_a0 seg_t7 vbn m1_t7 vss nmos_lvt l=20n nfin=1
Ncs_t7_a1 seg_t7 vbn m1_t7 vss nmos_lvt l=20n nfin=1
Ncs_t7_a2 seg_t7 vbn m1_t7 vss nmos_lvt l=20n nfin=1
Ncs_t7_a3 seg_t7 vbn m1_t7 vss nmos_lvt l=20n nfin=1
Ncs_t7_a4 seg_t7 vbn m1_t7 vss nmos_lvt l=20n nfin=1
Ncs_t7_a5 seg_t7 vbn m1_t7 vss nmos_lvt l=20n nfin=1
Ncs_t7_a6 seg_t7 vbn m1_t7 vss nmos_lvt l=20n nfin=1
Ncs_t7_a7 seg_t7 vbn m1_t7 vss nmos_lvt l=20n nfin=1
Ncs_t7_b0 m1_t7 vbn m2_t7 vss nmos_lvt l=20n nfin=1
Ncs_t7_b1 m1_t7 vbn m2_t7 vss nmos_lvt l=20n nfin=1
Ncs_t7_b2 m1_t7 vbn m2_t7 vss nmos_lvt l=20n nfin=1
Ncs_t7_b3 m1_t7 vbn m2_t7 vss nmos_lvt l=20n nfin=1
Ncs_t7_b4 m1_t7 vbn m2_t7 vss nmos_lvt l=20n nfin=1
Ncs_t7_b5 m1_t7 vbn m2_t7 vss nmos_lvt l=20n nfin=1
Ncs_t7_b6 m1_t7 vbn m2_t7 vss nmos_lvt l=20n nfin=1
Ncs_t7_b7 m1_t7 vbn m2_t7 vss nmos_lvt l=20n nfin=1
Ncs_t7_c0 m2_t7 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t7_c1 m2_t7 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t7_c2 m2_t7 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t7_c3 m2_t7 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t7_c4 m2_t7 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t7_c5 m2_t7 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t7_c6 m2_t7 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_t7_c7 m2_t7 vbn vss vss nmos_lvt l=20n nfin=1
* segment b2: 4 unit(s)
Nsw_b2_n out_n os2 seg_b2 vss nmos_lvt l=20n nfin=1
Nsw_b2_p out_p os2_b seg_b2 vss nmos_lvt l=20n nfin=1
Ncs_b2_a0 seg_b2 vbn m1_b2 vss nmos_lvt l=20n nfin=1
Ncs_b2_a1 seg_b2 vbn m1_b2 vss nmos_lvt l=20n nfin=1
Ncs_b2_a2 seg_b2 vbn m1_b2 vss nmos_lvt l=20n nfin=1
Ncs_b2_a3 seg_b2 vbn m1_b2 vss nmos_lvt l=20n nfin=1
Ncs_b2_b0 m1_b2 vbn m2_b2 vss nmos_lvt l=20n nfin=1
Ncs_b2_b1 m1_b2 vbn m2_b2 vss nmos_lvt l=20n nfin=1
Ncs_b2_b2 m1_b2 vbn m2_b2 vss nmos_lvt l=20n nfin=1
Ncs_b2_b3 m1_b2 vbn m2_b2 vss nmos_lvt l=20n nfin=1
Ncs_b2_c0 m2_b2 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_b2_c1 m2_b2 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_b2_c2 m2_b2 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_b2_c3 m2_b2 vbn vss vss nmos_lvt l=20n nfin=1
* segment b1: 2 unit(s)
Nsw_b1_n out_n os1 seg_b1 vss nmos_lvt l=20n nfin=1
Nsw_b1_p out_p os1_b seg_b1 vss nmos_lvt l=20n nfin=1
Ncs_b1_a0 seg_b1 vbn m1_b1 vss nmos_lvt l=20n nfin=1
Ncs_b1_a1 seg_b1 vbn m1_b1 vss nmos_lvt l=20n nfin=1
Ncs_b1_b0 m1_b1 vbn m2_b1 vss nmos_lvt l=20n nfin=1
Ncs_b1_b1 m1_b1 vbn m2_b1 vss nmos_lvt l=20n nfin=1
Ncs_b1_c0 m2_b1 vbn vss vss nmos_lvt l=20n nfin=1
Ncs_b1_c1 m2_b1 vbn vss vss nmos_lvt l=20n nfin=1
* segment b0: 1 unit(s)
Nsw_b0_n out_n os0 seg_b0 vss nmos_lvt l=20n nfin=1
Nsw_b0_p out_p os0_b seg_b0 vss nmos_lvt l=20n nfin=1
Ncs_b0_a0 seg_b0 vbn m1_b0 vss nmos_lvt l=20n nfin=1
Ncs_b0_b0 m1_b0 vbn m2_b0 vss nmos_lvt l=20n nfin=1
Ncs_b0_c0 m2_b0 vbn vss vss nmos_lvt l=20n nfin=1
* ---- wire load on every internal net and output
Cw_os2_b os2_b vss {cwire*wscale}
Cw_os1_b os1_b vss {cwire*wscale}
Cw_os0_b os0_b vss {cwire*wscale}
Cw_t1_b t1_b vss {cwire*wscale}
Cw_t2_b t2_b vss {cwire*wscale}
Cw_t3_b t3_b vss {cwire*wscale}
Cw_t4_b t4_b vss {cwire*wscale}
Cw_t5_b t5_b vss {cwire*wscale}
Cw_t6_b t6_b vss {cwire*wscale}
Cw_t7_b t7_b vss {cwire*wscale}
Cw_t1 t1 vss {cwire*wscale}
Cw_t2 t2 vss {cwire*wscale}
Cw_t3 t3 vss {cwire*wscale}
Cw_t4 t4 vss {cwire*wscale}
Cw_t5 t5 vss {cwire*wscale}
Cw_t6 t6 vss {cwire*wscale}
Cw_t7 t7 vss {cwire*wscale}
Cw_t1_x1 t1_x1 vss {cwire*wscale}
Cw_t1_x2 t1_x2 vss {cwire*wscale}
Cw_t2_x1 t2_x1 vss {cwire*wscale}
Cw_t3_y t3_y vss {cwire*wscale}
Cw_t3_z t3_z vss {cwire*wscale}
Cw_t5_y t5_y vss {cwire*wscale}
Cw_t5_z t5_z vss {cwire*wscale}
Cw_t6_y t6_y vss {cwire*wscale}
Cw_t7_y1 t7_y1 vss {cwire*wscale}
Cw_t7_y2 t7_y2 vss {cwire*wscale}
Cw_seg_t1 seg_t1 vss {cwire*wscale}
Cw_m1_t1 m1_t1 vss {cwire*wscale}
Cw_m2_t1 m2_t1 vss {cwire*wscale}
Cw_seg_t2 seg_t2 vss {cwire*wscale}
Cw_m1_t2 m1_t2 vss {cwire*wscale}
Cw_m2_t2 m2_t2 vss {cwire*wscale}
Cw_seg_t3 seg_t3 vss {cwire*wscale}
Cw_m1_t3 m1_t3 vss {cwire*wscale}
Cw_m2_t3 m2_t3 vss {cwire*wscale}
Cw_seg_t4 seg_t4 vss {cwire*wscale}
Cw_m1_t4 m1_t4 vss {cwire*wscale}
Cw_m2_t4 m2_t4 vss {cwire*wscale}
Cw_seg_t5 seg_t5 vss {cwire*wscale}
Cw_m1_t5 m1_t5 vss {cwire*wscale}
Cw_m2_t5 m2_t5 vss {cwire*wscale}
Cw_seg_t6 seg_t6 vss {cwire*wscale}
Cw_m1_t6 m1_t6 vss {cwire*wscale}
Cw_m2_t6 m2_t6 vss {cwire*wscale}
Cw_seg_t7 seg_t7 vss {cwire*wscale}
Cw_m1_t7 m1_t7 vss {cwire*wscale}
Cw_m2_t7 m2_t7 vss {cwire*wscale}
Cw_seg_b2 seg_b2 vss {cwire*wscale}
Cw_m1_b2 m1_b2 vss {cwire*wscale}
Cw_m2_b2 m2_b2 vss {cwire*wscale}
Cw_seg_b1 seg_b1 vss {cwire*wscale}
Cw_m1_b1 m1_b1 vss {cwire*wscale}
Cw_m2_b1 m2_b1 vss {cwire*wscale}
Cw_seg_b0 seg_b0 vss {cwire*wscale}
Cw_m1_b0 m1_b0 vss {cwire*wscale}
Cw_m2_b0 m2_b0 vss {cwire*wscale}
Cw_out_p out_p vss {cwire*wscale}
Cw_out_n out_n vss {cwire*wscale}
.ends offdac

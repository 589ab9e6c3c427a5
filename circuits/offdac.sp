* offdac: 6-bit segmented offset DAC of switched resistor units into the
* first la_stage's loads. Offset binary: code 32 is near zero (+1 LSB),
* code 0 the most negative offset, code 63 the most positive.
*
*   os5..os3 -> thermometer t1..t7 (CMOS decoder) -> 7 segments of 8 units
*   os2, os1, os0 -> binary segments of 4, 2, 1 units
*   each segment (weight w):
*       out_p --Nsw_x_p (pmos, gate x)--+--Nsw_x_n (pmos, gate x_b)-- out_n
*                                      u_x
*                                Ru_x = ru / w
*                                      vss
*   a set bit (segment on) connects its resistor to out_n, so
*   v(out_p) - v(out_n) rises with the code. Every unit always draws
*   Iu = v(out) / (ru * rscale) from one side; the code moves (2*code - 63)
*   units of imbalance, the first stage's pair cancels it.
*
* ports: os5:I os4:I os3:I os2:I os1:I os0:I out_p:O out_n:O vbn:I vdd:B vss:B
*   (vbn unused: the units are resistors)
* parameters: ru (ohm), the unit resistor.
* operating point (measured, frontend bench op at code 32, mismatch-free):
*   v(out) 0.50 V tt / 0.46 V slow / 0.55 V fast; a unit carries
*   Iu = v(out) / (ru * rscale + Ron) ~ 1.7 uA tt (1.3 slow, 2.3 fast);
*   63 units (~105 uA tt) always flow, split between out_p and out_n by the
*   code. Input-referred step 2 * Iu / Gm1 ~ 2.7 mV at tt with la's first
*   stage (Gm1 ~ 1.25 mS, see la), half-span ~83 mV.
* sizes: ru = 290 k (la sets it) gives the step above; a segment of weight
*   w is one resistor ru/w, so the weights are exact (the kit's resistors
*   carry no mismatch). The switch of a segment has w fins (8/4/2/1): its
*   Ron (nfin=1 at |Vgs| 0.5 V: ~11 k tt, 18 k slow, 7 k fast) over ru/w
*   is the same ~4 % (tt) for every segment, so the binary segments keep
*   their weight against the thermometer ones at every corner (one switch
*   size for all would leave Ron/R 8x apart between segments). A
*   switch's threshold offset (12 mV, ~5 % of its Ron) moves its segment by
*   ~0.2 %: the DAC's steps vary only with la's Gm1 over the code.
*   pmos switches: their source sits at v(out) ~0.5 V, so a gate at 0
*   gives |Vgs| ~0.5 V (an nmos with gate at vdd would have 0.2 V).
*   The decoder is minimum static CMOS (nfin=1); it never switches in
*   operation.
* corners: Iu follows v(out) / rscale, la's 1/Gm1 follows rdeg * rscale +
*   1/gm, so the span moves with v(out) and 1/gm only (see la's header).
* mismatch: no parameters; benches set BSIM-CMG's instance parameter
*   delvtrand per device with ngspice `alter` (device names below, e.g.
*   n.<path>.nsw_t3_n), see the offset calibration bench.
.subckt offdac os5 os4 os3 os2 os1 os0 out_p out_n vbn vdd vss ru=290k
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
* ---- segments: a pmos pair steering one resistor to vss
* segment t1: 8 unit(s), switches nfin=8
Nsw_t1_n out_n t1_b u_t1 vdd pmos_lvt l=20n nfin=8
Nsw_t1_p out_p t1 u_t1 vdd pmos_lvt l=20n nfin=8
Ru_t1 u_t1 vss {ru/8*rscale}
* segment t2: 8 unit(s), switches nfin=8
Nsw_t2_n out_n t2_b u_t2 vdd pmos_lvt l=20n nfin=8
Nsw_t2_p out_p t2 u_t2 vdd pmos_lvt l=20n nfin=8
Ru_t2 u_t2 vss {ru/8*rscale}
* segment t3: 8 unit(s), switches nfin=8
Nsw_t3_n out_n t3_b u_t3 vdd pmos_lvt l=20n nfin=8
Nsw_t3_p out_p t3 u_t3 vdd pmos_lvt l=20n nfin=8
Ru_t3 u_t3 vss {ru/8*rscale}
* segment t4: 8 unit(s), switches nfin=8
Nsw_t4_n out_n t4_b u_t4 vdd pmos_lvt l=20n nfin=8
Nsw_t4_p out_p t4 u_t4 vdd pmos_lvt l=20n nfin=8
Ru_t4 u_t4 vss {ru/8*rscale}
* segment t5: 8 unit(s), switches nfin=8
Nsw_t5_n out_n t5_b u_t5 vdd pmos_lvt l=20n nfin=8
Nsw_t5_p out_p t5 u_t5 vdd pmos_lvt l=20n nfin=8
Ru_t5 u_t5 vss {ru/8*rscale}
* segment t6: 8 unit(s), switches nfin=8
Nsw_t6_n out_n t6_b u_t6 vdd pmos_lvt l=20n nfin=8
Nsw_t6_p out_p t6 u_t6 vdd pmos_lvt l=20n nfin=8
Ru_t6 u_t6 vss {ru/8*rscale}
* segment t7: 8 unit(s), switches nfin=8
Nsw_t7_n out_n t7_b u_t7 vdd pmos_lvt l=20n nfin=8
Nsw_t7_p out_p t7 u_t7 vdd pmos_lvt l=20n nfin=8
Ru_t7 u_t7 vss {ru/8*rscale}
* segment b2: 4 unit(s), switches nfin=4
Nsw_b2_n out_n os2_b u_b2 vdd pmos_lvt l=20n nfin=4
Nsw_b2_p out_p os2 u_b2 vdd pmos_lvt l=20n nfin=4
Ru_b2 u_b2 vss {ru/4*rscale}
* segment b1: 2 unit(s), switches nfin=2
Nsw_b1_n out_n os1_b u_b1 vdd pmos_lvt l=20n nfin=2
Nsw_b1_p out_p os1 u_b1 vdd pmos_lvt l=20n nfin=2
Ru_b1 u_b1 vss {ru/2*rscale}
* segment b0: 1 unit(s), switches nfin=1
Nsw_b0_n out_n os0_b u_b0 vdd pmos_lvt l=20n nfin=1
Nsw_b0_p out_p os0 u_b0 vdd pmos_lvt l=20n nfin=1
Ru_b0 u_b0 vss {ru/1*rscale}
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
Cw_u_t1 u_t1 vss {cwire*wscale}
Cw_u_t2 u_t2 vss {cwire*wscale}
Cw_u_t3 u_t3 vss {cwire*wscale}
Cw_u_t4 u_t4 vss {cwire*wscale}
Cw_u_t5 u_t5 vss {cwire*wscale}
Cw_u_t6 u_t6 vss {cwire*wscale}
Cw_u_t7 u_t7 vss {cwire*wscale}
Cw_u_b2 u_b2 vss {cwire*wscale}
Cw_u_b1 u_b1 vss {cwire*wscale}
Cw_u_b0 u_b0 vss {cwire*wscale}
Cw_out_p out_p vss {cwire*wscale}
Cw_out_n out_n vss {cwire*wscale}
.ends offdac

* la_stage: one limiting CML stage with an input short for offset
* calibration.
*
*        vdd       vdd
*       Rl_p      Rl_n
*         +- out_p  +- out_n
*  in_n -Nin_n   Nin_p- in_p          (non-inverting)
*         +---tail--+
*           Ntail (vbn)
*  in_p --[Ncal_n | Ncal_p]-- in_n    transmission gate, on while cal = 1
*
* ports: in_p:I in_n:I out_p:O out_n:O cal:I vbn:I vdd:B vss:B
* parameters: rload (ohm), nin (input fins), ntail (tail fins). la uses one
*   set for its first stage (whose loads also carry the offdac current) and
*   the defaults for its second.
* operating point (~ until measured, see docs/notes/frontend-la.md): default
*   tail ~185 uA (ntail=20), swing ~ 185 uA * 1.9 k = 0.35 V single-ended,
*   CM ~ vdd - swing/2; input CM ~0.52 V from the CTLE or the first stage.
* sizes: nin=40 puts the pair at ~2.5 uA/fin at balance (gm/Id ~ 18), so
*   gm*Rl ~ 3 per stage with a 2 fF-scale input; the load pole with the
*   next stage's gates stays above 10 GHz. The transmission gate conducts
*   mostly through its pmos at a 0.5 V common mode (Ncal_p nfin=4, a few
*   kohm against the driver's 2 * 1.2 kohm), its nmos adds the rest.
* corners: swing follows tail current (vbn) times rscale; the tail sits at
*   ~0.2 V Vds and loses ~10 % of its current at slow.
.subckt la_stage in_p in_n out_p out_n cal vbn vdd vss rload=1900 nin=40 ntail=20
Rl_p vdd out_p {rload*rscale}
Rl_n vdd out_n {rload*rscale}
Nin_p out_n in_p tail vss nmos_lvt l=20n nfin={nin}
Nin_n out_p in_n tail vss nmos_lvt l=20n nfin={nin}
Ntail tail vbn vss vss nmos_lvt l=20n nfin={ntail}
Ncal_n in_p cal in_n vss nmos_lvt l=20n nfin=2
Ncal_p in_p cal_b in_n vdd pmos_lvt l=20n nfin=4
Ncalinv_n cal_b cal vss vss nmos_lvt l=20n nfin=1
Ncalinv_p cal_b cal vdd vdd pmos_lvt l=20n nfin=1
Cw_out_p out_p vss {cwire*wscale}
Cw_out_n out_n vss {cwire*wscale}
Cw_tail tail vss {cwire*wscale}
Cw_cal_b cal_b vss {cwire*wscale}
.ends la_stage

* ctle: one source-degenerated CML stage (continuous-time linear equaliser).
*
*        vdd         vdd
*         |           |
*       Rl_p        Rl_n
*         +-- out_p   +-- out_n
*         |           |
*  in_n -Nin_n     Nin_p- in_p       (Nin_p drains into out_n: non-inverting)
*         |           |
*       src_n --Rs-- src_p
*         |   --Cs--  |
*     Ntail_n      Ntail_p   (gate vbn)
*         |           |
*        vss         vss
*
* ports: in_p:I in_n:I out_p:O out_n:O vbn:I vdd:B vss:B
* operating point (~ until measured, see docs/notes/frontend-ctle.md):
*   two tails of ~150 uA; input common mode config [tx] vcm_v = 0.55 V;
*   out CM ~ vdd - 150 uA * 1.2 k ~ 0.52 V, the input CM of la.
* sizes: DC gain = gm*Rl / (1 + gm*Rs/2) ~ 0 dB with gm ~ 2 mS (nfin=30 in
*   moderate inversion, gm/Id ~ 14); the zero 1/(2 pi Rs Cs) sits below
*   4 GHz and the pole (1 + gm Rs/2) times above it, giving the peak that
*   undoes the channel's ~8 dB at 4 GHz; Rl sets the output CM and the
*   output pole with the la input.
* corners: Rs/Rl ratio fixes the DC gain across rscale; Rs*Cs moves the zero
*   with rscale*cscale (+44 % / -36 %); tails follow vbn.
.subckt ctle in_p in_n out_p out_n vbn vdd vss rload=1200 rs=2200 cs=80f cl=10f nin=60 ntail=15
Rl_p vdd out_p {rload*rscale}
Rl_n vdd out_n {rload*rscale}
Nin_p out_n in_p src_p vss nmos_lvt l=20n nfin={nin}
Nin_n out_p in_n src_n vss nmos_lvt l=20n nfin={nin}
Ntail_p src_p vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_n src_n vbn vss vss nmos_lvt l=20n nfin={ntail}
Rs src_p src_n {rs*rscale}
Cs src_p src_n {cs*cscale}
Cl_p out_p vss {cl*cscale}
Cl_n out_n vss {cl*cscale}
Cw_out_p out_p vss {cwire*wscale}
Cw_out_n out_n vss {cwire*wscale}
Cw_src_p src_p vss {cwire*wscale}
Cw_src_n src_n vss {cwire*wscale}
.ends ctle

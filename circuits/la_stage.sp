* la_stage: one limiting CML stage, pair and tails split into 16 parallel
* instances a side, optional source degeneration, with an input short for
* offset calibration.
*
*        vdd            vdd
*       Rl_p           Rl_n
*         +-- out_p      +-- out_n
*  in_n -[Nin_n_00..15] [Nin_p_00..15]- in_p        (non-inverting)
*         |                 |
*       src_n ---Rdeg--- src_p          Rdeg = 2 * rdeg (rdeg a leg)
*         |                 |
*  [Ntail_n_00..15]   [Ntail_p_00..15]  (gate vbn)
*        vss               vss
*  in_p --[Ncal_n | Ncal_p]-- in_n    transmission gate, on while cal = 1
*
* ports: in_p:I in_n:I out_p:O out_n:O cal:I vbn:I vdd:B vss:B
* parameters: rload (ohm, each load), nin (fins of each of the 16 pair
*   instances a side), ntail (fins of each of the 16 tail instances a side),
*   rdeg (ohm, degeneration a leg; the resistor between the two sources is
*   2 * rdeg). la sets them per instance: its first stage degenerated, its
*   second with rdeg = 1 (the two tails joined: one tail of 32 instances).
* operating point (measured, frontend bench op, mismatch-free):
*   defaults (la's second stage): tail 289 uA tt / 262 uA slow (32 fins at
*   vbn, ~9 uA/fin), gm 2.64 mS a side (16 instances summed), swing
*   300 uA * 1.2 k = 0.36 V single-ended, output CM 0.52 V (the input CM of
*   the latches it drives), sources at 0.20 V tt / 0.16 V slow. la's first
*   stage: see la's header.
* sizes: the kit draws one threshold offset per instance (12 mV) whatever
*   its fins, so each pair device is 16 instances (sigma 12/sqrt(16) = 3 mV
*   a side, 4.2 mV for the pair instead of 17 mV with one instance a side);
*   nin=3 keeps 48 fins a side (~3 uA/fin at 150 uA, gm/Id ~ 18). The tails
*   are split the same way, two tails of 16 instances: with degeneration a
*   difference dI of the two tails enters the input as rdeg * dI (~2 mV
*   rms at rdeg = 420 ohm, estimate); without it (rdeg = 1) they act as one
*   tail and only move the common mode. ntail=1: 16 fins a side at
*   ~9 uA/fin, the smallest tail that 16 instances allow (so la's second
*   stage carries ~290 uA, not the 185 uA of its earlier single tail).
*   rload 1.2 k: 0.36 V swing at 300 uA with gm*Rl ~ 3.2. The transmission
*   gate conducts mostly through its pmos at a 0.5 V common mode (Ncal_p
*   nfin=4, a few kohm against the driver's 2 * 1.2 kohm), its nmos adds
*   the rest.
* corners: swing follows tail current (vbn) times rscale; the tails sit at
*   ~0.20 V Vds (tt), 0.16 V at slow, where they lose ~10 % of current;
*   Rdeg follows rscale, so a degenerated stage's gain gm*Rl/(1+gm*rdeg)
*   moves less than gm*Rl.
.subckt la_stage in_p in_n out_p out_n cal vbn vdd vss rload=1200 nin=3 ntail=1 rdeg=1
Rl_p vdd out_p {rload*rscale}
Rl_n vdd out_n {rload*rscale}
Nin_p_00 out_n in_p src_p vss nmos_lvt l=20n nfin={nin}
Nin_p_01 out_n in_p src_p vss nmos_lvt l=20n nfin={nin}
Nin_p_02 out_n in_p src_p vss nmos_lvt l=20n nfin={nin}
Nin_p_03 out_n in_p src_p vss nmos_lvt l=20n nfin={nin}
Nin_p_04 out_n in_p src_p vss nmos_lvt l=20n nfin={nin}
Nin_p_05 out_n in_p src_p vss nmos_lvt l=20n nfin={nin}
Nin_p_06 out_n in_p src_p vss nmos_lvt l=20n nfin={nin}
Nin_p_07 out_n in_p src_p vss nmos_lvt l=20n nfin={nin}
Nin_p_08 out_n in_p src_p vss nmos_lvt l=20n nfin={nin}
Nin_p_09 out_n in_p src_p vss nmos_lvt l=20n nfin={nin}
Nin_p_10 out_n in_p src_p vss nmos_lvt l=20n nfin={nin}
Nin_p_11 out_n in_p src_p vss nmos_lvt l=20n nfin={nin}
Nin_p_12 out_n in_p src_p vss nmos_lvt l=20n nfin={nin}
Nin_p_13 out_n in_p src_p vss nmos_lvt l=20n nfin={nin}
Nin_p_14 out_n in_p src_p vss nmos_lvt l=20n nfin={nin}
Nin_p_15 out_n in_p src_p vss nmos_lvt l=20n nfin={nin}
Nin_n_00 out_p in_n src_n vss nmos_lvt l=20n nfin={nin}
Nin_n_01 out_p in_n src_n vss nmos_lvt l=20n nfin={nin}
Nin_n_02 out_p in_n src_n vss nmos_lvt l=20n nfin={nin}
Nin_n_03 out_p in_n src_n vss nmos_lvt l=20n nfin={nin}
Nin_n_04 out_p in_n src_n vss nmos_lvt l=20n nfin={nin}
Nin_n_05 out_p in_n src_n vss nmos_lvt l=20n nfin={nin}
Nin_n_06 out_p in_n src_n vss nmos_lvt l=20n nfin={nin}
Nin_n_07 out_p in_n src_n vss nmos_lvt l=20n nfin={nin}
Nin_n_08 out_p in_n src_n vss nmos_lvt l=20n nfin={nin}
Nin_n_09 out_p in_n src_n vss nmos_lvt l=20n nfin={nin}
Nin_n_10 out_p in_n src_n vss nmos_lvt l=20n nfin={nin}
Nin_n_11 out_p in_n src_n vss nmos_lvt l=20n nfin={nin}
Nin_n_12 out_p in_n src_n vss nmos_lvt l=20n nfin={nin}
Nin_n_13 out_p in_n src_n vss nmos_lvt l=20n nfin={nin}
Nin_n_14 out_p in_n src_n vss nmos_lvt l=20n nfin={nin}
Nin_n_15 out_p in_n src_n vss nmos_lvt l=20n nfin={nin}
Ntail_p_00 src_p vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_p_01 src_p vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_p_02 src_p vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_p_03 src_p vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_p_04 src_p vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_p_05 src_p vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_p_06 src_p vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_p_07 src_p vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_p_08 src_p vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_p_09 src_p vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_p_10 src_p vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_p_11 src_p vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_p_12 src_p vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_p_13 src_p vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_p_14 src_p vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_p_15 src_p vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_n_00 src_n vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_n_01 src_n vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_n_02 src_n vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_n_03 src_n vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_n_04 src_n vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_n_05 src_n vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_n_06 src_n vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_n_07 src_n vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_n_08 src_n vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_n_09 src_n vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_n_10 src_n vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_n_11 src_n vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_n_12 src_n vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_n_13 src_n vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_n_14 src_n vbn vss vss nmos_lvt l=20n nfin={ntail}
Ntail_n_15 src_n vbn vss vss nmos_lvt l=20n nfin={ntail}
Rdeg src_p src_n {2*rdeg*rscale}
Ncal_n in_p cal in_n vss nmos_lvt l=20n nfin=2
Ncal_p in_p cal_b in_n vdd pmos_lvt l=20n nfin=4
Ncalinv_n cal_b cal vss vss nmos_lvt l=20n nfin=1
Ncalinv_p cal_b cal vdd vdd pmos_lvt l=20n nfin=1
Cw_out_p out_p vss {cwire*wscale}
Cw_out_n out_n vss {cwire*wscale}
Cw_src_p src_p vss {cwire*wscale}
Cw_src_n src_n vss {cwire*wscale}
Cw_cal_b cal_b vss {cwire*wscale}
.ends la_stage

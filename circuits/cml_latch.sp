* cml_latch: CML D latch, transparent while ck_p is high.
*
*   vdd ---+-----------+---
*          Rl_n        Rl_p
*   q_n ---+--+     +--+--- q_p          track pair Ntrk_p/Ntrk_n (gates d_p/d_n)
*          |  |     |  |                 hold pair  Nhld_p/Nhld_n (cross-coupled)
*     Ntrk_p Ntrk_n Nhld_n Nhld_p
*        \   /        \   /
*        trk            hld
*      Nck_p (ck_p)  Nck_n (ck_n)
*            \        /
*              tail
*             Ntail (vbn)
*               vss
*
* ports: d_p:I d_n:I ck_p:I ck_n:I q_p:O q_n:O vbn:I vdd:B vss:B
*
* operating point (schematic, tt 25 C, vdd 0.7 V, vbn 0.396 V from bias; run:
*   python benches/cml.py --corner tt --check current,latch):
*   101 uA from vdd (Ntail nfin=12 at Vds ~0.14 V), q swing 0.355 V
*   single-ended (0.704 / 0.349 V), common mode 0.53 V; tail node ~0.14 V,
*   trk/hld ~0.24 V (on side) / ~0.5 V (off side). ck-to-q ~3 ps and d-to-q
*   ~4 ps (ck and d crossings at the pins to q crossing, one latch load).
* sizes:
*   Ntail nfin=12: ~8.5 uA a fin at its ~0.14 V Vds (the bias diode gives
*     10 uA a fin at Vds = Vgs); three-level stack (tail, clock, data) in 0.7 V.
*   Rl 3.4k: 0.35 V swing at ~100 uA (the whole tail current through one side).
*   Nck nfin=8: steers the tail with 0.3-0.35 V of clock swing (CM ~0.53 V).
*   Ntrk nfin=10: ~10 uA a fin keeps its Vgs low, so its sources and the
*     tail node sit high enough that the off clock device is below threshold
*     (narrower pairs leaked data into the held value:
*     docs/notes/cml-latch-hold-leak.md).
*   Nhld nfin=12: hold loop gain well above 1 at slow/100 C. With nfin=8 the
*     divider's first latch lost its state in each hold phase at slow when
*     clocked by the ring's near-sinusoidal I (docs/notes/div-hold-slow.md).
* corners: the tail current follows vbn (a mirror of iref), so swing moves
*   with rscale (+-20 %) and little with process; slow/100 C has the least
*   headroom for the three-level stack (vdd 0.665 V).
.subckt cml_latch d_p d_n ck_p ck_n q_p q_n vbn vdd vss
.param rl=3.4k
Rl_p vdd q_p {rl*rscale}
Rl_n vdd q_n {rl*rscale}
Ntrk_p q_n d_p trk vss nmos_lvt l=20n nfin=10
Ntrk_n q_p d_n trk vss nmos_lvt l=20n nfin=10
Nhld_p q_n q_p hld vss nmos_lvt l=20n nfin=12
Nhld_n q_p q_n hld vss nmos_lvt l=20n nfin=12
Nck_p trk ck_p tail vss nmos_lvt l=20n nfin=8
Nck_n hld ck_n tail vss nmos_lvt l=20n nfin=8
Ntail tail vbn vss vss nmos_lvt l=20n nfin=12
Cw_q_p q_p vss {cwire*wscale}
Cw_q_n q_n vss {cwire*wscale}
Cw_trk trk vss {cwire*wscale}
Cw_hld hld vss {cwire*wscale}
Cw_tail tail vss {cwire*wscale}
.ends cml_latch

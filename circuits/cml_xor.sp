* cml_xor: symmetric CML XOR, y = a xor b (y_p high when a and b differ).
*
* Two Gilbert halves share the loads, each with half the tail current: half
* A has a on its lower pair and b on its upper quad, half B the reverse, so
* the delay from a and from b to y is the same (a plain Gilbert cell is
* faster from its upper inputs, which would offset the phase detector).
*
*   vdd --+--------------+--        upper quad of half A (gates b):
*         Rl_n          Rl_p          xa1: b_p->y_p  b_n->y_n
*   y_n --+              +-- y_p      xa2: b_p->y_n  b_n->y_p
*         | quad A | quad B |       lower pair of half A: a_p->xa1 a_n->xa2
*        xa1  xa2   xb1  xb2        half B the same with a and b swapped
*        NloA_p NloA_n  NloB_p NloB_n
*            tailA         tailB
*          NtailA(vbn)   NtailB(vbn)
*
* ports: a_p:I a_n:I b_p:I b_n:I y_p:O y_n:O vbn:I vdd:B vss:B
*
* operating point (schematic, tt 25 C, vbn 0.396 V; run:
*   python benches/cml.py --corner tt --check current,xor): 102 uA from vdd
*   (two tails nfin=6), y swing 0.34 V single-ended, common mode 0.53 V;
*   62.4 ps input pulses come out 62.5 ps (a leading) / 62.2 ps (b leading).
*   Three levels (tail, lower pair, upper quad) as in cml_latch, whose
*   operating points it copies: tail node ~0.15 V, lower drains ~0.25 V.
* sizes:
*   NtailA/B nfin=6: half of cml_latch's tail, the two halves together give
*     its ~100 uA, so the same load.
*   Rl 3.4k: 0.35 V swing at ~100 uA, as cml_latch.
*   lower pairs nfin=4, upper quads nfin=5: the current density of the
*     latch's clock and track pairs (~12 and ~10 uA a fin), which keeps the
*     off side of the lower pair under threshold at a 0.3 V input swing.
* corners: as cml_latch (swing with rscale; least headroom at slow, 0.665 V):
*   swing 0.32 V at slow, 0.305 V at fast (rscale 0.8), 84 / 112 uA.
.subckt cml_xor a_p a_n b_p b_n y_p y_n vbn vdd vss
.param rl=3.4k
Rl_p vdd y_p {rl*rscale}
Rl_n vdd y_n {rl*rscale}
* half A: a lower, b upper
NupA1_p y_p b_p xa1 vss nmos_lvt l=20n nfin=5
NupA1_n y_n b_n xa1 vss nmos_lvt l=20n nfin=5
NupA2_p y_n b_p xa2 vss nmos_lvt l=20n nfin=5
NupA2_n y_p b_n xa2 vss nmos_lvt l=20n nfin=5
NloA_p xa1 a_p tailA vss nmos_lvt l=20n nfin=4
NloA_n xa2 a_n tailA vss nmos_lvt l=20n nfin=4
NtailA tailA vbn vss vss nmos_lvt l=20n nfin=6
* half B: b lower, a upper
NupB1_p y_p a_p xb1 vss nmos_lvt l=20n nfin=5
NupB1_n y_n a_n xb1 vss nmos_lvt l=20n nfin=5
NupB2_p y_n a_p xb2 vss nmos_lvt l=20n nfin=5
NupB2_n y_p a_n xb2 vss nmos_lvt l=20n nfin=5
NloB_p xb1 b_p tailB vss nmos_lvt l=20n nfin=4
NloB_n xb2 b_n tailB vss nmos_lvt l=20n nfin=4
NtailB tailB vbn vss vss nmos_lvt l=20n nfin=6
Cw_y_p y_p vss {cwire*wscale}
Cw_y_n y_n vss {cwire*wscale}
Cw_xa1 xa1 vss {cwire*wscale}
Cw_xa2 xa2 vss {cwire*wscale}
Cw_xb1 xb1 vss {cwire*wscale}
Cw_xb2 xb2 vss {cwire*wscale}
Cw_tailA tailA vss {cwire*wscale}
Cw_tailB tailB vss {cwire*wscale}
.ends cml_xor

* fd_logic: the decision of the referenceless quadricorrelator, after the
* truth table of "An integrated CMOS optical receiver with clock and data
* recovery circuit", section 4.2.2.1 (Table 4.1, Appendix B), with A = I now,
* C = I before, B = Q now, D = Q before:
*   A C | B D   -> output           UP = A' C (B D)'  (I fell, Q not high)
*   0 0 | x x   -> none             DN = A C' (B D)'  (I rose, Q not high)
*   0 1 | not 11 -> UP   ; 11 -> none
*   1 0 | not 11 -> DN   ; 11 -> none
*   1 1 | x x   -> none
* "Before" is the same signal through a CMOS delay chain (the synchronous
* transition detector): each change of the sampled I gives one pulse,
* ~tau = 4 delay stages wide, on up or dn, or none when Q is high.
*
*   i_p/i_n -[diff pair + PMOS mirror]- i_o -[inv]- ib -[inv]- it -[4 inv + Cdly]- id
*   q_p/q_n -[diff pair + PMOS mirror]- q_o -[inv]- qb -[inv]- qt -[4 inv + Cdly]- qd
*   nq = NAND(qt, qd);  up_n = NAND3(ib, id, nq);  dn_n = NAND3(it, idb, nq)
*   up_p = not up_n, dn_p = not dn_n (complementary CMOS pairs)
*
* ports: i_p:I i_n:I q_p:I q_n:I up_p:O up_n:O dn_p:O dn_n:O vdd:B vss:B
*   inputs: CML (high ~vdd, 0.3-0.45 V swing), I and Q of the ring after
*   sampling at data edges (fd.sp); outputs CMOS 0/vdd for the FLL's cp.
* sign convention (I = cos(theta), Q lags I by 90 degrees, Q = sin(theta),
*   theta the ring phase at the sampling edges): sampled at edges spaced by
*   whole ring periods (e.g. the rising edges of a 1010 word, every 2 UI),
*   theta_k advances by 2 pi (f_ring/(f_bit/2) - 1) per ring period, so a
*   ring slower than half the bit rate makes the sampled (I, Q) turn
*   clockwise (Q leads I, as in the cited section: "VCO too slow"). I then
*   falls where Q is low (theta = -90 degrees): UP; a fast ring turns it
*   counter-clockwise and I rises where Q is low: DN. At an odd number of UI
*   between edges the half-rate ring adds pi to theta: PRBS edges scramble
*   the rotation (see docs/notes/loop-fd-half-rate.md).
* operating point (schematic, tt, benches/loop.py --corner tt): front end
*   ~30 uA each (self-biased tail, no vbn port); pulse width figure
*   fd_pulse_ps.
* sizes: front-end pair nfin=2 with a triode nmos_rvt tail (gate vdd): it
*   needs no bias line and resolves 0.3 V CML to a 0.2..0.7 V swing for the
*   first inverter; Cdly 1 fF a stage sets tau ~80-100 ps, long enough to
*   pass through the FLL pump's switches, short against the 250 ps between
*   sampling edges; NAND3 nfin=3 NMOS stacks, output inverters nfin=2.
* corners: tau follows the inverter speed (slow longest); the front end's
*   current follows the input common mode (~0.52 V).
.subckt fd_logic i_p i_n q_p q_n up_p up_n dn_p dn_n vdd vss cdly=1f
* I: CML to CMOS, then ib = not i, it = i, delay chain to id
Nife_p i_dd i_p i_tl vss nmos_lvt l=20n nfin=2
Nife_n i_o i_n i_tl vss nmos_lvt l=20n nfin=2
Nife_t i_tl vdd vss vss nmos_rvt l=20n nfin=1
Nild_d i_dd i_dd vdd vdd pmos_lvt l=20n nfin=2
Nild_o i_o i_dd vdd vdd pmos_lvt l=20n nfin=2
Niinv1_p ib i_o vdd vdd pmos_lvt l=20n nfin=1
Niinv1_n ib i_o vss vss nmos_lvt l=20n nfin=1
Niinv2_p it ib vdd vdd pmos_lvt l=20n nfin=1
Niinv2_n it ib vss vss nmos_lvt l=20n nfin=1
Nidly1_p idl1 it vdd vdd pmos_lvt l=20n nfin=1
Nidly1_n idl1 it vss vss nmos_lvt l=20n nfin=1
Cdly_i1 idl1 vss {cdly*cscale}
Nidly2_p idl2 idl1 vdd vdd pmos_lvt l=20n nfin=1
Nidly2_n idl2 idl1 vss vss nmos_lvt l=20n nfin=1
Cdly_i2 idl2 vss {cdly*cscale}
Nidly3_p idl3 idl2 vdd vdd pmos_lvt l=20n nfin=1
Nidly3_n idl3 idl2 vss vss nmos_lvt l=20n nfin=1
Cdly_i3 idl3 vss {cdly*cscale}
Nidly4_p id idl3 vdd vdd pmos_lvt l=20n nfin=1
Nidly4_n id idl3 vss vss nmos_lvt l=20n nfin=1
Cdly_i4 id vss {cdly*cscale}
* Q: CML to CMOS, then qb = not q, qt = q, delay chain to qd
Nqfe_p q_dd q_p q_tl vss nmos_lvt l=20n nfin=2
Nqfe_n q_o q_n q_tl vss nmos_lvt l=20n nfin=2
Nqfe_t q_tl vdd vss vss nmos_rvt l=20n nfin=1
Nqld_d q_dd q_dd vdd vdd pmos_lvt l=20n nfin=2
Nqld_o q_o q_dd vdd vdd pmos_lvt l=20n nfin=2
Nqinv1_p qb q_o vdd vdd pmos_lvt l=20n nfin=1
Nqinv1_n qb q_o vss vss nmos_lvt l=20n nfin=1
Nqinv2_p qt qb vdd vdd pmos_lvt l=20n nfin=1
Nqinv2_n qt qb vss vss nmos_lvt l=20n nfin=1
Nqdly1_p qdl1 qt vdd vdd pmos_lvt l=20n nfin=1
Nqdly1_n qdl1 qt vss vss nmos_lvt l=20n nfin=1
Cdly_q1 qdl1 vss {cdly*cscale}
Nqdly2_p qdl2 qdl1 vdd vdd pmos_lvt l=20n nfin=1
Nqdly2_n qdl2 qdl1 vss vss nmos_lvt l=20n nfin=1
Cdly_q2 qdl2 vss {cdly*cscale}
Nqdly3_p qdl3 qdl2 vdd vdd pmos_lvt l=20n nfin=1
Nqdly3_n qdl3 qdl2 vss vss nmos_lvt l=20n nfin=1
Cdly_q3 qdl3 vss {cdly*cscale}
Nqdly4_p qd qdl3 vdd vdd pmos_lvt l=20n nfin=1
Nqdly4_n qd qdl3 vss vss nmos_lvt l=20n nfin=1
Cdly_q4 qd vss {cdly*cscale}
* decision (Table 4.1): nq = not(Q and Qd); up = not(I) and Id and nq; dn = I and not(Id) and nq
Nidinv_p idb id vdd vdd pmos_lvt l=20n nfin=1
Nidinv_n idb id vss vss nmos_lvt l=20n nfin=1
Ngnq_pa nq qt vdd vdd pmos_lvt l=20n nfin=1
Ngnq_pb nq qd vdd vdd pmos_lvt l=20n nfin=1
Ngnq_na nq qt gnq_m vss nmos_lvt l=20n nfin=2
Ngnq_nb gnq_m qd vss vss nmos_lvt l=20n nfin=2
Ngup_pa up_n ib vdd vdd pmos_lvt l=20n nfin=1
Ngup_pb up_n id vdd vdd pmos_lvt l=20n nfin=1
Ngup_pc up_n nq vdd vdd pmos_lvt l=20n nfin=1
Ngup_na up_n ib gup_m1 vss nmos_lvt l=20n nfin=3
Ngup_nb gup_m1 id gup_m2 vss nmos_lvt l=20n nfin=3
Ngup_nc gup_m2 nq vss vss nmos_lvt l=20n nfin=3
Ngdn_pa dn_n it vdd vdd pmos_lvt l=20n nfin=1
Ngdn_pb dn_n idb vdd vdd pmos_lvt l=20n nfin=1
Ngdn_pc dn_n nq vdd vdd pmos_lvt l=20n nfin=1
Ngdn_na dn_n it gdn_m1 vss nmos_lvt l=20n nfin=3
Ngdn_nb gdn_m1 idb gdn_m2 vss nmos_lvt l=20n nfin=3
Ngdn_nc gdn_m2 nq vss vss nmos_lvt l=20n nfin=3
Noup_p up_p up_n vdd vdd pmos_lvt l=20n nfin=2
Noup_n up_p up_n vss vss nmos_lvt l=20n nfin=2
Nodn_p dn_p dn_n vdd vdd pmos_lvt l=20n nfin=2
Nodn_n dn_p dn_n vss vss nmos_lvt l=20n nfin=2
Cw_i_dd i_dd vss {cwire*wscale}
Cw_i_o i_o vss {cwire*wscale}
Cw_i_tl i_tl vss {cwire*wscale}
Cw_ib ib vss {cwire*wscale}
Cw_it it vss {cwire*wscale}
Cw_q_dd q_dd vss {cwire*wscale}
Cw_q_o q_o vss {cwire*wscale}
Cw_q_tl q_tl vss {cwire*wscale}
Cw_qb qb vss {cwire*wscale}
Cw_qt qt vss {cwire*wscale}
Cw_idl1 idl1 vss {cwire*wscale}
Cw_idl2 idl2 vss {cwire*wscale}
Cw_idl3 idl3 vss {cwire*wscale}
Cw_id id vss {cwire*wscale}
Cw_qdl1 qdl1 vss {cwire*wscale}
Cw_qdl2 qdl2 vss {cwire*wscale}
Cw_qdl3 qdl3 vss {cwire*wscale}
Cw_qd qd vss {cwire*wscale}
Cw_idb idb vss {cwire*wscale}
Cw_nq nq vss {cwire*wscale}
Cw_gnq_m gnq_m vss {cwire*wscale}
Cw_gup_m1 gup_m1 vss {cwire*wscale}
Cw_gup_m2 gup_m2 vss {cwire*wscale}
Cw_gdn_m1 gdn_m1 vss {cwire*wscale}
Cw_gdn_m2 gdn_m2 vss {cwire*wscale}
Cw_up_p up_p vss {cwire*wscale}
Cw_up_n up_n vss {cwire*wscale}
Cw_dn_p dn_p vss {cwire*wscale}
Cw_dn_n dn_n vss {cwire*wscale}
.ends fd_logic

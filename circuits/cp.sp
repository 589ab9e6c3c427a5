* cp: differential three-state charge pump with a pulse-balanced common-mode
* loop and an always-on common-mode keeper, for both loops of the CDR: the
* PLL pump (up = Hogge err, dn = ref, CML inputs) and the FLL pump
* (fd_logic's CMOS outputs). An idle pump sources nothing: every pulse
* current is steered either into the loop nodes or into the replica node vx,
* never left on an output.
*
*   up: Nsrc_up_c0..c3 (PMOS unit cells, gate vcmg, each on Rsrc_up_cK to vdd)
*         -> pup -+- Nsup_on  (slvt, gate up_n) --> out_p
*                 +- Nsup_dmp (slvt, gate up_p) --> vx
*       out_n -- Nsnk_upon  (sram, gate up_p) -+- sup - Ntail_up_c0/c1 (vbt, unit
*       vx    -- Nsnk_updmp (sram, gate up_n) -+        cells, each on Rtail_up_cK) - vss
*   dn: two P cells Nsrc_dn_c0/c1, one tail Ntail_dn on Rtail_dn (kdn times its
*       weight's resistor in the uneven pump)
*   dn: the same with out_p and out_n swapped (PMOS into out_n, NMOS from out_p)
*   vx: replica node, Rx_t / Rx_b at ~vdd/2; both polarities dump into it,
*       so it carries only their difference
*
*   CM sense: PMOS followers Nfol_p/n (gates out_p/out_n) averaged by Rav_p/n
*     into cms; Nfol_r follows vref = vdd/2 into fr (the same shift)
*   first stage (always on): Ncma_s (cms) / Ncma_r (fr), loads vdd-Rk_1-k_t-Rk_2-k
*     (taps at 2/3 of the drop) on both sides: ka, ka_t, kb, kb_t
*   main CMFB (en): Ncmf_a (ka, 2 fins) / Ncmf_b (kb, 5 fins) into the diode
*     Ncm (on Rcm) = vcmg, the gate of the pulsed PMOS sources: while the
*     pump pulses, the pulses' P and N charges balance with the CM near the
*     centre of the keeper's window (the pair's 2:5 ratio sets where)
*   keeper (always on, en or not; only in an uneven pump, nup != ndn: the
*     lane's PLL pump, so the loop has one): Nklo_* compares ka with kb_t:
*     CM low enough that I(kb) > 1.5 I(ka) -> klo falls -> Nkup_p/n push
*     both outputs up through ~100 nA caps; Nkhi_* compares kb with ka_t:
*     I(ka) > 1.5 I(kb) -> khi rises -> Nkdn_p/n pull both down; off inside
*     that window
*
* ports: up_p:I up_n:I dn_p:I dn_n:I en:I out_p:O out_n:O vbt:O vbn:I vdd:B vss:B
*   vbt: the tails' bias (the replica's, vss while en = 0), out to the
*   offset-current DAC, whose reference is a tail like these on it, so the
*   DAC's full scale tracks the pump's current (circuits/cpdac.sp).
*   out_p/out_n are the loop nodes vc_p/vc_n; vctrl = v(out_p) - v(out_n).
*   up_p/up_n, dn_p/dn_n: complementary pairs, CML (vdd / vdd - 0.35 V) or
*   CMOS (vdd / 0). en: CMOS, 1 = pump, 0 = hold.
* parameters: nup, ndn = tail fins (units of ~8 uA at tt) of the up and dn
*   currents. PLL pump nup=2 ndn=1 (err weighted twice ref); FLL pump
*   nup=4 ndn=4 (circuits/lane.sp). nup even: the up tail is two cells of
*   nup/2 fins; kp even: the P sources are four up cells of kp*nup/4 fins
*   and two dn cells of kp*ndn/2 fins (benches/pump.py cp_variant refuses
*   others). An uneven pump (nup != ndn) carries the
*   common-mode keeper's output stage, an even one does not (one keeper a
*   loop, see below). Inside, a .param (the lane sets only the weights;
*   benches/pump.py --cp-params rewrites them in its own decks, e.g.
*   'kp=4 ncm=2'; see sizes): kp = P-source fins per tail fin (2), ncm =
*   fins of the CMFB diode Ncm (1), nsp = P-switch fins per tail fin (16),
*   nsn = N-switch fins per tail fin (8), rsrc = a P cell's source resistor
*   for one fin (1k), rdeg = a tail fin's resistor (16k); and kdn, the dn
*   tail's resistor over its weight's: 1.2 in an uneven pump, 1 in an even.
* function: i = (i(out_p) - i(out_n))/2 into the floating filter is
*   Iup*d_up - Idn*d_dn (d = duty of up, dn); up sources Iup into out_p and
*   sinks it from out_n, so a pulse moves vctrl and not the CM (what P and N
*   differ by, the main CMFB trims). With no pulse the outputs see leakage
*   and the keeper only.
* en = 0 (hold): vbt falls to vss (the tails stop), vcmg rises to vdd (the
*   sources stop), the main CMFB's second stage is cut; the first stage and
*   the keeper stay on, so the CM stays inside the window and the filter's
*   charge holds vctrl. Power-up (both pumps en = 0, loop nodes at 0): the
*   PLL pump's keeper pushes both loop nodes up through equal capped
*   sources until the CM enters its window: the nodes rise together, and
*   what the caps differ by goes into the 5 pF between them (a few mV).
* one keeper a loop: each pump's window is centred on its own first stage's
*   offset (~20 mV rms); with a keeper in both pumps, two windows that
*   mismatch moved apart made the keepers push and pull against each other
*   at their caps (a seed at tt: -517..+285 nA over +-30 mV of CM), so the
*   even pump (the FLL's) has none (its devices at m = 1e-6).
* operating point (schematic, the tree of commit d22a7d4; python3 -m
*   benches.pump --corner tt|slow|fast, nominal circuit, then 20 mismatch
*   seeds; currents into the filter at vctrl = 0 unless a range is given):
*   corner           tt          slow        fast
*   PLL up / dn uA   15.89/-7.15 12.92/-5.85 18.03/-8.10  (dn 0.45 of up: kdn 1.2;
*                                                          up -6.0 / -8.6 / -3.7 %
*                                                          at vctrl +0.2 V)
*   FLL up / dn uA   +-31.81     +-25.85     +-36.09      (4:4)
*   PLL idle, hold   0.08, 0.05  0.76, 0.67  0.06, 0.06 nA largest over vctrl -0.2..+0.2 V
*   FLL idle, hold   0.02, 0.01  0.17, 0.05  0.02, 0.02 nA
*   lock residual    -0.0167     -0.0165     -0.0181 UI  (pulse trains: err 0.5 UI + e,
*                                                          ref 1 UI every 2 UI)
*   detector gain    7.81        6.32        8.89 uA/UI
*   seeds: PLL idle  0.48        2.55        0.57 nA (worst; hold 0.31, -1.83, 0.56 nA)
*   seeds: FLL idle  0.08        1.66        0.08 nA
*   seeds: PLL up    13.7..18.9  12.1..14.3  14.5..23.9 uA (the replica's, bias cell's offsets)
*   seeds: lock      -0.035      -0.031      -0.042 UI  (pulse trains, one copy of the pump
*                    ..+0.042    ..+0.041    ..+0.041   a seed, less the nominal copy's, the
*                    0.022       0.020       0.025 UI rms; pump's and bias cell's draws, seeds
*                    0..19 as the model bench's timing budget takes them (benches.pump
*                    lock_points from a scratch script, not kept); seed 1 or 13 .. seed 15.
*                    kp = 5 gave -0.118..+0.204, 0.068 rms at tt, docs/notes/cp-source-density.md)
*   the common mode the CMFB holds while pulsing: 0.3475 / 0.3354 / 0.3616 V
*   (-2.5 / +2.9 / -5.9 mV about vdd/2; nominal).
*   the lane's loop nodes held (python3 -m benches.hold --corner C --seeds 3:
*   both pumps en = 0, the DAC at 32, the filter, four vco_cells; nominal and
*   seeds 0..2, vctrl -0.2..+0.2 V; worst magnitude, sign kept; tt and slow:
*   at fast the bench stopped at seed 2, vctrl -0.2 V, whose operating point
*   no retry held, docs/notes/hold-fast-seed2-op.md):
*   dvctrl/dt        +0.085      +0.192      mV/us (at vctrl -0.2 / -0.2 V)
*   dvcm/dt          +0.83       +4.66       mV/us (at vctrl +0.2 / +0.2 V;
*                    -0.41       +4.29       mV/us nominal, worst over vctrl)
*   keeper window    -20.8/+10.6 -30.8/+20.7 mV about vdd/2 (nominal, +-20 nA
*                                            edges); the pulsing CM
*                    2.6 above   7.9 above   its centre (mV)
*   power-up (vdd and iref ramped in 100 ns): vctrl +5.2 / +3.8 mV, the CM at
*   0.323 / 0.304 V (the window's low edge) by 0.1 us.
*   With 20 seeds (the bench's default) the bench stopped at seed 9 at tt and
*   fast on an earlier pump (kp = 5 too): its window lies beyond the +-30 mV
*   over which hold_cm looks for the hold state (the keeper pulls ~0.55 uA at
*   all of them); not rerun at 20 seeds on this pump.
* sizes:
*   Tails nmos_lvt on vbt with rdeg a fin (16k, ~0.13 V at the unit): up
*     two cells of nup/2 fins on 2 rdeg/nup each, dn one device of ndn fins
*     on kdn rdeg/ndn. A replica (Nrep_d + Rrep, fed 10 uA from vbn
*     through the PMOS mirror Nrep_pd/Nrep_pm) sets vbt, so the tails run at
*     the replica's density. (Four unit cells a step of the replica were
*     tried, attempt 3 of docs/notes/scan-reach-attempts.md: their part of
*     the lock point is 0.0005 UI a sigma, and their 28 small-resistor
*     nodes made every deck with a pump 30 % slower.) The tail's
*     resistor (no mismatch) cuts its current error from a 12 mV threshold
*     offset from 10.2 % (plain vbn tail) to 4.3 % (sensitivity run, tt);
*     the enable acts on vbt, not in series with the tail, so the resistor
*     gets that headroom. kdn = 1.2 in the uneven pump: the dn current runs
*     under half the up current (-10 % at the pump bench's DC point; ~-6 %
*     in pulses), which moves the lock point (code 32's zero in the margin
*     scan) 0.028 / 0.024 / 0.028 UI later at tt / slow / fast, to about
*     0.506 / 0.491 / 0.506 UI, the centre of the detector's branch (~0.09
*     to 0.92 UI): both end codes' zeros then stay on it
*     (docs/notes/scan-reach-attempts.md, attempt 5).
*   NMOS steering switches nmos_sram, 8 fins a tail fin: the highest Vth, so
*     a CML low (0.35 V) leaves the off switch at Vgs ~0.07 V over the tail
*     node (~0.28 V) and leaks tens of pA (lvt would leak ~30 nA at
*     vctrl = +0.2 V); the on switch runs near saturation (Vgs ~0.42 V).
*   PMOS steering switches pmos_slvt, nsp = 16 fins a tail fin in the
*     uneven (PLL) pump, 8 in the even (FLL) pump (nspx), whose CMOS inputs
*     turn them fully on (at 16 there fd_logic's up pulses, into twice the
*     gate load, stopped at 0.56 V at fast and the fd bench lost pulses at
*     five offsets: the CI run of commit 1149666). In the PLL pump: the
*     lowest Vth, so a CML low turns them on with the source pup at ~0.53 V, which
*     leaves the P sources (pmos_lvt, kp = 2 fins a tail fin) 0.168 / 0.210 /
*     0.158 V of Vsd at tt / slow / fast against a vdssat of 0.160 / 0.197 /
*     0.138 V (pump bench --source-op, nominal; gm/gds 6.5 to 7.5); a CML
*     high (vdd) turns them off. At 8 fins a tail fin the switches' Vsg was
*     ~20 mV higher, and at seeds whose bias draws raised the detector's CML
*     low the sources fell into triode (docs/notes/cp-cm-seed-low.md).
*   CM followers pmos_slvt nfin=8 at ~1 uA (Nfol_bd 10-fin diode fed 10 uA,
*     1-fin sources): Vsg ~0.15 V keeps each follower's current source
*     saturated up to out = 0.45 V; Rav 2 Mohm: at vctrl = 0.2 V the
*     followers' currents differ by 5 %, so cms tracks the CM within ~1 mV.
*   First stage nmos_lvt nfin=2 on a 1-fin tail, loads 26.7k + 13.3k: a gain
*     of ~3 and outputs at ~0.55 V (tt), 0.46 V (slow), so the second
*     stages (nmos_lvt pairs, 4-fin PMOS mirrors) keep their Vds; the 2/3
*     taps put the keeper's edges where one side carries 1.5 times the
*     other's current, a ratio of resistors, and the first stage's offset
*     moves both edges and the CMFB's set point together.
*   PMOS sources: kp = 2 fins a tail fin (~4 uA a fin at tt) as unit
*     cells, four up (kp*nup/4 fins each) and two dn (kp*ndn/2), each on its
*     own rsrc = 1k a fin to vdd (~4 mV), mirrored from the CMFB diode Ncm
*     (ncm = 1 fin) on the same 1k a fin: the up and dn currents move by
*     their cells' mean draws, so the P sources' part of the lock point's
*     sigma falls by sqrt(1/4 + 1/2) / sqrt(2) = 0.61 against one device a
*     side (in the scan at tt seed 2 the two single sources' draws, -12.2 and
*     +6.2 mV, moved the lock point ~0.053 UI). The lock point's ratio is
*     r = sqrt(N_dn P_dn / (N_up P_up)): the CMFB trims the P sources' common
*     scale, not their ratio, so a source's threshold offset moves the lock
*     point by its current error, ~ (gm/Id) dVth. At kp = 5 (1.6 uA a fin,
*     gm/Id ~17.5 /V) one sigma on both sources moved it 0.060 UI (rss; pulse
*     trains, tt), the largest term of the pump; at kp = 2 it is
*     0.034 UI (docs/notes/cp-source-density.md). kp = 1 (Ncm 1 fin) gave
*     0.019 UI but leaves the sources out of saturation: their Vsd is set by
*     the slvt switch above them from a CML low (~0.15 V at tt, 0.18 V at
*     slow) against a Vdsat of 0.23 / 0.27 V (BSIM-CMG vdssat, slow: gm/gds
*     2.0), so the switches' offsets enter the current (switch sensitivity
*     0.010 -> 0.015 UI); at kp = 2 (nsp = 8) the sources sat at Vdsat 0.16 / 0.20 V
*     (gm/gds 4.3 tt, 5.0 slow; kp = 5: Vdsat 0.12 / 0.15 V, gm/gds 11 / 12).
*   Main CMFB Ncmf_a 2 fins / Ncmf_b 5 fins on a 2-fin vbn tail (~16 uA),
*     Ncm 1 fin: the diode needs half the current of a 2-fin one for the
*     same vcmg, so Ncmf_a works far from the end of its tail's range when
*     a seed's N side asks the P side for more (with a 2-fin diode and a
*     4:3 pair the CMFB sat at its floor at tt seed 2, vcmg 0.316 V); the
*     2:5 pair puts the pulsing CM near the keeper window's centre: the
*     scan's first window (12 ns cuts, attempt-2 draws) gave 0.3459 / 0.3330
*     / 0.3610 V at tt / slow / fast nominal (2:4 gave 0.3494 / 0.3378 /
*     0.3645 V, 3.5 mV under the fast window's upper edge). The window
*     itself (first stage, comparators) is unchanged.
*   Keeper caps: 1-fin copies of a 10 uA / 100-fin PMOS diode (~100 nA up)
*     and of a 1-fin NMOS diode fed from it (~100 nA down); push and pull
*     devices sram 1 fin (pA when off, gates at the rails).
*   Rx 20k / 20k: vx moves ~20 mV for the ~2 uA that the dumped P and N
*     currents differ by; Cx 100 fF holds it across a pulse.
*   Reference divider 2 x 200k (1.75 uA), vref = vdd/2.
* corners: the tail currents follow vbn (the replica is fed from a vbn
*   mirror) and rscale (rdeg); the CM set point and window follow vdd; the
*   P sources' headroom is tightest at fast in the lane (the detector's CML
*   low ~0.43 V at vdd 0.735 V); leakage grows at slow (100 C).
.subckt cp up_p up_n dn_p dn_n en out_p out_n vbt vbn vdd vss nup=2 ndn=1
.param rdeg=16k nsn=8 nsp=16 kp=2 ncm=1 rsrc=1k
* the keeper's output stage only in an uneven pump (the lane's PLL pump, 2:1), so the
* loop has one keeper; m -> 1e-6 (no device) in an even pump: BSIM-CMG returns NaN at m = 0
.param mk={(nup == ndn) ? 1e-6 : 1}
* the uneven pump's dn tail on 1.2 times its weight's resistor (its current ~6 % under half
* the up current): the lock point 0.025-0.03 UI later, at the centre of the detector's branch
.param kdn={(nup == ndn) ? 1 : 1.2}
* the P switches: nsp fins a tail fin in the uneven pump, whose CML inputs leave them a
* small gate drive; 8 in the even (FLL) pump, whose CMOS inputs turn them fully on: 16 there
* doubled fd_logic's load and its up pulses stopped at 0.56 V at fast
.param nspx={(nup == ndn) ? 8 : nsp}
* ---- enable: vbt = vbd while en = 1, vss while en = 0
Nen_p enb en vdd vdd pmos_lvt l=20n nfin=1
Nen_n enb en vss vss nmos_lvt l=20n nfin=1
Nvbt_pass vbt en vbd vss nmos_lvt l=20n nfin=1
Nvbt_off vbt enb vss vss nmos_lvt l=20n nfin=1
* ---- tail bias replica: 10 uA from a vbn tail into a degenerated diode
Nrep_t rep_p vbn vss vss nmos_lvt l=20n nfin=1
Nrep_pd rep_p rep_p vdd vdd pmos_lvt l=20n nfin=2
Nrep_pm vbd rep_p vdd vdd pmos_lvt l=20n nfin=2
Nrep_d vbd vbd rep_s vss nmos_lvt l=20n nfin=1
Rrep rep_s vss {rdeg*rscale}
* ---- degenerated NMOS tails and sram steering (on: from an output; dump: from vx)
Ntail_up_c0 sup vbt sup_s_c0 vss nmos_lvt l=20n nfin={nup/2}
Rtail_up_c0 sup_s_c0 vss {2*rdeg/nup*rscale}
Ntail_up_c1 sup vbt sup_s_c1 vss nmos_lvt l=20n nfin={nup/2}
Rtail_up_c1 sup_s_c1 vss {2*rdeg/nup*rscale}
Nsnk_upon out_n up_p sup vss nmos_sram l=20n nfin={nsn*nup}
Nsnk_updmp vx up_n sup vss nmos_sram l=20n nfin={nsn*nup}
Ntail_dn sdn vbt sdn_s vss nmos_lvt l=20n nfin={ndn}
Rtail_dn sdn_s vss {rdeg/ndn*kdn*rscale}
Nsnk_dnon out_p dn_p sdn vss nmos_sram l=20n nfin={nsn*ndn}
Nsnk_dndmp vx dn_n sdn vss nmos_sram l=20n nfin={nsn*ndn}
* ---- PMOS sources at vcmg and slvt steering (on: into an output; dump: into vx)
Nsrc_up_c0 pup vcmg psu_c0 vdd pmos_lvt l=20n nfin={kp*nup/4}
Rsrc_up_c0 vdd psu_c0 {4*rsrc/(kp*nup)*rscale}
Nsrc_up_c1 pup vcmg psu_c1 vdd pmos_lvt l=20n nfin={kp*nup/4}
Rsrc_up_c1 vdd psu_c1 {4*rsrc/(kp*nup)*rscale}
Nsrc_up_c2 pup vcmg psu_c2 vdd pmos_lvt l=20n nfin={kp*nup/4}
Rsrc_up_c2 vdd psu_c2 {4*rsrc/(kp*nup)*rscale}
Nsrc_up_c3 pup vcmg psu_c3 vdd pmos_lvt l=20n nfin={kp*nup/4}
Rsrc_up_c3 vdd psu_c3 {4*rsrc/(kp*nup)*rscale}
Nsup_on out_p up_n pup vdd pmos_slvt l=20n nfin={nspx*nup}
Nsup_dmp vx up_p pup vdd pmos_slvt l=20n nfin={nspx*nup}
Nsrc_dn_c0 pdn vcmg psd_c0 vdd pmos_lvt l=20n nfin={kp*ndn/2}
Rsrc_dn_c0 vdd psd_c0 {2*rsrc/(kp*ndn)*rscale}
Nsrc_dn_c1 pdn vcmg psd_c1 vdd pmos_lvt l=20n nfin={kp*ndn/2}
Rsrc_dn_c1 vdd psd_c1 {2*rsrc/(kp*ndn)*rscale}
Nsdn_on out_n dn_n pdn vdd pmos_slvt l=20n nfin={nspx*ndn}
Nsdn_dmp vx dn_p pdn vdd pmos_slvt l=20n nfin={nspx*ndn}
* ---- replica node
Rx_t vdd vx {20k*rscale}
Rx_b vx vss {20k*rscale}
Cx vx vss {100f*cscale}
* ---- reference: vref = vdd/2
Rref_t vdd vref {200k*rscale}
Rref_b vref vss {200k*rscale}
* ---- CM sense: followers and resistor average
Nfol_bt fol_b vbn vss vss nmos_lvt l=20n nfin=1
Nfol_bd fol_b fol_b vdd vdd pmos_lvt l=20n nfin=10
Nfol_sp fp fol_b vdd vdd pmos_lvt l=20n nfin=1
Nfol_p vss out_p fp vdd pmos_slvt l=20n nfin=8
Nfol_sn fn fol_b vdd vdd pmos_lvt l=20n nfin=1
Nfol_n vss out_n fn vdd pmos_slvt l=20n nfin=8
Rav_p fp cms {2meg*rscale}
Rav_n fn cms {2meg*rscale}
Nfol_sr fr fol_b vdd vdd pmos_lvt l=20n nfin=1
Nfol_r vss vref fr vdd pmos_slvt l=20n nfin=8
* ---- CM amplifier, first stage (always on): cms vs fr, tapped resistor loads
Ncma_s ka cms cma_t vss nmos_lvt l=20n nfin=2
Ncma_r kb fr cma_t vss nmos_lvt l=20n nfin=2
Ncma_t cma_t vbn vss vss nmos_lvt l=20n nfin=1
Rka_1 vdd ka_t {26.7k*rscale}
Rka_2 ka_t ka {13.3k*rscale}
Rkb_1 vdd kb_t {26.7k*rscale}
Rkb_2 kb_t kb {13.3k*rscale}
* ---- main CMFB (en): second stage ka vs kb, the ka side's current sets vcmg
Ncmf_a vcmg ka cmf_t vss nmos_lvt l=20n nfin=2
Ncmf_b vdd kb cmf_t vss nmos_lvt l=20n nfin=5
Ncmf_t cmf_t vbn cmf_en vss nmos_lvt l=20n nfin=2
Ncmf_en cmf_en en vss vss nmos_sram l=20n nfin=8
Ncm vcmg vcmg pcm vdd pmos_lvt l=20n nfin={ncm}
Rcm vdd pcm {rsrc/ncm*rscale}
Ncm_dis vcmg en vdd vdd pmos_lvt l=20n nfin=1
* ---- keeper, push comparator: klo falls (push) when I(kb) > 1.5 I(ka) (CM low)
Nklo_d klo_d kb_t klo_t vss nmos_lvt l=20n nfin=2
Nklo_o klo_a ka klo_t vss nmos_lvt l=20n nfin=2
Nklo_t klo_t vbn vss vss nmos_lvt l=20n nfin=1 m={mk}
Nklo_md klo_d klo_d vdd vdd pmos_lvt l=20n nfin=4
Nklo_mo klo_a klo_d vdd vdd pmos_lvt l=20n nfin=4
Nklo_i1p klo_b klo_a vdd vdd pmos_lvt l=20n nfin=1
Nklo_i1n klo_b klo_a vss vss nmos_lvt l=20n nfin=1
Nklo_i2p klo klo_b vdd vdd pmos_lvt l=20n nfin=1
Nklo_i2n klo klo_b vss vss nmos_lvt l=20n nfin=1
* ---- keeper, pull comparator: khi rises (pull) when I(ka) > 1.5 I(kb) (CM high)
Nkhi_d khi_d kb khi_t vss nmos_lvt l=20n nfin=2
Nkhi_o khi_a ka_t khi_t vss nmos_lvt l=20n nfin=2
Nkhi_t khi_t vbn vss vss nmos_lvt l=20n nfin=1 m={mk}
Nkhi_md khi_d khi_d vdd vdd pmos_lvt l=20n nfin=4
Nkhi_mo khi_a khi_d vdd vdd pmos_lvt l=20n nfin=4
Nkhi_i1p khi_b khi_a vdd vdd pmos_lvt l=20n nfin=1
Nkhi_i1n khi_b khi_a vss vss nmos_lvt l=20n nfin=1
Nkhi_i2p khi khi_b vdd vdd pmos_lvt l=20n nfin=1
Nkhi_i2n khi khi_b vss vss nmos_lvt l=20n nfin=1
* ---- keeper caps: 10 uA into a 100-fin diode, 1-fin copies ~100 nA
Nkb_t kb_p vbn vss vss nmos_lvt l=20n nfin=1 m={mk}
Nkb_d kb_p kb_p vdd vdd pmos_lvt l=20n nfin=100
Nkb_m kb_n kb_p vdd vdd pmos_lvt l=20n nfin=1
Nkb_n kb_n kb_n vss vss nmos_lvt l=20n nfin=1
Nkcap_up kup_p kb_p vdd vdd pmos_lvt l=20n nfin=1 m={mk}
Nkup_p out_p klo kup_p vdd pmos_sram l=20n nfin=1 m={mk}
Nkcap_un kup_n kb_p vdd vdd pmos_lvt l=20n nfin=1 m={mk}
Nkup_n out_n klo kup_n vdd pmos_sram l=20n nfin=1 m={mk}
Nkdn_p out_p khi kdn_p vss nmos_sram l=20n nfin=1 m={mk}
Nkcap_dp kdn_p kb_n vss vss nmos_lvt l=20n nfin=1 m={mk}
Nkdn_n out_n khi kdn_n vss nmos_sram l=20n nfin=1 m={mk}
Nkcap_dn kdn_n kb_n vss vss nmos_lvt l=20n nfin=1 m={mk}
* ---- wire loads: every internal net and both outputs
Cw_out_p out_p vss {cwire*wscale}
Cw_out_n out_n vss {cwire*wscale}
Cw_enb enb vss {cwire*wscale}
Cw_vbt vbt vss {cwire*wscale}
Cw_vbd vbd vss {cwire*wscale}
Cw_rep_p rep_p vss {cwire*wscale}
Cw_rep_s rep_s vss {cwire*wscale}
Cw_sup sup vss {cwire*wscale}
Cw_sdn sdn vss {cwire*wscale}
Cw_sdn_s sdn_s vss {cwire*wscale}
Cw_sup_s_c0 sup_s_c0 vss {cwire*wscale}
Cw_sup_s_c1 sup_s_c1 vss {cwire*wscale}
Cw_psu_c0 psu_c0 vss {cwire*wscale}
Cw_psu_c1 psu_c1 vss {cwire*wscale}
Cw_psu_c2 psu_c2 vss {cwire*wscale}
Cw_psu_c3 psu_c3 vss {cwire*wscale}
Cw_psd_c0 psd_c0 vss {cwire*wscale}
Cw_psd_c1 psd_c1 vss {cwire*wscale}
Cw_pcm pcm vss {cwire*wscale}
Cw_pup pup vss {cwire*wscale}
Cw_pdn pdn vss {cwire*wscale}
Cw_vx vx vss {cwire*wscale}
Cw_vref vref vss {cwire*wscale}
Cw_fol_b fol_b vss {cwire*wscale}
Cw_fp fp vss {cwire*wscale}
Cw_fn fn vss {cwire*wscale}
Cw_cms cms vss {cwire*wscale}
Cw_fr fr vss {cwire*wscale}
Cw_cma_t cma_t vss {cwire*wscale}
Cw_ka ka vss {cwire*wscale}
Cw_ka_t ka_t vss {cwire*wscale}
Cw_kb kb vss {cwire*wscale}
Cw_kb_t kb_t vss {cwire*wscale}
Cw_cmf_t cmf_t vss {cwire*wscale}
Cw_cmf_en cmf_en vss {cwire*wscale}
Cw_vcmg vcmg vss {cwire*wscale}
Cw_klo_t klo_t vss {cwire*wscale}
Cw_klo_d klo_d vss {cwire*wscale}
Cw_klo_a klo_a vss {cwire*wscale}
Cw_klo_b klo_b vss {cwire*wscale}
Cw_klo klo vss {cwire*wscale}
Cw_khi_t khi_t vss {cwire*wscale}
Cw_khi_d khi_d vss {cwire*wscale}
Cw_khi_a khi_a vss {cwire*wscale}
Cw_khi_b khi_b vss {cwire*wscale}
Cw_khi khi vss {cwire*wscale}
Cw_kb_p kb_p vss {cwire*wscale}
Cw_kb_n kb_n vss {cwire*wscale}
Cw_kup_p kup_p vss {cwire*wscale}
Cw_kup_n kup_n vss {cwire*wscale}
Cw_kdn_p kdn_p vss {cwire*wscale}
Cw_kdn_n kdn_n vss {cwire*wscale}
.ends cp

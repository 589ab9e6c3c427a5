* cpdac: offset-current DAC into the loop-filter nodes, 6 bits offset
* binary (code 32 = no current), for the margin scan's phase shift.
* Push-pull: every bit that is on sources its current into one filter node
* and sinks the same current from the other, so the DAC moves vctrl and
* (to its P/N mismatch) not the common mode, which the pump's CMFB would
* otherwise have to absorb by unbalancing its own pulse currents.
*
*   reference: Ndac_t (on the PLL pump's vbt, 16k: one pump tail unit, ~8 uA)
*              -> Ndio_p (PMOS diode, 100 fins, Rdio_p) = vgp;  Ncpy_p (copy of
*              Ndio_p, Rcpy_p) -> Ndio_n (NMOS diode, 100 fins, Rdio_n) = vgn
*   bit k (k = 0..4, weight 2^k u, on while cs_k = 1):
*     vdd - Rp_k - Nsrc_k (vgp, 2^k fins) - xp_k -+- Npo_k (gate csb_k) --> out_p
*                                                 +- Npd_k (gate cs_k)  --> vss (dump)
*     out_n <-- Nno_k (gate cs_k)  -+- xn_k - Nsnk_k (vgn, 2^k fins) - Rn_k - vss
*     vdd   <-- Nnd_k (gate csb_k) -+              (dump)
*   bit 5 (weight 32 u, on while cs5 = 0): the same with out_p and out_n
*     swapped and the gates' polarity reversed.
*
* ports: cs5:I cs4:I cs3:I cs2:I cs1:I cs0:I out_p:O out_n:O vbt:I vdd:B vss:B
*   cs5..cs0 CMOS (0/vdd), MSB first; complements csb_k made inside.
*   vbt: the PLL pump's tail bias (circuits/cp.sp; vss while the pump is
*   disabled, which turns the DAC off with it).
* function: i = (i(out_p) - i(out_n))/2 into the floating filter is
*   u*(code - 32): bits 4..0 give +2^k u each, cs5 = 0 gives -32 u; code 63
*   +31 u, code 0 -32 u, code 32 exactly zero (every source and sink dumped),
*   so a held loop sees no DAC current.
* full scale: u = one pump tail unit / 100 = ~80 nA at tt, so 32 u is ~0.17 of
*   the pump's up current (2 units). The detector and PLL pump's averaged
*   gain is ~0.52 of the up current per UI (benches/scan.py, nominal, tt:
*   8.2 uA/UI at 15.9 uA), so the end codes move the zero ~0.33 UI each way
*   on the nominal circuit. u follows the pump's own tail bias, so the
*   ratio holds over the pump's replica and bias offsets and the corners to
*   the DAC's and the tail's own mismatch (docs/notes/scan-cpdac-tracking.md).
*   The full scale is a compromise that mismatch does not leave: an end code
*   needs its current below the characteristic's peak on its side to have a
*   lock point at all, and 0.3 UI of shift; over the seeds the two do not
*   fit at once (docs/notes/scan-reach-spread.md). DC (benches/loop.py,
*   outputs at vdd/2): +2.66 / -2.73 uA at tt, +2.28 / -2.34 slow,
*   +3.01 / -3.09 fast.
* sizes: every source and sink runs at the reference diodes' density (one
*   fin a unit, ~0.09 uA a fin: weak inversion) with its resistor scaled as
*   1/fins (Rp_k = Rn_k = 1.2 Mohm / 2^k, the diodes 12 kohm): each carries
*   ~0.12 V, so the ratios are the resistors' (no mismatch) and a device's
*   12 mV threshold offset moves its current by 12 / (120 + n Ut) ~ 8 %
*   instead of the ~40 % that an undegenerated weak-inversion mirror gives
*   (docs/notes/scan-cpdac-mismatch.md). The reference tail is degenerated
*   like the pump's (rdeg 16k), so it matches a pump tail to ~4 % a device.
*   Headroom: the PMOS side leaves out_p/out_n up to vdd - 0.12 V - ~0.1 V
*   (0.445 V at slow), the NMOS side down to 0.22 V; the loop nodes sit at
*   the pump's common mode (0.34..0.36 V) +- vctrl/2. Switches 1 fin
*   (static codes, sub-uA currents); the dumps keep every source flowing.
*   Push-pull: what an end code leaves in the common mode is the P/N
*   mismatch only (docs/notes/scan-cpdac-common-mode.md).
* corners: the ratios are resistor ratios; the unit follows the pump's tail
*   (vbt and rscale alike); rscale moves every resistor together.
.subckt cpdac cs5 cs4 cs3 cs2 cs1 cs0 out_p out_n vbt vdd vss
* ---- reference: one PLL-pump tail unit on vbt (nmos_lvt 1 fin, 16k: the pump's
* rdeg), ~8 uA, into the degenerated PMOS diode, copied into the NMOS diode
Ndac_t vgp vbt sdt vss nmos_lvt l=20n nfin=1
Rdac_t sdt vss {16k*rscale}
Ndio_p vgp vgp sdp vdd pmos_lvt l=20n nfin=100
Rdio_p vdd sdp {12k*rscale}
Ncpy_p vgn vgp scp vdd pmos_lvt l=20n nfin=100
Rcpy_p vdd scp {12k*rscale}
Ndio_n vgn vgn sdn vss nmos_lvt l=20n nfin=100
Rdio_n sdn vss {12k*rscale}
* ---- complements of the code bits
Ninvp_0 csb0 cs0 vdd vdd pmos_lvt l=20n nfin=1
Ninvn_0 csb0 cs0 vss vss nmos_lvt l=20n nfin=1
Ninvp_1 csb1 cs1 vdd vdd pmos_lvt l=20n nfin=1
Ninvn_1 csb1 cs1 vss vss nmos_lvt l=20n nfin=1
Ninvp_2 csb2 cs2 vdd vdd pmos_lvt l=20n nfin=1
Ninvn_2 csb2 cs2 vss vss nmos_lvt l=20n nfin=1
Ninvp_3 csb3 cs3 vdd vdd pmos_lvt l=20n nfin=1
Ninvn_3 csb3 cs3 vss vss nmos_lvt l=20n nfin=1
Ninvp_4 csb4 cs4 vdd vdd pmos_lvt l=20n nfin=1
Ninvn_4 csb4 cs4 vss vss nmos_lvt l=20n nfin=1
Ninvp_5 csb5 cs5 vdd vdd pmos_lvt l=20n nfin=1
Ninvn_5 csb5 cs5 vss vss nmos_lvt l=20n nfin=1
* ---- bit 0: +2^0 u (source into out_p, sink from out_n while cs0 = 1)
Rp_0 vdd sp0 {1.2meg*rscale}
Nsrc_0 xp0 vgp sp0 vdd pmos_lvt l=20n nfin=1
Npo_0 out_p csb0 xp0 vdd pmos_lvt l=20n nfin=1
Npd_0 vss cs0 xp0 vdd pmos_lvt l=20n nfin=1
Nno_0 out_n cs0 xn0 vss nmos_lvt l=20n nfin=1
Nnd_0 vdd csb0 xn0 vss nmos_lvt l=20n nfin=1
Nsnk_0 xn0 vgn sn0 vss nmos_lvt l=20n nfin=1
Rn_0 sn0 vss {1.2meg*rscale}
* ---- bit 1: +2^1 u
Rp_1 vdd sp1 {600k*rscale}
Nsrc_1 xp1 vgp sp1 vdd pmos_lvt l=20n nfin=2
Npo_1 out_p csb1 xp1 vdd pmos_lvt l=20n nfin=1
Npd_1 vss cs1 xp1 vdd pmos_lvt l=20n nfin=1
Nno_1 out_n cs1 xn1 vss nmos_lvt l=20n nfin=1
Nnd_1 vdd csb1 xn1 vss nmos_lvt l=20n nfin=1
Nsnk_1 xn1 vgn sn1 vss nmos_lvt l=20n nfin=2
Rn_1 sn1 vss {600k*rscale}
* ---- bit 2: +2^2 u
Rp_2 vdd sp2 {300k*rscale}
Nsrc_2 xp2 vgp sp2 vdd pmos_lvt l=20n nfin=4
Npo_2 out_p csb2 xp2 vdd pmos_lvt l=20n nfin=1
Npd_2 vss cs2 xp2 vdd pmos_lvt l=20n nfin=1
Nno_2 out_n cs2 xn2 vss nmos_lvt l=20n nfin=1
Nnd_2 vdd csb2 xn2 vss nmos_lvt l=20n nfin=1
Nsnk_2 xn2 vgn sn2 vss nmos_lvt l=20n nfin=4
Rn_2 sn2 vss {300k*rscale}
* ---- bit 3: +2^3 u
Rp_3 vdd sp3 {150k*rscale}
Nsrc_3 xp3 vgp sp3 vdd pmos_lvt l=20n nfin=8
Npo_3 out_p csb3 xp3 vdd pmos_lvt l=20n nfin=1
Npd_3 vss cs3 xp3 vdd pmos_lvt l=20n nfin=1
Nno_3 out_n cs3 xn3 vss nmos_lvt l=20n nfin=1
Nnd_3 vdd csb3 xn3 vss nmos_lvt l=20n nfin=1
Nsnk_3 xn3 vgn sn3 vss nmos_lvt l=20n nfin=8
Rn_3 sn3 vss {150k*rscale}
* ---- bit 4: +2^4 u
Rp_4 vdd sp4 {75k*rscale}
Nsrc_4 xp4 vgp sp4 vdd pmos_lvt l=20n nfin=16
Npo_4 out_p csb4 xp4 vdd pmos_lvt l=20n nfin=1
Npd_4 vss cs4 xp4 vdd pmos_lvt l=20n nfin=1
Nno_4 out_n cs4 xn4 vss nmos_lvt l=20n nfin=1
Nnd_4 vdd csb4 xn4 vss nmos_lvt l=20n nfin=1
Nsnk_4 xn4 vgn sn4 vss nmos_lvt l=20n nfin=16
Rn_4 sn4 vss {75k*rscale}
* ---- bit 5: -32 u (source into out_n, sink from out_p while cs5 = 0)
Rp_5 vdd sp5 {37.5k*rscale}
Nsrc_5 xp5 vgp sp5 vdd pmos_lvt l=20n nfin=32
Npo_5 out_n cs5 xp5 vdd pmos_lvt l=20n nfin=1
Npd_5 vss csb5 xp5 vdd pmos_lvt l=20n nfin=1
Nno_5 out_p csb5 xn5 vss nmos_lvt l=20n nfin=1
Nnd_5 vdd cs5 xn5 vss nmos_lvt l=20n nfin=1
Nsnk_5 xn5 vgn sn5 vss nmos_lvt l=20n nfin=32
Rn_5 sn5 vss {37.5k*rscale}
* ---- local wire loads
Cw_vgp vgp vss {cwire*wscale}
Cw_sdt sdt vss {cwire*wscale}
Cw_vgn vgn vss {cwire*wscale}
Cw_sdp sdp vss {cwire*wscale}
Cw_scp scp vss {cwire*wscale}
Cw_sdn sdn vss {cwire*wscale}
Cw_out_p out_p vss {cwire*wscale}
Cw_out_n out_n vss {cwire*wscale}
Cw_csb0 csb0 vss {cwire*wscale}
Cw_csb1 csb1 vss {cwire*wscale}
Cw_csb2 csb2 vss {cwire*wscale}
Cw_csb3 csb3 vss {cwire*wscale}
Cw_csb4 csb4 vss {cwire*wscale}
Cw_csb5 csb5 vss {cwire*wscale}
Cw_sp0 sp0 vss {cwire*wscale}
Cw_xp0 xp0 vss {cwire*wscale}
Cw_xn0 xn0 vss {cwire*wscale}
Cw_sn0 sn0 vss {cwire*wscale}
Cw_sp1 sp1 vss {cwire*wscale}
Cw_xp1 xp1 vss {cwire*wscale}
Cw_xn1 xn1 vss {cwire*wscale}
Cw_sn1 sn1 vss {cwire*wscale}
Cw_sp2 sp2 vss {cwire*wscale}
Cw_xp2 xp2 vss {cwire*wscale}
Cw_xn2 xn2 vss {cwire*wscale}
Cw_sn2 sn2 vss {cwire*wscale}
Cw_sp3 sp3 vss {cwire*wscale}
Cw_xp3 xp3 vss {cwire*wscale}
Cw_xn3 xn3 vss {cwire*wscale}
Cw_sn3 sn3 vss {cwire*wscale}
Cw_sp4 sp4 vss {cwire*wscale}
Cw_xp4 xp4 vss {cwire*wscale}
Cw_xn4 xn4 vss {cwire*wscale}
Cw_sn4 sn4 vss {cwire*wscale}
Cw_sp5 sp5 vss {cwire*wscale}
Cw_xp5 xp5 vss {cwire*wscale}
Cw_xn5 xn5 vss {cwire*wscale}
Cw_sn5 sn5 vss {cwire*wscale}
.ends cpdac

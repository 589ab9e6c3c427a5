* cpdac: offset-current DAC into the loop-filter nodes, 6 bits offset
* binary (code 32 = no current), for the margin scan's phase shift.
* Push-pull: every bit that is on sources its current into one filter node
* and sinks the same current from the other, so the DAC moves vctrl and
* (to its P/N mismatch) not the common mode, which the pump's CMFB would
* otherwise have to absorb by unbalancing its own pulse currents.
* Unit cells: every weight 2^k is 2^k cells a side, each cell one device on
* its own source node through its own resistor, so each is a logical device
* of its own with its own mismatch draw and a weight's error averages over
* its cells (docs/notes/cpdac-unit-cells.md). The body below the header is
* written by `python3 -m benches.cpdac --write-netlist` (benches/cpdac.py
* netlist_body; tests/test_cpdac.py checks the two agree).
*
*   reference: Ndac_t (on the PLL pump's vbt, 16k: one pump tail unit, ~8.5 uA)
*              -> Ndio_p_c00..c11 (PMOS diode: 12 cells of 8 fins, each on its
*              own 150k) = vgp;  Ncpy_p_c00..c11 (12 cells like Ndio_p's, on
*              vgp) -> Ndio_n_c00..c11 (NMOS diode: 12 cells of 8 fins, each
*              on its own 150k) = vgn
*   bit k (k = 0..4, weight 2^k u, on while cs_k = 1), j = 0..2^k-1:
*     vdd - Rsrc_bkcj - Nsrc_bkcj (vgp, 1 fin) -> xp_k -+- Npo_k (gate csb_k) --> out_p
*                                                      +- Npd_k (gate cs_k)  --> vss (dump)
*     out_n <-- Nno_k (gate cs_k)  -+- xn_k <- Nsnk_bkcj (vgn, 1 fin) - Rsnk_bkcj - vss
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
* full scale: u = one pump tail unit / 96 fins x ~1.03 (the unit's 1.16 Mohm
*   against the reference's 1.2 Mohm a fin) = ~91 nA at tt, so the end codes
*   are ~0.18 of the pump's up current (2 units). The detector and PLL pump's
*   averaged gain is ~0.52 of the up current per UI (benches/scan.py, nominal,
*   tt: 8.2 uA/UI at 15.9 uA), so the end codes move the zero ~0.35 UI each
*   way on the nominal circuit (0.3 needed; the characteristic's falling
*   branch ends some 0.42-0.45 UI each side, docs/notes/scan-reach-spread.md,
*   so an end code's current has little room above it). u follows the pump's own tail
*   bias, so the ratio holds over the pump's replica and bias offsets and the
*   corners to the DAC's and the tail's own mismatch
*   (docs/notes/scan-cpdac-tracking.md).
* sizes: every cell runs at about the reference diodes' density (~91 nA a
*   fin: weak inversion) on its resistor (units 1.16 Mohm, reference cells
*   150k for 8 fins), ~0.106 V each, so the ratios are cell counts and
*   resistors (no mismatch), and a cell's 12 mV threshold offset moves its
*   current by 12 / (106 + n Ut) ~ 8.6 %. Averaged: a 32-cell weight 1.5 %
*   a side, 1.1 % in the differential; the PMOS diode's 12 cells 2.5 % (both
*   sides), the copy's and the NMOS diode's 2.5 % each on one side (1.25 % of
*   the differential); the tail 4-5 % (one device, degenerated like the
*   pump's rdeg 16k). Expected: full scale ~5 % rms over seeds (3.2 % without
*   the tail), the 31 -> 32 carry (32 cells against 31, 63 a side)
*   0.086 x sqrt(63) / sqrt(2) ~ 0.48 LSB sigma. More reference cells would
*   buy little against the tail's 4-5 %, which no cell count moves.
*   Switches: max(1, 2^k/4) fins (at most 4 units a fin), so every bit's
*   xp_k / xn_k sits alike and its cells see the same drain voltage: with
*   1-fin switches the 32-unit bit lost 0.5 % (nominal carry DNL -0.165 LSB
*   at tt, measured; now -0.002). Headroom: the PMOS side leaves out_p/out_n
*   up to vdd - 0.11 V - ~0.1 V, the NMOS side down to ~0.22 V; the loop
*   nodes sit at the pump's common mode (0.34..0.36 V) +- vctrl/2. The
*   dumps keep every cell flowing.
*   Push-pull: what an end code leaves in the common mode is the P/N
*   mismatch only (docs/notes/scan-cpdac-common-mode.md).
* corners: the ratios are resistor ratios; the unit follows the pump's tail
*   (vbt and rscale alike); rscale moves every resistor together.
* measured (python3 -m benches.cpdac --corner C, schematic, outputs at vdd/2,
*   the circuit of commit bb7c69d; before: the single-device chain of commit
*   42e1e09, the same bench):
*   full scale +i63 / i0:  tt +2.836 / -2.927 uA (was +2.656 / -2.727),
*     slow +2.432 / -2.510 (was +2.280 / -2.339), fast +3.207 / -3.310
*     (was +3.005 / -3.087); LSB 91.5 / 78.4 / 103.5 nA; monotonic at every
*     corner; carry DNL -0.002 / -0.003 / -0.002 LSB (was -0.164 / -0.203 /
*     -0.154), worst |DNL| 0.003 LSB.
*   tt, seeds 0..19 of the pump bench's loop draw (benches/pump.py
*   loop_groups: 199 cpdac devices, was 52), the cpdac's own devices drawn:
*     full scale rms 4.1 % (i63) / 4.6 % (i0), worst +12.6 / +14.6 % (seed 5:
*     its PMOS diode cells' mean -10.7 mV and the tail +14.4 mV); was
*     11.4 / 13.2 %, worst -22.5 / -34.8 % (seed 16); carry DNL sigma
*     0.43 LSB, worst +0.83 (was 2.41, worst -5.56); non-monotonic seeds
*     0 of 20 (was 10). With the PLL pump's and bias cell's devices drawn too
*     (as the scan's DAC deck): rms 12.5 / 12.6 %, carry sigma 0.41 LSB; that
*     spread is mostly vbt's, which the pump's current carries as well.
*   The DC deck (64 codes) costs ~150 CPU s at tt (was ~52).
.subckt cpdac cs5 cs4 cs3 cs2 cs1 cs0 out_p out_n vbt vdd vss
* ---- reference: one PLL-pump tail unit on vbt (nmos_lvt 1 fin, 16k: the pump's
* rdeg) into the PMOS diode of 12 cells, copied by 12 PMOS cells into the
* NMOS diode of 12 cells; every cell 8 fins with its own 150k resistor
Ndac_t vgp vbt sdt vss nmos_lvt l=20n nfin=1
Rdac_t sdt vss {16k*rscale}
Ndio_p_c00 vgp vgp sdp_c00 vdd pmos_lvt l=20n nfin=8
Rdio_p_c00 vdd sdp_c00 {150k*rscale}
Ndio_p_c01 vgp vgp sdp_c01 vdd pmos_lvt l=20n nfin=8
Rdio_p_c01 vdd sdp_c01 {150k*rscale}
Ndio_p_c02 vgp vgp sdp_c02 vdd pmos_lvt l=20n nfin=8
Rdio_p_c02 vdd sdp_c02 {150k*rscale}
Ndio_p_c03 vgp vgp sdp_c03 vdd pmos_lvt l=20n nfin=8
Rdio_p_c03 vdd sdp_c03 {150k*rscale}
Ndio_p_c04 vgp vgp sdp_c04 vdd pmos_lvt l=20n nfin=8
Rdio_p_c04 vdd sdp_c04 {150k*rscale}
Ndio_p_c05 vgp vgp sdp_c05 vdd pmos_lvt l=20n nfin=8
Rdio_p_c05 vdd sdp_c05 {150k*rscale}
Ndio_p_c06 vgp vgp sdp_c06 vdd pmos_lvt l=20n nfin=8
Rdio_p_c06 vdd sdp_c06 {150k*rscale}
Ndio_p_c07 vgp vgp sdp_c07 vdd pmos_lvt l=20n nfin=8
Rdio_p_c07 vdd sdp_c07 {150k*rscale}
Ndio_p_c08 vgp vgp sdp_c08 vdd pmos_lvt l=20n nfin=8
Rdio_p_c08 vdd sdp_c08 {150k*rscale}
Ndio_p_c09 vgp vgp sdp_c09 vdd pmos_lvt l=20n nfin=8
Rdio_p_c09 vdd sdp_c09 {150k*rscale}
Ndio_p_c10 vgp vgp sdp_c10 vdd pmos_lvt l=20n nfin=8
Rdio_p_c10 vdd sdp_c10 {150k*rscale}
Ndio_p_c11 vgp vgp sdp_c11 vdd pmos_lvt l=20n nfin=8
Rdio_p_c11 vdd sdp_c11 {150k*rscale}
Ncpy_p_c00 vgn vgp scp_c00 vdd pmos_lvt l=20n nfin=8
Rcpy_p_c00 vdd scp_c00 {150k*rscale}
Ncpy_p_c01 vgn vgp scp_c01 vdd pmos_lvt l=20n nfin=8
Rcpy_p_c01 vdd scp_c01 {150k*rscale}
Ncpy_p_c02 vgn vgp scp_c02 vdd pmos_lvt l=20n nfin=8
Rcpy_p_c02 vdd scp_c02 {150k*rscale}
Ncpy_p_c03 vgn vgp scp_c03 vdd pmos_lvt l=20n nfin=8
Rcpy_p_c03 vdd scp_c03 {150k*rscale}
Ncpy_p_c04 vgn vgp scp_c04 vdd pmos_lvt l=20n nfin=8
Rcpy_p_c04 vdd scp_c04 {150k*rscale}
Ncpy_p_c05 vgn vgp scp_c05 vdd pmos_lvt l=20n nfin=8
Rcpy_p_c05 vdd scp_c05 {150k*rscale}
Ncpy_p_c06 vgn vgp scp_c06 vdd pmos_lvt l=20n nfin=8
Rcpy_p_c06 vdd scp_c06 {150k*rscale}
Ncpy_p_c07 vgn vgp scp_c07 vdd pmos_lvt l=20n nfin=8
Rcpy_p_c07 vdd scp_c07 {150k*rscale}
Ncpy_p_c08 vgn vgp scp_c08 vdd pmos_lvt l=20n nfin=8
Rcpy_p_c08 vdd scp_c08 {150k*rscale}
Ncpy_p_c09 vgn vgp scp_c09 vdd pmos_lvt l=20n nfin=8
Rcpy_p_c09 vdd scp_c09 {150k*rscale}
Ncpy_p_c10 vgn vgp scp_c10 vdd pmos_lvt l=20n nfin=8
Rcpy_p_c10 vdd scp_c10 {150k*rscale}
Ncpy_p_c11 vgn vgp scp_c11 vdd pmos_lvt l=20n nfin=8
Rcpy_p_c11 vdd scp_c11 {150k*rscale}
Ndio_n_c00 vgn vgn sdn_c00 vss nmos_lvt l=20n nfin=8
Rdio_n_c00 sdn_c00 vss {150k*rscale}
Ndio_n_c01 vgn vgn sdn_c01 vss nmos_lvt l=20n nfin=8
Rdio_n_c01 sdn_c01 vss {150k*rscale}
Ndio_n_c02 vgn vgn sdn_c02 vss nmos_lvt l=20n nfin=8
Rdio_n_c02 sdn_c02 vss {150k*rscale}
Ndio_n_c03 vgn vgn sdn_c03 vss nmos_lvt l=20n nfin=8
Rdio_n_c03 sdn_c03 vss {150k*rscale}
Ndio_n_c04 vgn vgn sdn_c04 vss nmos_lvt l=20n nfin=8
Rdio_n_c04 sdn_c04 vss {150k*rscale}
Ndio_n_c05 vgn vgn sdn_c05 vss nmos_lvt l=20n nfin=8
Rdio_n_c05 sdn_c05 vss {150k*rscale}
Ndio_n_c06 vgn vgn sdn_c06 vss nmos_lvt l=20n nfin=8
Rdio_n_c06 sdn_c06 vss {150k*rscale}
Ndio_n_c07 vgn vgn sdn_c07 vss nmos_lvt l=20n nfin=8
Rdio_n_c07 sdn_c07 vss {150k*rscale}
Ndio_n_c08 vgn vgn sdn_c08 vss nmos_lvt l=20n nfin=8
Rdio_n_c08 sdn_c08 vss {150k*rscale}
Ndio_n_c09 vgn vgn sdn_c09 vss nmos_lvt l=20n nfin=8
Rdio_n_c09 sdn_c09 vss {150k*rscale}
Ndio_n_c10 vgn vgn sdn_c10 vss nmos_lvt l=20n nfin=8
Rdio_n_c10 sdn_c10 vss {150k*rscale}
Ndio_n_c11 vgn vgn sdn_c11 vss nmos_lvt l=20n nfin=8
Rdio_n_c11 sdn_c11 vss {150k*rscale}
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
* ---- bit 0: +2^0 u, 1 unit cell(s) a side (source into out_p, sink from out_n while cs0 = 1)
Rsrc_b0c00 vdd sp_b0c00 {1.16meg*rscale}
Nsrc_b0c00 xp0 vgp sp_b0c00 vdd pmos_lvt l=20n nfin=1
Npo_0 out_p csb0 xp0 vdd pmos_lvt l=20n nfin=1
Npd_0 vss cs0 xp0 vdd pmos_lvt l=20n nfin=1
Nno_0 out_n cs0 xn0 vss nmos_lvt l=20n nfin=1
Nnd_0 vdd csb0 xn0 vss nmos_lvt l=20n nfin=1
Nsnk_b0c00 xn0 vgn sn_b0c00 vss nmos_lvt l=20n nfin=1
Rsnk_b0c00 sn_b0c00 vss {1.16meg*rscale}
* ---- bit 1: +2^1 u, 2 unit cell(s) a side (source into out_p, sink from out_n while cs1 = 1)
Rsrc_b1c00 vdd sp_b1c00 {1.16meg*rscale}
Nsrc_b1c00 xp1 vgp sp_b1c00 vdd pmos_lvt l=20n nfin=1
Rsrc_b1c01 vdd sp_b1c01 {1.16meg*rscale}
Nsrc_b1c01 xp1 vgp sp_b1c01 vdd pmos_lvt l=20n nfin=1
Npo_1 out_p csb1 xp1 vdd pmos_lvt l=20n nfin=1
Npd_1 vss cs1 xp1 vdd pmos_lvt l=20n nfin=1
Nno_1 out_n cs1 xn1 vss nmos_lvt l=20n nfin=1
Nnd_1 vdd csb1 xn1 vss nmos_lvt l=20n nfin=1
Nsnk_b1c00 xn1 vgn sn_b1c00 vss nmos_lvt l=20n nfin=1
Rsnk_b1c00 sn_b1c00 vss {1.16meg*rscale}
Nsnk_b1c01 xn1 vgn sn_b1c01 vss nmos_lvt l=20n nfin=1
Rsnk_b1c01 sn_b1c01 vss {1.16meg*rscale}
* ---- bit 2: +2^2 u, 4 unit cell(s) a side (source into out_p, sink from out_n while cs2 = 1)
Rsrc_b2c00 vdd sp_b2c00 {1.16meg*rscale}
Nsrc_b2c00 xp2 vgp sp_b2c00 vdd pmos_lvt l=20n nfin=1
Rsrc_b2c01 vdd sp_b2c01 {1.16meg*rscale}
Nsrc_b2c01 xp2 vgp sp_b2c01 vdd pmos_lvt l=20n nfin=1
Rsrc_b2c02 vdd sp_b2c02 {1.16meg*rscale}
Nsrc_b2c02 xp2 vgp sp_b2c02 vdd pmos_lvt l=20n nfin=1
Rsrc_b2c03 vdd sp_b2c03 {1.16meg*rscale}
Nsrc_b2c03 xp2 vgp sp_b2c03 vdd pmos_lvt l=20n nfin=1
Npo_2 out_p csb2 xp2 vdd pmos_lvt l=20n nfin=1
Npd_2 vss cs2 xp2 vdd pmos_lvt l=20n nfin=1
Nno_2 out_n cs2 xn2 vss nmos_lvt l=20n nfin=1
Nnd_2 vdd csb2 xn2 vss nmos_lvt l=20n nfin=1
Nsnk_b2c00 xn2 vgn sn_b2c00 vss nmos_lvt l=20n nfin=1
Rsnk_b2c00 sn_b2c00 vss {1.16meg*rscale}
Nsnk_b2c01 xn2 vgn sn_b2c01 vss nmos_lvt l=20n nfin=1
Rsnk_b2c01 sn_b2c01 vss {1.16meg*rscale}
Nsnk_b2c02 xn2 vgn sn_b2c02 vss nmos_lvt l=20n nfin=1
Rsnk_b2c02 sn_b2c02 vss {1.16meg*rscale}
Nsnk_b2c03 xn2 vgn sn_b2c03 vss nmos_lvt l=20n nfin=1
Rsnk_b2c03 sn_b2c03 vss {1.16meg*rscale}
* ---- bit 3: +2^3 u, 8 unit cell(s) a side (source into out_p, sink from out_n while cs3 = 1)
Rsrc_b3c00 vdd sp_b3c00 {1.16meg*rscale}
Nsrc_b3c00 xp3 vgp sp_b3c00 vdd pmos_lvt l=20n nfin=1
Rsrc_b3c01 vdd sp_b3c01 {1.16meg*rscale}
Nsrc_b3c01 xp3 vgp sp_b3c01 vdd pmos_lvt l=20n nfin=1
Rsrc_b3c02 vdd sp_b3c02 {1.16meg*rscale}
Nsrc_b3c02 xp3 vgp sp_b3c02 vdd pmos_lvt l=20n nfin=1
Rsrc_b3c03 vdd sp_b3c03 {1.16meg*rscale}
Nsrc_b3c03 xp3 vgp sp_b3c03 vdd pmos_lvt l=20n nfin=1
Rsrc_b3c04 vdd sp_b3c04 {1.16meg*rscale}
Nsrc_b3c04 xp3 vgp sp_b3c04 vdd pmos_lvt l=20n nfin=1
Rsrc_b3c05 vdd sp_b3c05 {1.16meg*rscale}
Nsrc_b3c05 xp3 vgp sp_b3c05 vdd pmos_lvt l=20n nfin=1
Rsrc_b3c06 vdd sp_b3c06 {1.16meg*rscale}
Nsrc_b3c06 xp3 vgp sp_b3c06 vdd pmos_lvt l=20n nfin=1
Rsrc_b3c07 vdd sp_b3c07 {1.16meg*rscale}
Nsrc_b3c07 xp3 vgp sp_b3c07 vdd pmos_lvt l=20n nfin=1
Npo_3 out_p csb3 xp3 vdd pmos_lvt l=20n nfin=2
Npd_3 vss cs3 xp3 vdd pmos_lvt l=20n nfin=2
Nno_3 out_n cs3 xn3 vss nmos_lvt l=20n nfin=2
Nnd_3 vdd csb3 xn3 vss nmos_lvt l=20n nfin=2
Nsnk_b3c00 xn3 vgn sn_b3c00 vss nmos_lvt l=20n nfin=1
Rsnk_b3c00 sn_b3c00 vss {1.16meg*rscale}
Nsnk_b3c01 xn3 vgn sn_b3c01 vss nmos_lvt l=20n nfin=1
Rsnk_b3c01 sn_b3c01 vss {1.16meg*rscale}
Nsnk_b3c02 xn3 vgn sn_b3c02 vss nmos_lvt l=20n nfin=1
Rsnk_b3c02 sn_b3c02 vss {1.16meg*rscale}
Nsnk_b3c03 xn3 vgn sn_b3c03 vss nmos_lvt l=20n nfin=1
Rsnk_b3c03 sn_b3c03 vss {1.16meg*rscale}
Nsnk_b3c04 xn3 vgn sn_b3c04 vss nmos_lvt l=20n nfin=1
Rsnk_b3c04 sn_b3c04 vss {1.16meg*rscale}
Nsnk_b3c05 xn3 vgn sn_b3c05 vss nmos_lvt l=20n nfin=1
Rsnk_b3c05 sn_b3c05 vss {1.16meg*rscale}
Nsnk_b3c06 xn3 vgn sn_b3c06 vss nmos_lvt l=20n nfin=1
Rsnk_b3c06 sn_b3c06 vss {1.16meg*rscale}
Nsnk_b3c07 xn3 vgn sn_b3c07 vss nmos_lvt l=20n nfin=1
Rsnk_b3c07 sn_b3c07 vss {1.16meg*rscale}
* ---- bit 4: +2^4 u, 16 unit cell(s) a side (source into out_p, sink from out_n while cs4 = 1)
Rsrc_b4c00 vdd sp_b4c00 {1.16meg*rscale}
Nsrc_b4c00 xp4 vgp sp_b4c00 vdd pmos_lvt l=20n nfin=1
Rsrc_b4c01 vdd sp_b4c01 {1.16meg*rscale}
Nsrc_b4c01 xp4 vgp sp_b4c01 vdd pmos_lvt l=20n nfin=1
Rsrc_b4c02 vdd sp_b4c02 {1.16meg*rscale}
Nsrc_b4c02 xp4 vgp sp_b4c02 vdd pmos_lvt l=20n nfin=1
Rsrc_b4c03 vdd sp_b4c03 {1.16meg*rscale}
Nsrc_b4c03 xp4 vgp sp_b4c03 vdd pmos_lvt l=20n nfin=1
Rsrc_b4c04 vdd sp_b4c04 {1.16meg*rscale}
Nsrc_b4c04 xp4 vgp sp_b4c04 vdd pmos_lvt l=20n nfin=1
Rsrc_b4c05 vdd sp_b4c05 {1.16meg*rscale}
Nsrc_b4c05 xp4 vgp sp_b4c05 vdd pmos_lvt l=20n nfin=1
Rsrc_b4c06 vdd sp_b4c06 {1.16meg*rscale}
Nsrc_b4c06 xp4 vgp sp_b4c06 vdd pmos_lvt l=20n nfin=1
Rsrc_b4c07 vdd sp_b4c07 {1.16meg*rscale}
Nsrc_b4c07 xp4 vgp sp_b4c07 vdd pmos_lvt l=20n nfin=1
Rsrc_b4c08 vdd sp_b4c08 {1.16meg*rscale}
Nsrc_b4c08 xp4 vgp sp_b4c08 vdd pmos_lvt l=20n nfin=1
Rsrc_b4c09 vdd sp_b4c09 {1.16meg*rscale}
Nsrc_b4c09 xp4 vgp sp_b4c09 vdd pmos_lvt l=20n nfin=1
Rsrc_b4c10 vdd sp_b4c10 {1.16meg*rscale}
Nsrc_b4c10 xp4 vgp sp_b4c10 vdd pmos_lvt l=20n nfin=1
Rsrc_b4c11 vdd sp_b4c11 {1.16meg*rscale}
Nsrc_b4c11 xp4 vgp sp_b4c11 vdd pmos_lvt l=20n nfin=1
Rsrc_b4c12 vdd sp_b4c12 {1.16meg*rscale}
Nsrc_b4c12 xp4 vgp sp_b4c12 vdd pmos_lvt l=20n nfin=1
Rsrc_b4c13 vdd sp_b4c13 {1.16meg*rscale}
Nsrc_b4c13 xp4 vgp sp_b4c13 vdd pmos_lvt l=20n nfin=1
Rsrc_b4c14 vdd sp_b4c14 {1.16meg*rscale}
Nsrc_b4c14 xp4 vgp sp_b4c14 vdd pmos_lvt l=20n nfin=1
Rsrc_b4c15 vdd sp_b4c15 {1.16meg*rscale}
Nsrc_b4c15 xp4 vgp sp_b4c15 vdd pmos_lvt l=20n nfin=1
Npo_4 out_p csb4 xp4 vdd pmos_lvt l=20n nfin=4
Npd_4 vss cs4 xp4 vdd pmos_lvt l=20n nfin=4
Nno_4 out_n cs4 xn4 vss nmos_lvt l=20n nfin=4
Nnd_4 vdd csb4 xn4 vss nmos_lvt l=20n nfin=4
Nsnk_b4c00 xn4 vgn sn_b4c00 vss nmos_lvt l=20n nfin=1
Rsnk_b4c00 sn_b4c00 vss {1.16meg*rscale}
Nsnk_b4c01 xn4 vgn sn_b4c01 vss nmos_lvt l=20n nfin=1
Rsnk_b4c01 sn_b4c01 vss {1.16meg*rscale}
Nsnk_b4c02 xn4 vgn sn_b4c02 vss nmos_lvt l=20n nfin=1
Rsnk_b4c02 sn_b4c02 vss {1.16meg*rscale}
Nsnk_b4c03 xn4 vgn sn_b4c03 vss nmos_lvt l=20n nfin=1
Rsnk_b4c03 sn_b4c03 vss {1.16meg*rscale}
Nsnk_b4c04 xn4 vgn sn_b4c04 vss nmos_lvt l=20n nfin=1
Rsnk_b4c04 sn_b4c04 vss {1.16meg*rscale}
Nsnk_b4c05 xn4 vgn sn_b4c05 vss nmos_lvt l=20n nfin=1
Rsnk_b4c05 sn_b4c05 vss {1.16meg*rscale}
Nsnk_b4c06 xn4 vgn sn_b4c06 vss nmos_lvt l=20n nfin=1
Rsnk_b4c06 sn_b4c06 vss {1.16meg*rscale}
Nsnk_b4c07 xn4 vgn sn_b4c07 vss nmos_lvt l=20n nfin=1
Rsnk_b4c07 sn_b4c07 vss {1.16meg*rscale}
Nsnk_b4c08 xn4 vgn sn_b4c08 vss nmos_lvt l=20n nfin=1
Rsnk_b4c08 sn_b4c08 vss {1.16meg*rscale}
Nsnk_b4c09 xn4 vgn sn_b4c09 vss nmos_lvt l=20n nfin=1
Rsnk_b4c09 sn_b4c09 vss {1.16meg*rscale}
Nsnk_b4c10 xn4 vgn sn_b4c10 vss nmos_lvt l=20n nfin=1
Rsnk_b4c10 sn_b4c10 vss {1.16meg*rscale}
Nsnk_b4c11 xn4 vgn sn_b4c11 vss nmos_lvt l=20n nfin=1
Rsnk_b4c11 sn_b4c11 vss {1.16meg*rscale}
Nsnk_b4c12 xn4 vgn sn_b4c12 vss nmos_lvt l=20n nfin=1
Rsnk_b4c12 sn_b4c12 vss {1.16meg*rscale}
Nsnk_b4c13 xn4 vgn sn_b4c13 vss nmos_lvt l=20n nfin=1
Rsnk_b4c13 sn_b4c13 vss {1.16meg*rscale}
Nsnk_b4c14 xn4 vgn sn_b4c14 vss nmos_lvt l=20n nfin=1
Rsnk_b4c14 sn_b4c14 vss {1.16meg*rscale}
Nsnk_b4c15 xn4 vgn sn_b4c15 vss nmos_lvt l=20n nfin=1
Rsnk_b4c15 sn_b4c15 vss {1.16meg*rscale}
* ---- bit 5: -32 u, 32 unit cells a side (source into out_n, sink from out_p while cs5 = 0)
Rsrc_b5c00 vdd sp_b5c00 {1.16meg*rscale}
Nsrc_b5c00 xp5 vgp sp_b5c00 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c01 vdd sp_b5c01 {1.16meg*rscale}
Nsrc_b5c01 xp5 vgp sp_b5c01 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c02 vdd sp_b5c02 {1.16meg*rscale}
Nsrc_b5c02 xp5 vgp sp_b5c02 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c03 vdd sp_b5c03 {1.16meg*rscale}
Nsrc_b5c03 xp5 vgp sp_b5c03 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c04 vdd sp_b5c04 {1.16meg*rscale}
Nsrc_b5c04 xp5 vgp sp_b5c04 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c05 vdd sp_b5c05 {1.16meg*rscale}
Nsrc_b5c05 xp5 vgp sp_b5c05 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c06 vdd sp_b5c06 {1.16meg*rscale}
Nsrc_b5c06 xp5 vgp sp_b5c06 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c07 vdd sp_b5c07 {1.16meg*rscale}
Nsrc_b5c07 xp5 vgp sp_b5c07 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c08 vdd sp_b5c08 {1.16meg*rscale}
Nsrc_b5c08 xp5 vgp sp_b5c08 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c09 vdd sp_b5c09 {1.16meg*rscale}
Nsrc_b5c09 xp5 vgp sp_b5c09 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c10 vdd sp_b5c10 {1.16meg*rscale}
Nsrc_b5c10 xp5 vgp sp_b5c10 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c11 vdd sp_b5c11 {1.16meg*rscale}
Nsrc_b5c11 xp5 vgp sp_b5c11 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c12 vdd sp_b5c12 {1.16meg*rscale}
Nsrc_b5c12 xp5 vgp sp_b5c12 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c13 vdd sp_b5c13 {1.16meg*rscale}
Nsrc_b5c13 xp5 vgp sp_b5c13 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c14 vdd sp_b5c14 {1.16meg*rscale}
Nsrc_b5c14 xp5 vgp sp_b5c14 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c15 vdd sp_b5c15 {1.16meg*rscale}
Nsrc_b5c15 xp5 vgp sp_b5c15 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c16 vdd sp_b5c16 {1.16meg*rscale}
Nsrc_b5c16 xp5 vgp sp_b5c16 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c17 vdd sp_b5c17 {1.16meg*rscale}
Nsrc_b5c17 xp5 vgp sp_b5c17 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c18 vdd sp_b5c18 {1.16meg*rscale}
Nsrc_b5c18 xp5 vgp sp_b5c18 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c19 vdd sp_b5c19 {1.16meg*rscale}
Nsrc_b5c19 xp5 vgp sp_b5c19 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c20 vdd sp_b5c20 {1.16meg*rscale}
Nsrc_b5c20 xp5 vgp sp_b5c20 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c21 vdd sp_b5c21 {1.16meg*rscale}
Nsrc_b5c21 xp5 vgp sp_b5c21 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c22 vdd sp_b5c22 {1.16meg*rscale}
Nsrc_b5c22 xp5 vgp sp_b5c22 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c23 vdd sp_b5c23 {1.16meg*rscale}
Nsrc_b5c23 xp5 vgp sp_b5c23 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c24 vdd sp_b5c24 {1.16meg*rscale}
Nsrc_b5c24 xp5 vgp sp_b5c24 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c25 vdd sp_b5c25 {1.16meg*rscale}
Nsrc_b5c25 xp5 vgp sp_b5c25 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c26 vdd sp_b5c26 {1.16meg*rscale}
Nsrc_b5c26 xp5 vgp sp_b5c26 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c27 vdd sp_b5c27 {1.16meg*rscale}
Nsrc_b5c27 xp5 vgp sp_b5c27 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c28 vdd sp_b5c28 {1.16meg*rscale}
Nsrc_b5c28 xp5 vgp sp_b5c28 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c29 vdd sp_b5c29 {1.16meg*rscale}
Nsrc_b5c29 xp5 vgp sp_b5c29 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c30 vdd sp_b5c30 {1.16meg*rscale}
Nsrc_b5c30 xp5 vgp sp_b5c30 vdd pmos_lvt l=20n nfin=1
Rsrc_b5c31 vdd sp_b5c31 {1.16meg*rscale}
Nsrc_b5c31 xp5 vgp sp_b5c31 vdd pmos_lvt l=20n nfin=1
Npo_5 out_n cs5 xp5 vdd pmos_lvt l=20n nfin=8
Npd_5 vss csb5 xp5 vdd pmos_lvt l=20n nfin=8
Nno_5 out_p csb5 xn5 vss nmos_lvt l=20n nfin=8
Nnd_5 vdd cs5 xn5 vss nmos_lvt l=20n nfin=8
Nsnk_b5c00 xn5 vgn sn_b5c00 vss nmos_lvt l=20n nfin=1
Rsnk_b5c00 sn_b5c00 vss {1.16meg*rscale}
Nsnk_b5c01 xn5 vgn sn_b5c01 vss nmos_lvt l=20n nfin=1
Rsnk_b5c01 sn_b5c01 vss {1.16meg*rscale}
Nsnk_b5c02 xn5 vgn sn_b5c02 vss nmos_lvt l=20n nfin=1
Rsnk_b5c02 sn_b5c02 vss {1.16meg*rscale}
Nsnk_b5c03 xn5 vgn sn_b5c03 vss nmos_lvt l=20n nfin=1
Rsnk_b5c03 sn_b5c03 vss {1.16meg*rscale}
Nsnk_b5c04 xn5 vgn sn_b5c04 vss nmos_lvt l=20n nfin=1
Rsnk_b5c04 sn_b5c04 vss {1.16meg*rscale}
Nsnk_b5c05 xn5 vgn sn_b5c05 vss nmos_lvt l=20n nfin=1
Rsnk_b5c05 sn_b5c05 vss {1.16meg*rscale}
Nsnk_b5c06 xn5 vgn sn_b5c06 vss nmos_lvt l=20n nfin=1
Rsnk_b5c06 sn_b5c06 vss {1.16meg*rscale}
Nsnk_b5c07 xn5 vgn sn_b5c07 vss nmos_lvt l=20n nfin=1
Rsnk_b5c07 sn_b5c07 vss {1.16meg*rscale}
Nsnk_b5c08 xn5 vgn sn_b5c08 vss nmos_lvt l=20n nfin=1
Rsnk_b5c08 sn_b5c08 vss {1.16meg*rscale}
Nsnk_b5c09 xn5 vgn sn_b5c09 vss nmos_lvt l=20n nfin=1
Rsnk_b5c09 sn_b5c09 vss {1.16meg*rscale}
Nsnk_b5c10 xn5 vgn sn_b5c10 vss nmos_lvt l=20n nfin=1
Rsnk_b5c10 sn_b5c10 vss {1.16meg*rscale}
Nsnk_b5c11 xn5 vgn sn_b5c11 vss nmos_lvt l=20n nfin=1
Rsnk_b5c11 sn_b5c11 vss {1.16meg*rscale}
Nsnk_b5c12 xn5 vgn sn_b5c12 vss nmos_lvt l=20n nfin=1
Rsnk_b5c12 sn_b5c12 vss {1.16meg*rscale}
Nsnk_b5c13 xn5 vgn sn_b5c13 vss nmos_lvt l=20n nfin=1
Rsnk_b5c13 sn_b5c13 vss {1.16meg*rscale}
Nsnk_b5c14 xn5 vgn sn_b5c14 vss nmos_lvt l=20n nfin=1
Rsnk_b5c14 sn_b5c14 vss {1.16meg*rscale}
Nsnk_b5c15 xn5 vgn sn_b5c15 vss nmos_lvt l=20n nfin=1
Rsnk_b5c15 sn_b5c15 vss {1.16meg*rscale}
Nsnk_b5c16 xn5 vgn sn_b5c16 vss nmos_lvt l=20n nfin=1
Rsnk_b5c16 sn_b5c16 vss {1.16meg*rscale}
Nsnk_b5c17 xn5 vgn sn_b5c17 vss nmos_lvt l=20n nfin=1
Rsnk_b5c17 sn_b5c17 vss {1.16meg*rscale}
Nsnk_b5c18 xn5 vgn sn_b5c18 vss nmos_lvt l=20n nfin=1
Rsnk_b5c18 sn_b5c18 vss {1.16meg*rscale}
Nsnk_b5c19 xn5 vgn sn_b5c19 vss nmos_lvt l=20n nfin=1
Rsnk_b5c19 sn_b5c19 vss {1.16meg*rscale}
Nsnk_b5c20 xn5 vgn sn_b5c20 vss nmos_lvt l=20n nfin=1
Rsnk_b5c20 sn_b5c20 vss {1.16meg*rscale}
Nsnk_b5c21 xn5 vgn sn_b5c21 vss nmos_lvt l=20n nfin=1
Rsnk_b5c21 sn_b5c21 vss {1.16meg*rscale}
Nsnk_b5c22 xn5 vgn sn_b5c22 vss nmos_lvt l=20n nfin=1
Rsnk_b5c22 sn_b5c22 vss {1.16meg*rscale}
Nsnk_b5c23 xn5 vgn sn_b5c23 vss nmos_lvt l=20n nfin=1
Rsnk_b5c23 sn_b5c23 vss {1.16meg*rscale}
Nsnk_b5c24 xn5 vgn sn_b5c24 vss nmos_lvt l=20n nfin=1
Rsnk_b5c24 sn_b5c24 vss {1.16meg*rscale}
Nsnk_b5c25 xn5 vgn sn_b5c25 vss nmos_lvt l=20n nfin=1
Rsnk_b5c25 sn_b5c25 vss {1.16meg*rscale}
Nsnk_b5c26 xn5 vgn sn_b5c26 vss nmos_lvt l=20n nfin=1
Rsnk_b5c26 sn_b5c26 vss {1.16meg*rscale}
Nsnk_b5c27 xn5 vgn sn_b5c27 vss nmos_lvt l=20n nfin=1
Rsnk_b5c27 sn_b5c27 vss {1.16meg*rscale}
Nsnk_b5c28 xn5 vgn sn_b5c28 vss nmos_lvt l=20n nfin=1
Rsnk_b5c28 sn_b5c28 vss {1.16meg*rscale}
Nsnk_b5c29 xn5 vgn sn_b5c29 vss nmos_lvt l=20n nfin=1
Rsnk_b5c29 sn_b5c29 vss {1.16meg*rscale}
Nsnk_b5c30 xn5 vgn sn_b5c30 vss nmos_lvt l=20n nfin=1
Rsnk_b5c30 sn_b5c30 vss {1.16meg*rscale}
Nsnk_b5c31 xn5 vgn sn_b5c31 vss nmos_lvt l=20n nfin=1
Rsnk_b5c31 sn_b5c31 vss {1.16meg*rscale}
* ---- local wire loads (every net of the cell)
Cw_vgp vgp vss {cwire*wscale}
Cw_sdt sdt vss {cwire*wscale}
Cw_vgn vgn vss {cwire*wscale}
Cw_sdp_c00 sdp_c00 vss {cwire*wscale}
Cw_sdp_c01 sdp_c01 vss {cwire*wscale}
Cw_sdp_c02 sdp_c02 vss {cwire*wscale}
Cw_sdp_c03 sdp_c03 vss {cwire*wscale}
Cw_sdp_c04 sdp_c04 vss {cwire*wscale}
Cw_sdp_c05 sdp_c05 vss {cwire*wscale}
Cw_sdp_c06 sdp_c06 vss {cwire*wscale}
Cw_sdp_c07 sdp_c07 vss {cwire*wscale}
Cw_sdp_c08 sdp_c08 vss {cwire*wscale}
Cw_sdp_c09 sdp_c09 vss {cwire*wscale}
Cw_sdp_c10 sdp_c10 vss {cwire*wscale}
Cw_sdp_c11 sdp_c11 vss {cwire*wscale}
Cw_scp_c00 scp_c00 vss {cwire*wscale}
Cw_scp_c01 scp_c01 vss {cwire*wscale}
Cw_scp_c02 scp_c02 vss {cwire*wscale}
Cw_scp_c03 scp_c03 vss {cwire*wscale}
Cw_scp_c04 scp_c04 vss {cwire*wscale}
Cw_scp_c05 scp_c05 vss {cwire*wscale}
Cw_scp_c06 scp_c06 vss {cwire*wscale}
Cw_scp_c07 scp_c07 vss {cwire*wscale}
Cw_scp_c08 scp_c08 vss {cwire*wscale}
Cw_scp_c09 scp_c09 vss {cwire*wscale}
Cw_scp_c10 scp_c10 vss {cwire*wscale}
Cw_scp_c11 scp_c11 vss {cwire*wscale}
Cw_sdn_c00 sdn_c00 vss {cwire*wscale}
Cw_sdn_c01 sdn_c01 vss {cwire*wscale}
Cw_sdn_c02 sdn_c02 vss {cwire*wscale}
Cw_sdn_c03 sdn_c03 vss {cwire*wscale}
Cw_sdn_c04 sdn_c04 vss {cwire*wscale}
Cw_sdn_c05 sdn_c05 vss {cwire*wscale}
Cw_sdn_c06 sdn_c06 vss {cwire*wscale}
Cw_sdn_c07 sdn_c07 vss {cwire*wscale}
Cw_sdn_c08 sdn_c08 vss {cwire*wscale}
Cw_sdn_c09 sdn_c09 vss {cwire*wscale}
Cw_sdn_c10 sdn_c10 vss {cwire*wscale}
Cw_sdn_c11 sdn_c11 vss {cwire*wscale}
Cw_out_p out_p vss {cwire*wscale}
Cw_out_n out_n vss {cwire*wscale}
Cw_csb0 csb0 vss {cwire*wscale}
Cw_csb1 csb1 vss {cwire*wscale}
Cw_csb2 csb2 vss {cwire*wscale}
Cw_csb3 csb3 vss {cwire*wscale}
Cw_csb4 csb4 vss {cwire*wscale}
Cw_csb5 csb5 vss {cwire*wscale}
Cw_xp0 xp0 vss {cwire*wscale}
Cw_xn0 xn0 vss {cwire*wscale}
Cw_sp_b0c00 sp_b0c00 vss {cwire*wscale}
Cw_sn_b0c00 sn_b0c00 vss {cwire*wscale}
Cw_xp1 xp1 vss {cwire*wscale}
Cw_xn1 xn1 vss {cwire*wscale}
Cw_sp_b1c00 sp_b1c00 vss {cwire*wscale}
Cw_sp_b1c01 sp_b1c01 vss {cwire*wscale}
Cw_sn_b1c00 sn_b1c00 vss {cwire*wscale}
Cw_sn_b1c01 sn_b1c01 vss {cwire*wscale}
Cw_xp2 xp2 vss {cwire*wscale}
Cw_xn2 xn2 vss {cwire*wscale}
Cw_sp_b2c00 sp_b2c00 vss {cwire*wscale}
Cw_sp_b2c01 sp_b2c01 vss {cwire*wscale}
Cw_sp_b2c02 sp_b2c02 vss {cwire*wscale}
Cw_sp_b2c03 sp_b2c03 vss {cwire*wscale}
Cw_sn_b2c00 sn_b2c00 vss {cwire*wscale}
Cw_sn_b2c01 sn_b2c01 vss {cwire*wscale}
Cw_sn_b2c02 sn_b2c02 vss {cwire*wscale}
Cw_sn_b2c03 sn_b2c03 vss {cwire*wscale}
Cw_xp3 xp3 vss {cwire*wscale}
Cw_xn3 xn3 vss {cwire*wscale}
Cw_sp_b3c00 sp_b3c00 vss {cwire*wscale}
Cw_sp_b3c01 sp_b3c01 vss {cwire*wscale}
Cw_sp_b3c02 sp_b3c02 vss {cwire*wscale}
Cw_sp_b3c03 sp_b3c03 vss {cwire*wscale}
Cw_sp_b3c04 sp_b3c04 vss {cwire*wscale}
Cw_sp_b3c05 sp_b3c05 vss {cwire*wscale}
Cw_sp_b3c06 sp_b3c06 vss {cwire*wscale}
Cw_sp_b3c07 sp_b3c07 vss {cwire*wscale}
Cw_sn_b3c00 sn_b3c00 vss {cwire*wscale}
Cw_sn_b3c01 sn_b3c01 vss {cwire*wscale}
Cw_sn_b3c02 sn_b3c02 vss {cwire*wscale}
Cw_sn_b3c03 sn_b3c03 vss {cwire*wscale}
Cw_sn_b3c04 sn_b3c04 vss {cwire*wscale}
Cw_sn_b3c05 sn_b3c05 vss {cwire*wscale}
Cw_sn_b3c06 sn_b3c06 vss {cwire*wscale}
Cw_sn_b3c07 sn_b3c07 vss {cwire*wscale}
Cw_xp4 xp4 vss {cwire*wscale}
Cw_xn4 xn4 vss {cwire*wscale}
Cw_sp_b4c00 sp_b4c00 vss {cwire*wscale}
Cw_sp_b4c01 sp_b4c01 vss {cwire*wscale}
Cw_sp_b4c02 sp_b4c02 vss {cwire*wscale}
Cw_sp_b4c03 sp_b4c03 vss {cwire*wscale}
Cw_sp_b4c04 sp_b4c04 vss {cwire*wscale}
Cw_sp_b4c05 sp_b4c05 vss {cwire*wscale}
Cw_sp_b4c06 sp_b4c06 vss {cwire*wscale}
Cw_sp_b4c07 sp_b4c07 vss {cwire*wscale}
Cw_sp_b4c08 sp_b4c08 vss {cwire*wscale}
Cw_sp_b4c09 sp_b4c09 vss {cwire*wscale}
Cw_sp_b4c10 sp_b4c10 vss {cwire*wscale}
Cw_sp_b4c11 sp_b4c11 vss {cwire*wscale}
Cw_sp_b4c12 sp_b4c12 vss {cwire*wscale}
Cw_sp_b4c13 sp_b4c13 vss {cwire*wscale}
Cw_sp_b4c14 sp_b4c14 vss {cwire*wscale}
Cw_sp_b4c15 sp_b4c15 vss {cwire*wscale}
Cw_sn_b4c00 sn_b4c00 vss {cwire*wscale}
Cw_sn_b4c01 sn_b4c01 vss {cwire*wscale}
Cw_sn_b4c02 sn_b4c02 vss {cwire*wscale}
Cw_sn_b4c03 sn_b4c03 vss {cwire*wscale}
Cw_sn_b4c04 sn_b4c04 vss {cwire*wscale}
Cw_sn_b4c05 sn_b4c05 vss {cwire*wscale}
Cw_sn_b4c06 sn_b4c06 vss {cwire*wscale}
Cw_sn_b4c07 sn_b4c07 vss {cwire*wscale}
Cw_sn_b4c08 sn_b4c08 vss {cwire*wscale}
Cw_sn_b4c09 sn_b4c09 vss {cwire*wscale}
Cw_sn_b4c10 sn_b4c10 vss {cwire*wscale}
Cw_sn_b4c11 sn_b4c11 vss {cwire*wscale}
Cw_sn_b4c12 sn_b4c12 vss {cwire*wscale}
Cw_sn_b4c13 sn_b4c13 vss {cwire*wscale}
Cw_sn_b4c14 sn_b4c14 vss {cwire*wscale}
Cw_sn_b4c15 sn_b4c15 vss {cwire*wscale}
Cw_xp5 xp5 vss {cwire*wscale}
Cw_xn5 xn5 vss {cwire*wscale}
Cw_sp_b5c00 sp_b5c00 vss {cwire*wscale}
Cw_sp_b5c01 sp_b5c01 vss {cwire*wscale}
Cw_sp_b5c02 sp_b5c02 vss {cwire*wscale}
Cw_sp_b5c03 sp_b5c03 vss {cwire*wscale}
Cw_sp_b5c04 sp_b5c04 vss {cwire*wscale}
Cw_sp_b5c05 sp_b5c05 vss {cwire*wscale}
Cw_sp_b5c06 sp_b5c06 vss {cwire*wscale}
Cw_sp_b5c07 sp_b5c07 vss {cwire*wscale}
Cw_sp_b5c08 sp_b5c08 vss {cwire*wscale}
Cw_sp_b5c09 sp_b5c09 vss {cwire*wscale}
Cw_sp_b5c10 sp_b5c10 vss {cwire*wscale}
Cw_sp_b5c11 sp_b5c11 vss {cwire*wscale}
Cw_sp_b5c12 sp_b5c12 vss {cwire*wscale}
Cw_sp_b5c13 sp_b5c13 vss {cwire*wscale}
Cw_sp_b5c14 sp_b5c14 vss {cwire*wscale}
Cw_sp_b5c15 sp_b5c15 vss {cwire*wscale}
Cw_sp_b5c16 sp_b5c16 vss {cwire*wscale}
Cw_sp_b5c17 sp_b5c17 vss {cwire*wscale}
Cw_sp_b5c18 sp_b5c18 vss {cwire*wscale}
Cw_sp_b5c19 sp_b5c19 vss {cwire*wscale}
Cw_sp_b5c20 sp_b5c20 vss {cwire*wscale}
Cw_sp_b5c21 sp_b5c21 vss {cwire*wscale}
Cw_sp_b5c22 sp_b5c22 vss {cwire*wscale}
Cw_sp_b5c23 sp_b5c23 vss {cwire*wscale}
Cw_sp_b5c24 sp_b5c24 vss {cwire*wscale}
Cw_sp_b5c25 sp_b5c25 vss {cwire*wscale}
Cw_sp_b5c26 sp_b5c26 vss {cwire*wscale}
Cw_sp_b5c27 sp_b5c27 vss {cwire*wscale}
Cw_sp_b5c28 sp_b5c28 vss {cwire*wscale}
Cw_sp_b5c29 sp_b5c29 vss {cwire*wscale}
Cw_sp_b5c30 sp_b5c30 vss {cwire*wscale}
Cw_sp_b5c31 sp_b5c31 vss {cwire*wscale}
Cw_sn_b5c00 sn_b5c00 vss {cwire*wscale}
Cw_sn_b5c01 sn_b5c01 vss {cwire*wscale}
Cw_sn_b5c02 sn_b5c02 vss {cwire*wscale}
Cw_sn_b5c03 sn_b5c03 vss {cwire*wscale}
Cw_sn_b5c04 sn_b5c04 vss {cwire*wscale}
Cw_sn_b5c05 sn_b5c05 vss {cwire*wscale}
Cw_sn_b5c06 sn_b5c06 vss {cwire*wscale}
Cw_sn_b5c07 sn_b5c07 vss {cwire*wscale}
Cw_sn_b5c08 sn_b5c08 vss {cwire*wscale}
Cw_sn_b5c09 sn_b5c09 vss {cwire*wscale}
Cw_sn_b5c10 sn_b5c10 vss {cwire*wscale}
Cw_sn_b5c11 sn_b5c11 vss {cwire*wscale}
Cw_sn_b5c12 sn_b5c12 vss {cwire*wscale}
Cw_sn_b5c13 sn_b5c13 vss {cwire*wscale}
Cw_sn_b5c14 sn_b5c14 vss {cwire*wscale}
Cw_sn_b5c15 sn_b5c15 vss {cwire*wscale}
Cw_sn_b5c16 sn_b5c16 vss {cwire*wscale}
Cw_sn_b5c17 sn_b5c17 vss {cwire*wscale}
Cw_sn_b5c18 sn_b5c18 vss {cwire*wscale}
Cw_sn_b5c19 sn_b5c19 vss {cwire*wscale}
Cw_sn_b5c20 sn_b5c20 vss {cwire*wscale}
Cw_sn_b5c21 sn_b5c21 vss {cwire*wscale}
Cw_sn_b5c22 sn_b5c22 vss {cwire*wscale}
Cw_sn_b5c23 sn_b5c23 vss {cwire*wscale}
Cw_sn_b5c24 sn_b5c24 vss {cwire*wscale}
Cw_sn_b5c25 sn_b5c25 vss {cwire*wscale}
Cw_sn_b5c26 sn_b5c26 vss {cwire*wscale}
Cw_sn_b5c27 sn_b5c27 vss {cwire*wscale}
Cw_sn_b5c28 sn_b5c28 vss {cwire*wscale}
Cw_sn_b5c29 sn_b5c29 vss {cwire*wscale}
Cw_sn_b5c30 sn_b5c30 vss {cwire*wscale}
Cw_sn_b5c31 sn_b5c31 vss {cwire*wscale}
.ends cpdac

* cp: differential switched-current charge pump with common-mode feedback.
* Each weighted NMOS tail (gate vbn) is steered wholly to one output or the
* other, never dumped, so the total current drawn from vc_p/vc_n is constant
* and the common mode sees no pulse current; two PMOS sources Nsrc_p/n (gate vcmg, set
* by the CMFB) return that constant current.
*
*        vdd ---------+-----------------+---------------+-----------+
*                 Ncm (pmos diode)  Nsrc_p (vcmg)   Nsrc_n (vcmg)  Rref_t
*                 Ndis (pmos, gate en)        |               |           +-- vref
*                     |               vc_p            vc_n          Rref_b
*   CMFB: Nsen_p(vc_p)/Nref_p(vref), Nsen_n(vc_n)/Nref_n(vref); the vref
*         sides load the diode Ncm, the sense sides go to vdd.
*   up tail  (nup):  up_p -> Nup_on  sinks from vc_n ; up_n -> Nup_off sinks from vc_p
*   dn tail  (ndn):  dn_p -> Ndn_on  sinks from vc_p ; dn_n -> Ndn_off sinks from vc_n
*   comp tail (nup-ndn): always sinks from vc_n
*   each tail (nmos_lvt, gate vbn) -> its own Nen_x (nmos_sram, gate en) -> vss
*
* ports: up_p:I up_n:I dn_p:I dn_n:I en:I out_p:O out_n:O vbn:I vdd:B vss:B
*   out_p/out_n are the loop nodes vc_p/vc_n; vctrl = v(out_p) - v(out_n).
* parameters: nup, ndn = tail fins (~10 uA each) of the up and dn tails,
*   nup >= ndn. PLL pump (up = Hogge err, dn = ref): nup=2 ndn=1. FLL pump
*   (fd_logic outputs): nup=2 ndn=2.
* function: the differential current into the floating filter,
*   i = (i(out_p) - i(out_n))/2, is  i = Iup*d_up - Idn*d_dn  where d_up, d_dn
*   are the duties of up and dn: the steering gives +-Iup/2 and -+Idn/2, and
*   the comp tail (Iup-Idn, into out_n) cancels the idle term (Idn-Iup)/2.
*   At the Hogge lock point (d_up = 0.25, d_dn = 0.5 for one transition per
*   2 UI) the PLL pump gives i = 0.
* inputs: CML (0.7 / 0.35 V) or CMOS (0.7 / 0 V): an on switch sits in triode
*   with its source just below the output (~0.33 V), so a 0.35 V low keeps
*   the other switch off (Vgs ~0) at vctrl ~0; at vctrl = +-0.2 V the off
*   switch of a CML input leaks ~0.1 uA between the outputs.
* en = 1 (CMOS): pump on. en = 0: Nen_up/dn/cmp cut every tail (pump and CMFB) and
*   Ndis (pmos) pulls vcmg to vdd, so Nsrc_p/n are off: the outputs float and the
*   filter holds vctrl (leakage only; benches/loop.py --corner tt: cp_leak).
* operating point (schematic, benches/loop.py --corner tt): CM 0.339 V
*   (slow 0.315, fast 0.361), effective Iup 15.2 uA (PLL 2:1), residual at
*   the lock point -6.5 nA = -0.0009 UI, CM ripple 0.4 mV, CMFB settling
*   0.57 ns; FLL pump (4:4) 28 uA each way; hold leakage 0.14 nA (CMOS
*   inputs), 23 nA (CML inputs, vctrl = +0.2 V).
* sizes: switches nfin = 2 x tail fins (triode, ~10 mV drop); Nen_x nfin = 4 a tail fin
*   (triode, tens of mV); Nsrc nfin = floor(4.4*nup+0.5) against Ncm nfin=4
*   (ratio ~1.1*nup: the CMFB tails run ~8.2 uA a fin at their ~0.12 V Vds,
*   the pump tails ~9 uA, so the ref side balances near CM = vref); CMFB sense pairs nmos_slvt nfin=4:
*   the low Vth leaves ~0.15 V on the CMFB tails with inputs at ~0.35 V.
*   Rref 2 x 200k: vref = vdd/2 (the ratio holds over rscale), 1.75 uA.
* corners: the currents follow vbn (a mirror of iref), the CM follows vdd/2;
*   slow (0.665 V, 100 C) is tightest for the tail Vds (~0.2 V).
.subckt cp up_p up_n dn_p dn_n en out_p out_n vbn vdd vss nup=2 ndn=1
* steering switches
Nup_on  out_n up_p sup  vss nmos_lvt l=20n nfin={2*nup}
Nup_off out_p up_n sup  vss nmos_lvt l=20n nfin={2*nup}
Ndn_on  out_p dn_p sdn  vss nmos_lvt l=20n nfin={2*ndn}
Ndn_off out_n dn_n sdn  vss nmos_lvt l=20n nfin={2*ndn}
* weighted tails and the idle-term compensation
Ntail_up  sup  vbn src_up vss nmos_lvt l=20n nfin={nup}
Ntail_dn  sdn  vbn src_dn vss nmos_lvt l=20n nfin={ndn}
* m -> 1e-6 (no device) for an even pump: BSIM-CMG returns NaN at m = 0
Ntail_cmp out_n vbn src_cmp vss nmos_lvt l=20n nfin=1 m={max(nup-ndn,1e-6)}
* one enable switch a tail (a shared source node would join the outputs
* through two tails in hold); nmos_sram (highest Vth) for the least leakage
Nen_up  src_up  en vss vss nmos_sram l=20n nfin={4*nup}
Nen_dn  src_dn  en vss vss nmos_sram l=20n nfin={4*ndn}
Nen_cmp src_cmp en vss vss nmos_sram l=20n nfin=4 m={max(nup-ndn,1e-6)}
* PMOS sources, CMFB mirror and its disable
Nsrc_p out_p vcmg vdd vdd pmos_lvt l=20n nfin={floor(4.4*nup+0.5)}
Nsrc_n out_n vcmg vdd vdd pmos_lvt l=20n nfin={floor(4.4*nup+0.5)}
Ncm   vcmg vcmg vdd vdd pmos_lvt l=20n nfin=4
Ndis vcmg en vdd vdd pmos_lvt l=20n nfin=1
* CMFB: two sense pairs against vref = vdd/2
Nsen_p vdd  out_p cmp_s vss nmos_slvt l=20n nfin=4
Nref_p vcmg vref  cmp_s vss nmos_slvt l=20n nfin=4
Nsen_n vdd  out_n cmn_s vss nmos_slvt l=20n nfin=4
Nref_n vcmg vref  cmn_s vss nmos_slvt l=20n nfin=4
Ncmt_p cmp_s vbn srccm vss nmos_lvt l=20n nfin=1
Ncmt_n cmn_s vbn srccm vss nmos_lvt l=20n nfin=1
Nencm srccm en vss vss nmos_sram l=20n nfin=4
Rref_t vdd vref {200k*rscale}
Rref_b vref vss {200k*rscale}
Cw_out_p out_p vss {cwire*wscale}
Cw_out_n out_n vss {cwire*wscale}
Cw_sup sup vss {cwire*wscale}
Cw_sdn sdn vss {cwire*wscale}
Cw_src_up src_up vss {cwire*wscale}
Cw_src_dn src_dn vss {cwire*wscale}
Cw_src_cmp src_cmp vss {cwire*wscale}
Cw_vcmg vcmg vss {cwire*wscale}
Cw_cmp_s cmp_s vss {cwire*wscale}
Cw_cmn_s cmn_s vss {cwire*wscale}
Cw_srccm srccm vss {cwire*wscale}
Cw_vref vref vss {cwire*wscale}
.ends cp

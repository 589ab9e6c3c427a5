* ring bench: the uslock ring (circuits/ring.sp) with its bias cell, its
* loop voltage through a real source impedance and the loop filter's
* capacitance, its band code through 1 kohm, and the lane's I and Q loads.
*
* What it measures (benches/ring.py reduces it): the ring running in band
* `band` (or the band code stepped 0..15 in time, bandstep = 1) at npts loop
* voltages vctrl_k = v(vc_p) - v(vc_n) with common mode vcm_k, one transient
* a point, every point started from the same state (the .ic below): the
* specification's row "4 GHz inside one band with 8 % headroom either
* side, every corner (transistors, ring bench)", and the ring's Kvco, I/Q
* swing, common mode and phase at the latches' clock inputs.
*
* Includes (the deck's own folder): ring_corner.inc, the corner (models,
* .temp, .param vdd rscale cscale wscale cwire vtsigma), and ring_cells.inc,
* the leaf cells vco_cell, phbuf, bias and the composite ring. benches/ring.py
* writes both (under signoff from $SIGNOFF_HEADER and $SIGNOFF_NETLIST).
*
* Run by hand at tt (from a folder holding a copy of this deck):
*   .spiceinit:       osdi <PDK_ROOT>/asap7/models/osdi/bsimcmg.osdi
*                     set num_threads=1
*   ring_corner.inc:  .include <PDK_ROOT>/asap7/models/ngspice/7nm_TT.pm
*                     .temp 25
*                     .param vdd=0.7 rscale=1 cscale=1 wscale=1 cwire=0.15e-15 vtsigma=0.012
*   ring_cells.inc:   .include <repo>/circuits/vco_cell.sp
*                     .include <repo>/circuits/phbuf.sp
*                     .include <repo>/circuits/bias.sp
*                     .include <repo>/circuits/ring.sp
*   then `ngspice -b ring.sp`. With the defaults below (band 7, one point at
*   vctrl 0, the start-up kick, 4.5 ns) it writes wave0.txt and prints
*   "point 0 done"; wscale=2 in ring_corner.inc doubles every wire load.
*
* Prints: with oponly = 1 the ring at rest (operating point) as
*   "v(xring.s0_p) = ..", "v(xring.s0_n) = ..";
*   else for each point k a file wave<k>.txt (wrdata, one time column, a
*   header row: the 8 stage outputs, i_p i_n q_p q_n, the 16 varactor
*   nodes, i(vsup)) and the line "point k done"; last "USLOCK_DONE".
*
* Parameters (one a line; benches/ring.py sets them, nothing else):
*   band        band code 0..15 (CMOS levels on band3..band0)
*   bandstep    1: the code steps 0, 1, .. 15 in time (band must be 0): band 0
*               from t = 0 to tband0 + tbandstep, band k from tband0 + k
*               tbandstep for tbandstep, edges tbedge centred on the steps
*   npts        points (1..6); vctrl0..vctrl5, vcm0..vcm5 their loop voltage
*               and common mode (V)
*   tstep, tstop  the transient's maximum step and length (s)
*   vm          the stage outputs' rest level (V) for the start-up kick
*   ic_*        the start state: stage outputs s0..s3 and the AC-coupled
*               varactor nodes; their defaults are the kick (every stage at
*               vm, s0 10 mV apart, varactor nodes at their DC, 0 and vdd),
*               a running ring's node voltages otherwise
*   oponly      1: the operating point only (the rest level), no transient
*   cwi, cwq, cwvbn  the long nets' wire loads, as circuits/lane.sp gives
*               xring and xbias (docs/floorplan.md; times wscale in the cells)
*   and, in .control, the bias mirror's threshold offsets (delvtrand of
*   each of the bias cell's eleven diode cells xbias.ndio_c00..c10, V: a
*   block record's mismatch draw; 0 is nominal).
*
* Bench circuit: the ring with its own supply Vsup (no source shares a
* net's name: ngspice 45 crashes on .ic when one does); the bias cell fed
* 100 uA from a separate supply through an I source; vc_p/vc_n each from a
* bench source through 1 kohm, with the loop filter's capacitance (1 pF
* floating, 0.2 pF each to vss); band bits from bench sources through
* 1 kohm; I loaded with 10 cml_latch clock pairs (nmos_lvt nfin=8 gates on
* 12-fin tails at vbn, drains on a separate load supply; lumped into one
* pair of the same gate area), Q with the fd's xor input and clock-pair
* dummies so that I and Q carry about equal loads (the lane balances Q the
* same way to keep the 90 degrees); each output's latch-side wire 0.15 fF
* beside the route load that the phase buffers carry (cwi, cwq).
.include ring_corner.inc
.include ring_cells.inc

* ---- parameters
.param band=7
.param bandstep=0
.param tband0=0.75e-9
.param tbandstep=0.8e-9
.param tbedge=20e-12
.param npts=1
.param vctrl0=0
.param vctrl1=0
.param vctrl2=0
.param vctrl3=0
.param vctrl4=0
.param vctrl5=0
.param vcm0={vdd/2}
.param vcm1={vdd/2}
.param vcm2={vdd/2}
.param vcm3={vdd/2}
.param vcm4={vdd/2}
.param vcm5={vdd/2}
.param tstep=1e-12
.param tstop=4.5e-9
.param vm=0.5
.param oponly=0
.param cwi=5.7f
.param cwq=5.7f
.param cwvbn=17.1f
.param rsrc=1k
.param clf=1p
.param cvc=0.2p
.param ic_s0_p={vm+0.01}
.param ic_s0_n={vm-0.01}
.param ic_s1_p={vm}
.param ic_s1_n={vm}
.param ic_s2_p={vm}
.param ic_s2_n={vm}
.param ic_s3_p={vm}
.param ic_s3_n={vm}
.param ic_xs0_va_p=0
.param ic_xs0_va_n=0
.param ic_xs0_vb_p={vdd}
.param ic_xs0_vb_n={vdd}
.param ic_xs1_va_p=0
.param ic_xs1_va_n=0
.param ic_xs1_vb_p={vdd}
.param ic_xs1_vb_n={vdd}
.param ic_xs2_va_p=0
.param ic_xs2_va_n=0
.param ic_xs2_vb_p={vdd}
.param ic_xs2_vb_n={vdd}
.param ic_xs3_va_p=0
.param ic_xs3_va_n=0
.param ic_xs3_vb_p={vdd}
.param ic_xs3_vb_n={vdd}
* ---- end of parameters

* the points, for the control block
.csparam npts={npts}
.csparam oponly={oponly}
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam vcp0={vcm0+vctrl0/2}
.csparam vcn0={vcm0-vctrl0/2}
.csparam vcp1={vcm1+vctrl1/2}
.csparam vcn1={vcm1-vctrl1/2}
.csparam vcp2={vcm2+vctrl2/2}
.csparam vcn2={vcm2-vctrl2/2}
.csparam vcp3={vcm3+vctrl3/2}
.csparam vcn3={vcm3-vctrl3/2}
.csparam vcp4={vcm4+vctrl4/2}
.csparam vcn4={vcm4-vctrl4/2}
.csparam vcp5={vcm5+vctrl5/2}
.csparam vcn5={vcm5-vctrl5/2}

* supplies: ring, bias, bench loads
Vsup vdd 0 {vdd}
Vsupb vddb 0 {vdd}
Vsupl vddl 0 {vdd}
Ibias vddb iref 100u
Xbias iref vbn vddb 0 bias cwvbn={cwvbn}
* loop voltage through a real source impedance and the loop filter's capacitance
Vcp vcp_src 0 {vcm0+vctrl0/2}
Vcn vcn_src 0 {vcm0-vctrl0/2}
Rcp vcp_src vc_p {rsrc}
Rcn vcn_src vc_n {rsrc}
Clf vc_p vc_n {clf}
Ccp vc_p 0 {cvc}
Ccn vc_n 0 {cvc}
* band code (CMOS levels) through 1 kohm: bit k of band, or with bandstep = 1
* a square wave of period 2^(k+1) tbandstep that counts 0..15 from tband0
.param bit3={floor(band/8)-2*floor(band/16)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit0={band-2*floor(band/2)}
Vb3 b3_src 0 PULSE({bit3*vdd} {bandstep ? vdd : bit3*vdd} {bandstep ? tband0+8*tbandstep-tbedge/2 : 1} {tbedge} {tbedge} {8*tbandstep-tbedge} {16*tbandstep})
Vb2 b2_src 0 PULSE({bit2*vdd} {bandstep ? vdd : bit2*vdd} {bandstep ? tband0+4*tbandstep-tbedge/2 : 1} {tbedge} {tbedge} {4*tbandstep-tbedge} {8*tbandstep})
Vb1 b1_src 0 PULSE({bit1*vdd} {bandstep ? vdd : bit1*vdd} {bandstep ? tband0+2*tbandstep-tbedge/2 : 1} {tbedge} {tbedge} {2*tbandstep-tbedge} {4*tbandstep})
Vb0 b0_src 0 PULSE({bit0*vdd} {bandstep ? vdd : bit0*vdd} {bandstep ? tband0+tbandstep-tbedge/2 : 1} {tbedge} {tbedge} {tbandstep-tbedge} {2*tbandstep})
Rb3 b3_src band3 {rsrc}
Rb2 b2_src band2 {rsrc}
Rb1 b1_src band1 {rsrc}
Rb0 b0_src band0 {rsrc}
Xring vc_p vc_n band3 band2 band1 band0 i_p i_n q_p q_n vbn vdd 0 ring cwi={cwi} cwq={cwq}
* I load: 8 cml_latch clock pairs (hogge_pd 4, div 2, deser 2), the fd's cml_xor
* input (14 fins a side) and margin, ~10 clock pairs,
* lumped: one pair of 10 x nfin=8 gates on a 10 x 12-fin tail at vbn, drains
* through 3.6k/10 to a separate load supply (same gate area and bias)
NLi_p ldi_p i_p lti 0 nmos_lvt l=20n nfin=80
NLi_n ldi_n i_n lti 0 nmos_lvt l=20n nfin=80
NLti lti vbn 0 0 nmos_lvt l=20n nfin=120
RLi_p vddl ldi_p 360
RLi_n vddl ldi_n 360
* Q load: the fd's cml_xor input (14 fins a side) and clock-pair dummies
* that bring it near I's, lumped the same way (76 fins a side)
NLq_p ldq_p q_p ltq 0 nmos_lvt l=20n nfin=76
NLq_n ldq_n q_n ltq 0 nmos_lvt l=20n nfin=76
NLtq ltq vbn 0 0 nmos_lvt l=20n nfin=120
RLq_p vddl ldq_p 360
RLq_n vddl ldq_n 360
* the latch-side wire of each output (the route itself is in the phase buffers)
Cw_i_p i_p 0 {cwire*wscale}
Cw_i_n i_n 0 {cwire*wscale}
Cw_q_p q_p 0 {cwire*wscale}
Cw_q_n q_n 0 {cwire*wscale}

* the start state, released at t = 0 (the kick holds every stage node at the
* rest level, s0 10 mV apart, and the varactor nodes at their DC, so that
* the coupling capacitors start charged as in steady state)
.ic v(xring.s0_p)={ic_s0_p} v(xring.s0_n)={ic_s0_n} v(xring.s1_p)={ic_s1_p} v(xring.s1_n)={ic_s1_n}
+ v(xring.s2_p)={ic_s2_p} v(xring.s2_n)={ic_s2_n} v(xring.s3_p)={ic_s3_p} v(xring.s3_n)={ic_s3_n}
+ v(xring.xs0.va_p)={ic_xs0_va_p} v(xring.xs0.va_n)={ic_xs0_va_n} v(xring.xs0.vb_p)={ic_xs0_vb_p} v(xring.xs0.vb_n)={ic_xs0_vb_n}
+ v(xring.xs1.va_p)={ic_xs1_va_p} v(xring.xs1.va_n)={ic_xs1_va_n} v(xring.xs1.vb_p)={ic_xs1_vb_p} v(xring.xs1.vb_n)={ic_xs1_vb_n}
+ v(xring.xs2.va_p)={ic_xs2_va_p} v(xring.xs2.va_n)={ic_xs2_va_n} v(xring.xs2.vb_p)={ic_xs2_vb_p} v(xring.xs2.vb_n)={ic_xs2_vb_n}
+ v(xring.xs3.va_p)={ic_xs3_va_p} v(xring.xs3.va_n)={ic_xs3_va_n} v(xring.xs3.vb_p)={ic_xs3_vb_p} v(xring.xs3.vb_n)={ic_xs3_vb_n}

.control
* the bias mirror's threshold offsets (V), one a diode cell, before every analysis
alter n.xbias.ndio_c00 delvtrand=0
alter n.xbias.ndio_c01 delvtrand=0
alter n.xbias.ndio_c02 delvtrand=0
alter n.xbias.ndio_c03 delvtrand=0
alter n.xbias.ndio_c04 delvtrand=0
alter n.xbias.ndio_c05 delvtrand=0
alter n.xbias.ndio_c06 delvtrand=0
alter n.xbias.ndio_c07 delvtrand=0
alter n.xbias.ndio_c08 delvtrand=0
alter n.xbias.ndio_c09 delvtrand=0
alter n.xbias.ndio_c10 delvtrand=0
set wr_singlescale
set wr_vecnames
if oponly eq 1
  op
  print v(xring.s0_p) v(xring.s0_n)
else
  let vcps = vector(6)
  let vcns = vector(6)
  let vcps[0] = vcp0
  let vcns[0] = vcn0
  let vcps[1] = vcp1
  let vcns[1] = vcn1
  let vcps[2] = vcp2
  let vcns[2] = vcn2
  let vcps[3] = vcp3
  let vcns[3] = vcn3
  let vcps[4] = vcp4
  let vcns[4] = vcn4
  let vcps[5] = vcp5
  let vcns[5] = vcn5
  let k = 0
  foreach wfile wave0.txt wave1.txt wave2.txt wave3.txt wave4.txt wave5.txt
    if k < npts
      let vpk = vcps[k]
      let vnk = vcns[k]
      alter vcp dc = $&vpk
      alter vcn dc = $&vnk
      tran $&tstep $&tstop
      wrdata $wfile v(xring.s0_p) v(xring.s0_n) v(xring.s1_p) v(xring.s1_n) v(xring.s2_p) v(xring.s2_n) v(xring.s3_p) v(xring.s3_n) v(i_p) v(i_n) v(q_p) v(q_n) v(xring.xs0.va_p) v(xring.xs0.va_n) v(xring.xs0.vb_p) v(xring.xs0.vb_n) v(xring.xs1.va_p) v(xring.xs1.va_n) v(xring.xs1.vb_p) v(xring.xs1.vb_n) v(xring.xs2.va_p) v(xring.xs2.va_n) v(xring.xs2.vb_p) v(xring.xs2.vb_n) v(xring.xs3.va_p) v(xring.xs3.va_n) v(xring.xs3.vb_p) v(xring.xs3.vb_n) i(vsup)
      echo point $&k done
    end
    let k = k + 1
  end
end
echo USLOCK_DONE
.endc
.end

* swbias: a swing-regulated tail bias for the Hogge detector's CML cells.
* The CML swing is the tail current times the load resistor. A tail on the
* bias cell's vbn carries a constant current, so its swing follows the
* resistors (rscale, +-20 %) and the bias diode's own threshold draw
* (~10 % of the current a sigma); this cell sets the tails' gate vbs so
* that a replica's I*R equals half the supply, whatever the resistors do.
*
*   vdd --Rr_k (13.6k = 4 x the latch's 3.4k load)-- r_k    (k = 0..3)
*          r_k -- Nrd_k (3 fins, gate vdd, the on data device) -- m_k
*          m_k -- Nrc_k (2 fins, gate vdd, the on clock device) -- t_k
*          t_k -- Nrt_k (3 fins, gate vbs, the tail) -- vss
*   r_0..r_3 --Ra_k 100k-- ravg                  (the replicas' mean)
*   vdd --Rdt 209k-- vtgt --Rdb 191k-- vss        (0.4775 vdd)
*   OTA: Nop_dk (ravg) / Nop_ok (vtgt), four 1-fin cells a side, each on
*     its own 10k to ot; Not (vbn) the tail; PMOS mirror Nopm_d (diode, od)
*     / Nopm_o on 20k each; output vbs, Cc 1 pF to vss
*   ravg above vtgt (swing too small) -> more current into vbs -> vbs
*   rises -> the tails carry more -> ravg falls: negative feedback.
*
* ports: vbn:I vbs:O vdd:B vss:B
*   vbn: the bias cell's tail bias, for the OTA's tail only.
*   vbs: the gate of every tail in hogge_pd (its latches and XORs).
* function: v(ravg) = 0.4775 vdd, so a replica's I*R is 0.5225 vdd, and a
*   12-fin tail under a 3.4k load (cml_latch) or two 6-fin tails under 3.4k
*   (cml_xor) swing about that less the loop's error. The resistors' spread
*   leaves it (replica and loads are one kind), and the bias diode's draw
*   moves only the OTA's tail current.
* operating point (schematic, op of bias + swbias with a transparent
*   cml_latch and a cml_xor, CML inputs vdd / vdd - 0.35 V through 500 ohm;
*   nominal circuit): swing latch / xor, against the same cells on vbn
*   corner   vbs      latch  xor      on vbn: latch  xor
*   tt      0.396 V   0.357  0.349            0.347  0.340
*   slow    0.401 V   0.334  0.317            0.339  0.321
*   fast    0.396 V   0.379  0.366            0.306  0.305
*   (ravg sits 3 / 7 / 1.4 mV above vtgt at tt / slow / fast: the loop's
*   finite gain.) The 0.5225 ratio puts the latch's swing at tt where vbn
*   put it; ratio 0.5 gave 0.334 / 0.306 / 0.355 V with 1-fin replicas.
* sizes:
*   replica: four cells, each the latch's stack at 1/4 scale (tail 3 fins,
*     clock device 2, data device 3, against 12 / 8 / 10; both gated at vdd
*     as a CML high is): the tail node sits at the latch's (0.153 against
*     0.147 V at tt), so the tail's current density is the latch's. 1-fin
*     cells (1:1:1) ran their switches at lower density, the tail node
*     0.03 V higher, and the real cells swung 4 to 7 % under the replica;
*     3:2:3 matches within 0.01 V. Four cells, each on its own load, are
*     four devices with their own draws; the OTA holds their mean, so a
*     cell's threshold draw enters the swing halved (sqrt 4 in sigma).
*     Ra 100k: over 7 times a cell's load, so the mean is read without
*     loading a cell much.
*   OTA: slvt NMOS inputs (the inputs sit at ~vdd/2, ~0.35 V: an lvt pair
*     would leave its tail ~0.05 V); each side four 1-fin cells on their
*     own 10k source resistors (four devices with their own draws: the
*     pair's offset falls by 2), the 1-fin lvt tail on vbn (~8 uA). The
*     PMOS mirror's 20k source resistors (~40 mV at ~2 uA a side) cut its
*     devices' offset as seen at the inputs.
*   Cc 1 pF: the loop's dominant pole at vbs (the OTA's output resistance),
*     and the filter against the tails' switching kickback on vbs; the
*     replica's own pole (13.6k with ~1 fF) lies far above.
*   Rdt = Rdb: vtgt = vdd/2 from a ratio of like resistors.
* corners: the swing follows vdd (half of it), not rscale; the replica's
*   current follows 1/rscale.
* power: four replicas of ~26 uA at tt, the OTA's ~8 uA and the divider's
*   1.75 uA: ~115 uA, about 18 % of the detector's ~0.63 mA.
.subckt swbias vbn vbs vdd vss
* ---- replicas, four cells on their own loads, averaged into ravg
Rr_0 vdd r_0 {13.6k*rscale}
Nrd_0 r_0 vdd m_0 vss nmos_lvt l=20n nfin=3
Nrc_0 m_0 vdd t_0 vss nmos_lvt l=20n nfin=2
Nrt_0 t_0 vbs vss vss nmos_lvt l=20n nfin=3
Ra_0 r_0 ravg {100k*rscale}
Rr_1 vdd r_1 {13.6k*rscale}
Nrd_1 r_1 vdd m_1 vss nmos_lvt l=20n nfin=3
Nrc_1 m_1 vdd t_1 vss nmos_lvt l=20n nfin=2
Nrt_1 t_1 vbs vss vss nmos_lvt l=20n nfin=3
Ra_1 r_1 ravg {100k*rscale}
Rr_2 vdd r_2 {13.6k*rscale}
Nrd_2 r_2 vdd m_2 vss nmos_lvt l=20n nfin=3
Nrc_2 m_2 vdd t_2 vss nmos_lvt l=20n nfin=2
Nrt_2 t_2 vbs vss vss nmos_lvt l=20n nfin=3
Ra_2 r_2 ravg {100k*rscale}
Rr_3 vdd r_3 {13.6k*rscale}
Nrd_3 r_3 vdd m_3 vss nmos_lvt l=20n nfin=3
Nrc_3 m_3 vdd t_3 vss nmos_lvt l=20n nfin=2
Nrt_3 t_3 vbs vss vss nmos_lvt l=20n nfin=3
Ra_3 r_3 ravg {100k*rscale}
* ---- the set point: vdd/2
Rdt vdd vtgt {209k*rscale}
Rdb vtgt vss {191k*rscale}
* ---- OTA: ravg (diode side) against vtgt (output side), unit-cell pair
Nop_d0 od ravg sd_0 vss nmos_slvt l=20n nfin=1
Rsd_0 sd_0 ot {10k*rscale}
Nop_d1 od ravg sd_1 vss nmos_slvt l=20n nfin=1
Rsd_1 sd_1 ot {10k*rscale}
Nop_d2 od ravg sd_2 vss nmos_slvt l=20n nfin=1
Rsd_2 sd_2 ot {10k*rscale}
Nop_d3 od ravg sd_3 vss nmos_slvt l=20n nfin=1
Rsd_3 sd_3 ot {10k*rscale}
Nop_o0 vbs vtgt so_0 vss nmos_slvt l=20n nfin=1
Rso_0 so_0 ot {10k*rscale}
Nop_o1 vbs vtgt so_1 vss nmos_slvt l=20n nfin=1
Rso_1 so_1 ot {10k*rscale}
Nop_o2 vbs vtgt so_2 vss nmos_slvt l=20n nfin=1
Rso_2 so_2 ot {10k*rscale}
Nop_o3 vbs vtgt so_3 vss nmos_slvt l=20n nfin=1
Rso_3 so_3 ot {10k*rscale}
Not ot vbn vss vss nmos_lvt l=20n nfin=1
Nopm_d od od pm_d vdd pmos_lvt l=20n nfin=2
Rpm_d vdd pm_d {20k*rscale}
Nopm_o vbs od pm_o vdd pmos_lvt l=20n nfin=2
Rpm_o vdd pm_o {20k*rscale}
Cc vbs vss {1p*cscale}
* ---- wire loads
Cw_ravg ravg vss {cwire*wscale}
Cw_vtgt vtgt vss {cwire*wscale}
Cw_od od vss {cwire*wscale}
Cw_ot ot vss {cwire*wscale}
Cw_vbs vbs vss {cwire*wscale}
.ends swbias

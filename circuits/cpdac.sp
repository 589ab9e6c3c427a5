* cpdac: offset-current DAC into the loop-filter nodes, 6 bits offset
* binary (code 32 = no current), for the margin scan's phase shift.
* A PMOS mirror divides one 10 uA tail down to a unit of 2u ~ 0.15 uA a fin;
* binary PMOS sources are switched to a filter node or dumped to vss:
*
*   vdd --+--------------+------ ... ------+
*       Ndio_p (diode)  Nsrc_k (2^k fins)  Nsrc_5 (32 fins)
*         vpd             x_k               x5
*       Ndac_t (vbn)    Nout_k -> out_p    Nout_5 -> out_n  (on while cs5 = 0)
*         vss           Ndmp_k -> vss      Ndmp_5 -> vss    (on while cs5 = 1)
*
* ports: cs5:I cs4:I cs3:I cs2:I cs1:I cs0:I out_p:O out_n:O vbn:I vdd:B vss:B
*   cs5..cs0 CMOS (0/vdd), MSB first; complements csb_k made inside.
* function: bits 4..0 source 2^k * 2u into out_p when set; cs5 = 0 sources
*   64u into out_n. The differential current into the floating filter,
*   i = (i(out_p) - i(out_n))/2, is u*(code - 32): code 63 +31u, 0 -32u,
*   32 exactly zero (every source dumped), so a held loop sees no DAC current.
* full scale: 32u = the PLL pump's average current at 0.3 UI of phase error,
*   Iup*D*0.3 = 15.7 uA * 0.5 * 0.3 = 2.36 uA (model/loop.py
*   cpdac_full_scale_a, Iup the pump's effective up current, schematic tt):
*   u ~ 74 nA, the unit source 2u = ~10 uA / 78 fins.
* operating point (schematic, benches/loop.py --corner tt): figures
*   cpdac_lsb_na = 77, cpdac_fs_pos_ua = +2.38, cpdac_fs_neg_ua = -2.46,
*   cpdac_phase_pos/neg_ui = -0.31/+0.32 UI (the PLL's settled phase).
* sizes: Ndio_p nfin=78 sets the divide ratio; switches half the source
*   fins (min 1); inverters nfin=1 (codes are static).
* corners: the ratio of like PMOS devices holds over process and
*   temperature; the unit follows vbn's 10 uA a fin and the diode's Vds
*   (DIBL, a few %). The sources are in weak inversion (~0.15 uA a fin), so
*   their Vth mismatch dominates the step accuracy.
.subckt cpdac cs5 cs4 cs3 cs2 cs1 cs0 out_p out_n vbn vdd vss
Ndac_t vpd vbn vss vss nmos_lvt l=20n nfin=1
Ndio_p vpd vpd vdd vdd pmos_lvt l=20n nfin=78
* bit 0: +2^0 u
Ninvp_0 csb0 cs0 vdd vdd pmos_lvt l=20n nfin=1
Ninvn_0 csb0 cs0 vss vss nmos_lvt l=20n nfin=1
Nsrc_0 x0 vpd vdd vdd pmos_lvt l=20n nfin=1
Nout_0 out_p csb0 x0 vdd pmos_lvt l=20n nfin=1
Ndmp_0 vss cs0 x0 vdd pmos_lvt l=20n nfin=1
* bit 1: +2^1 u
Ninvp_1 csb1 cs1 vdd vdd pmos_lvt l=20n nfin=1
Ninvn_1 csb1 cs1 vss vss nmos_lvt l=20n nfin=1
Nsrc_1 x1 vpd vdd vdd pmos_lvt l=20n nfin=2
Nout_1 out_p csb1 x1 vdd pmos_lvt l=20n nfin=1
Ndmp_1 vss cs1 x1 vdd pmos_lvt l=20n nfin=1
* bit 2: +2^2 u
Ninvp_2 csb2 cs2 vdd vdd pmos_lvt l=20n nfin=1
Ninvn_2 csb2 cs2 vss vss nmos_lvt l=20n nfin=1
Nsrc_2 x2 vpd vdd vdd pmos_lvt l=20n nfin=4
Nout_2 out_p csb2 x2 vdd pmos_lvt l=20n nfin=2
Ndmp_2 vss cs2 x2 vdd pmos_lvt l=20n nfin=2
* bit 3: +2^3 u
Ninvp_3 csb3 cs3 vdd vdd pmos_lvt l=20n nfin=1
Ninvn_3 csb3 cs3 vss vss nmos_lvt l=20n nfin=1
Nsrc_3 x3 vpd vdd vdd pmos_lvt l=20n nfin=8
Nout_3 out_p csb3 x3 vdd pmos_lvt l=20n nfin=4
Ndmp_3 vss cs3 x3 vdd pmos_lvt l=20n nfin=4
* bit 4: +2^4 u
Ninvp_4 csb4 cs4 vdd vdd pmos_lvt l=20n nfin=1
Ninvn_4 csb4 cs4 vss vss nmos_lvt l=20n nfin=1
Nsrc_4 x4 vpd vdd vdd pmos_lvt l=20n nfin=16
Nout_4 out_p csb4 x4 vdd pmos_lvt l=20n nfin=8
Ndmp_4 vss cs4 x4 vdd pmos_lvt l=20n nfin=8
* bit 5: -32 u
Ninvp_5 csb5 cs5 vdd vdd pmos_lvt l=20n nfin=1
Ninvn_5 csb5 cs5 vss vss nmos_lvt l=20n nfin=1
Nsrc_5 x5 vpd vdd vdd pmos_lvt l=20n nfin=32
Nout_5 out_n cs5 x5 vdd pmos_lvt l=20n nfin=16
Ndmp_5 vss csb5 x5 vdd pmos_lvt l=20n nfin=16
Cw_vpd vpd vss {cwire*wscale}
Cw_out_p out_p vss {cwire*wscale}
Cw_out_n out_n vss {cwire*wscale}
Cw_x0 x0 vss {cwire*wscale}
Cw_csb0 csb0 vss {cwire*wscale}
Cw_x1 x1 vss {cwire*wscale}
Cw_csb1 csb1 vss {cwire*wscale}
Cw_x2 x2 vss {cwire*wscale}
Cw_csb2 csb2 vss {cwire*wscale}
Cw_x3 x3 vss {cwire*wscale}
Cw_csb3 csb3 vss {cwire*wscale}
Cw_x4 x4 vss {cwire*wscale}
Cw_csb4 csb4 vss {cwire*wscale}
Cw_x5 x5 vss {cwire*wscale}
Cw_csb5 csb5 vss {cwire*wscale}
.ends cpdac

* bias: the tail bias of the IP. The reference current iref (100 uA from
* outside the IP) flows into a diode of eleven unit cells (nmos_lvt, 1 fin,
* each on its own 1.1k source resistor); their shared gate, filtered, is
* vbn, the gate of every tail in the IP.
*
*   iref --+----[Rflt 10k]----+-- vbn
*          |                  |
*        Ndio_c00..c10        Cdec 200f
*        (d=iref, g=vbn, s=sdio_cNN, each Rdio_cNN 1.1k to vss)
*          |                  |
*         vss                vss
*
* ports: iref:I vbn:O vdd:B vss:B   (vdd unused: the diode needs no supply)
* parameter: cwvbn, the wire load on vbn (F, times wscale); default {cwire},
*   a local net's 0.15 fF. vbn reaches every tail of the lane, so the lane
*   sets its route (docs/floorplan.md: 90 um at 0.19 fF/um, 17.1 fF); it
*   adds to Cdec, which filters vbn.
* operating point: v(vbn) = v(iref) = 0.3964 V at tt with iref = 100 uA
*   (op of the cell alone, nominal; the single 10-fin diode it replaces
*   gave 0.3961 V); a tail nmos_lvt l=20n nfin=n with gate vbn then carries
*   ~n * 10 uA at Vds >= 0.2 V (9.0 uA/fin at 0.2 V, 8.2 uA/fin at 0.12 V, tt).
* sizes: eleven 1-fin cells at ~9.1 uA each with ~10 mV on each source
*   resistor: the resistor's drop and the lower density offset each other,
*   so vbn stays within 0.5 mV of the 10-fin diode's at every corner (tt
*   +0.3, slow -0.5, fast -0.1 mV; 1.0k gave -0.6 / -1.6 / -0.8 mV) and the project's unit current stays
*   10 uA a fin (the bias mirror ratio is fins to fins). Each cell has its
*   own source net, so it is a device of its own with its own threshold
*   draw, and vbn moves by the mean of the eleven draws: 12 / sqrt(11) =
*   3.6 mV sigma, where one 10-fin diode moved it by its one 12 mV draw
*   and every tail of the IP with it (~12 % of the current a sigma; the
*   cause of the pump's low common mode at some seeds,
*   docs/notes/cp-cm-seed-low.md). Rflt and Cdec (2 ns) keep switching
*   kickback of the many tails off the gate line; no DC current flows in
*   Rflt, so vbn equals the diode voltage.
* corners: vbn 0.4229 V at slow (ss, 100 C), 0.3719 V at fast (ff, 0 C): it
*   follows Vth so that the tail currents stay near 10 uA/fin.
.subckt bias iref vbn vdd vss cwvbn={cwire}
Ndio_c00 iref vbn sdio_c00 vss nmos_lvt l=20n nfin=1
Rdio_c00 sdio_c00 vss {1.1k*rscale}
Ndio_c01 iref vbn sdio_c01 vss nmos_lvt l=20n nfin=1
Rdio_c01 sdio_c01 vss {1.1k*rscale}
Ndio_c02 iref vbn sdio_c02 vss nmos_lvt l=20n nfin=1
Rdio_c02 sdio_c02 vss {1.1k*rscale}
Ndio_c03 iref vbn sdio_c03 vss nmos_lvt l=20n nfin=1
Rdio_c03 sdio_c03 vss {1.1k*rscale}
Ndio_c04 iref vbn sdio_c04 vss nmos_lvt l=20n nfin=1
Rdio_c04 sdio_c04 vss {1.1k*rscale}
Ndio_c05 iref vbn sdio_c05 vss nmos_lvt l=20n nfin=1
Rdio_c05 sdio_c05 vss {1.1k*rscale}
Ndio_c06 iref vbn sdio_c06 vss nmos_lvt l=20n nfin=1
Rdio_c06 sdio_c06 vss {1.1k*rscale}
Ndio_c07 iref vbn sdio_c07 vss nmos_lvt l=20n nfin=1
Rdio_c07 sdio_c07 vss {1.1k*rscale}
Ndio_c08 iref vbn sdio_c08 vss nmos_lvt l=20n nfin=1
Rdio_c08 sdio_c08 vss {1.1k*rscale}
Ndio_c09 iref vbn sdio_c09 vss nmos_lvt l=20n nfin=1
Rdio_c09 sdio_c09 vss {1.1k*rscale}
Ndio_c10 iref vbn sdio_c10 vss nmos_lvt l=20n nfin=1
Rdio_c10 sdio_c10 vss {1.1k*rscale}
Rflt iref vbn {10k*rscale}
Cdec vbn vss {200f*cscale}
Cw_iref iref vss {cwire*wscale}
Cw_vbn vbn vss {cwvbn*wscale}
Cw_sdio_c00 sdio_c00 vss {cwire*wscale}
Cw_sdio_c01 sdio_c01 vss {cwire*wscale}
Cw_sdio_c02 sdio_c02 vss {cwire*wscale}
Cw_sdio_c03 sdio_c03 vss {cwire*wscale}
Cw_sdio_c04 sdio_c04 vss {cwire*wscale}
Cw_sdio_c05 sdio_c05 vss {cwire*wscale}
Cw_sdio_c06 sdio_c06 vss {cwire*wscale}
Cw_sdio_c07 sdio_c07 vss {cwire*wscale}
Cw_sdio_c08 sdio_c08 vss {cwire*wscale}
Cw_sdio_c09 sdio_c09 vss {cwire*wscale}
Cw_sdio_c10 sdio_c10 vss {cwire*wscale}
.ends bias

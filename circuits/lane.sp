* lane: the whole uslock receive lane, pad to the 1:4 outputs (composite,
* instantiation only).
*
*  pad_p/n -[xterm]- -[xctle]- ctle -[xla]- la --+--> [xpd hogge_pd] --err,ref--> [xcp_pll cp, pll_en] --+
*                              os5..0,cal ^      |        ^ I       |de,do                              |
*                                                +--> [xfd fd] --fup,fdn--> [xcp_fll cp, fll_en] -------+
*                                                         ^ I,Q             [xcpdac cs5..0] ------------+
*                                                         |                 [xlpf] ---------------------+ vc_p/vc_n
*                                      [xring] <-- vc_p/vc_n, band3..0                                  |
*                                        | I ---> xpd ck, xfd, xdiv ck, xdeser ck                       |
*                                        | Q ---> xfd, xqd1..3 (dummy load)                             |
*                                      [xdiv] ck2 --> [xdeser] de,do --> d0..d3, ck2g (CMOS)
*                                      [xbias] iref --> vbn (every tail)
*
* ports: pad_p:I pad_n:I iref:I band3:I band2:I band1:I band0:I os5:I os4:I
*        os3:I os2:I os1:I os0:I cal:I cs5:I cs4:I cs3:I cs2:I cs1:I cs0:I
*        fll_en:I pll_en:I d0:O d1:O d2:O d3:O ck2g:O vdd:B vss:B
* nets: ctle_p/n (ctle out), la_p/n (la out), i_p/i_n and q_p/q_n (ring),
*   ck2_p/n (div), err_p/n and ref_p/n (detector to the PLL pump), de_p/n and
*   do_p/n (retimed even and odd bits), fup_p/n and fdn_p/n (frequency
*   detector to the FLL pump), vc_p/vc_n (loop voltage), vbn (tail bias).
* loop: the PLL pump's up is err and its dn is ref, err weighted twice ref
*   (the detector's err pulses are 0.5 UI wide at lock, its ref pulses 1 UI);
*   the FLL pump is even (cp parameters nup, ndn: tail fins of the up and dn
*   currents; PLL nup=2 ndn=1, FLL nup=4 ndn=4: the fd's pulses are short,
*   docs/notes/fd-four-crossings.md). Only the PLL pump (the uneven one)
*   carries the common-mode keeper that holds the loop in idle (cp.sp). Both pumps, the offset-current DAC and the filter
*   share vc_p/vc_n; the ring's frequency rises with v(vc_p) - v(vc_n).
* I/Q balance: I drives eight cml_latch clock pairs (xpd 4, xdiv 2, xdeser
*   Ae/Ao 2: 64 fins a side, nmos_lvt nfin=8 each at ~12.5 uA a fin) and one
*   cml_xor input of xfd (14 fins a side); Q drives only the other xor input
*   (the xor is symmetric). Without more on Q its phbuf ran lighter and Q came
*   out 80.9 degrees behind I (tt lane run). xqd1..3 are three phbufs used
*   as a dummy load on Q: 3 x 20 fins a side of input pairs at ~12.4 uA a fin
*   (the phbuf tail, 26 fins, at ~9.5 uA a fin, steered to one side), so Q
*   sees 74 fins a side against I's 78, at the same current density; their
*   outputs qd*_p/n carry nothing but their own wire. They draw ~0.75 mA
*   from vdd (~0.07 pJ/bit). The lane bench prints the I/Q phase it measures
*   (iq_phase_deg) from every lane run.
* long nets (docs/floorplan.md: the floorplan sketch, each route's length,
*   0.19 fF/um for the middle metals): the I and Q clocks, 30 um each (Q runs
*   beside I to the Q dummies, which sit along I's loads, so that both carry
*   the same wire), xring cwi / cwq = 5.7 fF (each phbuf output); vbn, 90 um
*   to every tail, xbias cwvbn = 17.1 fF; the loop nodes vc_p/vc_n, ~20 um
*   from the filter past the pumps to the ring's stages, xlpf cwvc = 3.8 fF
*   (about 1.5 % of the ~0.23-0.35 pF each node carries to vss). Each is
*   multiplied by wscale.
* operating point, sizes and corners: those of each block (their headers);
*   this level adds only the wiring, the long nets' wire loads and the Q
*   dummy load.
.subckt lane pad_p pad_n iref band3 band2 band1 band0 os5 os4 os3 os2 os1 os0 cal
+ cs5 cs4 cs3 cs2 cs1 cs0 fll_en pll_en d0 d1 d2 d3 ck2g vdd vss
xbias iref vbn vdd vss bias cwvbn=17.1f
xterm pad_p pad_n pad_cm vss term
xctle pad_p pad_n cal ctle_p ctle_n ctle_sp ctle_sn vbn vdd vss ctle
xdac os5 os4 os3 os2 os1 os0 ctle_sp ctle_sn pad_cm vdd vss offdac
xla ctle_p ctle_n la_p la_n vbn vdd vss la
xpd la_p la_n i_p i_n err_p err_n ref_p ref_n de_p de_n do_p do_n vbn vdd vss hogge_pd
xfd la_p la_n i_p i_n q_p q_n fup_p fup_n fdn_p fdn_n vbn vdd vss fd
xcp_pll err_p err_n ref_p ref_n pll_en vc_p vc_n vbt_pll vbn vdd vss cp nup=2 ndn=1
xcp_fll fup_p fup_n fdn_p fdn_n fll_en vc_p vc_n vbt_fll vbn vdd vss cp nup=4 ndn=4
xcpdac cs5 cs4 cs3 cs2 cs1 cs0 vc_p vc_n vbt_pll vdd vss cpdac
xlpf vc_p vc_n vss lpf cwvc=3.8f
xring vc_p vc_n band3 band2 band1 band0 i_p i_n q_p q_n vbn vdd vss ring cwi=5.7f cwq=5.7f
xqd1 q_p q_n qd1_p qd1_n vbn vdd vss phbuf
xqd2 q_p q_n qd2_p qd2_n vbn vdd vss phbuf
xqd3 q_p q_n qd3_p qd3_n vbn vdd vss phbuf
xdiv i_p i_n ck2_p ck2_n vbn vdd vss div
xdeser de_p de_n do_p do_n i_p i_n ck2_p ck2_n d0 d1 d2 d3 ck2g vbn vdd vss deser
.ends lane

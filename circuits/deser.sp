* deser: CML 1:4 (2:4) deserialiser. Composite: cml_latch x 18, c2c x 5.
*
*  de (4 Gb/s, changes after ck falls) -> Ae (transparent ck low) -> e
*  do (4 Gb/s, changes after ck rises) -> Ao (transparent ck low) -> o
*     e and o now both change after ck falling edges; o carries the bit
*     1 UI before e's.
*  each of e, o into a 1:2 on ck2 (2 GHz, edges just after ck rises, i.e.
*  in the middle of the e/o bits):
*     path r: Mr (ck2 low) -> Sr (ck2 high)                -> x_r  (bit at ck2 rise)
*     path f: Mf (ck2 high) -> Sf (ck2 low) -> Sf2 (ck2 high) -> x_f (bit at ck2 fall)
*     both change just after ck2 rises and hold for 500 ps.
*  ck2 reaches the latches through buffers (cml_latch held transparent):
*     ck2 -> Be -> cke (Sr, Sf2) -> Be2 -> cked (Mr, Sf) -> Be3 -> ckedd (Mf);
*     the same for o.
*  d0 = o_f, d1 = e_f, d2 = o_r, d3 = e_r (time order: d0 earliest), each
*  through a c2c to CMOS. ck2g = c2c(ck2_n, ck2_p): CMOS ck2 inverted.
*
* ports: de_p:I de_n:I do_p:I do_n:I ck_p:I ck_n:I ck2_p:I ck2_n:I d0:O d1:O
*        d2:O d3:O ck2g:O vbn:I vdd:B vss:B
*
* RTL: clock d0..d3 on the RISING edge of ck2g. It comes half a ck2 period
* (250 ps) after the ck2 rise on which d0..d3 change, so setup and hold are
* each ~250 ps less the c2c delay mismatch (measured in benches/cml.py
* --check deser).
* Needs: ck2 from div (its edges just after ck rising edges) and de/do from
* hogge_pd on the same ck. ck2's start polarity is random (no reset): it
* moves the word boundary by two bits, the order d0..d3 stays.
* operating point (schematic; run: python benches/cml.py --corner tt --check
*   deser, hogge_pd + div + deser + two cp-input dummies): 18 latches of
*   ~100 uA and 5 c2c of ~47 uA, ~2.0 mA in all; 0 errors in 272 bits,
*   setup 240 ps and hold 258 ps at ck2g's rising edge, ck2g duty 50.4 %,
*   ck2g -0.02..0.72 V.
* corners (--corner slow / fast): 0 errors in 272 / 276 bits, setup 240 /
*   242 ps, hold 257 / 257 ps,
*   ck2g duty 50.5 / 50.3 %. An earlier version with fewer ck2 buffers failed at
*   slow: docs/notes/cml-deser-ck2-race.md.
* composite: no devices here; wire loads sit in the leaves.
.subckt deser de_p de_n do_p do_n ck_p ck_n ck2_p ck2_n d0 d1 d2 d3 ck2g vbn vdd vss
* align de and do on the ck falling edges
XAe de_p de_n ck_n ck_p e_p e_n vbn vdd vss cml_latch
XAo do_p do_n ck_n ck_p o_p o_n vbn vdd vss cml_latch
* ck2 buffers (cml_latch held transparent: ck_p on vdd, ck_n on vss), one
* for each 1:2, so that the ck2 edges that reach the master-slave pairs are
* ~25 ps, not the ~50 ps of div's output under ten clock pairs
XBe ck2_p ck2_n vdd vss cke_p cke_n vbn vdd vss cml_latch
XBo ck2_p ck2_n vdd vss cko_p cko_n vbn vdd vss cml_latch
* chained buffers give three clock levels, each one buffer (~6 ps) later:
* every latch runs one level later than the latch it feeds on ck2 (Sr, Sf2
* on cke; Mr, Sf on cked; Mf on ckedd), so where a master opens as its slave
* closes, the master opens after the slave has closed
XBe2 cke_p cke_n vdd vss cked_p cked_n vbn vdd vss cml_latch
XBo2 cko_p cko_n vdd vss ckod_p ckod_n vbn vdd vss cml_latch
XBe3 cked_p cked_n vdd vss ckedd_p ckedd_n vbn vdd vss cml_latch
XBo3 ckod_p ckod_n vdd vss ckodd_p ckodd_n vbn vdd vss cml_latch
* e: 1:2 on ck2
XMre e_p e_n cked_n cked_p emr_p emr_n vbn vdd vss cml_latch
XSre emr_p emr_n cke_p cke_n er_p er_n vbn vdd vss cml_latch
XMfe e_p e_n ckedd_p ckedd_n emf_p emf_n vbn vdd vss cml_latch
XSfe emf_p emf_n cked_n cked_p esf_p esf_n vbn vdd vss cml_latch
XSf2e esf_p esf_n cke_p cke_n ef_p ef_n vbn vdd vss cml_latch
* o: 1:2 on ck2
XMro o_p o_n ckod_n ckod_p omr_p omr_n vbn vdd vss cml_latch
XSro omr_p omr_n cko_p cko_n or_p or_n vbn vdd vss cml_latch
XMfo o_p o_n ckodd_p ckodd_n omf_p omf_n vbn vdd vss cml_latch
XSfo omf_p omf_n ckod_n ckod_p osf_p osf_n vbn vdd vss cml_latch
XSf2o osf_p osf_n cko_p cko_n of_p of_n vbn vdd vss cml_latch
* to CMOS
XC0 of_p of_n d0 vdd vss c2c
XC1 ef_p ef_n d1 vdd vss c2c
XC2 or_p or_n d2 vdd vss c2c
XC3 er_p er_n d3 vdd vss c2c
XCk ck2_n ck2_p ck2g vdd vss c2c
.ends deser

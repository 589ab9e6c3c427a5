* div: CML divide by 2, 4 GHz (ck) to 2 GHz (ck2). Composite: cml_latch x 2
* in a loop, one connection crossed.
*
*   +--> LA (transparent ck high) --ck2--> LB (transparent ck low) --fb--+
*   |                                                                     |
*   +---------------------------- crossed (fb_n -> d_p) <----------------+
*
* ports: ck_p:I ck_n:I ck2_p:O ck2_n:O vbn:I vdd:B vss:B
*
* ck2 is LA's output: it changes only just after rising ck edges (one
* latch clock-to-q, ~5 ps at tt), both its rising and its falling edges.
* deser relies on this: its ck2 edges sit 0.5 ck period after the ck
* falling edges on which its 4 Gb/s inputs change. No reset: the start
* polarity of ck2 is random (it moves the 1:4 word boundary by two bits,
* which the RTL's word alignment absorbs).
* operating point (schematic, tt; run: benches/cml.py --corner tt --check div):
*   2 cells of ~100 uA; ck2 0.36 V CML, CM 0.53 V, duty 50.0 %, ck rise to
*   ck2 edge 7.1 ps. LA drives LB and deser's ck2 loads (two ck2 buffers'
*   data pairs and one c2c).
* corners (--corner slow / fast): swing 0.34 / 0.31 V, ck rise to ck2 edge
*   7.4 / 6.4 ps.
* composite: no devices here; wire loads sit in the leaves.
.subckt div ck_p ck_n ck2_p ck2_n vbn vdd vss
XLA fb_n fb_p ck_p ck_n ck2_p ck2_n vbn vdd vss cml_latch
XLB ck2_p ck2_n ck_n ck_p fb_p fb_n vbn vdd vss cml_latch
.ends div

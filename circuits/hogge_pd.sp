* hogge_pd: half-rate linear phase detector (Hogge type), after Savoj and
* Razavi's half-rate linear detector. Composite: cml_latch x 4, cml_xor x 2.
*
*   d --+--> L1 (transparent ck high) --l1--+--> L3 (ck low)  --> de
*       |                                   |
*       +--> L2 (transparent ck low)  --l2--+--> L4 (ck high) --> do
*                                       err = l1 xor l2   (0.5 UI at lock)
*                                       ref = de xor do   (1 UI)
*
* ports: d_p:I d_n:I ck_p:I ck_n:I err_p:O err_n:O ref_p:O ref_n:O de_p:O
*        de_n:O do_p:O do_n:O vbn:I vdd:B vss:B
*
* L1 samples the data on the falling ck edge, L2 on the rising one; at lock
* each data edge sits in the middle of a ck half period (0.5 UI before the
* sampling edge). err rises at a data edge and falls on the next ck edge,
* so its width is 1 UI minus the data-edge-to-ck-edge phase; ref is 1 UI a
* transition. The pump weights err twice ref: zero net charge at 0.5 UI.
* err drives up (raises the ring frequency), ref drives dn.
* de is the L1+L3 flip-flop: it takes the bit at the ck falling edge and
* changes just after it; do (L2+L4) takes the bit at the ck rising edge and
* changes just after that; each holds a bit for 2 UI. do's bit is the one
* 1 UI before de's bit that follows it.
* operating point (schematic, tt; run: python benches/cml.py --corner tt
*   --check pd, ideal 50 ohm trapezoid clocks of 0.35 V, before the latch's
*   hold pair went to 12 fins): 6 cells of ~100 uA, ~0.6 mA in all; outputs
*   0.35 V CML. characteristic (phase = data edge - ck rising edge): net
*   pump duty 2*d_err - d_ref crosses zero at 0.516 UI, gain -0.99 per UI
*   (ideal -1.01 for PRBS7's 64 edges in 127 bits), d_err 0.251 and d_ref
*   0.502 at lock; ck falling edge to de 5.2 ps, ck rising edge to do 5.4 ps.
* characteristic as the lane sees it (schematic; benches/characterize.py
*   pd_record, from `python3 -m benches.lane --bench lane --corner C
*   --no-model`: the clock from a phbuf driven by the bisected ring's tap
*   under the lane's I load, driving the lane's PLL pump into the filter
*   held at the lock loop voltage, PRBS7 at the la output's levels, the
*   lane's mismatch draw at seed 1 on the latches, the pump and the bias):
*   pump current less its idle current, against the phase at 0.06 / 0.51 /
*   0.96 UI: tt +2.45 / -0.08 / -2.43 uA, zero 0.494 UI, slope -5.4 uA/UI;
*   slow zero 0.480 UI, -5.0 uA/UI; fast zero 0.508 UI, -5.5 uA/UI.
* needs ck edges of ~25 ps or less: L1/L3 and L2/L4 are master-slave pairs
*   on one clock, and slow edges let data race through (seen on ck2 in
*   deser: docs/notes/cml-deser-ck2-race.md).
* corners (cml.py, ideal clocks, --corner slow / fast): zero crossing 0.520 /
*   0.519 UI, gain -0.98 / -1.00 per UI, ck-to-de 5.4 / 4.8 ps.
* composite: no devices here; wire loads sit in the leaves.
.subckt hogge_pd d_p d_n ck_p ck_n err_p err_n ref_p ref_n de_p de_n do_p do_n vbn vdd vss
XL1 d_p d_n ck_p ck_n l1_p l1_n vbn vdd vss cml_latch
XL2 d_p d_n ck_n ck_p l2_p l2_n vbn vdd vss cml_latch
XL3 l1_p l1_n ck_n ck_p de_p de_n vbn vdd vss cml_latch
XL4 l2_p l2_n ck_p ck_n do_p do_n vbn vdd vss cml_latch
Xerr l1_p l1_n l2_p l2_n err_p err_n vbn vdd vss cml_xor
Xref de_p de_n do_p do_n ref_p ref_n vbn vdd vss cml_xor
.ends hogge_pd

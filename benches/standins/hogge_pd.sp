* hogge_pd stand-in: half-rate Hogge-type detector of sample/hold latches.
*   Le (transparent ck high) -> de; Lo (transparent ck low) -> do;
*   err = de xor do (from the data edge to the next clock edge: 0.5 UI at lock);
*   Lre (ck low) retimes de, Lro (ck high) retimes do; ref = re xor ro (1 UI).
* ports: d_p:I d_n:I ck_p:I ck_n:I err_p:O err_n:O ref_p:O ref_n:O de_p:O de_n:O
*        do_p:O do_n:O vbn:I vdd:B vss:B
.subckt hogge_pd d_p d_n ck_p ck_n err_p err_n ref_p ref_n de_p de_n do_p do_n vbn vdd vss
Xle d_p d_n ck_p ck_n de_p de_n vdd vss sl_latch
Xlo d_p d_n ck_n ck_p do_p do_n vdd vss sl_latch
Xlre de_p de_n ck_n ck_p re_p re_n vdd vss sl_latch
Xlro do_p do_n ck_p ck_n ro_p ro_n vdd vss sl_latch
Xerr de_p de_n do_p do_n err_p err_n vdd vss sl_xor
Xref re_p re_n ro_p ro_n ref_p ref_n vdd vss sl_xor
.ends hogge_pd

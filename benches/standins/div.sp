* div stand-in: divide by 2 of two sample/hold latches (master ck high, slave
* ck low, crossed feedback). ck2 toggles on each falling ck_p - ck_n.
* ports: ck_p:I ck_n:I ck2_p:O ck2_n:O vbn:I vdd:B vss:B
.subckt div ck_p ck_n ck2_p ck2_n vbn vdd vss
Xm ck2_n ck2_p ck_p ck_n m_p m_n vdd vss sl_latch off=1n
Xs m_p m_n ck_n ck_p ck2_p ck2_n vdd vss sl_latch
.ends div

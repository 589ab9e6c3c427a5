* fd stand-in: idle frequency detector (no up, no down), CMOS levels through
* 1k; enough for the lane while fll_en = 0.
* ports: d_p:I d_n:I i_p:I i_n:I q_p:I q_n:I up_p:O up_n:O dn_p:O dn_n:O vbn:I vdd:B vss:B
.subckt fd d_p d_n i_p i_n q_p q_n up_p up_n dn_p dn_n vbn vdd vss
Rup_p up_p vss 1k
Rdn_p dn_p vss 1k
Rup_n up_n vdd 1k
Rdn_n dn_n vdd 1k
.ends fd

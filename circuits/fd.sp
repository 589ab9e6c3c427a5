* fd: the referenceless quadrature frequency detector (composite,
* instantiation only). The data's rising edges sample the ring's I and Q in
* two master-slave flip-flops (cml_latch pairs: the master is transparent
* while the data is low, the slave while it is high), and fd_logic decides
* up/dn from the sampled quadrant sequence (Table 4.1 of "An integrated CMOS
* optical receiver with clock and data recovery circuit", section 4.2.2.1).
*
*   i_p/n -[xmi cml_latch ck=d_n]- mi -[xsi cml_latch ck=d_p]- si --+
*   q_p/n -[xmq cml_latch ck=d_n]- mq -[xsq cml_latch ck=d_p]- sq --+-[xlog fd_logic]- up, dn
*
* ports: d_p:I d_n:I i_p:I i_n:I q_p:I q_n:I up_p:O up_n:O dn_p:O dn_n:O
*        vbn:I vdd:B vss:B
*   d: the limiting amplifier's output (clock of the four latches);
*   i, q: the ring's 0 and 90 degree taps (Q lags I); up/dn CMOS pairs to the
*   FLL pump.
* sign: up when the ring is slower than half the bit rate (fd_logic header).
* half rate: between two sampling edges an odd number of UI adds pi to the
*   sampled ring phase, so with random data (PRBS) the sampled I/Q carry no
*   rotation direction; this form works on edges spaced by whole ring
*   periods (a 1010 word: every 2 UI). docs/notes/loop-fd-half-rate.md gives
*   the form that works on random data (taps 45 degrees apart).
* operating point, sizes, corners: those of cml_latch and fd_logic.
.subckt fd d_p d_n i_p i_n q_p q_n up_p up_n dn_p dn_n vbn vdd vss
xmi i_p i_n d_n d_p mi_p mi_n vbn vdd vss cml_latch
xsi mi_p mi_n d_p d_n si_p si_n vbn vdd vss cml_latch
xmq q_p q_n d_n d_p mq_p mq_n vbn vdd vss cml_latch
xsq mq_p mq_n d_p d_n sq_p sq_n vbn vdd vss cml_latch
xlog si_p si_n sq_p sq_n up_p up_n dn_p dn_n vdd vss fd_logic
.ends fd

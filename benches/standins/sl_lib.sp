* Behavioural helpers for the lane's stand-ins (bench only, never in circuits/).
* CML levels as the conventions give them: high vdd, swing 0.35 V, so each
* output is vdd - 0.175 V +- 0.175 V; outputs leave through R-C (5 ps).
*
* sl_latch: transparent while ck_p > ck_n. State st (V, +-0.175) tracks the
*   limited input with a 4 ps time constant while transparent and regenerates
*   to its own sign while holding.
.subckt sl_latch d_p d_n ck_p ck_n q_p q_n vdd vss off=0
Bst vss st I={2.5m*((0.5+0.5*tanh((v(ck_p)-v(ck_n))/0.03))*(0.175*tanh((v(d_p)-v(d_n))/0.04)-v(st))
+ + (0.5-0.5*tanh((v(ck_p)-v(ck_n))/0.03))*(0.175*tanh(v(st)/0.04)-v(st))) + off}
Cst st vss 10f
Bq_p qi_p vss V={v(vdd)-0.175+v(st)}
Bq_n qi_n vss V={v(vdd)-0.175-v(st)}
Rq_p qi_p q_p 1k
Rq_n qi_n q_n 1k
Cq_p q_p vss 5f
Cq_n q_n vss 5f
.ends sl_latch
*
* sl_xor: y = a xor b on the signs of the differential inputs.
.subckt sl_xor a_p a_n b_p b_n y_p y_n vdd vss
Bx xo vss V={-0.175*tanh((v(a_p)-v(a_n))/0.04)*tanh((v(b_p)-v(b_n))/0.04)}
By_p yi_p vss V={v(vdd)-0.175+v(xo)}
By_n yi_n vss V={v(vdd)-0.175-v(xo)}
Ry_p yi_p y_p 1k
Ry_n yi_n y_n 1k
Cy_p y_p vss 5f
Cy_n y_n vss 5f
.ends sl_xor
*
* sl_c2c: CML to CMOS, out = vdd when in_p > in_n.
.subckt sl_c2c in_p in_n out vdd vss
Bo oi vss V={v(vdd)*(0.5+0.5*tanh((v(in_p)-v(in_n))/0.02))}
Ro oi out 1k
Co out vss 5f
.ends sl_c2c
*
* sl_ff: master-slave flip-flop on sl_latch, takes d at the rising ck_p - ck_n.
.subckt sl_ff d_p d_n ck_p ck_n q_p q_n vdd vss
Xm d_p d_n ck_n ck_p m_p m_n vdd vss sl_latch
Xs m_p m_n ck_p ck_n q_p q_n vdd vss sl_latch
.ends sl_ff

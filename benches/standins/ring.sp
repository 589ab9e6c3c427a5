* ring stand-in: a quadrature oscillator (two integrators with amplitude
* control) whose frequency is set by the band code and vctrl:
*   f = (3.4 GHz + 0.1 GHz * band) * (1 + 0.25 /V * (v(vc_p) - v(vc_n)))
*   x = cos(phase), y = sin(phase); I from x, Q from y (Q lags I by 90 deg).
* The state nodes are x and y (.ic on xlane.xring.x / .y sets the phase).
* ports: vc_p:I vc_n:I band3:I band2:I band1:I band0:I i_p:O i_n:O q_p:O q_n:O
*        vbn:I vdd:B vss:B
.subckt ring vc_p vc_n band3 band2 band1 band0 i_p i_n q_p q_n vbn vdd vss
Bf fr vss V={(3.4+0.1*(8*(0.5+0.5*tanh((v(band3)-0.5*v(vdd))/0.02))
+ + 4*(0.5+0.5*tanh((v(band2)-0.5*v(vdd))/0.02)) + 2*(0.5+0.5*tanh((v(band1)-0.5*v(vdd))/0.02))
+ + (0.5+0.5*tanh((v(band0)-0.5*v(vdd))/0.02))))*(1+0.25*(v(vc_p)-v(vc_n)))}
Bx vss x I={1e-12*(-6.283185307e9*v(fr)*v(y) + 1e9*(1-v(x)*v(x)-v(y)*v(y))*v(x))}
By vss y I={1e-12*( 6.283185307e9*v(fr)*v(x) + 1e9*(1-v(x)*v(x)-v(y)*v(y))*v(y))}
Cx x vss 1p
Cy y vss 1p
Bi_p ii_p vss V={v(vdd)-0.175+0.175*tanh(3*v(x))}
Bi_n ii_n vss V={v(vdd)-0.175-0.175*tanh(3*v(x))}
Bq_p qi_p vss V={v(vdd)-0.175+0.175*tanh(3*v(y))}
Bq_n qi_n vss V={v(vdd)-0.175-0.175*tanh(3*v(y))}
Ri_p ii_p i_p 1k
Ri_n ii_n i_n 1k
Rq_p qi_p q_p 1k
Rq_n qi_n q_n 1k
Ci_p i_p vss 3f
Ci_n i_n vss 3f
Cq_p q_p vss 3f
Cq_n q_n vss 3f
.ends ring

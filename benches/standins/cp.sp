* cp stand-in: differential switched-current pump with an ideal CMFB.
*   up (up_p > up_n) pushes nup * 10 uA into out_p and pulls it from out_n;
*   dn the reverse with ndn * 10 uA (the parameter names of circuits/cp.sp); en (CMOS) gates both; the common mode is pulled to vdd/2.
* ports: up_p:I up_n:I dn_p:I dn_n:I en:I out_p:O out_n:O vbn:I vdd:B vss:B
.subckt cp up_p up_n dn_p dn_n en out_p out_n vbt vbn vdd vss nup=2 ndn=1
Bo vss out_p I={(0.5+0.5*tanh((v(en)-0.5*v(vdd))/0.02))*(nup*10u*(0.5+0.5*tanh((v(up_p)-v(up_n))/0.03))
+ - ndn*10u*(0.5+0.5*tanh((v(dn_p)-v(dn_n))/0.03)))}
Bon out_n vss I={(0.5+0.5*tanh((v(en)-0.5*v(vdd))/0.02))*(nup*10u*(0.5+0.5*tanh((v(up_p)-v(up_n))/0.03))
+ - ndn*10u*(0.5+0.5*tanh((v(dn_p)-v(dn_n))/0.03)))}
Bcm_p vss out_p I={20u*(0.5*v(vdd)-0.5*(v(out_p)+v(out_n)))}
Bcm_n vss out_n I={20u*(0.5*v(vdd)-0.5*(v(out_p)+v(out_n)))}
.ends cp

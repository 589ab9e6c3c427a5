* bias: placeholder
.subckt bias iref vbn vdd vss
Ndio vbn vbn vss vss nmos_slvt l=20n nfin=20
Cw vbn vss {cwire*wscale}
.ends bias

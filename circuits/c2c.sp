* c2c: CML to CMOS converter. A differential pair with a PMOS current-mirror
* load turns the CML pair into one single-ended node (amp), two inverters
* square it to the rails.
*
*   vdd ---+-----------+------------+-------+
*        Nmir_d(diode) Nmir_o     Ninv1_p  Ninv2_p
*          |-----------+ amp ----+--|  x1 --|--- out
*        Nin_p        Nin_n      Ninv1_n   Ninv2_n
*          +--- tail --+
*             Ntail (gate vdd)
*
* ports: in_p:I in_n:I out:O vdd:B vss:B
*
* DC coupled on purpose: the 1:4 outputs carry PRBS runs (up to 7 equal
* bits, 3.5 ns at 2 Gb/s) and ck2 has to start at power-up; a coupling
* capacitor would let the level drift with the data's run lengths and need a
* large RC. out is high when in_p > in_n.
* The port list has no vbn, so the tail is an nmos_lvt with its gate on vdd
* (a triode current source, ~40 uA at tt): the only tail in the IP not on
* vbn; its current moves with process and supply (see corners).
* operating point (schematic, tt; run: benches/cml.py --corner tt --check
*   deser): input CM ~0.53 V, 0.35 V swing; amp swings ~0.1-0.6 V around the
*   first inverter's trip point ~0.35 V; out rail to rail at 2 GHz into the
*   RTL's load (1 fF + a flip-flop input); 47 uA from vdd at 2 GHz
*   (benches/cml.py --corner tt --check current).
* sizes:
*   Nin nfin=4, Nmir nfin=4: mirror output rests near vdd - Vsg(p) ~0.35 V,
*     the trip point of the first inverter, so the duty cycle stays near 50 %.
*   Ntail nfin=3 gate vdd: its Vds ~0.1 V; current enough for ~10 ps edges
*     at amp (inverter gate ~0.2 fF).
*   Ninv1 p/n nfin=2/2, Ninv2 p/n nfin=4/3: taper for a ~2 fF load; the
*     PMOS/NMOS ratio sets the duty cycle (tuned at tt).
* corners: the tail current and the mirror's rest level move with process
*   and temperature; duty cycle measured at slow and fast in the bench.
.subckt c2c in_p in_n out vdd vss
Nin_p mir in_p tail vss nmos_lvt l=20n nfin=4
Nin_n amp in_n tail vss nmos_lvt l=20n nfin=4
Nmir_d mir mir vdd vdd pmos_lvt l=20n nfin=4
Nmir_o amp mir vdd vdd pmos_lvt l=20n nfin=4
Ntail tail vdd vss vss nmos_lvt l=20n nfin=3
Ninv1_p x1 amp vdd vdd pmos_lvt l=20n nfin=2
Ninv1_n x1 amp vss vss nmos_lvt l=20n nfin=2
Ninv2_p out x1 vdd vdd pmos_lvt l=20n nfin=4
Ninv2_n out x1 vss vss nmos_lvt l=20n nfin=3
Cw_amp amp vss {cwire*wscale}
Cw_mir mir vss {cwire*wscale}
Cw_tail tail vss {cwire*wscale}
Cw_x1 x1 vss {cwire*wscale}
Cw_out out vss {cwire*wscale}
.ends c2c

* channel: GENERATED FILE, do not edit. Made by
*   python3 -m model.channel --write benches/channel_ladder.sp
* from the Python model model/channel.py (its constants and ladder_fit).
*
* The project's own channel model (not part of the IP): an organic
* package route plus a short board route, one uncoupled line per leg
* of the differential pair, 50 ohm single-ended (100 ohm differential).
* Each leg: a lumped RLGC ladder that carries the loss (delay taken out)
* and a lossless T line behind it that carries the delay:
*
*   in -[Z/2]-+-[Z]-+- ... -+-[Z/2]- mid ==T(Z0, TD)== out
*             Y     Y       Y
*            vss   vss     vss
*
*   Z = R0 + L0 + sum of (Rk || Lk)     skin effect: R rising ~sqrt(f), ~f
*   Y = C0 + sum of (Rk' + Ck')         conductance rising with f
*   Rk' = Z0^2/Rk, Ck' = Lk/Z0^2, C0 = L0/Z0^2: R/L = G/C in every
*   section (distortionless condition), so the ladder stays matched.
*
* ports: in_p:I in_n:I out_p:O out_n:O vss:B
* sections 10, ladder delay 10 ps, T line 1176.41 ps at 50 ohm, DC resistance 8.605 ohm per leg
* model (model/channel.py): loss 8.382 dB at 4 GHz, lossless delay 1218.13 ps;
* 1-UI pulse (125 ps, 30 ps edges): peak 1247.9 ps after the input pulse's centre, 0.582 of the launched height.
* the channel is the same at every corner: no rscale/cscale here.
*
.subckt channel in_p in_n out_p out_n vss
* ---- leg p
R0_p0 in_p zp0_0 4.302300e-01
Rb1_p0 zp0_0 zp0_1 9.518013e-02
Lb1_p0 zp0_0 zp0_1 2.663590e-09
Rb4_p0 zp0_1 zp0_2 6.161999e-02
Lb4_p0 zp0_1 zp0_2 2.531100e-10
Rb5_p0 zp0_2 zp0_3 8.054978e-02
Lb5_p0 zp0_2 zp0_3 1.745317e-10
Rb7_p0 zp0_3 zp0_4 3.001223e-01
Lb7_p0 zp0_3 zp0_4 1.809475e-10
Rb9_p0 zp0_4 zp0_5 2.130340e-01
Lb9_p0 zp0_4 zp0_5 3.573945e-11
Rb10_p0 zp0_5 zp0_6 8.617137e-01
Lb10_p0 zp0_5 zp0_6 7.625777e-11
Rb12_p0 zp0_6 zp0_7 1.710485e+00
Lb12_p0 zp0_6 zp0_7 4.211965e-11
Rb13_p0 zp0_7 zp0_8 1.694378e+00
Lb13_p0 zp0_7 zp0_8 2.200889e-11
Rb15_p0 zp0_8 zp0_9 1.173860e+01
Lb15_p0 zp0_8 zp0_9 4.242760e-11
Rb16_p0 zp0_9 zp0_10 6.181071e+00
Lb16_p0 zp0_9 zp0_10 1.178469e-11
L0_p0 zp0_10 sp1 2.500000e-11
R0_p1 sp1 zp1_0 8.604600e-01
Rb1_p1 zp1_0 zp1_1 1.903603e-01
Lb1_p1 zp1_0 zp1_1 5.327180e-09
Rb4_p1 zp1_1 zp1_2 1.232400e-01
Lb4_p1 zp1_1 zp1_2 5.062201e-10
Rb5_p1 zp1_2 zp1_3 1.610996e-01
Lb5_p1 zp1_2 zp1_3 3.490634e-10
Rb7_p1 zp1_3 zp1_4 6.002445e-01
Lb7_p1 zp1_3 zp1_4 3.618951e-10
Rb9_p1 zp1_4 zp1_5 4.260681e-01
Lb9_p1 zp1_4 zp1_5 7.147890e-11
Rb10_p1 zp1_5 zp1_6 1.723427e+00
Lb10_p1 zp1_5 zp1_6 1.525155e-10
Rb12_p1 zp1_6 zp1_7 3.420970e+00
Lb12_p1 zp1_6 zp1_7 8.423931e-11
Rb13_p1 zp1_7 zp1_8 3.388757e+00
Lb13_p1 zp1_7 zp1_8 4.401778e-11
Rb15_p1 zp1_8 zp1_9 2.347720e+01
Lb15_p1 zp1_8 zp1_9 8.485520e-11
Rb16_p1 zp1_9 zp1_10 1.236214e+01
Lb16_p1 zp1_9 zp1_10 2.356938e-11
L0_p1 zp1_10 sp2 5.000000e-11
R0_p2 sp2 zp2_0 8.604600e-01
Rb1_p2 zp2_0 zp2_1 1.903603e-01
Lb1_p2 zp2_0 zp2_1 5.327180e-09
Rb4_p2 zp2_1 zp2_2 1.232400e-01
Lb4_p2 zp2_1 zp2_2 5.062201e-10
Rb5_p2 zp2_2 zp2_3 1.610996e-01
Lb5_p2 zp2_2 zp2_3 3.490634e-10
Rb7_p2 zp2_3 zp2_4 6.002445e-01
Lb7_p2 zp2_3 zp2_4 3.618951e-10
Rb9_p2 zp2_4 zp2_5 4.260681e-01
Lb9_p2 zp2_4 zp2_5 7.147890e-11
Rb10_p2 zp2_5 zp2_6 1.723427e+00
Lb10_p2 zp2_5 zp2_6 1.525155e-10
Rb12_p2 zp2_6 zp2_7 3.420970e+00
Lb12_p2 zp2_6 zp2_7 8.423931e-11
Rb13_p2 zp2_7 zp2_8 3.388757e+00
Lb13_p2 zp2_7 zp2_8 4.401778e-11
Rb15_p2 zp2_8 zp2_9 2.347720e+01
Lb15_p2 zp2_8 zp2_9 8.485520e-11
Rb16_p2 zp2_9 zp2_10 1.236214e+01
Lb16_p2 zp2_9 zp2_10 2.356938e-11
L0_p2 zp2_10 sp3 5.000000e-11
R0_p3 sp3 zp3_0 8.604600e-01
Rb1_p3 zp3_0 zp3_1 1.903603e-01
Lb1_p3 zp3_0 zp3_1 5.327180e-09
Rb4_p3 zp3_1 zp3_2 1.232400e-01
Lb4_p3 zp3_1 zp3_2 5.062201e-10
Rb5_p3 zp3_2 zp3_3 1.610996e-01
Lb5_p3 zp3_2 zp3_3 3.490634e-10
Rb7_p3 zp3_3 zp3_4 6.002445e-01
Lb7_p3 zp3_3 zp3_4 3.618951e-10
Rb9_p3 zp3_4 zp3_5 4.260681e-01
Lb9_p3 zp3_4 zp3_5 7.147890e-11
Rb10_p3 zp3_5 zp3_6 1.723427e+00
Lb10_p3 zp3_5 zp3_6 1.525155e-10
Rb12_p3 zp3_6 zp3_7 3.420970e+00
Lb12_p3 zp3_6 zp3_7 8.423931e-11
Rb13_p3 zp3_7 zp3_8 3.388757e+00
Lb13_p3 zp3_7 zp3_8 4.401778e-11
Rb15_p3 zp3_8 zp3_9 2.347720e+01
Lb15_p3 zp3_8 zp3_9 8.485520e-11
Rb16_p3 zp3_9 zp3_10 1.236214e+01
Lb16_p3 zp3_9 zp3_10 2.356938e-11
L0_p3 zp3_10 sp4 5.000000e-11
R0_p4 sp4 zp4_0 8.604600e-01
Rb1_p4 zp4_0 zp4_1 1.903603e-01
Lb1_p4 zp4_0 zp4_1 5.327180e-09
Rb4_p4 zp4_1 zp4_2 1.232400e-01
Lb4_p4 zp4_1 zp4_2 5.062201e-10
Rb5_p4 zp4_2 zp4_3 1.610996e-01
Lb5_p4 zp4_2 zp4_3 3.490634e-10
Rb7_p4 zp4_3 zp4_4 6.002445e-01
Lb7_p4 zp4_3 zp4_4 3.618951e-10
Rb9_p4 zp4_4 zp4_5 4.260681e-01
Lb9_p4 zp4_4 zp4_5 7.147890e-11
Rb10_p4 zp4_5 zp4_6 1.723427e+00
Lb10_p4 zp4_5 zp4_6 1.525155e-10
Rb12_p4 zp4_6 zp4_7 3.420970e+00
Lb12_p4 zp4_6 zp4_7 8.423931e-11
Rb13_p4 zp4_7 zp4_8 3.388757e+00
Lb13_p4 zp4_7 zp4_8 4.401778e-11
Rb15_p4 zp4_8 zp4_9 2.347720e+01
Lb15_p4 zp4_8 zp4_9 8.485520e-11
Rb16_p4 zp4_9 zp4_10 1.236214e+01
Lb16_p4 zp4_9 zp4_10 2.356938e-11
L0_p4 zp4_10 sp5 5.000000e-11
R0_p5 sp5 zp5_0 8.604600e-01
Rb1_p5 zp5_0 zp5_1 1.903603e-01
Lb1_p5 zp5_0 zp5_1 5.327180e-09
Rb4_p5 zp5_1 zp5_2 1.232400e-01
Lb4_p5 zp5_1 zp5_2 5.062201e-10
Rb5_p5 zp5_2 zp5_3 1.610996e-01
Lb5_p5 zp5_2 zp5_3 3.490634e-10
Rb7_p5 zp5_3 zp5_4 6.002445e-01
Lb7_p5 zp5_3 zp5_4 3.618951e-10
Rb9_p5 zp5_4 zp5_5 4.260681e-01
Lb9_p5 zp5_4 zp5_5 7.147890e-11
Rb10_p5 zp5_5 zp5_6 1.723427e+00
Lb10_p5 zp5_5 zp5_6 1.525155e-10
Rb12_p5 zp5_6 zp5_7 3.420970e+00
Lb12_p5 zp5_6 zp5_7 8.423931e-11
Rb13_p5 zp5_7 zp5_8 3.388757e+00
Lb13_p5 zp5_7 zp5_8 4.401778e-11
Rb15_p5 zp5_8 zp5_9 2.347720e+01
Lb15_p5 zp5_8 zp5_9 8.485520e-11
Rb16_p5 zp5_9 zp5_10 1.236214e+01
Lb16_p5 zp5_9 zp5_10 2.356938e-11
L0_p5 zp5_10 sp6 5.000000e-11
R0_p6 sp6 zp6_0 8.604600e-01
Rb1_p6 zp6_0 zp6_1 1.903603e-01
Lb1_p6 zp6_0 zp6_1 5.327180e-09
Rb4_p6 zp6_1 zp6_2 1.232400e-01
Lb4_p6 zp6_1 zp6_2 5.062201e-10
Rb5_p6 zp6_2 zp6_3 1.610996e-01
Lb5_p6 zp6_2 zp6_3 3.490634e-10
Rb7_p6 zp6_3 zp6_4 6.002445e-01
Lb7_p6 zp6_3 zp6_4 3.618951e-10
Rb9_p6 zp6_4 zp6_5 4.260681e-01
Lb9_p6 zp6_4 zp6_5 7.147890e-11
Rb10_p6 zp6_5 zp6_6 1.723427e+00
Lb10_p6 zp6_5 zp6_6 1.525155e-10
Rb12_p6 zp6_6 zp6_7 3.420970e+00
Lb12_p6 zp6_6 zp6_7 8.423931e-11
Rb13_p6 zp6_7 zp6_8 3.388757e+00
Lb13_p6 zp6_7 zp6_8 4.401778e-11
Rb15_p6 zp6_8 zp6_9 2.347720e+01
Lb15_p6 zp6_8 zp6_9 8.485520e-11
Rb16_p6 zp6_9 zp6_10 1.236214e+01
Lb16_p6 zp6_9 zp6_10 2.356938e-11
L0_p6 zp6_10 sp7 5.000000e-11
R0_p7 sp7 zp7_0 8.604600e-01
Rb1_p7 zp7_0 zp7_1 1.903603e-01
Lb1_p7 zp7_0 zp7_1 5.327180e-09
Rb4_p7 zp7_1 zp7_2 1.232400e-01
Lb4_p7 zp7_1 zp7_2 5.062201e-10
Rb5_p7 zp7_2 zp7_3 1.610996e-01
Lb5_p7 zp7_2 zp7_3 3.490634e-10
Rb7_p7 zp7_3 zp7_4 6.002445e-01
Lb7_p7 zp7_3 zp7_4 3.618951e-10
Rb9_p7 zp7_4 zp7_5 4.260681e-01
Lb9_p7 zp7_4 zp7_5 7.147890e-11
Rb10_p7 zp7_5 zp7_6 1.723427e+00
Lb10_p7 zp7_5 zp7_6 1.525155e-10
Rb12_p7 zp7_6 zp7_7 3.420970e+00
Lb12_p7 zp7_6 zp7_7 8.423931e-11
Rb13_p7 zp7_7 zp7_8 3.388757e+00
Lb13_p7 zp7_7 zp7_8 4.401778e-11
Rb15_p7 zp7_8 zp7_9 2.347720e+01
Lb15_p7 zp7_8 zp7_9 8.485520e-11
Rb16_p7 zp7_9 zp7_10 1.236214e+01
Lb16_p7 zp7_9 zp7_10 2.356938e-11
L0_p7 zp7_10 sp8 5.000000e-11
R0_p8 sp8 zp8_0 8.604600e-01
Rb1_p8 zp8_0 zp8_1 1.903603e-01
Lb1_p8 zp8_0 zp8_1 5.327180e-09
Rb4_p8 zp8_1 zp8_2 1.232400e-01
Lb4_p8 zp8_1 zp8_2 5.062201e-10
Rb5_p8 zp8_2 zp8_3 1.610996e-01
Lb5_p8 zp8_2 zp8_3 3.490634e-10
Rb7_p8 zp8_3 zp8_4 6.002445e-01
Lb7_p8 zp8_3 zp8_4 3.618951e-10
Rb9_p8 zp8_4 zp8_5 4.260681e-01
Lb9_p8 zp8_4 zp8_5 7.147890e-11
Rb10_p8 zp8_5 zp8_6 1.723427e+00
Lb10_p8 zp8_5 zp8_6 1.525155e-10
Rb12_p8 zp8_6 zp8_7 3.420970e+00
Lb12_p8 zp8_6 zp8_7 8.423931e-11
Rb13_p8 zp8_7 zp8_8 3.388757e+00
Lb13_p8 zp8_7 zp8_8 4.401778e-11
Rb15_p8 zp8_8 zp8_9 2.347720e+01
Lb15_p8 zp8_8 zp8_9 8.485520e-11
Rb16_p8 zp8_9 zp8_10 1.236214e+01
Lb16_p8 zp8_9 zp8_10 2.356938e-11
L0_p8 zp8_10 sp9 5.000000e-11
R0_p9 sp9 zp9_0 8.604600e-01
Rb1_p9 zp9_0 zp9_1 1.903603e-01
Lb1_p9 zp9_0 zp9_1 5.327180e-09
Rb4_p9 zp9_1 zp9_2 1.232400e-01
Lb4_p9 zp9_1 zp9_2 5.062201e-10
Rb5_p9 zp9_2 zp9_3 1.610996e-01
Lb5_p9 zp9_2 zp9_3 3.490634e-10
Rb7_p9 zp9_3 zp9_4 6.002445e-01
Lb7_p9 zp9_3 zp9_4 3.618951e-10
Rb9_p9 zp9_4 zp9_5 4.260681e-01
Lb9_p9 zp9_4 zp9_5 7.147890e-11
Rb10_p9 zp9_5 zp9_6 1.723427e+00
Lb10_p9 zp9_5 zp9_6 1.525155e-10
Rb12_p9 zp9_6 zp9_7 3.420970e+00
Lb12_p9 zp9_6 zp9_7 8.423931e-11
Rb13_p9 zp9_7 zp9_8 3.388757e+00
Lb13_p9 zp9_7 zp9_8 4.401778e-11
Rb15_p9 zp9_8 zp9_9 2.347720e+01
Lb15_p9 zp9_8 zp9_9 8.485520e-11
Rb16_p9 zp9_9 zp9_10 1.236214e+01
Lb16_p9 zp9_9 zp9_10 2.356938e-11
L0_p9 zp9_10 sp10 5.000000e-11
R0_p10 sp10 zp10_0 4.302300e-01
Rb1_p10 zp10_0 zp10_1 9.518013e-02
Lb1_p10 zp10_0 zp10_1 2.663590e-09
Rb4_p10 zp10_1 zp10_2 6.161999e-02
Lb4_p10 zp10_1 zp10_2 2.531100e-10
Rb5_p10 zp10_2 zp10_3 8.054978e-02
Lb5_p10 zp10_2 zp10_3 1.745317e-10
Rb7_p10 zp10_3 zp10_4 3.001223e-01
Lb7_p10 zp10_3 zp10_4 1.809475e-10
Rb9_p10 zp10_4 zp10_5 2.130340e-01
Lb9_p10 zp10_4 zp10_5 3.573945e-11
Rb10_p10 zp10_5 zp10_6 8.617137e-01
Lb10_p10 zp10_5 zp10_6 7.625777e-11
Rb12_p10 zp10_6 zp10_7 1.710485e+00
Lb12_p10 zp10_6 zp10_7 4.211965e-11
Rb13_p10 zp10_7 zp10_8 1.694378e+00
Lb13_p10 zp10_7 zp10_8 2.200889e-11
Rb15_p10 zp10_8 zp10_9 1.173860e+01
Lb15_p10 zp10_8 zp10_9 4.242760e-11
Rb16_p10 zp10_9 zp10_10 6.181071e+00
Lb16_p10 zp10_9 zp10_10 1.178469e-11
L0_p10 zp10_10 mid_p 2.500000e-11
C0_p1 sp1 vss 2.000000e-14
Rg1_p1 sp1 gp1_1 1.313299e+04
Cg1_p1 gp1_1 vss 2.130872e-12
Rg4_p1 sp1 gp1_4 2.028563e+04
Cg4_p1 gp1_4 vss 2.024880e-13
Rg5_p1 sp1 gp1_5 1.551835e+04
Cg5_p1 gp1_5 vss 1.396254e-13
Rg7_p1 sp1 gp1_7 4.164969e+03
Cg7_p1 gp1_7 vss 1.447580e-13
Rg9_p1 sp1 gp1_9 5.867607e+03
Cg9_p1 gp1_9 vss 2.859156e-14
Rg10_p1 sp1 gp1_10 1.450598e+03
Cg10_p1 gp1_10 vss 6.100621e-14
Rg12_p1 sp1 gp1_12 7.307869e+02
Cg12_p1 gp1_12 vss 3.369572e-14
Rg13_p1 sp1 gp1_13 7.377337e+02
Cg13_p1 gp1_13 vss 1.760711e-14
Rg15_p1 sp1 gp1_15 1.064863e+02
Cg15_p1 gp1_15 vss 3.394208e-14
Rg16_p1 sp1 gp1_16 2.022303e+02
Cg16_p1 gp1_16 vss 9.427752e-15
C0_p2 sp2 vss 2.000000e-14
Rg1_p2 sp2 gp2_1 1.313299e+04
Cg1_p2 gp2_1 vss 2.130872e-12
Rg4_p2 sp2 gp2_4 2.028563e+04
Cg4_p2 gp2_4 vss 2.024880e-13
Rg5_p2 sp2 gp2_5 1.551835e+04
Cg5_p2 gp2_5 vss 1.396254e-13
Rg7_p2 sp2 gp2_7 4.164969e+03
Cg7_p2 gp2_7 vss 1.447580e-13
Rg9_p2 sp2 gp2_9 5.867607e+03
Cg9_p2 gp2_9 vss 2.859156e-14
Rg10_p2 sp2 gp2_10 1.450598e+03
Cg10_p2 gp2_10 vss 6.100621e-14
Rg12_p2 sp2 gp2_12 7.307869e+02
Cg12_p2 gp2_12 vss 3.369572e-14
Rg13_p2 sp2 gp2_13 7.377337e+02
Cg13_p2 gp2_13 vss 1.760711e-14
Rg15_p2 sp2 gp2_15 1.064863e+02
Cg15_p2 gp2_15 vss 3.394208e-14
Rg16_p2 sp2 gp2_16 2.022303e+02
Cg16_p2 gp2_16 vss 9.427752e-15
C0_p3 sp3 vss 2.000000e-14
Rg1_p3 sp3 gp3_1 1.313299e+04
Cg1_p3 gp3_1 vss 2.130872e-12
Rg4_p3 sp3 gp3_4 2.028563e+04
Cg4_p3 gp3_4 vss 2.024880e-13
Rg5_p3 sp3 gp3_5 1.551835e+04
Cg5_p3 gp3_5 vss 1.396254e-13
Rg7_p3 sp3 gp3_7 4.164969e+03
Cg7_p3 gp3_7 vss 1.447580e-13
Rg9_p3 sp3 gp3_9 5.867607e+03
Cg9_p3 gp3_9 vss 2.859156e-14
Rg10_p3 sp3 gp3_10 1.450598e+03
Cg10_p3 gp3_10 vss 6.100621e-14
Rg12_p3 sp3 gp3_12 7.307869e+02
Cg12_p3 gp3_12 vss 3.369572e-14
Rg13_p3 sp3 gp3_13 7.377337e+02
Cg13_p3 gp3_13 vss 1.760711e-14
Rg15_p3 sp3 gp3_15 1.064863e+02
Cg15_p3 gp3_15 vss 3.394208e-14
Rg16_p3 sp3 gp3_16 2.022303e+02
Cg16_p3 gp3_16 vss 9.427752e-15
C0_p4 sp4 vss 2.000000e-14
Rg1_p4 sp4 gp4_1 1.313299e+04
Cg1_p4 gp4_1 vss 2.130872e-12
Rg4_p4 sp4 gp4_4 2.028563e+04
Cg4_p4 gp4_4 vss 2.024880e-13
Rg5_p4 sp4 gp4_5 1.551835e+04
Cg5_p4 gp4_5 vss 1.396254e-13
Rg7_p4 sp4 gp4_7 4.164969e+03
Cg7_p4 gp4_7 vss 1.447580e-13
Rg9_p4 sp4 gp4_9 5.867607e+03
Cg9_p4 gp4_9 vss 2.859156e-14
Rg10_p4 sp4 gp4_10 1.450598e+03
Cg10_p4 gp4_10 vss 6.100621e-14
Rg12_p4 sp4 gp4_12 7.307869e+02
Cg12_p4 gp4_12 vss 3.369572e-14
Rg13_p4 sp4 gp4_13 7.377337e+02
Cg13_p4 gp4_13 vss 1.760711e-14
Rg15_p4 sp4 gp4_15 1.064863e+02
Cg15_p4 gp4_15 vss 3.394208e-14
Rg16_p4 sp4 gp4_16 2.022303e+02
Cg16_p4 gp4_16 vss 9.427752e-15
C0_p5 sp5 vss 2.000000e-14
Rg1_p5 sp5 gp5_1 1.313299e+04
Cg1_p5 gp5_1 vss 2.130872e-12
Rg4_p5 sp5 gp5_4 2.028563e+04
Cg4_p5 gp5_4 vss 2.024880e-13
Rg5_p5 sp5 gp5_5 1.551835e+04
Cg5_p5 gp5_5 vss 1.396254e-13
Rg7_p5 sp5 gp5_7 4.164969e+03
Cg7_p5 gp5_7 vss 1.447580e-13
Rg9_p5 sp5 gp5_9 5.867607e+03
Cg9_p5 gp5_9 vss 2.859156e-14
Rg10_p5 sp5 gp5_10 1.450598e+03
Cg10_p5 gp5_10 vss 6.100621e-14
Rg12_p5 sp5 gp5_12 7.307869e+02
Cg12_p5 gp5_12 vss 3.369572e-14
Rg13_p5 sp5 gp5_13 7.377337e+02
Cg13_p5 gp5_13 vss 1.760711e-14
Rg15_p5 sp5 gp5_15 1.064863e+02
Cg15_p5 gp5_15 vss 3.394208e-14
Rg16_p5 sp5 gp5_16 2.022303e+02
Cg16_p5 gp5_16 vss 9.427752e-15
C0_p6 sp6 vss 2.000000e-14
Rg1_p6 sp6 gp6_1 1.313299e+04
Cg1_p6 gp6_1 vss 2.130872e-12
Rg4_p6 sp6 gp6_4 2.028563e+04
Cg4_p6 gp6_4 vss 2.024880e-13
Rg5_p6 sp6 gp6_5 1.551835e+04
Cg5_p6 gp6_5 vss 1.396254e-13
Rg7_p6 sp6 gp6_7 4.164969e+03
Cg7_p6 gp6_7 vss 1.447580e-13
Rg9_p6 sp6 gp6_9 5.867607e+03
Cg9_p6 gp6_9 vss 2.859156e-14
Rg10_p6 sp6 gp6_10 1.450598e+03
Cg10_p6 gp6_10 vss 6.100621e-14
Rg12_p6 sp6 gp6_12 7.307869e+02
Cg12_p6 gp6_12 vss 3.369572e-14
Rg13_p6 sp6 gp6_13 7.377337e+02
Cg13_p6 gp6_13 vss 1.760711e-14
Rg15_p6 sp6 gp6_15 1.064863e+02
Cg15_p6 gp6_15 vss 3.394208e-14
Rg16_p6 sp6 gp6_16 2.022303e+02
Cg16_p6 gp6_16 vss 9.427752e-15
C0_p7 sp7 vss 2.000000e-14
Rg1_p7 sp7 gp7_1 1.313299e+04
Cg1_p7 gp7_1 vss 2.130872e-12
Rg4_p7 sp7 gp7_4 2.028563e+04
Cg4_p7 gp7_4 vss 2.024880e-13
Rg5_p7 sp7 gp7_5 1.551835e+04
Cg5_p7 gp7_5 vss 1.396254e-13
Rg7_p7 sp7 gp7_7 4.164969e+03
Cg7_p7 gp7_7 vss 1.447580e-13
Rg9_p7 sp7 gp7_9 5.867607e+03
Cg9_p7 gp7_9 vss 2.859156e-14
Rg10_p7 sp7 gp7_10 1.450598e+03
Cg10_p7 gp7_10 vss 6.100621e-14
Rg12_p7 sp7 gp7_12 7.307869e+02
Cg12_p7 gp7_12 vss 3.369572e-14
Rg13_p7 sp7 gp7_13 7.377337e+02
Cg13_p7 gp7_13 vss 1.760711e-14
Rg15_p7 sp7 gp7_15 1.064863e+02
Cg15_p7 gp7_15 vss 3.394208e-14
Rg16_p7 sp7 gp7_16 2.022303e+02
Cg16_p7 gp7_16 vss 9.427752e-15
C0_p8 sp8 vss 2.000000e-14
Rg1_p8 sp8 gp8_1 1.313299e+04
Cg1_p8 gp8_1 vss 2.130872e-12
Rg4_p8 sp8 gp8_4 2.028563e+04
Cg4_p8 gp8_4 vss 2.024880e-13
Rg5_p8 sp8 gp8_5 1.551835e+04
Cg5_p8 gp8_5 vss 1.396254e-13
Rg7_p8 sp8 gp8_7 4.164969e+03
Cg7_p8 gp8_7 vss 1.447580e-13
Rg9_p8 sp8 gp8_9 5.867607e+03
Cg9_p8 gp8_9 vss 2.859156e-14
Rg10_p8 sp8 gp8_10 1.450598e+03
Cg10_p8 gp8_10 vss 6.100621e-14
Rg12_p8 sp8 gp8_12 7.307869e+02
Cg12_p8 gp8_12 vss 3.369572e-14
Rg13_p8 sp8 gp8_13 7.377337e+02
Cg13_p8 gp8_13 vss 1.760711e-14
Rg15_p8 sp8 gp8_15 1.064863e+02
Cg15_p8 gp8_15 vss 3.394208e-14
Rg16_p8 sp8 gp8_16 2.022303e+02
Cg16_p8 gp8_16 vss 9.427752e-15
C0_p9 sp9 vss 2.000000e-14
Rg1_p9 sp9 gp9_1 1.313299e+04
Cg1_p9 gp9_1 vss 2.130872e-12
Rg4_p9 sp9 gp9_4 2.028563e+04
Cg4_p9 gp9_4 vss 2.024880e-13
Rg5_p9 sp9 gp9_5 1.551835e+04
Cg5_p9 gp9_5 vss 1.396254e-13
Rg7_p9 sp9 gp9_7 4.164969e+03
Cg7_p9 gp9_7 vss 1.447580e-13
Rg9_p9 sp9 gp9_9 5.867607e+03
Cg9_p9 gp9_9 vss 2.859156e-14
Rg10_p9 sp9 gp9_10 1.450598e+03
Cg10_p9 gp9_10 vss 6.100621e-14
Rg12_p9 sp9 gp9_12 7.307869e+02
Cg12_p9 gp9_12 vss 3.369572e-14
Rg13_p9 sp9 gp9_13 7.377337e+02
Cg13_p9 gp9_13 vss 1.760711e-14
Rg15_p9 sp9 gp9_15 1.064863e+02
Cg15_p9 gp9_15 vss 3.394208e-14
Rg16_p9 sp9 gp9_16 2.022303e+02
Cg16_p9 gp9_16 vss 9.427752e-15
C0_p10 sp10 vss 2.000000e-14
Rg1_p10 sp10 gp10_1 1.313299e+04
Cg1_p10 gp10_1 vss 2.130872e-12
Rg4_p10 sp10 gp10_4 2.028563e+04
Cg4_p10 gp10_4 vss 2.024880e-13
Rg5_p10 sp10 gp10_5 1.551835e+04
Cg5_p10 gp10_5 vss 1.396254e-13
Rg7_p10 sp10 gp10_7 4.164969e+03
Cg7_p10 gp10_7 vss 1.447580e-13
Rg9_p10 sp10 gp10_9 5.867607e+03
Cg9_p10 gp10_9 vss 2.859156e-14
Rg10_p10 sp10 gp10_10 1.450598e+03
Cg10_p10 gp10_10 vss 6.100621e-14
Rg12_p10 sp10 gp10_12 7.307869e+02
Cg12_p10 gp10_12 vss 3.369572e-14
Rg13_p10 sp10 gp10_13 7.377337e+02
Cg13_p10 gp10_13 vss 1.760711e-14
Rg15_p10 sp10 gp10_15 1.064863e+02
Cg15_p10 gp10_15 vss 3.394208e-14
Rg16_p10 sp10 gp10_16 2.022303e+02
Cg16_p10 gp10_16 vss 9.427752e-15
Tdelay_p mid_p vss out_p vss z0=50 td=1.176408e-09 rel=10
* ---- leg n
R0_n0 in_n zn0_0 4.302300e-01
Rb1_n0 zn0_0 zn0_1 9.518013e-02
Lb1_n0 zn0_0 zn0_1 2.663590e-09
Rb4_n0 zn0_1 zn0_2 6.161999e-02
Lb4_n0 zn0_1 zn0_2 2.531100e-10
Rb5_n0 zn0_2 zn0_3 8.054978e-02
Lb5_n0 zn0_2 zn0_3 1.745317e-10
Rb7_n0 zn0_3 zn0_4 3.001223e-01
Lb7_n0 zn0_3 zn0_4 1.809475e-10
Rb9_n0 zn0_4 zn0_5 2.130340e-01
Lb9_n0 zn0_4 zn0_5 3.573945e-11
Rb10_n0 zn0_5 zn0_6 8.617137e-01
Lb10_n0 zn0_5 zn0_6 7.625777e-11
Rb12_n0 zn0_6 zn0_7 1.710485e+00
Lb12_n0 zn0_6 zn0_7 4.211965e-11
Rb13_n0 zn0_7 zn0_8 1.694378e+00
Lb13_n0 zn0_7 zn0_8 2.200889e-11
Rb15_n0 zn0_8 zn0_9 1.173860e+01
Lb15_n0 zn0_8 zn0_9 4.242760e-11
Rb16_n0 zn0_9 zn0_10 6.181071e+00
Lb16_n0 zn0_9 zn0_10 1.178469e-11
L0_n0 zn0_10 sn1 2.500000e-11
R0_n1 sn1 zn1_0 8.604600e-01
Rb1_n1 zn1_0 zn1_1 1.903603e-01
Lb1_n1 zn1_0 zn1_1 5.327180e-09
Rb4_n1 zn1_1 zn1_2 1.232400e-01
Lb4_n1 zn1_1 zn1_2 5.062201e-10
Rb5_n1 zn1_2 zn1_3 1.610996e-01
Lb5_n1 zn1_2 zn1_3 3.490634e-10
Rb7_n1 zn1_3 zn1_4 6.002445e-01
Lb7_n1 zn1_3 zn1_4 3.618951e-10
Rb9_n1 zn1_4 zn1_5 4.260681e-01
Lb9_n1 zn1_4 zn1_5 7.147890e-11
Rb10_n1 zn1_5 zn1_6 1.723427e+00
Lb10_n1 zn1_5 zn1_6 1.525155e-10
Rb12_n1 zn1_6 zn1_7 3.420970e+00
Lb12_n1 zn1_6 zn1_7 8.423931e-11
Rb13_n1 zn1_7 zn1_8 3.388757e+00
Lb13_n1 zn1_7 zn1_8 4.401778e-11
Rb15_n1 zn1_8 zn1_9 2.347720e+01
Lb15_n1 zn1_8 zn1_9 8.485520e-11
Rb16_n1 zn1_9 zn1_10 1.236214e+01
Lb16_n1 zn1_9 zn1_10 2.356938e-11
L0_n1 zn1_10 sn2 5.000000e-11
R0_n2 sn2 zn2_0 8.604600e-01
Rb1_n2 zn2_0 zn2_1 1.903603e-01
Lb1_n2 zn2_0 zn2_1 5.327180e-09
Rb4_n2 zn2_1 zn2_2 1.232400e-01
Lb4_n2 zn2_1 zn2_2 5.062201e-10
Rb5_n2 zn2_2 zn2_3 1.610996e-01
Lb5_n2 zn2_2 zn2_3 3.490634e-10
Rb7_n2 zn2_3 zn2_4 6.002445e-01
Lb7_n2 zn2_3 zn2_4 3.618951e-10
Rb9_n2 zn2_4 zn2_5 4.260681e-01
Lb9_n2 zn2_4 zn2_5 7.147890e-11
Rb10_n2 zn2_5 zn2_6 1.723427e+00
Lb10_n2 zn2_5 zn2_6 1.525155e-10
Rb12_n2 zn2_6 zn2_7 3.420970e+00
Lb12_n2 zn2_6 zn2_7 8.423931e-11
Rb13_n2 zn2_7 zn2_8 3.388757e+00
Lb13_n2 zn2_7 zn2_8 4.401778e-11
Rb15_n2 zn2_8 zn2_9 2.347720e+01
Lb15_n2 zn2_8 zn2_9 8.485520e-11
Rb16_n2 zn2_9 zn2_10 1.236214e+01
Lb16_n2 zn2_9 zn2_10 2.356938e-11
L0_n2 zn2_10 sn3 5.000000e-11
R0_n3 sn3 zn3_0 8.604600e-01
Rb1_n3 zn3_0 zn3_1 1.903603e-01
Lb1_n3 zn3_0 zn3_1 5.327180e-09
Rb4_n3 zn3_1 zn3_2 1.232400e-01
Lb4_n3 zn3_1 zn3_2 5.062201e-10
Rb5_n3 zn3_2 zn3_3 1.610996e-01
Lb5_n3 zn3_2 zn3_3 3.490634e-10
Rb7_n3 zn3_3 zn3_4 6.002445e-01
Lb7_n3 zn3_3 zn3_4 3.618951e-10
Rb9_n3 zn3_4 zn3_5 4.260681e-01
Lb9_n3 zn3_4 zn3_5 7.147890e-11
Rb10_n3 zn3_5 zn3_6 1.723427e+00
Lb10_n3 zn3_5 zn3_6 1.525155e-10
Rb12_n3 zn3_6 zn3_7 3.420970e+00
Lb12_n3 zn3_6 zn3_7 8.423931e-11
Rb13_n3 zn3_7 zn3_8 3.388757e+00
Lb13_n3 zn3_7 zn3_8 4.401778e-11
Rb15_n3 zn3_8 zn3_9 2.347720e+01
Lb15_n3 zn3_8 zn3_9 8.485520e-11
Rb16_n3 zn3_9 zn3_10 1.236214e+01
Lb16_n3 zn3_9 zn3_10 2.356938e-11
L0_n3 zn3_10 sn4 5.000000e-11
R0_n4 sn4 zn4_0 8.604600e-01
Rb1_n4 zn4_0 zn4_1 1.903603e-01
Lb1_n4 zn4_0 zn4_1 5.327180e-09
Rb4_n4 zn4_1 zn4_2 1.232400e-01
Lb4_n4 zn4_1 zn4_2 5.062201e-10
Rb5_n4 zn4_2 zn4_3 1.610996e-01
Lb5_n4 zn4_2 zn4_3 3.490634e-10
Rb7_n4 zn4_3 zn4_4 6.002445e-01
Lb7_n4 zn4_3 zn4_4 3.618951e-10
Rb9_n4 zn4_4 zn4_5 4.260681e-01
Lb9_n4 zn4_4 zn4_5 7.147890e-11
Rb10_n4 zn4_5 zn4_6 1.723427e+00
Lb10_n4 zn4_5 zn4_6 1.525155e-10
Rb12_n4 zn4_6 zn4_7 3.420970e+00
Lb12_n4 zn4_6 zn4_7 8.423931e-11
Rb13_n4 zn4_7 zn4_8 3.388757e+00
Lb13_n4 zn4_7 zn4_8 4.401778e-11
Rb15_n4 zn4_8 zn4_9 2.347720e+01
Lb15_n4 zn4_8 zn4_9 8.485520e-11
Rb16_n4 zn4_9 zn4_10 1.236214e+01
Lb16_n4 zn4_9 zn4_10 2.356938e-11
L0_n4 zn4_10 sn5 5.000000e-11
R0_n5 sn5 zn5_0 8.604600e-01
Rb1_n5 zn5_0 zn5_1 1.903603e-01
Lb1_n5 zn5_0 zn5_1 5.327180e-09
Rb4_n5 zn5_1 zn5_2 1.232400e-01
Lb4_n5 zn5_1 zn5_2 5.062201e-10
Rb5_n5 zn5_2 zn5_3 1.610996e-01
Lb5_n5 zn5_2 zn5_3 3.490634e-10
Rb7_n5 zn5_3 zn5_4 6.002445e-01
Lb7_n5 zn5_3 zn5_4 3.618951e-10
Rb9_n5 zn5_4 zn5_5 4.260681e-01
Lb9_n5 zn5_4 zn5_5 7.147890e-11
Rb10_n5 zn5_5 zn5_6 1.723427e+00
Lb10_n5 zn5_5 zn5_6 1.525155e-10
Rb12_n5 zn5_6 zn5_7 3.420970e+00
Lb12_n5 zn5_6 zn5_7 8.423931e-11
Rb13_n5 zn5_7 zn5_8 3.388757e+00
Lb13_n5 zn5_7 zn5_8 4.401778e-11
Rb15_n5 zn5_8 zn5_9 2.347720e+01
Lb15_n5 zn5_8 zn5_9 8.485520e-11
Rb16_n5 zn5_9 zn5_10 1.236214e+01
Lb16_n5 zn5_9 zn5_10 2.356938e-11
L0_n5 zn5_10 sn6 5.000000e-11
R0_n6 sn6 zn6_0 8.604600e-01
Rb1_n6 zn6_0 zn6_1 1.903603e-01
Lb1_n6 zn6_0 zn6_1 5.327180e-09
Rb4_n6 zn6_1 zn6_2 1.232400e-01
Lb4_n6 zn6_1 zn6_2 5.062201e-10
Rb5_n6 zn6_2 zn6_3 1.610996e-01
Lb5_n6 zn6_2 zn6_3 3.490634e-10
Rb7_n6 zn6_3 zn6_4 6.002445e-01
Lb7_n6 zn6_3 zn6_4 3.618951e-10
Rb9_n6 zn6_4 zn6_5 4.260681e-01
Lb9_n6 zn6_4 zn6_5 7.147890e-11
Rb10_n6 zn6_5 zn6_6 1.723427e+00
Lb10_n6 zn6_5 zn6_6 1.525155e-10
Rb12_n6 zn6_6 zn6_7 3.420970e+00
Lb12_n6 zn6_6 zn6_7 8.423931e-11
Rb13_n6 zn6_7 zn6_8 3.388757e+00
Lb13_n6 zn6_7 zn6_8 4.401778e-11
Rb15_n6 zn6_8 zn6_9 2.347720e+01
Lb15_n6 zn6_8 zn6_9 8.485520e-11
Rb16_n6 zn6_9 zn6_10 1.236214e+01
Lb16_n6 zn6_9 zn6_10 2.356938e-11
L0_n6 zn6_10 sn7 5.000000e-11
R0_n7 sn7 zn7_0 8.604600e-01
Rb1_n7 zn7_0 zn7_1 1.903603e-01
Lb1_n7 zn7_0 zn7_1 5.327180e-09
Rb4_n7 zn7_1 zn7_2 1.232400e-01
Lb4_n7 zn7_1 zn7_2 5.062201e-10
Rb5_n7 zn7_2 zn7_3 1.610996e-01
Lb5_n7 zn7_2 zn7_3 3.490634e-10
Rb7_n7 zn7_3 zn7_4 6.002445e-01
Lb7_n7 zn7_3 zn7_4 3.618951e-10
Rb9_n7 zn7_4 zn7_5 4.260681e-01
Lb9_n7 zn7_4 zn7_5 7.147890e-11
Rb10_n7 zn7_5 zn7_6 1.723427e+00
Lb10_n7 zn7_5 zn7_6 1.525155e-10
Rb12_n7 zn7_6 zn7_7 3.420970e+00
Lb12_n7 zn7_6 zn7_7 8.423931e-11
Rb13_n7 zn7_7 zn7_8 3.388757e+00
Lb13_n7 zn7_7 zn7_8 4.401778e-11
Rb15_n7 zn7_8 zn7_9 2.347720e+01
Lb15_n7 zn7_8 zn7_9 8.485520e-11
Rb16_n7 zn7_9 zn7_10 1.236214e+01
Lb16_n7 zn7_9 zn7_10 2.356938e-11
L0_n7 zn7_10 sn8 5.000000e-11
R0_n8 sn8 zn8_0 8.604600e-01
Rb1_n8 zn8_0 zn8_1 1.903603e-01
Lb1_n8 zn8_0 zn8_1 5.327180e-09
Rb4_n8 zn8_1 zn8_2 1.232400e-01
Lb4_n8 zn8_1 zn8_2 5.062201e-10
Rb5_n8 zn8_2 zn8_3 1.610996e-01
Lb5_n8 zn8_2 zn8_3 3.490634e-10
Rb7_n8 zn8_3 zn8_4 6.002445e-01
Lb7_n8 zn8_3 zn8_4 3.618951e-10
Rb9_n8 zn8_4 zn8_5 4.260681e-01
Lb9_n8 zn8_4 zn8_5 7.147890e-11
Rb10_n8 zn8_5 zn8_6 1.723427e+00
Lb10_n8 zn8_5 zn8_6 1.525155e-10
Rb12_n8 zn8_6 zn8_7 3.420970e+00
Lb12_n8 zn8_6 zn8_7 8.423931e-11
Rb13_n8 zn8_7 zn8_8 3.388757e+00
Lb13_n8 zn8_7 zn8_8 4.401778e-11
Rb15_n8 zn8_8 zn8_9 2.347720e+01
Lb15_n8 zn8_8 zn8_9 8.485520e-11
Rb16_n8 zn8_9 zn8_10 1.236214e+01
Lb16_n8 zn8_9 zn8_10 2.356938e-11
L0_n8 zn8_10 sn9 5.000000e-11
R0_n9 sn9 zn9_0 8.604600e-01
Rb1_n9 zn9_0 zn9_1 1.903603e-01
Lb1_n9 zn9_0 zn9_1 5.327180e-09
Rb4_n9 zn9_1 zn9_2 1.232400e-01
Lb4_n9 zn9_1 zn9_2 5.062201e-10
Rb5_n9 zn9_2 zn9_3 1.610996e-01
Lb5_n9 zn9_2 zn9_3 3.490634e-10
Rb7_n9 zn9_3 zn9_4 6.002445e-01
Lb7_n9 zn9_3 zn9_4 3.618951e-10
Rb9_n9 zn9_4 zn9_5 4.260681e-01
Lb9_n9 zn9_4 zn9_5 7.147890e-11
Rb10_n9 zn9_5 zn9_6 1.723427e+00
Lb10_n9 zn9_5 zn9_6 1.525155e-10
Rb12_n9 zn9_6 zn9_7 3.420970e+00
Lb12_n9 zn9_6 zn9_7 8.423931e-11
Rb13_n9 zn9_7 zn9_8 3.388757e+00
Lb13_n9 zn9_7 zn9_8 4.401778e-11
Rb15_n9 zn9_8 zn9_9 2.347720e+01
Lb15_n9 zn9_8 zn9_9 8.485520e-11
Rb16_n9 zn9_9 zn9_10 1.236214e+01
Lb16_n9 zn9_9 zn9_10 2.356938e-11
L0_n9 zn9_10 sn10 5.000000e-11
R0_n10 sn10 zn10_0 4.302300e-01
Rb1_n10 zn10_0 zn10_1 9.518013e-02
Lb1_n10 zn10_0 zn10_1 2.663590e-09
Rb4_n10 zn10_1 zn10_2 6.161999e-02
Lb4_n10 zn10_1 zn10_2 2.531100e-10
Rb5_n10 zn10_2 zn10_3 8.054978e-02
Lb5_n10 zn10_2 zn10_3 1.745317e-10
Rb7_n10 zn10_3 zn10_4 3.001223e-01
Lb7_n10 zn10_3 zn10_4 1.809475e-10
Rb9_n10 zn10_4 zn10_5 2.130340e-01
Lb9_n10 zn10_4 zn10_5 3.573945e-11
Rb10_n10 zn10_5 zn10_6 8.617137e-01
Lb10_n10 zn10_5 zn10_6 7.625777e-11
Rb12_n10 zn10_6 zn10_7 1.710485e+00
Lb12_n10 zn10_6 zn10_7 4.211965e-11
Rb13_n10 zn10_7 zn10_8 1.694378e+00
Lb13_n10 zn10_7 zn10_8 2.200889e-11
Rb15_n10 zn10_8 zn10_9 1.173860e+01
Lb15_n10 zn10_8 zn10_9 4.242760e-11
Rb16_n10 zn10_9 zn10_10 6.181071e+00
Lb16_n10 zn10_9 zn10_10 1.178469e-11
L0_n10 zn10_10 mid_n 2.500000e-11
C0_n1 sn1 vss 2.000000e-14
Rg1_n1 sn1 gn1_1 1.313299e+04
Cg1_n1 gn1_1 vss 2.130872e-12
Rg4_n1 sn1 gn1_4 2.028563e+04
Cg4_n1 gn1_4 vss 2.024880e-13
Rg5_n1 sn1 gn1_5 1.551835e+04
Cg5_n1 gn1_5 vss 1.396254e-13
Rg7_n1 sn1 gn1_7 4.164969e+03
Cg7_n1 gn1_7 vss 1.447580e-13
Rg9_n1 sn1 gn1_9 5.867607e+03
Cg9_n1 gn1_9 vss 2.859156e-14
Rg10_n1 sn1 gn1_10 1.450598e+03
Cg10_n1 gn1_10 vss 6.100621e-14
Rg12_n1 sn1 gn1_12 7.307869e+02
Cg12_n1 gn1_12 vss 3.369572e-14
Rg13_n1 sn1 gn1_13 7.377337e+02
Cg13_n1 gn1_13 vss 1.760711e-14
Rg15_n1 sn1 gn1_15 1.064863e+02
Cg15_n1 gn1_15 vss 3.394208e-14
Rg16_n1 sn1 gn1_16 2.022303e+02
Cg16_n1 gn1_16 vss 9.427752e-15
C0_n2 sn2 vss 2.000000e-14
Rg1_n2 sn2 gn2_1 1.313299e+04
Cg1_n2 gn2_1 vss 2.130872e-12
Rg4_n2 sn2 gn2_4 2.028563e+04
Cg4_n2 gn2_4 vss 2.024880e-13
Rg5_n2 sn2 gn2_5 1.551835e+04
Cg5_n2 gn2_5 vss 1.396254e-13
Rg7_n2 sn2 gn2_7 4.164969e+03
Cg7_n2 gn2_7 vss 1.447580e-13
Rg9_n2 sn2 gn2_9 5.867607e+03
Cg9_n2 gn2_9 vss 2.859156e-14
Rg10_n2 sn2 gn2_10 1.450598e+03
Cg10_n2 gn2_10 vss 6.100621e-14
Rg12_n2 sn2 gn2_12 7.307869e+02
Cg12_n2 gn2_12 vss 3.369572e-14
Rg13_n2 sn2 gn2_13 7.377337e+02
Cg13_n2 gn2_13 vss 1.760711e-14
Rg15_n2 sn2 gn2_15 1.064863e+02
Cg15_n2 gn2_15 vss 3.394208e-14
Rg16_n2 sn2 gn2_16 2.022303e+02
Cg16_n2 gn2_16 vss 9.427752e-15
C0_n3 sn3 vss 2.000000e-14
Rg1_n3 sn3 gn3_1 1.313299e+04
Cg1_n3 gn3_1 vss 2.130872e-12
Rg4_n3 sn3 gn3_4 2.028563e+04
Cg4_n3 gn3_4 vss 2.024880e-13
Rg5_n3 sn3 gn3_5 1.551835e+04
Cg5_n3 gn3_5 vss 1.396254e-13
Rg7_n3 sn3 gn3_7 4.164969e+03
Cg7_n3 gn3_7 vss 1.447580e-13
Rg9_n3 sn3 gn3_9 5.867607e+03
Cg9_n3 gn3_9 vss 2.859156e-14
Rg10_n3 sn3 gn3_10 1.450598e+03
Cg10_n3 gn3_10 vss 6.100621e-14
Rg12_n3 sn3 gn3_12 7.307869e+02
Cg12_n3 gn3_12 vss 3.369572e-14
Rg13_n3 sn3 gn3_13 7.377337e+02
Cg13_n3 gn3_13 vss 1.760711e-14
Rg15_n3 sn3 gn3_15 1.064863e+02
Cg15_n3 gn3_15 vss 3.394208e-14
Rg16_n3 sn3 gn3_16 2.022303e+02
Cg16_n3 gn3_16 vss 9.427752e-15
C0_n4 sn4 vss 2.000000e-14
Rg1_n4 sn4 gn4_1 1.313299e+04
Cg1_n4 gn4_1 vss 2.130872e-12
Rg4_n4 sn4 gn4_4 2.028563e+04
Cg4_n4 gn4_4 vss 2.024880e-13
Rg5_n4 sn4 gn4_5 1.551835e+04
Cg5_n4 gn4_5 vss 1.396254e-13
Rg7_n4 sn4 gn4_7 4.164969e+03
Cg7_n4 gn4_7 vss 1.447580e-13
Rg9_n4 sn4 gn4_9 5.867607e+03
Cg9_n4 gn4_9 vss 2.859156e-14
Rg10_n4 sn4 gn4_10 1.450598e+03
Cg10_n4 gn4_10 vss 6.100621e-14
Rg12_n4 sn4 gn4_12 7.307869e+02
Cg12_n4 gn4_12 vss 3.369572e-14
Rg13_n4 sn4 gn4_13 7.377337e+02
Cg13_n4 gn4_13 vss 1.760711e-14
Rg15_n4 sn4 gn4_15 1.064863e+02
Cg15_n4 gn4_15 vss 3.394208e-14
Rg16_n4 sn4 gn4_16 2.022303e+02
Cg16_n4 gn4_16 vss 9.427752e-15
C0_n5 sn5 vss 2.000000e-14
Rg1_n5 sn5 gn5_1 1.313299e+04
Cg1_n5 gn5_1 vss 2.130872e-12
Rg4_n5 sn5 gn5_4 2.028563e+04
Cg4_n5 gn5_4 vss 2.024880e-13
Rg5_n5 sn5 gn5_5 1.551835e+04
Cg5_n5 gn5_5 vss 1.396254e-13
Rg7_n5 sn5 gn5_7 4.164969e+03
Cg7_n5 gn5_7 vss 1.447580e-13
Rg9_n5 sn5 gn5_9 5.867607e+03
Cg9_n5 gn5_9 vss 2.859156e-14
Rg10_n5 sn5 gn5_10 1.450598e+03
Cg10_n5 gn5_10 vss 6.100621e-14
Rg12_n5 sn5 gn5_12 7.307869e+02
Cg12_n5 gn5_12 vss 3.369572e-14
Rg13_n5 sn5 gn5_13 7.377337e+02
Cg13_n5 gn5_13 vss 1.760711e-14
Rg15_n5 sn5 gn5_15 1.064863e+02
Cg15_n5 gn5_15 vss 3.394208e-14
Rg16_n5 sn5 gn5_16 2.022303e+02
Cg16_n5 gn5_16 vss 9.427752e-15
C0_n6 sn6 vss 2.000000e-14
Rg1_n6 sn6 gn6_1 1.313299e+04
Cg1_n6 gn6_1 vss 2.130872e-12
Rg4_n6 sn6 gn6_4 2.028563e+04
Cg4_n6 gn6_4 vss 2.024880e-13
Rg5_n6 sn6 gn6_5 1.551835e+04
Cg5_n6 gn6_5 vss 1.396254e-13
Rg7_n6 sn6 gn6_7 4.164969e+03
Cg7_n6 gn6_7 vss 1.447580e-13
Rg9_n6 sn6 gn6_9 5.867607e+03
Cg9_n6 gn6_9 vss 2.859156e-14
Rg10_n6 sn6 gn6_10 1.450598e+03
Cg10_n6 gn6_10 vss 6.100621e-14
Rg12_n6 sn6 gn6_12 7.307869e+02
Cg12_n6 gn6_12 vss 3.369572e-14
Rg13_n6 sn6 gn6_13 7.377337e+02
Cg13_n6 gn6_13 vss 1.760711e-14
Rg15_n6 sn6 gn6_15 1.064863e+02
Cg15_n6 gn6_15 vss 3.394208e-14
Rg16_n6 sn6 gn6_16 2.022303e+02
Cg16_n6 gn6_16 vss 9.427752e-15
C0_n7 sn7 vss 2.000000e-14
Rg1_n7 sn7 gn7_1 1.313299e+04
Cg1_n7 gn7_1 vss 2.130872e-12
Rg4_n7 sn7 gn7_4 2.028563e+04
Cg4_n7 gn7_4 vss 2.024880e-13
Rg5_n7 sn7 gn7_5 1.551835e+04
Cg5_n7 gn7_5 vss 1.396254e-13
Rg7_n7 sn7 gn7_7 4.164969e+03
Cg7_n7 gn7_7 vss 1.447580e-13
Rg9_n7 sn7 gn7_9 5.867607e+03
Cg9_n7 gn7_9 vss 2.859156e-14
Rg10_n7 sn7 gn7_10 1.450598e+03
Cg10_n7 gn7_10 vss 6.100621e-14
Rg12_n7 sn7 gn7_12 7.307869e+02
Cg12_n7 gn7_12 vss 3.369572e-14
Rg13_n7 sn7 gn7_13 7.377337e+02
Cg13_n7 gn7_13 vss 1.760711e-14
Rg15_n7 sn7 gn7_15 1.064863e+02
Cg15_n7 gn7_15 vss 3.394208e-14
Rg16_n7 sn7 gn7_16 2.022303e+02
Cg16_n7 gn7_16 vss 9.427752e-15
C0_n8 sn8 vss 2.000000e-14
Rg1_n8 sn8 gn8_1 1.313299e+04
Cg1_n8 gn8_1 vss 2.130872e-12
Rg4_n8 sn8 gn8_4 2.028563e+04
Cg4_n8 gn8_4 vss 2.024880e-13
Rg5_n8 sn8 gn8_5 1.551835e+04
Cg5_n8 gn8_5 vss 1.396254e-13
Rg7_n8 sn8 gn8_7 4.164969e+03
Cg7_n8 gn8_7 vss 1.447580e-13
Rg9_n8 sn8 gn8_9 5.867607e+03
Cg9_n8 gn8_9 vss 2.859156e-14
Rg10_n8 sn8 gn8_10 1.450598e+03
Cg10_n8 gn8_10 vss 6.100621e-14
Rg12_n8 sn8 gn8_12 7.307869e+02
Cg12_n8 gn8_12 vss 3.369572e-14
Rg13_n8 sn8 gn8_13 7.377337e+02
Cg13_n8 gn8_13 vss 1.760711e-14
Rg15_n8 sn8 gn8_15 1.064863e+02
Cg15_n8 gn8_15 vss 3.394208e-14
Rg16_n8 sn8 gn8_16 2.022303e+02
Cg16_n8 gn8_16 vss 9.427752e-15
C0_n9 sn9 vss 2.000000e-14
Rg1_n9 sn9 gn9_1 1.313299e+04
Cg1_n9 gn9_1 vss 2.130872e-12
Rg4_n9 sn9 gn9_4 2.028563e+04
Cg4_n9 gn9_4 vss 2.024880e-13
Rg5_n9 sn9 gn9_5 1.551835e+04
Cg5_n9 gn9_5 vss 1.396254e-13
Rg7_n9 sn9 gn9_7 4.164969e+03
Cg7_n9 gn9_7 vss 1.447580e-13
Rg9_n9 sn9 gn9_9 5.867607e+03
Cg9_n9 gn9_9 vss 2.859156e-14
Rg10_n9 sn9 gn9_10 1.450598e+03
Cg10_n9 gn9_10 vss 6.100621e-14
Rg12_n9 sn9 gn9_12 7.307869e+02
Cg12_n9 gn9_12 vss 3.369572e-14
Rg13_n9 sn9 gn9_13 7.377337e+02
Cg13_n9 gn9_13 vss 1.760711e-14
Rg15_n9 sn9 gn9_15 1.064863e+02
Cg15_n9 gn9_15 vss 3.394208e-14
Rg16_n9 sn9 gn9_16 2.022303e+02
Cg16_n9 gn9_16 vss 9.427752e-15
C0_n10 sn10 vss 2.000000e-14
Rg1_n10 sn10 gn10_1 1.313299e+04
Cg1_n10 gn10_1 vss 2.130872e-12
Rg4_n10 sn10 gn10_4 2.028563e+04
Cg4_n10 gn10_4 vss 2.024880e-13
Rg5_n10 sn10 gn10_5 1.551835e+04
Cg5_n10 gn10_5 vss 1.396254e-13
Rg7_n10 sn10 gn10_7 4.164969e+03
Cg7_n10 gn10_7 vss 1.447580e-13
Rg9_n10 sn10 gn10_9 5.867607e+03
Cg9_n10 gn10_9 vss 2.859156e-14
Rg10_n10 sn10 gn10_10 1.450598e+03
Cg10_n10 gn10_10 vss 6.100621e-14
Rg12_n10 sn10 gn10_12 7.307869e+02
Cg12_n10 gn10_12 vss 3.369572e-14
Rg13_n10 sn10 gn10_13 7.377337e+02
Cg13_n10 gn10_13 vss 1.760711e-14
Rg15_n10 sn10 gn10_15 1.064863e+02
Cg15_n10 gn10_15 vss 3.394208e-14
Rg16_n10 sn10 gn10_16 2.022303e+02
Cg16_n10 gn10_16 vss 9.427752e-15
Tdelay_n mid_n vss out_n vss z0=50 td=1.176408e-09 rel=10
.ends channel

# channel: ladder with the delay taken out lost its match

Seen: a first form of the ladder copied the model's loss terms directly:
the series skin impedance R(f) + jwLi(f) in the series arms, the dielectric
G(f) in the shunt arms, with only 10 ps of L and C left in the ladder (the
rest in the T line). Its S21 (Python ABCD of the ladder against
model/channel.py, before any SPICE run) was off by +0.2 dB at 4 GHz and
+1.2 dB at 16 GHz, and worse with more delay left in it at 16 GHz.

Cause: with the delay out, each section's wL is small against its R, so the
sections are far from 50 ohm and the lumped loss reflects instead of
attenuating as a distributed line does.

Fix: keep series and shunt dual in every section (R-L branches in series,
series R'-C' branches in shunt with R' = Z0^2/R, C' = L/Z0^2, C0 = L0/Z0^2:
the distortionless-line condition R/L = G/C), so the ladder is matched at
every frequency, and fit the branch values to the model's S21 itself
(model.channel.ladder_fit, repeated against the ladder's exact ABCD).
Result: 0.11 dB largest |SDD21| difference to 16 GHz in ngspice ac
(python3 -m benches.channel).

# lane: the transient's time step

Seen: the first all-transistor lane at typical took 3.4 CPU s a simulated
bit (`python3 -m benches.lane --corner tt --band 7`, 0.5 ps maximum step),
about 19 minutes for its 328 bits; with reltol=1e-4 from the sign-off
configuration it would be slower still.
Run: the same deck for 5 ns with the maximum step at 0.5, 1 and 2 ps
(ngspice defaults otherwise, gear order 2). The 1 ps run took 0.49 of the
0.5 ps run's CPU time; its I clock's zero crossings moved 0.55 ps after 20
periods (0.011 %, inside the 0.02 % to which the ring is bisected) and the
la output by 2 mV at most. At 2 ps the crossings moved 2.5 ps (0.05 %).
Cause: a fixed 0.5 ps maximum step forces 250 steps a UI whatever the
waveform does.
Fix: one step for every bench, 1 ps (config/system.toml sim.tstep_s), so
the ring bench's bisection and the lane run at the same step; ngspice's
default reltol (1e-3) for all benches.

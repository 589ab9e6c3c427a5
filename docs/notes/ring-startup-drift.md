# ring: frequency drifting for nanoseconds after start-up

Seen: with a full-swing start-up kick (`.ic` s0_p = vdd, s0_n = vdd - 0.3 V)
the ring period lengthened by 1-2 % over the 1.2-3 ns measuring window
(band 0, tt; python3 -m benches.ring --corner tt, schematic).

Cause: the kick parks every stage at a full logic level in the operating
point, so the 55 fF coupling capacitors of the AC-coupled varactors charge
to those levels; once the ring runs around its ~0.5 V mean, the varactor
nodes start ~0.1 V off their DC and relax through the 20 kohm bias resistors
(~1.2 ns), dragging the varactor capacitance and the frequency with them.

Fix: the kick holds every stage node at the ring's rest level (s0 only
10 mV apart) and the varactor nodes at their DC (0 / vdd); the rest level
comes from one operating-point run a corner. The drift is now < 0.1 % after
0.75 ns, and the bench refuses a run whose period still drifts by > 1 %.
A lane that starts the ring should set .ic on the varactor nodes as well
(benches/ring.py ring_ic returns them).

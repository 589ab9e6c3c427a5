# cp: held operating points that follow gmin (hold bench)

Seen (python3 -m benches.hold --corner tt, 20 seeds; schematic):
1. On the cp of commit 42e1e09 (kp = 5), seed 6 at vctrl -0.2 V: "the servo
   held -0.1932 V for -0.2000 V": vc_n sat at 0.4735 V for 0.48 V, a servo
   current of ~6.5 uA, far beyond anything the held loop can draw (the
   keeper's caps are ~0.16 uA a node, leakage nA). The bench stops there.
2. On this cp (kp = 2), seed 1 at vctrl +0.2 V: at every common mode of the
   hold_cm search the servo on vc_p delivered 0.29-1.02 uA ("the keeper acts
   at every common mode tried").
Measured (the failing decks run by hand, ngspice, tt): seed 1's point
(vctrl +0.2 V, CM 0.35 V) gives 343 nA on vc_p with the bench's 1e13 ohm
shunt, 820 nA with gmin 1e-15 S, 0.15 nA with a 1e11 ohm shunt; the same
deck on the kp = 5 cp gives 0.03 nA; no transistor's drain current differs
between the two solutions by more than 35 nA. Seed 6's point on the kp = 5
cp holds vc_n at 0.4800 V with the 1e11 ohm shunt.
Cause: an operating point that does not close on the devices' currents and
moves with gmin: a node held by little more than the shunt (the bench's ops
run gmin stepping from the start, docs/notes/hold-floating-op.md); which node
was not found.
3. On this cp, seed 2 at vctrl -0.2 V: "the servo held -0.1389 V": gmin and
   source stepping failed, and ngspice's transient op left the servo's 1 F
   nodes unsettled (vc_p 0.2586 V for 0.24 V with 0.4 nA through the servo);
   with the 1e11 ohm shunt the op converges directly and holds the point.
Fix (benches/hold.py run_points): a held point whose servo current at either
loop node is 150 nA or more (about the keeper's cap), or that is not held
within 1 mV of its target at either node, is solved again with the retry's
1e11 ohm shunt (at most 7 pA a node at 0.7 V) and that solution is taken,
whatever it gives (the drift check still fails a point held off by more
than 1 mV); the bench prints both. Points at the keeper's
cap (the hold_cm search's outer candidates) are then solved twice and give
the same currents (tt, kp = 5, CM +20 and +30 mV: 157.4 / 157.5 nA).

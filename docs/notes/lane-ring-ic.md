# lane: operating point with the ring's .ic failed at the fast corner

Seen (schematic, `python3 -m benches.lane --corner fast`, after the iref
fix of docs/notes/lane-iref-node.md): the front run solved, but the lane
run's op (ring .ic at the lock phase) gave NaN at every node ("trouble with
node iref"). Decks cut to a 3 ps transient, fast corner: with the .ic on
vc only, on the stage outputs and I/Q only, on the varactor nodes only, or
on everything but I/Q, the op solved; with all of them, or with rshunt
1e9, noopiter with 40 gmin steps, itl1 2000, or a .nodeset of the same
values, it failed.
Cause (as far as these runs show; the solver's path was not traced): I and
Q are the phbuf outputs, and forcing them together with the stage outputs
that drive those phbufs and with the varactor nodes gave the op no start
it could converge from at this corner; the forced I_p, 0.733 V, sits
within 2 mV of vdd.
First fix (benches/lane.py, ring_ic_nodes): the .ic holds the stage outputs
s0..s3 and the varactor nodes; I and Q are left to the op, which sets them
from s0 and s2 through the phbufs. It was not enough: the next fast run
failed the same way, and so did the front run three times over with the
ring started 0, +0.25 and -0.25 ps apart; KLU, pivtol 1e-10 and .optran
failed too, and states differing in the 7th digit solved or not.
Cause, second look: with the ring forced, the clocks of the lane's 28
cml_latches (detector, fd, divider, deserialiser) sit near their rails, so
every held latch is a bistable and the op has many solutions; the
divider's two latches form a loop. Newton's path among them is chaotic.
Fix (benches/lane.py, latch_start_ic): the .ic also sets every cml_latch
output of the lane to a logic state (q_p at vdd, q_n 0.35 V below), a
power-up state the lane leaves within a few clock periods, before any
compared bit. The two fast decks that had failed (front run at -0.25 ps,
the lane run) and the KLU one then solved; the op retry over
OP_RETRY_SHIFTS_S stays behind it.

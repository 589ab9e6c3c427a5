# ring: ngspice crash on .ic with a floating current-source node

Seen: every ring bench deck ended with a segmentation fault (exit -11, no
error message) as soon as it held an `.ic` or `.nodeset`; the same deck
without them ran.

Cause: the bias stand-in used while the ring was first simulated had its
`iref` port unconnected inside the subcircuit, so the bench's 100 uA source
drove a node with no DC path. ngspice 45 crashes in the `.ic` operating
point instead of reporting a singular matrix.

Fix: the bias cell connects iref (diode drain); the ring bench now uses
circuits/bias.sp as it is. A deck that segfaults on `.ic` should first be
checked for a node that only a current source reaches.

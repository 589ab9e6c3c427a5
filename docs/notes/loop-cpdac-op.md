# cpdac: a spurious operating point

Seen: benches/loop.py --corner tt, cpdac current per code: code 25 read
-41 uA where its neighbours read -0.61 and -0.46 uA (one non-monotonic step,
a "step" of 528 LSB).
Cause: the DC operating point of that code converged to a non-physical
solution (node x5 at 0.44 V with 86 uA into out_n, from a 6 uA source); a
transient started from it relaxes within 300 ps to -0.53 uA, the expected
u*(25 - 32).
Fix: the bench takes each code's current at the end of a 400 ps transient
after the op, not from the op alone.

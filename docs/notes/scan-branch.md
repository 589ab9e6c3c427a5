# Margin scan: a zero read from the wrong side of the sawtooth

Seen: the scan bench's first reduction read the detector and pump's
characteristic at two fixed phases, 0.05 and 0.95 UI, as the detector
bench does. At tt, seed 5 gave a zero at 0.412 UI and a gain of
5.17 uA/UI, against 0.49 UI and 8.18 uA/UI for the nominal circuit. The
same seed at six phases (0.026 to 0.986 UI) read +1.95, +0.53, -1.02,
-2.46, -3.77 and then +1.99 uA: its zero lies at about 0.27 UI, and the
characteristic's jump (the data edge meeting the sampling edge) lies near
0.95 UI, so the 0.95 UI point was already on the far side of the jump.

Cause: mismatch moves the lock point, and the sawtooth with it, by a
fifth of a UI at some seeds; two fixed ends assume the jump lies outside
them.

Fix: six phases round the UI, 1/6 apart; the reduction orders them from
just after the one rising step and interpolates every zero on that
falling branch (benches/scan.py falling_branch, branch_zero). An end
code whose current is not cancelled on the measured branch gives a
reach of 0 at that seed.

# fd: the half-rate ring and random data

Seen (analysis, before a bench): the ring runs at half the bit rate, so its
phase advances by pi per UI. Two data edges n UI apart sample ring phases
theta + n*pi + 2*pi*df*t. With PRBS the spacing n is odd about half of the
time: both sampled I and Q flip sign together, and only I xor Q
(= sign(sin 2*theta)) survives. One bit of a turning phasor carries no
direction, so a 0/90 degree pair sampled at data edges cannot tell slow
from fast on random data; it does on edges spaced by whole ring periods
(rising edges of a 1010 word), which is what benches/loop.py (c) feeds
fd_logic.
Cause: the quadricorrelator of the cited section 4.2.2.1 samples a full-rate
clock; here the clock is half rate.
Fix (not yet built): detect on the doubled phase 2*theta. Sample four taps
45 degrees apart (s0, s1, s2, s3 of the ring, whose s1/s3 phbufs are now
dummies) and feed fd_logic with X = I xor Q and Y = I45 xor Q45 (a quadrature
pair of 2*theta, sign(sin 2 theta) and -sign(cos 2 theta)); or sample I/Q
also at data edges delayed by ~31 ps (45 degrees of 4 GHz). Either needs
two more ports (ring taps or a delayed data) on fd; fd_logic stays as is.
With a 1010 training word during FLL acquisition the present fd.sp works.

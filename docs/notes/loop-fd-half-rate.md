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
Fix: detect on the doubled phase 2*theta. Built inside fd with its ports
unchanged: x = I xor Q sampled at the data's rising edges and at the same
edges delayed by ~30 ps (a CML chain inside fd), a quadrature pair of
2*theta into fd_logic as it stands; the note "fd: detecting on the doubled
ring phase" gives the form and its figures. (The other form, four ring taps
45 degrees apart, would have needed two more ports on the ring and fd.)

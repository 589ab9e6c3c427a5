# fd bench: its cost against the 20 CPU-minute aim

Seen: the sign-off's fd bench (`python3 -m benches.fd --corner C`, rows
fd_wrong_sign, fd_points, fd_offset_smallest, fd_offset_largest) is the
largest single item of the sign-off's 6 CPU-hour budget: 2924 / 2509 /
2898 CPU s at tt / slow / fast in the runs of the note "fd: four crossings
a beat", and 2212 CPU s at tt in a run of commit 8beab8c on this machine
(schematic, USLOCK_JOBS=1, 1 ps maximum step; the machine at a load of 2
to 4).

Where it goes (that tt run, each deck's wall time from its files, one
ngspice process at a time): 169.7 ns of fd decks (twelve windows of 160 ns
in all, twelve 0.6 ns settles, a 3 ns calibration deck) took 2127 s, 12.5
CPU s a simulated ns with the operating points; the ring start (two probe
bands, two search runs on the ring bench's deck) 87 s. Each fd deck's t = 0
operating point took 1388 Newton iterations and 9.3 s by ngspice's dynamic
gmin stepping (`rusage all` on a 2 ps run of the model bench's +5 % fd
deck, tt); the transient, 392 BSIM-CMG instances at three iterations a
1 ps step, about 11.8 s a ns. KLU against Sparse on a 2.5 ns deck: 31.8 / 31.1 against 30.7 /
34.5 CPU s (two runs each): no gain measured.

Fix (benches/fd.py run_fd): the operating point by source stepping
(`.options gminsteps=0`: 222 iterations, 1.5 s, the same solution within
0.7 mV), retried with ngspice's default when it fails. Measured after
(commit 6ec2401, same command, tt): 2137 CPU s, every figure the same as
before to the fourth digit (worst net 2 pulses at -1 %, no wrong sign).
The saving, about 100 s from the thirteen operating points, is within what the
machine's load moves a run by (the -0.5 % deck took 151 s before and 181
s after). The final version at the other corners
(same command, one corner at a time): slow 2400.1 CPU s, fast 1900.9 CPU
s, both with wrong_sign_points 0, points 12, 0.2 % and 8 %, min_net_pulses
2 (at -1 %), every point's counts as in the table of the note "fd: four
crossings a beat". About 36 / 40 / 32 CPU minutes at tt / slow / fast.

Why the 20 minutes (1200 s) are out of reach without weakening the check:
the windows are set by the decision, not by the bench. fd_logic gives four
pulses a beat of the doubled phase, and the bench asks for two net pulses
at every start phase; half a beat is the least window that holds two
crossings, 31.25 ns at 0.2 %. The ideal-sampling model (`python3 -m
benches.fd --model`'s rule; model, not schematic: 64 start phases, tau 22
to 38 ps) gives as the shortest windows that net two or more at every
phase and tau (and at every longer window up to the bench's): 31.9 ns at
+-0.2 %, 12.8 / 12.3 ns at +-0.5 %, 6.4 / 6.5 ns at +-1 %, 3.1 / 3.3 ns at
+-2 %, 4.2 / 4.6 ns at +-4 % and 4.3 / 7.0 ns at +-8 %: 128 ns in all,
against the bench's 160 ns (0.6 beats below 3.85 %, 8 ns above). At 11.8
CPU s a ns with the settles, the calibration and the ring start that is
about 1740 s, 29 minutes, with no margin left on the model's bound; 1200 s
would need about 8 CPU s a simulated ns on these 392 devices. Not done,
and why: windows shorter than 0.6 beats leave no room for the real
detector's unequal quadrant spacing (the ring's I/Q balance, tau moving
with the corner), which the ideal model does not hold; chaining the points
in one deck would save the settles and operating points (about 9 s a
point) but costs a guard after each rate step (0.3 ns) and loses the
chosen start phase of each point. The fd bench stays at 32 to 40 CPU
minutes a corner; the rows stay as they were.

What would cut it further, outside the fd's files (the earlier note's
proposal stands): the ring's 45 and 135 degree taps as ports would give
the detector's second phase from a second cml_xor at the same data edge,
without the seven-stage delay chain (49 devices less, about an eighth of
the deck).

Since (the note "fd: windows that end after two crossings"): the windows
below 3.85 % end by a stop rule in the deck once two pulses have come, the
ring's start phase placed from the samples of the runs before so that the
first crossing comes just after the settle, and the aliasing points'
windows come from the ideal count at their own start phase; every window
still holds two net decisions, one of each sampler. The point is no longer
"not done": 1300.5 CPU s at tt before (the `signoff sim` baseline of commit bf66887)
against the figures of that note after.

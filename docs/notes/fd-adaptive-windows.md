# fd: windows that end after two crossings (the bench's cost)

Seen: the fd bench (`python3 -m benches.fd --corner C`, rows fd_wrong_sign,
fd_points, fd_offset_smallest, fd_offset_largest) took 1300.5 CPU s at tt
in this session's baseline (`signoff sim` of main, commit bf66887,
build/signoff/uslock.sim.fd/spec/fd/tt/command.log; schematic), 1290 to
2400 CPU s a corner in the runs of the notes "fd bench: its cost against
the 20 CPU-minute aim" and "fd: four crossings a beat". Of that, 160 ns of
windows (0.6 beats below 3.85 %, 8 ns above; 75 ns of it at +-0.2 %),
twelve settles and operating points, the calibration deck and the ring
start (53 s wall).

Cause: each window was sized for the worst start phase. 0.6 beats hold two
crossings at any start phase, but at a start phase whose first crossing
comes just after the settle, a quadrant (0.25 beats) and a margin hold two;
the 8 ns at 4 and 8 % held two net at every start phase and tau of the
ideal model, not at the point's own phase.

Fix (benches/fd.py; docstring "Windows"):
- Below 3.85 % the window ends by a stop rule in the deck (stop_lines:
  `stop when time > T`, `resume`, ngspice's control language): the run
  pauses every 0.1 ns and ends once two pulses, up or down alike, have
  started after the settle and the second 0.2 ns before the pause; at
  0.6 beats (the previous window) at the latest.
- The ring's start phase is placed (place_start) so that the first
  crossing comes at the first data edges after the settle. What the bench
  knows of the samplers (PhaseKnowledge) is measured: every rising data edge
  of every run so far, the doubled ring phase there (from that run's own
  I crossings) and each sampler's output 0.17 ns after it; where each
  sampler's value changes lies between two samples of different value
  (transition_brackets, widened by 0.005 turns for the ring's start lag
  and frequency between runs). The calibration deck runs its data at +6 %
  so that its samples are the first knowledge (the ring's frequency does
  not depend on the data, which reaches only the samplers' clocks). The
  points run from +-2 % down to +-0.2 %, one at a time with USLOCK_JOBS=1,
  so that each one's samples place the next.
- At 4 and 8 % (aliasing) the window is fixed: the shortest at whose end,
  and for 0.5 ns more, fd_logic's rule on the samples predicted from the
  learnt transitions nets two or more in the right direction under every
  placement of the transitions within their brackets (alias_window_s), at
  the point's own start phase (start_phases, the spread of before: not
  chosen for the window); 8 ns when the model gives none. They run last,
  with the most knowledge.
- T_SETTLE_S 0.5 ns (the data from 0.05 ns: its first rising edge 0.3 ns
  before the window, as check_settle asks); the calibration's span 1.6 ns;
  the ring start's probe runs 1.75 ns (settle 0.75 ns, then 1 ns) and its
  search to within 0.5 % of 4 GHz (the offsets are set against the ring as
  measured in the fd deck; the ring's frequency moves the detector only
  through tau in degrees, 0.4 degrees for 0.5 %).
- Each ngspice run's own CPU seconds (wait4) are printed per point
  (cpu_s_<tag>), with the window (window_ns_<tag>), and cpu_s_cal,
  cpu_s_ring_start.

Why the new windows still decide the sign (none passes by luck of a short
window):
1. The stop rule counts pulses of either direction: when the run ends does
   not depend on whether the detector was right, so there is no stopping
   "once it looks right". The point is then judged on its window as
   before (the average of v(up_p) - v(dn_p) and the FLL pump's current,
   both of the right sign) and, new, on its pulses: fewer than two net in
   the right direction counts as a wrong point (decided_wrong_count). A
   detector with its sign swapped fails every point; one that decides at
   random passes a point with probability 1/4, all eight adaptive points
   with 1.5e-5.
2. Every pulse in a window must follow a change of a sampler at the data
   edge before it (0.05 to 0.3 ns earlier; pulse_decisions, read from the
   run's own s0 and s1), and an adaptive point's two pulses must come from
   both samplers: the window crosses one Q boundary and one I boundary and
   the whole quadrant between them, so both of fd_logic's decisions (I
   changed, Q changed) are read at every point, and a pulse that is no
   decision (a glitch) makes the point wrong. unmatched_pulses_<tag> and
   samplers_<tag> print it.
3. The placement decides only where the window starts; it does not pick
   an outcome: below 3.85 % every single crossing reads right in the ideal
   model at any phase (no step of the doubled phase reaches half a turn),
   and the placement rejects phases at which, under some placement of the
   transitions, the first two changes could fall on one edge (a step
   across a quadrant gives one up and one down). When the prediction is
   wrong the window only grows, up to the previous 0.6 beats.
4. At 4 and 8 % the start phases are those of before, the window comes
   from the ideal count at that phase and is judged on the schematic's own
   count; a model window that is too short shows fewer than two net and
   the point is wrong, it cannot pass.
5. The pauses do not move the transient: the +2 % deck of a tt run
   (/tmp/runs/fd/smoke2, 16 pauses) against the same deck run through
   without them to its end (3.7 ns): v(up_p) within 0.075 mV, v(i_p)
   within 0.08 mV, the samplers' outputs within 0.17 mV, 46 more time
   points (3833 against 3787).

ngspice reports the first pause of a deck whose operating point needed
source stepping as "doAnalyses: Too many iterations without convergence"
(then "tran simulation interrupted"), the others as "doAnalyses: pause
requested" (as the note "offdac: the latch deck's pauses" found);
benches/common.run_ngspice takes both for errors. fd.py runs its decks
through its own run_deck (run_ngspice's checks, the same .spiceinit),
which passes a doAnalyses line only right after "N: condition met: stop
when time > T" and before "simulation interrupted" (is_pause_report), and
returns the run's CPU seconds.

Figures (schematic, transistors; `SIGNOFF_DIR=... USLOCK_JOBS=1 python3 -m
benches.fd --corner C`, commit 91e6891, one corner at a time at tt, slow
and fast side by side; PRBS7, 1 ps steps, the machine shared with four
other workers' runs). Window (ns, after the settle), up/down pulses, CPU s
of the point's run:

RESULTS_TABLE

What is left, and why the 500 CPU s a corner were not reached: the two
crossings of a point are a quadrant apart, so its window is at least a
quarter beat: 15.6 ns at +-0.2 %, 6.25 ns at +-0.5 %, 3.1 ns at +-1 %,
1.6 ns at +-2 %, 53 ns for the eight; at about 6.8 CPU s a simulated ns
(392 BSIM-CMG devices) that alone is 360 CPU s, and the settles (0.5 ns and
an operating point a deck, about 60 s), the aliasing points, the
calibration and the ring start (about 45 s) come on top. Below that, only a
weaker check: one decision a point (one net pulse), or the FLL pump left
out of the deck (67 of the 392 devices; it is the fd's next stage and its
current is judged).

Not done: a pause-aware run_ngspice in benches/common.py (fd.py and
offset_cal.py each carry their own); points chained in one deck (one
operating point and settle for all, but each point's start phase would be
where the one before left the phase).

# fd: windows that end after two crossings (the bench's cost)

Seen: the fd bench (`python3 -m benches.fd --corner C`, rows fd_wrong_sign,
fd_points, fd_offset_smallest, fd_offset_largest) took 1300.5 CPU s at tt
in the baseline run (`signoff sim` of main, commit bf66887,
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
  pauses every 0.1 ns (from 90 % of the way to the placement's earliest
  second crossing; each pause costs about three time points) and ends once
  two pulses, up or down alike, have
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
5. The pauses do not move the transient: the +2 % deck of a tt run of
   this bench while it was built (commit 29a0e27, 0.2 ns between pauses,
   16 pauses) against the same deck run through without them to its end
   (3.7 ns, ngspice -b on the deck with the stop lines replaced by one
   tran): v(up_p) within 0.075 mV, v(i_p)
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
benches.fd --corner C`, commit 91e6891; slow and fast side by side, tt
after them beside a current_curve run; PRBS7, 1 ps steps, the machine shared with four other workers'
runs, load 5 to 7). Window (ns, after the settle), up/down pulses, CPU s of
the point's ngspice run; then the average of v(up_p) - v(dn_p) (mV), the
FLL pump's current into its held filter (nA) and the offset measured in
the run:

| offset | tt: window ns, up/dn, CPU s | slow | fast |
|---|---|---|---|
| -8 % | 5.85, 5/8, 52.3 | 8.00, 6/11, 65.5 | 5.20, 4/7, 41.9 |
| -4 % | 3.65, 0/4, 33.5 | 2.35, 1/3, 22.8 | 4.95, 2/4, 46.5 |
| -2 % | 1.88, 0/2, 17.0 | 1.69, 0/2, 23.9 | 3.10, 0/2, 34.5 |
| -1 % | 3.68, 0/2, 31.4 | 3.26, 0/2, 25.0 | 3.54, 0/2, 26.6 |
| -0.5 % | 6.83, 0/2, 55.9 | 6.39, 0/2, 77.9 | 6.18, 0/2, 70.6 |
| -0.2 % | 17.49, 0/2, 133.1 | 16.19, 0/2, 120.2 | 16.75, 0/2, 138.8 |
| +0.2 % | 15.93, 2/0, 123.4 | 13.17, 2/0, 109.5 | 14.06, 2/0, 112.9 |
| +0.5 % | 6.78, 2/0, 68.2 | 6.22, 2/0, 52.2 | 6.17, 2/0, 58.0 |
| +1 % | 3.52, 2/0, 27.1 | 3.09, 2/0, 32.6 | 3.02, 2/0, 24.4 |
| +2 % | 3.00, 2/0, 30.2 | 3.10, 2/0, 31.2 | 2.30, 2/0, 29.0 |
| +4 % | 2.15, 3/0, 23.6 | 2.15, 3/0, 27.4 | 1.70, 2/0, 19.2 |
| +8 % | 1.60, 3/1, 18.5 | 2.80, 5/3, 26.8 | 1.60, 3/1, 18.5 |
| windows_ns | 72.369 | 68.422 | 68.563 |
| cpu_s_points | 614.1 | 615.1 | 620.9 |
| cpu_s_cal | 21.8 | 19.8 | 18.5 |
| cpu_s_ring_start | 37.9 | 35.9 | 52.8 |
| cpu_s | 677.3 | 674.4 | 695.7 |
| wrong_sign_points | 0 | 0 | 0 |
| points | 12 | 12 | 12 |
| min_offset_pct | 0.200 | 0.200 | 0.200 |
| max_offset_pct | 8.000 | 8.000 | 8.000 |
| min_net_pulses | 2 | 2 | 2 |
| unmatched_pulses | 0 | 0 | 0 |

| offset | tt: mV, nA, offset meas % | slow | fast |
|---|---|---|---|
| -8 % | -20.15, -712, -7.993 | -49.74, -1634, -7.986 | -14.96, -549, -7.999 |
| -4 % | -52.91, -2404, -3.995 | -43.55, -1444, -3.995 | -14.88, -639, -3.999 |
| -2 % | -51.23, -2256, -2.000 | -118.31, -4888, -1.998 | -15.49, -640, -2.001 |
| -1 % | -26.22, -1153, -0.995 | -61.16, -2483, -0.992 | -18.63, -942, -1.000 |
| -0.5 % | -14.12, -622, -0.492 | -31.21, -1241, -0.486 | -10.68, -540, -0.500 |
| -0.2 % | -5.52, -241, -0.189 | -12.30, -490, -0.180 | -3.94, -200, -0.199 |
| +0.2 % | +6.09, +264, +0.211 | +13.09, +505, +0.219 | +3.41, +146, +0.201 |
| +0.5 % | +14.31, +627, +0.508 | +27.65, +1087, +0.514 | +7.77, +332, +0.500 |
| +1 % | +27.58, +1206, +1.004 | +55.50, +2183, +1.007 | +15.90, +683, +0.999 |
| +2 % | +29.34, +1131, +2.003 | +53.98, +1925, +2.007 | +20.88, +865, +1.998 |
| +4 % | +69.58, +3297, +4.002 | +104.21, +5038, +4.004 | +38.81, +1976, +3.999 |
| +8 % | +69.42, +2753, +7.999 | +74.83, +2348, +8.007 | +40.04, +1759, +8.000 |
| f_cal_hz | 4.009650e+09 | 3.981656e+09 | 3.992487e+09 |
| band | 7 | 10 | 4 |
| vctrl_v | 0.07294 | 0.06997 | 0.10089 |
| data_delay_ps | 30.74 | 35.83 | 25.44 |
| pulse_width_ps | 66.5 | 120.6 | 42.7 |

Every point has the right sign at every corner, from two net pulses or
more, every pulse a sampler's change (unmatched_pulses 0), both samplers
at every adaptive point. Against the baseline at tt (the same machine,
commit bf66887): 1300.5 CPU s, 160 ns of windows, the same four row
figures (0, 12, 0.200, 8.000) and min_net_pulses 2; slow and fast were not
rerun from main for this change (2400.1 and 1900.9 CPU s in the note "fd
bench: its cost against the 20 CPU-minute aim"). An earlier tt run of the
same design (commit e19ca7f, the stop rule looking from the settle on; load
about 5) took 587.7 CPU s, 540.0 of it in the points, 73.7 ns of windows;
the CPU seconds a simulated ns moved with the machine's load from 6.8 to
7.8 between the two tt runs. The ring start fell from 53 s to 32 to 53 s
(one search run at tt and slow, two at fast), the calibration from 18 to
12 to 22 s.

The -8 % point at slow got no model window (the ideal count did not hold
two net for 0.5 ns under every placement within 8 ns at its start phase):
it ran the previous 8 ns. The +-2 % points run first, placed from the
calibration's five samples or not placed (then at their spread start
phase, the window up to half a beat). The measured offsets at +-0.2 % are
+0.211 / -0.189 % at tt (+0.210 / -0.190 % in the baseline): over a long
run the ring runs about 0.01 % faster than in the calibration's first
nanoseconds; fd_offset_smallest reads the nominal offsets.

current_curve (the model bench's fd record) keeps its own data start and
settle (CURVE_T_DATA_S 0.1 ns, CURVE_T_SETTLE_S 0.6 ns): with the sign
check's 0.05 / 0.5 ns its +3 % point held 4 up pulses in its beat instead
of 5 (+2033.9 against +2472.1 nA at tt, start from ring_start), since a
window of one beat holds four or five crossings by where it starts. With
its own values it gives the same figures as main's (+2472.1 / -1861.2 nA,
duty +0.08429 / -0.06385, measured +3.1387 / -2.8697 %; 76.6 against 86.6
CPU s for the pair, the machine's load); no cheaper form was found that
keeps whole beats and its figures.

What is left, and why the 500 CPU s a corner were not reached: the two
crossings of a point are a quadrant apart, so its window is at least a
quarter beat: 15.6 ns at +-0.2 %, 6.25 ns at +-0.5 %, 3.1 ns at +-1 %,
1.6 ns at +-2 %, 53 ns for the eight; at 6.8 to 7.8 CPU s a simulated ns
(392 BSIM-CMG devices, the machine's load) that alone is 360 to 410 CPU s,
and the settles (0.5 ns and an operating point a deck, about 60 s), the
aliasing points (9 to 15 ns), the calibration and the ring start (50 to
75 s) come on top. Below that, only a
weaker check: one decision a point (one net pulse), or the FLL pump left
out of the deck (67 of the 392 devices; it is the fd's next stage and its
current is judged).

Not done: a pause-aware run_ngspice in benches/common.py (fd.py and
offset_cal.py each carry their own); points chained in one deck (one
operating point and settle for all, but each point's start phase would be
where the one before left the phase).

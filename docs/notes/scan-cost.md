# Margin scan: the bench's cost

Seen: the scan bench (`python3 -m benches.scan --corner C`, rows
scan_phase_neg, scan_phase_pos, scan_bathtub) cost 1703 / 1865 / 1775 CPU
s at tt / slow / fast in the CI run the README gives, and 1711.4 CPU s at
tt in the sign-off's own run of main at c12f104 on this machine
(`signoff sim`, its log build/signoff/uslock.sim.scan/spec/scan/tt/
command.log; schematic, one ngspice thread): the whole block record 314 s
(ring 63.4, front end 9.9, detector bench 77.9, filter 1.4, pump curves
28.5, hold drift 37.3, fd current curve 66.7, offset table 28.6), then 253 /
333 / 335 / 231 / 222 s for the scan of the nominal circuit and seeds 1 to
4, and the bathtub 24.0 s.

Cause: the bathtub reads only part of the record (model/budget.py
margin_scan, through timing_margin and bathtub: the front end's pulse
response, la characteristic, noise, DC gain and offset table; the ring's
lock voltage, Kvco and jitter terms; the filter; the detector's table,
the static current and the PLL pump's up and dn currents at the lock
voltage); the fd curve, the hold drift and most of the pump curves went
unread, and the detector bench measured again what the lane seed's scan
transient holds. Each scan transient averaged every phase over a whole
PRBS7 period (127 bits): 6 x 129 + 16 bits, and 2 x 129 + 16 more for the
two gap points when an end code had no zero (seeds 1 and 2 at tt).

Fix (benches/scan.py):
- Only the parts the bathtub reads, at the lane's draw: ring_record,
  frontend_record, filter_record, offset_table, and three pump operating
  points (benches/pump.py pump_deck: the PLL pump's up and dn currents at
  vctrl 0, the FLL pump's hold current at the lock voltage; 1 CPU s). The
  detector's table, its idle current and so the lock phase come from the
  lane seed's scan transient (its code-32 branch, six phases and the gap
  points). bathtub_map is margin_scan's arithmetic on those parts; on the
  committed tt record it gives margin_scan's map code for code
  (tests/test_scan.py).
- Each phase sends one 24-bit stretch of the PRBS7 period (scan_block: bits
  61 to 84 of the period at the project's seed, 14 transitions, seven at
  even and seven at odd bit boundaries), after a run-in of one copy; the
  window runs from 2.5 UI after the last edge of the copy before to 2.5 UI
  after its own last edge (the edges' err and ref pulses whole inside it,
  no edge within 0.3 UI after either end), and its mean is scaled to the
  period's density: idle + (64/127)(width/14)(window - idle), the idle
  current read with the data held 8 to 14 UI after the last edge. 183 bits
  a transient, 88 for the gap points (the old form: 791 and 275).
- The bathtub's arithmetic on one BLAS thread when the bench runs on its
  own (the sign-off sets this itself): margin_scan's 64 offset codes on the
  committed tt record took 51 CPU s in a plain run, 28 s on one thread.

Why the window reads the period's mean: over whole pulses the detector
and pump's charge is a charge a transition, independent of the pattern
around it. On the 127-bit transients of the run above, windows between
quiet points of 16 to 64 bits fitted idle + Q x (transitions / width) to
1 to 3 nA rms at each phase of the nominal circuit (32-bit windows), where
windows with cut pulses left 100 nA rms. The charge differs between the
two latches of the half-rate detector (even and odd boundaries): at seed
1, 4.28 against 4.54 uA UI at 0.083 UI, and near the jump +7.3 against
-9.0 (one latch past it at 0.972 UI); a 127-bit period holds them 30/34
to 34/30 depending on where it starts, the lane over two periods 64/64.
The block holds them 7/7, so it reads the lane's long-run mean; near the
jump the 127-bit mean read +0.20 uA where the block reads -0.28 uA (seed 1),
a point on the rising flank outside the branch in both.

Both reductions on the same waveforms (`python3 -m benches.scan
--rereduce DIR` on the run above's scan/tt folder, schematic, tt; the
block's stretch inside each 127-bit period, idle taken as 0 since that form
holds no idle window):

| circuit | 127-bit means: zeros 0 / 32 / 63 (UI), reach | block windows: zeros, reach |
|---|---|---|
| nominal | 0.1468 / 0.4823 / 0.7988, -0.3355 / +0.3165 | 0.1471 / 0.4824 / 0.7986, -0.3353 / +0.3162 |
| seed 1 | 0.0828 / 0.4886 / 0.9035, -0.4059 / +0.4148 | 0.0843 / 0.4889 / 0.9032, -0.4047 / +0.4142 |
| seed 2 | none / 0.4197 / 0.7953, 0 / +0.3756 | none / 0.4202 / 0.7951, 0 / +0.3750 |
| seed 3 | 0.1138 / 0.4412 / 0.7747, -0.3274 / +0.3336 | 0.1138 / 0.4413 / 0.7744, -0.3274 / +0.3332 |
| seed 4 | 0.2133 / 0.5217 / 0.8032, -0.3084 / +0.2816 | 0.2133 / 0.5214 / 0.8025, -0.3082 / +0.2811 |

Every point on the falling branches within 10 nA; the zeros within
0.0015 UI and the reaches within 0.0012 UI. The six phases and the gap
points stay as they were (docs/notes/scan-branch.md): the branch's ends
decide whether an end code has a zero, and fewer phases would move them.

Two slips of the first forms, each seen at one seed: a run-in that held
the data (its edges came from the first segment's bit on) let the loop
nodes' common mode, started at vdd/2, settle to the pump's own (0.350 to
0.327 V at tt, seed 2) inside the first window, -70 nA at 0.083 UI; the
run-in now sends its edges and the first window starts 24 UI in (tt, seed
1: +17 nA at 0.083 UI against the 127-bit mean, the zero of code 0 0.0027
UI later). An idle window from 4 UI after the last edge read +37 nA at
fast, seed 1: near the jump a latch resolved late and gave a pulse of 110
nA 5 to 7 UI after the last edge; the window is now 8 to 14 UI after it
(the detector bench's from 8). Such a late pulse also spills past a
window's end where a phase sits at the jump; those points lie on the
rising flank, outside the branch.

Measured after (schematic, `USLOCK_JOBS=1 python3 -m benches.scan --corner
C`, commit fb37d01, two runs at once on the loaded machine), against the
sign-off's run of main above (tt) and the README's CI run (slow, fast):

| figure | tt before / after | slow before / after | fast before / after |
|---|---|---|---|
| phase_reach_neg_ui | 0 / 0 (seed 2) | 0 / 0 (seed 2) | 0 / 0 (seed 2) |
| phase_reach_pos_ui | 0.2816 / 0.2818 (seed 4) | 0.314 / 0.3147 (seed 4) | 0 / 0 (seed 1) |
| bathtub_width_ui | 0.7831 / 0.7798 | 0.753 / 0.7516 | 0.782 / 0.7804 |
| error-free cs codes | 1..61 / 2..62 | 3..59 / 5..61 | 2..60 / 2..60 |
| drawn_sigma_mv | 10.91 / 10.91 | - / 10.91 | - / 10.91 |
| cpu_s | 1711.4 / 532.4 | 1865 / 561.3 | 1775 / 530.0 |

(slow and a second tt run, 519.9 CPU s with the same figures, ran side by
side at a load of 6 to 7; the bathtub's error-free run at slow moved from
3..59 to 5..61 with the lock phase, below.)

Per seed (reach -neg / +pos, UI; "none": no lock point at that end code),
after: tt nominal -0.3354 / +0.3165, seed 1 -0.4037 / +0.4135, seed 2 none
/ +0.3753, seed 3 -0.3276 / +0.3336, seed 4 -0.3084 / +0.2818; fast
nominal -0.3361 / +0.3109, seed 1 -0.4222 / none, seed 2 none / +0.4275,
seed 3 -0.3275 / +0.3269, seed 4 -0.3080 / +0.2837; slow nominal -0.3703 /
+0.3483, seed 1 -0.4187 / +0.4315, seed 2 none / +0.4151, seed 3 -0.3786 /
+0.3639, seed 4 -0.3453 / +0.3147. Against the README's table every reach
lies within 0.003 UI, and every end code with no lock point there has none
here.

Cost by part at tt (CPU s, after): ring 90.8, front end 14.6, filter 1.8,
offset table 30.6, pump currents 1.7, scans 53.3 / 82.2 / 103.7 / 64.8 /
63.6 (nominal, seeds 1 to 4; seeds 1 and 2 with the gap points), bathtub
25.1. The machine's load moves it: the same code with the idle window 4 UI
shorter took 459.8 CPU s at tt and 484.6 at slow an hour earlier (a load
of about 5), its ring 57.7 / 51.1 s; at a load of 6 to 7 the bench runs
520 to 560 CPU s, over the 500 s aim. The largest fixed parts are the
ring's band table (49 s of wall time of the ring's 91 s in that run) and
the bathtub's 64 tracking-error runs.

The bathtub moved with its detector table: the lock phase is now the zero
of the lane seed's six-phase branch (0.4892 UI at tt, where code 32's
zero lies), where the detector bench's two ends, 0.05 and 0.95 UI, gave a
line through +2.43 / -2.45 uA; the sampling instant moved 0.015 UI
(2.7568 to 2.7717 UI at tt), the error-free run from cs codes 1..61 to
2..62 (tt) and 3..59 to 5..61 (slow; lock phase 0.4767 UI). Kpd at the
lock phase is the branch's local slope, 5.46 uA/UI at tt.

What would cut it further, outside this bench's file: the ring's band
table (one 13.6 ns transient, the largest fixed part) is read only for its
tune band and that band's running state; a characterize.ring_record that
skips kcm (two of its four lock-point runs, unread here) would save about
6 s; the detector bench's lines start the loop nodes at vdd/2 where the
pump holds them near 0.33 V, which costs the scan its 24-UI run-in;
model/budget.py tracking_error_ui runs a Python loop of about 40,000
substeps for each of the 64 offset codes (25 to 41 s here).

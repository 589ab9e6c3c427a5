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
two gap points when an end code had no zero (seeds 1 and 2 at tt). The
bathtub's numpy ran several BLAS threads: 51 CPU s for its 64 offset codes
against 28 s on one thread (the committed tt record).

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
  even and seven at odd bit boundaries), after a lead of one copy; the
  window runs from 2.5 UI after the last edge of the copy before to 2.5 UI
  after its own last edge (the edges' err and ref pulses whole inside it,
  no edge within 0.3 UI after either end), and its mean is scaled to the
  period's density: idle + (64/127)(width/14)(window - idle), the idle
  current read with the data held 4 to 10 UI after the last edge. 179 bits
  a transient, 84 for the gap points.
- The bathtub's arithmetic on one BLAS thread.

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

A first form of the new stream held the data for the lead (its edges came
from the first segment's bit on): the loop nodes' common mode, started at
vdd/2, then settled to the pump's own (0.350 to 0.327 V at seed 2) inside
the first window, -70 nA at 0.083 UI. The lead now sends its edges and the
first window starts 24 UI in.

Measured after (schematic, `USLOCK_JOBS=1 python3 -m benches.scan --corner
C`, commit 4883a80, one corner at a time except slow beside tt and fast
alone): see the table in the README's update of this run; at tt
RESULTS_TT.

The bathtub moved with its detector table: the lock phase is now the zero
of the lane seed's six-phase branch (0.4891 UI at tt, where code 32's
zero lies), where the detector bench's two ends, 0.05 and 0.95 UI, gave a
line through +2.43 / -2.45 uA; the sampling instant moved 0.015 UI
(2.7568 to 2.7718 UI), the error-free run from cs codes 1..61 to 2..62 and
its width from 0.7831 to 0.7855 UI at tt.

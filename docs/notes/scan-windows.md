# Margin scan: 254-bit windows at three placed phases, the DAC at every code

Seen: the scan bench (`python3 -m benches.scan --corner C`) averaged each
phase over a 24-bit stretch of the PRBS7 period (7 edges at each clock
parity, scaled to the period's density; docs/notes/scan-cost.md), at six
fixed phases round the UI, with a second transient in the branch's gap when
an end code had no zero (seeds 1 and 2 at tt); the bathtub took each cs
code's DAC step as linear between codes 0, 32 and 63, where the cpdac's
binary bits give up to 2 to 4 LSB of DNL at the 31 -> 32 carry at a seed.
The stretch assumes that the charge of a transition does not depend on the
pattern round it.

Fix (benches/scan.py):
- Each phase is averaged over 254 bits, two whole PRBS7 periods: every
  transition comes once at each of the half-rate detector's two clock
  parities, and over whole periods of a periodic stream the mean is the
  stream's own (pulses cut at the window's ends are the same pulse; no
  density scaling). Settles: 24 bits before the first window, 4 after a
  phase step, 16 after a code step.
- Three steps a circuit: one window at 0.5 UI (the Hogge detector's lock
  point by design); the DAC deck at that window's mean loop-node voltages
  (codes 0, 32, 63 each an op relaxed by 400 ps as before, then every code
  63 down to 0 one op each from the code before, checked against the three
  relaxed ones within 1 nA, and the pump's up and dn currents with its err
  or ref input held on); then two windows placed 0.03 UI beyond each end
  code's predicted zero (code 32's one Newton step from the first point with
  the gain density x up current, the end codes' by their DAC steps over
  that gain), held inside 0.09 to 0.92 UI of measured phase (the six
  phases from 0.09 to 0.92 UI of the earlier form lay on the falling branch
  at every seed and corner; its flank rises from about 0.93 UI). No gap
  reruns.
- The characteristic between the three points: the quadratic through them
  (the line where it does not fall over an interval); a zero up to 0.04 UI
  beyond the branch's end points counts by the end interval's curve
  continued (the placement's error), farther none (a reach of 0).
- Every code's zero in the bathtub from the DAC's measured current at that
  code (code_zeros), the detector's table the branch every 0.01 UI.
- Printed: each circuit's reaches and lock point (code 32's zero), their
  spread, the drawn devices (docs/notes/scan-draw.md), the DAC's LSB and
  worst DNL and INL, the placement.
- `--validate`: codes 0 and 63 in place at two phases each round their
  zeros, at the nominal circuit and at the seeds of the worst negative and
  positive reach.

Measured (schematic, one ngspice a run, `SIGNOFF_DIR=... USLOCK_JOBS=4
python3 -m benches.scan --corner C`, the bench of 553cebb at tt, a05e972
at slow, 1c6afd7 at fast (the same placement and reduction), on the
circuits of 42e1e09; "before":
the whole CI run of 42e1e09 on this machine, build/signoff/uslock/spec/
scan/C/command.log; the seeds' draws differ between before and after
(docs/notes/scan-draw.md), the nominal circuit is the same):

| figure | tt before / after | slow before / after | fast before / after |
|---|---|---|---|
| phase_reach_neg_ui | 0 (seed 2) / 0 (seeds 2) | 0 (seed 2) / 0 (seeds 2, 3) | 0 (seed 2) / 0 (seeds 1, 2) |
| phase_reach_pos_ui | 0.2818 (seed 4) / 0.2741 (seed 4) | 0.3147 (seed 4) / 0.3057 (seed 4) | 0 (seed 1) / 0 (seed 1) |
| nominal reach -/+ | 0.3354 / 0.3165 to 0.3369 / 0.3142 | 0.3703 / 0.3483 to 0.3712 / 0.3379 | 0.3361 / 0.3109 to 0.3344 / 0.3076 |
| lock_point_spread_ui | 0.1013 / 0.1239 | 0.0889 / 0.1051 | 0.0720 / 0.0990 |
| bathtub_width_ui | 0.7798 / 0.7840 | 0.7516 / 0.7495 | 0.7804 / 0.7493 |
| cpu_s | 466.1 / 1374.7 | 608.8 / 1520.4 | 436.9 / 1288.1 |

(before, the lock points are read from the zeros each run printed; the
spread was not printed then.) The nominal circuit's zeros at tt, 0.1458 /
0.4827 / 0.7969 UI against 0.1469 / 0.4823 / 0.7988 UI, and codes 0 and 63
held in place (`--validate`, tt) at 0.1472 and 0.7968 UI: within 0.002 UI.
With the end windows 0.08 UI beyond the predicted zeros instead (a run at
tt and one at fast) the nominal code-63 zero read 0.7922 (tt) and 0.7822
UI (fast, 0.7881 before): one quadratic over the wider span is off by
0.005 to 0.007 UI there, so the margin stays 0.03.

Cost by part at tt (CPU s, after): ring 59.2, front end 10.6, offset table
22.2, filter 0.9, pump currents 1.4, scans 245.0 / 243.1 / 249.6 / 273.2 /
244.2 (nominal, seeds 1 to 4), bathtub 25.4; `--validate` adds 389 to 415
s for each of its three circuits. A circuit's scan is 850 bits of
transient at 1 ps (292 + 546, each from its own start) and one DAC deck of
3 short transients and 66 ops; the 900 CPU s aim a corner is not met: at
about 0.29 CPU s a bit of this deck, 254-bit windows cost some 75 s a
phase, and three phases for five circuits are 1125 s before the fixed
parts (about 120 s). Fewer than three windows leave one of the three zeros
without a point near it.

Left: the placement's gain (density x up current) is 20 to 25 % above
the branch's own slope on one side at some seeds (fast seed 1: +2.35 /
+2.09 / +0.20 uA at 0.120 / 0.170 / 0.506 UI, 5.1 to 5.6 uA/UI against
6.95), which puts an end code's zero 0.07 to 0.09 UI before its predicted
one, past the window and the 0.04 UI continuation: fast seed 1's code 0
reads no zero with the 0.03 UI margin (fast) and 0.1228 UI with 0.08 (a
run of 5f3c525), slow seed 3's code 0 none with either. With 0.08, tt seed
3's lower window fell at 0.100 UI on the flank that one latch's clock
offset moves into the branch (measured phase 0.068 UI after the set one;
the current rose from +2.42 uA at 0.100 UI to +3.08 uA at 0.150 UI), and
its code 0 read none where the 0.03 margin found 0.1834 UI. What would
hold both: the 0.08 UI margin with the lower (upper) clip moved in by twice
a positive (negative) offset of measured against set phase, or a fourth
window; neither is run here.

Later (docs/notes/scan-reach-attempts.md, attempt 5 on): the DAC deck takes
code 0 and each bit alone (codes 1, 2, 4, 8, 16, 32) as ops, and every code's
current as code 0's plus its bits' weights (each weight is its own set of unit
cells into held nodes, so they add), checked against ops at codes 31 (the
31 -> 32 carry) and 63 and against the three relaxed codes within 1 nA
(scan.dac_from_bits; 11 ops where 66 were). The windows run at a largest step
of 3 ps, not 1 ps: on one window (fast seed 2's first, 292 bits, the tree of
commit 2928389) the mean current read +799.40 / +794.06 / +787.95 / +785.85 nA
at 1 / 2 / 3 / 4 ps (3 ps: -11.5 nA, 0.0016 UI at the branch's ~7 uA/UI) for
80.3 / 46.3 / 34.7 / 26.3 CPU s. The cost a corner then falls to the figures
of the CI run (README).

Then the largest step went to 4 ps. In the CI run of commit 518026e the
bench took 1,032 / 973 / 1,053 CPU s at tt / slow / fast, over the 900 CPU s
aim a corner. A timed run of the nominal circuit at tt (that tree plus the
closed loop's change, `run_seed` by hand with the pump bench beside it, one
ngspice thread a deck) spent 50.4 CPU s on the first window, 30.2 on the DAC
deck and 109.5 on the two placed windows, and the fixed parts (ring about
90, offset table 47, front end 23, bathtub 26 CPU s in that CI run) are shared
by the five circuits. At 4 ps the same window's mean moved by 2.1 nA more
than at 3 ps (-13.6 nA against 1 ps, 0.0019 UI) for 24 % less CPU, which
takes about 38 CPU s from each circuit (estimate from the window timings
above, not run at 4 ps on this tree before the CI run).

Measured after, in the whole CI run of commit a3ce476: 713.6 / 793.5 /
697.6 CPU s at tt / slow / fast (each circuit 138-168 CPU s; one outer
window, at slow seed 3), inside the 900 CPU s aim. The CI run of aaa8da2,
the same tree but for the logic bench, read 961 / 948 / 922: the two runs'
loads on the machine differed (the later one shared its slots with a
bench run of another branch), so a circuit's CPU varies by about 10 % from
run to run.

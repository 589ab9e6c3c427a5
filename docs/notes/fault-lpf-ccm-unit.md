# fault: the loop filter's common-mode capacitors as 25p (lpf-ccm-unit)

The planted slip of `tests/faults/lpf-ccm-unit.patch` (a deliberate test
bug, applied with `patch -p1` to a copy): Ccm_p and Ccm_n of
circuits/lpf.sp written 25p for 25f. The two act as 12.5 pF across the
filter (Cz 5 pF, C2 50 fF) and put 50 pF of common-mode load on the pumps.
`tests/test_faults.py` checks that the patch says so in its first lines,
applies with no fuzz to the tree as it is, and changes only Ccm_p and
Ccm_n by a factor of 1000 as the model bench reads them.

## Seen

Model bench runs, `USLOCK_JOBS=1 python3 -m benches.lane --bench model
--corner C`, in a worktree (blocks measured on the schematic, figures from
the model; one ngspice process at a time):

| corner | clean, commit 6ec2401: relock / cold | slip, commit dd2894b: relock / cold |
|---|---|---|
| tt | 70.9 ns / 4.688 us (581 CPU s) | 2000 ns / 20 us, both the windows printed as lower bounds: no lock, PLL time-out (cause 6) after the FLL (566 CPU s) |
| slow | 71.0 ns / 4.688 us (665 CPU s) | none: the closed loop raised, `fd offset (%): -7.69369 outside the record's table -2.97906 .. 3.02224`, at 6.0 us of simulated time; the bench exited non-zero (525 CPU s) |
| fast | 70.9 ns / 4.688 us (876 CPU s) | 2000 ns / 20 us, lower bounds as at tt (625 CPU s) |

The clean figures at commit b24a368 were the same (tt 71.0 ns / 4.688 us,
slow 71.0 / 4.688, fast 70.9 / 4.688; 1424, 1205, 1189 CPU s). So the slip
fails relock at tt and fast, and crashes the bench at slow, which is no
catch. The patch's header records the same from the whole CI of commit
578aba8.

## Cause

Two effects, from the records those runs wrote:

1. The loop (model, `model.loop.record_loop` on the clean records of
   6ec2401 with ccm_f raised by the slip's 25p x cscale): phase margin
   60.6 -> 7.5 degrees at tt, 52.8 -> 6.0 at slow, 66.2 -> 9.1 at fast;
   crossover 44.7 -> 7.8, 52.4 -> 7.4, 33.8 -> 7.9 MHz.
2. The detector bench (benches/characterize.py pd_record: the PLL pump into
   the filter held through 2 x 100 ohm, one PRBS7 period a phase after a
   two-bit settle, the idle current from bit 8 to 20 after the data stop)
   reads the pump's current while its common mode is still settling onto
   2 x 25 pF: at tt the held current rose from 0.04 to 2.39 uA over the
   first 16 ns (the clean run reached ~2.5 uA within 4 ns) and was still
   -1.0 uA at the end of the idle window (0.0 clean). pd_zero_ui moved
   0.507 -> 0.794 (tt), 0.502 -> 0.864 (slow), 0.509 -> 0.713 (fast);
   pd_current_a at 0.95 UI -2.44 -> -0.61 uA (tt).

The model's loop alone would fail the row: the closed loop (RTL in Icarus
around the model, benches.logic.run_closed_loop from a scratch script, not
kept) on the slow record of the slip with the clean detector table gave
cold acquisition 5.25 us and relock 967 ns; on the clean tt record with
only ccm_f raised, 5.74 us and 710 ns. The detector table is what ends the
runs: on the clean slow record with only the slip's detector table the
closed loop raised (FLL offset -19.2 %). With its zero at 0.86 UI the
two-point sawtooth averages +1.3 uA over a slipping cycle (slow), so a
PLL that slips pushes the ring fast. The FLL runs with such an offset only
after a relock time-out (Locked, lock lost, Relock, then Fll: the cold
FLL starts from the band search's band, within a band step), and there it
met an offset outside the +-3 % that the fd curve measured; the plant
refuses it (model.acquire: fd_current_a raises outside its table).

## Fix

Both ends of the slow run are repaired in the benches and the model, not in
the circuit (commit 6162df9):
- The detector bench's hold legs are 10 ohm, not 100 (benches/characterize.py
  R_HOLD). The hold's time constant with the filter's differential
  capacitance (C2 + Ccm/2) stays under 0.3 ns up to 12.5 pF, against a
  15.9 ns segment, so the current read is the pump's. On the slow detector
  deck of the slip (re-run by hand, one ngspice process): pulse part
  +2.175 / -2.247 uA at 0.055 / 0.954 UI, idle -0.003 uA, zero 0.497 UI
  (100 ohm: +2.915 / -0.328 uA, idle -1.149 uA, zero 0.864 UI). On the clean
  slow deck the figures are the same at 10 and 100 ohm to the nanoampere
  (+2.244 / -2.266 uA, zero 0.502 UI).
- The closed loop (benches/logic_tb/logic_cases.py closed_loop) runs on in
  2 us steps after the lock detector asserts until the sampling phase stays
  within 0.05 UI of its final value, and ends at the cold window (20 us)
  with a phase still moving as a measured outcome: cold acquisition printed
  as the window, a lower bound, with the reason. settle_time_s raises
  NotSettled for a last sample outside, apart from a garbled trace. With the
  slip at tt the phase was still moving 2 us after the first lock (the run
  raised before this change); it now settles later.

Measured after (the model bench, `USLOCK_JOBS=1 python3 -m benches.lane
--bench model --corner C` with the patch applied; blocks on the schematic,
figures from the model): tt on a copy of 6162df9; slow and fast on a copy of
28fa29e with only R_HOLD changed (the closed loop's change leaves a run whose
phase settles within its first 2 us as it was, and these did):

| corner | relock (row: 300 ns) | cold acquisition (row: 10 us) | CPU s |
|---|---|---|---|
| tt | 700.0 ns | 9.208 us | 302 |
| slow | 976.0 ns | 5.196 us | 369 |
| fast | 605.0 ns | 7.645 us | 463 |

The slip fails relock at every corner, so it has the [[fault]] entry
lpf-ccm-unit (fails = "spec:relock") in signoff/uslock.toml. In the whole
CI run of commit 1da8e75 (`.ci/run` on a clean clone; the circuits then
carry the long nets' route loads and the RTL registers the word) the
sign-off printed "caught by spec:relock: 980.9 ns (at most 300) at slow;
3 values from 606 to 980.9, 3 outside".

## With the detector bench's short window

The record's detector bench now averages one balanced 24-bit PRBS7
stretch a phase after a 24-UI run-in (docs/notes/pd-record-window.md). With
the slip its loop nodes are still settling onto 2 x 25 pF from vdd/2
there: at tt its table's zero read 0.528 UI (the clean table 0.5048), gain
-4.50 uA/UI, idle -36.8 nA. The closed loop on that record locked, lost
lock and ran Relock, Fll, Pll into the logic's fail state (at 21.5 us),
and the closed loop's harness then stopped on its idle's assertion (the
bench exited non-zero, no relock printed: no catch). The harness now
counts a logic already failed before an idle as no relock within the
window (benches/logic_tb/logic_cases.py idle_then_relock: relock inf, the
idles stop there). Measured after (model bench with the patch applied,
`USLOCK_JOBS=1 python3 -m benches.lane --bench model --corner tt` on a
clone of commit ce2567a, which holds the short window and the harness
change): relock
printed as its window, 2000 ns, a lower bound ("no relock from idle at
some data phase"), cold acquisition 20 us (lower bound: the phase still
moving at the window's end), exit 0, 324.1 CPU s. At slow and fast on the
short window (before the harness change, which those runs do not reach):
relock 2000 ns at both, lower bounds (cold acquisition 4.766 us at slow;
20 us and no lock at fast). With the clean detector table put into the
slip's tt record (closed loop only, a scratch script, not kept) relock is
711.9 ns: the loop alone still fails the row.

## Other slips tried, and why not used

- **A leaking hold in cp** (the held loop voltage drifting in idle): the
  closed loop on the clean tt record of b24a368 with the hold drift set to
  +2 mV/us raised (`fd offset (%): -21.3356 outside the record's table
  -5 .. 5`). A drift that moves the 10 us relock (the ring about 1 % or more
  off at the first data edge, beyond the lock detector's frequency window)
  reaches the tuning table's end after the 100 us idle, and the relock
  time-out gives the FLL an offset outside its table. A drift that keeps
  the ring inside the table after 100 us leaves it a tenth of that off
  after 10 us (estimate: about 0.5 % at most), inside the PLL's lock-in and
  the frequency window, which does not move the relock (not run).
- **C2 written with Cz's value** (5p for 50f): the closed loop on the
  clean records of 6ec2401 with only C2 changed gave relock 281 / 371 /
  198 ns at tt / slow / fast (phase margin 60.6 -> 12.8, 52.8 -> 9.9,
  66.2 -> 16.6 degrees). The model bench at slow with the slip (6ec2401)
  raised (FLL offset -3.79 %): the detector bench's held filter was still
  carrying -0.83 .. -0.23 uA in the idle window (pd_zero_ui 0.595). With
  the detector bench's hold legs at 1 ohm instead of 100 (a scratch copy,
  not committed) the same run printed relock 369.0 ns, cold 4.852 us (689
  CPU s): caught at slow only.
- **Rz of 250 ohm** (10k): closed loop on the clean records, relock 489 ns
  at slow and 1017 ns at fast; the model bench at slow with the slip raised
  as the C2 slip did (pd_zero_ui 0.624, FLL offset -11.0 %). No natural
  slip gives that value.
- **Cz of 50p** (5p): cold acquisition 5.83 us at tt in the closed loop
  on the clean record (7.28 us at 100p): a factor of ten adds 1.1 us, about
  40 would be needed, and a unit letter (5n) would run past the FLL's
  16.4 us time-out (estimate, not run).

## The ring beyond the fd table at tt

Seen: in the whole CI run of commit 518026e (branch wt-int, the pump with
its P sources at kp = 2 and the wider mismatch draw), the fault's model
bench at tt exited non-zero, so it printed no relock (no catch); slow and
fast printed relock 2000 ns. The closed loop's log (sim.log of that run)
ended on `fd offset (%): -4.00183 outside the record's table -3.96733 ..
3.03496` at 28.9 us of simulated time.

Cause: the closed loop on that run's tt record of the slip, rerun by
hand (benches.logic run_closed_loop from a scratch script, not kept):
the cold acquisition came at 5.25 us; after the 0.1 us idle the data
phases 0 and 0.125 UI did not relock within their windows; after the 1 us
idle at 0 UI the sequencer went Idle, Relock, Locked, Relock, then Fll on
its relock time-out, and the FLL drove the ring past the table's -4 %
point (measured at -3.967 %). The plant has no content beyond its tables
and raised; the harness took that for a crash.

Fix (benches/logic_tb/logic_cases.py, model/acquire.py, benches/lane.py):
- A point outside a measured table raises `OutsideTable` (a kind of
  ModelError). The plant's loop stops on it and every later wait raises
  `PlantStopped`: the model neither extrapolates nor clamps.
- In a relock window, a stop with the sequencer in Fll is decided: the PLL
  is not in control and the ring is beyond the fd table's end (about 3 %
  off), so the phase slips and the end condition is not met at the stop.
  That phase's relock is counted as not come, at least the time from the
  first edge to the stop. A stop in any other state raises (undecided).
  A stop on the way to a new lock after a phase that did not relock
  leaves that phase's relock as not come within its window.
- The idles stop there. The row's idle, 10 us, now runs first, from the
  cold lock, so the row's figure never rests on an idle that did not run.
- The bench prints the row's relock as that lower bound (the largest over
  the phases that did not relock: a window, or the time to a stop), with
  the reason.
- Tests: tests/test_acquire.py (OutsideTable, the lower bound in both
  orders, garbled bounds), tests/test_lane.py (the figure from a bound),
  tests/test_logic.py (a cocotb run of relock_stops_outside_table: the
  hold_drift_fast record with its fd table cut at 2 %; the stop came
  1054 ns after the first edge, against the relock time-out of 1.024 us).

Measured after (the closed loop alone, rerun by hand on the records that
518026e's fault run wrote; figures from the model): tt relock at least
1567 ns ("after 10 us of idle, with the data back at 0 UI the sequencer
went ... relock -> fll, and the FLL drove the ring out of the record's
table 1567 ns after the first edge"), cold acquisition 5.254 us; slow and
fast relock not within the 2000 ns window at 10 us of idle (printed as
2000 ns), cold 5.313 / 5.144 us. On the clean tt record of the same run
the relock is 70.9 ns after 10 us of idle (70.9-71.0 ns after 0.1, 1 and
100 us), as before the change of order.

In the whole CI run of commit a3ce476 (`.ci/run` on a clean clone) the
sign-off printed "caught by spec:relock: 2000 ns (at most 300) at slow; 3
values from 1567 to 2000, 3 outside": tt 1567.0 ns (the lower bound, the
same stop as above), slow and fast 2000 ns (the window).

# lane: the bench's cost

Seen (review): the lane bench cost 4.0 to 4.2 CPU s a simulated bit (328
bits), its whole run about 30 minutes, with runs that repeated work: a
short front run of the whole lane for the la's data phase, the band search
and the offset search on their own decks, a five-point detector sweep, and
the loop-voltage bisection from the ends of the range. Today the sign-off
configuration lets several benches start their own pools of ngspice
processes.

Measured (schematic, tt, the lane deck as it stood, 1 ps maximum step, one
thread, other runs on the machine): 1 ns of the lane, Sparse 1.3 against
KLU (`.options klu`): the transient 37.9 s against 35.8 s (KLU 6 % less),
the t = 0 operating point 11.5 s against 24.9 s (KLU slower). 1017 time
points, 3.0 Newton iterations each, 87 % of the time in loading the
devices: the cost is the number of BSIM-CMG instances (813 then) times
the steps the 1 ps limit sets, not the matrix solve. la_stage's split
devices (16 instances of one device) cost 120 of the 813 instances then.

Fixes (benches/lane.py, benches/characterize.py, benches/ring.py):
- KLU for the lane's long transient only (not for `.noise`, not for the
  short block decks whose operating point dominates).
- No run repeated: the la's data phase comes from the front-end transient
  that also gives the pulse response (term, ctle, la: 28 CPU s at tt); the
  band and offset codes come from the logic on the model; the detector's
  zero from the one detector bench of the record; the loop voltage from the
  record's bisection when the logic's band is the record's tune band.
- The bisection starts from a bracket of the tuning curve (its two points
  around 4 GHz, not rerun) and a quadratic guess, each try started from the
  running ring: 2 tries at tt.
- The band table from one transient stepping the band code (13.6 ns)
  instead of 16 runs.
- The detector bench's clock: a 201-point periodic PWL of the ring's tap
  cut the time step at every corner and cost 9.3 CPU s a simulated ns; as
  a sum of seven sine sources (no breakpoints) 3.3 CPU s a ns.
- One ngspice process at a time by default (USLOCK_JOBS=1) in the ring,
  lane and cml benches, so that signoff's own parallel runs bound the
  machine's processes.
The lane's main transient stays at the cost its devices set; its CPU
seconds a bit are printed (cpu_s_per_bit) with every run.

Measured after the change (schematic, mismatch seed 1, 318 bits simulated,
KLU, other runs on the machine; `python3 -m benches.lane --bench lane
--corner C --no-model`, the lane's part of the bench): the lane's
transient 1257 / 1284 / 1146 CPU s at tt / slow / fast, 3.95 / 4.04 / 3.60
CPU s a bit, for 799 instances (the redesigned pumps 67 devices each
against 21 before). The record's own parts a corner: the ring 120 to 155
CPU s (band table 13.6 ns, five tuning points, two bisection tries, four
lock-point runs), the front end 21 to 28 s, the detector 204 to 262 s
(three phases), the filter's capacitance decks ~1 s.

The whole model bench (`python3 -m benches.lane --bench model --corner
slow`, schematic, seed 1, every part of the record from its bench): 1605
CPU s, of which the ring 127, the front end 23, the detector 250, the
filter's decks 3, the pump curves 23, the hold drift 29, the fd's current
curve 996 (its own ring start and search, then six offsets), the offset
table 49, the logic on the model 102 and the model's eye, margin and
jitter tolerance 2. At tt the lane bench's model part took 1636 CPU s
(the fd's curve 1023). The fd's curve is most of the model bench's cost,
and its ring start repeats the record's ring work (another band, with no
bias offset); the model bench misses its ~10 CPU-minute target by that
much.

## The model bench under 10 CPU-minutes a corner

Seen: the model bench cost 1605 CPU s at slow (above) and 1441 s at tt
(`USLOCK_JOBS=1 python3 -m benches.lane --bench model --corner tt`,
schematic, seed 1, on this machine with a load of 8 to 11), the fd's
current curve 883 s of it and the detector 197 s; the sign-off runs this
part 12 times (3 corners x 2 wire scales, the lane bench's 3 corners, a
planted fault's 3).

Cause: the curve ran its own ring start (two probe bands and a search in
band 7, where the record's ring is band 10 at its bisected lock voltage),
a calibration deck and six offsets (+-1, +-2, +-5 %: 12.5, 6.25 and 5 ns
windows), each deck's operating point by ngspice's dynamic gmin stepping
(1388 Newton iterations, 9.3 s, at tt); the detector averaged one PRBS7
period at three phases.

Fix (benches/characterize.py, benches/fd.py):
- the curve's ring is the record's: its tune band, its bisected lock
  voltage and snapshot, the draw's bias mirror and FLL pump applied in the
  fd decks and read back; no ring search and no calibration deck: each
  point's offset is read in its own run (the ring's frequency over the
  run) and the figures are taken over one whole beat of that offset;
- the fewest offsets the model's FLL needs: model.acquire interpolates
  the current linearly between the table's points and stops outside it, so
  one point each side at +-3 % (inside the detector's near-linear range:
  the ideal-sampling model of benches/fd.py, model not schematic, nets
  0.93 of four crossings a beat there, 0.99 at 2 %), and a second pair only when 1.25 times the
  FLL's worst start (the band search may end in either band around 4 GHz:
  at tt it chose band 9, +1.97 %, not band 10, -1.45 %) lies beyond 3 %;
  one beat lasts 4.2 ns at 3 %. The logic closed around the model
  (benches/logic.py run_closed_loop, RTL in Icarus) on the record of the
  run before with its fd table cut to the +-2 % points gave the same cold
  acquisition (4.688 us) and relock (71.0 ns) as with all six points;
- the FLL filter starts at the pump's own pulsing common mode (the note
  "fd: the model's current curve read the FLL pump's common-mode start");
- the fd decks' operating point by source stepping (.options
  gminsteps=0: 222 iterations, 1.5 s, the same solution within 0.7 mV),
  retried with ngspice's default when it fails;
- the detector at two phases, the table's ends 0.05 and 0.95 UI (the model
  extends it linearly): pd_zero_ui 0.5066 UI against 0.4936 UI from three
  phases (tt), the middle phase 0.08 uA off the line through +-2.43 uA.

Measured after (schematic, tt, seed 1, the same command, the machine at a
load of 2 to 3), CPU s by part, two runs (the second with the common-mode
start, the code as committed), against the run before:

| part | before | after (1) | after (2) |
|---|---|---|---|
| ring | 136.4 | 96.5 | 100.8 |
| front end | 18.7 | 14.9 | 17.5 |
| detector (pd) | 196.5 | 117.8 | 138.0 |
| filter | 2.0 | 1.9 | 2.2 |
| pump curves | 34.4 | 30.0 | 35.2 |
| hold drift | 37.5 | 34.5 | 37.1 |
| fd current curve | 883.4 | 134.3 | 126.2 |
| offset table | 36.5 | 32.9 | 47.3 |
| logic | 93.2 | 81.2 | 116.9 |
| model | 0.9 | 1.3 | 1.4 |
| whole bench (cpu_s) | 1441.2 | 546.5 | 623.9 |

The parts this change leaves alone moved by up to 44 % between the two
runs after it (the logic 81 against 117 s) with the machine's load: the
bench sits at the 600 s target, not under it with margin. Model figures
(relock_ns, cold_acquisition_us): before 71.0 ns, 4.688 us; after 70.9
ns, 4.688 us in both runs (the logic's windows set the cold acquisition:
it did not move with the curve). fll.fd_current_a after: -930.7 nA at
-2.969 % and +1140.5 nA at +3.033 % (measured offsets).

At slow (the same command with `--corner slow`, the code as committed,
schematic, seed 1): 571.7 CPU s in all: ring 96.4, front end 20.7,
detector 148.2, filter 1.4, pump curves 21.8, hold drift 22.7, fd curve
128.6 (-2204.5 nA at -2.979 %, +2050.0 nA at +3.022 %; the FLL's starts
+1.55 % in band 12 and -1.82 % in band 13, so +-3 % alone), offset table
32.6, logic 96.4, model 1.3; relock 71.0 ns and cold acquisition 4.688 us
(model). The slow corner was not run before that change;
the 1605 s above is the earlier run's. Fast was not run.

The record's parts after this, and the model bench's run at doubled wire
loads (the timing margin alone): docs/notes/model-record-cost.md.

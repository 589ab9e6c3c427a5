# CI: in what order the sign-off starts its runs

Seen: in a whole CI run the scan bench at slow and fast ran alone for
their last 20 minutes with six cores idle, the faults began only after
every row's run had ended, and each fault ran its corners one after
another (the offdac fault's three 20-seed runs, about 19 minutes each).

Measured (2026-12-20, commit bf66887): `signoff run` on a copy of the
project in which every `[[bench]]` command was replaced by a stand-in
script that logs its start and end with the corner and wire scale,
prints passing values for its bench's rows and sleeps a fixed time
(0.1 to 3 s). Runs with `-j 1` show the order; runs with `-j 7` show the
batching. What was found:

- **Row runs start in the order of the rows in the locked limits file**,
  each row's bench at tt, slow, fast, one run for each distinct set of
  `at` parameters: lane x3 (prbs_errors_tt comes first), ring x3, ring at
  wscale 2 x3, fd x3, offdac x3, scan x3, model x3, model at wscale 2 x3,
  channel, logic, flow. With `-j 7` the first seven start at once and
  each later one takes the first free slot.
- **The configuration does not move that order.** Tried in the same copy:
  the `[[bench]]` entries reordered (flow, scan and fd first), `minutes`
  raised to 250 and 300 for scan and flow, and a stretch row of the
  project's own for the scan bench appended to `signoff/uslock.toml`;
  the order of the row runs stayed the same each time (the project's rows
  come after the locked file's).
- **Faults start after every row run has ended** (they need each row's
  result without the fault), all faults side by side, and **each fault's
  runs at its row's corners in sequence** (tt, slow, fast), in the order
  of the `[[fault]]` entries.

What follows for the CI's wall time, since the locked file fixes the
order: the lane (three of the seven slots from the start) is the longest
single run and starts first, which suits it; the flow starts last of all
the row runs and takes about 9 minutes of wall time on its two threads;
after it the longest fault is on the critical path, and a fault on the
model bench costs three model runs end to end. So the wall time is set by
(a) how soon the flow gets a slot, which is the sum of every earlier run's
CPU over the slots left beside the lane, and (b) the longest fault's
three runs. A first fix was in the benches' own cost (each bench's record
and windows), the faults on short benches, and the `[[fault]]` entries
listed longest first; not in the configuration's order, which signoff does
not take. With those the whole CI still took 52 minutes (commit 6ed9507:
row runs 1,946 s, the flow started at about 23 minutes, fault runs
1,128 s after them).

## The fix: every run at once, the simulators held by slots

Since the sign-off takes its row runs in the locked file's order and a
`-j` batch of them at a time, the project holds the machine's simulators
itself, and lets the sign-off start every run at once:

- `make signoff` runs `signoff run -j 32` (the row phase has 27 runs), so
  the flow and the last benches of the locked order start at the first
  second, not after the others.
- `benches/slots.py`: every simulator process (each ngspice run, one
  thread; each Icarus compile and vvp run; the flow, two slots for its
  two threads, and each OpenSTA session) first waits for free slots in a
  folder that every bench on the machine shares (`uslock-slots-<uid>` in
  the system's temporary folder).
  There are min(cores, 8) slots. The request of highest priority goes
  first, then the earliest: the flow (50); the ring and logic benches (45:
  short, and the sign-off gives them 15 minutes); the lane's transient
  (40); the lane's other runs (30); the fd bench's points (20, one after
  another, about 600 CPU s in all); every other run 0. A request that does
  not fit yet holds back the ones after it, so that the flow's two slots
  come.
- A first try without the ring's and logic's priority (flow, lane and fd
  first) was stopped after 11.5 minutes: the flow, the three lanes and the
  three fd runs held all eight slots from the start, and the six ring runs
  had not run a deck, against their 15-minute time-out.
  An entry whose process has ended is dropped, so a bench killed by a
  time-out frees its slots.
- A bench's parts that need nothing of each other run side by side
  (`characterize.in_parallel`, `common.Pool`, `USLOCK_JOBS=8`): the block
  record in two steps (ring, front end, pump curves and offset table;
  then detector, filter, hold drift, fd curve and the seeds' static
  offsets), the 2x margin's parts the same way, the scan's record parts
  and its five seeds' transients, the fd curve's points. The fd bench's
  twelve sign-check points stay one after another, since each is placed
  from what the runs before it showed (run_points).
- Each part's CPU is its own thread's and its simulators' (wait4 of each
  ngspice run; the process's children's for Icarus, which runs alone),
  so the printed part costs stay each part's own.

The figures do not move: each deck is the same deck, run at another
time. Measured (schematic, tt, one run each, `USLOCK_JOBS=8`, beside
each other and a pytest run, commit of this note against the CI run of
6ed9507): the model bench's 71 figures, the scan's, the ring's and the
offdac's (every figure but their own times) equal to the last digit.
The model bench took 193 s of wall time for 360 CPU s (about 350 s
before: one deck at a time).

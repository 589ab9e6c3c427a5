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
three runs. The fix is in the benches' own cost (each bench's record and
windows), the faults on short benches, and the `[[fault]]` entries listed
longest first; not in the configuration's order, which signoff does not
take.

# uslock: an 8 Gb/s NRZ receive lane with a dual-loop CDR

uslock is the receive half of an 8 Gb/s NRZ chip-to-chip host link, sold as
IP: it takes the pads, through the package and a short board route, and
delivers four bits at 2 GHz from a CML 1:4 deserialiser and 16 bits at
500 MHz from the RTL's 4:16 stage, with its clock recovered from the
data by a dual-loop CDR: a band search sets one of 16 ring bands, a
referenceless quadrature frequency-locked loop pulls the ring near the data
rate, and a phase-locked loop with a half-rate linear (Hogge-type) detector,
a differential switched-current charge pump and a floating RC filter takes
over. A four-stage differential CML ring at 4 GHz gives the I and Q phases.
It is a pre-layout design at transistor level in ngspice on the predictive
ASAP7 0.7 V FinFET models; no block is drawn.

```
 bench TX -- channel --> pad_p/n [term]-[ctle]-[la]--+--> [hogge_pd] --err,ref--> [cp]+[cpdac] --+
 (PRBS7, 50 ohm, 30 ps)  150 fF/pad  os5..0,cal ^    |        |  ^ I                            |
                                                     |     de,do  |               [lpf] <-------+
                                                     |        v   |                 | vc_p/n
                                                     +--> [fd] --up,dn--> [cp] -----+  (fll_en)
                                                              ^ I,Q          |
                                                     [ring: 4 x vco_cell] <-- band3..0, vc_p/n
                                                              | I,Q via [phbuf]
                                                           [div] 4 -> 2 GHz --> [deser 1:4] --> [c2c] x5
                                                                                 d0..d3, ck2g (CMOS)
```

## Results

Every figure below says where it comes from: **schematic** (transistor
level, ngspice 45, ASAP7 BSIM-CMG, 1 ps maximum steps) or **model** (the
Python model on the block record that the same run measured at that
corner, with the RTL in Icarus), and for the logic's flow rows **routed
layout** (the stock OpenROAD flow's routed block with its extracted
parasitics, timed in OpenSTA). No analog block is drawn, so no analog
figure is from an extracted layout. The lane is a short run: 262 bits compared after a
40-bit settle prove that those bits were carried, not a low error rate;
ngspice's devices are silent in transient, so no noise is simulated. The
model's timing margin and jitter tolerance are estimates, with the jitter
and noise they assume printed beside them (`timing_*` lines).

Runs (each at tt, slow and fast), all from one whole CI run, `bash
.ci/run` on a clean clone of commit 518026e with an empty HOME (the
sign-off's own runs of each bench; its table is
`build/signoff/uslock/spec/table.md`); the rows table below is generated
from that run by scripts/results_tables.py.
- **lane**: `python3 -m benches.lane --bench lane --corner C` (seed 1; the
  model part, then the whole transistor lane with the logic's codes);
- **model**: its first part alone, `python3 -m benches.lane --bench model
  --corner C`; for the _2x row the same command with `USLOCK_WSCALE=2`
  (under signoff SIGNOFF_WSCALE) measures only what the timing margin
  reads, the ring and its phase buffers at doubled wires and the rest at
  wscale 1 in the same run (docs/notes/model-record-cost.md);
- **ring**: `python3 -m benches.ring --corner C` (`USLOCK_WSCALE=2` for the
  _2x rows);
- **offdac**: `python3 -m benches.offdac --corner C` (20 fixed seeds);
- **fd**: `python3 -m benches.fd --corner C`;
- **scan**: `python3 -m benches.scan --corner C` (the margin scan: the
  phase reach on transistors for the nominal circuit and seeds 1 to 4, and
  the bathtub over both DACs from the model on the block record at the
  lane's seed);
- **logic**: `python3 -m benches.logic` (once; the RTL around the tt
  record `tests/cases/logic/record_tt.toml`);
- **flow**: `python3 -m benches.flow` (once: the logic through the stock
  OpenROAD flow, timed at its slow and fast libraries; docs/flow.md);
- **channel**: `python3 -m benches.channel`.
`signoff run signoff/uslock.toml` runs them all at every corner.

<!-- generated: rows -->
<!-- generated: end -->

The flow's routed block: 4,600 cells, 552.14 um^2 (the flow's final
metrics). Its setup slack at the slow library, +0.027 ns, is thin: its
worst path is the divider's bit used as data through the word clock's tree
(docs/flow.md).

Codes that the logic found on the model and the lane then used (band, os
code): tt 9, 36; slow 12, 36; fast 6, 36. The lane's offsets are drawn on
480 logical devices (front end, deciding latches, the whole Hogge detector
and the phbuf that clocks it, bias, both pumps, cpdac) at seed 1 and read
back at 11.99 mV rms (lane_mismatch_devices, lane_vt_sigma_mv at tt).
The timing budget takes the PLL pump's static phase offset at the lane's
seed over the loop voltage's range, and its spread over the pump bench's
20 fixed seeds from pulse trains (one copy of the PLL pump a seed,
docs/model.md): at tt the seeds lie -0.0001 to +0.077 UI from the lane
seed's (timing_static_offset_seeds_min_ui / _max_ui), and the margins
include the worst.

**Wire loads, 1x against 2x.** Every local net carries the specification's
0.15 fF; the long nets carry their routes' estimate (docs/floorplan.md:
lengths from a floorplan sketch, 0.19 fF/um from the flow's asap7 RC
settings): the I and Q clocks 5.7 fF a wire, vbn 17.1 fF, the loop nodes
3.8 fF, each times wscale (docs/wire-loads.md). From the CI run of commit
5c4e632 (ring bench and model bench, schematic and model), before the
pumps' and the bias cell's unit cells; this table is not refreshed from
the run above, whose ring and timing-margin rows are in the rows table:

| corner | wscale | band | headroom below / above (%) | Kvco at lock (GHz/V) | I / Q swing at the latches (V; need 0.3) | I/Q phase (deg) | timing margin (UI, model) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 7 | 16.28 / 20.28 | 4.63 | 0.389 / 0.389 | 89.40 | 0.448 |
| tt | 2 | 7 | 17.26 / 18.18 | 4.80 | 0.367 / 0.368 | 89.64 | 0.443 |
| slow | 1 | 10 | 16.09 / 16.88 | 4.23 | 0.368 / 0.369 | 89.70 | 0.482 |
| slow | 2 | 11 | 14.33 / 18.75 | 3.94 | 0.336 / 0.337 | 89.67 | 0.474 |
| fast | 1 | 4 | 17.70 / 16.58 | 5.05 | 0.338 / 0.339 | 89.67 | 0.331 |
| fast | 2 | 5 | 14.81 / 20.05 | 4.28 | 0.326 / 0.326 | 89.46 | 0.323 |

The doubled wires slow the ring by about one band step; the headroom
stays 14.3 % or more each side, the phbuf swing 26 mV or more above the
latches' 0.3 V (fast, 2x). The 2x margin is the model bench's lean run:
the ring and its phase buffers measured at doubled wires, the detector's
latches, the pumps and the front end at 1x in the same run (before, every
deck of that run was at 2x: 0.451 / 0.479 / 0.329 UI in the CI run of
bf69d1a). The
whole lane once at slow with wscale 2 (`make lane-2x`, commit bc19ef9,
schematic; not a sign-off row): 0 bit errors in 262 bits compared, la eye
786.7 mV and 0.908 UI, band 13 (docs/wire-loads.md).

**Margin scan** (`python3 -m benches.scan`, docs/model.md section 4a,
docs/notes/scan-*.md). The offset-current DAC (circuits/cpdac.sp) is built
from unit cells (63 a side, each on its own degeneration) with its
reference on the PLL pump's own bias vbt, so its full scale follows the
pump's current. The bench measures the Hogge detector and PLL pump's
averaged current into the held filter over 254-bit windows (two PRBS7
periods) at three placed phases, the DAC's current at every code at the
loop nodes' voltages (from its bit weights, checked at codes 31 and 63),
and takes each code's phase where the two cancel (schematic). The draw
covers every device that sets the lock point: the whole detector, the
phbuf that clocks it, both pumps, the DAC and the bias (341 devices in the
scan's decks). Shift of the end codes from code 32 (the lock point), the
same CI run:

| circuit | tt: code 0 / code 63 (UI) | slow | fast |
|---|---|---|---|
| nominal | -0.367 / +0.334 | -0.397 / +0.375 | -0.369 / +0.336 |
| seed 1 (the lane's) | -0.356 / +0.334 | -0.387 / +0.387 | -0.357 / +0.332 |
| seed 2 | -0.408 / +0.390 | no zero on the branch / none | -0.400 / +0.362 |
| seed 3 | -0.344 / +0.309 | none / +0.359 | none / +0.285 |
| seed 4 | -0.363 / +0.328 | -0.397 / +0.367 | -0.359 / +0.323 |
| lock-point spread | 0.059 | 0.056 | 0.081 |

The rows take the worst over the nominal circuit and the four seeds: met
at tt (0.3441 / 0.3092 UI), not at slow (0 / 0) and fast (0 / 0.2854).
"None": the code's zero lies beyond the detector's measured branch (about
0.09 to 0.92 UI of measured phase) by more than the bench's 0.04 UI
continuation: at slow the reach is about 0.40 UI and seed 2's DAC runs 13 %
over nominal, so its end codes fall off both ends; at fast seed 3 the
lower window was placed too high (its placement gain from the pump's
current at held nodes, 16 % over nominal's). Six attempts of this design
are recorded in docs/notes/scan-reach-attempts.md; both rows stay on the
pending list as not met. The lock point's spread over those circuits is
under 0.1 UI at every corner.

The bathtub (model estimate, at 1e7 bits a code; the phase per code from
the transistor scan at the lane's seed, the error ratios from the model's
eye at each offset-DAC code with the ring's random jitter, the noise at
the la input and the loop's tracking error): error-free over cs codes
2 to 62 at tt (0.780 UI), 5 to 61 at slow (0.752 UI) and 2 to 60 at fast
(0.780 UI) at the offset code nearest zero offset (os code 36 / 37 / 37), with both
walls inside the scan; every one of the 64 offset-DAC codes leaves an
error-free run. `python3 scripts/plot_bathtub.py` on the bench's
`margin_scan_<corner>.csv` draws it (this plot: the tt map of the same CI
run, `python3 scripts/plot_bathtub.py --csv margin_scan_tt.csv --os-code
36 --bits 1e7 --run "scan bench, tt, CI run of 6ed9507"`):

![margin scan at tt](docs/img/bathtub.png)

**Planted faults** (each a patch in `tests/faults/` whose first lines say
it is a deliberate test bug; the sign-off applies it to a copy and reruns
its row at every corner), in the same CI run, all four caught (the
sign-off's words, then the fault runs' CPU seconds at tt / slow / fast):
- `lpf-ccm-unit` (the filter's common-mode capacitors written 25p for
  25f): caught by spec:relock: 2000 ns (at most 300) at tt; 3 values from
  2000 to 2000, 3 outside (2000 ns is the closed loop's window, printed as
  a lower bound: no relock within it; docs/notes/fault-lpf-ccm-unit.md); model bench,
  281 / 338 / 350 CPU s;
- `flow-route-iterations` (the detailed router capped at two passes):
  caught by spec:flow_violations: 62 markers (at most 0) at tt; the flow,
  838 CPU s;
- `vco-coupling-cap` (the varactors' coupling capacitor of vco_cell
  written 5.5f for 55f: every band far above 4 GHz): caught by
  spec:band_headroom_below: -94.617 % (at least 8) at fast; 3 values from
  -94.617 to -14.795, 3 outside (docs/notes/fault-vco-coupling-cap.md);
  ring bench, 83 / 81 / 81 CPU s;
- `logic-band-window` (band_search counts one reference cycle too many):
  caught by spec:logic_failures: 2 cases (at most 0) at tt; logic bench,
  16 CPU s.
The ring fault replaces the earlier circuit fault on the offset DAC
(offdac-segment-weight), whose row needed the 20-seed offdac bench at each
corner after every other run. The ring bench now prints the
headroom as measured when 4 GHz lies outside even the chosen band
(negative on that side) and ends there, so that such a ring gives the row
a value instead of stopping.

Pending (`signoff/pending`, printed by CI, each with its reason): the
margin scan's two rows, not met, with their best figures
(docs/notes/scan-reach-spread.md), and the junction areas that the
kit's cards do not model (docs/junctions.md: BSIM-CMG here gives no drain
or source junction capacitance, so every transistor figure is without
it). An open item that is not a row: the band search picks the band
nearest 4 GHz at the power-up loop voltage, which at fast has 6.0 % below
4 GHz where the ring bench's best band has 17.7 %
(docs/notes/band-choice-headroom.md). The pending list also holds the
CI's own aim while it is missed (ci.cost, below) and the open findings of
the cost work (fd.*, scan.*), each with its reason.

Cost, from the same CI run: every bench run started at once, each
ngspice run with one thread, at most 8 simulator processes on the
machine at a time (benches/slots.py), nothing else running on it.

<!-- generated: cost -->
<!-- made by scripts/results_tables.py; do not edit by hand -->
CPU seconds of each bench run (its `cpu_s` line: the bench and every simulator it waited for), CI run of 5c4e632:

| bench | tt | slow | fast | tt_wscale_2.0 | slow_wscale_2.0 | fast_wscale_2.0 |
|---|---|---|---|---|---|---|
| channel | 5 | - | - | - | - | - |
| fd | 605 | 563 | 587 | - | - | - |
| flow | 1094 | - | - | - | - | - |
| lane | 921 | 954 | 949 | - | - | - |
| logic | 17 | - | - | - | - | - |
| model | 372 | 404 | 413 | 193 | 201 | 208 |
| offdac | 619 | 700 | 527 | - | - | - |
| ring | 97 | 94 | 87 | 92 | 103 | 93 |
| scan | 534 | 564 | 479 | - | - | - |
| fault flow-route-iterations (flow) | 838 | - | - | - | - | - |
| fault logic-band-window (logic) | 16 | - | - | - | - | - |
| fault lpf-ccm-unit (model) | 281 | 338 | 350 | - | - | - |
| fault vco-coupling-cap (ring) | 83 | 81 | 81 | - | - | - |

All row runs: 11477 CPU s; the faults' runs: 2069 CPU s.
<!-- generated: end -->

What each bench run holds: lane, the model part, then the lane's
transient (643 / 656 / 649 CPU s, 318 bits; its model part without the
seeds' offsets, the margin and the jitter tolerance, which the model
bench prints); model, the block record, the
logic on the model, the model's figures; model at wscale 2, the timing
margin alone (the ring and its phase buffers at 2x, the rest at 1x);
scan, the record's parts the bathtub reads, five scan transients
(nominal, seeds 1 to 4), the bathtub; fd, twelve offsets, each window
ended once two crossings came (docs/notes/fd-adaptive-windows.md);
offdac, 20 seeds (docs/notes/offdac-table-copies.md); ring, band table,
tuning curve, bisection.

The sign-off's row runs took 1,519 s of wall time and its fault runs
510 s after them (the faults' corners side by side). The whole CI run,
`.ci/run` on a clean clone with an empty HOME, the four faults included:
**13,653 CPU s (3.79 CPU-hours) in 2,088 s of wall time (35 minutes)** on
this machine's 8 cores (`.ci/run`'s last line, `CI CPU: ...`), within the
limit of 40 minutes and 4 CPU-hours; the aim of 30 minutes and 3
CPU-hours is not met (ci.cost on the pending list). The run of commit
6155210 before it took 2,199 s and 13,981 CPU s. The earlier run of
6ed9507, one bench run after another in the locked file's order (`-j 7`),
took 3,142 s and 13,308 CPU s: the flow started last of the row runs and
the faults' corners ran in sequence (docs/notes/ci-run-order.md). What
ends the CI now: the row runs' last model benches (about 26 minutes in),
then the layout fault's flow (about 9 minutes on two threads).

The eye at the limiting amplifier's output at slow and the model's eye
against it (`python3 scripts/plot_eye.py` and `python3
scripts/plot_model_eye.py` on the lane run at slow), the cold acquisition
in the model (`python3 scripts/plot_training.py --record
tests/cases/logic/record_tt.toml`), the channel's loss
(`docs/img/channel_loss.png`, model and ladder), and the routed logic
(`python3 scripts/plot_flow_routed.py` on a flow bench run; docs/flow.md):

![la eye at slow](docs/img/eye_la.png)
![model eye against the transistors at slow](docs/img/model_eye_slow.png)
![cold acquisition in the model](docs/img/training.png)
![channel loss](docs/img/channel_loss.png)
![the logic routed by the stock OpenROAD flow](docs/img/flow_routed.png)

## Sign-off

The project needs `signoff`, the machine's tested sign-off command (read
`signoff help`). It judges what the project built: the benches' figures at
every corner against the specification's limits, locked in
`signoff/uslock.limits.toml`. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed
stands on the pending list; it is not a sign-off.

Status: the last whole CI run on a clean clone, of commit 5c4e632, ended
**SIGNOFF OPEN** (exit 0): spec OPEN (only the margin scan's two rows
failed, both on the pending list as not met), lock PASS, faults 4 of
4 caught. It is not signed off.

## Set up and run

```
make test        # the README's test command: pytest, the RTL's lint and synthesis, then the whole signoff run
make lane        # the whole transistor lane at typical under signoff (model part, then the lane: ~15 CPU-minutes)
make model CORNER=slow   # the model bench at one corner: blocks measured, logic on the model, model figures
make logic       # the logic bench: the RTL in Icarus around the model, every case (~40 s)
make rtl-lint    # the RTL through verilator -Wall, iverilog -g2012 and Yosys (read_slang, synth)
make fll         # the FLL closed on transistors (ring, fd, FLL pump, filter) at CORNER (tt by default)
make flow        # the logic through the stock OpenROAD flow (asap7), then OpenSTA at slow and fast (docs/flow.md)
make lane-2x     # the whole transistor lane once at slow with every wire load doubled (docs/wire-loads.md)
make scan CORNER=tt      # the margin scan: phase reach over seeds (transistors), bathtub over both DACs (model)
make junction    # what drain and source capacitance the kit's BSIM-CMG gives a device, at CORNER
```

`make help` lists every target; `make sim BENCH=ring CORNER=slow` runs one
bench at one corner under signoff. `.ci/run` installs what the project uses
when it is missing (python3 with venv, make, ngspice, Icarus Verilog,
Verilator, g++, patch, Yosys; a venv with the Python packages it imports:
numpy, scipy, matplotlib, scikit-rf, pytest, cocotb), checks that the
machine's OpenROAD-flow-scripts ($FLOW_HOME with its asap7 platform),
openroad, sta and klayout are there (they are not Debian packages), calls
`make test`, and prints the whole run's CPU time (user plus system of every
process) and its wall time as its last line. `make signoff` starts every
bench run at once (`signoff run -j 32`; the sign-off would otherwise start
them in the locked file's row order, the flow last), and each bench runs
its independent decks side by side (`USLOCK_JOBS=8`). What holds the
machine to 8 simulator processes is `benches/slots.py`: every ngspice run
(one thread each), every Icarus compile and run and the flow (two slots,
its two threads) first waits for a free slot in a folder that every bench
on the machine shares (`uslock-slots-<uid>` in the system's temporary folder,
or `$USLOCK_SLOTS_DIR`),
the flow's first, then the short ring and logic benches', then the lane's
(docs/notes/ci-run-order.md).
The same holds for any bench run by hand beside a sign-off run.

## Where things are

| folder | what |
|---|---|
| `circuits/` | one block a file: the 14 leaf cells (transistors and ideal R/C) and the composites (instantiation only) |
| `rtl/` | the logic in SystemVerilog: uslock_ctrl (top), deser4to16, wake_seq, band_search, offset_cal, lock_det, prbs_check, regs and the synchronisers (docs/logic.md) |
| `benches/` | the command benches (`channel`, `ring` with its plain deck `benches/decks/ring.sp`, `offdac`, `fd`, `scan`, `lane` with `--bench model` and `--bench lane`, `logic`, `flow`), block benches (`frontend`, `cml`, `pump`, `hold`, `fll`, `offset_cal`, `junction`, `tx`), the block record's measurements (`characterize.py`), the mismatch draw (`mismatch.py`), the one PRBS generator (`prbs.py`), the bench transmitter, measurements and the generated channel ladder; `benches/logic_tb/` the cocotb cases; `benches/standins/` behavioural stand-ins used only while designing |
| `model/` | the channel's RLGC model, the block record (`params.py`), the peak-distortion eye (`pda.py`), the budgets and margin (`budget.py`), the loop (`loop.py`), the acquisition around the RTL (`acquire.py`), jitter tolerance (`jtol.py`): docs/model.md |
| `flow/` | the logic's run through the stock OpenROAD flow: `run.sh`, `config.mk`, the SDC `uslock.sdc` and the clock-tree hooks (docs/flow.md) |
| `config/system.toml` | one place for each number (rates, levels, bias, time step) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `docs/` | the datasheet (`datasheet.md`), design conventions, the model (`model.md`), the logic (`logic.md`), the flow (`flow.md`), the floorplan sketch and long nets (`floorplan.md`), wire loads 1x against 2x (`wire-loads.md`), junctions (`junctions.md`), notes of each design failure (`docs/notes/`), plots (`docs/img/`) |
| `scripts/` | the plots (eye, model eye, training, channel, the routed logic, the margin scan's bathtub) |
| `tests/` | pytest for the measurement code, the bench transmitter in every deck and the mismatch draw applied at every analysis; `tests/cases/` inputs the project writes (the logic bench's records), `tests/faults/` the planted slips (no file is taken from elsewhere, so there is no `tests/fixtures/`) |

`docs/design-conventions.md` holds the electrical contract between blocks
(bias, levels, loop signs). Every part of the specification is built; what
is unmet stands on the pending list with its reason.

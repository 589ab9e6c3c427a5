# uslock: an 8 Gb/s NRZ receive lane with a dual-loop CDR

uslock is the receive half of an 8 Gb/s NRZ chip-to-chip host link, sold as
IP: it takes the pads, through the package and a short board route, and
delivers four bits at 2 GHz from a CML 1:4 deserialiser (16 bits at 500 MHz
after the RTL's 4:16 stage, not built yet), with its clock recovered from the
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

Every figure below is from the schematic (transistor level, ngspice 45,
ASAP7 BSIM-CMG), unless it says model; nothing is drawn, so none is from an
extracted layout. "Run" names the command that made it;
`signoff run signoff/uslock.toml` runs them all at every corner. The lane
is a short run: 254 bits compared after a 40-bit settle prove that those
bits were carried, not a low error rate; ngspice's devices are silent in
transient, so no noise is simulated.

Values are per corner, tt / slow / fast, from the sign-off run of
`bash .ci/run` (1 ps steps); "lane" is `python3 -m benches.lane --corner C`,
"ring" `python3 -m benches.ring --corner C`, "offdac" `python3 -m
benches.offdac --corner C` (20 fixed seeds), "fd" `python3 -m benches.fd
--corner C`, "channel" `python3 -m benches.channel`.

| row | corner | value | limit | from | run |
|---|---|---|---|---|---|
| prbs_errors_tt | tt | 0 bit errors | 0 | schematic | lane |
| prbs_bits_tt | tt | 254 bits | >= 254 | schematic | lane |
| prbs_settle_tt | tt | 40 bits | <= 40 | schematic | lane |
| prbs_errors | tt / slow / fast | 0 / 0 / 0 | 0 | schematic | lane |
| prbs_bits | tt / slow / fast | 254 / 254 / 254 | >= 254 | schematic | lane |
| prbs_settle | tt / slow / fast | 40 / 40 / 40 | <= 40 | schematic | lane |
| la_eye_height | slow | 702 mV (tt 693, fast 569) | >= 150 mV | schematic | lane |
| la_eye_width | slow | 0.91 UI (tt 0.93, fast 0.96) | >= 0.55 UI | schematic | lane |
| energy | tt | 0.620 pJ/bit (slow 0.498, fast 0.715) | <= 4.5 | schematic | lane |
| model_agreement | all | not built (pending) | <= 20 % | model | - |
| channel_loss | tt | 8.40 dB at 4 GHz | >= 8 | generated ladder, ngspice ac | channel |
| channel_pulse | tt | 0.54 % | <= 5 % | ladder against the model's S21 | channel |
| band_headroom_below | tt / slow / fast | 16.3 / 16.1 / 17.7 % | >= 8 % | schematic | ring |
| band_headroom_above | tt / slow / fast | 20.6 / 17.0 / 16.9 % | >= 8 % | schematic | ring |
| band_headroom_below_2x | tt / slow / fast | 17.4 / 14.5 / 14.9 % | >= 8 % | schematic, wires doubled | ring |
| band_headroom_above_2x | tt / slow / fast | 18.2 / 18.5 / 20.1 % | >= 8 % | schematic, wires doubled | ring |
| fd_wrong_sign | tt / slow / fast | 0 / 0 / 0 points (thinnest: fast -4 %, -2.7 mV, 2 up / 3 down pulses) | 0 | schematic | fd |
| fd_points | tt / slow / fast | 12 / 12 / 12 | >= 12 | schematic | fd |
| fd_offset_smallest, fd_offset_largest | tt / slow / fast | 0.2 % and 8 % | <= 0.2, >= 8 | schematic | fd |
| offdac_reach_neg | tt / slow / fast | 73.0 / 65.1 / 86.9 mV | >= 50 | schematic | offdac |
| offdac_reach_pos | tt / slow / fast | 73.7 / 67.0 / 86.7 mV | >= 50 | schematic | offdac |
| offdac_monotonic | tt / slow / fast | 0 / 0 / 0 steps | 0 | schematic | offdac |
| offdac_step | tt / slow / fast | 2.80 / 2.58 / 3.38 mV | <= 4 | schematic | offdac |
| offdac_residual | tt / slow / fast | 1.29 / 1.15 / 1.52 mV | <= 4 | schematic | offdac |
| offdac_seeds, offdac_sigma | tt / slow / fast | 20 seeds at 12 mV | >= 20, >= 12 | schematic | offdac |

Not built yet, and pending: model_agreement, the margin scan (scan_*),
relock and cold acquisition (model), the logic and flow rows, and the
stretch rows.

The full table of every row at every corner is `build/signoff/uslock/spec/table.md` after a sign-off
run; `signoff/pending` lists every row not yet met or not yet built, with
its reason (CI prints it).

The lane's main transient costs about 3 CPU seconds a simulated bit (328
bits in 960-1030 s, one ngspice thread, 1 ps steps, with other runs on the
machine); its whole bench, the start's searches included, takes about 30
minutes. The whole CI run (`bash .ci/run`: venv, pytest, then every bench
at every corner under `signoff run`) took about 56 minutes on this 8-core
machine, 49 of them in the spec group. These are benchmarks, not timed
tests.

The eye at the limiting amplifier's output at slow (`docs/img/eye_la.png`,
from `python3 -m benches.lane --corner slow`, schematic, 254 bits, a run
made just before the fd took its present form: 701.5 mV, 0.909 UI, against
701.8 mV, 0.909 UI in the sign-off run) and the
channel's loss (`docs/img/channel_loss.png`, model and ladder):

![la eye at slow](docs/img/eye_la.png)
![channel loss](docs/img/channel_loss.png)

## Sign-off

The project needs `signoff`, the machine's tested sign-off command (read
`signoff help`). It judges what the project built: the benches' figures at
every corner against the specification's limits, locked in
`signoff/uslock.limits.toml`. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed
stands on the pending list; it is not a sign-off.

## Set up and run

```
make lane        # the whole transistor lane carrying PRBS7 at typical (about 30 min)
make test        # the tests: pytest, then the whole signoff run (the README's test command)
```

`make help` lists every target; `make sim BENCH=ring CORNER=slow` runs one
bench at one corner. `.ci/run` installs what the project uses (a venv with
the Python packages it imports: numpy, scipy, matplotlib, scikit-rf, pytest,
cocotb) and calls `make test`.

## Where things are

| folder | what |
|---|---|
| `circuits/` | one block a file: the 14 leaf cells (transistors and ideal R/C) and the 7 composites (instantiation only) |
| `benches/` | the command benches (`channel`, `ring`, `offdac`, `fd`, `lane`), block benches (`frontend`, `cml`, `loop`, `offset_cal`), the bench transmitter, measurements and the generated channel ladder; `benches/standins/` holds behavioural stand-ins used only while designing |
| `model/` | the channel's RLGC model and the loop-filter design equations |
| `config/system.toml` | one place for each number (rates, levels, bias, time step) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `docs/` | design conventions, notes of each design failure (`docs/notes/`), plots (`docs/img/`) |
| `tests/` | pytest for the measurement code; `tests/cases/` inputs the project writes, `tests/fixtures/` files from elsewhere |

`docs/design-conventions.md` holds the electrical contract between blocks
(bias, levels, loop signs). Not built yet: the RTL, the model's acquisition
and budgets, the margin scan, the OpenROAD flow and the faults (all on the
pending list).

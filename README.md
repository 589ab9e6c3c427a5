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
.ci/run` on a clean clone of commit a3ce476 with an empty HOME (the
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
<!-- made by scripts/results_tables.py; do not edit by hand -->
Every row of the specification, from the CI run of a3ce476 (values.csv of its sign-off). The netlist column is the sign-off's: schematic where the bench simulates the cells from their SPICE netlists (no layout is extracted), the bench's own command otherwise; whether a figure is a transistor figure or the model's on the block record of the same run, the row's words say.

| row | limit | value by corner | verdict | netlist (the sign-off's) | about |
|---|---|---|---|---|---|
| prbs_errors_tt | <= 0 bits | tt: 0 bits | met | schematic | PRBS7 bit errors at 8 Gb/s through the channel, typical (transistors, schematic) |
| prbs_bits_tt | >= 254 bits | tt: 262 bits | met | schematic | bits compared after the settle, typical (transistors, schematic) |
| prbs_settle_tt | <= 40 bits | tt: 0 bits | met | schematic | bits left uncompared at the start, typical (transistors, schematic) |
| prbs_errors | <= 0 bits | tt: 0 / slow: 0 / fast: 0 bits | met | schematic | PRBS7 bit errors at 8 Gb/s through the channel, every corner (transistors, schematic) |
| prbs_bits | >= 254 bits | tt: 262 / slow: 262 / fast: 262 bits | met | schematic | bits compared after the settle, every corner (transistors, schematic) |
| prbs_settle | <= 40 bits | tt: 0 / slow: 0 / fast: 0 bits | met | schematic | bits left uncompared at the start, every corner (transistors, schematic) |
| la_eye_height | >= 150 mV | slow: 837.8 mV | met | schematic | differential eye height at the limiting-amplifier output (transistors, schematic) |
| la_eye_width | >= 0.55 UI | slow: 0.901 UI | met | schematic | eye width at the limiting-amplifier output (transistors, schematic) |
| energy | <= 4.5 pJ/bit | tt: 0.697 pJ/bit | met | schematic | supply energy from pad to the 1:4 outputs, clock path included (transistors, schematic) |
| model_agreement | <= 20 % | tt: 6.16 / slow: 3.07 / fast: 8.43 % | met | schematic | model eye height against the transistor lane's at the same node, as a share of the latter |
| band_headroom_below | >= 8 % | tt: 16.258 / slow: 16.106 / fast: 17.707 % | met | schematic | how far the chosen band's lowest frequency lies below 4 GHz (transistors, ring bench) |
| band_headroom_above | >= 8 % | tt: 20.295 / slow: 16.866 / fast: 16.568 % | met | schematic | how far the chosen band's highest frequency lies above 4 GHz (transistors, ring bench) |
| band_headroom_below_2x | >= 8 % | tt wscale=2.0: 17.243 / slow wscale=2.0: 14.349 / fast wscale=2.0: 14.816 % | met | schematic | as band_headroom_below, with wire loads doubled (transistors, ring bench) |
| band_headroom_above_2x | >= 8 % | tt wscale=2.0: 18.199 / slow wscale=2.0: 18.741 / fast wscale=2.0: 20.044 % | met | schematic | as band_headroom_above, with wire loads doubled (transistors, ring bench) |
| fd_wrong_sign | <= 0 points | tt: 0 / slow: 0 / fast: 0 points | met | schematic | offsets at which the detector's averaged output has the wrong sign (transistors, detector and ring bench) |
| fd_points | >= 12 points | tt: 12 / slow: 12 / fast: 12 points | met | schematic | offsets tried, six or more on each side (transistors, detector and ring bench) |
| fd_offset_smallest | <= 0.2 % | tt: 0.2 / slow: 0.2 / fast: 0.2 % | met | schematic | the smallest offset tried, on each side (transistors, detector and ring bench) |
| fd_offset_largest | >= 8 % | tt: 8 / slow: 8 / fast: 8 % | met | schematic | the largest offset tried, on each side (transistors, detector and ring bench) |
| offdac_reach_neg | >= 50 mV | tt: 57.139 / slow: 59.285 / fast: 56.692 mV | met | schematic | input-referred offset reached at the most negative code, as a magnitude, worst seed (transistors, block bench) |
| offdac_reach_pos | >= 50 mV | tt: 65.674 / slow: 64.626 / fast: 64.562 mV | met | schematic | input-referred offset reached at the most positive code, worst seed (transistors, block bench) |
| offdac_monotonic | <= 0 steps | tt: 0 / slow: 0 / fast: 0 steps | met | schematic | code steps that move the offset backwards, over all seeds (transistors, block bench) |
| offdac_step | <= 4 mV | tt: 3.4199 / slow: 3.7729 / fast: 3.4304 mV | met | schematic | largest input-referred step between adjacent codes, over all seeds (transistors, block bench) |
| offdac_residual | <= 4 mV | tt: 2.9263 / slow: 2.9974 / fast: 3.0783 mV | met | schematic | input-referred offset left after the trim search, worst seed (transistors, block bench) |
| offdac_seeds | >= 20 seeds | tt: 20 / slow: 20 / fast: 20 seeds | met | schematic | fixed mismatch seeds simulated (transistors, block bench) |
| offdac_sigma | >= 12 mV | tt: 12 / slow: 12 / fast: 12 mV | met | schematic | threshold-offset sigma that the seeds draw (transistors, block bench) |
| scan_phase_neg | >= 0.3 UI | tt: 0.3441 / slow: 0 / fast: 0.341 UI | not met | schematic | sampling-phase shift at the most negative charge-pump offset code, as a magnitude: where the phase detector and charge pump's averaged current cancels the offset DAC's (transistors, open-loop bench) |
| scan_phase_pos | >= 0.3 UI | tt: 0.3087 / slow: 0 / fast: 0.2846 UI | not met | schematic | sampling-phase shift at the most positive charge-pump offset code: where the phase detector and charge pump's averaged current cancels the offset DAC's (transistors, open-loop bench) |
| relock | <= 300 ns | tt: 70.9 / slow: 70.9 / fast: 70.9 ns | met | schematic | relock from idle with band code and loop voltage held (model) |
| cold_acquisition | <= 10 us | tt: 4.688 / slow: 4.688 / fast: 4.688 us | met | schematic | cold acquisition, band search included (model) |
| timing_margin (stretch) | >= 0.2 UI | tt: 0.6449 / slow: 0.6163 / fast: 0.6368 UI | met on the schematic (stretch) | schematic | estimated timing margin at BER 1e-12, with its assumed jitter stated in the bench's output (model, estimate) |
| timing_margin_2x (stretch) | >= 0.2 UI | tt wscale=2.0: 0.6447 / slow wscale=2.0: 0.6125 / fast wscale=2.0: 0.6457 UI | met on the schematic (stretch) | schematic | as timing_margin, with the ring and phase buffers characterised at doubled wire loads (model, estimate) |
| jitter_tolerance (stretch) | >= 0.4 UIpp | tt: 150.803 / slow: 101.404 / fast: 171.897 UIpp | met on the schematic (stretch) | schematic | sinusoidal jitter tolerated at 1 MHz (model, estimate) |
| scan_bathtub (stretch) | printed UI | tt: 0.6878 / slow: 0.7471 / fast: 0.6883 UI | measured on the schematic (stretch) | schematic | error-free width of the margin scan's bathtub, at its stated count of bits (model) |
| channel_loss | >= 8 dB | tt: 8.404 dB | met | the bench's own command | insertion loss at 4 GHz (the channel's SPICE ladder, ngspice ac) |
| channel_pulse | <= 5 % | tt: 0.544 % | met | the bench's own command | largest difference of the ladder's 1-UI pulse response from the FFT of the model's S21, as a share of its peak |
| logic_failures | <= 0 cases | tt: 0 cases | met | the bench's own command | failed cases of the logic's self-checking bench around the model (RTL in Icarus) |
| logic_cases | >= 6 cases | tt: 14 cases | met | the bench's own command | cases run by the logic's bench (RTL in Icarus) |
| logic_out_of_band | >= 1 flag | tt: 1 flag | met | the bench's own command | 1 when a reference outside every band ends in the flagged failure (RTL in Icarus) |
| logic_reset | <= 0 bits | tt: 0 bits | met | the bench's own command | output bits unknown after reset (RTL in Icarus) |
| flow_setup_slow | >= 0 ns | tt: 0.027 ns | met | the bench's own command | worst setup slack, slow library, 5% derate (routed, OpenROAD) |
| flow_hold_slow | >= 0 ns | tt: 0.0666 ns | met | the bench's own command | worst hold slack, slow library, 5% derate (routed, OpenROAD) |
| flow_setup_fast | >= 0 ns | tt: 0.2066 ns | met | the bench's own command | worst setup slack, fast library, 5% derate (routed, OpenROAD) |
| flow_hold_fast | >= 0 ns | tt: 0.0282 ns | met | the bench's own command | worst hold slack, fast library, 5% derate (routed, OpenROAD) |
| flow_violations | <= 0 markers | tt: 0 markers | met | the bench's own command | detailed-route violations left (routed, OpenROAD) |
| flow_derate | >= 5 % | tt: 5 % | met | the bench's own command | on-chip-variation derate applied to cells and nets, early and late |
| flow_clock | <= 0.5 ns | tt: 0.5 ns | met | the bench's own command | period of the 4:16 stage's clock as constrained (2 GHz) |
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
| nominal | -0.369 / +0.332 | -0.396 / +0.376 | -0.370 / +0.334 |
| seed 1 (the lane's) | -0.356 / +0.332 | -0.387 / +0.386 | -0.357 / +0.332 |
| seed 2 | -0.409 / +0.393 | none / none | -0.401 / +0.360 |
| seed 3 | -0.344 / +0.309 | none / +0.358 | -0.341 / +0.285 |
| seed 4 | -0.364 / +0.327 | -0.397 / +0.367 | -0.360 / +0.322 |
| lock-point spread | 0.059 | 0.056 | 0.080 |

The rows take the worst over the nominal circuit and the four seeds: met
at tt (0.3441 / 0.3087 UI), not at slow (0 / 0) and fast (0.3410 /
0.2846). "None": the code's zero does not lie on the detector's measured
branch (about 0.09 to 0.92 UI of measured phase) or within the bench's
0.04 UI continuation of it. Where an end code's zero lies beyond the
placed window, the bench measures an outer window placed on the branch's
own slope (slow seed 3). At slow the detector's current at its branch's
ends (seed 2: +2.42 uA at 0.090 UI, -1.38 uA at 0.920 UI; seed 3: about
+1.92 uA at its peak near 0.1 UI) is smaller than the DAC's end-code steps
(2.3 to 2.8 uA a side), so those codes have no zero; at fast seed 3 code
63's zero lies on the branch at +0.285 UI, the DAC's full scale against
that seed's slope. Six attempts of this design are recorded in
docs/notes/scan-reach-attempts.md; both rows stay on the pending list as
not met. The lock point's spread over those circuits is under 0.1 UI at
every corner.

The bathtub (model estimate, at 1e7 bits a code; the phase per code from
the transistor scan at the lane's seed, the error ratios from the model's
eye at each offset-DAC code with the ring's random jitter, the noise at
the la input and the loop's tracking error): error-free over cs codes
2 to 62 at tt (0.780 UI), 5 to 61 at slow (0.752 UI) and 2 to 60 at fast
(0.780 UI) at the offset code nearest zero offset (os code 36 / 37 / 37), with both
walls inside the scan; every one of the 64 offset-DAC codes leaves an
error-free run. `python3 scripts/plot_bathtub.py` on the bench's
`margin_scan_<corner>.csv` draws it (this plot: the tt map of the CI run of
6ed9507, not redrawn, `python3 scripts/plot_bathtub.py --csv margin_scan_tt.csv --os-code
36 --bits 1e7 --run "scan bench, tt, CI run of 6ed9507"`):

![margin scan at tt](docs/img/bathtub.png)

**Planted faults** (each a patch in `tests/faults/` whose first lines say
it is a deliberate test bug; the sign-off applies it to a copy and reruns
its row at every corner), in the same CI run, all four caught (the
sign-off's words, then the fault runs' CPU seconds at tt / slow / fast):
- `lpf-ccm-unit` (the filter's common-mode capacitors written 25p for
  25f): caught by spec:relock: 2000 ns (at most 300) at slow; 3 values
  from 1567 to 2000, 3 outside (at tt the closed loop's model drove the
  ring out of the record's fd table after a relock time-out, and the
  relock is printed as the 1567 ns it was at least; at slow and fast,
  2000 ns is the closed loop's window, printed as a lower bound: no relock
  within it; docs/notes/fault-lpf-ccm-unit.md); model bench, 736 / 1,036 /
  667 CPU s;
- `flow-route-iterations` (the detailed router capped at two passes):
  caught by spec:flow_violations: 62 markers (at most 0) at tt; the flow,
  1,208 CPU s;
- `vco-coupling-cap` (the varactors' coupling capacitor of vco_cell
  written 5.5f for 55f: every band far above 4 GHz): caught by
  spec:band_headroom_below: -94.601 % (at least 8) at fast; 3 values from
  -94.601 to -14.755, 3 outside (docs/notes/fault-vco-coupling-cap.md);
  ring bench, 96 / 98 / 102 CPU s;
- `logic-band-window` (band_search counts one reference cycle too many):
  caught by spec:logic_failures: 2 cases (at most 0) at tt; logic bench,
  19 CPU s.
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
machine at a time (benches/slots.py). Not alone on the machine: a bench
run of another branch (the logic bench, its pytest and one model bench at
tt, about 800 CPU s) shared the same 8 simulator slots during it, so the
wall time is longer than the run alone would take.

<!-- generated: cost -->
<!-- made by scripts/results_tables.py; do not edit by hand -->
CPU seconds of each bench run (its `cpu_s` line: the bench and every simulator it waited for), CI run of a3ce476:

| bench | tt | slow | fast | tt_wscale_2.0 | slow_wscale_2.0 | fast_wscale_2.0 |
|---|---|---|---|---|---|---|
| channel | 9 | - | - | - | - | - |
| fd | 834 | 795 | 826 | - | - | - |
| flow | 1358 | - | - | - | - | - |
| lane | 1555 | 1698 | 1532 | - | - | - |
| logic | 19 | - | - | - | - | - |
| model | 744 | 833 | 676 | 402 | 450 | 388 |
| offdac | 812 | 874 | 703 | - | - | - |
| ring | 117 | 115 | 108 | 111 | 125 | 110 |
| scan | 714 | 794 | 698 | - | - | - |
| fault flow-route-iterations (flow) | 1208 | - | - | - | - | - |
| fault logic-band-window (logic) | 19 | - | - | - | - | - |
| fault lpf-ccm-unit (model) | 736 | 1036 | 667 | - | - | - |
| fault vco-coupling-cap (ring) | 96 | 98 | 102 | - | - | - |

All row runs: 17399 CPU s; the faults' runs: 3961 CPU s.
<!-- generated: end -->

What each bench run holds: lane, the model part, then the lane's
transient (318 bits; its model part without the seeds' offsets, the
margin and the jitter tolerance, which the model bench prints); model, the
block record, the seeds' lock points from pulse trains, the logic on the
model, the model's figures; model at wscale 2, the timing margin alone
(the ring and its phase buffers at 2x, the rest at 1x); scan, the
record's parts the bathtub reads, five circuits of three 254-bit windows
(and an outer one where an end code's zero lies beyond them) and a DAC
deck each, the bathtub; fd, twelve offsets, each window ended
once two crossings came (docs/notes/fd-adaptive-windows.md); offdac, 20
seeds (docs/notes/offdac-table-copies.md); ring, band table, tuning curve,
bisection.

The sign-off's row runs took 2,428 s of wall time and its fault runs
731 s after them. The whole CI run, `.ci/run` on a clean clone with
an empty HOME, the four faults included: **21,498 CPU s (5.97 CPU-hours)
in 3,231 s of wall time** on this machine's 8 cores (`.ci/run`'s last
line), over the limit of 40 minutes and 4 CPU-hours (ci.cost on the
pending list): the unit cells of the offset-current DAC, the pumps and the
bias cell, the draw on the whole detector and the seeds' pulse trains in
the model bench made the lane, model and fd benches dearer
(docs/notes/scan-reach-attempts.md, attempt 6); the scan bench took 714 /
794 / 698 CPU s at tt / slow / fast at its 4 ps largest step. The CI run
of commit 5c4e632 before them took 2,088 s and 13,653 CPU s.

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

Status: the last whole CI run on a clean clone, of commit a3ce476, ended
**SIGNOFF OPEN** (exit 0): spec OPEN, 40 of 42 rows met (only the margin
scan's two rows failed, both on the pending list as not met), lock PASS,
faults 4 of 4 caught. It is not signed off.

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

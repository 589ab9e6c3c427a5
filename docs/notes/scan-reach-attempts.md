# Margin scan reach: the attempts of this design, one by one

The rows: scan_phase_neg and scan_phase_pos, the sampling phase of the
offset-current DAC's end codes 0 and 63 against code 32's (the lock point),
at least 0.3 UI each way, worst over the nominal circuit and seeds 1 to 4,
at tt, slow and fast (benches/scan.py, schematic, one ngspice thread a
run). With them, the lock point's spread (max - min of code 32's zero over
those five circuits) printed and under 0.1 UI at every corner.

A code's zero counts only on the detector's measured branch (about 0.09 to
0.92 UI of measured phase, where the characteristic falls; below it the
data edge meets a clock edge and the characteristic jumps), or within
0.04 UI beyond its end points. So a lock point that sits low loses code 0
(its zero falls under ~0.09 UI) whatever the DAC's reach: the allowed lock
points lie between about 0.09 + 0.36 and 0.92 - 0.33 UI at tt.

## Attempt 1 (tree of commit 2928389)
What: the PLL pump's P sources at kp = 2 fins a tail fin on a 2-fin CMFB
diode, the main CMFB pair 4:3; the offset-current DAC of unit cells (63 a
side, each on its own degeneration); the draw on every device that sets
the lock point (the whole Hogge detector, the phbuf that clocks it, both
pumps, the DAC, the bias cell); the scan bench with 254-bit windows.

Figures (scan bench at each corner):

| corner | reach - / + (UI) | failing circuits | lock-point spread (UI) |
|---|---|---|---|
| tt | 0 / +0.315 | seed 2 (code 0 off the branch) | 0.075 |
| slow | 0 / +0.353 | seeds 2, 3 (code 0) | 0.067 |
| fast | 0 / 0 | seeds 1, 2 | 0.127 |

Cause (docs/notes/cp-cm-seed-low.md): the pump's pulsing common mode fell
to 0.17-0.29 V at those seeds. The bias cell's one diode (+18.9 mV at seed
2) lowered vbn, so the detector's CML low, the gate of the pump's P
switches, rose, and the kp = 2 sources ran out of Vsd; the replica feed's
draw raised vbt; the main CMFB sat at its floor.

## Attempt 2 (commit 434faa8 on the integrated tree, not kept)
What: a swing-regulated tail bias for the whole detector (a new cell
`swbias`: four replica cells of the latch's stack on their own loads,
their mean held at 0.4775 vdd by a unit-cell slvt OTA, so the detector's
cells swing 0.5225 vdd whatever rscale does), and in cp.sp the P switches
at 16 fins a tail fin, the CMFB diode at 1 fin and the pair 2:5.

Figures (scan bench, /tmp run folders of this attempt):

| corner | reach - / + (UI) | failing circuits | lock-point spread (UI) |
|---|---|---|---|
| tt | 0 / +0.310 | seed 2 (lock point 0.4025 UI, code 0 below the branch) | 0.111 |
| slow | 0 / +0.343 | seeds 2, 3 (code 0) | 0.084 |
| fast | 0 / 0 | seeds 1, 3, 4 (lock points 0.92, 0.50, 0.73 UI) | 0.452 |

Cause: at fast the regulated swing rose to 0.37-0.38 V nominal, and at
seeds 1, 2 and 4 the bias's own draws (the OTA's pair and mirror, the four
replica cells: together about as large as the bias diode's one draw) put
it at 0.39-0.43 V; the ref XOR (three levels in 0.735 V) then stopped
switching fully (its duty 0.06 / 0.20 / 0.18 against 0.53 nominal, from a
12 ns cut of the scan's first window), and the detector's zero moved by
up to 0.45 UI. The regulated bias removed the corner error of the swing
but not its mismatch. The cut decks showed that the cp change alone
already held the common mode inside the keeper's window at tt seed 2 and
fast seed 1 (0.3348 / 0.3495 V with the old draws, against 0.2754 /
0.2954 V), not at fast seed 2 (0.231 V) where the bias diode's draw left
the detector's swing at 0.255 V. `swbias` was removed.

## Attempt 3 (not committed on its own; the tree of attempt 2 without `swbias`)
What: attempt 2's cp change without `swbias`, and unit cells where one
device's draw moved every tail or the pump's whole current:
- the bias cell's diode as eleven 1-fin cells, each on its own 1.1k
  source resistor (vbn moves by their mean draw, 3.6 mV sigma where the
  one 10-fin diode moved it by 12 mV; vbn itself within 0.5 mV of before);
- the pump's tail-bias replica as four cells at each of its four steps
  (the vbn feed, the PMOS diode and copy, the degenerated NMOS diode).

Figures (scan bench):

| corner | reach - / + (UI) | failing circuits | lock-point spread (UI) |
|---|---|---|---|
| tt | 0 / +0.303 | seed 2 (lock point 0.399 UI) | 0.113 |
| slow | 0 / +0.339 | seeds 2 (0.402), 3 (code 0 below the branch) | 0.080 |
| fast | 0 / +0.291 | seed 2 (0.391); seed 3 +0.291 | 0.137 |

The common mode held at every circuit (idle currents within 5.3 nA).
Cause of what was left: seed 2's lock point sat 0.08 UI low at every
corner. Leaving one group of its draw out at a time (12 ns cuts of the
scan's first window at 0.5 UI, tt; the current there -799 nA with the
whole draw, -234 nA with none): without the pump's draw -218 nA; without
its P sources -404 nA, without its N tails -547 nA, the switches, replica,
CMFB, detector, bias and phbuf each within 65 nA. The P sources' draw
(Nsrc_up -12.2 mV, Nsrc_dn +6.2 mV) moved the lock point ~0.053 UI and the
up tail's (-31 mV) ~0.034 UI: one device each side sets the up/dn ratio.

## Attempt 4 (the tree of attempt 3 plus P-source and up-tail cells)
What: the pump's P sources as unit cells (up: four cells of kp*nup/4 fins;
dn: two of kp*ndn/2 fins; each on its own 1k a fin to vdd, the CMFB diode
on the same 1k a fin, so the mirror ratio stays that of the fins) and the
up tail as two cells of nup/2 fins on 2 rdeg/nup each: the ratio moves by
the cells' mean draws (the P sources' part of the lock point's sigma by
0.61, the tails' by 0.87).

Figures (scan bench):

| corner | reach - / + (UI) | failing circuits | lock-point spread (UI) |
|---|---|---|---|
| tt | **-0.3395 / +0.3011** (met) | none (seed 2's code 0 at 0.0497 UI, 0.0399 UI beyond the branch) | 0.065 |
| slow | 0 / +0.344 | seeds 2 (lock point 0.442), 3 (code 0 below the branch) | 0.050 |
| fast | 0 / +0.3015 | seed 2 (lock point 0.449) | 0.075 |

The lock-point spread is under 0.1 UI at every corner. What is left is
where the lock point sits on the branch: the nominal circuit's lock point
is 0.482 / 0.469 / 0.481 UI (tt / slow / fast) while the branch runs from
about 0.09 to 0.92 UI, and code 0's zero lies 0.36 / 0.39 / 0.36 UI below
it; at slow, where the reach is largest, code 0's zero sits at the branch's
end at the nominal circuit already (0.0772 UI, 0.013 UI beyond it).

## Attempt 5 (commit d25a9f5: the tree of attempt 4, the lock point centred)
What: the PLL pump's dn tail on 1.2 times its weight's resistor (cp's
kdn, 1 in the even FLL pump): its current ~6 % under half the up current,
which moves the lock point 0.028 / 0.024 / 0.028 UI later (tt / slow /
fast; the current at 0.5 UI of the scan's first window rose by 214 / 158 /
251 nA at the nominal circuit, 12 ns cuts), toward the branch's centre.
Also the scan's DAC from its bit weights (docs/notes/scan-windows.md).

Figures (scan bench, windows at a 2 ps largest step):

| corner | reach - / + (UI) | failing circuits | lock-point spread (UI) |
|---|---|---|---|
| tt | **-0.3464 / +0.3123** (met) | none | 0.064 |
| slow | 0 / +0.360 | seeds 2 (lock point 0.464), 3 (0.510): code 0 below the branch | 0.050 |
| fast | -0.3254 / **+0.2927** | seed 3 (+0.2927; its code 0 reaches -0.3254) | 0.087 |

What is left, at two corners:
- slow, code 0: the detector's characteristic is flatter on its low side
  there (seed 3: 4.98 uA/UI between the lower and the middle window against
  6.73 uA/UI between the middle and the upper one), so code 0's 32 LSB
  carry its zero 0.45 UI or more below the lock point, past the branch's
  end (the current at the lower window, measured phase 0.119 UI, is 0.57 uA
  short of the DAC's 2.475 uA). The nominal circuit's code 0 reaches
  -0.397 UI at slow against -0.366 at tt.
- fast seed 3, code 63: the pump's up and dn currents at the held loop
  nodes are 23.65 / -11.66 uA against 18.79 / -8.95 uA nominal, while the
  DAC's full scale is nominal's (3.28 / 3.12 uA): the DAC, on the pump's vbt,
  does not follow what moves the pump's current at that seed, so the
  detector's slope is 26 % steeper and the reach 0.2927 UI.
- A full scale that meets both would have to be smaller at slow and larger
  at fast seed 3: the DAC's current against the detector's slope spreads
  by about 1.25 over these circuits, where the branch leaves about 1.15.

## Attempt 6 (commit 1149666, on branch wt-int; not on main)
What: attempt 5 with the pump's tail-bias replica back to single devices
(the four-cell steps added 28 small-resistor nodes to every deck with a
pump, and 0.0005 UI a sigma of the lock point's spread), wire loads on the
unit cells' source nets, and the scan windows at a 3 ps largest step
(docs/notes/scan-windows.md).

Figures (the whole CI run of commit 1149666 on a clean clone with an empty
HOME, its spec/scan/C/command.log):

| corner | reach - / + (UI) | failing circuits | lock-point spread (UI) | scan CPU s |
|---|---|---|---|---|
| tt | **-0.3441 / +0.3092** (met) | none (worst: seed 3) | 0.0586 | 947 |
| slow | 0 / 0 | seed 2 (both end codes beyond the branch), seed 3 (code 0) | 0.0560 | 959 |
| fast | 0 / +0.2854 | seed 3 (code 0 not found; code 63 +0.2854) | 0.0805 | 995 |

The nominal circuit: -0.3672 / +0.3339 (tt), -0.3965 / +0.3753 (slow),
-0.3689 / +0.3362 UI (fast). Every circuit's loop nodes sat at 0.32-0.36 V
with an idle current under 1 nA.

What is left:
- slow seed 2: its DAC's LSB is 88.3 nA against 78.3 nA nominal (+13 %)
  while the pump's up current at the held nodes is nominal's (12.64 uA):
  both end codes' zeros lie beyond the branch (windows at 0.096 and 0.926
  UI of set phase, +2.2 / -2.6 uA there against the DAC's 2.83 / 2.74 uA).
  With the replica's cells (attempt 5) the same seed kept code 63 at
  +0.440 UI. The reach at slow sits at 0.40 UI for the nominal circuit.
- slow seed 3: as in attempt 5, code 0 below the branch.
- fast seed 3: code 63 reaches +0.2854 UI; code 0's zero is not found: the
  lower window came out at 0.2708 UI of measured phase, because the
  placement's gain (the transition density times the pump's up current at
  the held nodes, 22.0 uA against 19.0 nominal) is 16 % over the nominal's,
  and the zero lies more than the 0.04 UI continuation below that window.
  The DAC deck holds both loop nodes, so the pump's common-mode loop is
  open there and its P current is not the pulsing one: that gain is the
  bench's estimate, not the circuit's (a fourth window, or a placement
  from the first window's own slope, would look lower; not run).
- The scan bench cost 947 / 959 / 995 CPU s a corner in that run, over
  the 900 aimed at.

The same CI run failed outside these rows, so this tree is not on main:
- fd_wrong_sign: 6 points at fast (0 at tt and slow; 0 everywhere on
  main). Five points (-2, +0.2, +0.5, +1, +2 %) held pulses of one of the
  fd's two samplers only (benches/fd.py decisions_wrong), and their FLL
  currents fell to about a third of main's (+1 %: +258 nA against +683);
  the fd bench draws on the bias cell and the FLL pump only, so the cause
  lies in those two cells' changes at fast; not traced.
- every offdac row: the offdac bench had not started a deck after its 40
  minutes: it waited for simulator slots (priority 0) behind benches that
  now cost more.
- The CI's whole cost rose over its limit (40 minutes, 4 CPU-hours): its
  row runs took 2,434 s and their benches 16,596 CPU s without offdac
  (main's last CI: 1,519 s and 11,477 CPU s with it); by bench, against
  main's CI run of 5c4e632: lane 1,574-1,666 (921-954), model 811-847
  (372-413) and at doubled wires 480-554 (193-208), fd 883-913 (563-605),
  ring 118-136 (87-103), scan 947-995 (479-564).

Best figures over the attempts, worst over the nominal circuit and seeds 1
to 4: tt -0.3464 / +0.3123 UI (attempt 5), slow 0 / +0.3603 UI (attempt
5), fast -0.3254 / +0.3015 UI (attempts 5 and 4; no one attempt met both
at fast).

Later (commit 518026e, the CI run of that commit on a clean clone): the
FLL pump's P switches back to 8 fins a tail fin (cp's nspx: at 16 in the
even pump fd_logic's up pulses, into twice the gate load, stopped at 0.56 V
at fast against 0.75 V with 8, read from the fd bench's +1 % deck of the
run of 1149666), and the offdac bench at slot priority 25. That run:
fd_wrong_sign 0 at every corner, every offdac row met, spec OPEN with only
the two scan rows failing (their figures unchanged from attempt 6), lanes
0 errors in 262 bits at each corner, timing margin 0.6171 to 0.6449 UI.
It ended SIGNOFF FAIL: the planted fault lpf-ccm-unit was not caught,
because with it the model bench at tt stopped where slow and fast printed
relock 2000 ns: the closed loop's model drove the ring to an fd offset of
-4.0018 %, outside the record's fd current table (-3.9673 .. +3.0350 %,
its -4 % point measured at -3.967 %), and model/acquire.py refused to
read beyond the table, so the logic's cocotb case failed and the bench
gave no relock figure; and the whole
run took 3,142 s and 21,700 CPU s, over the CI's limit. So this tree stays
on branch wt-int, not on main.

Later (commits aaa8da2 and a3ce476, their CI runs on clean clones; the
circuits of attempt 6 unchanged): the scan's windows at a 4 ps largest
step, and an outer window where an end code's zero lies beyond the placed
windows (benches/scan.py outer_placement: the zero on the branch's own
secant at that end, 0.03 UI beyond it, inside the branch's span). The
closed loop's model now stops where it leaves a measured table, and the
planted fault lpf-ccm-unit prints a relock figure at tt as well
(docs/notes/fault-lpf-ccm-unit.md). The CI run of a3ce476 (schematic,
worst over the nominal circuit and seeds 1 to 4; the same figures in the
run of aaa8da2):
- tt: -0.3441 / +0.3087 UI (seed 3), met; lock-point spread 0.059 UI.
- slow: 0 / 0. Seed 2's windows sit at the branch's two ends (0.0897 UI,
  +2.422 uA; 0.9198 UI, -1.380 uA), where the detector's current is
  smaller than the DAC's code-0 and code-63 steps (-2.829 / +2.735 uA):
  no outer window fits inside the branch. Seed 3's outer window (set
  0.0275 UI, measured 0.0900 UI) read +1.883 uA, less than the +1.919 uA
  at 0.1220 UI: the characteristic peaks near 1.92 uA at that end, under
  code 0's step of 2.450 uA, so code 0 has no zero there; its code 63
  reaches +0.3580 UI. Spread 0.056 UI.
- fast: -0.3410 / +0.2846 UI (seed 3). Code 0's zero came at 0.2323 UI,
  0.0398 UI below the lower window (within the bench's 0.04 UI
  continuation: no outer window was needed); code 63's zero lies on the
  branch at 0.8579 UI, where the DAC's +2.849 uA is cancelled: the reach
  is the DAC's full scale against that seed's slope. Spread 0.080 UI.

So the bench now finds every zero that lies on the measured branch; what
is left at slow is the detector's current range at its branch's ends
(about +1.9 to +2.4 uA and -1.4 uA at seeds 2 and 3) against the DAC's
full scale (2.3 to 2.8 uA a side), and at fast seed 3 the full scale
against the slope. Best figures over the attempts, worst over the nominal
circuit and seeds 1 to 4: tt -0.3464 / +0.3123 UI (attempt 5), slow 0 /
+0.3603 UI (attempt 5), fast -0.3410 (this run) / +0.3015 UI (attempt 4).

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

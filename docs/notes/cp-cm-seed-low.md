# cp: the PLL pump's pulsing common mode held low at some seeds

Seen (python3 -m benches.scan --corner C, schematic, the tree of commit ca4b08b, whose
circuits are those of 2928389): at tt seed 2 the loop nodes sat at 0.264 / 0.285 V with an
idle current of -32.0 nA, at fast seed 1 at 0.286 / 0.304 V (+7.8 nA), at fast seed 2 at
0.169 / 0.187 V (+22 nA); the other circuits near 0.32-0.34 V under 1.5 nA. Those seeds then
lose an end code's lock point (reach 0). Nominal tt: 0.330 / 0.351 V, -0.15 nA.

How it was measured (schematic): the scan run's own first-window deck (seedN/first/scan.sp
of that run: the detector bench with xpd, phbuf, xcp_pll, the held filter, the lane's draw
applied by alter) run again through benches/common.py run_ngspice_cpu, (a) cut to 12 ns
(the loop nodes settle by about 7 ns; the CM over 8-12 ns) with the alter lines of one
group of the draw left out, the pump's internal nodes averaged; (b) at full length with the
scan's own reduction (scan.scan_stream, segment_means, the idle window) for before/after
figures; the full-length deck with the whole draw gives back the scan's figures exactly
(0.2644 / 0.2846 V, -31.986 nA at tt seed 2). Also pulse-train copies of the pump
(benches/pump.py lock_points, ideal CML inputs) at tt seed 2 with one group removed.

Cause: the main CMFB runs out of range because the P pulse sources cannot follow the N
tails at these seeds, so the common mode falls until the N side's own headroom cuts its
current. Two drawn devices do it, both through bias voltages:
- the bias cell's diode xbias.ndio (+18.9 mV at seed 2, +14.4 mV at seed 1, the lane's
  front-end set): vbn falls 18 mV (tt 0.3964 -> 0.3782 V, fast 0.3723 -> 0.3540 V), the
  detector's XOR tails run less and its CML low, the gate of the pump's slvt P switches,
  rises (tt 0.355 -> 0.385 V, fast 0.431 -> 0.473 V); the switches' source pup follows
  (tt 0.573 -> 0.592 V, fast 0.652 -> 0.668 V), leaving the kp = 2 sources Nsrc_x a Vsd of
  0.108 V at tt and 0.067 V at fast (vdd 0.735 V), deep in triode;
- the replica's feed xcp_pll.nrep_t (+25.0 mV at seed 2): vbt rises (tt 0.516 -> 0.548 V),
  so the N tails ask for more current.
The CMFB then pulls vcmg to its floor: at tt seed 2 ka - kb = +145 mV (nominal +31 mV),
Ncmf_a carries the whole 2-fin tail and its Vds (vcmg - cmf_t) is 0.038 V (nominal 0.10 V),
vcmg 0.316 V; the keeper pushes (klo low) but its ~100 nA caps cannot hold the CM against
the pulses, and what the two push caps differ by is the -32 nA idle current (full-length
deck without the draw of the keeper's caps and push devices nkcap_*, nkup_*: the CM still
0.2784 V, the idle current +0.709 nA). The N sinks'
tail node sup sits at 0.254 V. The pump's up current is then compressed while the DAC's
(on vbt, not on the CM) is not (tt seed 2: LSB 106.9 nA against 91.5 nominal, up 16.66 uA
against 16.30), which puts code 0's zero beyond the measured branch.
CM at the 12 ns cut, tt seed 2 (nominal 0.3404 V): whole draw 0.2754; without the bias
cell's draw 0.3239; without the pump's 0.3282; without the replica's 0.3219; without both
bias and replica 0.3366; without the followers' 0.2905 (their offset shifts the keeper
window with the set point; the CMFB's own offset is not the cause); without the CMFB
pair, first stage, keeper, sources, switches, tails or the detector's own draw within
-14..+8 mV of 0.2754 (all still at the floor). Fast seed 2 (nominal 0.3322 V, where the
keeper already pushes, klo 0.24 V, ka - kb = +105 mV): whole draw 0.1768, without the bias
draw 0.2328, without the replica's 0.2165, without both 0.3276. The pulse-train copies
(ideal CML levels vdd / vdd - 0.35 V) at tt seed 2 put the CM at 0.312 V (nominal 0.342 V):
there the detector's level shift is absent and the CMFB is not at its floor.
The pump bench drives the P switches from vdd - 0.35 V; the lane's detector gives its low
at 0.355 V (tt) but 0.431 V at fast nominal (vdd - 0.304 V), so the pump bench's figures
at fast leave out that the sources have less headroom in the lane.

Fix tried (not in circuits/cp.sp yet; the scan and the hold bench were not run on it):
nsp 8 -> 16 (P switches' Vsg ~20 mV lower: more Vsd for the sources), ncm 2 -> 1 (the
diode needs half the current, so Ncmf_a works far from its tail's end) and the CMFB pair
Ncmf_a 4 -> 2, Ncmf_b 3 -> 4 fins (re-centres the pulsing CM for the smaller diode current).
Scan deck at full length (before -> after), CM and the scan's idle current:
  tt seed 2:   0.2745 -> 0.3264 V, -31.986 -> -0.442 nA
  fast seed 1: 0.2954 -> 0.3418 V, +7.837 -> +0.499 nA
  fast seed 2: 0.178 (scan log) -> 0.2353 V, +22 -> -27.461 nA  (still at the floor)
  tt nominal:  0.3405 -> 0.3489 V, -0.147 -> -0.176 nA;  fast nominal 0.3323 -> 0.3580 V
Pump bench, nominal (python3 -m benches.pump --corner C --seeds 0, cp.sp edited for the
run), against the cp.sp header table: up / dn 15.88 / -7.94 (tt), 18.05 / -9.03 (fast),
12.95 / -6.47 uA (slow); idle 0.08 / 0.05 / 0.72 nA, hold 0.05 / 0.06 / 0.67 nA (slow
was 0.53); lock residual +0.0087 / +0.0078 / +0.0075 UI; gain 8.03 / 9.17 / 6.50 uA/UI;
pulsing CM 0.3496 / 0.3636 / 0.3387 V (-0.4 / -3.9 / +6.2 mV about vdd/2, was -8.0 / -13.8 /
+1.1): 4.4 mV under the fast keeper window's upper edge (+0.5 mV, hold bench, kp = 2), so
the pair ratio or the window needs another look before it goes in.
Other variants at the 12 ns cut, tt nominal / seed 2: the CMFB tail 3 fins 0.3532 / 0.3129,
4 fins 0.3614 / 0.3300; ncm = 1 alone 0.3617 / 0.3336 (nominal above the window's edge);
ncm = 1 with pair 3:4 0.3528 / 0.3216; nsp 16 alone 0.3445 / 0.3067.

Fast seed 2 at the 12 ns cut (whole draw 0.1768 V): the tried fix 0.2342, with the CMFB
tail at 3 fins 0.2596, with nsp 32 0.2785, with kp 2 -> 3 0.3085 (keeper off, klo high);
nsp 24 alone 0.2018. kp = 3 with the tried fix: tt nominal 0.3588, tt seed 2 0.3472, fast
nominal 0.3712 V (above the fast window's upper edge, so the pair needs re-centring), and
it costs lock-point spread: the P sources' shift per sigma (rss of Nsrc_up and Nsrc_dn,
python3 -m benches.pump --corner tt --sensitivity --devices xcp_pll.nsrc_up,xcp_pll.nsrc_dn
--cp-params P; the pair stays 4:3 on that route) 0.0337 UI as drawn, 0.0393 with
'kp=2 ncm=1 nsp=16', 0.0503 UI with 'kp=3 ncm=1 nsp=16'.

What is left: fast seed 2 is not mended at kp = 2 by anything in cp.sp tried here: its P
sources have 0.07 V of Vsd because the detector's CML low tracks vbn (its low is already
0.431 V at fast nominal); the levers are the detector's output level against the bias
cell's offset, the P switches' gate level inside the pump, kp = 3 at the cost above, or
the sigma the draw gives the 10-fin bias diode (one 12 mV draw whatever its size). The tried fix wants the hold bench (keeper window, 3 seeds) and the scan at the three
corners before it replaces the header's figures.
CPU (single ngspice each): 12 ns cuts 21-50 s, full-length scan decks 87-111 s, pulse-train
copies 148 s for 13 copies at tt, pump bench 76-88 s a corner, sensitivity 51-53 s.

Fix (docs/notes/scan-reach-attempts.md, attempts 2 to 5): the cp change tried above, with
the CMFB pair at 2:5 (nsp 16, ncm 1), puts the P sources back in saturation (Vsd over
vdssat 1.05 / 1.07 / 1.14 at tt / slow / fast, pump bench --source-op); the bias cell's
diode as eleven unit cells and the pump's replica as four cells a step take away the two
draws that moved every tail (vbn by 3.6 mV sigma, not 12). In the scan bench of attempt 3
on, every circuit's idle current stays within 5.3 nA and its loop nodes near the keeper
window at all three corners (fast seed 2 included). What the regulated-swing bias of
attempt 2 showed is kept there: the detector's swing at fast needs a bias that tracks the
resistors without a larger draw of its own.

# cp: the PMOS pulse sources' density and the lock point over mismatch

Seen (python3 -m benches.pump --corner tt on the cp of commit 42e1e09, kp = 5
fins of Nsrc_up/Nsrc_dn a tail fin, Ncm 4 fins; schematic; the bench's lock
points from pulse trains: one copy of the PLL pump a seed, err 0.5 UI + e and
ref 1 UI every 2 UI, e = -0.25 and +0.25 UI, vctrl held at 0): over the 20
seeds the lock point moves by 0.0678 UI rms against the nominal copy's
(+0.00908 UI), from -0.1178 UI (seed 18) to +0.2042 UI (seed 5). The static
estimate from up, dn and idle currents, which the timing budget took until
then, gives seed 5 +0.0064 UI and its worst +0.1261 UI at seed 10: it misses
the P sources, whose current the CMFB sets in pulse trains only.

Measured (python3 -m benches.pump --corner tt --sensitivity: the lock point's
shift for +12 mV on one device at a time, one pulse-train copy a device beside
a nominal copy; a group is the root sum of squares of its devices, whose draws
are independent; UI per sigma):

| group | kp = 5, Ncm 4 (42e1e09) | kp = 2, Ncm 2 (this cp) | kp = 1, Ncm 1 |
|---|---|---|---|
| P sources (Nsrc_dn, Nsrc_up) | 0.0603 (+0.0450, -0.0401) | 0.0337 (+0.0246, -0.0230) | 0.0190 (+0.0140, -0.0129) |
| NMOS tails (Ntail_dn, Ntail_up) | 0.0151 (+0.0110, -0.0103) | 0.0150 (+0.0110, -0.0102) | 0.0147 (+0.0107, -0.0102) |
| switches (Nsup_on, Nsdn_on, Nsnk_upon, Nsnk_dnon, dumps) | 0.0102 (-0.0070, +0.0046, -0.0042, +0.0030) | 0.0120 (-0.0085, +0.0066, -0.0040, +0.0030) | 0.0150 (-0.0103, +0.0095, -0.0039, +0.0027) |
| tail bias replica (Nrep_*) | 0.0015 | 0.0017 | not run |
| CMFB and CM sense | 0.0001 | 0.0000 | 0.0003 (Ncm, Ncmf_a/b, Ncma_s/r) |
| keeper, enable | 0.0000 | 0.0000 | not run |
| bias cell (Ndio) | 0.0008 | 0.0009 | not run |
| all devices run | 0.0630 | 0.0388 | 0.0283 (17 devices) |
| nominal lock point, gain, CM | +0.00908 UI, 8.05 uA/UI, 0.3504 V | +0.01234 UI, 8.10 uA/UI, 0.3419 V | +0.01302 UI, 7.93 uA/UI, 0.3206 V |

Runs: kp = 5 on the cp of 42e1e09 (68 devices, 898 CPU s); kp = 2 on this cp
(68 devices, 1,059 CPU s); kp = 1 on this cp with --cp-params 'kp=1 ncm=1'
--devices (the 17 devices of the pulse path and the CMFB, 245 CPU s).

Cause: the lock ratio is r = sqrt(N_dn P_dn / (N_up P_up)); the CMFB trims the
sources' common scale, not their ratio, so each source's threshold offset
moves the lock point by its current error, (gm/Id) dVth. At kp = 5 the
sources ran at ~1.6 uA a fin (gm/Id ~17.5 /V), the largest term of the pump.
The NMOS tails (degenerated, cp-tail-mismatch.md) do not depend on kp.

Fix (circuits/cp.sp): kp = 2 (~4 uA a fin) on a 2-fin Ncm. Not kp = 1: the
sources' Vsd is what the slvt switch above them leaves from a CML low, ~0.15 V
at tt and 0.18 V at slow, whatever kp; at kp = 1 that is below their Vdsat
(python3 -m benches.pump --corner C --source-op --cp-params 'kp=1 ncm=1':
Vsd / vdssat 0.146 / 0.227 V at tt, 0.182 / 0.273 V at slow, gm/gds 1.6 and
2.0), so the switches' offsets enter the current (their sensitivity rises
from 0.010 to 0.015 UI) and the source no longer sets it. At kp = 2 (same
command without --cp-params): 0.144 / 0.164 V at tt, 0.180 / 0.202 V at slow,
0.137 / 0.141 V at fast, gm/gds 4.3 / 5.0 / 5.0; at kp = 5 0.144 / 0.119 V
(tt), 0.178 / 0.149 V (slow), gm/gds 11.4 / 12.2. kp = 2 still sits at the
knee (Vsd 0.88-0.97 of vdssat); more Vsd would need a lower switch drop
(wider slvt switches, more charge at each edge) or a higher CML low.

The main CMFB's set point moved with it: at kp = 2 the diode Ncm carries ~10
of the second stage's ~16 uA while pulsing (~7 uA at kp = 5), so with the even
pair (Ncmf_a, Ncmf_b 4 fins) the pulsing CM fell to -12.0 / -4.6 / -17.7 mV
about vdd/2 at tt / slow / fast (design run, a copy of this cp with Ncmf_b 4
fins, pulse trains at e = 0), 7 mV under the keeper window's centre at tt; at
kp = 1 on Ncm 1 fin (11 uA, Ncmf_a in triode: Vds 0.04 V) it fell to -35 mV at
tt, under the window's lower edge (-21 mV), and the keeper pushed while
pulsing. Ncmf_b 3 fins (the pair 4:3) balances the second stage there.

Result (python3 -m benches.pump --corner C, 20 seeds, schematic; before: the
cp of 42e1e09 at tt with this bench, slow and fast from cp's former header):

| corner | seeds' lock points, pulse trains (less the nominal copy's) | rms | pulsing CM | lock residual | detector gain | bench CPU s (copies) |
|---|---|---|---|---|---|---|
| tt, kp = 5 | -0.1178 (seed 18) .. +0.2042 (seed 5) UI | 0.0678 UI | 0.3505 V | +0.0086 UI | 8.05 uA/UI | 780 (367) |
| tt, kp = 2 | -0.0635 (seed 18) .. +0.1122 (seed 5) UI | 0.0399 UI | 0.3420 V | +0.0115 UI | 8.09 uA/UI | 703 (296) |
| slow, kp = 2 | -0.0671 (18) .. +0.1050 (5) UI | 0.0369 UI | 0.3336 V (0.341) | +0.0093 UI (+0.0073) | 6.51 uA/UI (6.51) | 599 (281) |
| fast, kp = 2 | -0.0668 (18) .. +0.1214 (5) UI | 0.0477 UI | 0.3537 V (0.364) | +0.0105 UI (+0.0076) | 9.25 uA/UI (9.19) | 672 (308) |

The up and dn currents, idle and hold currents are unchanged within a few
percent (cp's header). The FLL closed on
transistors (python3 -m benches.fll --corner tt) pulls in as before: fall
rate 5.42 %/us (5.52), x from -0.98 % to +0.02 % (-0.99 % to -0.20 %) in
600 ring periods, 1,310 CPU s (1,409).
What is left: the NMOS tails (0.015 UI) and switches (0.012 UI) now weigh
about as much as the P sources' remaining 0.034 UI; the sources' Vsd (set by
the switch drop from a CML low) is what keeps kp from going lower.

Later (docs/notes/scan-reach-attempts.md, attempt 5: the P sources as four up
and two dn unit cells on 1k a fin, the up tail as two cells, nsp 16, ncm 1,
the CMFB pair 2:5, kdn 1.2; the bias diode and the replica as unit cells):
the same command at tt, every PLL pump and bias device (1,315 CPU s, with
USLOCK_JOBS=3; schematic, pulse trains, UI per sigma, rss of a group):

| group | attempt 5 |
|---|---|
| P sources (dn cells +0.0135 each, up cells -0.0066 each) | 0.0231 |
| NMOS tails (Ntail_dn +0.0105, up cells -0.0050 each) | 0.0127 |
| switches (Nsup_on -0.0070, Nsdn_on +0.0047, Nsnk_upon -0.0040, Nsnk_dnon +0.0027) | 0.0103 |
| tail bias replica (16 cells) | 0.0005 |
| bias cell (11 cells) | 0.0002 |
| CMFB and CM sense, keeper, enable | 0.0001 |
| all devices | 0.0283 |
| nominal lock point (pulse trains), gain, CM | -0.0186 UI, 7.76 uA/UI, 0.3478 V |

The P sources' part fell from 0.0393 (one device a side, nsp 16, ncm 1) to
0.0231 UI, as their cells' mean predicts (0.61 times); the nominal copy's
lock point moved by -0.031 UI with kdn (the err pulse needed at balance is
shorter when the dn current is smaller).

The final pump (the tree of commit d22a7d4: as attempt 5, with the FLL
pump's P switches back at 8 fins a tail fin; schematic):
- `python3 -m benches.pump --corner C` (20 seeds, USLOCK_JOBS=2; about
  600 s of wall time a corner): the up and dn currents, idle and hold
  currents, lock residual, detector gain and pulsing common mode in cp.sp's
  header (tt: up 15.89 / dn -7.15 uA, gain 7.81 uA/UI, lock residual
  -0.0167 UI, CM 0.3475 V).
- The seeds' lock points from pulse trains, seeds 0..19 (the seeds the
  model bench's timing budget takes), one copy of the pump a seed with the
  pump's and bias cell's draws, less the nominal copy's (benches.pump
  lock_points from a scratch script, not kept; 211-264 CPU s a corner):

| corner | nominal copy | seeds less nominal | rms |
|---|---|---|---|
| tt | -0.0191 UI | -0.0351 (seed 1) .. +0.0421 (seed 15) UI | 0.0222 UI |
| slow | -0.0187 UI | -0.0313 (seed 13) .. +0.0414 (seed 15) UI | 0.0204 UI |
| fast | -0.0202 UI | -0.0424 (seed 1) .. +0.0410 (seed 15) UI | 0.0249 UI |

  (kp = 5: 0.0678 UI rms at tt; kp = 2 as one device a side: 0.0399.)
- The hold bench (`--seeds 3`) at tt and slow in cp.sp's header; at fast it
  stopped at seed 2 (docs/notes/hold-fast-seed2-op.md).
- The FLL closed on transistors, `python3 -m benches.fll --corner tt`
  (USLOCK_JOBS=2): band 7, x from -1.022 % to -0.150 % in 600 ring periods
  (151 ns), fall rate 5.41 %/us (5.42 on the kp = 2 pump of one device a
  side), 4 up and 36 dn pulses; 2,610 CPU s, twice the 1,310 of that pump:
  the deck holds both pumps, the cpdac and the bias cell, all now unit
  cells.

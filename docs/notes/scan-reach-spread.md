# Margin scan: the phase reach over the seeds is out of reach

The specification's rows scan_phase_neg and scan_phase_pos ask for 0.3 UI
at the end codes of the offset-current DAC, worst over the seeds (the
scan bench: nominal circuit and the lane's draw at seeds 1 to 4). Three
designs of the DAC were measured; none holds every seed.

## The attempts (scan bench, schematic)

1. **The first cpdac** (a one-sided PMOS mirror on vbn, weak inversion,
   full scale +2.38 / -2.46 uA), tt, nominal circuit, codes held in place
   at 0.05, 0.5 and 0.95 UI (the bench's first form): code 0's zero at
   0.06 UI, a reach of 0.43 UI; code 63 with no zero inside the phases
   (its step drifted with the common mode it injected). Sized against the
   measured gain instead, its full scale gave 0.29 / 0.30 UI.
   (docs/notes/scan-cpdac-mismatch.md, docs/notes/scan-cpdac-common-mode.md)
2. **Push-pull, degenerated, its reference a pump tail unit on the PLL
   pump's vbt, 88-fin diodes** (full scale +2.98 / -3.05 uA at tt), commit
   f2b9efc's bench on the circuit of 62be68b, six phases round the UI and the gap points:
   - nominal: -0.376 / +0.352 UI (tt), -0.415 / +0.393 (slow), -0.378 /
     +0.347 (fast);
   - seed 1: tt -0.445 / no lock point at code 63; slow and fast no lock
     point at either end;
   - seed 2: tt no lock point at code 0 / +0.418; slow no lock point at
     code 0 / +0.471; fast none at either end;
   - seed 3: tt -0.365 / +0.372.
3. **The same with the full scale 12 % lower** (100-fin diodes, +2.66 /
   -2.73 uA at tt): the figures of the whole CI run are in the README and
   the datasheet.

## Why

An end code has a lock point only if its current is smaller than the
detector and pump's averaged current at the end of the characteristic's
falling branch on that side (near where the data edge meets the sampling
edge), and it reaches 0.3 UI only if its current is at least 0.3 UI times
the gain. Over the seeds measured the ratio of the DAC's current to the
characteristic spreads by a factor of about 1.5: at tt seed 2's DAC gives
+28 % at code 0 against the nominal circuit (its own mismatch, about 13 %
rms for the longest chain of mirrors), while its characteristic reaches
only +3.0 uA on that side against -4.15 uA on the other (its zero at 0.42
UI); seed 1's gain is 32 % below nominal while its DAC follows the pump's
tail by only 18 %. The window between 0.3 UI and the branch's end spans a
factor of about 1.4 (some 0.42 to 0.45 UI of branch each side of a
centred zero, less the lock point's own offset). No one full scale fits
every seed.

What would: an offset made as a ratio of the pump's own pulse currents (a
weight added to or taken from the pump's ref current while its ref pulse
is on), whose shift follows neither the detector's gain nor any absolute
current; or a detector and pump matched well enough to hold the
characteristic's ends and zero within about 10 %. Both change the pump,
and neither is built. The rows stay on the pending list, printed as
unmet with the best figure.

The scan also measures the lock point's spread over the seeds directly
(the zero of the characteristic, transistors): 0.42 to 0.49 UI at tt over
seeds 1 to 3 against 0.48 UI nominal, and about 0.27 UI at seed 5 (six
phases at tt, docs/notes/scan-branch.md). The timing budget's seed spread
comes from the pump's static currents alone (-0.018 to +0.147 UI at tt);
it does not hold the detector's part.

Later: the rows are not taken as out of reach. Most of the spread of the
characteristic and its zero over the seeds comes from one sizing choice,
the PLL pump's PMOS pulse sources (circuits/cp.sp Nsrc_up / Nsrc_dn at
kp = 5 fins a tail fin, undegenerated, at about 1.6 uA a fin: the lock
ratio is sqrt(N_dn P_dn / (N_up P_up)) and the CMFB trims only the common
part of P), together with a DAC of single devices whose full scale spreads
12 to 13 % rms. The repair that the rows wait for: those sources at a
higher current density, the DAC rebuilt of unit cells with their own
degeneration, the draw on every device that moves the lock point (the
whole detector and the phbuf that clocks it), and a scan and timing budget
that read the lock point from pulse trains. It is not in this tree yet;
its attempts start counting anew.

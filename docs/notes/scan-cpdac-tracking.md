# Margin scan: a DAC on vbn did not follow the detector's gain

Seen: the scan bench at tt, the detector and PLL pump's characteristic at
code 32 for the nominal circuit and seeds 1 to 5 (two phases then; six since
docs/notes/scan-branch.md), beside the pump bench's up current of each
seed (python3 -m benches.pump's curves, vctrl = 0):

| seed | up current (uA) | gain (uA/UI, two ends) |
|---|---|---|
| nominal | 15.88 | 8.18 |
| 1 | 10.94 | 5.53 |
| 2 | 15.77 | 6.55 |
| 3 | 16.64 | 8.48 |
| 4 | 15.77 | 8.80 |
| 5 | 18.17 | 5.17 (its 0.95 UI point past the jump) |

Cause: the pump's up current follows its replica (a vbn tail, a PMOS
mirror, a degenerated diode) and so carries the replica's offsets, -31 %
at seed 1; an offset-current DAC referenced to vbn follows the bias cell
but not that replica, so its shift, full scale over gain, would have moved
with every such offset.

Fix: cp exports its tails' bias vbt, and the cpdac's reference is one
tail unit like the pump's on it (nmos_lvt 1 fin, 16k): the DAC's full
scale now follows the pump's up current (DC at tt: 2.97 / -3.05 uA for
15.9 uA of up current). What the detector itself adds (seed 2's and seed
5's gain against their up current) and the lock point's own spread stay:
the scan bench reads them as they are.

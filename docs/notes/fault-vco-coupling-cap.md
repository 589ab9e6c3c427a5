# fault: the varactors' coupling capacitor as 5.5f (vco-coupling-cap)

The planted slip of `tests/faults/vco-coupling-cap.patch` (a deliberate
test bug, applied with `patch -p1` to a copy): circuits/vco_cell.sp's
parameter cc, which all four coupling capacitors of a cell (Cca_p/n,
Ccb_p/n) are written with, entered as 5.5f instead of 55f. It replaces
the earlier circuit fault on the offset DAC (offdac-segment-weight), whose
row needs the 20-seed offdac bench, about 700 CPU s a corner and about 19
minutes of the CI's tail for each corner in sequence
(docs/notes/ci-run-order.md). The ring bench takes about 100 CPU s a
corner. `tests/test_faults.py` checks that the patch says it is a test bug
in its first lines, applies with no fuzz, and changes only cc, tenfold.

## Seen

Ring bench, `USLOCK_JOBS=1 python3 -m benches.ring --corner C`, on a git
worktree of commit bf66887 with benches/ring.py as changed below and the
patch applied (schematic, one ngspice process):

| corner | band 0 at vctrl -0.2 / +0.2 V (GHz) | band 15 | chosen band | headroom below / above (%) | exit | CPU s |
|---|---|---|---|---|---|---|
| tt | 5.822 / 6.525 | 11.498 / 12.892 | 0 | -45.555 / +63.077 | 0 | 101.6 |
| slow | 4.592 / 5.218 | 8.785 / 10.002 | 0 | -14.795 / +30.366 | 0 | 100.6 |
| fast | 7.785 / 8.416 | 15.693 / 16.976 | 0 | -94.617 / +110.388 | 0 | 92.7 |

The clean ring at tt (the sign-off's `signoff sim signoff/uslock.toml
ring --corner tt`, the same commit): band 0 2.421 / 3.493 GHz, band 7
(chosen) 3.349 / 4.812 GHz, headroom 16.276 / 20.28 %. So band_headroom_below
(min 8 %) goes from pass to fail at every corner.

## Cause

The varactors are most of each output node's capacitance (about 20 fF),
and they reach the node only through cc. At 5.5 fF in series with the
varactor the node sees a few fF: the ring runs 1.9 to 3.2 times faster and
the varactors' share of the node's capacitance, which sets the fine range,
falls, so each band tunes over about +-6 % instead of +-18 %. 4 GHz then
lies below band 0's lowest frequency at every corner.

## What the bench does with it

Before this change the ring bench printed the headroom figures and then
stopped with an error when it came to bisect the loop voltage at 4 GHz
("4e+09 Hz is outside the tuning curve"), so the sign-off got no value
from the run and could not count the row as failed. It now prints the
headroom as measured (negative: how far 4 GHz lies outside), says that no
loop voltage gives 4 GHz and that nothing at 4 GHz is measured, and exits
0 (benches/ring.py target_inside, with its tests). Where 4 GHz lies inside
the chosen band nothing changes.

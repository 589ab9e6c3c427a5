# model bench: the block record's cost, and the margin run at doubled wires

Seen: the model bench (`python3 -m benches.lane --bench model --corner tt`,
schematic, seed 1, one ngspice thread, commit bf66887, the
baseline run under signoff) cost 397.8 CPU s at tt: ring 63.4, front end
9.4, detector (pd) 78.9, filter 1.5, pump curves 31.5, hold drift 31.2, fd
current curve 62.3, offset table 22.8, logic 50.1, static offset over seeds
45.8, model 0.7. Its run at wire scale 2 (the timing_margin_2x row) was the
same bench again with every deck at doubled wire loads: 475.1 CPU s at tt,
although that row reads the timing margin alone. The sign-off runs this
part 12 times, and the planted fault lpf-ccm-unit reruns it at each corner
after everything else.

Cause: (1) the pump curves ran every state (idle, hold, up, dn) at every
loop voltage (40 operating points), where the record reads up and dn at
vctrl = 0 only; (2) the seeds' static offsets ran the hold state too (84
operating points) and ran the lane's own draw again, whose up, dn and idle
at vctrl = 0 the pump curves had just measured; (3) each of the hold
bench's two `ac` runs solved its operating point again by gmin stepping
from the start (`.options noopiter`): the lock point's deck took 20.3 s, its
op alone 8.4 s; (4) the 2x run measured everything, the fd curve, the hold
drift and the closed loop included; (5) the fd curve took its outer
points on both sides when one FLL start lay beyond +-3 %: at fast (bands
6 and 7 at 3.8755 and 4.0496 GHz, starts +3.21 and -1.22 %) a -4.5 % point,
two beats (5.6 ns), that the FLL moving from -1.22 % towards zero never
reads; at slow the hold's first op at the lock point failed (gmin and
source stepping) and its two ac runs solved it again from nothing before
the retry with a 1e11 ohm shunt: 184 CPU s for that deck alone.

Fix:
- benches/pump.py: a plan of points ({state: loop voltages}); the record
  runs RECORD_PLAN (idle and hold at the five loop voltages, up and dn at
  vctrl = 0: 24 operating points), the seeds LOCK_PLAN (up, dn, idle at
  vctrl = 0: 60 for 20 seeds), the lane's own estimate taken from the
  record's PLL pump curves once their read-back offsets equal the lane's
  draw. The pump bench's own run keeps every point.
- benches/hold.py: `option noopiter=0` before the two `ac` runs of a point
  (and `option noopiter=1` before its op): their operating points start
  from the one just solved. At tt, seed 1, on the baseline's lock-point deck:
  C_dm 5.124855 pF and C_cm 0.3192068 pF in both, the deck 8.8 s against
  20.3 s (ngspice alone, the machine loaded).
- benches/lane.py margin_part (the model bench at a wire scale other than
  1): the ring record (every ring deck: the ring, its four phase buffers,
  the bias cell) and the detector deck's clock phase buffer
  (benches/characterize.py phbuf_wires_cell: the cell's wire loads times the
  run's wire scale) at the run's wire scale; the rest of the detector deck,
  the front end, the filter (with the 2x ring's loop-node capacitance), the
  pump currents the margin reads (MARGIN_PLAN), the offset table and the
  seeds at wire scale 1 in the same run (characterize.at_wire_scale: a copy
  of signoff's header with `.param wscale=1`). No fd curve, hold drift,
  closed loop or jitter tolerance: the margin reads none of them
  (model/params.py MARGIN_KEYS, validate_part). The offset code is the rule
  of rtl/offset_cal.sv on the measured table
  (model.acquire.expected_offset_code; 36 at tt, the closed loop's code at
  wire scale 1 too). The run prints a line naming each part's wire scale.
- benches/characterize.py fd_curve_offsets: +-3 % and, on each side whose
  FLL start times 1.25 lies beyond 3 %, that side's reach (fast: -3, +3,
  +4.5 %). The closed loop (benches/logic.py, RTL in Icarus) on the fast
  record of the run before (bf66887) with its -4.5 % point taken out gave the same
  figures: cold acquisition 4.688 us, relock 79.0 ns (71.0 / 70.9 / 79.0 /
  70.9 ns after 0.1 / 1 / 10 / 100 us), band 7, os code 36; and on the lpf
  fault's fast record 8.505 us and 613.0 ns (608.9 / 613.9 / 613.0 /
  615.0), as with it.

Measured after (schematic, seed 1, `USLOCK_JOBS=1 python3 -m benches.lane
--bench model --corner C`, and with USLOCK_WSCALE=2 for the 2x run; before:
the same commands on bf66887 (tt: the sign-off's `signoff sim` baseline), after:
bd7b1f0 (tt, slow, and every 2x run) and d14c265 (fast 1x, the fd change);
the machine at a load of 3 to 6 from other runs, so the parts left alone
moved by up to 30 % between runs). CPU s:

| part | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| ring | 63.4 | 66.4 | 58.0 | 75.4 | 65.7 | 69.4 |
| front end | 9.4 | 13.1 | 13.8 | 13.6 | 11.2 | 11.7 |
| pd | 78.9 | 84.9 | 80.2 | 84.0 | 86.2 | 96.5 |
| filter | 1.5 | 1.2 | 1.0 | 0.8 | 2.5 | 1.4 |
| pump curves | 31.5 | 25.1 | 15.0 | 8.5 | 18.9 | 11.3 |
| hold drift | 31.2 | 25.3 | 206.5 | 77.9 | 48.6 | 44.5 |
| fd current curve | 62.3 | 74.2 | 87.8 | 57.1 | 183.6 | 132.9 |
| offset table | 22.8 | 20.2 | 21.1 | 19.2 | 27.5 | 21.1 |
| logic | 50.1 | 37.5 | 46.9 | 33.7 | 41.4 | 42.3 |
| static offset over seeds | 45.8 | 26.7 | 36.9 | 21.9 | 37.2 | 28.7 |
| whole bench (cpu_s) | 397.8 | 376.0 | 568.5 | 393.8 | 524.0 | 461.3 |

At tt and slow every figure is the same as before to the printed digit
(tt: relock_ns 78.9, cold_acquisition_us 4.688, timing_margin_ui 0.4468,
jtol_1mhz_uipp 72.813, band 9, os_code 36, every timing_ term; slow: 70.9,
4.688, 0.4806, 73.4986, band 12, os code 37), and the block record files
are byte for byte the same as the baseline's: the points left out are not
read. At fast the record before d14c265 was the same byte for byte too;
with d14c265 the fd curve's remaining points start at other data phases
(benches/fd.py start_phases spreads them by the number of points), and a
one-beat average depends on that phase: -543.2 against -574.1 nA at -3 %,
+565.5 against +564.3 nA at +3 %, +729.9 against +707.7 nA at +4.5 %. The
model's figures at fast: cold acquisition 4.688 us, margin 0.3286 UI,
jitter tolerance 57.8092 UIpp, band 7, os code 36 as before; relock 71.0
against 79.0 ns (after 0.1 / 1 / 10 / 100 us: 74.9 / 78.9 / 71.0 / 70.9
against 71.0 / 70.9 / 79.0 / 70.9 ns: the worst phase's relock moves by
one of the lock detector's 8 ns words).

The 2x run, CPU s and timing_margin_ui:

| corner | before | after | margin before | margin after |
|---|---|---|---|---|
| tt | 475.1 | 237.8 | 0.4505 | 0.4394 |
| slow | 556.1 | 220.5 | 0.4785 | 0.4696 |
| fast | 526.0 | 231.1 | 0.3286 | 0.3252 |

(after at tt: ring 70.9, front end 11.5, pd 96.3, filter 1.2, pump curves
4.3, offset table 22.2, seeds 29.4; fast was run under signoff's
environment, SIGNOFF_* and a header with `.param wscale=2.0`, to check the
header's copy at wire scale 1.) Before, every deck was at wire scale 2:
the detector's latches, the pumps and the front end too; after, the ring
and its phase buffers, as the row defines it. The difference is the
detector at wire scale 1 (tt: pd_zero_ui 0.4990 after, lock phase 0.5048
UI before); the seeds' deviations (+0.156111 / -0.0163195 UI at tt) are
the 1x run's exactly. Before, the closed loop chose os code 37 at fast
on the 2x offset table; after, the rule on the 1x table gives 36 (the 1x
closed loop's code).

The planted fault tests/faults/lpf-ccm-unit.patch on a copy of the tree,
model bench: relock 707.9 / 984.9 / 613.0 ns at tt / slow / fast (bd7b1f0;
fast again on d14c265: 613.0 ns, cold acquisition 8.619 against 8.505
us), all above 300 ns, at 433.3 / 472.5 / 462.0 CPU s.

The lane bench at tt on bd7b1f0 (`python3 -m benches.lane --bench lane
--corner tt`, its model part the same record byte for byte): bit_errors 0
over 262 bits compared, settle_bits 0, la_eye_height_mv 706.6,
la_eye_width_ui 0.899, energy_pj_per_bit 0.631, eye_height_error_pct 7.77,
band 9, os code 36; 1033.1 CPU s, the lane's transient 657.7 of it.

Not cut here, and why (the detector's deck was cut later with a balanced
short window: docs/notes/pd-record-window.md): the detector's deck (79 s: two PRBS7 periods at 1 ps,
36.6k steps; averaged over 48 to 96 bits of the same run instead of
the 127-bit period, read from the baseline's own waveform, its zero moved
by 0.002 to 0.010 UI from 0.5041 and its gain by up to 12 %; KLU saved 4 %), the fd curve's
beats (benches/fd.py: one at +-3 %, two beyond), the offset table (benches/offset_cal.py),
the logic's closed loop (benches/logic_tb/logic_cases.py: its 100 us idle
at 8 phases is simulated in full), the ring's band table (each
0.8 ns hold holds one whole period of band 0 after its settle: 2.39 GHz
at slow, wire scale 2). The 250 CPU s target a corner
at wire scale 1, and 150 at 2, are not met by this change.

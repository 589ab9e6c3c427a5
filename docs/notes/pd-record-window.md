# Block record: the detector bench averaged over a balanced 24-bit window

Seen: the block record's detector part (benches/characterize.py
pd_record / pd_record_wires, "# cpu pd") was the model bench's largest
single part: 78.9 CPU s at tt in the sign-off's run of main at 19f8c6a
(`signoff sim`, build/signoff/uslock.sim.model/spec/model/tt/command.log;
schematic, one ngspice thread), 80 to 115 s a corner in other runs. One
deck of the Hogge detector and PLL pump into the held filter, each of the
two phases (PD_PHASES_UI, 0.05 and 0.95 UI) averaged over one whole PRBS7
period after a 2-bit settle, then 20 bits held for the idle current: 279
bits. The part runs in the model bench, in the lane bench's model part, in
the 2x margin run and three more times in a row for the planted fault
lpf-ccm-unit at the end of the CI.

Cause: the 127-bit period is more than the mean needs. Over whole pulses
the detector and pump's charge is a charge a transition, so a window
between quiet points holding the same number of transitions at even and
at odd bit boundaries (the half-rate detector's two latches) reads the
period's mean once scaled to its transition density (docs/notes/
scan-cost.md, where the scan bench's transients showed it).

Fix (benches/pdwindow.py, new; benches/characterize.py pd_stream, pd_deck,
pd_reduce, pd_record_wires):
- The stream, window and scaling pieces that the scan bench had
  (scan_block, the quiet points, the run-in, the idle window, period_mean,
  each window's phase and mean) now live in benches/pdwindow.py;
  benches/scan.py imports them (scan_stream is block_stream with its code
  checks; its figures and tests unchanged) and the record uses the same.
- Each phase sends one copy of scan_block's stretch (bits 61 to 84 of the
  period at the project's seed: 14 transitions, 7 at even and 7 at odd
  boundaries) after a run-in of 24 UI (the loop nodes' common mode, started
  at vdd/2, settles to the pump's own); the window runs from 2.5 UI after
  the last edge of the copy before to 2.5 UI after its own last edge (24.55
  to 48.55 UI and 48.55 to 73.45 UI at 0.05 and 0.95 UI), and its mean is
  scaled to the period's density: idle + (64/127)(width/14)(window -
  idle). The idle current is read with the data held 8 to 14 UI after the
  last edge. 87 bits a deck against 279.
- The figures are defined as before (pd_figures): pd_current_a the period's
  mean less the idle current, pd_zero_ui its falling zero,
  pd_zero_total_ui the whole current's (the lane's start), the gain over
  the interval holding the zero, pd_idle_a.
- `python3 -m benches.characterize --pd-rereduce DIR` prints both
  reductions' figures on DIR/pd.txt of the earlier form, this form's on one
  of this form (no simulation).

Both reductions on the same waveforms (the earlier form's pd.txt of the
sign-off's run of main above, `--pd-rereduce`, the block's stretch inside
each 127-bit period, the same idle window; schematic, tt, seed 1):

| waveform | reduction | pd_phase_ui | pd_current_a (uA) | pd_zero_ui | pd_zero_total_ui | pd_gain_a_per_ui (uA/UI) | pd_idle_a (nA) |
|---|---|---|---|---|---|---|---|
| tt, wires 1x | 127-bit means | 0.0559 / 0.9554 | +2.4322 / -2.4489 | 0.5041 | 0.5040 | -5.4265 | -0.248 |
| tt, wires 1x | block windows | 0.0560 / 0.9553 | +2.4476 / -2.4461 | 0.5058 | 0.5057 | -5.4416 | -0.248 |
| tt, phbuf wires 2x | 127-bit means | 0.0563 / 0.9559 | +2.4085 / -2.4231 | 0.5048 | 0.5047 | -5.3707 | -0.255 |
| tt, phbuf wires 2x | block windows | 0.0564 / 0.9559 | +2.4215 / -2.4194 | 0.5063 | 0.5063 | -5.3821 | -0.255 |
| this form, run below | block windows | 0.0557 / 0.9554 | +2.4503 / -2.4584 | 0.5048 | 0.5049 | -5.4561 | +0.392 |

The zeros move by 0.0015 to 0.0017 UI on the same waveform, the gain by
0.3 %: the earlier form's two periods, averaged from bits 2 and 131,
held 36 / 28 and 28 / 36 edges at even / odd boundaries; the block holds
them 7 / 7, as the lane's long run does.

The model bench after (schematic blocks, model figures; `SIGNOFF_DIR=...
USLOCK_JOBS=1 python3 -m benches.lane --bench model --corner C`, commit
be7fec0 at tt, 47e9056 at slow and fast, the same bench code: the later
commits add tests and --pd-rereduce; two runs at once on a machine loaded
by a whole CI), against the
sign-off's run of main above (tt) and the README's table (slow, fast; the pd part's CPU seconds before at slow and fast from
docs/notes/model-record-cost.md's runs of bd7b1f0 and d14c265):

| figure | tt before / after | slow before / after | fast before / after |
|---|---|---|---|
| relock_ns | 78.9 / 78.9 | 70.9 / 70.9 | 79.0 / 71.0 |
| cold_acquisition_us | 4.688 / 4.688 | 4.688 / 4.688 | 4.688 / 4.688 |
| timing_margin_ui | 0.4468 / 0.4483 | 0.481 / 0.4823 | 0.329 / 0.3311 |
| jtol_1mhz_uipp | 72.8130 / 73.4577 | 73.5 / 74.1616 | 57.8 / 58.2864 |
| band | 9 / 9 | 12 / 12 | 7 / 7 |
| os_code | 36 / 36 | 37 / 37 | 36 / 37 |
| cpu pd (s) | 78.9 / 27.1 | 84.0 / 32.0 | 96.5 / 37.3 |
| cpu_s | 397.8 / 320.3 | - / 415.1 | - / 458.7 |

At tt the relock after 0.1 / 1 / 10 / 100 us idles is 71.0 / 70.9 / 78.9 /
71.0 ns as before; the lock phase 0.5048 UI (0.5041), Kpd 5.456 uA/UI
(5.426). The other parts' CPU seconds moved with the load (ring 79.6
against 63.4 s).

The tt "before" is the sign-off's run at the session's start, before the
merges of wt-model and wt-offdac (3810d6b, 6895b41), so the model figures
there move with those too; the same-waveform table above holds the pd
change alone. At fast the os code is 37 where the README gives 36: the
record's offset table (benches/offset_cal.py, untouched here) puts codes
36 and 37 at -1.683 and +1.660 mV, 37 the nearer to zero; relock 71.0
against 79.0 ns moves by one of the lock detector's 8 ns words (74.9 /
78.9 / 71.0 / 70.9 ns after the four idles); the detector's zero 0.5094
UI, gain -5.444 uA/UI, idle +0.84 nA.

At slow: the detector's zero 0.5010 UI (pd_zero_total_ui 0.5013), gain
-5.035 uA/UI, idle +1.49 nA (`--pd-rereduce` on the run's pd folder); the
relock after the four idles 71.0 / 70.9 / 70.9 / 70.9 ns.

The lane bench at tt (`USLOCK_JOBS=1 python3 -m benches.lane --bench lane
--corner tt`, commit be7fec0, the bench code of 47e9056; its start reads
pd_zero_total_ui 0.5049 UI): bit_errors 0 over 262 bits compared,
settle_bits 0, la_eye_height_mv 706.6, la_eye_width_ui 0.899,
energy_pj_per_bit 0.631, eye_height_error_pct 7.77, band 9, os code 36,
the lane's lock phase 0.4980 UI; every figure as in the README's table
(bd7b1f0: the same). 1089.0 CPU s, the lane's transient 767.3 and the
model part's pd 25.5 of it (before: 1033.1 CPU s on bd7b1f0, a less loaded
machine).

The planted fault tests/faults/lpf-ccm-unit.patch on a copy of the tree
(commit 47e9056, `patch -p1`, model bench at tt, 313.2 CPU s, pd 31.2):
the bench exits non-zero before it prints relock: `closed_loop did not run
to its end`. The closed loop (RTL in Icarus round the model) locked, lost
lock and ended in the logic's fail state (path reset, band, offset, fll,
pll, locked, relock, fll, pll, fail at 21.5 us), where
benches/logic_tb/logic_cases.py idle_then_relock asserts that the idle
brings the state to idle ("pumps not off in idle"). Its detector table:
phases 0.0557 / 0.9554 UI, +2.1261 / -1.9229 uA, pd_zero_ui 0.5281,
pd_zero_total_ui 0.5199, gain -4.50 uA/UI, idle -36.8 nA (the earlier form
read 0.794 at tt, docs/notes/fault-lpf-ccm-unit.md): the bench's loop
nodes still settle onto 2 x 25 pF from vdd/2 inside the windows, which
end 73 UI in. The same fault record with the clean run's three pd_ keys
in place (the closed loop alone, benches.logic.run_closed_loop from a
scratch script on a scratch copy): relock 711.9 ns (708.9 / 712.9 / 711.9
/ 712.0 after the four idles), cold acquisition 5.817 us, above the row.
So the row still fails through the loop, but this form's table under the
slip drives the closed loop into its fail state, which the harness does
not report as a relock.

The same patch on a copy of b7258cf at slow and fast (model bench, one
ngspice each, the two at once): relock_ns 2000.0 at both, the closed loop's
window printed as a lower bound (slow: no relock within the window after
the 0.1 and 10 us idles, 944.0 / 945.9 ns after 1 and 100 us; cold
acquisition 4.766 us. fast: no lock within 20 us, state fail, cause 6,
path reset, band, offset, fll, pll, fail; cold acquisition 20.000 us as a
lower bound); 378.2 / 357.3 CPU s, pd 25.4 / 25.9. Their detector tables:
slow zero 0.5398 UI (total 0.5229), gain -4.57 uA/UI, idle -77.7 nA;
fast zero 0.5137 (total 0.6048), gain -4.11 uA/UI, idle +374.1 nA. So the
slip fails relock at slow and fast; at tt the harness's assertion ends the
bench first.

Not done here: the 2x margin run (its detector at phbuf wires 2x on the
baseline's waveform: zero 0.5048 to 0.5063 UI, above); the lane bench at
slow and fast.

# model bench: the block record's cost, and the margin run at doubled wires

Seen: the model bench (`python3 -m benches.lane --bench model --corner tt`,
schematic, seed 1, one ngspice thread, commit bf66887, the session's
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
drift and the closed loop included.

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

Measured after (schematic, seed 1, commit bd7b1f0; the machine at a load of
3 to 6 from other runs, so parts left alone moved too: the fd curve 62.3
against 74.2 s):

| part (tt, wire scale 1) | before | after |
|---|---|---|
| pump curves | 31.5 | 25.1 |
| hold drift | 31.2 | 25.3 |
| static offset over seeds | 45.8 | 26.7 |
| whole bench (cpu_s) | 397.8 | 376.0 |

Every figure of the 1x run at tt is the same as before to the printed
digit (relock_ns 78.9, cold_acquisition_us 4.688, timing_margin_ui 0.4468,
jtol_1mhz_uipp 72.813, band 9, os_code 36, hold_dvctrl_mv_per_us 0.02312,
every timing_ term), and the block record file is byte for byte the same
as the baseline's: the points left out are not read.

The 2x run at tt: 475.1 CPU s before, 237.8 after (ring 70.9, front end
11.5, pd 96.3, filter 1.2, pump curves 4.3, offset table 22.2, seeds 29.4).
Its timing_margin_ui: 0.4505 before (every deck at wire scale 2: the
detector's latches, the pumps and the front end too), 0.4394 after (the
ring and its phase buffers at 2, as the row defines it). The difference is
the detector at wire scale 1: pd_zero_ui 0.4990 against a lock phase of
0.5048 UI before; the seeds' deviations (+0.156111 / -0.0163195 UI) are
those of the 1x run exactly.

Not cut, and why: the detector's deck (79 s: two PRBS7 periods at 1 ps,
36.6k steps; averaged over 48 to 96 bits of the same run instead of
the 127-bit period, read from the baseline's own waveform, its zero moved
by 0.002 to 0.010 UI from 0.5041 and its gain by up to 12 %; KLU saved 4 %), the fd curve
(benches/fd.py, two beats at +-3 %), the offset table (benches/offset_cal.py),
the logic's closed loop (benches/logic_tb/logic_cases.py: its 100 us idle
at 8 phases is simulated in full), the ring's band table (each
0.8 ns hold holds one whole period of band 0 after its settle: 2.39 GHz
at slow, wire scale 2). The 250 CPU s target a corner
at wire scale 1, and 150 at 2, are not met by this change.

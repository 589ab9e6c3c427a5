# Mismatch: the detector's XORs, its clock buffer and half its latches drew nothing

Seen: the lane's draw (benches/characterize.py lane_draw) and so the scan
bench's seeds held a threshold offset on the Hogge detector's two deciding
latches (xpd.xl1, xpd.xl2: 14 of its 56 devices) but none on xl3, xl4,
the err and ref XORs, or the phbuf that clocks the detector (xring.xbuf_i),
although each of them moves the lock point (the detector's latch and XOR
pairs about 0.007 UI a sigma each, by pulse trains at tt).

Cause: the draw's prefixes were the front end's (the offdac bench's set,
which needs only the deciding latches) and the pump bench's loop set (both
pumps, the cpdac and the bias cell).

Fix:
- benches/pump.py loop_groups: the loop's set is now read from the lane's
  own flattening: both pumps, the cpdac, the bias cell, the whole detector
  but its deciding latches (the front end's set keeps them) and the phbuf
  that clocks it (characterize.detector_clock_buffer: the one instance whose
  transistors drive xpd's clock nets). The lane's draw keeps its structure:
  the front end's set and this set, each scaled to the corner's sigma over
  itself; the ring's own cells draw nothing.
- benches/mismatch.py group_parallel: instances named NAME_00, NAME_01 ...
  share a draw only when all four of their nets are the same (parallel); a
  unit cell with its own degeneration resistor is a device of its own.
- The detector bench's deck (characterize.pd_deck) and the scan's decks
  apply the clock buffer's draw on their top-level xbuf_i
  (detector_deck_draw); each scan deck's draw is checked against a
  flattening of the deck (a transistor there under the drawn prefixes with
  no draw fails), and the bench prints scan_drawn_devices.

Counts (the circuits of 42e1e09; lane_draw at seed 1, whose groups the
lane bench prints as lane_mismatch_devices): the lane's draw 313 devices
(268 before: the front end's set 82, the loop's 232, before 187, with the
bias cell in both); the
scan's decks 179 (the transient 127: detector 56, clock buffer 3, PLL pump
67, bias 1; the DAC deck 120: cpdac 52, PLL pump, bias).

What moved (schematic blocks, model figures; `python3 -m benches.lane
--bench model --corner tt`, seed 1, the bench of 5f3c525 (its draw that of
2676462), 282.7 CPU s, against the CI run of 42e1e09, 374.3 CPU s): the
detector's lock phase 0.5048 to 0.5104 UI and Kpd 5.456 to 5.529 uA/UI,
timing_margin_ui 0.4483 to 0.4611, jtol_1mhz_uipp 73.46 to 76.57,
relock_ns 78.9 to 71.0 (one 8 ns word of the lock detector, the 10 us
idle), timing_static_offset_lock_ui -0.0050 to -0.0106, the seeds' worst
deviation 0.1561 to 0.1557 UI; cold acquisition 4.688 us, band 9 and os
code 36 unchanged. The scan's seeds (docs/notes/scan-windows.md): the lock
point at tt seed 3 0.4407 to 0.5090 UI, seed 1 0.4892 to 0.4978 UI; their
spread 0.1013 to 0.1239 UI at tt. The clock buffer's offset also moves the
measured phase against the set one (tt seed 3: +0.068 UI where the nominal
circuit reads +0.006).

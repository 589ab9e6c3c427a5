# lane: the ring's start moved between the bisection and the snapshot

Seen: `python3 -m benches.lane --corner tt --band 7` (schematic, no
stand-ins) bisected vctrl to 0.06922 V with the ring bench's functions
(benches/ring.py: bisect_vctrl, last point 3.99995 GHz), then the steady
snapshot at the same band and vctrl ran at 3.99346 GHz, 0.16 % off, and the
lane stopped: its start must be within 0.02 % of 4 GHz.

Cause: the two ring decks differ in one line, the phase buffer's load
resistor (circuits/phbuf.sp, 1.5k in the bisection's deck, 1.65k in the
snapshot's): the cell changed between the two runs of one lane start. The
decks take the circuits as they are when each is written.

Fix: none in the lane; the bench keeps its check (the snapshot's frequency
against 4 GHz) and is rerun once the cells stop changing. A start whose
snapshot misses 0.02 % fails rather than silently lock from further away.

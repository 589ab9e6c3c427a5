# cml_latch: data leaked into the held value

Seen: in the first cml_latch (track pair nfin=6, hold pair nfin=4, clock
pair nfin=8), a data edge during the hold phase moved the held output from
0.32 V to 0.21 V differential (schematic, tt; a constant-level deck in
build/runs/cml/, then `python benches/cml.py --corner tt --check latch`).

Cause: the narrow track and hold pairs ran at ~25 uA a fin and needed a large
Vgs, which put their sources near 0.15-0.2 V and the tail node near 0.11 V.
The clock device meant to be off (gate at vdd - 0.35 V) then still had
~0.24 V of Vgs and passed ~15 % of the tail current into the track pair.

Fix: wider pairs (track nfin=10, hold nfin=8) at ~10 uA a fin: sources rise
to ~0.24-0.33 V, the tail node to ~0.14-0.15 V, the off clock device is
below threshold, and the held level stays at 0.34 V through a data edge.

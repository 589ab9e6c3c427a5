# div: the divider lost its state at slow in the lane (bit errors at slow)

Seen (schematic, `python3 -m benches.lane --corner slow`): 104 bit errors
in 254 with the ring locked at 4.00 GHz and the la eye open (764 mV,
0.91 UI); ck2g's periods ran 250-1460 ps instead of 500. Probing the front
run's deck (slow, 5.25 ns) showed ck2 reaching its full swing while the
ring's I was high and falling back to ~0 V differential (0.51 / 0.52 V) as
soon as the first latch held. The divider bench (`python3 -m benches.cml
--corner slow --check div,deser`, square 25 ps clock edges) had passed.
Cause: in the hold phase the cross-coupled pair (nfin=8, ~37 uA a side at
slow/100 C, loads 4.1 kohm) had a loop gain too near 1: with the ring's
near-sinusoidal I the tail current reaches the hold pair only slowly, the
output decays towards balance meanwhile, and the weak pair cannot
regenerate it within the half period.
Fix (circuits/cml_latch.sp): hold pair nfin=12. The same front-run deck at
slow then gave ck2g periods of 500-501 ps (ck2 |differential| median 0.31 V
against 0.065 V); a wider clock pair (nfin=12) instead did not (periods
113-233 ps).

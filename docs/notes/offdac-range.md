# offdac: reach and step rows missed (la with its offset DAC, 20 seeds)

Seen (schematic, `python3 -m benches.offdac --corner tt|slow|fast`, 20 seeds
at vtsigma 12 mV): monotonic everywhere and residual after the search
1.1-1.6 mV, but reach_neg 17.0 / 45.1 / 1.4 mV and reach_pos 57.5 / 83.2 /
42.1 mV (tt / slow / fast, specification: 50), max_step 34.5 / 13.3 / 91.6 mV
(specification: 4). The DAC itself spans ~+-77 mV (tt) from code 32.
Causes: (1) the la's own offset is large: rms 22 mV over the seeds, 60-63 mV
at seeds 3 and 13 (xs1.nin_p/nin_n drawn +24.5/-30.7 mV at seed 3), and it
uses most of the DAC's range on one side. Each device of a pair is one
instance, and the kit draws 12 mV per instance whatever its fins.
(2) The DAC's full-scale imbalance (63 units, ~205 uA) is ~70 % of the first
stage's tail (~295 uA): at the end codes the pair must be steered ~85/15 to
cancel it, its gm falls and the input-referred step grows (mean 2.5 mV in
the middle, 4.1 mV at the ends, tt). With a weak tail (seed 6, xs1.ntail
drawn -30.6 mV) the pair can no longer cancel code 62-63 at all (fast: 91.6
mV step; vz not settled beyond 150 mV at those codes).
Fix (in circuits/la.sp, la_stage.sp, offdac.sp, not in the bench): split the
first stage's input pair and tail into several parallel instances (e.g. 8 x
nfin=6 a side: ~4 mV sigma a side instead of 12) so the offset to cancel
shrinks; keep the DAC's full-scale below ~1/3 of the first stage's tail (a
larger tail, or a smaller unit with a 7th bit) so the end steps stay near
the middle ones.

Explored, not in circuits/ (the proposed cells were not kept; figures from
2-seed schematic runs of the offdac bench on them, slow and fast): pairs of
16 instances a side in both stages gave an la offset rms of 6.7 mV; a first
stage with a 550 uA tail and 230 ohm a leg of degeneration brought the DAC's
imbalance to ~36 % of the tail. Two more causes were met there:
- the binary segments were off their weights (the same step pattern in
  every seed, os0's segment 7-12 % heavy) because their steering switches
  did not scale their fins with the weight; switch fins in proportion to
  the weight (8/4/2/1) removed it;
- the DAC span moved ~75 % between slow and fast (122 vs 70 mV from code
  32) because the unit current is fixed by iref while the input-referred
  step Iu * (1/gm1 + rs) grows with rscale; units made of resistors to vss
  behind pmos switches (Iu ~ v(out) / (ru * rscale)) tracked (82 / 90 mV).
These are the next attempt at the reach and step rows.

# offdac: the bench's CPU, and the la nulls from copies

Seen: the offdac bench (python3 -m benches.offdac, 20 seeds) took 659 s of
ngspice CPU at tt (670 s in all; schematic, signoff sim of main, the machine
loaded), 640-880 s a corner in the project's runs. A seed was ~33 s: the
table deck ~9 s, the latch transient ~24 s (seed 0, tt: table 8.9 s, latch
24.5 s, of it the search 15.9 s and the threshold 8.6 s).
Measured (seed 0, tt, `rusage all` on the bench's own decks):
- table deck: 25,301 Newton iterations, 23,300 of them in its 63 operating
  points, ~370 each: every `op` from scratch fails its first Newton attempt
  (iref and the decoder's nodes go to nan) and goes through ngspice's
  dynamic gmin stepping. The code-32 sweep (181 points) takes 1,970.
- latch deck: 11,943 time points for 11.7 ns (the 1 ps maximum step holds
  everywhere: with a 2 ps maximum ngspice still took 11,294), 2.6 Newton
  iterations a point, 90 % of the CPU in the devices' load (148 BSIM-CMG
  instances). Its cost is its simulated time times its devices.

Tried and dropped:
- one `dc` that pauses, changes the code and steps on (`stop after`,
  `step`): after a bit's change Newton never converges from the last point
  (400 iterations), at the inverter's trip point even for 35 mV steps of a
  bit; each code falls back to the full gmin stepping.
- one transient stepping the code with large steps (gear, 20-50 ps): the
  run aborts with "timestep too small, node iref" after a few codes; with
  a 5 ps maximum it holds but costs 15 s.
- gmin stepped by 100 and KLU in the table deck: 17 % fewer iterations at
  tt, but at slow (seed 0) an operating point failed with KLU, and
  gminfactor 100 took 15 % more iterations there.
- `.options rshunt`, itl1, itl2: no change in the iterations.
- the latch deck without hogge_pd's ref XOR (14 of its 148 devices; no
  terminal of it on a net of the deciding latch, of the la output or of the
  clock): the same decisions at seed 0, tt, but at slow seed 17 decided its
  trial of code 40 (off -0.33 mV, reached from code 48) the other way, found
  no split and left 3.78 mV (with the XOR: code 40, a split). The deck
  holds all of hogge_pd again (offset_cal.LEFT_OUT is empty).
- the la output's other loads left out, for the cost (measured on the
  threshold at code 32, seed 0, tt, 8 halvings): without xl3, xl4 and the
  two XORs the threshold moved one bisection step (0.06 mV), without fd's
  three input cells two steps; each cut ~15-35 % of the latch deck's CPU.
  Not done: they load the la output, the clock or xl1's output as in the
  lane.

Cause: an operating point from scratch needs the gmin stepping only for
want of a starting point: with every node of the front end set (.nodeset)
to the solution at the same code, `op` converges in 4-6 Newton iterations.
The offdac's nodes (decoder gates, stacked nodes, switch nodes) must be
among them; with them alone seed 2 still needed gmin stepping at some
codes. ngspice loads nodesets at a cost that grows with the square of the
circuit (16 copies of the front end: 0.5-0.8 s an `op`; 4 copies: 0.06 s).

Fix (benches/offset_cal.py, run_table_copies):
1. The nominal table, once a corner and process: the table deck without
   mismatch, every node's voltage printed at each code (~7 s).
2. At each seed: code 32's sweep (the table deck's first part: the seed's
   null there, the la gain, the pads' volts per EMF volt), then copies of
   the table's circuit, one a code, 4 to a deck, each with the seed's draw,
   its bits, its servo EMF at the nominal null moved by the seed's shift at
   code 32, and the nominal solution at its code as its nodesets; one `op`
   a deck. A code whose la output is beyond 2 mV is solved again at the
   corrected EMF (null = pad - la / gain then holds to ~1 uV; the table
   deck's 20 mV limit left up to 30 uV at code 0, seed 0). The table deck
   stays as the fallback when anything in this fails.
3. The search's settling by corner, for the same settling error at every
   corner. Measured (no mismatch, cal = 1, the latch deck's circuit, code
   steps of 16, 8, 4, 2, 1 codes held 2 ns; the error at each read referred
   to the pads at 3.4 mV a code): the error falls by ~5.5 a clock period at
   slow, ~14 at tt, ~55 at fast. The present periods (1, 5, 5, 4, 4, 3, 3, 3)
   leave at most 0.07 mV at slow; (1, 4, 4, 3, 3, 3, 3, 3) leave at most
   0.024 mV at tt and (1, 3, 3, 2, 2, 2, 2, 2) 0.044 mV at fast
   (SEARCH_SETTLE_BY_CORNER; any other corner keeps the slow's). The
   threshold's halvings and the cal settling are unchanged.
4. The bench prints each part's ngspice CPU over the seeds: cpu_table_s,
   cpu_search_s, cpu_threshold_s, cpu_nominal_s.

Result (schematic, python3 -m benches.offdac --corner C, 20 seeds, one
ngspice at a time but for slow beside tt and then beside fast, on
commit e6dd93e, the machine loaded by other runs at 6-7.5; CPU s of the
bench and its ngspice children; before: tt from a `signoff sim` of commit bf66887
of main, slow and fast from the README's CI run):

| corner | reach neg / pos mV | non-monotonic | step mV | residual mV | CPU s before | CPU s after (table / search / threshold / nominal) |
|---|---|---|---|---|---|---|
| tt | 57.869 / 65.819 (57.872 / 65.833) | 0 (0) | 3.4315 (3.4309) | 3.1055 (3.1055) | 669 (CI 731) | 588 (32.6 / 321.4 / 190.1 / 8.7) |
| slow | 60.316 / 65.595 (60.4 / 65.6) | 0 (0) | 3.8138 (3.82) | 3.1930 (3.19) | 681 | 662 (33.5 / 371.3 / 207.2 / 6.3) |
| fast | 57.496 / 64.992 (57.5 / 65.0) | 0 (0) | 3.4370 (3.40) | 3.2375 (3.24) | 643 | 591 (32.4 / 290.4 / 229.3 / 6.4) |

seeds 20 and vt_sigma 12.0000 mV read back at every corner. The nulls now
hold the la output within 2 mV of zero (the table deck's 20 mV left up to
~30 uV at the far codes): the largest step at fast reads 3.437 mV. The table
fell from ~9 s to ~1.6 s a seed; the latch transient is now ~90 % of the
bench, and it is the floor of this procedure: at 1 ps its cost is its
simulated time (47 clock periods at slow, 43 at tt) times its 148 devices.
The fault tests/faults/offdac-segment-weight.patch on a copy of 54080ff
(the ref XOR left out then; the DAC's figures do not depend on it), tt:
80 non-monotonic steps, largest step 17.0268 mV, residual 14.9129 mV,
reach 52.477 / 60.389 mV, 2 seeds through the second bisection, 587 CPU s.

Not reached: 350 CPU s a corner. What would: the threshold's halvings and
cal settling by corner as the search's (pad steps settle with the same
network; not measured yet), ~1 period of 16 at tt, more at fast; leaving
out loads of the la output or the clock (above: they move the threshold);
a coarser time step (the 1 ps is the project's one step for every bench).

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
3. The latch deck leaves out hogge_pd's ref XOR (offset_cal.hogge_pd_text):
   no terminal of it is on a net of the deciding latch, of the la output or
   of the clock (its inputs are xl3's and xl4's outputs). Every other cell
   that loads the la output, the clock or xl1's output stays.
4. The search's settling by corner, for the same settling error at every
   corner. Measured (no mismatch, cal = 1, the latch deck's circuit, code
   steps of 16, 8, 4, 2, 1 codes held 2 ns; the error at each read referred
   to the pads at 3.4 mV a code): the error falls by ~5.5 a clock period at
   slow, ~14 at tt, ~55 at fast. The present periods (1, 5, 5, 4, 4, 3, 3, 3)
   leave at most 0.07 mV at slow; (1, 4, 4, 3, 3, 3, 3, 3) leave at most
   0.024 mV at tt and (1, 3, 3, 2, 2, 2, 2, 2) 0.044 mV at fast
   (SEARCH_SETTLE_BY_CORNER; any other corner keeps the slow's). The
   threshold's halvings and the cal settling are unchanged.
5. The bench prints each part's ngspice CPU over the seeds: cpu_table_s,
   cpu_search_s, cpu_threshold_s, cpu_nominal_s.

Result: see the table in the section "Runs" below (added with the runs).

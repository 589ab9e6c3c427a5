# uslock datasheet: 8 Gb/s NRZ receive lane with a dual-loop CDR

Pre-layout IP on the predictive ASAP7 0.7 V FinFET models. No analog block
is drawn; the analog lane is a transistor-level schematic in ngspice, the
logic is synthesisable SystemVerilog, and only the logic has a routed
layout (the stock OpenROAD flow).

**Where the figures come from.** Unless a line says otherwise, every
measured figure on this page is from one whole CI run: `bash .ci/run` on a clean clone of
commit a3ce476 with an empty HOME, which ran `make test` and in it
`signoff run signoff/uslock.toml` (each bench at tt, slow and fast; its
table is `build/signoff/uslock/spec/table.md` in that clone). Each figure is marked with its source:
- **schematic**: transistor level, ngspice 45, ASAP7 BSIM-CMG, 1 ps
  maximum step;
- **model**: the Python model on the block record that the same run
  measured at that corner, with the RTL in Icarus;
- **routed layout**: the logic's routed block from the stock OpenROAD flow
  with OpenRCX parasitics, timed in OpenSTA.

No analog figure is from an extracted layout. The figures of section 4 are
copied from the README's results tables, which hold that run; figures that
the README does not print (the model's assumed jitter and loop, relock
after other idles, the hold drift, the ring's band table) are copied from
the same run's bench output (`build/signoff/uslock/spec/BENCH/CORNER/command.log`
in that clone) and rounded to three significant digits. Sizes, codes,
reset values and settings are design values, read from the files named.

**Sign-off status of that run: SIGNOFF OPEN, not signed off.** 40 of the
42 binding rows met; the two open rows are the margin scan's
(scan_phase_neg, scan_phase_pos: unmet over the mismatch seeds, and out of
reach with this detector and pump, section 6.1). The sign-off's check of
the locked files passed; the four planted faults were all caught
(section 8).
Open items: section 8.

## 1. Overview

| item | value |
|---|---|
| function | receive half of an 8 Gb/s NRZ chip-to-chip host link: pads in, 16-bit parallel word at 500 MHz out, clock recovered from the data |
| data rate, UI | 8 Gb/s NRZ, 125 ps |
| outputs | analog lane: 4 bits at 2 Gb/s (CMOS) and a 2 GHz clock from a CML 1:4; logic: 16-bit word and 500 MHz word clock |
| CDR | dual loop: band search (16 bands), referenceless quadrature FLL, PLL with a half-rate linear (Hogge-type) detector |
| recovered clock | four-stage differential CML ring at 4 GHz (half rate), I and Q phases |
| reference | 125 MHz, for the band search and the lock detector's frequency check only (not in the data path) |
| bias | iref 100 uA from outside the IP |
| supply, temperature | 0.7 V +-5 %, 0 to 100 C |
| process | ASAP7 predictive 7 nm FinFET, BSIM-CMG cards; resistors and capacitors ideal, +-20 % over corners |
| channel | the project's own RLGC model of an organic package and short board route, 8.40 dB at 4 GHz (section 4); no compliance with a standard is claimed |
| built-in test | PRBS7 / PRBS15 checker with a 24-bit error count; margin-scan registers (section 6) |

```
 bench TX -- channel --> pad_p/n [term]-[ctle]-[la]--+--> [hogge_pd] --err,ref--> [cp]+[cpdac] --+
 (PRBS7, 50 ohm, 30 ps)  150 fF/pad  os5..0,cal ^    |        |  ^ I                            |
                                                     |     de,do  |               [lpf] <-------+
                                                     |        v   |                 | vc_p/n
                                                     +--> [fd] --up,dn--> [cp] -----+  (fll_en)
                                                              ^ I,Q          |
                                                     [ring: 4 x vco_cell] <-- band3..0, vc_p/n
                                                              | I,Q via [phbuf]
                                                           [div] 4 -> 2 GHz --> [deser 1:4] --> [c2c] x5
                                                                                 d0..d3, ck2g (CMOS)
```

**Technique.** After reset the logic runs a band search: it counts the
500 MHz word clock (the ring divided by 8) against the 125 MHz reference
and sets one of 16 ring bands by successive approximation. It then
calibrates the limiting amplifier's offset (cal = 1 shorts the front end's
input; a 6-bit segmented offset DAC is trimmed until the sampled bits
split). A referenceless quadrature frequency-locked loop (the ring's I and
Q sampled at data edges, a quadricorrelator decision, its own charge pump)
pulls the ring near the data rate. A phase-locked loop then takes over: a
half-rate Hogge-type detector (err and ref pulses, err weighted twice ref)
drives a differential switched-current charge pump into a floating RC
filter (Rz 10 k, Cz 5 pF, C2 50 fF); the loop voltage vctrl = v(vc_p) -
v(vc_n) tunes the ring's varactors. In idle both pumps stop and the filter
holds the loop voltage, so that relock needs no band search or FLL. A
charge-pump offset-current DAC (cpdac) into the filter nodes shifts the
sampling phase for the margin scan.

| part | level | files |
|---|---|---|
| termination, CTLE with the offset DAC, two-stage limiting amplifier, Hogge detector, frequency detector, two charge pumps, cpdac, loop filter, ring with phase buffers, divider, CML 1:4 with CML-to-CMOS converters, bias | transistor level (14 leaf cells of transistors and ideal R and C; 7 composites that only instantiate) | `circuits/*.sp` |
| 4:16 stage, wake sequencer, band search, offset calibration, lock detector, PRBS7/15 checker, registers, synchronisers | RTL (SystemVerilog), simulated in Icarus, routed by the stock OpenROAD flow | `rtl/*.sv`, `flow/` |
| channel, eye, budgets, loop, acquisition, jitter tolerance | Python model | `model/*.py` |

Pre-layout: the analog lane carries estimated wire loads (every local net
0.15 fF; the long clock, bias and loop nets their routes' estimate from a
floorplan sketch, docs/floorplan.md), no extracted parasitics.

## 2. Ports as built

### 2.1 Analog lane: `.subckt lane` (circuits/lane.sp)

```
.subckt lane pad_p pad_n iref band3 band2 band1 band0 os5 os4 os3 os2 os1 os0 cal
+ cs5 cs4 cs3 cs2 cs1 cs0 fll_en pll_en d0 d1 d2 d3 ck2g vdd vss
```

| port | dir | level | meaning |
|---|---|---|---|
| pad_p, pad_n | in | differential, DC-coupled; common mode 0.55 V held by the transmitter | data pads: 100 ohm differential termination (two 50 ohm legs to a decoupled centre tap), 150 fF pad and ESD load on each pad |
| iref | in | current, 100 uA into the pin | reference current into a diode-connected nmos_lvt (nfin 10); its gate is the tail bias vbn of every tail, about 10 uA a tail fin |
| band3..band0 | in | CMOS 0 / vdd, MSB first | ring band, 16 bands; the ring's frequency rises with the code and with vctrl |
| os5..os0 | in | CMOS, MSB first | offset DAC code at the CTLE's source nodes, offset binary: 0 the most negative offset, 63 the most positive, zero between 31 and 32 |
| cal | in | CMOS | 1: offset calibration (the pads are cut off from the CTLE, whose inputs sit at the pads' own midpoint); 0: data |
| cs5..cs0 | in | CMOS, MSB first | charge-pump offset-current DAC into the filter nodes, offset binary: 32 no current, 63 +31 units, 0 -32 units; the margin scan's phase shift |
| fll_en | in | CMOS | 1: the FLL's pump (fed by the frequency detector) drives the filter; 0: that pump holds |
| pll_en | in | CMOS | 1: the PLL's pump (fed by the Hogge detector) drives the filter; 0: that pump holds. Its common-mode keeper stays on either way and holds the loop nodes' common mode in idle |
| d0, d1, d2, d3 | out | CMOS, rail to rail | four bits at 2 Gb/s from the CML 1:4, d0 the earliest; they change just after ck2 rises |
| ck2g | out | CMOS | 2 GHz clock, the divided clock ck2 inverted: d0..d3 are taken on its rising edge, half a ck2 period after they change |
| vdd | supply | 0.7 V +-5 % | every block |
| vss | ground | 0 V | |

The lane has no reference-clock input: the 125 MHz reference goes to the
logic only. In the sign-off's lane run the codes come from CMOS levels
through 1 kohm, iref from vdd through 1 Mohm, with pll_en = 1, fll_en = 0,
cs = 32 and cal = 0 (benches/lane.py).

### 2.2 Logic top: `uslock_ctrl` (rtl/uslock_ctrl.sv)

| port | dir | width | clock | meaning |
|---|---|---|---|---|
| clk_ck2g_i | in | 1 | - | ck2g from the lane (2 GHz, CMOS) |
| clk_ref_i | in | 1 | - | 125 MHz reference |
| rst_ni | in | 1 | async | reset, active low; asserts at once, releases on each domain's own clock |
| d_i | in | 4 | ck2g | d0..d3 of the lane, d_i[0] = d0 (earliest) |
| idle_i | in | 1 | async | host: the data stop (a level, synchronised inside) |
| reg_we_i | in | 1 | ref | register write strobe |
| reg_addr_i | in | 4 | ref | register address |
| reg_wdata_i | in | 16 | ref | write data |
| reg_rdata_o | out | 16 | ref | read data, registered: the value at the address one reference cycle earlier |
| word_o | out | 16 | word | 16-bit word, word_o[15] the earliest bit; changes 1 ns before and 1 ns after the word clock's rising edge |
| clk_word_o | out | 1 | - | 500 MHz word clock (ck2g / 4) |
| band_o | out | 4 | ref | to band3..band0 (the band found, or OVR's override) |
| os_o | out | 6 | ref | to os5..os0 (the code found, or OVR's override) |
| cal_o | out | 1 | ref | to cal |
| cs_o | out | 6 | ref | to cs5..cs0 (register CS) |
| fll_en_o | out | 1 | ref | to fll_en |
| pll_en_o | out | 1 | ref | to pll_en |
| lock_o | out | 1 | ref | lock (criterion in section 5) |
| fail_o | out | 1 | ref | a flagged failure of the sequencer (cause in STATUS) |

Parameters and their defaults: BandWindow 32, BandSettle 8, BandTol 10,
LockWindow 64, LockTol 2 (reference cycles and word-clock counts), and
WordsPerRef 4.

### 2.3 Registers (rtl/regs.sv)

Synchronous bus on the 125 MHz reference: a write when reg_we_i is high at
a rising edge. RW reads back; RO is status; W1 is a one-cycle pulse that
reads 0. CTRL is written whole (its RW bits take every write). A write in
the first two reference cycles after rst_ni rises is lost. Other addresses
read 0.

| addr | name | access | fields | reset |
|---|---|---|---|---|
| 0x0 | CTRL | RW | [0] restart (W1), [1] prbs15 (0: PRBS7), [2] err_clear (W1), [3] err_count_en, [4] band_ovr_en, [5] os_ovr_en | err_count_en 1, the rest 0 |
| 0x1 | OVR | RW | [3:0] band override, [9:4] offset code override | band 0, offset code 32 |
| 0x2 | CS | RW | [5:0] charge-pump offset DAC code (cs5..cs0) | 32 (no current) |
| 0x3 | STATUS | RO | [3:0] sequencer state, [4] lock, [5] fail, [8:6] fail cause, [9] relock_fail, [10] fll_en, [11] pll_en | |
| 0x4 | CODES | RO | [3:0] band found, [9:4] offset code found | |
| 0x5 | ERR_LO | RO | PRBS error count [15:0] | |
| 0x6 | ERR_HI | RO | [7:0] PRBS error count [23:16] (read with counting off for a consistent pair) | |
| 0x7 | COUNTS | RO | [7:0] relocks from idle, [15:8] losses of lock (each saturating at 255) | |
| 0x8 | FREQ | RO | [11:0] word clocks in the last frequency window (64 reference cycles; 256 at the target) | |
| 0x9 | TO_BAND | RW | band search time-out, reference cycles | 1024 |
| 0xA | TO_OFS | RW | offset calibration time-out | 1024 |
| 0xB | TO_FLL | RW | FLL time-out | 2048 |
| 0xC | TO_PLL | RW | PLL lock time-out | 512 |
| 0xD | TO_RELK | RW | relock time-out | 128 |

State codes (STATUS[3:0]): 0 Reset, 1 Band, 2 Offset, 3 Fll, 4 Pll,
5 Locked, 6 Idle, 7 Relock, 8 Fail. Fail causes (STATUS[8:6]): 1 no band
within tolerance, 2 band search time-out, 3 offset beyond the DAC's reach
(the bits never split), 4 offset calibration time-out, 5 FLL time-out,
6 PLL (lock) time-out.

## 3. Operating conditions

Corners as `signoff/uslock.limits.toml` gives them (the specification's
locked limits):

| corner | process | vdd (V) | temp (C) | rscale | cscale | wscale | cwire | vtsigma |
|---|---|---|---|---|---|---|---|---|
| tt | tt | 0.70 | 25 | 1.0 | 1.0 | 1.0 | 0.15 fF | 12 mV |
| slow | ss | 0.665 | 100 | 1.2 | 1.2 | 1.0 | 0.15 fF | 12 mV |
| fast | ff | 0.735 | 0 | 0.8 | 0.8 | 1.0 | 0.15 fF | 12 mV |

The rows marked _2x run the same corners with wscale = 2 (every wire load
doubled). Wire load: every local net carries cwire x wscale; the long nets
carry their routes' estimate x wscale (docs/wire-loads.md):

| net | load a wire at wscale 1 | route |
|---|---|---|
| i_p, i_n (I clock) | 5.7 fF | 30 um |
| q_p, q_n (Q clock) | 5.7 fF | 30 um, beside I |
| vbn (tail bias) | 17.1 fF | 90 um |
| vc_p, vc_n (loop nodes) | 3.8 fF | 20 um |

| input | condition |
|---|---|
| iref | 100 uA |
| reference (logic's clk_ref_i) | 125 MHz |
| data on the pads | PRBS7 (x^7 + x^6 + 1) at 8 Gb/s from the bench transmitter: 0.6 Vppd launched from 50 ohm legs, 30 ps edges, common mode 0.55 V, through the channel model |
| mismatch | one 12 mV-sigma threshold offset a logical device; the lane at seed 1 on 248 devices, read back 12.00 mV rms; the offset DAC bench over 20 fixed seeds |
| the logic's timing | the flow's slow library (0.63 V, 100 C) and fast library (0.77 V, 0 C), 5 % derate, ck2g 500 ps, reference 8 ns (docs/flow.md) |

## 4. Electrical characteristics

All rows of the specification (the locked limits file), with the figures
of the whole CI run of commit a3ce476, generated from it by
scripts/results_tables.py (the README's rows table).

### 4.1 Every row, at every corner it is judged at

<!-- generated: rows -->
<!-- made by scripts/results_tables.py; do not edit by hand -->
Every row of the specification, from the CI run of a3ce476 (values.csv of its sign-off). The netlist column is the sign-off's: schematic where the bench simulates the cells from their SPICE netlists (no layout is extracted), the bench's own command otherwise; whether a figure is a transistor figure or the model's on the block record of the same run, the row's words say.

| row | limit | value by corner | verdict | netlist (the sign-off's) | about |
|---|---|---|---|---|---|
| prbs_errors_tt | <= 0 bits | tt: 0 bits | met | schematic | PRBS7 bit errors at 8 Gb/s through the channel, typical (transistors, schematic) |
| prbs_bits_tt | >= 254 bits | tt: 262 bits | met | schematic | bits compared after the settle, typical (transistors, schematic) |
| prbs_settle_tt | <= 40 bits | tt: 0 bits | met | schematic | bits left uncompared at the start, typical (transistors, schematic) |
| prbs_errors | <= 0 bits | tt: 0 / slow: 0 / fast: 0 bits | met | schematic | PRBS7 bit errors at 8 Gb/s through the channel, every corner (transistors, schematic) |
| prbs_bits | >= 254 bits | tt: 262 / slow: 262 / fast: 262 bits | met | schematic | bits compared after the settle, every corner (transistors, schematic) |
| prbs_settle | <= 40 bits | tt: 0 / slow: 0 / fast: 0 bits | met | schematic | bits left uncompared at the start, every corner (transistors, schematic) |
| la_eye_height | >= 150 mV | slow: 837.8 mV | met | schematic | differential eye height at the limiting-amplifier output (transistors, schematic) |
| la_eye_width | >= 0.55 UI | slow: 0.901 UI | met | schematic | eye width at the limiting-amplifier output (transistors, schematic) |
| energy | <= 4.5 pJ/bit | tt: 0.697 pJ/bit | met | schematic | supply energy from pad to the 1:4 outputs, clock path included (transistors, schematic) |
| model_agreement | <= 20 % | tt: 6.16 / slow: 3.07 / fast: 8.43 % | met | schematic | model eye height against the transistor lane's at the same node, as a share of the latter |
| band_headroom_below | >= 8 % | tt: 16.258 / slow: 16.106 / fast: 17.707 % | met | schematic | how far the chosen band's lowest frequency lies below 4 GHz (transistors, ring bench) |
| band_headroom_above | >= 8 % | tt: 20.295 / slow: 16.866 / fast: 16.568 % | met | schematic | how far the chosen band's highest frequency lies above 4 GHz (transistors, ring bench) |
| band_headroom_below_2x | >= 8 % | tt wscale=2.0: 17.243 / slow wscale=2.0: 14.349 / fast wscale=2.0: 14.816 % | met | schematic | as band_headroom_below, with wire loads doubled (transistors, ring bench) |
| band_headroom_above_2x | >= 8 % | tt wscale=2.0: 18.199 / slow wscale=2.0: 18.741 / fast wscale=2.0: 20.044 % | met | schematic | as band_headroom_above, with wire loads doubled (transistors, ring bench) |
| fd_wrong_sign | <= 0 points | tt: 0 / slow: 0 / fast: 0 points | met | schematic | offsets at which the detector's averaged output has the wrong sign (transistors, detector and ring bench) |
| fd_points | >= 12 points | tt: 12 / slow: 12 / fast: 12 points | met | schematic | offsets tried, six or more on each side (transistors, detector and ring bench) |
| fd_offset_smallest | <= 0.2 % | tt: 0.2 / slow: 0.2 / fast: 0.2 % | met | schematic | the smallest offset tried, on each side (transistors, detector and ring bench) |
| fd_offset_largest | >= 8 % | tt: 8 / slow: 8 / fast: 8 % | met | schematic | the largest offset tried, on each side (transistors, detector and ring bench) |
| offdac_reach_neg | >= 50 mV | tt: 57.139 / slow: 59.285 / fast: 56.692 mV | met | schematic | input-referred offset reached at the most negative code, as a magnitude, worst seed (transistors, block bench) |
| offdac_reach_pos | >= 50 mV | tt: 65.674 / slow: 64.626 / fast: 64.562 mV | met | schematic | input-referred offset reached at the most positive code, worst seed (transistors, block bench) |
| offdac_monotonic | <= 0 steps | tt: 0 / slow: 0 / fast: 0 steps | met | schematic | code steps that move the offset backwards, over all seeds (transistors, block bench) |
| offdac_step | <= 4 mV | tt: 3.4199 / slow: 3.7729 / fast: 3.4304 mV | met | schematic | largest input-referred step between adjacent codes, over all seeds (transistors, block bench) |
| offdac_residual | <= 4 mV | tt: 2.9263 / slow: 2.9974 / fast: 3.0783 mV | met | schematic | input-referred offset left after the trim search, worst seed (transistors, block bench) |
| offdac_seeds | >= 20 seeds | tt: 20 / slow: 20 / fast: 20 seeds | met | schematic | fixed mismatch seeds simulated (transistors, block bench) |
| offdac_sigma | >= 12 mV | tt: 12 / slow: 12 / fast: 12 mV | met | schematic | threshold-offset sigma that the seeds draw (transistors, block bench) |
| scan_phase_neg | >= 0.3 UI | tt: 0.3441 / slow: 0 / fast: 0.341 UI | not met | schematic | sampling-phase shift at the most negative charge-pump offset code, as a magnitude: where the phase detector and charge pump's averaged current cancels the offset DAC's (transistors, open-loop bench) |
| scan_phase_pos | >= 0.3 UI | tt: 0.3087 / slow: 0 / fast: 0.2846 UI | not met | schematic | sampling-phase shift at the most positive charge-pump offset code: where the phase detector and charge pump's averaged current cancels the offset DAC's (transistors, open-loop bench) |
| relock | <= 300 ns | tt: 70.9 / slow: 70.9 / fast: 70.9 ns | met | schematic | relock from idle with band code and loop voltage held (model) |
| cold_acquisition | <= 10 us | tt: 4.688 / slow: 4.688 / fast: 4.688 us | met | schematic | cold acquisition, band search included (model) |
| timing_margin (stretch) | >= 0.2 UI | tt: 0.6449 / slow: 0.6163 / fast: 0.6368 UI | met on the schematic (stretch) | schematic | estimated timing margin at BER 1e-12, with its assumed jitter stated in the bench's output (model, estimate) |
| timing_margin_2x (stretch) | >= 0.2 UI | tt wscale=2.0: 0.6447 / slow wscale=2.0: 0.6125 / fast wscale=2.0: 0.6457 UI | met on the schematic (stretch) | schematic | as timing_margin, with the ring and phase buffers characterised at doubled wire loads (model, estimate) |
| jitter_tolerance (stretch) | >= 0.4 UIpp | tt: 150.803 / slow: 101.404 / fast: 171.897 UIpp | met on the schematic (stretch) | schematic | sinusoidal jitter tolerated at 1 MHz (model, estimate) |
| scan_bathtub (stretch) | printed UI | tt: 0.6878 / slow: 0.7471 / fast: 0.6883 UI | measured on the schematic (stretch) | schematic | error-free width of the margin scan's bathtub, at its stated count of bits (model) |
| channel_loss | >= 8 dB | tt: 8.404 dB | met | the bench's own command | insertion loss at 4 GHz (the channel's SPICE ladder, ngspice ac) |
| channel_pulse | <= 5 % | tt: 0.544 % | met | the bench's own command | largest difference of the ladder's 1-UI pulse response from the FFT of the model's S21, as a share of its peak |
| logic_failures | <= 0 cases | tt: 0 cases | met | the bench's own command | failed cases of the logic's self-checking bench around the model (RTL in Icarus) |
| logic_cases | >= 6 cases | tt: 14 cases | met | the bench's own command | cases run by the logic's bench (RTL in Icarus) |
| logic_out_of_band | >= 1 flag | tt: 1 flag | met | the bench's own command | 1 when a reference outside every band ends in the flagged failure (RTL in Icarus) |
| logic_reset | <= 0 bits | tt: 0 bits | met | the bench's own command | output bits unknown after reset (RTL in Icarus) |
| flow_setup_slow | >= 0 ns | tt: 0.027 ns | met | the bench's own command | worst setup slack, slow library, 5% derate (routed, OpenROAD) |
| flow_hold_slow | >= 0 ns | tt: 0.0666 ns | met | the bench's own command | worst hold slack, slow library, 5% derate (routed, OpenROAD) |
| flow_setup_fast | >= 0 ns | tt: 0.2066 ns | met | the bench's own command | worst setup slack, fast library, 5% derate (routed, OpenROAD) |
| flow_hold_fast | >= 0 ns | tt: 0.0282 ns | met | the bench's own command | worst hold slack, fast library, 5% derate (routed, OpenROAD) |
| flow_violations | <= 0 markers | tt: 0 markers | met | the bench's own command | detailed-route violations left (routed, OpenROAD) |
| flow_derate | >= 5 % | tt: 5 % | met | the bench's own command | on-chip-variation derate applied to cells and nets, early and late |
| flow_clock | <= 0.5 ns | tt: 0.5 ns | met | the bench's own command | period of the 4:16 stage's clock as constrained (2 GHz) |
<!-- generated: end -->

Units: bits, mV, UI, pJ/bit, %, points, steps, seeds, ns, us, UIpp as in
the limit column. The lane simulates 318 bits at each corner and compares
262 of them after the 40-bit settle; relock is the worst of 8 data phases
after a 10 us idle.

### 4.2 The flow's routed block

The routed block: 4,600 cells, 552.14 um^2 (the flow's final metrics).

### 4.3 Stated plainly as unmet

| item | status | reason |
|---|---|---|
| junctions (the specification: schematics simulated with junction areas) | not met | the kit's BSIM-CMG cards leave the junction section empty and no device line sets areas, so no device has junction capacitance (benches/junction.py, docs/junctions.md); every transistor figure above is without it |

### 4.4 Operating figures behind the rows

Codes that the logic (RTL in Icarus) found on the model and the
transistor lane then used (model): band 9, os code 36 at tt; 12, 37 at
slow; 7, 37 at fast.

Wire loads 1x against 2x (ring bench and model bench, schematic and
model; README; the 2x timing margin with the ring and its phase buffers
at doubled wires and the rest at 1x):

| corner | wscale | band | headroom below / above (%) | Kvco at lock (GHz/V) | I / Q swing at the latches (V; need 0.3) | I/Q phase (deg) | timing margin (UI, model) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 7 | 16.28 / 20.28 | 4.63 | 0.389 / 0.389 | 89.40 | 0.448 |
| tt | 2 | 7 | 17.26 / 18.18 | 4.80 | 0.367 / 0.368 | 89.64 | 0.443 |
| slow | 1 | 10 | 16.09 / 16.88 | 4.23 | 0.368 / 0.369 | 89.70 | 0.482 |
| slow | 2 | 11 | 14.33 / 18.75 | 3.94 | 0.336 / 0.337 | 89.67 | 0.474 |
| fast | 1 | 4 | 17.70 / 16.58 | 5.05 | 0.338 / 0.339 | 89.67 | 0.331 |
| fast | 2 | 5 | 14.81 / 20.05 | 4.28 | 0.326 / 0.326 | 89.46 | 0.323 |

The band of the headroom rows is the ring bench's own choice: the band
that holds 4 GHz best over vctrl -0.2 .. +0.2 V. The band search chooses
by count at the power-up loop voltage, and chose other bands (9 / 12 / 7
at tt / slow / fast). In the same run's ring-bench band table (schematic,
band code stepped, 1x), those bands reach 10.5 / 10.7 / 6.0 % below 4 GHz
and 28.4 / 24.5 / 33.3 % above it at the ends of the loop voltage's range:
in that table the band the lane ran in at fast has less than the
specification's 8 % below 4 GHz (section 8).

Model assumptions of the estimates (model bench, `timing_*` lines):

| figure | tt | slow | fast |
|---|---|---|---|
| BER, Q (Gaussian tails) | 1e-12, 7.03 | 1e-12, 7.03 | 1e-12, 7.03 |
| ring random jitter in the loop (ps rms; UI rms) | 1.62; 0.0130 | 1.73; 0.0139 | 1.91; 0.0153 |
| noise at the data edges, left / right (UI rms) | 0.00150 / 0.00144 | 0.00189 / 0.00184 | 0.00154 / 0.00147 |
| noise at the la input (mV rms) | 1.94 | 2.17 | 1.79 |
| ISI (UI) | 0.0513 | 0.0760 | 0.0336 |
| sampling instant's largest distance from the eye's centre (static phase offset), over the loop voltage's range and the pump seeds' deviations (UI) | 0.151 | 0.114 | 0.204 |
| tracking error (UI) | 0.00739 | 0.00890 | 0.00561 |
| one-sided margins at the worst point, left / right (UI) | 0.526 / 0.224 | 0.468 / 0.241 | 0.573 / 0.166 |

The ring's jitter is the white-noise floor of the ring's own measured
currents, swings and delays ("Jitter and phase noise in ring oscillators",
section V-B), high-passed by the loop; flicker, supply and substrate
noise, crosstalk, the half-rate clock's duty-cycle error and the samplers'
aperture are not in the budget (docs/model.md).

The PLL as a linear loop on each corner's record (model bench, model):

| figure | tt | slow | fast |
|---|---|---|---|
| natural frequency fn (MHz) | 12.8 | 12.1 | 13.5 |
| damping zeta | 2.00 | 2.73 | 1.35 |
| open-loop crossover (MHz) | 44.7 | 52.3 | 33.9 |
| phase margin (deg) | 60.3 | 52.6 | 66.0 |
| jitter transfer -3 dB (MHz) | 72.0 | 85.6 | 51.3 |
| jitter transfer peaking (dB) | 0.59 | 1.20 | 0.98 |

## 5. Start-up and training sequence

The wake sequencer (rtl/wake_seq.sv, on the 125 MHz reference; one
reference cycle 8 ns):

| state | code | fll_en | pll_en | leaves on | time-out (reset value) |
|---|---|---|---|---|---|
| Reset | 0 | 0 | 0 | 16 cycles | - |
| Band | 1 | 0 | 0 | band found -> Offset; no band within tolerance -> Fail (cause 1) | 1024 cycles (8.2 us) -> Fail (cause 2) |
| Offset | 2 | 0 | 0 | code found -> Fll; no split -> Fail (cause 3) | 1024 cycles (8.2 us) -> Fail (cause 4) |
| Fll | 3 | 1 | 0 | two frequency windows in a row within tolerance (the first window in Fll discarded) -> Pll | 2048 cycles (16.4 us) -> Fail (cause 5) |
| Pll | 4 | 0 | 1 | lock -> Locked | 512 cycles (4.1 us) -> Fail (cause 6) |
| Locked | 5 | 0 | 1 | idle_i -> Idle; lock lost -> Relock (counted) | - |
| Idle | 6 | 0 | 0 | idle_i low -> Relock (counted) | - |
| Relock | 7 | 0 | 1 | lock -> Locked; idle_i -> Idle | 128 cycles (1.0 us) -> Fll, relock_fail set, band kept |
| Fail | 8 | 0 | 0 | restart only | - |

The hand-off drops fll_en and raises pll_en on one edge. A restart (CTRL
bit 0) returns any state to Reset and clears the flags and counts; a
time-out in Band or Offset and a restart also stop the band search and the
calibration. In Idle both pumps are off and the band and offset codes stay
put: the filter holds the loop voltage. The time-outs are the registers
TO_BAND .. TO_RELK.

- **Band search**: the word clock counted over 32 reference cycles (128 at
  the target, ring = 32 x f_ref = 4 GHz), 8 cycles of settling after each
  band change, successive approximation from the MSB, then the final code
  and the band above it counted again and the nearer kept; more than 10
  counts (8 %) from 128 is the flagged failure. Six windows, about 1.9 us.
- **Offset calibration**: with cal = 1, 8 words skipped after each code
  change and the ones of 64 words (1024 bits) added; successive
  approximation, then the code and code + 1 must split around 512 ones.
  Eight measurements, about 1.3 us.
- **Lock criterion** (lock_det; printed with the figures): frequency and
  phase, with the PLL in control: the word clock counted over 64 reference
  cycles within 2 of 256 (the ring within about 1.2 % of 32 x f_ref), and
  16 words in a row (256 bits) with no bit flagged by the self-synchronising
  PRBS checker and a transition in each; the sequencer in Pll, Locked or
  Relock for at least 4 reference cycles. Once in lock a bad word adds 4
  to a leaky count and a clean one takes 1 off; phase lock is lost at 16.
  The phase part needs the training PRBS on the pads, of the mode set in
  CTRL.

Acquisition figures (model: the RTL in Icarus closed around the averaged
loop on each corner's block record; the end condition is lock by the
criterion above with the phase within 0.05 UI of its final value, the
later of the two):

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| cold acquisition, from reset release, band search included (us) | 4.688 | 4.688 | 4.688 | <= 10 |
| relock after a 10 us idle, worst of 8 data phases (ns) | 78.9 | 70.9 | 79.0 | <= 300 |
| relock after 0.1 / 1 / 100 us of idle (ns) | 71.0 / 70.9 / 71.0 | 71.0 / 70.9 / 70.9 | 71.0 / 70.9 / 70.9 | - |
| held loop voltage drift, differential / common mode (mV/us; transistor hold bench, schematic) | 0.0231 / 0.0196 | 0.0157 / 0.583 | 0.0277 / 0.0359 | - |

The relock time is mostly the lock detector's own count (16 clean words
after the checker's history, the idle_i synchroniser and the enable's age);
the reference clock's phase at the first data edge moves it by up to two
reference cycles (16 ns; the logic bench's idle_relock case over several
runs, docs/logic.md). The transistor lane does not run
the training: it starts from the loop voltage bisected on the ring bench
to within 0.02 % of 4 GHz in the band that the logic chose, with the ring's
phase set from the lock model, and runs with the codes the logic found on
the model.

## 6. Margin scan

The scan moves the sampling phase with the charge-pump offset-current DAC
(register CS, cs5..cs0) and the decision threshold with the limiting
amplifier's offset DAC (register OVR with CTRL's os_ovr_en), and counts
PRBS errors at each point. The cpdac sources u x (code - 32) into the
floating filter, push-pull (into one loop node and out of the other); the
PLL settles where the detector's and pump's averaged current cancels it,
which moves the sampling phase. Its unit is a hundredth of one PLL-pump
tail unit, taken from the pump's own tail bias (vbt), so that the shift
follows the pump's current over corners and bias offsets; the DAC is off
whenever the PLL pump is (circuits/cpdac.sp).

Procedure, from the host, on the register bus (every write to CTRL writes
all its bits; keep bit 0, restart, at 0):

1. Bring the lane to Locked (STATUS[3:0] = 5, STATUS[4] lock = 1) with the
   training PRBS on the pads and CTRL[1] set to its mode (0 PRBS7, 1
   PRBS15). Read CODES (0x4) for the band and offset code found, and
   COUNTS (0x7).
2. Phase point: write CS (0x2) with the code, 0 to 63 (32 = no current).
3. Threshold point (for the bathtub's second axis): write OVR (0x1) with
   the offset code in [9:4], then CTRL with [5] os_ovr_en = 1. The
   override goes straight to os5..os0 in place of the code found
   (CTRL[4] band_ovr_en stays 0, so OVR[3:0] is not used).
4. Let the loop settle at the new phase.
5. Write CTRL with [2] err_clear = 1 and [3] err_count_en = 1 (and [1],
   [5] as set): the count restarts from 0.
6. Count for the chosen time: 8 Gb/s times that time is the number of
   bits checked.
7. Write CTRL with [3] err_count_en = 0 (the count stops), and allow a few
   reference cycles for the stop to cross into the word domain and the
   count's snapshot to cross back.
8. Read ERR_LO (0x5) and ERR_HI (0x6) (reg_rdata_o gives the register
   addressed one reference cycle earlier): the 24-bit count, saturating.
   The checker is self-synchronising: one wrong bit is counted three
   times.
9. Read STATUS and COUNTS: a change in COUNTS[15:8] (losses of lock) or a
   state other than Locked means the lock detector left lock during the
   point.
10. Repeat from 2 for the next code. At the end write CS = 32 and CTRL with
    os_ovr_en = 0 and err_count_en = 1 (the reset values).

### 6.1 Phase per code (schematic, scan bench)

The scan bench (`python3 -m benches.scan`) measures, open loop, the Hogge
detector and PLL pump's averaged current into the held filter over 254-bit
windows (two PRBS7 periods) at three placed phases, the unit-cell DAC's
current at every code at the loop nodes' voltages (from its bit weights,
checked at codes 31 and 63), and takes each code's phase where the two
cancel, with the draw on every device that sets the lock point (341 in its
decks), and an outer window on the branch's own slope where an end code's
zero lies beyond the placed ones. Shift of the end codes from code 32 (UI;
whole CI run of commit a3ce476):

| circuit | tt: code 0 / code 63 | slow | fast |
|---|---|---|---|
| nominal | -0.369 / +0.332 | -0.396 / +0.376 | -0.370 / +0.334 |
| seed 1 (the lane's draw) | -0.356 / +0.332 | -0.387 / +0.386 | -0.357 / +0.332 |
| seed 2 | -0.409 / +0.393 | none / none | -0.401 / +0.360 |
| seed 3 | -0.344 / +0.309 | none / +0.358 | -0.341 / +0.285 |
| seed 4 | -0.364 / +0.327 | -0.397 / +0.367 | -0.360 / +0.322 |
| lock-point spread (max - min of code 32's zero) | 0.059 | 0.056 | 0.080 |

"None": the code's zero does not lie on the detector's measured branch or
within the bench's 0.04 UI continuation of it. The rows take the worst over
the nominal circuit and the four seeds: scan_phase_neg 0.3441 / 0 / 0.3410 UI,
scan_phase_pos 0.3087 / 0 / 0.2846 UI at tt / slow / fast, against 0.3
UI: met at tt, **unmet at slow and fast** (six attempts of this design
recorded in docs/notes/scan-reach-attempts.md). Codes that leave no zero
show up in a scan as errors, not as a phase.

### 6.2 Bathtub (model estimate)

The scan bench's bathtub: the phase per code from the lane seed's
transistor scan (seed 1; between the measured codes from the DAC's current
linear in the code; the lock phase is that scan's own code-32 zero), and at every offset-DAC code the model's error ratio
from the peak-distortion eye's edges at that threshold with the ring's
random jitter, the noise at the la input and the loop's tracking error
(docs/model.md section 4a), errors expected in 1e7 bits a code; a code is
error-free when fewer than one error is expected (model estimate, not a
count):

| corner | os code (nearest zero offset) | error-free cs codes | width (UI) | walls |
|---|---|---|---|---|
| tt | 36 | 2 .. 62 | 0.780 | both inside the scan |
| slow | 37 | 5 .. 61 | 0.752 | both inside the scan |
| fast | 37 | 2 .. 60 | 0.780 | both inside the scan |

Every one of the 64 offset-DAC codes leaves an error-free run of cs codes
at each corner: the offset DAC's range (about +-60 mV at the pads) does
not close the eye at the la input. The map over both DACs is written to
`margin_scan_<corner>.csv` in the bench's run folder and drawn by
`scripts/plot_bathtub.py` (docs/img/bathtub.png, tt).

## 7. Power

Supply energy from the pads to the 1:4 outputs, clock path included: the
lane's vdd current over the compared bits (schematic, lane bench, whole CI
run of commit a3ce476):

| corner | energy (pJ/bit) | limit |
|---|---|---|
| tt | 0.697 | <= 4.5 (judged at tt) |
| slow | 0.554 | - |
| fast | 0.807 | - |

At 8 Gb/s, 0.697 pJ/bit is 5.58 mW from vdd at tt (arithmetic from the
row, not a separate figure). Not in it: the RTL (no power figure is made
for the routed logic), the reference current iref itself, and the offset
DAC's sources, which draw from the pads' common mode that the transmitter
holds.

## 8. Known limitations

- **Margin scan's phase reach: not met at slow and fast.** scan_phase_neg
  and scan_phase_pos are met at tt and unmet at slow (seeds 2 and 3: the
  detector's current at its branch's ends is smaller than the DAC's
  end-code steps, so those codes have no zero on the branch) and fast
  (seed 3: code 63 +0.2846 UI, the DAC's full scale against that seed's
  slope; code 0 -0.3410 UI) over the mismatch seeds (section 6.1; six
  attempts in docs/notes/scan-reach-attempts.md). On the pending list;
  the sign-off stays OPEN.
- **Planted faults**: all four caught in that run. lpf-ccm-unit: caught by
  spec:relock: 2000 ns (at most 300) at slow; 3 values from 1567 to 2000,
  3 outside (at tt a lower bound from where the closed loop's model left
  its fd table, at slow and fast the closed loop's window);
  vco-coupling-cap: caught by spec:band_headroom_below: -94.601 % (at
  least 8) at fast; 3 values from -94.601 to -14.755, 3 outside;
  flow-route-iterations: caught by spec:flow_violations: 62 markers (at
  most 0) at tt; logic-band-window: caught by spec:logic_failures: 2 cases
  (at most 0) at tt. The circuit fault on the offset DAC
  (offdac-segment-weight) was withdrawn: its row needs the 20-seed offdac
  bench at each corner in sequence after every other run; the ring fault
  on a 100 CPU-second bench stands in its place
  (docs/notes/fault-vco-coupling-cap.md).
- **Lock point's spread over seeds**: the scan reads code 32's zero on
  transistors within 0.059 / 0.056 / 0.080 UI over the nominal circuit and
  seeds 1 to 4 (tt / slow / fast); the timing budget's seed spread comes
  from pulse trains on copies of the PLL pump (docs/model.md), which do not
  hold the detector's part.
- **Junction areas: not met.** The kit's BSIM-CMG cards leave the junction
  section empty and no device line sets areas, so no device has junction
  capacitance; every transistor figure is without it. No block or lane
  bench has been run with junction areas, so how far the figures would move
  is not known (docs/junctions.md). On the pending list.
- **CI cost**: the whole CI run of commit a3ce476 took 3,231 s of wall
  time and 21,498 CPU s (5.97 CPU-hours) on this machine's 8 cores, with a
  bench run of another branch sharing its simulator slots: over the limit
  of 40 minutes and 4 CPU-hours (ci.cost on the pending list).
- **Thin setup slack at slow**: flow_setup_slow is +0.027 ns (routed
  layout, OpenSTA, 5 % derate); its worst path is the divider's bit used as
  data through the word clock's tree (docs/flow.md). The flow's LVS is not
  run (its `make lvs` fails as installed) and no DRC deck beyond the
  router's own checks is run.
- **Offset calibration, no-split seeds**: on the offset DAC bench the
  search found no split at the chosen code at 1 / 6 / 3 of the 20 seeds
  (tt / slow / fast), each with a residual under 4 mV. The logic's
  offset_cal flags no split as a failure (cause 3); in this noiseless bench
  the deciding latch's memory near its threshold ties the two decisions,
  and no bench shows the logic's split test passing on the transistor
  latch with noise (docs/notes/frontend-offset-topology.md).
- **Band of the headroom rows**: the headroom rows measure the ring
  bench's best band; the band search chose other bands, and at fast the
  chosen band 7 reaches only 6.0 % below 4 GHz in the ring bench's table
  (section 4.4). No row judges the headroom of the band that the logic
  chooses.
- **Short runs prove no low error rate**: the transistor lane simulates
  318 bits at each corner and compares 262 after the 40-bit settle; 0
  errors in those bits show they were carried, not a bit-error ratio.
  ngspice's devices are silent in transient: no noise is simulated there.
- **Model rates are estimates**: the timing margin at 1e-12 and the jitter
  tolerance come from the model with the jitter and noise of section 4.4
  (Gaussian tails, Q 7.03; the ring's tracked random jitter 1.62 / 1.73 /
  1.91 ps rms at tt / slow / fast). The static phase offset over mismatch
  seeds uses static pump currents, which overstate what pulse trains give
  (docs/notes/cp-tail-mismatch.md).
- **Model coverage**: the loop model's frequency-detector table covers
  -5 .. +5 %; its data decisions carry no noise; the ring's common mode
  enters only linearly (docs/logic.md).
- **Mismatch**: the lane runs one fixed mismatch seed (seed 1); the offset
  DAC, the pump and the mismatch spread of the timing budget use 20 fixed
  seeds.
- **Pre-layout**: the long nets' wire loads come from a floorplan sketch;
  route resistance and the coupling between I and Q are not modelled
  (docs/floorplan.md).

## 9. Deliverables

| folder | contents |
|---|---|
| `circuits/` | the analog lane in hand-written SPICE, one block a file: leaf cells term, ctle, la_stage, offdac, cml_latch, cml_xor, cp, cpdac, lpf, vco_cell, phbuf, fd_logic, c2c, bias; composites la, ring, hogge_pd, fd, div, deser, lane (the top, section 2.1) |
| `rtl/` | the logic in SystemVerilog: uslock_ctrl (top, section 2.2), deser4to16, wake_seq, band_search, offset_cal, lock_det, prbs_check, regs, word_counter, cdc_snapshot, sync_2ff, rst_sync |
| `model/` | the Python model: channel (RLGC), params (the block record), pda (peak-distortion eye), budget (voltage and timing budgets, margin), loop (the PLL), acquire (the acquisition around the RTL), jtol (jitter tolerance) |
| `benches/` | the sign-off's command benches (channel, ring, offdac, fd, scan, lane with `--bench model` and `--bench lane`, logic, flow), the block benches, the bench transmitter, the PRBS generator, the mismatch draw and the measurements; `benches/logic_tb/` the logic's cocotb cases |
| `flow/` | the logic's run through the stock OpenROAD flow (run.sh, config.mk, uslock.sdc, the clock-tree hooks) |
| `config/system.toml` | one place for each number (rates, levels, bias, time step) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest for the measurement code; `tests/cases/` the logic bench's records; `tests/faults/` the planted faults |
| `docs/` | this datasheet, the design conventions, the model, the logic, the flow, the floorplan sketch, wire loads, junctions, and a note of each design failure |

How to run the sign-off (the machine's `signoff` command; `signoff help`):

```
make test                          # the README's test command: pytest, the RTL's lint and synthesis, then the whole sign-off run
signoff run signoff/uslock.toml    # the sign-off alone: every bench at every corner against the locked limits
bash .ci/run                       # the whole CI run on a clean clone; its last line is the run's CPU and wall time
```

The sign-off's last line is its verdict. Only **SIGNOFF PASS** is signed
off; SIGNOFF OPEN means that all that failed stands on the pending list,
and is not a sign-off. The run quoted here ended SIGNOFF OPEN.

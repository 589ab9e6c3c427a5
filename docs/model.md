# The model: eye, budgets, margin and jitter tolerance

The model turns one corner's block record (`model/params.py`: what the
transistor benches measured at that corner) into the lane's eye at the
limiting amplifier's output, its voltage and timing budgets at a bit-error
ratio, and the CDR's sinusoidal jitter tolerance. Every figure it prints is
a model figure (an estimate), computed in the run that prints it from the
record that run wrote.

| module | gives |
|---|---|
| `model/pda.py` | `eye(record)`: the peak-distortion eye at the la output, its worst-case patterns, the mean data crossing; the functions under it |
| `model/budget.py` | `timing_margin(record, eye_result, os_code)`: margin_ui at BER 1e-12 and every jitter it assumes; the voltage margin; the ring's random jitter |
| `model/jtol.py` | `jtol_uipp(record, margin, f_hz)`: the jitter tolerance at f |
| `model/loop.py` | the PLL as a linear loop from the record (Kpd, Z(s), Kvco, H, 1 - H) and the design point that circuits/lpf.sp's header cites (`python -m model.loop`) |

No argument has a default: a missing record key, a garbled curve or a
closed eye raises (`ModelError`, `ParamsError`), never a guess. Plots are
scripts (`scripts/plot_model_eye.py`), not the model.

## 1. The eye (`model/pda.py`)

Sources: Casper, Haycock and Mooney, "An accurate and efficient analysis
method for multi-Gb/s chip-to-chip signaling schemes" (Symposium on VLSI
Circuits, 2002), for peak-distortion analysis; Hall and Heck, "Advanced
Signal Integrity for High-Speed Digital Designs", chapter 13, peak
distortion analysis, equations 13-41 and 13-42, for the worst-case levels.

The record's pulse `frontend.pulse_v` is the la input's response to one 1
among 0s from the bench transmitter at its full swing, less the response to
all 0s. Sampled once a UI at a phase, it gives cursors c_k (`cursor_table`).
With the decided bit's cursor c_m (`worst_levels`):

    wc1 = c_m + sum_{k != m} min(c_k, 0)        worst-case 1, above the steady low
    wc0 =       sum_{k != m} max(c_k, 0)        worst-case 0, above the steady low

The steady low is minus half the steady step S = sum_k c_k (a symmetric
differential front end), so the la input levels are wc1 - S/2 and wc0 - S/2
(`eye_curves`), at every sampling time over the pulse record, 128 phases a
UI. The la is its measured DC characteristic (`frontend.la_vin_v ->
la_vout_v`) with its own zero taken out (`la_centre_v`, `la_output_v`): a
static monotonic map keeps the worst-case patterns worst and the crossings
where they are, so the output eye is f(wc1) - f(wc0). Beyond the curve's
ends the end value is held only where that can err by less than 1 % of it
(end slope times the distance beyond); otherwise the model refuses the
record.

The model's eye is the height at its best sampling time (the middle of the
plateau of the largest output height, `best_sample`); its width is the span
where f(wc1) > 0 > f(wc0) (`eye_edges`). `eye` also returns the worst-case
bit patterns in the order they are sent (`worst_patterns`), the PRBS7
stream's own eye by superposition (`prbs7_levels`, never below the PDA eye,
equal to it for a pulse of six UIs or less), and the stream's mean data
crossing (`crossing_phase_ui`), the phase a linear detector averages over.

What it assumes:
- everything up to the la input is linear. The ctle compresses at the
  transmitter's full swing; the record's pulse is taken at that swing, so
  its main cursor carries the compression (the small-signal pulse gives a
  3 % larger eye at slow, see below);
- the la has no bandwidth of its own. Its output edges in the model are
  therefore steeper than the transistors' (visible in the plot); the height
  and the width agree within the figures below, so no la response key was
  added;
- the pulse is zero outside its record (both ends must have settled to 2 %
  of its peak).

### Agreement with the transistors

The check below was made while the model was written, from the tree at
commit a846003 (before the front end's present changes), by exploration
decks in ngspice that were not kept in the project: the bench transmitter,
the generated channel ladder, term, ctle and la with the front-end bench's
next-stage dummy load, one PRBS7 transient of 300 bits (1 ps step), the eye
at the la output over the bits after a 40-bit settle that the run reached
(about 250; a short run proves no error rate), each UI labelled by the bit
sent, at its best delay; and, from the same circuit, the pulse
(one 1 among 0s, full swing) and the la's DC curve (driven through the
ctle). Both sides are schematic-level; the model column is model.

| corner | transistors (mV) | model (mV) | error | model width (UI) |
|---|---|---|---|---|
| tt | 690.7 | 689.0 | 0.25 % | 0.938 |
| fast | 567.2 | 563.2 | 0.7 % | 0.951 |
| slow | 700.9 | 701.5 | 0.09 % | 0.924 |

This is the front end of those runs, not the lane bench, whose la drives
the real detector and deserialiser: the specification's row
(model_agreement, at most 20 %) is the lane bench's `eye_height_error_pct`,
made by the lane bench at each corner from its own record and transient.

## 2. Voltage budget (`model/budget.py`)

At the la input, where the eye is linear:

    margin_v = height_in - 2 |Vos| - 2 Q sigma_n

Vos is the residual offset at the code the logic chose,
`frontend.offset_code_v[os_code]` (pad-referred) times `frontend.gain_dc`
(the pads-to-la-input DC gain); sigma_n is `frontend.noise_la_in_vrms`, the
la's output noise from `.noise` over its small-signal gain, integrated over
the la's band. Q is that of a Gaussian tail: BER = erfc(Q / sqrt 2) / 2,
Q = 7.03 at 1e-12 (`q_for_ber`). The offsets of the samplers after the la
are not in it (they are divided by the la's gain).

## 3. Timing budget (`model/budget.py`)

Each side of the sampling instant t_s, in UI:

    m_left  = (t_s - t_left)  - Q sigma_left  - e_track
    m_right = (t_right - t_s) - Q sigma_right - e_track
    margin_ui = 2 min(m_left, m_right), worst over the record's loop voltages

margin_ui reads as the bathtub's opening at the BER around the sampling
instant (twice its nearer edge's distance); the stretch row asks 0.2 UI of
it. The one-sided margins are printed beside it.

- **ISI** (`eye_edges`): t_left, t_right are the peak-distortion eye's edges
  at the decision threshold Vos, from the worst-case curves; isi_ui = 1 -
  their span.
- **Static phase offset** (`loop.lock_phase_ui`): the Hogge detector holds
  the data edge at the phase where its averaged current (the record's
  `pll.pd_current_a`, the pulse part) plus the pumps' static current (the
  PLL pump's `idle_a` and the disabled FLL pump's `hold_a` at that loop
  voltage) falls through zero. The clock then samples (1 - lock phase) UI
  after the mean data crossing. This is done at every loop voltage of
  `pll.idle_vctrl_v` and the worst is kept: after the band search the loop
  may sit anywhere in its fine range. The offset at `ring.lock_vctrl_v` is
  printed too.
- **Static phase offset over mismatch seeds** (`budget.seed_deviations_ui`):
  the record's detector and pumps carry the lane's own draw. The model bench
  also finds the PLL pump's lock point from pulse trains
  (`benches.pump.lock_offsets`, schematic): one deck holds a copy of the PLL
  pump (with its own bias cell, filter and servo holding vctrl at 0) for each
  of the pump bench's 20 fixed seeds and one for the lane's own draw, each
  copy's offsets applied with `alter` and read back; all copies are driven by
  the same err pulse, 0.5 UI + e wide, and ref pulse, 1 UI wide, every 2 UI
  (the Hogge detector at a transition density of one half), at e = -0.25 and
  +0.25 UI, and a copy's lock point is the e where its mean current (over the
  two whole periods between 3 and 3.5 ns, a largest step of 4 ps) is zero. Each seed's lock point less the lane's is
  its deviation. The most negative and the most positive of these deviations
  move the lock phase at every loop voltage of the record (a seed whose err
  pulse is d wider samples d later), and the worst of all these rows sets the
  margin. The deviations are printed as `timing_static_offset_seeds_min_ui`
  and `_max_ui`; the runs' CPU as the part `static offset over seeds`.
  Measured (python3 -m benches.lane --bench model --corner tt, USLOCK_JOBS=4,
  on the cp with kp = 2 (docs/notes/cp-source-density.md), schematic):
  deviations -0.0473 / +0.1284 UI over the 20 seeds against the lane's seed 1,
  21 copies in 6 ngspice runs (3 decks of 7 copies at 2 err widths), 313 CPU s
  of the model bench's 596; the static estimate this replaces gave -0.0163 /
  +0.1561 UI in 27.6 CPU s on the cp of commit 42e1e09 (the CI run of that
  commit), and missed the P sources' share: at seed 5 the pump bench's pulse
  trains (kp = 5) put the lock point 0.204 UI from the nominal where the
  static estimate gave 0.006 UI. On the pump of the margin scan's attempts
  (P sources as unit cells, docs/notes/scan-reach-attempts.md) the model
  bench at tt (the tree of commit d25a9f5) printed a timing margin of 0.6386
  UI and a relock of 70.9 ns, the part `static offset over seeds` 468 CPU s
  of the bench's 1,005 (eight benches at once on the machine); the CI run's
  figures are the README's.
- **Ring random jitter**: from "Jitter and phase noise in ring oscillators"
  (Hajimiri, Limotyrakis and Lee), section V-B on the differential ring,
  equations 31 to 35, with the accumulation of its equation 8:

      tD = 1 / (2 N f0)                                  (equation 14)
      tr = swing / slew          (q_max / I_tail as measured: the swing at the largest slope)
      eta = tD / tr                                      (equation 32)
      V_char = 4 k T I_tail / (i_n^2/df)                 (equation 33, its transistor part)
      kappa^2 = 8/(3 eta) (kT / I_tail) (1/V_char + 1/(R_L I_tail))
                  (equation 35 with P = N I_tail V_DD, equation 31)
      sigma(dt) = kappa sqrt(dt)                         (equation 8)

  The paper was not on this machine; the formula was typed from a public
  study page that transcribes it (the equations above are checked against
  each other in tests/test_budget.py, the substituted form against the
  paper's). Its inputs are the ring's own measurements in the record:
  `ring.stages`, `stage_tail_a`, `load_ohm`, `swing_v`, `slew_v_per_s`,
  `pair_noise_a2_per_hz` (the kit's noise model for one pair device at half
  the tail current) and `meta.temp_c`. It is the white-noise floor: the
  tail's own noise, flicker noise and supply noise are not in it.
  The loop leaves the ring's random walk high-passed by 1 - H: with the
  free ring's two-sided spectrum kappa^2 / (4 pi^2 f^2),

      sigma_ring^2 = 2 int_0^inf kappa^2 / (4 pi^2 f^2) |1 - H(f)|^2 df

  (`tracked_ring_jitter_s`; for a first-order loop of bandwidth fb it is
  kappa^2 / (4 pi fb), the test's closed form).
- **Noise at the edges**: sigma_n over the worst-case curve's slope at each
  edge, in quadrature with the ring's.
- **Tracking error** (`tracking_error_ui`): a time-stepped model of the
  half-rate Hogge detector (err from each data crossing to the next clock
  edge at `pll.up_a`, then ref for one UI at `pll.dn_a`), the pumps' static
  current, the floating filter integrated exactly each 1/32 UI, and the
  ring (its edges move by -Kvco' vctrl), over the PRBS7 period with the
  model's own crossings; after settling (12 time constants of the loop's
  slow pole), the largest deviation of the clock phase from its mean over
  four periods. It holds the pulses' ripple, the pattern's wander and the
  static current's drift through long runs.

Not in the budget, and so not in the margin: the duty-cycle error of the
half-rate clock (even and odd bits are sampled on its two edges), the
samplers' aperture, the part of the data-edge noise that the loop passes
on to the clock (the edge noise itself is 0.0013 UI rms in the case of
section 6), supply and substrate noise, crosstalk.

## 4. Jitter tolerance (`model/jtol.py`)

Source: Wikibooks, "Clock and Data Recovery", chapter "The jitter tolerance
function", sections "The pulse regeneration (the eye corners and the
steady state sampling offset)" and "The limited frequency range of the VCO
and the CDR slewrate".

    JTOL_linear(f) = margin_ui / |1 - H(j 2 pi f)|
    JTOL_range(f)  = Df / (pi f f_clk UI)
    JTOL = min(JTOL_linear, JTOL_range)

A sinusoidal jitter of A UIpp on the data moves the sampling instant
against the data by A |1 - H| peak to peak; the margin is the opening
around the instant, so that motion may use all of it. Df is the ring's
room from its lock frequency to the nearer end of the record's tuning
curve: the ring must follow the data's frequency swing f_clk UI pi f A.

## 4a. The margin scan's bathtub (`model/budget.py`)

The margin scan steps the offset-current DAC (cs codes) and, around it, the
la's offset DAC (os codes), and counts the PRBS checker's errors at each
pair. The model's estimate of that count, for the scan bench
(`python3 -m benches.scan`):

    shift(cs)  = phase(cs) - phase(32)       linear in the code between the
                                             transistor zeros at 0, 32, 63
    s(cs)      = s_lock - shift(cs)          the data later by the shift, so
                                             the clock samples that much earlier
    ber(cs)    = T(s - t_left - e_track, sigma_left) + T(t_right - s - e_track, sigma_right)
    T(m, sigma) = erfc(m / (sigma sqrt 2)) / 2,   ber capped at 1/2
    errors(cs) = N ber(cs),   error-free when errors < 1

at each os code: t_left, t_right are the peak-distortion eye's edges at
that code's threshold (the decision threshold and the detector's crossings
move together, since the offset DAC sits in the la's first stage), s_lock
the sampling instant at the record's lock loop voltage, sigma the ring's
random jitter and the la-input noise over the eye's slope at that edge in
quadrature, e_track the loop's tracking error (all as in section 3, at the
lane's own seed). The phase per code comes from the scan bench's
transistor zeros (schematic); the error ratios are estimates of the model,
with the jitter and noise it assumes; N is the scan's count of bits a code
(1e7). The bathtub's width is the shift span of the run of error-free cs
codes around 32 at the os code nearest zero offset; where that run reaches
an end code the width is the scan's span on that side, not the eye's, and
the bench says so (bathtub_wall_*_reached).

The scan bench measures only the parts of the record that these terms
read (the ring, the front end, the filter, the offset table and the pump
currents at the lock voltage; benches/scan.py), and takes the detector's
table, its idle current and so s_lock from the lane seed's own scan
transient: s_lock is the zero of the six-point code-32 branch there, not
the detector bench's two-point line of the model bench's record (0.4892 UI
against about 0.50 UI at tt; docs/notes/scan-cost.md). benches/scan.py
bathtub_map is margin_scan's arithmetic on those parts; tests/test_scan.py
checks that the two give the same map on the committed tt record.

## 5. The loop (`model/loop.py`)

    i = Kpd (theta_data - theta_clock),  vctrl = Z(s) i,  s theta_clock = Kvco vctrl / (f_clk UI)
    G(s) = Kpd Z(s) Kvco / (f_clk UI s),  H = G / (1 + G),  1 - H = 1 / (1 + G)
    Z(s) = (Rz + 1/(s Cz)) || 1/(s (C2 + Ccm/2))

Kpd is minus the slope of the record's detector current at the lock phase
(A/UI); f_clk UI = 0.5 (one cycle of the half-rate clock is 2 UI). With C2
and Ccm left out, H is equation 4.23 of "An integrated CMOS optical receiver
with clock and data recovery circuit", section 4.2.1.3, with K -> infinity
(a charge pump): omega_n^2 = Kpd Kvco' / Cz, zeta = Rz Cz omega_n / 2
(equation 4.28). `loop_figures` gives the crossover, the phase margin, the
-3 dB frequency and the peaking of the whole transfer, and the closed forms
beside them.

`python -m model.loop` (the design point: circuits/lpf.sp at rscale =
cscale = 1 read from the file, Iup 15.2 uA from circuits/cp.sp's header,
Kvco 4.7 GHz/V at the tt lock point (band 7, vctrl +0.071 V: 4.68 GHz/V
between +0.061 and +0.081 V in two ring transients of the exploration
runs of section 6), transition density
64/127, and only the filter's own 25 fF to vss a node) printed: Kpd
7.66 uA/UI, fn 19.1 MHz, zeta 3.0, crossover 105 MHz, phase margin 66
degrees, -3 dB at 162 MHz (118 MHz by the closed form without C2), peaking
0.23 dB, C2's pole at 255 MHz. With the loop nodes' capacitance of the
pumps and the varactors (about 0.2 pF a node, the ring bench's figure) the
pole falls to about 100 MHz, near the crossover: the same loop has 48
degrees of margin and 1.9 dB of peaking (the exploration record below).

## 6. A worked case

An exploration record at tt (built in the run folder, not kept): the
front end of the check in section 1; the ring measured at band 7, vctrl
+0.071 V (tail 198 uA a stage, swing 0.285 V, slew 3.88 V/ns, pair noise
1.73e-23 A^2/Hz from `.noise` of one nfin=20 device at 98.8 uA, load
1.94 kohm from circuits/vco_cell.sp's values at band 7); la-input noise
1.41 mV rms (`.noise` to 13.9 GHz); the pumps as circuits/cp.sp's header
and the present pump's idle current (-7.7 uA/V x vctrl), not measured here;
an ideal Hogge characteristic at 15.2 uA; a made-up offset table (0.4 mV at
code 32). The model gave (model, estimate): eye 689 mV, 0.938 UI; margin
0.31 UI at 1e-12 (left 0.56, right 0.16 UI, worst at vctrl +0.2 V), with
ISI 0.063 UI, static offset 0.071 UI at the lock voltage and 0.20 UI at
+0.2 V, ring kappa 3.2e-8 s^0.5 (eta 0.43, V_char 0.19 V, 0.51 ps a free
period, 1.27 ps rms = 0.010 UI in the loop), noise at the edges 0.0013 UI
rms, tracking error 0.040 UI (0.017 UI of it without the idle current);
voltage margin 346 mV at the la input; JTOL at 1 MHz 115 UIpp (|1 - H| =
0.0027; the ring's range allows 414). The present pump's idle current
alone costs 0.07 UI of static offset at the lock voltage and 0.2 UI at the
end of the range, and doubles the tracking error.

## 7. Record keys the model reads

Added for the model: `meta.temp_c`; `ring.stages`, `stage_tail_a`,
`load_ohm`, `swing_v`, `slew_v_per_s`, `pair_noise_a2_per_hz`;
`frontend.gain_dc`, `noise_la_in_vrms`. The meaning of
`pll.pd_current_a` is the detector's pulse part (the pump's idle current at
the held loop voltage taken out), as model/acquire.py reads it, and
`pll.pd_phase_ui` is the data crossing at the detector's input less the
clock's rising edge at its clock input. Read as well: the pulse and the la
curve, `offset_code_v`, `pll.up_a`, `dn_a`, `idle_vctrl_v`, `idle_a`,
`fll.hold_a`, `ring.lock_vctrl_v`, `kvco_hz_per_v`, `tune_vctrl_v`,
`tune_f_hz` and `[filter]`.

What the eye and the timing margin read, and nothing more, is
`model/params.py` MARGIN_KEYS: `pda.eye` and `budget.timing_margin` check a
record against it (`validate_part`: those keys must be there, any other
key of the schema that is there is checked too). The model bench at a wire
scale other than 1 (the timing_margin_2x row) measures only those: the ring
record and the detector deck's clock phase buffer at the run's wire scale,
the rest at wire scale 1 in the same run, and the offset code from the
offset calibration's rule on the measured table
(`model.acquire.expected_offset_code`), since the margin reads no closed
loop (benches/lane.py margin_part; docs/notes/model-record-cost.md).


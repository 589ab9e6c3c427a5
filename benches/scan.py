"""Command bench `scan`: the margin scan's sampling-phase reach on
transistors, and its bathtub from the model.

  python3 -m benches.scan --corner tt        (also slow, fast; --seeds N, --validate)

Reach (transistors, schematic, open loop), for the nominal circuit and the
fixed seeds 1..SEEDS, each circuit in three steps and a fourth where needed:
- the scan transient: the detector bench of benches/characterize.py (the
  ring's own tap waveform from the bisected ring at this corner through
  50 ohm into the I phbuf under the lane's I load, PRBS7 at the la output's
  levels and edges through 100 ohm, the lane's Hogge detector xpd under
  the deser's data pairs, the PLL pump xcp_pll enabled, the filter xlpf
  held at the lock loop voltage by a floating source through 10 ohm a leg)
  (the lane's offset-current DAC xcpdac is left out of it at code 32, where
  it carries no current: see scan_deck). Each phase is held for a window
  of WINDOW_BITS = 254 bits (two PRBS7 periods, so that each transition
  comes once at each of the half-rate detector's two clock parities, as
  over the lane's long run) after a settle (a run-in of START_SETTLE_BITS
  before the first window, PHASE_SETTLE_BITS after a phase step); over two
  whole periods of a periodic stream the window's mean current is the
  stream's mean: the detector and pump's averaged current, every idle
  current included (scan_stream). The idle current is read after the last
  window with the data held (8 to 14 UI after the last edge).
  First one window at LOCK_GUESS_UI (0.5 UI: err twice ref, the Hogge
  detector's lock point by design): its point near code 32's zero, and the
  loop nodes' mean voltages.
- the DAC deck: the lane's cpdac and PLL pump (enabled, inputs idle; the
  DAC's reference is a tail on the pump's vbt) on the loop nodes held at
  that window's mean voltages through 10 ohm: codes 0, 32 and 63 each an op
  relaxed by a 400 ps transient, then an op at code 0 and at each bit alone
  (codes 1, 2, 4, 8, 16, 32): every code's current is code 0's plus its
  bits' weights (each weight is a set of unit cells of its own into held
  nodes, so they add), checked against ops at codes 31 (the carry) and 63
  and against the three relaxed codes, each within 1 nA;
  then the pump's up and dn currents (its err or ref input held on, code
  32). The current into the hold, i = (i(vc_p) - i(vc_n))/2.
- the placement: from the first point and the gain the pump's up current
  gives (the transition density times up: the Hogge detector's ideal
  gain), each end code's predicted zero (code 32's plus its DAC step over
  that gain); a second transient measures one window PLACE_MARGIN_UI
  beyond each end code's predicted zero, inside BRANCH_UI (0.09 to 0.92 UI
  of measured phase: the characteristic's jump lies where the data edge
  meets a clock edge, near 1 UI, and its flank rises from about 0.93 UI):
  three points a circuit (docs/notes/scan-windows.md).
- the outer window, only where it is needed: an end code whose zero the
  three points do not give, its current not yet cancelled at the branch's
  end point on its side, gets a third transient with a window
  PLACE_MARGIN_UI beyond the zero predicted on the branch's own secant at
  that end (outer_placement; inside BRANCH_UI, and OUTER_MIN_UI or more
  beyond the end point, else no window). The placement's gain comes from
  the pump's current with both loop nodes held; where that current reads
  high the end window falls short of the zero (fast seed 3: 22.0 uA
  against 19.0 nominal, docs/notes/scan-reach-attempts.md).
- each code's zero: the phase at which the characteristic (code_branch:
  the points' run that falls at every step round the one nearest zero,
  points past the characteristic's jump left out; between points the
  quadratic through the interval's two points and its nearer neighbour,
  or the line where that quadratic does not fall over the interval) plus
  the DAC's measured step from code 32 falls through zero (up to
  EXTRAP_MAX_UI beyond the branch's end points, the end interval's curve
  continued: the placement's error): where the
  closed PLL settles with that code, the detector and pump's averaged
  current cancelling the DAC's. The phase is the data crossings' at the
  detector's pins against the clock's (the detector bench's reduction),
  unwrapped about the set phase.
  phase_reach_neg_ui = min over nominal and seeds of phase(32) - phase(0)
  phase_reach_pos_ui = min over nominal and seeds of phase(63) - phase(32)
  (code 63 sources current into vc_p, which moves the zero to a later data
  phase; a seed whose end code moves the wrong way gives a negative reach;
  an end code whose zero lies farther than EXTRAP_MAX_UI beyond the
  measured branch's first or last point has no lock point there and gives
  a reach of 0 at that seed: the characteristic is not measured beyond.)
  lock_point_<circuit>_ui: code 32's zero at each circuit (the lock
  point); lock_point_spread_ui: their max - min over nominal and seeds.
  --validate: then, at the nominal circuit and at the seeds of the worst
  negative and positive reach, a transient with the DAC in place holds
  codes 0 and 63 at two phases each round their zeros from the DAC's
  currents, and prints their own zeros and the additivity residual (the
  in-place current less the code-32 characteristic plus the DAC's step)
  beside them (designing; docs/notes/scan-cpdac-common-mode.md).
Mismatch: the lane's draw (benches/characterize.py lane_draw) at each seed
on the devices the decks hold (the whole detector xpd, the phbuf that
clocks it, xcp_pll, xcpdac, xbias), applied with alter and read back
(drawn_sigma_mv: the smallest rms over the seeds of what the decks hold, a
subset of the lane's draw, whose 12 mV rms holds over each of its two
sets); scan_drawn_devices: the devices drawn in the decks, each deck's
draw checked against a flattening of what the deck holds (a device there
with no draw fails).

Bathtub (model, an estimate): at the lane's seed, the parts of the block
record that model/budget.py margin_scan reads and no more (bathtub_map,
its arithmetic on those parts): the ring (benches/characterize.py
ring_record: its bisected lock point, Kvco and jitter terms; it also gives
the scan transient its clock and loop voltage), the front end
(frontend_record: the pulse response, la characteristic and noise; the
la's levels and edges for the scan), the filter (filter_record), the
offset table (the offset-DAC codes' thresholds: benches/offset_cal.py
offset_table), the detector's table from the lane seed's branch
(branch_table: the characteristic every 0.01 UI between its points, its
idle current subtracted; the lock phase is where that table plus the FLL
pump's hold current falls through zero) and three pump operating points
(the PLL pump's up and dn currents at vctrl 0, the FLL pump's hold current
at the lock voltage: loop_currents); the model's eye (model/pda.py) and,
at every offset-DAC code, the timing terms of model/budget.py
timing_margin at that threshold; each cs code's shift from the lane
seed's characteristic with the DAC's measured current at that code (its
DNL in it: code_zeros; a code whose current is not cancelled on the
branch has no lock point and counts as erring); each code's error ratio
from the eye's edges with the ring's random jitter, the noise at the la
input over the eye's slope and the loop's tracking error (model/budget.py
bathtub); errors expected in SCAN_BITS bits a code; a code is error-free
when fewer than one is expected. bathtub_width_ui: the shift span of the
error-free run of cs codes around 32 at the offset-DAC code whose offset
lies nearest zero (bathtub_os_code); bathtub_wall_neg_reached /
_pos_reached: 0 when the run reaches the DAC's end code (the width is then
the scan's span on that side, not the eye's). The whole map (os code, cs
code, shift, error ratio, errors) goes to margin_scan_<corner>.csv in the
run folder (scripts/plot_bathtub.py draws it).

Prints `name = number` (schematic for the reach and the lock points, model
for the bathtub; this corner) and each part's CPU seconds. Exits non-zero
on any failure.
"""
from __future__ import annotations

import argparse
import math
import os
import sys
import threading
from pathlib import Path

# the bathtub's arithmetic on one thread when run on its own (the sign-off sets
# these itself): numpy's BLAS threads doubled its CPU seconds in a plain run
# (51 against 28 s for margin_scan's 64 offset codes on the committed tt record)
for _v in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")

import numpy as np  # noqa: E402

from benches import characterize as ch  # noqa: E402
from benches import common as cm  # noqa: E402
from benches import mismatch as mm  # noqa: E402
from benches import pdwindow as pw  # noqa: E402
from benches.pdwindow import (IDLE_FROM_UI, IDLE_TO_UI, PRBS7_TRANSITIONS,  # noqa: E402,F401
                              QUIET_LAG_UI, QUIET_LEAD_UI, START_SETTLE_BITS, period_mean)

UI = ch.UI
TSTEP = ch.TSTEP
MAX_STEP_S = 4e-12         # the windows' largest time step: four times the project's 1 ps. A
                           # window averages the pump's current over 254 bits, and the step's error
                           # in that mean is far below the reach's margin: the fast seed-2 first
                           # window gave +799.40 / +794.06 / +787.95 / +785.85 nA at 1 / 2 / 3 / 4
                           # ps (-13.6 nA at 4 ps, 0.0019 UI at the branch's ~7 uA/UI; 3 ps,
                           # -11.5 nA) for 80.3 / 46.3 / 34.7 / 26.3 CPU s; 4 ps brings the
                           # bench inside 900 CPU s a corner (docs/notes/scan-windows.md)
PRBS7_PERIOD = ch.PRBS7_PERIOD
CODE_MID, CODE_NEG, CODE_POS = 32, 0, 63
WINDOW_BITS = 2 * PRBS7_PERIOD   # each phase's window: two PRBS7 periods (each transition
                                 # once at each clock parity of the half-rate detector)
PHASE_SETTLE_BITS = 4      # after a phase step: the pulses of the edges before it are over
                           # (QUIET_LAG_UI after the last) and the window's first boundaries
                           # have the new phase behind them
CODE_SETTLE_BITS = 16      # after a code step (the DAC and the pump's common mode)
WINDOW_LEAD_UI = QUIET_LEAD_UI   # a window starts this far before its first bit boundary
MAX_STEP_BACK_UI = 0.15    # a phase step back larger than this brings the next segment's
                           # first edge into the window before it
CODE_EDGE_S = 30e-12
LOCK_GUESS_UI = 0.5        # the first window's phase: the detector's lock point by design
PLACE_MARGIN_UI = 0.03     # the second transient's windows: this far beyond each end code's
                           # predicted zero (0.08 put the zeros 0.007 UI off at tt, nominal:
                           # one quadratic over a wider span; docs/notes/scan-windows.md) ...
BRANCH_UI = (0.09, 0.92)   # ... and inside this span of measured phase: the characteristic's
                           # jump lies where the data edge meets a clock edge, at 0.95 to 1.05
                           # UI whatever the lock point (the six phases from 0.09 to 0.92 of
                           # the earlier form lay on the falling branch at every seed and
                           # corner; its flank rises from about 0.93 to the top near 1.05)
EXTRAP_MAX_UI = 0.04       # a zero at most this far beyond the branch's end points counts, by
                           # the end interval's curve continued (the prediction's error)
MIN_SPACING_UI = 0.05      # the end windows at least this far from the first
SEEDS = 4                  # seeds 1..4: the lane's seed and three more
SCAN_BITS = 1e7            # bits a code of the margin scan (the bathtub's stated count)
TABLE_STEP_UI = 0.01       # the bathtub's detector table: the branch every 0.01 UI
VALIDATE_HALF_UI = 0.04    # --validate: the in-place codes' two phases, this far each side
DAC_OP_TOL_A = 1e-9        # the codes from the bit weights against the relaxed codes and the
                           # check codes' own ops
BIT_CODES = (0, 1, 2, 4, 8, 16, 32)  # the DAC deck's ops that give the bit weights
CHECK_CODES = (31, 63)     # ops that check the weights' sum: the 31 -> 32 carry and full scale
DAC_STEP_MAX_LSB = 8.0     # a step between neighbouring codes beyond this many LSB: a
                           # spurious operating point (docs/notes/loop-cpdac-op.md)


def _check_code(code) -> int:
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 64:
        raise cm.BenchError(f"scan: code {code!r} outside 0..63")
    return int(code)


def scan_stream(segments, seed_bits: int = ch.SEED_PRBS):
    """The scan stream for SEGMENTS [(phase, code)]: the PRBS7 sequence from
    its first bit, segment after segment, each its settle (START_SETTLE_BITS
    for the first, CODE_SETTLE_BITS after a code step, else
    PHASE_SETTLE_BITS) and its window of WINDOW_BITS bits, at its phase and
    code; then the data held at its last level. Returns (bits, seg, idle):
    segment j (k0, x1, x2, phase, code, n): its phase and code from bit
    boundary k0 on (the first segment's from the start); its window from x1
    to x2 = x1 + WINDOW_BITS (UI from the first bit), from WINDOW_LEAD_UI
    before its first window boundary, holding the n data edges of its
    WINDOW_BITS boundaries; idle (a, b): IDLE_FROM_UI to IDLE_TO_UI after
    the last edge. Raises on no segments, a garbled phase, a code outside
    0..63 or a phase step back by more than MAX_STEP_BACK_UI."""
    segs = []
    for ph, code in segments:
        if isinstance(ph, bool) or not isinstance(ph, (int, float, np.floating)) \
                or not math.isfinite(ph):
            raise cm.BenchError(f"scan_stream: phase {ph!r} is not a finite number")
        segs.append((float(ph), _check_code(code)))
    if not segs:
        raise cm.BenchError("scan_stream: no segments")
    seg, k = [], 0
    for j, (ph, code) in enumerate(segs):
        if j == 0:
            settle = START_SETTLE_BITS
        else:
            p_ph, p_code = segs[j - 1]
            if ph < p_ph - MAX_STEP_BACK_UI:
                raise cm.BenchError(f"scan_stream: a phase step from {p_ph:.3f} to {ph:.3f} UI "
                                    f"back is more than {MAX_STEP_BACK_UI} UI")
            settle = CODE_SETTLE_BITS if code != p_code else PHASE_SETTLE_BITS
        ka = k + settle
        x1 = ka + ph - WINDOW_LEAD_UI
        seg.append([k, x1, x1 + WINDOW_BITS, ph, code, ka])
        k = ka + WINDOW_BITS
    bits = list(ch.prbs7(k, seed_bits))
    trans = [b for b in range(1, k) if bits[b] != bits[b - 1]]
    for sg in seg:
        ka = sg[5]
        sg[5] = sum(1 for b in trans if ka <= b < ka + WINDOW_BITS)
    k_last = trans[-1]
    edge = k_last + seg[-1][3]
    idle = (edge + IDLE_FROM_UI, edge + IDLE_TO_UI)
    bits = bits + [bits[-1]] * (int(math.ceil(idle[1])) + 2 - k)
    return bits, [tuple(sg) for sg in seg], idle


def code_pwl(seg, bit: int, t0_s: float, vdd: float, edge_s: float = CODE_EDGE_S) -> str:
    """PWL of code bit BIT over the segments: each segment's code from its
    first bit boundary k0, with EDGE_S ramps."""
    level = lambda code: vdd if (code >> bit) & 1 else 0.0  # noqa: E731
    pts = [(0.0, level(seg[0][4]))]
    for sg, sp in zip(seg[1:], seg[:-1]):
        if level(sg[4]) != level(sp[4]):
            ts = t0_s + sg[0] * UI
            pts += [(ts, level(sp[4])), (ts + edge_s, level(sg[4]))]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)


def scan_deck(c: dict, snap: dict, vctrl: float, la: dict, segments, draw: dict | None,
              with_idle: bool = True):
    """The scan deck: the detector bench's circuit and, when a segment holds
    a code other than 32 (--validate), the lane's cpdac on the held filter
    with its code drivers. At code 32 alone the DAC is left out: every bit
    is dumped there (no current: the DAC deck measures it), the hold makes
    its loading of the loop nodes irrelevant, and it nearly doubled the
    transient's cost (123 s against 70 s for two segments at tt). DRAW: the
    lane's, on the devices the deck holds (characterize.detector_deck_draw),
    checked against the deck's own flattening. WITH_IDLE: the run goes on
    to the idle window's end, else to one bit after the last window.
    Returns (deck, seg, idle, t0, tstop, drawn devices or None)."""
    bits, seg, idle = scan_stream(segments)
    t0 = ch.PD_START_PERIODS * 2 * UI
    lines = ch.pd_bench_lines(c, snap, vctrl, la, bits, [(s[0], s[1], s[3]) for s in seg], t0)
    with_dac = any(sg[4] != CODE_MID for sg in seg)
    if with_dac:
        xdac = ch.lane_instance("xcpdac")
        lines += ["* the offset-current DAC as the lane has it, on the held filter nodes; its",
                  "* codes at CMOS levels through 1 kohm, 30 ps edges",
                  ch._top_level(xdac)]
        for j, net in enumerate(xdac[1:7]):       # cs5 .. cs0 as the lane names them
            b = 5 - j
            lines += [f"Vcs{b} cs{b}_src 0 PWL({code_pwl(seg, b, t0, c['vdd'])})",
                      f"Rcs{b} cs{b}_src {net} {ch.R_CODE:g}"]
    alter, n_drawn = "", None
    if draw is not None:
        d, g, pref = ch.detector_deck_draw(draw, ("xcpdac.",) if with_dac else ())
        n_drawn = ch.check_deck_draw(lines, g, pref, ["hogge_pd"])
        alter = mm.alter_lines(d, g) + mm.readback_lines(g)
    tstop = t0 + ((idle[1] if with_idle else seg[-1][2]) + 1) * UI
    vecs = ["v(ck_p)", "v(ck_n)", "v(la_p)", "v(la_n)", "i(vhold)", "v(vc_p)", "v(vc_n)"]
    body = (alter + f"save {' '.join(vecs)}\ntran {TSTEP:g} {tstop:.6g} 0 {MAX_STEP_S:g}\n"
            f"set wr_singlescale\nwrdata scan.txt {' '.join(vecs)}")
    deck = (cm.deck_head("margin scan: Hogge detector, PLL pump and offset-current DAC "
                         "into a held filter", c, ["hogge_pd"])
            + "\n".join(lines) + "\n" + ch._deck_control(body))
    return deck, seg, idle, t0, tstop, n_drawn


def unwrap_about(measured_ui: float, set_ui: float) -> float:
    """MEASURED (modulo 1 UI) moved by whole UIs to lie within 0.5 UI of SET."""
    if not (np.isfinite(measured_ui) and np.isfinite(set_ui)):
        raise cm.BenchError(f"unwrap_about: {measured_ui!r}, {set_ui!r}")
    return float(set_ui + ((measured_ui - set_ui + 0.5) % 1.0) - 0.5)


def segment_means(t, ck, d, i_hold, seg, t0_s: float, idle_a: float):
    """[(set phase, code, measured phase, mean current)] of each segment
    (scan_stream's): the data crossings' phase against the clock's rising
    crossings over its window, and its mean current into the hold (over two
    whole PRBS7 periods: period_mean's scale is 1 and IDLE_A drops out).
    Raises when a window holds fewer than 8 clock edges or not the stream's
    count of data edges."""
    means = pw.window_means(t, ck, d, i_hold, seg, t0_s, idle_a, "scan segment")
    return [(ph, code, unwrap_about(p, ph), m)
            for (_, _, _, ph, code, _), (p, m) in zip(seg, means)]


# ----------------------------------------------------------------- the characteristic
def code_branch(points) -> tuple[list, list]:
    """The measured falling branch of the code-32 characteristic from its
    (phase, current) POINTS (unwrapped phases, any order, spanning less
    than a UI): sorted by phase, the run round the point of smallest
    |current| that falls at every step; points past the characteristic's
    jump (where the current rises again) are left out. Returns (phases,
    currents), phases rising. Raises on fewer than two finite points, two
    at one phase, a span of a UI or more, or a run of fewer than two."""
    pts = sorted((float(p), float(i)) for p, i in points)
    if len(pts) < 2 or not all(np.isfinite(v) for q in pts for v in q):
        raise cm.BenchError(f"scan: {len(pts)} points, two or more finite ones needed")
    ph = [q[0] for q in pts]
    if any(b - a < 1e-6 for a, b in zip(ph, ph[1:])):
        raise cm.BenchError(f"scan: two points at one phase: {ph}")
    if ph[-1] - ph[0] >= 1.0:
        raise cm.BenchError(f"scan: the points span {ph[-1] - ph[0]:.3f} UI, less than 1 needed")
    cur = [q[1] for q in pts]
    j = int(np.argmin(np.abs(cur)))
    lo, hi = j, j
    while lo > 0 and cur[lo - 1] > cur[lo]:
        lo -= 1
    while hi < len(cur) - 1 and cur[hi + 1] < cur[hi]:
        hi += 1
    if hi - lo < 1:
        raise cm.BenchError("scan: the characteristic falls at no step round its point nearest "
                            "zero: " + ", ".join(f"{p:.3f} {i * 1e6:+.3f} uA" for p, i in pts))
    return ph[lo:hi + 1], cur[lo:hi + 1]


def _check_branch(phases, currents) -> tuple[np.ndarray, np.ndarray]:
    ph = np.asarray(phases, dtype=float)
    cur = np.asarray(currents, dtype=float)
    if ph.ndim != 1 or ph.shape != cur.shape or ph.size < 2 or not (
            np.all(np.isfinite(ph)) and np.all(np.isfinite(cur))):
        raise cm.BenchError("scan: a branch of two or more finite points needed")
    if np.any(np.diff(ph) <= 0) or np.any(np.diff(cur) >= 0):
        raise cm.BenchError("scan: a branch's phases must rise and its currents fall")
    return ph, cur


def segment_poly(phases, currents, k: int) -> np.poly1d:
    """The characteristic between branch points K and K + 1: the quadratic
    through them and the nearer (in phase) of their neighbours, or the line
    through them when the branch has two points or that quadratic does not
    fall over the whole interval."""
    ph, cur = _check_branch(phases, currents)
    n = ph.size
    if not 0 <= k < n - 1:
        raise cm.BenchError(f"scan: interval {k} outside the branch's {n - 1}")
    line = np.poly1d(np.polyfit(ph[k:k + 2], cur[k:k + 2], 1))
    cands = []
    if k >= 1:
        cands.append((ph[k] - ph[k - 1], k - 1))
    if k + 2 < n:
        cands.append((ph[k + 2] - ph[k + 1], k))
    if not cands:
        return line
    j = min(cands)[1]
    q = np.poly1d(np.polyfit(ph[j:j + 3], cur[j:j + 3], 2))
    dq = q.deriv()
    if not (dq(ph[k]) < 0 and dq(ph[k + 1]) < 0):
        return line
    return q


def branch_current(phases, currents, x: float) -> float:
    """The characteristic at phase X on the branch (segment_poly); raises
    outside its first and last points."""
    ph, _ = _check_branch(phases, currents)
    if not ph[0] <= x <= ph[-1]:
        raise cm.BenchError(f"scan: phase {x!r} outside the branch {ph[0]:.4f}..{ph[-1]:.4f}")
    k = min(int(np.searchsorted(ph, x, side="right")) - 1, ph.size - 2)
    return float(segment_poly(phases, currents, max(k, 0))(x))


def branch_zero(phases, currents, step_a: float = 0.0, extrap_ui: float = EXTRAP_MAX_UI):
    """Where the characteristic (segment_poly between the branch's points)
    plus STEP_A falls through zero; beyond the branch's first or last point
    by at most EXTRAP_UI, the end interval's curve continued (its line
    where that curve does not fall over the whole stretch); None when the
    zero lies farther out (the DAC's current is not cancelled on the
    measured characteristic, or not near enough to it to say)."""
    ph, cur = _check_branch(phases, currents)
    if not math.isfinite(step_a) or not (math.isfinite(extrap_ui) and extrap_ui >= 0):
        raise cm.BenchError(f"scan: DAC step {step_a!r}, extrapolation {extrap_ui!r}")
    y = cur + step_a
    if y[0] <= 0 or y[-1] > 0:
        if y[0] <= 0:
            k, a, b = 0, ph[0] - extrap_ui, ph[0]
        else:
            k, a, b = ph.size - 2, ph[-1], ph[-1] + extrap_ui
        if b <= a:
            return None
        poly = segment_poly(ph, cur, k)
        d = poly.deriv()
        if not (d(a) < 0 and d(b) < 0):
            poly = np.poly1d(np.polyfit(ph[k:k + 2], cur[k:k + 2], 1))
        poly = poly + step_a
        if poly(a) * poly(b) > 0:
            return None
        lo, hi = a, b
    else:
        k = next(j for j in range(ph.size - 1) if y[j] > 0 >= y[j + 1])
        if y[k + 1] == 0:
            return float(ph[k + 1])
        poly = segment_poly(ph, cur, k) + step_a
        lo, hi = ph[k], ph[k + 1]
    roots = [r.real for r in np.atleast_1d(poly.roots) if abs(r.imag) < 1e-12
             and lo - 1e-12 <= r.real <= hi + 1e-12]
    if len(roots) != 1:
        raise cm.BenchError(f"scan: {len(roots)} zeros between {lo:.4f} and {hi:.4f}")
    return float(min(max(roots[0], lo), hi))


def branch_table(phases, currents, step_ui: float = TABLE_STEP_UI) -> tuple[list, list]:
    """The characteristic as a table for the model (linear between its
    entries): every point of the branch and the phases every STEP_UI
    between, the current there (branch_current)."""
    ph, _ = _check_branch(phases, currents)
    if not (math.isfinite(step_ui) and step_ui > 0):
        raise cm.BenchError(f"scan: table step {step_ui!r}")
    xs = set(float(p) for p in ph)
    x = math.ceil(ph[0] / step_ui) * step_ui
    while x < ph[-1]:
        if all(abs(x - p) > 1e-9 for p in xs):
            xs.add(float(x))
        x += step_ui
    grid = sorted(xs)
    return grid, [branch_current(phases, currents, v) for v in grid]


def reach_of(zeros: dict) -> tuple[float, float]:
    """(negative reach, positive reach) of one seed from its zeros {code:
    phase or None}: phase(32) - phase(0) and phase(63) - phase(32); an end
    code with no zero (None: its current not cancelled on the measured
    branch, where the closed loop would slip or was not measured) gives
    0. Raises when code 32 has no zero or a code is missing."""
    for k in (CODE_MID, CODE_NEG, CODE_POS):
        if k not in zeros:
            raise cm.BenchError(f"scan: no entry for code {k}")
        v = zeros[k]
        if v is not None and not np.isfinite(v):
            raise cm.BenchError(f"scan: non-finite zero for code {k}")
    if zeros[CODE_MID] is None:
        raise cm.BenchError("scan: code 32 has no zero on the characteristic")
    neg = 0.0 if zeros[CODE_NEG] is None else zeros[CODE_MID] - zeros[CODE_NEG]
    pos = 0.0 if zeros[CODE_POS] is None else zeros[CODE_POS] - zeros[CODE_MID]
    return neg, pos


def code_zeros(phases, currents, dac_a: dict, codes=range(64)) -> dict:
    """{code: phase or None} for every code in CODES: where the branch plus
    the DAC's measured step from code 32 (dac_a[code] - dac_a[32], its DNL
    in it) falls through zero (branch_zero). Raises on a code outside 0..63
    or with no finite DAC current, or no finite current for code 32."""
    if CODE_MID not in dac_a or not np.isfinite(dac_a[CODE_MID]):
        raise cm.BenchError("scan: no DAC current for code 32")
    out = {}
    for k in codes:
        k = _check_code(k)
        if k not in dac_a or not np.isfinite(dac_a[k]):
            raise cm.BenchError(f"scan: no DAC current for code {k}")
        out[k] = branch_zero(phases, currents, float(dac_a[k]) - float(dac_a[CODE_MID]))
    return out


def lock_points(results: dict) -> tuple[dict, float]:
    """({circuit tag: code 32's zero}, their max - min) over RESULTS ({seed
    or None: run_seed's result}). Raises on fewer than one result or a
    missing or non-finite zero."""
    pts = {}
    for r in results.values():
        z = r["zeros"].get(CODE_MID) if isinstance(r.get("zeros"), dict) else None
        if z is None or not math.isfinite(z):
            raise cm.BenchError(f"scan: {r.get('tag')} has no lock point")
        pts[r["tag"]] = float(z)
    if not pts:
        raise cm.BenchError("scan: no lock points")
    return pts, max(pts.values()) - min(pts.values())


def worst_seeds(results: dict) -> list:
    """The drawn seeds (not None) of the smallest negative and of the
    smallest positive reach among RESULTS ({seed: result}), the first on a
    tie, sorted, one or two. Raises when RESULTS hold no drawn seed."""
    drawn = {s: r for s, r in results.items() if s is not None}
    if not drawn:
        raise cm.BenchError("scan: no drawn seed")
    order = sorted(drawn)
    neg = min(order, key=lambda s: drawn[s]["neg"])
    pos = min(order, key=lambda s: drawn[s]["pos"])
    return sorted({neg, pos})


# ----------------------------------------------------------------- the DAC
DAC_CODES = (CODE_NEG, CODE_MID, CODE_POS)
DAC_PREFIXES = ("xcpdac.", "xcp_pll.", "xbias.")
DAC_RELAX_S = 400e-12     # each code's op relaxed by a short transient (docs/notes/loop-cpdac-op.md)
DENSITY = PRBS7_TRANSITIONS / PRBS7_PERIOD


def _dac_lines(c: dict, vcp: float, vcn: float) -> list:
    """The DAC deck's circuit (dac_deck)."""
    from benches import pump as pb
    vdd = c["vdd"]
    xdac = ch.lane_instance("xcpdac")
    xcp = ch.lane_instance("xcp_pll")
    hi, lo = pb.input_levels("pll", vdd)
    lines = ["Vdd vdd 0 {vdd}", f"Iref vdd iref {ch.IREF:g}", f"Rref vdd iref {ch.R_REF:g}",
             "Vhi chi 0 {vdd}", ch._top_level(ch.lane_instance("xbias"))]
    for net, lvl in zip(xcp[1:5], (lo, hi, lo, hi)):     # up_p up_n dn_p dn_n: idle
        lines += [f"Vin_{net} in_{net} 0 {lvl:g}", f"Rin_{net} in_{net} {net} {pb.R_IN_OHM:g}"]
    lines += [f"Rc_en chi {xcp[5]} {ch.R_CODE:g}", ch._top_level(xcp), ch._top_level(xdac),
              f"Vhp hp 0 {vcp:.6g}", f"Vhn hn 0 {vcn:.6g}",
              f"Rhp hp {xdac[7]} {ch.R_HOLD:g}", f"Rhn hn {xdac[8]} {ch.R_HOLD:g}"]
    for j, net in enumerate(xdac[1:7]):
        lines += [f"Vcs{5 - j} cs{5 - j}_src 0 0", f"Rcs{5 - j} cs{5 - j}_src {net} {ch.R_CODE:g}"]
    return lines


def _code_alters(code: int, vdd: float) -> str:
    return "".join(f"alter vcs{b} dc = {vdd if (code >> b) & 1 else 0:g}\n" for b in range(6))


def dac_deck(c: dict, vcp: float, vcn: float, draw: dict | None, codes=DAC_CODES,
             sweep: bool = False) -> str:
    """The lane's cpdac with its reference on the lane's PLL pump's vbt (the
    pump enabled, its inputs at the detector's idle CML levels through
    500 ohm), both on the loop nodes held at the scan transient's mean
    voltages (VCP, VCN) through R_HOLD each (bench sources at the blocks'
    own ports), the bias cell fed as in the scan deck, the code inputs at
    CMOS levels through 1 kohm; for each of CODES an op and a short
    transient, then i<code> = (i(vc_p) - i(vc_n))/2 into the hold. SWEEP:
    then an op at each of BIT_CODES and CHECK_CODES (o<code>), and at code
    32 the pump's err input held on (iup) and its ref input held on (idn).
    The pump's idle current is in every code's figure alike and drops out
    of the steps."""
    vdd = c["vdd"]
    xcp = ch.lane_instance("xcp_pll")
    from benches import pump as pb
    hi, lo = pb.input_levels("pll", vdd)
    body = ""
    if draw is not None:
        d, g = ch.draw_subset(draw, DAC_PREFIXES)
        body += mm.alter_lines(d, g) + mm.readback_lines(g)
    for code in codes:
        # what flows into vc_p goes on through Rhp into Vhp's + terminal
        body += (_code_alters(code, vdd) + f"tran 1p {DAC_RELAX_S:g}\n"
                 f"let nl = length(vhp#branch) - 1\n"
                 f"let i{code} = (vhp#branch[nl] - vhn#branch[nl])/2\nprint i{code}\n")
    if sweep:
        for code in BIT_CODES + CHECK_CODES:
            body += (_code_alters(code, vdd) + "op\n"
                     f"let o{code} = (vhp#branch - vhn#branch)/2\nprint o{code}\n")
        body += _code_alters(CODE_MID, vdd)
        up_p, up_n, dn_p, dn_n = xcp[1:5]
        for name, on in (("iup", (up_p, up_n)), ("idn", (dn_p, dn_n))):
            body += (f"alter vin_{on[0]} dc = {hi:g}\nalter vin_{on[1]} dc = {lo:g}\nop\n"
                     f"let {name} = (vhp#branch - vhn#branch)/2\nprint {name}\n"
                     f"alter vin_{on[0]} dc = {lo:g}\nalter vin_{on[1]} dc = {hi:g}\n")
    return (cm.deck_head("margin scan: the offset-current DAC's current at the held loop nodes", c)
            + "\n".join(_dac_lines(c, vcp, vcn)) + "\n" + ch._deck_control(body))


def dac_check(relaxed: dict, ops: dict) -> dict:
    """The every-code currents OPS ({code: A}, 0..63) checked against the relaxed
    codes RELAXED ({code: A}): each within DAC_OP_TOL_A of its relaxed
    value (else an op found another solution), and every step between
    neighbouring codes within DAC_STEP_MAX_LSB of the mean LSB ((o63 -
    o0)/63, which must be positive). Returns {'lsb_a', 'dnl_lsb' (code k:
    step k-1 -> k in LSB less 1, codes 1..63), 'inl_lsb' (code k: against
    the line through codes 0 and 63)}. Raises otherwise."""
    if sorted(ops) != list(range(64)) or not all(np.isfinite(v) for v in ops.values()):
        raise cm.BenchError("scan: the DAC deck gave no finite current for every code 0..63")
    for k, v in relaxed.items():
        if not np.isfinite(v) or abs(ops[k] - v) > DAC_OP_TOL_A:
            raise cm.BenchError(f"scan: DAC code {k}: op {ops[k] * 1e9:+.3f} nA against the relaxed "
                                f"{v * 1e9:+.3f} nA (another operating point)")
    lsb = (ops[63] - ops[0]) / 63
    if not lsb > 0:
        raise cm.BenchError(f"scan: the DAC's mean step {lsb * 1e9:+.3f} nA is not positive")
    dnl = {k: (ops[k] - ops[k - 1]) / lsb - 1.0 for k in range(1, 64)}
    bad = {k: v for k, v in dnl.items() if abs(v + 1.0) > DAC_STEP_MAX_LSB}
    if bad:
        raise cm.BenchError("scan: DAC steps beyond the bound (a spurious operating point?): "
                            + ", ".join(f"{k - 1}->{k} {v + 1:+.2f} LSB" for k, v in bad.items()))
    inl = {k: (ops[k] - ops[0]) / lsb - k for k in range(64)}
    return {"lsb_a": float(lsb), "dnl_lsb": dnl, "inl_lsb": inl}


def dac_from_bits(ops: dict) -> dict:
    """Every code's current {0..63: A} from OPS ({code: A} at BIT_CODES and
    CHECK_CODES): code 0's plus the weight (its code's current less code
    0's) of each bit the code sets. The cpdac's weight 2^b is 2^b unit cells
    of its own and the loop nodes are held, so the cells' currents add; each
    of CHECK_CODES must equal the sum of its bits' weights within
    DAC_OP_TOL_A (else they do not add, or an op found another solution).
    Raises on a missing or non-finite op."""
    need = BIT_CODES + CHECK_CODES
    if not isinstance(ops, dict) or any(k not in ops for k in need):
        raise cm.BenchError(f"scan: the DAC deck gave no current at every code of {need}")
    if not all(isinstance(ops[k], (int, float)) and np.isfinite(ops[k]) for k in need):
        raise cm.BenchError("scan: the DAC deck gave a current that is not finite")
    base = float(ops[0])
    w = {b: float(ops[1 << b]) - base for b in range(6)}
    full = {k: base + sum(w[b] for b in range(6) if (k >> b) & 1) for k in range(64)}
    for k in CHECK_CODES:
        if abs(full[k] - ops[k]) > DAC_OP_TOL_A:
            raise cm.BenchError(f"scan: DAC code {k}: its op {ops[k] * 1e9:+.3f} nA against "
                                f"{full[k] * 1e9:+.3f} nA from the bit weights (they do not add)")
    return full


def dac_currents(c: dict, folder: Path, vcp: float, vcn: float,
                 draw: dict | None) -> tuple[dict, str]:
    """The DAC deck at VCP, VCN (dac_deck with SWEEP): {'dac_a' ({code: A},
    every code, from the bit weights: dac_from_bits), 'relaxed_a' (codes 0,
    32, 63), 'up_a', 'dn_a' (the
    pump's err and ref inputs held on, less code 32's current), 'lin'
    (dac_check), 'drawn' (devices, or None)} and the log."""
    deck = dac_deck(c, vcp, vcn, draw, sweep=True)
    n_drawn = None
    if draw is not None:
        _, g = ch.draw_subset(draw, DAC_PREFIXES)
        n_drawn = ch.check_deck_draw(_dac_lines(c, vcp, vcn), g, DAC_PREFIXES)
    log = cm.run_ngspice(deck, folder, "dac")
    relaxed = {k: cm.meas(log, f"i{k}") for k in DAC_CODES}
    ops = dac_from_bits({k: cm.meas(log, f"o{k}") for k in BIT_CODES + CHECK_CODES})
    lin = dac_check(relaxed, ops)
    up, dn = cm.meas(log, "iup") - ops[CODE_MID], cm.meas(log, "idn") - ops[CODE_MID]
    if not (up > 0 > dn):
        raise cm.BenchError(f"scan: the pump's up {up * 1e6:+.3f} uA and dn {dn * 1e6:+.3f} uA at "
                            "the held nodes: up > 0 > dn expected")
    return {"dac_a": ops, "relaxed_a": relaxed, "up_a": float(up), "dn_a": float(dn), "lin": lin,
            "drawn": n_drawn}, log


def placement(first: tuple, dac_a: dict, up_a: float) -> dict:
    """The second transient's set phases from the first window's point
    FIRST (set phase, code 32, measured phase, current), the DAC's currents
    DAC_A and the pump's up current UP_A: the gain K = DENSITY x UP_A (the
    Hogge detector's ideal slope), code 32's zero predicted one Newton step
    from the first point (measured phase + current / K), each end code's
    its plus its DAC step / K; the windows PLACE_MARGIN_UI beyond each end
    code's predicted zero, inside BRANCH_UI (measured phase) and at least
    MIN_SPACING_UI from the first point, moved from measured to set phases
    by the first window's own offset. Returns {'gain_a_per_ui',
    'zeros_ui' {0, 32, 63: predicted}, 'set_ui' (two set phases, rising),
    'measured_ui' (where they are expected)}. Raises on a gain that is not
    positive or a garbled input."""
    ph_set, code, ph_meas, i_a = first
    vals = [float(x) for x in (ph_set, ph_meas, i_a, up_a)]
    if code != CODE_MID or not all(math.isfinite(v) for v in vals):
        raise cm.BenchError(f"placement: first point {first!r}, up {up_a!r}")
    for k in DAC_CODES:
        if k not in dac_a or not math.isfinite(dac_a[k]):
            raise cm.BenchError(f"placement: no DAC current for code {k}")
    k_gain = DENSITY * float(up_a)
    if not k_gain > 0:
        raise cm.BenchError(f"placement: gain {k_gain!r} from the up current is not positive")
    z32 = float(ph_meas) + float(i_a) / k_gain
    z = {k: z32 + (dac_a[k] - dac_a[CODE_MID]) / k_gain for k in DAC_CODES}
    lo = max(min(z[CODE_NEG], z32) - PLACE_MARGIN_UI, BRANCH_UI[0])
    hi = min(max(z[CODE_POS], z32) + PLACE_MARGIN_UI, BRANCH_UI[1])
    lo = min(lo, float(ph_meas) - MIN_SPACING_UI)
    hi = max(hi, float(ph_meas) + MIN_SPACING_UI)
    off = float(ph_meas) - float(ph_set)
    return {"gain_a_per_ui": k_gain, "zeros_ui": z, "measured_ui": (lo, hi),
            "set_ui": (lo - off, hi - off)}


OUTER_MIN_UI = 0.02        # an outer window only this far or more beyond the branch's end point


def outer_placement(points, zeros: dict, dac_a: dict) -> dict:
    """The third transient's windows, for an end code whose zero the first
    two transients did not find (ZEROS[code] None) while its current is
    still not cancelled at the branch's end point on its side: the zero
    predicted on the secant between that end point and the point of the
    branch nearest it (the measured characteristic's own slope there, not
    the placement's gain), the window PLACE_MARGIN_UI beyond it, inside
    BRANCH_UI, and only when that lies OUTER_MIN_UI or more beyond the end
    point; measured to set phase by the end point's own offset. POINTS are
    the code-32 points (set phase, code, measured phase, current). Returns
    {'set_ui' (rising, none, one or two), 'measured_ui', 'codes'}. Raises on
    a garbled input."""
    pts = sorted((float(q[2]), float(q[1]), float(q[0]), float(q[3])) for q in points
                 if q[1] == CODE_MID)
    if len(pts) < 2 or not all(math.isfinite(v) for q in pts for v in q):
        raise cm.BenchError(f"outer_placement: {len(pts)} finite code-32 points, two needed")
    for k in (CODE_MID, CODE_NEG, CODE_POS):
        if k not in dac_a or not math.isfinite(dac_a[k]) or k not in zeros:
            raise cm.BenchError(f"outer_placement: no DAC current or zero entry for code {k}")
    b_ph, b_cur = code_branch([(q[0], q[3]) for q in pts])
    by_meas = {q[0]: q for q in pts}
    out = []
    for code, end, near, side in ((CODE_NEG, 0, 1, -1), (CODE_POS, -1, -2, +1)):
        if zeros[code] is not None:
            continue
        p_end, i_end = b_ph[end], b_cur[end]
        y_end = i_end + dac_a[code] - dac_a[CODE_MID]
        if side * y_end <= 0:       # cancelled at the end point: the zero lies inside, no window
            continue
        slope = (b_cur[near] - i_end) / (b_ph[near] - p_end)
        if not slope < 0:
            raise cm.BenchError(f"outer_placement: the branch does not fall at its end ({slope!r})")
        z = p_end - y_end / slope
        m = z + side * PLACE_MARGIN_UI
        m = max(m, BRANCH_UI[0]) if side < 0 else min(m, BRANCH_UI[1])
        if side * (m - p_end) < OUTER_MIN_UI:
            continue
        q = by_meas[p_end]
        out.append((m, m - (q[0] - q[2]), code))
    out.sort()
    return {"measured_ui": tuple(o[0] for o in out), "set_ui": tuple(o[1] for o in out),
            "codes": tuple(o[2] for o in out)}


# ----------------------------------------------------------------- one circuit
class _Limit:
    """At most N of a bench's parts at once (USLOCK_JOBS), the rest waiting."""

    def __init__(self, n: int):
        self.sem = threading.Semaphore(max(1, int(n)))

    def wrap(self, fn):
        def run():
            with self.sem:
                return fn()
        return run


def transient_points(c: dict, sub: Path, name: str, snap: dict, vctrl: float, la: dict,
                     segments, draw: dict | None, with_idle: bool = True) -> dict:
    """One scan transient: {'points' (segment_means), 'log', 'vc_v' (mean
    v(vc_p), v(vc_n) over the windows), 'idle_a' (the mean current into the
    hold over the idle window, the data held; None without it), 'drawn'
    (the deck's drawn devices, or None), 'seg'}."""
    deck, seg, idle, t0, _, n_drawn = scan_deck(c, snap, vctrl, la, segments, draw, with_idle)
    log = cm.run_ngspice(deck, sub, name)
    w = np.loadtxt(sub / "scan.txt", ndmin=2)
    if w.shape[1] != 8 or len(w) < 1000 or not np.all(np.isfinite(w)):
        raise cm.BenchError(f"{sub / 'scan.txt'}: shape {w.shape}, 8 finite columns expected")
    t = w[:, 0]
    i_idle = (ch.mean_between(t, w[:, 5], t0 + idle[0] * UI, t0 + idle[1] * UI)
              if with_idle else None)
    pts = segment_means(t, w[:, 1] - w[:, 2], w[:, 3] - w[:, 4], w[:, 5], seg, t0,
                        i_idle if with_idle else 0.0)
    a, b = t0 + seg[0][1] * UI, t0 + seg[-1][2] * UI
    return {"points": pts, "log": log, "idle_a": i_idle, "drawn": n_drawn, "seg": seg,
            "vc_v": (ch.mean_between(t, w[:, 6], a, b), ch.mean_between(t, w[:, 7], a, b))}


def run_seed(c: dict, folder: Path, snap: dict, vctrl: float, la: dict,
             seed: int | None) -> dict:
    """One circuit (seed None: nominal): the first window at LOCK_GUESS_UI,
    the DAC deck at its loop nodes, the two windows placed round the end
    codes' predicted zeros, an outer window where an end code's zero lies
    beyond them (outer_placement), the branch, every code's zero and the
    two reaches (the module docstring)."""
    draw = ch.lane_draw(c, seed) if seed is not None else None
    tag = "nominal" if seed is None else f"seed{seed}"
    sub = folder / tag
    first = transient_points(c, sub / "first", "scan", snap, vctrl, la,
                             ((LOCK_GUESS_UI, CODE_MID),), draw)
    vcp, vcn = first["vc_v"]
    dac, dlog = dac_currents(c, sub, vcp, vcn, draw)
    place = placement(first["points"][0], dac["dac_a"], dac["up_a"])
    ends = transient_points(c, sub / "ends", "scan", snap, vctrl, la,
                            tuple((p, CODE_MID) for p in place["set_ui"]), draw, with_idle=False)
    pts = first["points"] + ends["points"]
    # a third transient where an end code's zero lies beyond the placed window
    z2 = code_zeros(*code_branch([(p, i) for _, code, p, i in pts if code == CODE_MID]),
                    dac["dac_a"], codes=DAC_CODES)
    outer = outer_placement(pts, z2, dac["dac_a"])
    logs = [first["log"], ends["log"]]
    if outer["set_ui"]:
        more = transient_points(c, sub / "outer", "scan", snap, vctrl, la,
                                tuple((p, CODE_MID) for p in outer["set_ui"]), draw,
                                with_idle=False)
        pts = pts + more["points"]
        logs.append(more["log"])
    place = dict(place, outer=outer)
    sigma = None
    if draw is not None:              # the offsets ngspice holds, read back from every deck
        _, g, _ = ch.detector_deck_draw(draw)
        back = mm.read_back(first["log"], g)
        if any(mm.read_back(lg, g) != back for lg in logs[1:]):
            raise cm.BenchError(f"{tag}: the transients hold different offsets")
        _, gd = ch.draw_subset(draw, DAC_PREFIXES)
        back_d = mm.read_back(dlog, gd)
        for k in set(back) & set(back_d):
            if abs(back[k] - back_d[k]) > 1e-9:
                raise cm.BenchError(f"{tag}: {k} differs between the decks")
        back.update(back_d)
        mm.check_applied(back, {k: draw["draws"][k] for k in back})
        sigma = mm.drawn_sigma_v(back)
    branch = code_branch([(p, i) for _, code, p, i in pts if code == CODE_MID])
    zeros = code_zeros(*branch, dac["dac_a"])
    neg, pos = reach_of(zeros)
    drawn = None
    if draw is not None:
        names = set(ch.detector_deck_draw(draw)[1]) | set(ch.draw_subset(draw, DAC_PREFIXES)[1])
        drawn = {"scan": first["drawn"], "dac": dac["drawn"], "all": len(names)}
    return {"tag": tag, "points": pts, "zeros": zeros, "neg": neg, "pos": pos, "sigma": sigma,
            "dac": dac, "dac_a": dac["dac_a"], "vc_v": (vcp, vcn), "branch": branch,
            "place": place, "idle_a": first["idle_a"], "drawn": drawn, "draw": draw}


def inplace_zero(p1: tuple, p2: tuple):
    """The zero of the line through two in-place points (phase, current)
    where it falls (extrapolated when it lies outside them), and whether
    they bracket it; None when the current does not fall between them.
    Raises on garbled points."""
    (a, ia), (b, ib) = sorted((tuple(map(float, p1)), tuple(map(float, p2))))
    if not all(math.isfinite(v) for v in (a, ia, b, ib)) or b - a < 1e-6:
        raise cm.BenchError(f"inplace_zero: {p1!r}, {p2!r}")
    if not ib < ia:
        return None
    z = a + (b - a) * ia / (ia - ib)
    return z, bool(a <= z <= b)


def validate_seed(c: dict, folder: Path, snap: dict, vctrl: float, la: dict, r: dict) -> dict:
    """--validate at one circuit's result R: codes 0 and 63 held in place
    (the DAC in the deck) at their zeros from the DAC's currents +-
    VALIDATE_HALF_UI (set phases by the first window's offset; a code with
    no zero there at its predicted one), one transient; each point's
    additivity residual (its current less the branch's at its phase plus the
    DAC's step; None off the branch) and each code's in-place zero.
    Returns {'points', 'residual_a' {(code, phase): A or None}, 'zeros'
    {code: (zero, bracketed) or None}}."""
    off = r["points"][0][2] - r["points"][0][0]
    segs = []
    for code in (CODE_NEG, CODE_POS):
        z = r["zeros"][code] if r["zeros"][code] is not None else r["place"]["zeros_ui"][code]
        segs += [(z - VALIDATE_HALF_UI - off, code), (z + VALIDATE_HALF_UI - off, code)]
    tr = transient_points(c, folder / r["tag"] / "validate", "scan", snap, vctrl, la, segs,
                          r["draw"], with_idle=False)
    ph, cur = r["branch"]
    dac = r["dac_a"]
    res, zeros = {}, {}
    for code in (CODE_NEG, CODE_POS):
        pp = [(p, i) for _, cd, p, i in tr["points"] if cd == code]
        for p, i in pp:
            try:
                res[(code, p)] = i - (branch_current(ph, cur, p) + dac[code] - dac[CODE_MID])
            except cm.BenchError:
                res[(code, p)] = None
        zeros[code] = inplace_zero(*pp)
    return {"points": tr["points"], "residual_a": res, "zeros": zeros}


def trimmed_code(offset_code_v) -> int:
    """The offset-DAC code whose pad-referred offset (the record's
    offset_code_v, 64 values) lies nearest zero: the code the calibration
    converges on, to a step. Raises on a garbled table."""
    tab = np.asarray(offset_code_v, dtype=float)
    if tab.shape != (64,) or not np.all(np.isfinite(tab)):
        raise cm.BenchError("offset_code_v: 64 finite values expected")
    return int(np.argmin(np.abs(tab)))


def write_map(path: Path, scan: dict, shifts: dict) -> None:
    """The margin scan's map as CSV: os code, cs code, shift (UI), error
    ratio, errors expected in the scan's bits (model)."""
    rows = ["os_code,cs_code,shift_ui,ber,errors"]
    for j in sorted(scan):
        for k in sorted(shifts):
            sh = "nan" if shifts[k] is None else f"{shifts[k]:.6f}"
            rows.append(f"{j},{k},{sh},{scan[j]['ber'][k]:.6e},{scan[j]['errors'][k]:.6e}")
    path.write_text("\n".join(rows) + "\n")


# ----------------------------------------------------------------- the bathtub's inputs
def pump_point(c: dict, pump: str, vctrl: float, state: str, folder: Path, draws: dict,
               groups: dict) -> float:
    """One operating point of the pump bench (benches/pump.py pump_deck: the
    pump PUMP in STATE with its servo holding VCTRL, the lane's DRAWS on the
    pump and the bias cell, read back): its current into the filter (A,
    signed as the pump bench's: > 0 raises vctrl). Raises when the servo
    did not hold the point within 5 mV or a drawn offset is not read back."""
    from benches import pump as pb
    weights = pb.read_lane_weights()
    sub = pb.subset(draws, (pb.INSTANCE[pump] + ".", "xbias."))
    if not sub:
        raise cm.BenchError(f"pump_point: the lane's draw holds no {pump} pump device")
    deck = pb.pump_deck(c, pump, weights[pump], (float(vctrl),), (state,), sub, groups)
    log, _ = pb.run_with_retry(deck, folder, "pump")
    p = pb.parse_states(log, (state,), 1)[(state, 0)]
    if abs(p["vp_v"] - p["vn_v"] - vctrl) > 5e-3:
        raise cm.BenchError(f"pump_point: {pump} {state} at {vctrl:+.4f} V held "
                            f"{p['vp_v'] - p['vn_v']:+.4f} V")
    g = {k: v for k, v in groups.items() if k in sub}
    back = mm.read_back(log, g)
    for k, v in sub.items():
        if abs(back[k] - v) > 1e-6:
            raise cm.BenchError(f"pump_point: {k} read back {back[k]:.6g} V, drawn {v:.6g} V")
    return float(p["i_a"] + pb.anchor_current_a(p["vp_v"], p["vn_v"]))


def loop_currents(c: dict, folder: Path, draw: dict, vctrl: float) -> dict:
    """The pump currents the bathtub's loop reads that the scan transient
    does not hold, at the lane's draw (the pump bench's operating points):
    the PLL pump's up and dn currents at vctrl = 0 as magnitudes (the
    record's pll.up_a, dn_a) and the FLL pump's current disabled at VCTRL
    (fll.hold_a there; it flows into the locked loop)."""
    from benches import pump as pb
    groups = pb.loop_groups(cm.leaf_netlist_text(), pb.read_lane_weights())
    draws = {k: float(v) for k, v in draw["draws"].items() if k in groups}
    up = pump_point(c, "pll", 0.0, "up", folder / "pll_up", draws, groups)
    dn = pump_point(c, "pll", 0.0, "dn", folder / "pll_dn", draws, groups)
    up_a, dn_a = ch.pump_magnitudes({"up_a": up, "dn_a": dn}, "PLL")
    hold = pump_point(c, "fll", vctrl, "hold", folder / "fll_hold", draws, groups)
    return {"up_a": up_a, "dn_a": dn_a, "fll_hold_a": hold}


def bathtub_loop(branch, idle_a: float, pumps: dict) -> dict:
    """The loop as the bathtub reads it at the lane's seed: the detector's
    table from the scan transient's code-32 branch (BRANCH: phases rising,
    the PRBS7 period's mean current, every idle current in it) less its
    idle current IDLE_A (the record's pd_current_a, the pulse part), the
    static current at the lock loop voltage IDLE_A plus the FLL pump's hold
    current, and the PLL pump's up and dn currents (PUMPS, loop_currents)."""
    ph, cur = branch
    if len(ph) < 2 or len(ph) != len(cur):
        raise cm.BenchError(f"bathtub_loop: {len(ph)} phases, {len(cur)} currents")
    for k in ("up_a", "dn_a", "fll_hold_a"):
        if k not in pumps or not math.isfinite(pumps[k]):
            raise cm.BenchError(f"bathtub_loop: no {k}")
    if not math.isfinite(idle_a):
        raise cm.BenchError(f"bathtub_loop: idle current {idle_a!r}")
    return {"pd_phase_ui": [float(p) for p in ph],
            "pd_current_a": [float(i) - idle_a for i in cur],
            "static_a": float(idle_a + pumps["fll_hold_a"]),
            "up_a": float(pumps["up_a"]), "dn_a": float(pumps["dn_a"])}


def _place(s_ui: float, centre_ui: float) -> float:
    """S_UI moved by whole UIs to lie within half a UI of CENTRE_UI (as
    model/budget.py places the sampling instant)."""
    return centre_ui + ((s_ui - centre_ui + 0.5) % 1.0) - 0.5


def bathtub_map(*, frontend: dict, ring: dict, temp_c: float, filt: dict, loop_in: dict,
                eye_result: dict, os_codes, shifts_ui: dict, n_bits: float) -> dict:
    """model/budget.py margin_scan's arithmetic on the parts of a block
    record that it reads, and no more: FRONTEND (offset_code_v, gain_dc,
    noise_la_in_vrms), RING (lock_vctrl_v, kvco_hz_per_v and the jitter
    terms: stages, stage_tail_a, load_ohm, swing_v, slew_v_per_s,
    pair_noise_a2_per_hz), TEMP_C, FILT ([filter]) and LOOP_IN (the
    detector's table pd_phase_ui / pd_current_a, the static current at the
    lock voltage static_a, up_a, dn_a: bathtub_loop). For each offset code:
    the eye's edges at its threshold, the lock phase and its sampling
    instant, the ring's and the noise's jitter, the loop's tracking error
    (model/budget.py timing_margin's terms) and the bathtub over SHIFTS_UI
    (model/budget.py bathtub). Returns {os code: bathtub result with
    'closed', 'sample_ui' and 'tracking_error_ui'}, and the loop's figures
    {'lock_phase_ui', 'kpd_a_per_ui', 'fn_hz', 'zeta', 'ring_rj_rms_ui'});
    model errors raise."""
    from model import budget, loop
    from model.pda import ModelError, crossing_phase_ui, eye_edges, link
    for key in ("time_ui", "wc1_in_v", "wc0_in_v", "best_index", "prbs_in_v", "height_in_v"):
        if key not in eye_result:
            raise ModelError(f"eye_result has no {key!r}: pass model.pda.eye_at's result")
    lk = link()
    ui, f_clk = float(lk["ui_s"]), float(lk["clock_hz"])
    ph = loop.lock_phase_ui(pd_phase_ui=loop_in["pd_phase_ui"],
                            pd_current_a=loop_in["pd_current_a"], static_a=loop_in["static_a"])
    kpd = loop.kpd_a_per_ui(pd_phase_ui=loop_in["pd_phase_ui"],
                            pd_current_a=loop_in["pd_current_a"], phase_ui=ph)
    kv = loop.vco_gain_ui_per_v_s(kvco_hz_per_v=float(ring["kvco_hz_per_v"]), f_clk_hz=f_clk,
                                  t_ui_s=ui)
    fig = loop.loop_figures(kpd_a_per_ui=kpd, kvco_ui_per_v_s=kv, rz_ohm=filt["rz_ohm"],
                            cz_f=filt["cz_f"], c2_f=filt["c2_f"], ccm_f=filt["ccm_f"])
    f = budget.ERROR_GRID_HZ
    z = loop.filter_impedance_ohm(f_hz=f, rz_ohm=filt["rz_ohm"], cz_f=filt["cz_f"],
                                  c2_f=filt["c2_f"], ccm_f=filt["ccm_f"])
    g = loop.open_loop_gain(f_hz=f, kpd_a_per_ui=kpd, kvco_ui_per_v_s=kv, z_ohm=z)
    e_mag = np.abs(loop.error_transfer(g=g))
    rj = budget.ring_jitter({"ring": ring, "meta": {"temp_c": float(temp_c)}}, f_osc_hz=f_clk,
                            error_f_hz=f, error_transfer_mag=e_mag)
    sig_ring = rj["ring_tracked_rms_s"] / ui
    sig_n = float(frontend["noise_la_in_vrms"])
    levels = np.asarray(eye_result["prbs_in_v"], dtype=float)
    settle = budget.settle_periods_for(fn_hz=fig["fn_hz"], zeta_value=fig["zeta"],
                                       period_s=levels.shape[0] * ui)
    n = budget._pos("n_bits", n_bits)
    out = {}
    for j in os_codes:
        vos_pad = budget.residual_offset_v(offset_code_v=frontend["offset_code_v"], os_code=j)
        vos = vos_pad * budget._pos("frontend.gain_dc", frontend["gain_dc"])
        try:
            ed = eye_edges(time_ui=eye_result["time_ui"], wc1_v=eye_result["wc1_in_v"],
                           wc0_v=eye_result["wc0_in_v"], threshold_v=vos,
                           best=int(eye_result["best_index"]))
        except ModelError as exc:
            if "closed at the threshold" not in str(exc):
                raise
            codes = sorted(shifts_ui)
            out[int(j)] = {"ber": {k: 0.5 for k in codes}, "errors": {k: n / 2 for k in codes},
                           "free": [], "width_ui": 0.0, "lo_code": None, "hi_code": None,
                           "wall_neg": True, "wall_pos": True, "closed": True,
                           "sample_ui": math.nan}
            continue
        cross, _ = crossing_phase_ui(levels_v=levels, threshold_v=vos)
        centre = 0.5 * (ed["left_ui"] + ed["right_ui"])
        flat = levels.ravel() - vos
        nxt = np.roll(flat, -1)
        kx = np.nonzero(np.signbit(flat) != np.signbit(nxt))[0]
        tc = (kx + flat[kx] / (flat[kx] - nxt[kx])) / levels.shape[1]
        tc = (tc - cross) % levels.shape[0]
        tr = budget.tracking_error_ui(
            crossings_ui=tc, period_ui=int(levels.shape[0]), up_a=loop_in["up_a"],
            dn_a=loop_in["dn_a"], static_a=loop_in["static_a"], rz_ohm=filt["rz_ohm"],
            cz_f=filt["cz_f"], c2_f=filt["c2_f"], ccm_f=filt["ccm_f"], kvco_ui_per_v_s=kv,
            t_ui_s=ui, substeps_per_ui=budget.TRACK_SUBSTEPS_PER_UI, settle_periods=settle,
            measure_periods=budget.TRACK_MEASURE_PERIODS)
        s_lock = _place(cross + (1.0 - ph), centre)
        s = centre + (s_lock - centre)
        r = budget.bathtub(left_ui=ed["left_ui"], right_ui=ed["right_ui"], sample_ui=s,
                           sigma_left_ui=math.hypot(sig_ring, sig_n / ed["slope_left_v_per_ui"]),
                           sigma_right_ui=math.hypot(sig_ring,
                                                     sig_n / ed["slope_right_v_per_ui"]),
                           tracking_ui=tr["tracking_error_ui"], shifts_ui=shifts_ui,
                           n_bits=n_bits)
        r.update(closed=False, sample_ui=s, tracking_error_ui=tr["tracking_error_ui"])
        out[int(j)] = r
    info = {"lock_phase_ui": ph, "kpd_a_per_ui": kpd, "fn_hz": fig["fn_hz"],
            "zeta": fig["zeta"], "ring_rj_rms_ui": sig_ring}
    return out, info


def eye_of(frontend: dict) -> dict:
    """The model's eye (model/pda.py eye_at, as model.pda.eye takes it from
    a record) from the front end's pulse response and la characteristic."""
    from benches.prbs import prbs7
    from model import pda
    return pda.eye_at(pulse_v=frontend["pulse_v"], pulse_dt_s=frontend["pulse_dt_s"],
                      t_ui_s=float(pda.link()["ui_s"]), la_vin_v=frontend["la_vin_v"],
                      la_vout_v=frontend["la_vout_v"], phases_per_ui=pda.PHASES_PER_UI,
                      prbs_bits=prbs7(127, ch.SEED_PRBS))


def _tag(seed) -> str:
    return "nominal" if seed is None else f"seed {seed}"


def print_seed(r: dict) -> None:
    """One circuit's lines: its points, idle, DAC, placement and zeros."""
    for ph, code, p, i in r["points"]:
        print(f"# {r['tag']}: code {code:2d} set {ph:.4f} UI, measured {p:.4f} UI: "
              f"{i * 1e6:+.4f} uA", flush=True)
    d, pl = r["dac"], r["place"]
    lin = d["lin"]
    k_dnl = max(lin["dnl_lsb"], key=lambda k: abs(lin["dnl_lsb"][k]))
    k_inl = max(lin["inl_lsb"], key=lambda k: abs(lin["inl_lsb"][k]))
    print(f"# {r['tag']}: idle {r['idle_a'] * 1e9:+.3f} nA; DAC " + ", ".join(
        f"code {k} {d['dac_a'][k] * 1e6:+.4f} uA" for k in DAC_CODES)
        + f" at vc_p/vc_n {r['vc_v'][0]:.4f}/{r['vc_v'][1]:.4f} V; LSB {lin['lsb_a'] * 1e9:.2f} nA, "
        f"DNL worst {lin['dnl_lsb'][k_dnl]:+.2f} LSB at {k_dnl - 1}->{k_dnl}, INL worst "
        f"{lin['inl_lsb'][k_inl]:+.2f} LSB at {k_inl}; pump up {d['up_a'] * 1e6:.3f} uA, "
        f"dn {d['dn_a'] * 1e6:+.3f} uA", flush=True)
    print(f"# {r['tag']}: placement (gain {pl['gain_a_per_ui'] * 1e6:.3f} uA/UI from the up "
          "current): predicted zeros " + ", ".join(
              f"code {k} {pl['zeros_ui'][k]:.4f}" for k in DAC_CODES)
          + " UI; windows set at " + ", ".join(f"{p:.4f}" for p in pl["set_ui"]) + " UI",
          flush=True)
    o = pl.get("outer")
    if o and o["set_ui"]:
        print(f"# {r['tag']}: outer window(s) for code(s) "
              + ", ".join(str(k) for k in o["codes"]) + " (zero beyond the placed window; "
              "the branch's own secant at its end): set at "
              + ", ".join(f"{p:.4f}" for p in o["set_ui"]) + " UI", flush=True)
    b_ph, _ = r["branch"]

    def zero_text(z):
        if z is None:
            return "none on the measured branch"
        past = max(b_ph[0] - z, z - b_ph[-1])
        return f"{z:.4f} UI" + (f" ({past:.4f} UI past the branch's end)" if past > 0 else "")
    print(f"# {r['tag']}: branch {b_ph[0]:.4f}..{b_ph[-1]:.4f} UI ({len(b_ph)} points); zeros "
          + ", ".join(f"code {k} " + zero_text(r["zeros"][k]) for k in DAC_CODES)
          + f"; reach -{r['neg']:.4f} / +{r['pos']:.4f} UI", flush=True)
    if r["drawn"] is not None:
        print(f"# {r['tag']}: drawn devices: scan deck {r['drawn']['scan']}, DAC deck "
              f"{r['drawn']['dac']}, {r['drawn']['all']} in all (checked against each deck's "
              "flattening)", flush=True)


def main(argv=None) -> int:
    from benches.lane import lane_seed
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--seeds", type=int, default=SEEDS)
    ap.add_argument("--validate", action="store_true",
                    help="then codes 0 and 63 in place at the nominal circuit and the worst "
                         "seeds (designing)")
    a = ap.parse_args(argv)
    if a.seeds < 1:
        raise cm.BenchError("--seeds: one or more (the lane's seed is among them)")
    c = cm.corner(a.corner)
    folder = cm.run_dir(f"scan/{c['name']}")
    cost: dict = {}
    seed_lane = lane_seed(c)
    draw_lane = ch.lane_draw(c, seed_lane)
    # the parts of the block record that the scan and its bathtub read, at the
    # lane's draw, side by side: first what needs nothing else
    offset_table = ch._find("offset_table", ("benches.offset_cal", "benches.offdac"))
    s1 = ch.in_parallel({
        "ring": lambda: ch.ring_record(c, folder, draw_lane),
        "frontend": lambda: ch.frontend_record(c, folder, draw_lane),
        "offset table": lambda: [float(x) for x in offset_table(c, folder / "offdac", seed_lane)]},
        cost)
    (ring_rec, ring_x), (fe_rec, la) = s1["ring"], s1["frontend"]
    table = s1["offset table"]
    if len(table) != 64:
        raise cm.BenchError(f"offset_table gave {len(table)} codes, not 64")
    vctrl = ring_rec["lock_vctrl_v"]
    snap = ring_x["snap"]
    seeds = [None] + sorted(set(range(1, a.seeds + 1)) | {seed_lane})
    lim = _Limit(cm.jobs(len(seeds) + 2))

    def seed_part(seed):
        return lim.wrap(lambda: run_seed(c, folder, snap, vctrl, la, seed))
    # then what needs the ring's lock point: the filter, the pumps' currents
    # and each seed's scan
    s2 = ch.in_parallel({
        "filter": lim.wrap(lambda: ch.filter_record(c, folder, vctrl, ring_x["ccm_ring_f"],
                                                    draw_lane)),
        "pump currents": lim.wrap(lambda: loop_currents(c, folder / "pump", draw_lane, vctrl))}
        | {"scan " + _tag(seed): seed_part(seed) for seed in seeds}, cost)
    filt, _ = s2["filter"]
    pumps = s2["pump currents"]
    results = {}
    for seed in seeds:
        r = s2["scan " + _tag(seed)]
        print_seed(r)
        results[seed] = r
    worst_neg = min(results.values(), key=lambda r: r["neg"])
    worst_pos = min(results.values(), key=lambda r: r["pos"])
    cm.figure("phase_reach_neg_ui", worst_neg["neg"], "{:.4f}")
    cm.figure("phase_reach_pos_ui", worst_pos["pos"], "{:.4f}")
    print(f"# worst: negative reach at {worst_neg['tag']}, positive at {worst_pos['tag']}")
    for seed in seeds:
        r = results[seed]
        cm.figure(f"reach_neg_{r['tag']}_ui", r["neg"], "{:.4f}")
        cm.figure(f"reach_pos_{r['tag']}_ui", r["pos"], "{:.4f}")
    cm.figure("seeds", float(len(seeds) - 1), "{:.0f}")
    lp, spread = lock_points(results)
    for seed in seeds:
        cm.figure(f"lock_point_{results[seed]['tag']}_ui", lp[results[seed]["tag"]], "{:.4f}")
    cm.figure("lock_point_spread_ui", spread, "{:.4f}")
    sig = [r["sigma"] for r in results.values() if r["sigma"] is not None]
    # the rms of the offsets the decks hold, read back: a subset of the lane's draw,
    # which is scaled to the corner's sigma over each of its two sets
    cm.figure("drawn_sigma_mv", min(sig) * 1e3, "{:.2f}")
    counts = {r["drawn"]["all"] for r in results.values() if r["drawn"] is not None}
    if len(counts) != 1:
        raise cm.BenchError(f"scan: the seeds' decks hold different drawn devices: {counts}")
    cm.figure("scan_drawn_devices", float(counts.pop()), "{:.0f}")
    if a.validate:
        targets = [None] + worst_seeds(results)
        s3 = ch.in_parallel({"validate " + _tag(s): lim.wrap(
            lambda s=s: validate_seed(c, folder, snap, vctrl, la, results[s])) for s in targets},
            cost)
        for s in targets:
            v, r = s3["validate " + _tag(s)], results[s]
            for ph, code, p, i in v["points"]:
                res = v["residual_a"][(code, p)]
                print(f"# {r['tag']}: code {code:2d} in place, set {ph:.4f} UI, measured {p:.4f} "
                      f"UI: {i * 1e6:+.4f} uA; additivity residual "
                      + ("off the branch" if res is None else f"{res * 1e9:+.2f} nA"), flush=True)
            for code in (CODE_NEG, CODE_POS):
                z = v["zeros"][code]
                print(f"# {r['tag']}: code {code} in place: zero "
                      + ("none (no falling current)" if z is None else
                         f"{z[0]:.4f} UI{'' if z[1] else ' (extrapolated)'}")
                      + f" (from the DAC's current: {r['zeros'][code]})", flush=True)
    # the bathtub (model): the lane's seed, its zeros, its detector table, the eye and jitter
    with ch.Part("bathtub", cost):
        lane_r = results[seed_lane]
        z_all = code_zeros(*lane_r["branch"], lane_r["dac_a"])
        shifts = {k: (None if v is None else v - z_all[CODE_MID]) for k, v in z_all.items()}
        loop_in = bathtub_loop(branch_table(*lane_r["branch"]), lane_r["idle_a"], pumps)
        fe = {**fe_rec, "offset_code_v": table}
        scan, info = bathtub_map(frontend=fe, ring=ring_rec, temp_c=float(c["temp"]),
                                 filt=filt, loop_in=loop_in, eye_result=eye_of(fe),
                                 os_codes=range(64), shifts_ui=shifts, n_bits=SCAN_BITS)
        write_map(folder / f"margin_scan_{c['name']}.csv", scan, shifts)
    print(f"# bathtub loop (lane's seed {seed_lane}): up {loop_in['up_a'] * 1e6:.3f} uA, "
          f"dn {loop_in['dn_a'] * 1e6:.3f} uA, static {loop_in['static_a'] * 1e9:+.3f} nA "
          f"(idle {lane_r['idle_a'] * 1e9:+.3f}, FLL hold {pumps['fll_hold_a'] * 1e9:+.3f}), "
          f"lock phase {info['lock_phase_ui']:.4f} UI, Kpd {info['kpd_a_per_ui'] * 1e6:.3f} "
          f"uA/UI, fn {info['fn_hz'] / 1e6:.2f} MHz, zeta {info['zeta']:.3f}, ring jitter "
          f"{info['ring_rj_rms_ui'] * 1e3:.3f} mUI rms", flush=True)
    lin = lane_r["dac"]["lin"]
    cm.figure("bathtub_dac_dnl_max_lsb", max(abs(v) for v in lin["dnl_lsb"].values()), "{:.3f}")
    os_trim = trimmed_code(table)
    bt = scan[os_trim]
    cm.figure("bathtub_width_ui", bt["width_ui"], "{:.4f}")
    cm.figure("bathtub_os_code", float(os_trim), "{:.0f}")
    cm.figure("bathtub_lo_cs_code", float(bt["lo_code"] if bt["lo_code"] is not None else -1),
              "{:.0f}")
    cm.figure("bathtub_hi_cs_code", float(bt["hi_code"] if bt["hi_code"] is not None else -1),
              "{:.0f}")
    cm.figure("bathtub_wall_neg_reached", float(bt["wall_neg"]), "{:.0f}")
    cm.figure("bathtub_wall_pos_reached", float(bt["wall_pos"]), "{:.0f}")
    cm.figure("bathtub_sample_ui", bt["sample_ui"], "{:.4f}")
    open_os = [j for j in sorted(scan) if scan[j]["width_ui"] > 0]
    cm.figure("os_codes_open", float(len(open_os)), "{:.0f}")
    print("# bathtub (model estimate, ring random jitter, noise at the la input and the loop's "
          "tracking error as timing_* of the model bench give them; errors expected in "
          f"{SCAN_BITS:.3g} bits a code): os code {os_trim}, error-free cs codes "
          f"{bt['lo_code']}..{bt['hi_code']}", flush=True)
    for k, v in cost.items():
        cm.figure(f"cpu_{k.replace(' ', '_')}_s", v, "{:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # every failure exits non-zero with its reason
        print(f"scan: FAILED: {exc}", file=sys.stderr)
        sys.exit(2)

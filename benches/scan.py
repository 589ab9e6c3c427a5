"""Command bench `scan`: the margin scan's sampling-phase reach on
transistors, and its bathtub from the model.

  python3 -m benches.scan --corner tt        (also slow, fast; --seeds N, --validate)

Reach (transistors, schematic, open loop), for the nominal circuit and the
fixed seeds 1..SEEDS:
- the scan transient: the detector bench of benches/characterize.py (the
  ring's own tap waveform from the bisected ring at this corner through
  50 ohm into the I phbuf under the lane's I load, PRBS7 at the la output's
  levels and edges through 100 ohm, the lane's Hogge detector xpd under
  the deser's data pairs, the PLL pump xcp_pll enabled, the filter xlpf
  held at the lock loop voltage by a floating source through 10 ohm a leg)
  (the lane's offset-current DAC xcpdac is left out of it at code 32, where
  it carries no current: see scan_deck). The data phase steps
  through PHASES_UI (six phases round the UI, docs/notes/scan-branch.md).
  Each phase sends one copy of a 24-bit stretch of the PRBS7 period
  (scan_block: 14 transitions, as many at even as at odd bit boundaries,
  so both of the half-rate detector's latches count alike, as over the two
  periods the lane runs), after a run-in; the window runs from the
  quiet point 2.5 UI after the last edge of the copy before to the one
  after its own last edge (the pulses of its edges whole inside it), and
  its mean current scaled to the period's transition density (period_mean:
  idle + (64/127)(width/edges)(window - idle)) is the PRBS7 period's mean
  current: the detector and pump's averaged current, every idle current
  included. The idle current is read after the last window with the data
  held (8 to 14 UI after the last edge). This reads
  the 127-bit means of the earlier form to a few nA
  (docs/notes/scan-cost.md; --rereduce DIR gives both on an earlier run).
- the DAC deck: the lane's cpdac and PLL pump (enabled, inputs idle; the
  DAC's reference is a tail on the pump's vbt) on the loop nodes held at
  the transient's mean voltages through 10 ohm; the current into the hold
  at codes 0, 32 and 63 (each op relaxed by a 400 ps transient).
- each code's zero: the phase at which the transient's averaged current
  plus the DAC's step from code 32 falls through zero (linear between the
  two phases): where the closed PLL settles with that code, the detector
  and pump's averaged current cancelling the DAC's. The phase is the data
  crossings' at the detector's pins against the clock's (the detector
  bench's reduction), unwrapped about the set phase.
  phase_reach_neg_ui = min over nominal and seeds of phase(32) - phase(0)
  phase_reach_pos_ui = min over nominal and seeds of phase(63) - phase(32)
  (code 63 sources current into vc_p, which moves the zero to a later data
  phase; a seed whose end code moves the wrong way gives a negative reach;
  a zero outside the two phases fails the bench: the detector's
  characteristic is not measured there.)
  --validate: the nominal run also holds codes 63 and 0 in place at three
  phases each and prints their own zeros beside those from the DAC's
  currents (designing; docs/notes/scan-cpdac-common-mode.md).
Mismatch: the lane's draw (benches/characterize.py lane_draw) at each seed
on the devices the decks hold (xpd's deciding latches, xcp_pll, xcpdac,
xbias), applied with alter and read back (drawn_sigma_mv: the smallest rms
over the seeds of what the decks hold, a subset of the lane's draw, whose
12 mV rms holds over its whole set).

Bathtub (model, an estimate): at the lane's seed, the parts of the block
record that model/budget.py margin_scan reads and no more (bathtub_map,
its arithmetic on those parts): the ring (benches/characterize.py
ring_record: its bisected lock point, Kvco and jitter terms; it also gives
the scan transient its clock and loop voltage), the front end
(frontend_record: the pulse response, la characteristic and noise; the
la's levels and edges for the scan), the filter (filter_record), the
offset table (the offset-DAC codes' thresholds: benches/offset_cal.py
offset_table), the detector's table from the lane seed's scan branch
(its idle current subtracted; the lock phase is where that branch plus
the FLL pump's hold current falls through zero) and three pump operating
points (the PLL pump's up and dn currents at vctrl 0, the FLL pump's hold
current at the lock voltage: loop_currents); the model's eye
(model/pda.py) and, at every offset-DAC code, the timing terms of
model/budget.py timing_margin at that
threshold; each cs code's shift from the lane seed's characteristic, with the DAC's
step linear in the code between the three measured codes (code_zeros; a
code whose current is not cancelled on the branch has no lock point and
counts as erring); each code's error
ratio from the eye's edges with the ring's random jitter, the noise at the
la input over the eye's slope and the loop's tracking error
(model/budget.py bathtub); errors expected in SCAN_BITS bits a code; a code
is error-free when fewer than one is expected. bathtub_width_ui: the shift
span of the error-free run of cs codes around 32 at the offset-DAC code
whose offset lies nearest zero (bathtub_os_code); bathtub_wall_neg_reached
/ _pos_reached: 0 when the run reaches the DAC's end code (the width is
then the scan's span on that side, not the eye's). The whole map (os code,
cs code, shift, error ratio, errors) goes to margin_scan_<corner>.csv in
the run folder (scripts/plot_bathtub.py draws it).

Prints `name = number` (schematic for the reach, model for the bathtub;
this corner). Exits non-zero on any failure.
"""
from __future__ import annotations

import argparse
import math
import os
import sys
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
from benches.measure import circular_phase_ui, crossings  # noqa: E402
from benches.pdwindow import (IDLE_FROM_UI, IDLE_TO_UI, PRBS7_TRANSITIONS,  # noqa: E402,F401
                              QUIET_LAG_UI, QUIET_LEAD_UI, START_SETTLE_BITS,
                              WINDOW_MIN_BITS, WINDOW_MIN_EDGES, balanced_edges,
                              period_mean, quiet_points, scan_block)

UI = ch.UI
TSTEP = ch.TSTEP
PRBS7_PERIOD = ch.PRBS7_PERIOD
CODE_MID, CODE_NEG, CODE_POS = 32, 0, 63
PHASES_UI = tuple(1 / 12 + k / 6 for k in range(6))   # six phases round the UI, 1/6 apart:
# the characteristic is a falling sawtooth whose jump moves with mismatch
# (a seed at tt put the zero at 0.27 UI and the jump near 0.95 UI, where two
# fixed ends at 0.05 and 0.95 UI read a wrong zero: docs/notes/scan-branch.md)
SEGMENTS = tuple((p, CODE_MID) for p in PHASES_UI)
# --validate: the end codes in place too, a snake through three phases (no
# step larger than half a UI: data_pwl's edges)
VALIDATE_PHASES_UI = (0.05, 0.5, 0.95)
VALIDATE_SEGMENTS = (tuple((p, CODE_MID) for p in VALIDATE_PHASES_UI)
                     + tuple((p, CODE_POS) for p in VALIDATE_PHASES_UI[::-1])
                     + tuple((p, CODE_NEG) for p in VALIDATE_PHASES_UI))
# Each segment's window: benches/pdwindow.py (the stretch scan_block picks,
# its quiet points, the run-in, the idle window and period_mean), shared
# with the block record's detector bench (docs/notes/scan-cost.md).
CODE_SETTLE_BITS = 16      # after a code step (the DAC and the pump's common mode)
CODE_EDGE_S = 30e-12
SEEDS = 4                  # seeds 1..4: the lane's seed and three more
SCAN_BITS = 1e7            # bits a code of the margin scan (the bathtub's stated count)
LOOP_PREFIXES = ("xpd.", "xcp_pll.", "xcpdac.", "xbias.")


def _check_code(code) -> int:
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 64:
        raise cm.BenchError(f"scan: code {code!r} outside 0..63")
    return int(code)


def scan_stream(segments, seed_bits: int = ch.SEED_PRBS, min_bits: int = WINDOW_MIN_BITS):
    """The scan stream for SEGMENTS [(phase, code)]: copies of the PRBS7
    stretch scan_block gives, one a segment (after a run-in, the copy's tail
    from START_SETTLE_BITS before the first window, at the first segment's
    phase and code, and a settle copy before a segment whose code
    differs from the one before), then the data held at its last level.
    Returns (bits, seg, idle): segment j (k0, x1, x2, phase, code, n): its
    phase and code from bit boundary k0 on (its first copy's first bit; the
    first segment's from the start);
    its window from x1 to x2 (UI from the first bit), quiet points
    QUIET_LAG_UI after the last edge of the copy before it and of its own
    copy, holding that copy's n edges; idle (a, b): IDLE_FROM_UI to
    IDLE_TO_UI after the last edge. Raises on a code outside 0..63 or a
    phase step back by more than the block's quiet run allows."""
    segments = [(float(ph), _check_code(code)) for ph, code in segments]
    return pw.block_stream(segments, CODE_SETTLE_BITS, seed_bits, min_bits, "scan_stream")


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


def scan_deck(c: dict, snap: dict, vctrl: float, la: dict, segments, draw: dict | None):
    """The scan deck: the detector bench's circuit and, when a segment holds
    a code other than 32 (--validate), the lane's cpdac on the held filter
    with its code drivers. At code 32 alone the DAC is left out: every bit
    is dumped there (no current: the DAC deck measures it), the hold makes
    its loading of the loop nodes irrelevant, and it nearly doubled the
    transient's cost (123 s against 70 s for two segments at tt).
    Returns (deck, seg, idle, t0, tstop)."""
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
    alter = ""
    if draw is not None:
        d, g = ch.draw_subset(draw, LOOP_PREFIXES if with_dac else
                              tuple(x for x in LOOP_PREFIXES if x != "xcpdac."))
        alter = mm.alter_lines(d, g) + mm.readback_lines(g)
    tstop = t0 + (idle[1] + 1) * UI
    vecs = ["v(ck_p)", "v(ck_n)", "v(la_p)", "v(la_n)", "i(vhold)", "v(vc_p)", "v(vc_n)"]
    body = (alter + f"save {' '.join(vecs)}\ntran {TSTEP:g} {tstop:.6g} 0 {TSTEP:g}\n"
            f"set wr_singlescale\nwrdata scan.txt {' '.join(vecs)}")
    deck = (cm.deck_head("margin scan: Hogge detector, PLL pump and offset-current DAC "
                         "into a held filter", c, ["hogge_pd"])
            + "\n".join(lines) + "\n" + ch._deck_control(body))
    return deck, seg, idle, t0, tstop


def unwrap_about(measured_ui: float, set_ui: float) -> float:
    """MEASURED (modulo 1 UI) moved by whole UIs to lie within 0.5 UI of SET."""
    if not (np.isfinite(measured_ui) and np.isfinite(set_ui)):
        raise cm.BenchError(f"unwrap_about: {measured_ui!r}, {set_ui!r}")
    return float(set_ui + ((measured_ui - set_ui + 0.5) % 1.0) - 0.5)


def segment_means(t, ck, d, i_hold, seg, t0_s: float, idle_a: float):
    """[(set phase, code, measured phase, mean current)] of each segment
    (scan_stream's): the data crossings' phase against the clock's rising
    crossings over its window, and the PRBS7 period's mean current into the
    hold from the window's (period_mean, with IDLE_A). Raises when a window
    holds fewer than 8 clock edges or not the stream's count of data edges."""
    means = pw.window_means(t, ck, d, i_hold, seg, t0_s, idle_a, "scan segment")
    return [(ph, code, unwrap_about(p, ph), m)
            for (_, _, _, ph, code, _), (p, m) in zip(seg, means)]


def zero_phase(points, code: int) -> float:
    """The phase at which the mean current of CODE's segments falls through
    zero (linear between its phases). Raises when CODE has fewer than two
    segments or its current does not fall through zero over them."""
    pts = sorted((p, i) for _, cd, p, i in points if cd == code)
    if len(pts) < 2:
        raise cm.BenchError(f"scan: code {code} has {len(pts)} segment(s), two or more needed")
    ph = [p for p, _ in pts]
    if any(b <= a for a, b in zip(ph, ph[1:])):
        raise cm.BenchError(f"scan: code {code}'s measured phases do not rise: {ph}")
    return ch.falling_zero(ph, [i for _, i in pts])


def falling_branch(points) -> tuple[list, list]:
    """The detector's characteristic as one falling branch: of the (phase,
    current) POINTS of code 32 over one UI (phases modulo 1, any order),
    the run round the UI from the largest current forward to the smallest
    (the sawtooth's falling part; the points past the smallest lie on the
    flank where it rises again, near where the data edge meets the sampling
    edge, and are left out), the phases after the wrap moved up by one UI.
    Returns (phases, currents), phases rising. Raises on fewer than three
    points, two points at one phase, a run of fewer than three points or a
    current that does not fall at every step of the run."""
    pts = sorted(((float(p) % 1.0, float(i)) for p, i in points), key=lambda x: x[0])
    if len(pts) < 3 or not all(np.isfinite(v) for q in pts for v in q):
        raise cm.BenchError(f"scan: {len(pts)} points, three or more finite ones needed")
    ph = [q[0] for q in pts]
    if any(b - a < 1e-6 for a, b in zip(ph, ph[1:])) or ph[0] + 1.0 - ph[-1] < 1e-6:
        raise cm.BenchError(f"scan: two points at one phase: {ph}")
    n = len(pts)
    cur = [q[1] for q in pts]
    j_max, j_min = int(np.argmax(cur)), int(np.argmin(cur))
    order = [(j_max + k) % n for k in range((j_min - j_max) % n + 1)]
    run = [cur[k] for k in order]
    if len(order) < 3 or any(b >= a for a, b in zip(run, run[1:])):
        raise cm.BenchError("scan: the characteristic has no falling run of three points or "
                            "more from its largest to its smallest current: "
                            + ", ".join(f"{p:.3f} {i * 1e6:+.3f} uA" for p, i in pts))
    # unwrap: a point whose index lies below the run's first lies past the wrap
    phases = [pts[k][0] + (1.0 if k < j_max else 0.0) for k in order]
    return phases, run


def branch_zero(phases, currents, step_a: float = 0.0):
    """Where CURRENTS + STEP_A falls through zero on the branch (linear
    between its points), or None when it does not inside the branch (the
    DAC's current is not cancelled on the measured characteristic)."""
    y = [i + step_a for i in currents]
    if y[0] <= 0 or y[-1] > 0:
        return None
    return ch.falling_zero(phases, y)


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


DAC_CODES = (CODE_NEG, CODE_MID, CODE_POS)
DAC_PREFIXES = ("xcpdac.", "xcp_pll.", "xbias.")
DAC_RELAX_S = 400e-12     # each code's op relaxed by a short transient (docs/notes/loop-cpdac-op.md)


def dac_deck(c: dict, vcp: float, vcn: float, draw: dict | None, codes=DAC_CODES) -> str:
    """The lane's cpdac with its reference on the lane's PLL pump's vbt (the
    pump enabled, its inputs at the detector's idle CML levels through
    500 ohm), both on the loop nodes held at the scan transient's mean
    voltages (VCP, VCN) through R_HOLD each (bench sources at the blocks'
    own ports), the bias cell fed as in the scan deck, the code inputs at
    CMOS levels through 1 kohm; for each code an op and a short transient,
    then i<code> = (i(vc_p) - i(vc_n))/2 into the hold. The pump's idle
    current is in every code's figure alike and drops out of the steps."""
    from benches import pump as pb
    vdd = c["vdd"]
    xdac = ch.lane_instance("xcpdac")
    xcp = ch.lane_instance("xcp_pll")
    hi, lo = pb.input_levels("pll", vdd)
    lines = ["Vdd vdd 0 {vdd}", f"Iref vdd iref {ch.IREF:g}", f"Rref vdd iref {ch.R_REF:g}",
             "Vhi chi 0 {vdd}", ch._top_level(ch.lane_instance("xbias")),
             f"Vil il 0 {lo:g}", f"Vih ih 0 {hi:g}"]
    for net, lvl in zip(xcp[1:5], ("il", "ih", "il", "ih")):     # up_p up_n dn_p dn_n
        lines.append(f"Rin_{net} {lvl} {net} {pb.R_IN_OHM:g}")
    lines += [f"Rc_en chi {xcp[5]} {ch.R_CODE:g}", ch._top_level(xcp), ch._top_level(xdac),
              f"Vhp hp 0 {vcp:.6g}", f"Vhn hn 0 {vcn:.6g}",
              f"Rhp hp {xdac[7]} {ch.R_HOLD:g}", f"Rhn hn {xdac[8]} {ch.R_HOLD:g}"]
    for j, net in enumerate(xdac[1:7]):
        lines += [f"Vcs{5 - j} cs{5 - j}_src 0 0", f"Rcs{5 - j} cs{5 - j}_src {net} {ch.R_CODE:g}"]
    body = ""
    if draw is not None:
        d, g = ch.draw_subset(draw, DAC_PREFIXES)
        body += mm.alter_lines(d, g) + mm.readback_lines(g)
    for code in codes:
        for b in range(6):
            body += f"alter vcs{b} dc = {vdd if (code >> b) & 1 else 0:g}\n"
        # what flows into vc_p goes on through Rhp into Vhp's + terminal
        body += (f"tran 1p {DAC_RELAX_S:g}\nlet nl = length(vhp#branch) - 1\n"
                 f"let i{code} = (vhp#branch[nl] - vhn#branch[nl])/2\nprint i{code}\n")
    return (cm.deck_head("margin scan: the offset-current DAC's current at the held loop nodes", c)
            + "\n".join(lines) + "\n" + ch._deck_control(body))


def dac_currents(c: dict, folder: Path, vcp: float, vcn: float,
                 draw: dict | None) -> tuple[dict, str]:
    """({code: current into the filter (A)} of DAC_CODES, the log) (dac_deck)."""
    log = cm.run_ngspice(dac_deck(c, vcp, vcn, draw), folder, "dac")
    return {k: cm.meas(log, f"i{k}") for k in DAC_CODES}, log


def zeros_from(points, dac_a: dict) -> dict:
    """{code: phase or None} where the code-32 characteristic (its falling
    branch round the UI, falling_branch) plus the DAC's current step
    (dac_a[code] - dac_a[32]) falls through zero (branch_zero)."""
    for k in DAC_CODES:
        if k not in dac_a or not np.isfinite(dac_a[k]):
            raise cm.BenchError(f"scan: no DAC current for code {k}")
    ph, cur = falling_branch([(p, i) for _, cd, p, i in points if cd == CODE_MID])
    return {k: branch_zero(ph, cur, dac_a[k] - dac_a[CODE_MID]) for k in DAC_CODES}


def code_zeros(phases, currents, dac_a: dict, codes=range(64)) -> dict:
    """{code: phase or None} for every code in CODES: the DAC's step from
    code 32 linear in the code between the measured codes 0, 32 and 63
    (the DAC is binary weighted, its steps within a few % of one LSB:
    benches/loop.py), on the falling branch (branch_zero). Raises on a
    missing DAC current or a code outside 0..63."""
    for k in DAC_CODES:
        if k not in dac_a or not np.isfinite(dac_a[k]):
            raise cm.BenchError(f"scan: no DAC current for code {k}")
    out = {}
    for k in codes:
        if isinstance(k, bool) or not isinstance(k, (int, np.integer)) or not 0 <= k < 64:
            raise cm.BenchError(f"scan: code {k!r} outside 0..63")
        step = float(np.interp(k, [0, 32, 63], [dac_a[CODE_NEG] - dac_a[CODE_MID], 0.0,
                                                dac_a[CODE_POS] - dac_a[CODE_MID]]))
        out[int(k)] = branch_zero(phases, currents, step)
    return out


def gap_phases(phases) -> tuple[float, float]:
    """Two set phases inside the branch's unmeasured gap (from its last
    point to its first one UI on, where the jump lies), at a third and two
    thirds of it. Raises on fewer than two phases or a branch that spans a
    whole UI or more."""
    if len(phases) < 2:
        raise cm.BenchError("gap_phases: two or more branch phases needed")
    g = phases[0] + 1.0 - phases[-1]
    if not 0 < g < 1:
        raise cm.BenchError(f"gap_phases: the branch spans {1 - g:.3f} UI")
    return phases[-1] + g / 3, phases[-1] + 2 * g / 3


def transient_points(c: dict, sub: Path, name: str, snap: dict, vctrl: float, la: dict,
                     segments, draw: dict | None) -> dict:
    """One scan transient: {'points' (segment_means), 'log', 'vc_v' (mean
    v(vc_p), v(vc_n) from the first window on), 'idle_a' (the mean current
    into the hold over the idle window, the data held)}."""
    deck, seg, idle, t0, _ = scan_deck(c, snap, vctrl, la, segments, draw)
    log = cm.run_ngspice(deck, sub, name)
    w = np.loadtxt(sub / "scan.txt", ndmin=2)
    if w.shape[1] != 8 or len(w) < 1000 or not np.all(np.isfinite(w)):
        raise cm.BenchError(f"{sub / 'scan.txt'}: shape {w.shape}, 8 finite columns expected")
    t = w[:, 0]
    i_idle = ch.mean_between(t, w[:, 5], t0 + idle[0] * UI, t0 + idle[1] * UI)
    pts = segment_means(t, w[:, 1] - w[:, 2], w[:, 3] - w[:, 4], w[:, 5], seg, t0, i_idle)
    a, b = t0 + seg[0][1] * UI, t[-1]
    return {"points": pts, "log": log, "idle_a": i_idle,
            "vc_v": (ch.mean_between(t, w[:, 6], a, b), ch.mean_between(t, w[:, 7], a, b))}


def run_seed(c: dict, folder: Path, snap: dict, vctrl: float, la: dict, seed: int | None,
             segments=SEGMENTS) -> dict:
    """One seed (None: nominal): the scan transient over SEGMENTS, the DAC's
    currents at its loop nodes, the zeros and the two reaches. When an end
    code's zero is not on the measured branch, a second transient measures
    two phases inside the branch's gap (gap_phases) and the zeros are taken
    again on the branch of all the points: the gap left is a third of the
    first. Codes other than 32 among SEGMENTS (--validate) give their own
    zeros in place, printed beside the ones from the DAC's currents."""
    draw = ch.lane_draw(c, seed) if seed is not None else None
    tag = "nominal" if seed is None else f"seed{seed}"
    sub = folder / tag
    tr = transient_points(c, sub, "scan", snap, vctrl, la, segments, draw)
    pts, log, (vcp, vcn) = tr["points"], tr["log"], tr["vc_v"]
    idle = [tr["idle_a"]]
    dac, dlog = dac_currents(c, sub, vcp, vcn, draw)
    sigma = None
    if draw is not None:              # the offsets ngspice holds, read back from both decks
        with_dac = any(code != CODE_MID for _, code in segments)
        _, g = ch.draw_subset(draw, LOOP_PREFIXES if with_dac else
                              tuple(x for x in LOOP_PREFIXES if x != "xcpdac."))
        back = mm.read_back(log, g)
        _, gd = ch.draw_subset(draw, ("xcpdac.",))
        back.update(mm.read_back(dlog, gd))
        sigma = mm.drawn_sigma_v(back)
    zeros = zeros_from(pts, dac)
    refined = False
    if zeros[CODE_NEG] is None or zeros[CODE_POS] is None:
        ph, _ = falling_branch([(p, i) for _, cd, p, i in pts if cd == CODE_MID])
        gap = transient_points(c, folder / f"{tag}_gap", "scan", snap, vctrl, la,
                               tuple((q, CODE_MID) for q in gap_phases(ph)), draw)
        pts = pts + gap["points"]
        idle.append(gap["idle_a"])
        zeros = zeros_from(pts, dac)
        refined = True
    branch = falling_branch([(p, i) for _, cd, p, i in pts if cd == CODE_MID])
    in_place = {code: zero_phase(pts, code) for code in sorted({p[1] for p in pts})
                if code != CODE_MID and sum(1 for q in pts if q[1] == code) >= 2}
    neg, pos = reach_of(zeros)
    return {"tag": tag, "points": pts, "zeros": zeros, "neg": neg, "pos": pos, "sigma": sigma,
            "dac_a": dac, "vc_v": (vcp, vcn), "in_place": in_place, "branch": branch,
            "refined": refined, "idle_a": idle}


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


# ----------------------------------------------------------------- the earlier reduction
OLD_SETTLE_FIRST, OLD_SETTLE_STEP = 16, 2     # the 127-bit form's settles (code 32 only)


def old_segments(segments, seed_bits: int = ch.SEED_PRBS):
    """The bits and segments (k0, first averaged bit, phase) of the scan
    stream's earlier form: 16 bits, then each phase's settle of 2 bits and
    one PRBS7 period (127 bits) averaged."""
    seg, k = [], 0
    for j, (ph, _) in enumerate(segments):
        st = OLD_SETTLE_FIRST if j == 0 else OLD_SETTLE_STEP
        seg.append((k, k + st, float(ph)))
        k += st + PRBS7_PERIOD
    return list(ch.prbs7(k + 1, seed_bits)), seg


def rereduce_points(t, ck, d, i_hold, bits, seg, t0_s: float, min_bits: int = WINDOW_MIN_BITS):
    """Both reductions on one transient of the earlier form (old_segments):
    [(phase, code 32, measured phase, 127-bit mean, window estimate)], the
    window estimate from the scan block's stretch inside each 127-bit
    period (scan_stream's window on it, the idle current taken as 0: the earlier
    form holds no idle window; period_mean's (1 - scale) x idle is then the
    only term it leaves out). Raises when a period holds no such window."""
    trans = [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    blk = scan_block(min_bits=min_bits)
    tr = crossings(t, ck, 0.0, +1)
    td = crossings(t, d)
    out = []
    for k0, ka, ph in seg:
        end = ka + PRBS7_PERIOD
        # the block's stretch inside this period, between quiet points
        win = pw.block_window_in(trans, ka, ph, blk)
        a, b = t0_s + ka * UI, t0_s + end * UI
        r = tr[(tr >= a) & (tr < b)]
        r0 = circular_phase_ui(r, 2 * UI, 0.0) * 2 * UI
        x = td[(td >= a) & (td < b)]
        p = unwrap_about(circular_phase_ui(x, UI, r0), ph)
        wa, wb = t0_s + win[0] * UI, t0_s + win[1] * UI
        est = period_mean(ch.mean_between(t, i_hold, wa, wb), 0.0, win[1] - win[0], win[2])
        out.append((ph, CODE_MID, p, ch.mean_between(t, i_hold, a, b), est))
    return out


def rereduce(folder: Path) -> None:
    """Prints, for each seed folder of an earlier run of this bench (the
    127-bit form: FOLDER holds nominal/, seed<N>/ and seed<N>_gap/, each with
    scan.txt, and dac.log beside the first), the zeros of codes 0, 32 and
    63 and the two reaches from the 127-bit means and from the window
    estimates of the same waveforms (designing: docs/notes/scan-cost.md)."""
    folder = Path(folder)
    tags = sorted(p.name for p in folder.iterdir() if p.is_dir() and (
        p.name == "nominal" or (p.name.startswith("seed") and not p.name.endswith("_gap"))))
    if not tags:
        raise cm.BenchError(f"rereduce: no nominal/ or seed<N>/ folder in {folder}")
    t0 = ch.PD_START_PERIODS * 2 * UI

    def load(sub, segments):
        w = np.loadtxt(sub / "scan.txt", ndmin=2)
        if w.shape[1] != 8 or not np.all(np.isfinite(w)):
            raise cm.BenchError(f"{sub / 'scan.txt'}: shape {w.shape}")
        bits, seg = old_segments(segments)
        return rereduce_points(w[:, 0], w[:, 1] - w[:, 2], w[:, 3] - w[:, 4], w[:, 5], bits,
                               seg, t0)
    for tag in tags:
        log = (folder / tag / "dac.log").read_text()
        dac = {k: cm.meas(log, f"i{k}") for k in DAC_CODES}
        pts = load(folder / tag, SEGMENTS)
        gap = folder / f"{tag}_gap"
        if gap.is_dir():
            ph, _ = falling_branch([(p, i) for _, _, p, i, _ in pts])
            pts = pts + load(gap, tuple((q, CODE_MID) for q in gap_phases(ph)))
        for j, name in ((3, "127-bit means"), (4, "window estimates")):
            pp = [(q[0], q[1], q[2], q[j]) for q in pts]
            z = zeros_from(pp, dac)
            neg, pos = reach_of(z)
            print(f"# {tag} {name}: " + ", ".join(f"{q[0]:.3f} UI {q[j] * 1e6:+.4f} uA"
                                                   for q in pts), flush=True)
            print(f"{tag}: {name}: zeros " + ", ".join(
                f"code {k} " + ("none" if v is None else f"{v:.4f}") for k, v in sorted(z.items()))
                + f"; reach -{neg:.4f} / +{pos:.4f} UI", flush=True)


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


def main(argv=None) -> int:
    from benches.lane import lane_seed
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--seeds", type=int, default=SEEDS)
    ap.add_argument("--validate", action="store_true",
                    help="the nominal run also holds codes 0 and 63 in place (designing)")
    ap.add_argument("--rereduce", default=None, metavar="DIR",
                    help="both reductions on an earlier run's 127-bit transients (designing)")
    a = ap.parse_args(argv)
    if a.rereduce:
        rereduce(Path(a.rereduce))
        return 0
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

    def seed_part(seed):
        segs = VALIDATE_SEGMENTS if (a.validate and seed is None) else SEGMENTS
        return lambda: run_seed(c, folder, snap, vctrl, la, seed, segs)
    # then what needs the ring's lock point: the filter, the pumps' currents
    # and each seed's scan
    s2 = ch.in_parallel({
        "filter": lambda: ch.filter_record(c, folder, vctrl, ring_x["ccm_ring_f"], draw_lane),
        "pump currents": lambda: loop_currents(c, folder / "pump", draw_lane, vctrl)}
        | {"scan " + ("nominal" if seed is None else f"seed {seed}"): seed_part(seed)
           for seed in seeds}, cost)
    filt, _ = s2["filter"]
    pumps = s2["pump currents"]
    results = {}
    for seed in seeds:
        r = s2["scan " + ("nominal" if seed is None else f"seed {seed}")]
        for ph, code, p, i in r["points"]:
            print(f"# {r['tag']}: code {code:2d} set {ph:.2f} UI, measured {p:.4f} UI: "
                  f"{i * 1e6:+.4f} uA", flush=True)
        print(f"# {r['tag']}: idle " + ", ".join(f"{v * 1e9:+.3f} nA" for v in r["idle_a"])
              + "; DAC " + ", ".join(f"code {k} {v * 1e6:+.4f} uA" for k, v in
                                     sorted(r["dac_a"].items()))
              + f" at vc_p/vc_n {r['vc_v'][0]:.4f}/{r['vc_v'][1]:.4f} V", flush=True)
        print(f"# {r['tag']}: zeros " + ", ".join(
            f"code {k} " + ("none on the measured branch" if v is None else f"{v:.4f} UI")
            for k, v in sorted(r["zeros"].items()))
              + f"; reach -{r['neg']:.4f} / +{r['pos']:.4f} UI", flush=True)
        for k, v in r["in_place"].items():
            print(f"# {r['tag']}: code {k} in place: zero {v:.4f} UI (from the DAC's "
                  f"current: {r['zeros'][k]})", flush=True)
        results[seed] = r
    worst_neg = min(results.values(), key=lambda r: r["neg"])
    worst_pos = min(results.values(), key=lambda r: r["pos"])
    cm.figure("phase_reach_neg_ui", worst_neg["neg"], "{:.4f}")
    cm.figure("phase_reach_pos_ui", worst_pos["pos"], "{:.4f}")
    print(f"# worst: negative reach at {worst_neg['tag']}, positive at {worst_pos['tag']}")
    cm.figure("seeds", float(len(seeds) - 1), "{:.0f}")
    sig = [r["sigma"] for r in results.values() if r["sigma"] is not None]
    # the rms of the offsets the decks hold, read back: a subset of the lane's draw,
    # which is scaled to the corner's sigma over its whole set
    cm.figure("drawn_sigma_mv", min(sig) * 1e3, "{:.2f}")
    # the bathtub (model): the lane's seed, its zeros, its detector table, the eye and jitter
    with ch.Part("bathtub", cost):
        lane_r = results[seed_lane]
        z_all = code_zeros(*lane_r["branch"], lane_r["dac_a"])
        shifts = {k: (None if v is None else v - z_all[CODE_MID]) for k, v in z_all.items()}
        loop_in = bathtub_loop(lane_r["branch"], lane_r["idle_a"][0], pumps)
        fe = {**fe_rec, "offset_code_v": table}
        scan, info = bathtub_map(frontend=fe, ring=ring_rec, temp_c=float(c["temp"]),
                                 filt=filt, loop_in=loop_in, eye_result=eye_of(fe),
                                 os_codes=range(64), shifts_ui=shifts, n_bits=SCAN_BITS)
        write_map(folder / f"margin_scan_{c['name']}.csv", scan, shifts)
    print(f"# bathtub loop (lane's seed {seed_lane}): up {loop_in['up_a'] * 1e6:.3f} uA, "
          f"dn {loop_in['dn_a'] * 1e6:.3f} uA, static {loop_in['static_a'] * 1e9:+.3f} nA "
          f"(idle {lane_r['idle_a'][0] * 1e9:+.3f}, FLL hold {pumps['fll_hold_a'] * 1e9:+.3f}), "
          f"lock phase {info['lock_phase_ui']:.4f} UI, Kpd {info['kpd_a_per_ui'] * 1e6:.3f} "
          f"uA/UI, fn {info['fn_hz'] / 1e6:.2f} MHz, zeta {info['zeta']:.3f}, ring jitter "
          f"{info['ring_rj_rms_ui'] * 1e3:.3f} mUI rms", flush=True)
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

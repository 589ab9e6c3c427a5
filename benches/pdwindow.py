"""The detector bench's balanced short window, shared by the block record's
detector part (benches/characterize.py pd_record) and the margin scan
(benches/scan.py): the PRBS7 stretch each phase sends, the stream of its
copies, each window's bounds between quiet points, its reading (data
phase against the clock, mean current) and its mean scaled to the PRBS7
period's transition density.

Each phase sends one copy of scan_block's stretch of the PRBS7 period (at
the project's seed bits 61 to 84: 14 transitions, seven at even and seven
at odd bit boundaries, so both latches of the half-rate detector count
alike, as over the two periods the lane runs). The window runs from the
quiet point QUIET_LAG_UI after the last edge of the copy before to the one
after its own last edge, so every err and ref pulse of its edges falls
whole inside it; over whole pulses the detector and pump's charge is a
charge a transition, so the window's mean, scaled to the period's density
(period_mean), is the period's mean current (docs/notes/scan-cost.md,
docs/notes/pd-record-window.md). A run-in of START_SETTLE_BITS before the
first window lets the loop nodes' common mode settle; the idle current is
read with the data held IDLE_FROM_UI to IDLE_TO_UI after the last edge.
"""
from __future__ import annotations

import math

import numpy as np

from benches import common as cm
from benches.measure import circular_phase_ui, crossings
from benches.prbs import prbs7

SYS = cm.system()
UI = float(SYS["link"]["ui_s"])
SEED_PRBS = int(SYS["tx"]["prbs_seed"])
PRBS7_PERIOD = 127
PRBS7_TRANSITIONS = 64     # data transitions in one PRBS7 period (its 127 bit boundaries, cyclic)
# Each window (docs/notes/scan-cost.md): one copy of the stretch of the
# PRBS7 period that scan_block picks (at least WINDOW_MIN_BITS bits and
# WINDOW_MIN_EDGES edges, balanced between even and odd boundaries), from a
# quiet point to a quiet point: QUIET_LAG_UI after a data edge (its err
# pulse, up to the next sampling edge, and its ref pulse, one UI, are over)
# and QUIET_LEAD_UI before the next (its ramp has not begun), so the window
# holds its edges' whole pulses. Its mean current scaled to the PRBS7
# period's transition density (period_mean) is the period's mean to a few
# nA (at tt on the 127-bit form's waveforms: nominal and seed 1 within
# 10 nA at every phase on the characteristic's falling branch).
WINDOW_MIN_BITS = 24
WINDOW_MIN_EDGES = 12      # and at least this many data edges (the measured phase's mean)
QUIET_LAG_UI = 2.5
QUIET_LEAD_UI = 0.3
START_SETTLE_BITS = 24     # before the first window: the loop nodes' common mode, at vdd/2
                           # from the start, settles to the pump's own over some 20 bits
                           # after the first data edge (0.350 to 0.327 V at tt, seed 2)
IDLE_FROM_UI = 8.0         # the data held after the last window: the idle current from 8 to
IDLE_TO_UI = 14.0          # 14 UI after the last edge (the detector bench's from 8; at fast,
                           # seed 1, a latch near the jump gave a pulse of 110 nA 5 to 7 UI
                           # after the last edge, which a window from 4 UI read as idle)
MIN_CLOCK_EDGES = 8        # rising clock crossings a window must hold (its phase reference)


def mean_between(t, y, a: float, b: float) -> float:
    """Time average of y(t) over [A, B] (trapezoids on the samples inside)."""
    sel = (t >= a) & (t <= b)
    if sel.sum() < 3:
        raise cm.BenchError(f"mean_between: fewer than 3 samples in {a:g}..{b:g} s")
    tt, yy = t[sel], y[sel]
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (tt[-1] - tt[0]))


def quiet_points(trans, ph: float, k_from: int, x_from: float, run_ui: float):
    """The quiet points x = k1 + PH + QUIET_LAG_UI (UI) of the transitions
    k1 >= K_FROM in TRANS (boundaries k, bit k differing from bit k - 1,
    rising) whose next transition k2 lies at least RUN_UI later, with
    x >= X_FROM: [(x, k1, k2)] in order."""
    out = []
    for k1, k2 in zip(trans[:-1], trans[1:]):
        if k1 < k_from or k2 - k1 < run_ui:
            continue
        x = k1 + ph + QUIET_LAG_UI
        if x >= x_from:
            out.append((x, int(k1), int(k2)))
    return out


def balanced_edges(trans, ph: float, k_from: int, x1: float, x2: float):
    """The number of data edges (transitions k >= K_FROM of TRANS at k + PH)
    inside (X1, X2) when they are at least WINDOW_MIN_EDGES and as many at
    even boundaries as at odd ones (the half-rate detector's two latches:
    over two PRBS7 periods, as the lane runs, every transition comes once
    at each; near the characteristic's jump the two differ), else None."""
    ks = [k for k in trans if k >= k_from and x1 < k + ph < x2]
    n_even = sum(1 for k in ks if k % 2 == 0)
    if len(ks) < WINDOW_MIN_EDGES or 2 * n_even != len(ks):
        return None
    return len(ks)


def scan_block(seed_bits: int = SEED_PRBS, min_bits: int = WINDOW_MIN_BITS) -> dict:
    """The stretch of the PRBS7 period that each segment sends: the
    shortest (then the one whose transition density lies nearest the
    period's) of an even number of bits, at least MIN_BITS, that starts and
    ends inside runs of one level (so that copies of it join without a
    transition), holds at least WINDOW_MIN_EDGES transitions, as many at
    even as at odd boundaries (balanced_edges), and whose last run and
    first run together last at least QUIET_LAG_UI + QUIET_LEAD_UI + 1 UI
    (a quiet point between copies at any phase step up to 1 UI back).
    Returns {'start' (its first bit in the period), 'bits', 'edges' (its
    transitions' boundaries, from its first bit), 'n'}. Raises when none."""
    b = list(prbs7(PRBS7_PERIOD, seed_bits))
    at = lambda i: b[i % PRBS7_PERIOD]  # noqa: E731
    best = None
    for start in range(PRBS7_PERIOD):
        if at(start - 1) != at(start):
            continue
        for n_bits in range(min_bits + (min_bits % 2), PRBS7_PERIOD, 2):
            end = start + n_bits
            if at(end - 1) != at(end) or at(start) != at(end - 1):
                continue
            edges = [i for i in range(1, n_bits) if at(start + i) != at(start + i - 1)]
            if len(edges) < WINDOW_MIN_EDGES or 2 * sum(1 for i in edges if i % 2 == 0) \
                    != len(edges):
                continue
            if edges[0] + n_bits - edges[-1] < QUIET_LAG_UI + QUIET_LEAD_UI + 1.0:
                continue
            key = (n_bits, abs(len(edges) / n_bits - PRBS7_TRANSITIONS / PRBS7_PERIOD), start)
            if best is None or key < best[0]:
                best = (key, {"start": start, "bits": [at(start + i) for i in range(n_bits)],
                              "edges": edges, "n": len(edges)})
            break
    if best is None:
        raise cm.BenchError("scan_block: no stretch of the PRBS7 period fits")
    return best[1]


def block_stream(segments, settle_bits: int = 0, seed_bits: int = SEED_PRBS,
                 min_bits: int = WINDOW_MIN_BITS, what: str = "block_stream"):
    """The stream for SEGMENTS [(phase, key)]: copies of the PRBS7 stretch
    scan_block gives, one a segment (after a run-in, the copy's tail from
    START_SETTLE_BITS before the first window, at the first segment's phase
    and key, and a settle copy before a segment whose key differs from the
    one before: the scan's DAC code), then the data held at its last level.
    Returns (bits, seg, idle): segment j (k0, x1, x2, phase, key, n): its
    phase and key from bit boundary k0 on (its first copy's first bit; the
    first segment's from the start); its window from x1 to x2 (UI from the
    first bit), quiet points QUIET_LAG_UI after the last edge of the copy
    before it and of its own copy, holding that copy's n edges; idle (a,
    b): IDLE_FROM_UI to IDLE_TO_UI after the last edge. SETTLE_BITS: a key
    step's settle, which must end before the settle copy's window begins.
    Raises on no segments, a garbled phase or a phase step back by more
    than the block's quiet run allows (WHAT names the caller)."""
    segs = []
    for ph, key in segments:
        if isinstance(ph, bool) or not isinstance(ph, (int, float, np.floating)) \
                or not math.isfinite(ph):
            raise cm.BenchError(f"{what}: phase {ph!r} is not a finite number")
        segs.append((float(ph), key))
    if not segs:
        raise cm.BenchError(f"{what}: no segments")
    blk = scan_block(seed_bits, min_bits)
    n_bits, first, last = len(blk["bits"]), blk["edges"][0], blk["edges"][-1]
    junction = first + n_bits - last
    if settle_bits > last + QUIET_LAG_UI:
        raise cm.BenchError(f"{what}: a copy is shorter than the code settle")
    # the run-in: the copy's tail from the bit that leaves START_SETTLE_BITS to the first window
    run_in = max(0, min(n_bits - 1, int(math.floor(last + QUIET_LAG_UI - START_SETTLE_BITS))))
    seg, start, prev_ph, prev_key = [], n_bits - run_in, segs[0][0], segs[0][1]
    for ph, key in segs:
        k0 = start if seg else 0          # the run-in sends the first segment's phase and key
        if key != prev_key:              # a settle copy at the new key and phase
            prev_ph, start = ph, start + n_bits
        if junction < QUIET_LAG_UI + QUIET_LEAD_UI + max(0.0, prev_ph - ph):
            raise cm.BenchError(f"{what}: a phase step from {prev_ph:.3f} to {ph:.3f} UI "
                                "back is more than the copies' quiet run allows")
        x1 = start - n_bits + last + prev_ph + QUIET_LAG_UI
        x2 = start + last + ph + QUIET_LAG_UI
        seg.append((k0, x1, x2, ph, key, blk["n"]))
        prev_ph, prev_key, start = ph, key, start + n_bits
    bits = blk["bits"][run_in:] + blk["bits"] * ((start - (n_bits - run_in)) // n_bits)
    k_last = start - n_bits + last           # the last edge's boundary
    edge = k_last + seg[-1][3]
    idle = (edge + IDLE_FROM_UI, edge + IDLE_TO_UI)
    bits = bits[:k_last + 1] + [bits[k_last]] * (int(math.ceil(idle[1])) + 2 - (k_last + 1))
    return bits, seg, idle


def period_mean(window_a: float, idle_a: float, width_ui: float, n_edges: int) -> float:
    """The PRBS7 period's mean current from a window's: WINDOW_A (mean over
    a window of WIDTH_UI holding N_EDGES whole pulses) less the idle current
    IDLE_A, scaled to the period's transition density (PRBS7_TRANSITIONS in
    PRBS7_PERIOD bits), plus IDLE_A again:
        idle + (64 / 127) (width / n) (window - idle).
    Raises on a garbled input."""
    for name, v in (("window_a", window_a), ("idle_a", idle_a), ("width_ui", width_ui)):
        if isinstance(v, bool) or not isinstance(v, (int, float, np.floating)) \
                or not math.isfinite(v):
            raise cm.BenchError(f"period_mean: {name} {v!r} is not a finite number")
    if isinstance(n_edges, bool) or not isinstance(n_edges, (int, np.integer)) or n_edges < 1 \
            or not width_ui >= n_edges:
        raise cm.BenchError(f"period_mean: {n_edges!r} edges in {width_ui!r} UI")
    dens = PRBS7_TRANSITIONS / PRBS7_PERIOD
    return float(idle_a + dens * (width_ui / n_edges) * (window_a - idle_a))


def window_reading(t, tr, td, i_hold, a: float, b: float, n_edges: int, what: str):
    """(data phase modulo 1 UI, mean current) of the window [A, B) (s):
    the data crossings TD inside it against the clock's rising crossings TR
    there (circular means; the clock's period 2 UI), the mean of I_HOLD(T)
    over it (mean_between). Raises, naming WHAT, when the window holds fewer
    than MIN_CLOCK_EDGES clock edges or not N_EDGES data edges."""
    r = tr[(tr >= a) & (tr < b)]
    x = td[(td >= a) & (td < b)]
    if r.size < MIN_CLOCK_EDGES or x.size != n_edges:
        raise cm.BenchError(f"{what}: {r.size} clock edges, "
                            f"{x.size} data edges ({n_edges} in the stream)")
    r0 = circular_phase_ui(r, 2 * UI, 0.0) * 2 * UI
    return circular_phase_ui(x, UI, r0), mean_between(t, i_hold, a, b)


def window_means(t, ck, d, i_hold, seg, t0_s: float, idle_a: float, what: str = "segment"):
    """[(data phase modulo 1 UI, the PRBS7 period's mean current)] of each
    segment of block_stream's SEG in a transient from T0_S: window_reading
    over its window, its mean scaled by period_mean with IDLE_A (the idle
    current, the data held). Raises as window_reading and period_mean do."""
    tr = crossings(t, ck, 0.0, +1)
    td = crossings(t, d)
    out = []
    for k0, x1, x2, ph, key, n in seg:
        p, m = window_reading(t, tr, td, i_hold, t0_s + x1 * UI, t0_s + x2 * UI, n,
                              f"{what} at bit {k0}")
        out.append((p, period_mean(m, idle_a, x2 - x1, n)))
    return out


def block_window_in(trans, ka: int, ph: float, blk: dict | None = None,
                    what: str = "rereduce") -> tuple[float, float, int]:
    """The block's window inside the PRBS7 period sent from bit KA at
    phase PH of a stream of whole periods (the earlier 127-bit forms):
    (x1, x2, n) in UI from the first bit, from the quiet point after the
    last transition before the block's stretch (TRANS: the stream's
    transition boundaries) to the one after the stretch's last edge. Raises
    when the stretch has no quiet ends inside that period."""
    blk = blk if blk is not None else scan_block()
    first, last = blk["edges"][0], blk["edges"][-1]
    end = ka + PRBS7_PERIOD
    i = ka + (blk["start"] - ka) % PRBS7_PERIOD
    before = [k for k in trans if k < i + first]
    after = [k for k in trans if k > i + last]
    if i + len(blk["bits"]) > end or not before or not after \
            or i + first - before[-1] < QUIET_LAG_UI + QUIET_LEAD_UI \
            or after[0] - (i + last) < QUIET_LAG_UI + QUIET_LEAD_UI:
        raise cm.BenchError(f"{what}: the block has no quiet ends in the period at bit {ka}")
    return (before[-1] + ph + QUIET_LAG_UI, i + last + ph + QUIET_LAG_UI, blk["n"])

"""The margin scan's reductions (benches/scan.py) on synthetic inputs with
known answers: the PRBS7 stretch each segment sends, the segments of the
scan stream, their quiet windows and settles, the code drivers' PWL, the
window's mean scaled to the period's, the phase unwrapped about the set
phase, each segment's measured phase and mean current from a synthetic
clock and data, both reductions on a transient of the earlier form, the
bathtub's loop and its map against model/budget.py margin_scan, the zero
of a code's current, the two reaches and their signs, the zeros moved by
the DAC's steps, the trimmed offset code, the map's CSV and the DAC deck's
text (built, never run). Garbled or missing inputs raise."""
from __future__ import annotations

import math

import numpy as np
import pytest

from benches import characterize as ch
from benches import common as cm
from benches import scan
from benches.common import BenchError

UI = scan.UI
P = scan.PRBS7_PERIOD            # 127
CS = scan.CODE_SETTLE_BITS       # 16: after a code step
BLK = scan.scan_block()


def test_settle_constants_are_the_documented_ones():
    assert (P, CS, scan.PRBS7_TRANSITIONS) == (127, 16, 64)
    assert (scan.CODE_NEG, scan.CODE_MID, scan.CODE_POS) == (0, 32, 63)
    assert (scan.QUIET_LAG_UI, scan.QUIET_LEAD_UI) == (2.5, 0.3)
    # PRBS7's period holds 64 transitions over its 127 boundaries (cyclic)
    b = list(ch.prbs7(P, ch.SEED_PRBS))
    assert sum(b[k] != b[k - 1] for k in range(P)) == 64


# ------------------------------------------------------------------ scan_block
def test_scan_block_is_a_balanced_stretch_of_the_period():
    per = list(ch.prbs7(P, ch.SEED_PRBS))
    n = len(BLK["bits"])
    assert n % 2 == 0 and n >= scan.WINDOW_MIN_BITS
    # a stretch of the PRBS7 period, cyclic
    assert BLK["bits"] == [per[(BLK["start"] + i) % P] for i in range(n)]
    assert BLK["bits"][0] == BLK["bits"][-1]                     # copies join without an edge
    edges = [i for i in range(1, n) if BLK["bits"][i] != BLK["bits"][i - 1]]
    assert edges == BLK["edges"] and BLK["n"] == len(edges) >= scan.WINDOW_MIN_EDGES
    assert 2 * sum(1 for i in edges if i % 2 == 0) == len(edges)   # as many even as odd
    assert edges[0] + n - edges[-1] >= scan.QUIET_LAG_UI + scan.QUIET_LEAD_UI + 1.0
    # at the project's seed: 24 bits, 14 edges, from bit 61 of the period
    assert (BLK["start"], n, BLK["n"]) == (61, 24, 14)
    # another seed gives another stretch of its own period
    b2 = scan.scan_block(seed_bits=5)
    per5 = list(ch.prbs7(P, 5))
    assert b2["bits"] == [per5[(b2["start"] + i) % P] for i in range(len(b2["bits"]))]


def test_scan_block_longer_window_raises_or_grows():
    b = scan.scan_block(min_bits=30)
    assert len(b["bits"]) >= 30
    with pytest.raises(BenchError):
        scan.scan_block(min_bits=126)


# ------------------------------------------------------------------ scan_stream
def test_scan_stream_six_phases_round_the_ui_at_code_32():
    bits, seg, idle = scan.scan_stream(scan.SEGMENTS)
    n, last = len(BLK["bits"]), BLK["edges"][-1]
    run_in = 0                      # a whole copy: its last edge 24 - 2.5 UI in
    assert [s[4] for s in seg] == [32] * 6
    assert [s[3] for s in seg] == pytest.approx([1 / 12 + k / 6 for k in range(6)])
    # a run-in, then one copy a segment; the first segment's phase from the start
    assert [s[0] for s in seg] == [0] + [n - run_in + n * j for j in range(1, 6)]
    for j, (k0, x1, x2, ph, code, ne) in enumerate(seg):
        prev_ph = seg[j - 1][3] if j else ph
        c0 = k0 if j else n - run_in                     # the segment's own copy
        assert x1 == pytest.approx(c0 - n + last + prev_ph + scan.QUIET_LAG_UI)
        assert x2 == pytest.approx(c0 + last + ph + scan.QUIET_LAG_UI)
        assert ne == BLK["n"]
        if j:
            assert x1 == seg[j - 1][2]                        # back to back
    assert seg[0][1] >= scan.START_SETTLE_BITS
    # the run-in sends edges (the loop nodes settle on them), at the first phase
    assert any(bits[k] != bits[k - 1] for k in range(1, 4))
    # the copies' bits, then the data held from the last edge on
    k_last = seg[-1][0] + last
    assert bits[:k_last] == (BLK["bits"] * 7)[run_in:run_in + k_last]
    assert set(bits[k_last:]) == {bits[k_last]} and bits[k_last] != bits[k_last - 1]
    e = k_last + seg[-1][3]
    assert idle == pytest.approx((e + 8.0, e + 14.0))
    assert len(bits) >= idle[1] + 1
    # every window quiet at both ends: no data edge within 2.5 UI before or 0.3 UI after
    ph_of = np.empty(len(bits))
    ks = [s[0] for s in seg] + [len(bits)]
    ph_of[:ks[0]] = seg[0][3]
    for j in range(6):
        ph_of[ks[j]:ks[j + 1]] = seg[j][3]
    edge_t = [k + ph_of[k] for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    for k0, x1, x2, ph, code, ne in seg:
        for x in (x1, x2):
            assert not any(x - 2.5 < t < x + 0.3 for t in edge_t), x
        assert sum(1 for t in edge_t if x1 < t < x2) == ne


def test_scan_stream_code_change_gets_a_settle_copy_both_orders():
    n = len(BLK["bits"])
    _, a, _ = scan.scan_stream([(0.05, 32), (0.95, 32), (0.95, 0)])
    _, b, _ = scan.scan_stream([(0.05, 32), (0.95, 0), (0.05, 0)])
    m = n                                             # the run-in: a whole copy
    assert [s[0] for s in a] == [0, m + n, m + 2 * n]
    assert [s[0] for s in b] == [0, m + n, m + 3 * n]
    # after the code step (at k0) the window waits for the settle copy
    assert a[2][1] - a[2][0] > n and a[2][1] - a[2][0] - n >= 0
    assert b[1][1] >= b[1][0] + CS and b[1][1] > b[1][0] + n - 1
    assert a[0][1] >= scan.START_SETTLE_BITS
    assert b[2][1] == b[1][2]
    assert a[1][1] == a[0][2] and a[2][1] > a[1][2]


def test_scan_stream_step_back_too_far_raises():
    scan.scan_stream([(0.95, 32), (0.05, 32)])          # 0.9 UI back: the quiet run holds it
    with pytest.raises(BenchError):
        scan.scan_stream([(1.95, 32), (0.05, 32)])


@pytest.mark.parametrize("code", [64, -1, 32.0, "32", None, 100, True])
def test_scan_stream_code_outside_range_raises(code):
    with pytest.raises(BenchError):
        scan.scan_stream([(0.05, 32), (0.95, code)])


def test_scan_stream_takes_numpy_integer_codes():
    _, seg, _ = scan.scan_stream([(0.05, np.int64(32)), (0.95, np.int64(63))])
    assert [s[4] for s in seg] == [32, 63]
    with pytest.raises(BenchError):
        scan.scan_stream([])


# ------------------------------------------------------------------ period_mean
def test_period_mean_known_answers():
    # 14 edges in 24 UI: the period's density (64/127) over the window's (14/24)
    r = (64 / 127) / (14 / 24)
    assert scan.period_mean(2e-6, 0.0, 24.0, 14) == pytest.approx(2e-6 * r, rel=1e-12)
    assert scan.period_mean(-2e-6, 0.0, 24.0, 14) == pytest.approx(-2e-6 * r, rel=1e-12)
    # the idle current is not scaled
    assert scan.period_mean(1e-6 + 5e-8, 5e-8, 24.0, 14) == pytest.approx(5e-8 + 1e-6 * r)
    # a window at the period's own density leaves the mean as it is
    assert scan.period_mean(1.3e-6, 4e-8, 127.0, 64) == pytest.approx(1.3e-6, rel=1e-12)
    # twice the edges in the same width: half the scale
    assert scan.period_mean(2e-6, 0.0, 24.0, 7) == pytest.approx(
        2 * scan.period_mean(2e-6, 0.0, 24.0, 14), rel=1e-12)


@pytest.mark.parametrize("args", [(math.nan, 0.0, 24.0, 14), (1e-6, math.inf, 24.0, 14),
                                  (1e-6, 0.0, math.nan, 14), (1e-6, 0.0, 24.0, 0),
                                  (1e-6, 0.0, 10.0, 14), (1e-6, 0.0, 24.0, 14.0),
                                  (1e-6, 0.0, 24.0, True), ("1e-6", 0.0, 24.0, 14)])
def test_period_mean_garbled_raises(args):
    with pytest.raises(BenchError):
        scan.period_mean(*args)


# ------------------------------------------------------------------ code_pwl
def _pairs(pwl: str):
    v = [float(x) for x in pwl.split()]
    assert len(v) % 2 == 0
    return list(zip(v[0::2], v[1::2]))


def test_code_pwl_levels_and_edges():
    segs = [(0.05, 32), (0.95, 32), (0.95, 63), (0.5, 1), (0.05, 0)]
    _, seg, _ = scan.scan_stream(segs)
    t0, vdd, e = 1e-9, 0.7, scan.CODE_EDGE_S
    starts = [t0 + s[0] * UI for s in seg]
    for bit in range(6):
        pts = _pairs(scan.code_pwl(seg, bit, t0, vdd))
        levels = [vdd if (c >> bit) & 1 else 0.0 for _, c in segs]
        want = [(0.0, levels[0])]
        for j in range(1, len(segs)):
            if levels[j] != levels[j - 1]:
                want += [(starts[j], levels[j - 1]), (starts[j] + e, levels[j])]
        assert len(pts) == len(want), bit
        for (t, v), (tw, vw) in zip(pts, want):
            assert t == pytest.approx(tw, rel=1e-5, abs=1e-15) and v == pytest.approx(vw)
        ts = [t for t, _ in pts]
        assert all(b > a for a, b in zip(ts, ts[1:]))          # a valid PWL
    # by hand: bit 5 is 1, 1, 1, 0, 0: one falling edge at the fourth segment's first bit
    p5 = _pairs(scan.code_pwl(seg, 5, t0, vdd))
    assert p5[0] == (0.0, pytest.approx(vdd)) and len(p5) == 3
    assert p5[1] == (pytest.approx(starts[3], rel=1e-5), pytest.approx(vdd))
    assert p5[2] == (pytest.approx(starts[3] + e, rel=1e-5), 0.0)
    # bit 0 is 0, 0, 1, 1, 0: up at the third segment, down at the fifth
    p0 = _pairs(scan.code_pwl(seg, 0, t0, vdd))
    assert [v for _, v in p0] == [0.0, 0.0, pytest.approx(vdd), pytest.approx(vdd), 0.0]
    assert p0[1][0] == pytest.approx(starts[2], rel=1e-5)
    assert p0[3][0] == pytest.approx(starts[4], rel=1e-5)
    # a code held throughout: one point per bit, no edge
    _, seg32, _ = scan.scan_stream(scan.SEGMENTS)
    for bit in range(6):
        assert len(_pairs(scan.code_pwl(seg32, bit, t0, vdd))) == 1


# ------------------------------------------------------------------ unwrap_about
@pytest.mark.parametrize("measured,set_ui,want", [
    (0.30, 0.30, 0.30),
    (0.02, 0.95, 1.02),       # just past the wrap, set before it
    (0.98, 0.05, -0.02),      # just before the wrap, set after it
    (0.93, 0.95, 0.93),
    (0.07, 0.05, 0.07),
    (0.40, 0.05, 0.40),
    (0.60, 0.05, -0.40),
    (0.60, 0.95, 0.60),
    (0.40, 0.95, 1.40),
    (1.30, 0.25, 0.30),
])
def test_unwrap_about_known_answers(measured, set_ui, want):
    got = scan.unwrap_about(measured, set_ui)
    assert got == pytest.approx(want, abs=1e-12)
    assert abs(got - set_ui) <= 0.5


@pytest.mark.parametrize("bad", [(math.nan, 0.5), (0.5, math.nan), (math.inf, 0.5),
                                 (0.5, -math.inf)])
def test_unwrap_about_non_finite_raises(bad):
    with pytest.raises(BenchError):
        scan.unwrap_about(*bad)


# ------------------------------------------------------------------ segment_means
CK_BIAS = 0.3          # the clock's offset: rising and falling crossings are not 1 UI apart
TC_UI = 0.17           # a rising crossing of the clock's sine, after t0, in UI


def synthetic_scan(segs, true_phase, currents, t0=1e-9, dt=UI / 64, clock=True, data=True,
                   per_edge=None, idle=0.0):
    """A half-rate clock (period 2 UI, a sine offset by CK_BIAS), data
    whose crossings lie TRUE_PHASE[j] UI after the clock's rising crossings
    in segment j, and a hold current: IDLE plus, in each window, what makes
    the window's mean CURRENTS[j] (or, with PER_EDGE[j], a charge of
    PER_EDGE[j] A UI a data edge spread over the window)."""
    bits, seg, idle_w = scan.scan_stream(segs)
    t_end = t0 + (idle_w[1] + 1) * UI
    t = np.arange(0.0, t_end + dt, dt)
    tc = t0 + TC_UI * UI
    ck = np.sin(2 * np.pi * (t - tc) / (2 * UI)) + CK_BIAS if clock else np.full(t.size, 0.5)
    t_rise = tc - math.asin(CK_BIAS) / (2 * np.pi) * 2 * UI        # the clock's rising crossings
    k0s = [s[0] for s in seg] + [len(bits) + 10]
    ph_bit = np.full(len(bits), true_phase[0])
    for j in range(len(seg)):
        ph_bit[k0s[j]:k0s[j + 1]] = true_phase[j]
    b_n = t_rise - t0 + t0 + (np.arange(len(bits)) + ph_bit) * UI
    kt, kv = [], []
    for n, b in enumerate(bits):
        lvl = 1.0 if (b or not data) else -1.0
        kt += [b_n[n] + 0.1 * UI, b_n[n] + 0.9 * UI]
        kv += [lvl, lvl]
    d = np.interp(t, kt, kv)
    i_hold = np.full(t.size, float(idle))
    for j, (k0, x1, x2, ph, code, ne) in enumerate(seg):
        sel = (t >= t0 + x1 * UI) & (t < t0 + x2 * UI)
        if per_edge is not None:
            i_hold[sel] += per_edge[j] * ne / (x2 - x1)
        else:
            i_hold[sel] = currents[j]
    return t, ck, d, i_hold, seg, t0


def test_segment_means_known_phases_and_means():
    segs = [(0.05, 32), (0.95, 32), (0.5, 63)]
    true_ph = [0.02, 0.93, 0.41]
    cur = [2.5e-6, -1.25e-6, 0.4e-6]
    t, ck, d, i, seg, t0 = synthetic_scan(segs, true_ph, cur)
    out = scan.segment_means(t, ck, d, i, seg, t0, 0.0)
    assert len(out) == 3
    for (ph, code, p, m), (ph_set, code_set), pw, cw, sg in zip(out, segs, true_ph, cur, seg):
        assert (ph, code) == (ph_set, code_set)
        assert p == pytest.approx(pw, abs=2e-3)
        r = (64 / 127) * (sg[2] - sg[1]) / sg[5]
        assert m == pytest.approx(cw * r, rel=1e-3)


def test_segment_means_per_edge_charge_gives_the_period_mean():
    """A charge Q a data edge (and an idle current) over whole pulses: the
    period's mean is idle + 64 Q / 127 whatever the window's own density."""
    segs = [(0.25, 32), (0.75, 32)]
    q = [3e-6, -2e-6]                  # A UI a data edge
    t, ck, d, i, seg, t0 = synthetic_scan(segs, [0.25, 0.75], None, per_edge=q, idle=4e-8)
    out = scan.segment_means(t, ck, d, i, seg, t0, 4e-8)
    for (_, _, _, m), qq in zip(out, q):
        assert m == pytest.approx(4e-8 + 64 / 127 * qq, rel=2e-3)
    # the idle current left out: the answer moves by (1 - scale) idle, not by idle
    out0 = scan.segment_means(t, ck, d, i, seg, t0, 0.0)
    r = (64 / 127) * (seg[0][2] - seg[0][1]) / seg[0][5]
    assert out0[0][3] - out[0][3] == pytest.approx(4e-8 * (r - 1), rel=2e-2, abs=1e-12)


def test_segment_means_reads_the_clocks_rising_edges():
    """The falling crossings of the offset clock lie 0.19 UI from the
    rising ones modulo 1 UI: a reduction on the falling (or both) edges
    would be off by that much."""
    off = 2 * math.asin(CK_BIAS) / math.pi        # 0.194 UI
    assert off > 0.15
    segs = [(0.3, 32), (0.7, 32)]
    t, ck, d, i, seg, t0 = synthetic_scan(segs, [0.3, 0.7], [1e-6, -1e-6])
    out = scan.segment_means(t, ck, d, i, seg, t0, 0.0)
    assert [o[2] for o in out] == [pytest.approx(0.3, abs=2e-3), pytest.approx(0.7, abs=2e-3)]
    # the clock negated: its rising crossings are the old falling ones, OFF UI later
    out2 = scan.segment_means(t, -ck, d, i, seg, t0, 0.0)
    assert out2[0][2] == pytest.approx(0.3 - off, abs=3e-3)
    assert out2[1][2] == pytest.approx(0.7 - off, abs=3e-3)


def test_segment_means_too_few_edges_raises():
    segs = [(0.05, 32), (0.95, 32)]
    t, ck, d, i, seg, t0 = synthetic_scan(segs, [0.05, 0.95], [1e-6, -1e-6], clock=False)
    with pytest.raises(BenchError):
        scan.segment_means(t, ck, d, i, seg, t0, 0.0)
    t, ck, d, i, seg, t0 = synthetic_scan(segs, [0.05, 0.95], [1e-6, -1e-6], data=False)
    with pytest.raises(BenchError):
        scan.segment_means(t, ck, d, i, seg, t0, 0.0)
    # the waveform ends before the last segment's window
    t, ck, d, i, seg, t0 = synthetic_scan(segs, [0.05, 0.95], [1e-6, -1e-6])
    cut = t < t0 + (seg[1][1] + 5) * UI
    with pytest.raises(BenchError):
        scan.segment_means(t[cut], ck[cut], d[cut], i[cut], seg, t0, 0.0)
    with pytest.raises(BenchError):
        scan.segment_means(t, ck, d, i, seg, t0, math.nan)


# ------------------------------------------------------------------ zero_phase
def test_zero_phase_known_answers_both_orders():
    # (set, code, measured, current): +1 uA at 0.1, -3 uA at 0.9: zero at 0.3
    pts = [(0.05, 32, 0.1, 1e-6), (0.95, 32, 0.9, -3e-6)]
    assert scan.zero_phase(pts, 32) == pytest.approx(0.3, abs=1e-12)
    assert scan.zero_phase(pts[::-1], 32) == pytest.approx(0.3, abs=1e-12)
    # the mirror: -1 uA at 0.9, +3 uA at 0.1: zero at 0.7
    pts2 = [(0.05, 32, 0.1, 3e-6), (0.95, 32, 0.9, -1e-6)]
    assert scan.zero_phase(pts2, 32) == pytest.approx(0.7, abs=1e-12)
    # other codes' segments are left out
    mixed = pts + [(0.5, 63, 0.5, 5e-6), (0.95, 63, 0.95, 4e-6), (0.05, 0, 0.2, -2e-6)]
    assert scan.zero_phase(mixed, 32) == pytest.approx(0.3, abs=1e-12)
    # three segments: the falling crossing between the middle and the last
    pts3 = [(0.05, 0, 0.05, 2e-6), (0.5, 0, 0.5, 1e-6), (0.95, 0, 0.95, -1e-6)]
    assert scan.zero_phase(pts3[::-1], 0) == pytest.approx(0.725, abs=1e-12)


def test_zero_phase_raises():
    pts = [(0.05, 32, 0.1, 1e-6), (0.95, 32, 0.9, -3e-6)]
    with pytest.raises(BenchError):                      # one segment of the code
        scan.zero_phase(pts[:1], 32)
    with pytest.raises(BenchError):                      # none
        scan.zero_phase(pts, 63)
    with pytest.raises(BenchError):                      # phases do not rise
        scan.zero_phase([(0.05, 32, 0.5, 1e-6), (0.95, 32, 0.5, -1e-6)], 32)
    with pytest.raises(BenchError):                      # a rising current: no falling zero
        scan.zero_phase([(0.05, 32, 0.1, -1e-6), (0.95, 32, 0.9, 3e-6)], 32)
    with pytest.raises(BenchError):                      # no crossing at all
        scan.zero_phase([(0.05, 32, 0.1, 1e-6), (0.95, 32, 0.9, 3e-6)], 32)
    with pytest.raises(BenchError):                      # a non-finite current
        scan.zero_phase([(0.05, 32, 0.1, 1e-6), (0.95, 32, 0.9, math.nan)], 32)


# ------------------------------------------------------------------ reach_of
def test_reach_of_known_answers_and_signs():
    neg, pos = scan.reach_of({0: 0.30, 32: 0.50, 63: 0.85})
    assert (neg, pos) == (pytest.approx(0.20), pytest.approx(0.35))
    neg, pos = scan.reach_of({0: 0.15, 32: 0.50, 63: 0.70})
    assert (neg, pos) == (pytest.approx(0.35), pytest.approx(0.20))
    # an end code that moves the zero the wrong way gives a negative reach
    neg, pos = scan.reach_of({0: 0.55, 32: 0.50, 63: 0.85})
    assert neg == pytest.approx(-0.05) and pos == pytest.approx(0.35)
    neg, pos = scan.reach_of({0: 0.30, 32: 0.50, 63: 0.45})
    assert neg == pytest.approx(0.20) and pos == pytest.approx(-0.05)


def test_reach_of_an_end_code_with_no_zero_gives_0():
    assert scan.reach_of({0: None, 32: 0.5, 63: 0.85}) == (0.0, pytest.approx(0.35))
    assert scan.reach_of({0: 0.2, 32: 0.5, 63: None}) == (pytest.approx(0.3), 0.0)


@pytest.mark.parametrize("zeros", [{0: 0.3, 32: 0.5}, {32: 0.5, 63: 0.8}, {0: 0.3, 63: 0.8},
                                   {0: 0.3, 32: math.nan, 63: 0.8}, {0: math.inf, 32: 0.5, 63: 0.8},
                                   {0: 0.3, 32: None, 63: 0.8}, {}])
def test_reach_of_missing_code_raises(zeros):
    with pytest.raises(BenchError):
        scan.reach_of(zeros)


# ------------------------------------------------------------------ zeros_from
def test_zeros_from_dac_steps_move_the_zero_the_right_way():
    idle = 7e-6                                      # in every code's figure alike
    pts = [(0.05, 32, 0.05, 2e-6), (0.5, 32, 0.5, 0.0), (0.95, 32, 0.95, -2e-6)]
    z = scan.zeros_from(pts, {0: idle - 0.5e-6, 32: idle, 63: idle + 1e-6})
    assert z[32] == pytest.approx(0.5, abs=1e-12)
    assert z[63] == pytest.approx(0.05 + 0.9 * 3 / 4, abs=1e-12)      # 0.725: later
    assert z[0] == pytest.approx(0.05 + 0.9 * 1.5 / 4, abs=1e-12)     # 0.3875: earlier
    # the unequal steps the other way round
    z = scan.zeros_from(pts, {0: idle - 1e-6, 32: idle, 63: idle + 0.5e-6})
    assert z[63] == pytest.approx(0.05 + 0.9 * 2.5 / 4, abs=1e-12)    # 0.6125
    assert z[0] == pytest.approx(0.05 + 0.9 * 1 / 4, abs=1e-12)       # 0.275
    assert set(z) == {0, 32, 63}
    # a positive step at code 63 gives a later zero than code 32's, a reach > 0
    neg, pos = scan.reach_of(z)
    assert neg == pytest.approx(0.225) and pos == pytest.approx(0.1125)


def test_zeros_from_reads_only_code_32s_segments():
    pts = [(0.05, 32, 0.05, 2e-6), (0.5, 32, 0.5, 0.0), (0.95, 32, 0.95, -2e-6),
           (0.95, 63, 0.95, 9e-6), (0.05, 63, 0.05, 8e-6), (0.05, 0, 0.5, -5e-6)]
    z = scan.zeros_from(pts, {0: -1e-6, 32: 0.0, 63: 1e-6})
    assert z[32] == pytest.approx(0.5) and z[63] == pytest.approx(0.725)
    assert z[0] == pytest.approx(0.275)


def test_zeros_from_raises():
    pts = [(0.05, 32, 0.05, 2e-6), (0.5, 32, 0.5, 0.0), (0.95, 32, 0.95, -2e-6)]
    for dac in ({0: 0.0, 32: 0.0}, {32: 0.0, 63: 1e-6}, {0: 0.0, 32: math.nan, 63: 1e-6}, {}):
        with pytest.raises(BenchError):
            scan.zeros_from(pts, dac)
    # a step that pushes the zero off the branch: no zero (None), not a guess
    assert scan.zeros_from(pts, {0: -3e-6, 32: 0.0, 63: 1e-6})[0] is None
    assert scan.zeros_from(pts, {0: -1e-6, 32: 0.0, 63: 3e-6})[63] is None
    with pytest.raises(BenchError):           # no code-32 segments
        scan.zeros_from([(0.05, 63, 0.05, 2e-6), (0.95, 63, 0.95, -2e-6)],
                        {0: -1e-6, 32: 0.0, 63: 1e-6})


# ------------------------------------------------------------------ falling_branch
def _saw(p, zero, jump, slope=-7.5e-6):
    """A falling sawtooth with its zero at ZERO and its jump at JUMP (mod 1)."""
    lo = jump - 1.0 if zero < jump else jump       # the branch runs from lo to lo + 1
    x = lo + ((p - lo) % 1.0)
    return slope * (x - zero)


@pytest.mark.parametrize("zero,jump", [(0.49, 0.99), (0.27, 0.95), (0.7, 0.3), (0.2, 0.55)])
def test_falling_branch_orders_from_the_jump_and_finds_the_zero(zero, jump):
    ph = [1 / 12 + k / 6 for k in range(6)]
    pts = [(p, _saw(p, zero, jump)) for p in ph]
    for order in (pts, pts[::-1], pts[2:] + pts[:2]):
        b_ph, b_i = scan.falling_branch(order)
        assert all(b > a for a, b in zip(b_ph, b_ph[1:]))
        assert all(b < a for a, b in zip(b_i, b_i[1:]))
        assert b_ph[-1] - b_ph[0] == pytest.approx(5 / 6)
        z = scan.branch_zero(b_ph, b_i)
        assert z % 1.0 == pytest.approx(zero % 1.0, abs=1e-9)
        # a positive DAC step moves the zero later, a negative one earlier, by step / slope
        zp = scan.branch_zero(b_ph, b_i, 0.75e-6)
        zn = scan.branch_zero(b_ph, b_i, -0.75e-6)
        if zp is not None:
            assert zp - z == pytest.approx(0.1, abs=1e-9)
        if zn is not None:
            assert z - zn == pytest.approx(0.1, abs=1e-9)


def test_branch_zero_none_off_the_branch():
    ph, cur = [0.1, 0.5, 0.9], [3e-6, 0.0, -3e-6]
    assert scan.branch_zero(ph, cur, 3.5e-6) is None
    assert scan.branch_zero(ph, cur, -3.5e-6) is None
    assert scan.branch_zero(ph, cur, 1.5e-6) == pytest.approx(0.7)
    assert scan.branch_zero(ph, cur, -1.5e-6) == pytest.approx(0.3)


@pytest.mark.parametrize("pts", [
    [(0.1, 1e-6), (0.5, 0.0)],                                       # too few points
    [(0.1, 1e-6), (0.1, 0.0), (0.9, -1e-6)],                          # two at one phase
    [(0.1, 1e-6), (0.5, 2e-6), (0.7, 3e-6), (0.9, -1e-6)],            # a run of two points only
    [(0.1, 3e-6), (0.3, 1e-6), (0.5, 2e-6), (0.7, 0.0), (0.9, -1e-6)],  # rises inside the run
    [(0.1, 1e-6), (0.5, math.nan), (0.9, -1e-6)],
])
def test_falling_branch_raises(pts):
    with pytest.raises(BenchError):
        scan.falling_branch(pts)


# ------------------------------------------------------------------ trimmed_code
def test_trimmed_code_nearest_zero_both_signs():
    k = np.arange(64)
    assert scan.trimmed_code((k - 40.3) * 1e-3) == 40       # -0.3 mV beats +0.7 mV
    assert scan.trimmed_code((k - 20.6) * 1e-3) == 21       # +0.4 mV beats -0.6 mV
    assert scan.trimmed_code(-(k - 40.3) * 1e-3) == 40      # a falling table
    assert scan.trimmed_code(list((k - 20.6) * 1e-3)) == 21
    tab = np.full(64, 0.05)
    tab[7], tab[50] = -0.002, 0.001
    assert scan.trimmed_code(tab) == 50
    tab[7], tab[50] = -0.001, 0.002
    assert scan.trimmed_code(tab) == 7
    assert isinstance(scan.trimmed_code(tab), int)


@pytest.mark.parametrize("bad", [list(range(63)), list(range(65)), [0.0] * 63 + [math.nan],
                                 [0.0] * 63 + [math.inf], [[0.0] * 64], [None] * 64, []])
def test_trimmed_code_garbled_raises(bad):
    with pytest.raises(BenchError):
        scan.trimmed_code(bad)


def test_trimmed_code_text_raises():
    with pytest.raises((BenchError, ValueError)):
        scan.trimmed_code(["x"] * 64)


# ------------------------------------------------------------------ write_map
def test_write_map_header_and_rows(tmp_path):
    shifts = {32: 0.0, 0: -0.3125, 63: 0.28}
    scan_res = {
        5: {"ber": {0: 0.5, 32: 1.5e-15, 63: 2e-3}, "errors": {0: 5e6, 32: 1.5e-8, 63: 2e4}},
        2: {"ber": {0: 0.25, 32: 3e-9, 63: 0.5}, "errors": {0: 2.5e6, 32: 0.03, 63: 5e6}},
    }
    p = tmp_path / "map.csv"
    scan.write_map(p, scan_res, shifts)
    lines = p.read_text().splitlines()
    assert lines[0] == "os_code,cs_code,shift_ui,ber,errors"
    assert lines[1:] == [
        "2,0,-0.312500,2.500000e-01,2.500000e+06",
        "2,32,0.000000,3.000000e-09,3.000000e-02",
        "2,63,0.280000,5.000000e-01,5.000000e+06",
        "5,0,-0.312500,5.000000e-01,5.000000e+06",
        "5,32,0.000000,1.500000e-15,1.500000e-08",
        "5,63,0.280000,2.000000e-03,2.000000e+04",
    ]
    assert p.read_text().endswith("\n")


def test_write_map_missing_code_raises(tmp_path):
    with pytest.raises(KeyError):
        scan.write_map(tmp_path / "m.csv", {1: {"ber": {32: 0.1}, "errors": {32: 1.0}}},
                       {0: -0.1, 32: 0.0})


# ------------------------------------------------------------------ dac_deck (text only)
def test_dac_deck_text():
    c = cm.corner("tt")
    deck = scan.dac_deck(c, 0.4123, 0.3877, None)
    lines = deck.splitlines()
    xdac = ch.lane_instance("xcpdac")
    xcp = ch.lane_instance("xcp_pll")
    assert ch._top_level(xdac) in lines
    assert ch._top_level(xcp) in lines
    assert ch._top_level(ch.lane_instance("xbias")) in lines
    # the lane's DAC and PLL pump share the loop nodes; the holds through 10 ohm each,
    # vc_p held at VCP and vc_n at VCN
    assert xdac[7:9] == xcp[6:8]
    assert f"Vhp hp 0 {0.4123:.6g}" in lines and f"Vhn hn 0 {0.3877:.6g}" in lines
    assert f"Rhp hp {xdac[7]} 10" in lines and f"Rhn hn {xdac[8]} 10" in lines
    assert scan.ch.R_HOLD == 10.0
    # one print per code, in the order of the codes
    prints = [ln for ln in lines if ln.startswith("print ")]
    assert prints == ["print i0", "print i32", "print i63"]
    for code in (0, 32, 63):
        assert sum(ln.startswith(f"let i{code} = ") for ln in lines) == 1
    # each code's driver levels: bit b of the code on vcs<b>, through 1 kohm into cs<b>
    for j, net in enumerate(xdac[1:7]):
        assert f"Rcs{5 - j} cs{5 - j}_src {net} 1000" in lines
    assert xdac[1:7] == ["cs5", "cs4", "cs3", "cs2", "cs1", "cs0"]
    vdd = c["vdd"]
    blocks = deck.split("tran ")[:-1]
    assert len(blocks) == 3
    for code, blk in zip((0, 32, 63), blocks):
        seen = {}
        for ln in blk.splitlines():
            if ln.startswith("alter vcs"):
                name, val = ln.split()[1], float(ln.split("=")[1])
                seen[int(name[3:])] = val
        assert seen == {b: (vdd if (code >> b) & 1 else 0.0) for b in range(6)}, code
    # the pump's inputs idle through 500 ohm, enabled through 1 kohm
    for net in xcp[1:5]:
        assert any(ln.startswith(f"Rin_{net} ") and ln.endswith(" 500") for ln in lines)
    assert f"Rc_en chi {xcp[5]} 1000" in lines
    assert deck.rstrip().endswith(".end")


def test_dac_deck_other_codes():
    c = cm.corner("tt")
    deck = scan.dac_deck(c, 0.41, 0.39, None, codes=(5, 40))
    lines = deck.splitlines()
    assert [ln for ln in lines if ln.startswith("print ")] == ["print i5", "print i40"]
    blk5, blk40 = deck.split("tran ")[:2]
    vdd = c["vdd"]
    assert f"alter vcs0 dc = {vdd:g}" in blk5 and f"alter vcs2 dc = {vdd:g}" in blk5
    assert "alter vcs1 dc = 0" in blk5 and "alter vcs5 dc = 0" in blk5
    tail40 = blk40.split("print i5")[1]
    assert f"alter vcs5 dc = {vdd:g}" in tail40 and f"alter vcs3 dc = {vdd:g}" in tail40
    assert "alter vcs0 dc = 0" in tail40 and "alter vcs4 dc = 0" in tail40


# ------------------------------------------------------------------ code_zeros
def test_code_zeros_linear_dac_steps_on_the_branch():
    ph, cur = [0.1, 0.5, 0.9], [3.2e-6, 0.0, -3.2e-6]          # 8 uA/UI, zero at 0.5
    dac = {0: 7e-9 - 1.6e-6, 32: 7e-9, 63: 7e-9 + 3.3e-6}         # a common idle current drops out
    z = scan.code_zeros(ph, cur, dac)
    assert sorted(z) == list(range(64))
    assert z[32] == pytest.approx(0.5)
    assert z[0] == pytest.approx(0.5 - 0.2)                       # -1.6 uA / 8 uA/UI: earlier
    assert z[16] == pytest.approx(0.5 - 0.1)                      # half the step
    assert z[63] is None                                          # +3.3 uA: 0.4125 UI, past the branch
    assert z[48] == pytest.approx(0.5 + 3.3e-6 * 16 / 31 / 8e-6)  # 16 of the 31 steps up: later
    # the unequal steps the other way round
    z2 = scan.code_zeros(ph, cur, {0: -3.3e-6, 32: 0.0, 63: 1.6e-6})
    assert z2[0] is None and z2[63] == pytest.approx(0.7)


@pytest.mark.parametrize("dac,codes", [({0: 0.0, 32: 0.0}, range(64)),
                                       ({0: 0.0, 32: math.nan, 63: 0.0}, range(64)),
                                       ({0: 0.0, 32: 0.0, 63: 0.0}, [64]),
                                       ({0: 0.0, 32: 0.0, 63: 0.0}, [True])])
def test_code_zeros_raises(dac, codes):
    with pytest.raises(BenchError):
        scan.code_zeros([0.1, 0.5, 0.9], [1e-6, 0.0, -1e-6], dac, codes)


# ------------------------------------------------------------------ gap_phases
def test_gap_phases_thirds_of_the_gap_both_places():
    ph = [1 / 12 + k / 6 for k in range(6)]
    a, b = scan.gap_phases(ph)                         # gap 0.9167 .. 1.0833
    assert (a, b) == (pytest.approx(0.9167 + 0.1667 / 3, abs=1e-3),
                      pytest.approx(0.9167 + 2 * 0.1667 / 3, abs=1e-3))
    a, b = scan.gap_phases([0.4, 0.6, 0.8, 1.0, 1.2])  # gap 1.2 .. 1.4
    assert (a, b) == (pytest.approx(1.2 + 0.2 / 3), pytest.approx(1.2 + 0.4 / 3))
    for bad in ([0.5], [0.1, 1.2]):
        with pytest.raises(BenchError):
            scan.gap_phases(bad)


def test_falling_branch_leaves_out_the_rising_flank():
    # slow, nominal circuit, with the two gap points: the flank before the jump rises
    pts = [(0.037, 2.722e-6), (0.088, 2.404e-6), (0.255, 1.369e-6), (0.421, 0.305e-6),
           (0.588, -0.777e-6), (0.755, -1.900e-6), (0.921, -2.905e-6), (0.981, -2.582e-6)]
    ph, cur = scan.falling_branch(pts[3:] + pts[:3])
    assert ph == pytest.approx([0.037, 0.088, 0.255, 0.421, 0.588, 0.755, 0.921])
    z = scan.branch_zero(ph, cur, -2.616e-6)
    assert 0.037 < z < 0.088
    # the same shape moved round the UI: the run unwraps past 1
    moved = [((p + 0.5) % 1.0, i) for p, i in pts]
    ph2, cur2 = scan.falling_branch(moved)
    assert ph2[0] == pytest.approx(0.537) and ph2[-1] == pytest.approx(1.421)
    assert cur2 == cur


# ------------------------------------------------------------------ the earlier form
def test_old_segments_layout():
    bits, seg = scan.old_segments(scan.SEGMENTS)
    assert [s[:2] for s in seg] == [(0, 16), (143, 145), (272, 274), (401, 403), (530, 532),
                                    (659, 661)]
    assert len(bits) == 661 + 127 + 1 and bits == list(ch.prbs7(len(bits), ch.SEED_PRBS))


def test_rereduce_points_per_edge_charge_both_reductions_agree():
    """An earlier-form transient with a charge Q a data edge over whole
    pulses: the 127-bit means and the block's window estimates agree."""
    segs = [(0.25, 32), (0.75, 32)]
    bits, seg = scan.old_segments(segs)
    t0, dt = 1e-9, UI / 32
    t = np.arange(0.0, t0 + (len(bits) + 1) * UI, dt)
    tc = t0 + TC_UI * UI
    ck = np.sin(2 * np.pi * (t - tc) / (2 * UI)) + CK_BIAS
    t_rise = tc - math.asin(CK_BIAS) / (2 * np.pi) * 2 * UI
    q = {0.25: 3e-6, 0.75: -2e-6}
    ph_bit = np.full(len(bits), 0.25)
    ph_bit[seg[1][0]:] = 0.75
    kt, kv = [], []
    i = np.zeros(t.size)
    for n, b in enumerate(bits):
        bn = t_rise + (n + ph_bit[n]) * UI
        kt += [bn + 0.1 * UI, bn + 0.9 * UI]
        kv += [1.0 if b else -1.0] * 2
        if n and b != bits[n - 1]:          # one pulse: Q over the 1 UI after the edge
            i[(t >= bn) & (t < bn + UI)] += q[ph_bit[n]] / 1.0
    d = np.interp(t, kt, kv)
    out = scan.rereduce_points(t, ck, d, i, bits, seg, t0)
    for ph, code, p, m127, est in out:
        assert code == 32 and p == pytest.approx(ph, abs=2e-3)
        assert est == pytest.approx(64 / 127 * q[ph], rel=2e-2)
        assert m127 == pytest.approx(64 / 127 * q[ph], rel=2e-2)


# ------------------------------------------------------------------ the bathtub's loop
def test_bathtub_loop_known_answer():
    pumps = {"up_a": 16e-6, "dn_a": 8e-6, "fll_hold_a": -3e-9}
    lp = scan.bathtub_loop(([0.1, 0.5, 0.9], [3e-6, 1e-8, -3e-6]), 1e-8, pumps)
    assert lp["pd_phase_ui"] == [0.1, 0.5, 0.9]
    assert lp["pd_current_a"] == pytest.approx([3e-6 - 1e-8, 0.0, -3e-6 - 1e-8])
    assert lp["static_a"] == pytest.approx(1e-8 - 3e-9)
    assert (lp["up_a"], lp["dn_a"]) == (16e-6, 8e-6)
    # the lock phase it gives is the zero of the whole current plus the FLL's hold
    from model import loop
    ph = loop.lock_phase_ui(pd_phase_ui=lp["pd_phase_ui"], pd_current_a=lp["pd_current_a"],
                            static_a=lp["static_a"])
    assert ph == pytest.approx(0.5 + (1e-8 - 3e-9) / (3.01e-6 / 0.4), rel=1e-9)


@pytest.mark.parametrize("branch,idle,pumps", [
    (([0.1], [1e-6]), 0.0, {"up_a": 1e-5, "dn_a": 5e-6, "fll_hold_a": 0.0}),
    (([0.1, 0.9], [1e-6]), 0.0, {"up_a": 1e-5, "dn_a": 5e-6, "fll_hold_a": 0.0}),
    (([0.1, 0.9], [1e-6, -1e-6]), math.nan, {"up_a": 1e-5, "dn_a": 5e-6, "fll_hold_a": 0.0}),
    (([0.1, 0.9], [1e-6, -1e-6]), 0.0, {"up_a": 1e-5, "fll_hold_a": 0.0}),
    (([0.1, 0.9], [1e-6, -1e-6]), 0.0, {"up_a": 1e-5, "dn_a": 5e-6, "fll_hold_a": math.inf})])
def test_bathtub_loop_garbled_raises(branch, idle, pumps):
    with pytest.raises(BenchError):
        scan.bathtub_loop(branch, idle, pumps)


def test_bathtub_map_is_margin_scan_on_a_records_parts():
    """On the committed tt record: the map from the record's parts equals
    model/budget.py margin_scan's on the whole record, code by code."""
    from model import budget, params, pda
    rec = params.load(ch.cm.ROOT / "tests" / "cases" / "logic" / "record_tt.toml")
    sh = {k: (k - 32) * 0.012 for k in range(64)}
    sh[3] = None
    codes = [0, 36, 63]
    ref = budget.margin_scan(record=rec, eye_result=pda.eye(rec), os_codes=codes, shifts_ui=sh,
                             n_bits=1e7)
    pll, fll, ring = rec["pll"], rec["fll"], rec["ring"]
    iv = pll["idle_vctrl_v"]
    static = float(np.interp(ring["lock_vctrl_v"], iv, pll["idle_a"])
                   + np.interp(ring["lock_vctrl_v"], iv, fll["hold_a"]))
    loop_in = {"pd_phase_ui": pll["pd_phase_ui"], "pd_current_a": pll["pd_current_a"],
               "static_a": static, "up_a": pll["up_a"], "dn_a": pll["dn_a"]}
    got, info = scan.bathtub_map(frontend=rec["frontend"], ring=ring, temp_c=rec["meta"]["temp_c"],
                                 filt=rec["filter"], loop_in=loop_in,
                                 eye_result=scan.eye_of(rec["frontend"]), os_codes=codes,
                                 shifts_ui=sh, n_bits=1e7)
    assert sorted(got) == codes
    for j in codes:
        for k in ("ber", "errors", "free", "width_ui", "lo_code", "hi_code", "wall_neg",
                  "wall_pos", "closed", "sample_ui"):
            assert got[j][k] == ref[j][k], (j, k)
    assert 0.3 < info["lock_phase_ui"] < 0.7 and info["kpd_a_per_ui"] > 0
    # a sign slip in the static current moves the sampling instant
    bad = dict(loop_in, static_a=-static + 2e-7)
    got2, _ = scan.bathtub_map(frontend=rec["frontend"], ring=ring, temp_c=rec["meta"]["temp_c"],
                               filt=rec["filter"], loop_in=bad,
                               eye_result=scan.eye_of(rec["frontend"]), os_codes=[36],
                               shifts_ui=sh, n_bits=1e7)
    assert got2[36]["sample_ui"] != got[36]["sample_ui"]
    with pytest.raises(Exception):
        scan.bathtub_map(frontend=rec["frontend"], ring=ring, temp_c=rec["meta"]["temp_c"],
                         filt=rec["filter"], loop_in=loop_in, eye_result={}, os_codes=[36],
                         shifts_ui=sh, n_bits=1e7)

"""The detector bench's balanced short window (benches/pdwindow.py), shared
by the block record's detector part and the margin scan: the stream's
windows and idle window, both latches counted alike, the density scaling,
the signs of the current, the block's window inside a 127-bit period of
the earlier form; garbled or missing inputs raise."""
from __future__ import annotations

import numpy as np
import pytest

from benches import characterize as ch
from benches import pdwindow as pw
from benches import scan
from benches.common import BenchError

UI = pw.UI
T0 = 4 * 2 * UI


def test_shared_pieces_are_one_code():
    # the scan bench and the block record use the same functions and constants (the scan's
    # own 254-bit windows need no 24-bit block, quiet points or edge balance of its own:
    # docs/notes/scan-windows.md)
    for name in ("period_mean", "QUIET_LAG_UI", "QUIET_LEAD_UI",
                 "START_SETTLE_BITS", "IDLE_FROM_UI", "IDLE_TO_UI", "PRBS7_TRANSITIONS"):
        assert getattr(scan, name) is getattr(pw, name)
    assert scan.pw is pw
    assert ch.mean_between is pw.mean_between
    assert (pw.PRBS7_PERIOD, pw.PRBS7_TRANSITIONS) == (127, 64)
    assert (pw.IDLE_FROM_UI, pw.IDLE_TO_UI, pw.START_SETTLE_BITS) == (8.0, 14.0, 24)


def test_block_stream_windows_known_answer():
    # the detector bench's two phases: block bits 61..84, last edge 22 bits in
    bits, seg, idle = pw.block_stream([(0.05, 0), (0.95, 0)])
    assert [s[0] for s in seg] == [0, 48]
    assert seg[0][1:] == pytest.approx((24.55, 48.55, 0.05, 0, 14))
    # the phase step forward: the second window 0.9 UI wider, its extra part quiet
    assert seg[1][1:] == pytest.approx((48.55, 73.45, 0.95, 0, 14))
    assert idle == pytest.approx((70.95 + 8.0, 70.95 + 14.0))
    assert len(bits) == 87                                    # 279 in the 127-bit form
    assert seg[0][1] >= pw.START_SETTLE_BITS
    # the copies' bits, then the data held from the last edge on
    blk = pw.scan_block()
    assert bits[:70] == (blk["bits"] * 3)[:70] and set(bits[70:]) == {bits[70]}
    # a key step inserts a settle copy; its window starts after the settle copy's last edge
    _, seg2, _ = pw.block_stream([(0.5, "a"), (0.5, "b")])
    assert seg2[1][0] == 48 and seg2[1][1] == pytest.approx(72 - 24 + 22 + 0.5 + 2.5 + 0)


def test_block_stream_garbled_raises():
    for bad in ([], [("x", 0)], [(float("inf"), 0)], [(True, 0)]):
        with pytest.raises(BenchError):
            pw.block_stream(bad)
    # a step back larger than the copies' quiet run allows (first run 2 + last run 2 UI,
    # less 2.5 + 0.3 UI: up to 1.2 UI back)
    pw.block_stream([(1.15, 0), (0.0, 0)])
    with pytest.raises(BenchError):
        pw.block_stream([(1.25, 0), (0.0, 0)])
    with pytest.raises(BenchError):                 # a settle longer than a copy allows
        pw.block_stream([(0.5, 0)], settle_bits=30)


def _waves(seg, bits, charge_of):
    """Clock (rising through zero at 0 mod 2 UI), data crossing at each
    boundary k + its segment's phase, the current a raised-cosine pulse of
    charge_of(j, k) (C) over one UI from 0.2 UI after each edge, on an idle
    current of 30 nA."""
    t = np.arange(0.0, T0 + (len(bits) + 1) * UI, 0.5e-12)
    ck = np.sin(2 * np.pi * t / (2 * UI))
    i = np.full_like(t, 3e-8)
    d = np.full_like(t, 1.0 if bits[0] else -1.0)
    for j, s in enumerate(seg):
        k1 = seg[j + 1][0] if j + 1 < len(seg) else len(bits)
        for k in range(max(s[0], 1), k1):
            if bits[k] != bits[k - 1]:
                e = T0 + (k + s[3]) * UI
                w = np.abs(t - e) < UI / 2
                d[t >= e + UI / 2] = 1.0 if bits[k] else -1.0
                d[w] = (1.0 if bits[k] else -1.0) * np.tanh((t[w] - e) / 5e-12)
                m = (t >= e + 0.2 * UI) & (t < e + 1.2 * UI)
                i[m] += charge_of(j, k) / UI * (1 - np.cos(2 * np.pi * (t[m] - e - 0.2 * UI) / UI))
    return t, ck, d, i


def test_window_means_density_and_sign():
    bits, seg, idle = pw.block_stream([(0.05, 0), (0.95, 0)])
    q = (+2.5e-6 * UI, -2.5e-6 * UI)                  # a swapped sign at the second phase
    t, ck, d, i = _waves(seg, bits, lambda j, k: q[j])
    i_idle = pw.mean_between(t, i, T0 + idle[0] * UI, T0 + idle[1] * UI)
    assert i_idle == pytest.approx(3e-8, abs=1e-12)
    out = pw.window_means(t, ck, d, i, seg, T0, i_idle)
    assert [p for p, _ in out] == pytest.approx([0.05, 0.95], abs=2e-3)
    # idle + (64/127) x charge an edge / UI, not the window's own density (14/24)
    want = [3e-8 + (64 / 127) * x / UI for x in q]
    assert [m for _, m in out] == pytest.approx(want, abs=2e-9)
    assert out[0][1] == pytest.approx(3e-8 + 1.2598e-6, abs=2e-9)
    assert out[1][1] == pytest.approx(3e-8 - 1.2598e-6, abs=2e-9)


def test_both_latches_count_alike():
    # the charge differs between even and odd boundaries (the two latches):
    # the block holds 7 of each, so the window reads their mean, in either order
    bits, seg, idle = pw.block_stream([(0.3, 0)])
    for qe, qo in ((4e-6 * UI, 1e-6 * UI), (1e-6 * UI, 4e-6 * UI)):
        t, ck, d, i = _waves(seg, bits, lambda j, k: qe if k % 2 == 0 else qo)
        (_, m), = pw.window_means(t, ck, d, i, seg, T0, 3e-8)
        assert m == pytest.approx(3e-8 + (64 / 127) * 0.5 * (qe + qo) / UI, abs=2e-9)


def test_window_reading_wrong_edges_raises():
    bits, seg, _ = pw.block_stream([(0.3, 0)])
    t, ck, d, i = _waves(seg, bits, lambda j, k: 1e-6 * UI)
    tr, td = ch.crossings(t, ck, 0.0, +1), ch.crossings(t, d)
    a, b = T0 + seg[0][1] * UI, T0 + seg[0][2] * UI
    p, _ = pw.window_reading(t, tr, td, i, a, b, 14, "w")
    assert p == pytest.approx(0.3, abs=2e-3)
    with pytest.raises(BenchError):                  # not the copy's 14 edges
        pw.window_reading(t, tr, td, i, a, b, 13, "w")
    with pytest.raises(BenchError):                  # fewer than 8 clock edges
        pw.window_reading(t, tr, td, i, a, a + 6 * UI, 0, "w")
    with pytest.raises(BenchError):                  # a flat clock: no edges
        pw.window_reading(t, np.array([]), td, i, a, b, 14, "w")


def test_block_window_in_the_earlier_form():
    bits, seg, _ = ch.old_pd_stream((0.05, 0.95))
    trans = [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    blk = pw.scan_block()
    x1, x2, n = pw.block_window_in(trans, 2, 0.05, blk)
    # the stretch at bits 61..84: its last edge at 61 + 22, the edge before it the
    # last transition below 61 + 2
    k_before = max(k for k in trans if k < 63)
    assert (x1, x2, n) == pytest.approx((k_before + 2.55, 83 + 2.55, 14))
    assert sum(1 for k in trans if x1 < k + 0.05 < x2) == 14
    # the second period (from bit 131): the same stretch 127 bits on
    x1b, x2b, _ = pw.block_window_in(trans, 131, 0.95, blk)
    assert x2b == pytest.approx(83 + 127 + 3.45)
    with pytest.raises(BenchError):                  # the stretch past the stream's end
        pw.block_window_in(trans[:40], 2, 0.05, blk)


def test_mean_between_known_answer_and_raises():
    t = np.linspace(0.0, 1.0, 101)
    assert pw.mean_between(t, 2 * t, 0.0, 1.0) == pytest.approx(1.0)
    with pytest.raises(BenchError):
        pw.mean_between(t, t, 2.0, 3.0)

"""The margin scan's reductions (benches/scan.py) on synthetic inputs with
known answers: the scan stream's 254-bit windows and settles, the code
drivers' PWL, the phase unwrapped about the set phase, each segment's
measured phase and mean current from a synthetic clock and data (a charge
a data edge that differs between the clock's two parities read as their
mean), the characteristic's branch and its interpolation, each code's zero
with the DAC's measured steps, the two reaches and their signs, the lock
points and their spread, the worst seeds, the DAC's every-code check, the
second transient's placement, the in-place zeros, the bathtub's loop and
its map against model/budget.py margin_scan, the trimmed offset code, the
map's CSV, and the decks' text and draws (built, never run). Garbled or
missing inputs raise.

The earlier forms' tests (the 24-bit block stream, the six phases round
the UI, the gap phases, the 127-bit rereduction, zeros_from and
zero_phase) went with those forms: the bench no longer builds them
(docs/notes/scan-windows.md)."""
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
W = scan.WINDOW_BITS             # 254


# ------------------------------------------------------------------ scan_stream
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
    segs = [(0.05, 32), (0.2, 32), (0.3, 63), (0.5, 1), (0.55, 0)]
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
    _, seg32, _ = scan.scan_stream([(0.1, 32), (0.5, 32), (0.9, 32)])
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
    segs = [(0.05, 32), (0.5, 63), (0.95, 32)]
    true_ph = [0.02, 0.41, 0.93]
    cur = [2.5e-6, 0.4e-6, -1.25e-6]
    t, ck, d, i, seg, t0 = synthetic_scan(segs, true_ph, cur)
    out = scan.segment_means(t, ck, d, i, seg, t0, 0.0)
    assert len(out) == 3
    for (ph, code, p, m), (ph_set, code_set), pw, cw, sg in zip(out, segs, true_ph, cur, seg):
        assert (ph, code) == (ph_set, code_set)
        assert p == pytest.approx(pw, abs=2e-3)
        assert (sg[2] - sg[1], sg[5]) == (pytest.approx(W), 128)     # two whole periods
        assert m == pytest.approx(cw, rel=1e-3)                      # read as it is


def test_segment_means_per_edge_charge_gives_the_period_mean():
    """A charge Q a data edge (and an idle current) over whole pulses: the
    period's mean is idle + 64 Q / 127 whatever the window's own density."""
    segs = [(0.25, 32), (0.75, 32)]
    q = [3e-6, -2e-6]                  # A UI a data edge
    t, ck, d, i, seg, t0 = synthetic_scan(segs, [0.25, 0.75], None, per_edge=q, idle=4e-8)
    out = scan.segment_means(t, ck, d, i, seg, t0, 4e-8)
    for (_, _, _, m), qq in zip(out, q):
        assert m == pytest.approx(4e-8 + 64 / 127 * qq, rel=2e-3)
    # over two whole periods the scale is 1: the idle current given drops out
    out0 = scan.segment_means(t, ck, d, i, seg, t0, 0.0)
    assert [o[3] for o in out0] == pytest.approx([o[3] for o in out], rel=1e-9, abs=1e-15)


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


# ------------------------------------------------------------------ the branch
def test_branch_zero_none_off_the_branch():
    ph, cur = [0.1, 0.5, 0.9], [3e-6, 0.0, -3e-6]
    assert scan.branch_zero(ph, cur, 3.5e-6) is None
    assert scan.branch_zero(ph, cur, -3.5e-6) is None
    assert scan.branch_zero(ph, cur, 1.5e-6) == pytest.approx(0.7)
    assert scan.branch_zero(ph, cur, -1.5e-6) == pytest.approx(0.3)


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


# ------------------------------------------------------------------ scan_stream (254-bit windows)
def _edges(bits):
    return [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]


def test_scan_stream_two_period_windows_settles_and_idle():
    segs = [(0.1, 32), (0.45, 32), (0.9, 32)]
    bits, seg, idle = scan.scan_stream(segs)
    assert (W, scan.START_SETTLE_BITS, scan.PHASE_SETTLE_BITS) == (254, 24, 4)
    # the PRBS7 sequence from its first bit, then held
    n_send = seg[-1][0] + 4 + W
    assert bits[:n_send] == list(ch.prbs7(n_send, ch.SEED_PRBS))
    assert set(bits[n_send - 1:]) == {bits[n_send - 1]}
    # segment j: k0, its window from 0.3 UI before its first window boundary, 254 UI long
    want_k0 = [0, 24 + W, 24 + W + 4 + W]
    assert [s[0] for s in seg] == want_k0
    for (k0, x1, x2, ph, code, n), settle in zip(seg, (24, 4, 4)):
        assert x1 == pytest.approx(k0 + settle + ph - 0.3)
        assert x2 - x1 == pytest.approx(W)
        assert code == 32 and n == 128                   # 64 transitions a period, twice
        ks = [k for k in _edges(bits) if k0 + settle <= k < k0 + settle + W]
        assert len(ks) == n
        # each transition once at each parity of the half-rate clock
        assert sum(1 for k in ks if k % 2 == 0) == 64
    # the windows follow each other; no boundary of another segment falls inside one
    for a, b in zip(seg, seg[1:]):
        assert b[1] > a[2] and b[0] + b[3] > a[2]
    e = _edges(bits)[-1] + seg[-1][3]
    assert idle == pytest.approx((e + 8.0, e + 14.0))
    assert len(bits) >= idle[1] + 1


def test_scan_stream_code_step_settles_longer():
    _, seg, _ = scan.scan_stream([(0.1, 32), (0.2, 0), (0.3, 0)])
    assert [s[1] - s[0] - s[3] + 0.3 for s in seg] == pytest.approx([24, CS, 4])
    # both orders of a code step: the settle follows the code change, not its direction
    _, seg2, _ = scan.scan_stream([(0.1, 0), (0.2, 32), (0.3, 63)])
    assert [s[1] - s[0] - s[3] + 0.3 for s in seg2] == pytest.approx([24, CS, CS])


def test_scan_stream_step_back_too_far_raises():
    scan.scan_stream([(0.5, 32), (0.4, 32)])            # 0.1 UI back: no edge in the window
    with pytest.raises(BenchError):
        scan.scan_stream([(0.5, 32), (0.3, 32)])
    for bad in ([(math.nan, 32)], [(0.5, 32), (math.inf, 32)], [("0.5", 32)], [(True, 32)]):
        with pytest.raises(BenchError):
            scan.scan_stream(bad)


def _parity_scan(segs, q_even, q_odd, idle, t0=1e-9, dt=UI / 64):
    """The scan stream's clock and data (synthetic_scan's), and a hold
    current: IDLE plus, after every data edge at boundary k, a pulse of 1 UI
    carrying Q_EVEN (k even) or Q_ODD (A UI)."""
    bits, seg, idle_w = scan.scan_stream(segs)
    t = np.arange(0.0, t0 + (idle_w[1] + 1) * UI + dt, dt)
    tc = t0 + TC_UI * UI
    ck = np.sin(2 * np.pi * (t - tc) / (2 * UI)) + CK_BIAS
    t_rise = tc - math.asin(CK_BIAS) / (2 * np.pi) * 2 * UI
    ph_bit = np.full(len(bits), seg[0][3])
    for j, sg in enumerate(seg):
        ph_bit[sg[0]:] = sg[3]
    bn = t_rise + (np.arange(len(bits)) + ph_bit) * UI
    kt, kv = [], []
    for n, b in enumerate(bits):
        kt += [bn[n] + 0.1 * UI, bn[n] + 0.9 * UI]
        kv += [1.0 if b else -1.0] * 2
    d = np.interp(t, kt, kv)
    i = np.full(t.size, float(idle))
    for k in _edges(bits):
        i[(t >= bn[k]) & (t < bn[k] + UI)] += q_even if k % 2 == 0 else q_odd
    return t, ck, d, i, seg, t0


def test_segment_means_read_both_parities_alike():
    """A charge a data edge that differs between the clock's two parities
    (the half-rate detector's two latches): each 254-bit window reads their
    mean at the period's density, pulses cut at its ends included."""
    qe, qo, idle = 5e-6, 1e-6, 3e-8
    t, ck, d, i, seg, t0 = _parity_scan([(0.2, 32), (0.6, 32)], qe, qo, idle)
    out = scan.segment_means(t, ck, d, i, seg, t0, idle)
    for _, _, p, m in out:
        assert m == pytest.approx(idle + 64 / 127 * (qe + qo) / 2, rel=2e-3)
    # the parities' charges swapped: the same mean
    t, ck, d, i, seg, t0 = _parity_scan([(0.2, 32), (0.6, 32)], qo, qe, idle)
    out2 = scan.segment_means(t, ck, d, i, seg, t0, idle)
    assert [o[3] for o in out2] == pytest.approx([o[3] for o in out], rel=2e-3)
    # twice the charge a transition: twice the pulse part
    t, ck, d, i, seg, t0 = _parity_scan([(0.2, 32), (0.6, 32)], 2 * qe, 2 * qo, idle)
    out3 = scan.segment_means(t, ck, d, i, seg, t0, idle)
    assert out3[0][3] - idle == pytest.approx(2 * (out[0][3] - idle), rel=2e-3)


# ------------------------------------------------------------------ code_branch
def _saw(p, zero, jump, slope=-7.5e-6):
    """A falling sawtooth with its zero at ZERO and its jump at JUMP (mod 1)."""
    lo = jump - 1.0 if zero < jump else jump       # the branch runs from lo to lo + 1
    x = lo + ((p - lo) % 1.0)
    return slope * (x - zero)


def test_code_branch_leaves_out_points_past_the_jump_both_ends():
    # zero 0.5, jump at 0.95: a point at 0.97 lies past it (reads +3.5 uA)
    pts = [(0.1, _saw(0.1, 0.5, 0.95)), (0.48, _saw(0.48, 0.5, 0.95)),
           (0.97, _saw(0.97, 0.5, 0.95))]
    for order in (pts, pts[::-1], pts[1:] + pts[:1]):
        ph, cur = scan.code_branch(order)
        assert ph == [0.1, 0.48] and cur[0] > cur[1]
    # the jump at 0.05 instead: the point at 0.03 lies before it (reads -3.5 uA), left out
    pts = [(0.03, _saw(0.03, 0.52, 0.05)), (0.5, _saw(0.5, 0.52, 0.05)),
           (0.9, _saw(0.9, 0.52, 0.05))]
    for order in (pts, pts[::-1]):
        assert scan.code_branch(order)[0] == [0.5, 0.9]
    # all three on the branch
    pts = [(0.1, 3e-6), (0.5, 0.1e-6), (0.9, -2.9e-6)]
    assert scan.code_branch(pts[::-1]) == ([0.1, 0.5, 0.9], [3e-6, 0.1e-6, -2.9e-6])


@pytest.mark.parametrize("pts", [
    [(0.5, 1e-6)],                                          # one point
    [(0.1, 1e-6), (0.1, 0.0), (0.9, -1e-6)],                # two at one phase
    [(0.1, 1e-6), (0.5, 0.0), (1.15, -1e-6)],               # a span of a UI or more
    [(0.1, -1e-6), (0.5, 0.0), (0.9, 1e-6)],                # nowhere falling
    [(0.1, 1e-6), (0.5, math.nan), (0.9, -1e-6)],
])
def test_code_branch_raises(pts):
    with pytest.raises(BenchError):
        scan.code_branch(pts)


# ------------------------------------------------------------------ interpolation
def test_branch_zero_is_exact_on_a_quadratic_characteristic():
    """Three points of a curved characteristic i = -8 uA/UI (x - 0.5) +
    3 uA/UI^2 (x - 0.5)^2: the zeros of every step are the quadratic's, to
    1e-9 UI; the line through the points would be off by up to 0.01 UI."""
    f = lambda x: -8e-6 * (x - 0.5) + 3e-6 * (x - 0.5) ** 2  # noqa: E731
    ph = [0.1, 0.5, 0.9]
    cur = [f(x) for x in ph]
    for step in (-2.5e-6, -1e-6, 0.0, 1e-6, 2.5e-6):
        # f(x) + step = 0: 3 u^2 - 8 u + step/1e-6 = 0, u = x - 0.5 = (8 - sqrt(64 - 12 s)) / 6
        want = 0.5 + (8 - math.sqrt(64 - 12 * step / 1e-6)) / 6
        assert scan.branch_zero(ph, cur, step) == pytest.approx(want, abs=1e-9)
    # a factor of 2 in the step moves the zero by about twice as much
    z1 = scan.branch_zero(ph, cur, 1e-6) - 0.5
    z2 = scan.branch_zero(ph, cur, 2e-6) - 0.5
    assert 1.8 < z2 / z1 < 2.2
    # the positive step moves the zero later, the negative one earlier
    assert scan.branch_zero(ph, cur, 1e-6) > 0.5 > scan.branch_zero(ph, cur, -1e-6)
    for x in (0.1, 0.3, 0.77, 0.9):
        assert scan.branch_current(ph, cur, x) == pytest.approx(f(x), abs=1e-15)
    with pytest.raises(BenchError):
        scan.branch_current(ph, cur, 0.95)


def test_branch_interpolation_falls_back_to_the_line_where_the_quadratic_turns():
    # slopes -6 and -1 uA/UI: the quadratic through the three turns up before 1.0
    ph, cur = [0.0, 0.5, 1.0], [3e-6, 0.0, -0.5e-6]
    q = scan.segment_poly(ph, cur, 1)
    assert q.order == 1                                   # the line on the last interval
    assert scan.branch_zero(ph, cur, 0.25e-6) == pytest.approx(0.75, abs=1e-12)
    assert scan.segment_poly(ph, cur, 0).order == 2      # the quadratic falls over the first
    # two points: the line
    assert scan.branch_zero([0.2, 0.8], [2e-6, -4e-6], 1e-6) == pytest.approx(0.5, abs=1e-12)
    with pytest.raises(BenchError):
        scan.segment_poly(ph, cur, 2)
    with pytest.raises(BenchError):
        scan.branch_zero([0.2, 0.8], [2e-6, 4e-6])          # not falling
    with pytest.raises(BenchError):
        scan.branch_zero([0.2, 0.8], [2e-6, -4e-6], math.nan)


def test_branch_table_holds_the_points_and_the_interpolant():
    f = lambda x: -8e-6 * (x - 0.5) + 3e-6 * (x - 0.5) ** 2  # noqa: E731
    ph = [0.123, 0.5, 0.871]
    cur = [f(x) for x in ph]
    xs, ys = scan.branch_table(ph, cur)
    assert xs[0] == 0.123 and xs[-1] == 0.871 and 0.5 in xs
    assert all(b > a for a, b in zip(xs, xs[1:]))
    assert all(b - a <= 0.01 + 1e-9 for a, b in zip(xs, xs[1:]))
    assert ys == pytest.approx([f(x) for x in xs], abs=1e-15)
    with pytest.raises(BenchError):
        scan.branch_table(ph, cur, 0.0)


# ------------------------------------------------------------------ code_zeros (the DAC's DNL)
def test_code_zeros_take_the_measured_steps():
    ph, cur = [0.1, 0.5, 0.9], [3.2e-6, 0.0, -3.2e-6]          # 8 uA/UI, zero at 0.5
    lsb = 0.05e-6
    dac = {k: 7e-9 + (k - 32) * lsb for k in range(64)}        # a common idle current drops out
    dac[32] += 0.4e-6                                           # a carry that jumps 8 LSB at 31->32
    z = scan.code_zeros(ph, cur, dac)
    assert sorted(z) == list(range(64))
    assert z[32] == pytest.approx(0.5)
    # code 31 lies 9 LSB below 32 (not 1): its zero 0.45 / 8 UI earlier
    assert z[31] == pytest.approx(0.5 - (lsb + 0.4e-6) / 8e-6)
    assert z[33] == pytest.approx(0.5 + (lsb - 0.4e-6) / 8e-6)      # below code 32's zero
    assert z[0] == pytest.approx(0.5 - (32 * lsb + 0.4e-6) / 8e-6)
    assert z[63] == pytest.approx(0.5 + (31 * lsb - 0.4e-6) / 8e-6)
    # a step past the branch's end: no zero
    dac2 = dict(dac)
    dac2[63] = dac2[32] + 3.9e-6                               # 0.0875 UI past the last point
    assert scan.code_zeros(ph, cur, dac2)[63] is None
    dac2[63] = dac2[32] + 3.4e-6                               # 0.025 UI past it: continued
    assert scan.code_zeros(ph, cur, dac2)[63] == pytest.approx(0.925)


@pytest.mark.parametrize("dac,codes", [({0: 0.0, 32: 0.0}, range(64)),
                                       ({k: 0.0 for k in range(64)} | {32: math.nan}, range(64)),
                                       ({k: 0.0 for k in range(64)} | {5: math.inf}, range(64)),
                                       ({k: 0.0 for k in range(64)}, [64]),
                                       ({k: 0.0 for k in range(64)}, [True])])
def test_code_zeros_raises(dac, codes):
    with pytest.raises(BenchError):
        scan.code_zeros([0.1, 0.5, 0.9], [1e-6, 0.0, -1e-6], dac, codes)


# ------------------------------------------------------------------ dac_from_bits
def test_dac_from_bits_known_codes():
    # bit weights 85 nA x 2^b, bit 3 one LSB heavy; code 0 at -2.7 uA
    w = {b: 85e-9 * (1 << b) + (85e-9 if b == 3 else 0.0) for b in range(6)}
    ops = {0: -2.7e-6, **{1 << b: -2.7e-6 + w[b] for b in range(6)}}
    ops[31] = -2.7e-6 + sum(w[b] for b in range(5))
    ops[63] = -2.7e-6 + sum(w.values())
    got = scan.dac_from_bits(ops)
    assert sorted(got) == list(range(64))
    assert got[0] == pytest.approx(-2.7e-6)
    assert got[7] == pytest.approx(-2.7e-6 + 7 * 85e-9)           # bit 3 not set
    assert got[8] == pytest.approx(-2.7e-6 + 9 * 85e-9)           # bit 3 alone: one LSB heavy
    assert got[45] == pytest.approx(-2.7e-6 + 46 * 85e-9)         # 32 + 8 + 4 + 1
    assert got[63] == pytest.approx(ops[63]) and got[32] == pytest.approx(ops[32])


def test_dac_from_bits_refuses_weights_that_do_not_add_or_a_missing_op():
    ops = {k: -2.7e-6 + 85e-9 * k for k in (0, 1, 2, 4, 8, 16, 32, 31, 63)}
    scan.dac_from_bits(ops)
    for k in (31, 63):                                   # a check code 2 nA off the sum
        with pytest.raises(BenchError):
            scan.dac_from_bits({**ops, k: ops[k] + 2e-9})
    with pytest.raises(BenchError):
        scan.dac_from_bits({k: v for k, v in ops.items() if k != 16})
    with pytest.raises(BenchError):
        scan.dac_from_bits({**ops, 4: math.nan})
    with pytest.raises(BenchError):
        scan.dac_from_bits(None)


# ------------------------------------------------------------------ dac_check
def _ops(lsb=85e-9, off=-2.7e-6):
    return {k: off + k * lsb for k in range(64)}


def test_dac_check_known_dnl_and_inl():
    ops = _ops()
    ops[32] += 2 * 85e-9 * 63 / 63                        # code 32 two LSB high
    got = scan.dac_check({0: ops[0], 32: ops[32], 63: ops[63]}, ops)
    lsb = (ops[63] - ops[0]) / 63
    assert got["lsb_a"] == pytest.approx(lsb)
    assert got["dnl_lsb"][32] == pytest.approx(2 * 85e-9 / lsb)           # 31 -> 32: +2
    assert got["dnl_lsb"][33] == pytest.approx(-2 * 85e-9 / lsb)          # 32 -> 33: -2
    assert got["dnl_lsb"][5] == pytest.approx(0.0, abs=1e-9)
    assert got["inl_lsb"][32] == pytest.approx(2 * 85e-9 / lsb)
    assert got["inl_lsb"][0] == pytest.approx(0.0) and got["inl_lsb"][63] == pytest.approx(0.0)


def test_dac_check_refuses_a_spurious_op_or_a_garbled_sweep():
    ops = _ops()
    relaxed = {0: ops[0], 32: ops[32], 63: ops[63]}
    bad = dict(ops)
    bad[25] = -41e-6                                      # docs/notes/loop-cpdac-op.md
    with pytest.raises(BenchError):
        scan.dac_check(relaxed, bad)
    with pytest.raises(BenchError):                       # an op off its relaxed value
        scan.dac_check({**relaxed, 32: ops[32] + 5e-9}, ops)
    with pytest.raises(BenchError):                       # a code missing
        scan.dac_check(relaxed, {k: v for k, v in ops.items() if k != 7})
    with pytest.raises(BenchError):
        scan.dac_check(relaxed, {**ops, 9: math.nan})
    rev = {k: -v for k, v in ops.items()}                 # a falling DAC: the sign slipped
    with pytest.raises(BenchError):
        scan.dac_check({0: rev[0], 32: rev[32], 63: rev[63]}, rev)


# ------------------------------------------------------------------ placement
def test_placement_known_answer_and_clips():
    up = 16e-6
    k = 64 / 127 * up                                      # 8.06 uA/UI
    dac = {0: -2.4e-6, 32: 0.0, 63: 2.2e-6}
    # set 0.5, measured 0.55 (the deck's offset 0.05), +0.4 uA: code 32's zero 0.55 + 0.4/k
    pl = scan.placement((0.5, 32, 0.55, 0.4e-6), dac, up)
    z32 = 0.55 + 0.4e-6 / k
    assert pl["gain_a_per_ui"] == pytest.approx(k)
    assert pl["zeros_ui"][32] == pytest.approx(z32)
    assert pl["zeros_ui"][0] == pytest.approx(z32 - 2.4e-6 / k)     # earlier
    assert pl["zeros_ui"][63] == pytest.approx(z32 + 2.2e-6 / k)    # later
    lo, hi = z32 - 2.4e-6 / k - 0.03, z32 + 2.2e-6 / k + 0.03
    assert pl["measured_ui"] == pytest.approx((lo, hi))
    assert pl["set_ui"] == pytest.approx((lo - 0.05, hi - 0.05))
    # a full scale beyond the branch: the windows held inside it (0.09 to 0.92 UI measured),
    # wherever code 32's zero lies
    pl2 = scan.placement((0.5, 32, 0.5, 0.0), {0: -5e-6, 32: 0.0, 63: 5e-6}, up)
    assert pl2["measured_ui"] == pytest.approx((0.09, 0.92))
    pl2 = scan.placement((0.3, 32, 0.3, 0.0), {0: -5e-6, 32: 0.0, 63: 5e-6}, up)
    assert pl2["measured_ui"] == pytest.approx((0.09, 0.92))
    # a DAC that moves the wrong way still gets windows either side of the first point
    pl3 = scan.placement((0.5, 32, 0.5, 0.0), {0: 1e-6, 32: 0.0, 63: -1e-6}, up)
    lo3, hi3 = pl3["measured_ui"]
    assert lo3 <= 0.5 - 0.05 and hi3 >= 0.5 + 0.05


@pytest.mark.parametrize("first,dac,up", [
    ((0.5, 32, 0.5, 0.0), {0: -1e-6, 32: 0.0, 63: 1e-6}, -16e-6),     # gain of the wrong sign
    ((0.5, 32, 0.5, 0.0), {0: -1e-6, 32: 0.0, 63: 1e-6}, 0.0),
    ((0.5, 32, 0.5, math.nan), {0: -1e-6, 32: 0.0, 63: 1e-6}, 16e-6),
    ((0.5, 63, 0.5, 0.0), {0: -1e-6, 32: 0.0, 63: 1e-6}, 16e-6),      # not a code-32 point
    ((0.5, 32, 0.5, 0.0), {0: -1e-6, 32: 0.0}, 16e-6),
])
def test_placement_raises(first, dac, up):
    with pytest.raises(BenchError):
        scan.placement(first, dac, up)


def _fast_seed3_like():
    # code-32 points (set, code, measured, current): the first at 0.5 set / 0.51 measured, the
    # ends placed too near; code 0 steps -2.9 uA, code 63 +2.8 uA
    pts = [(0.5, 32, 0.51, 0.1e-6), (0.26, 32, 0.271, 2.0e-6), (0.88, 32, 0.89, -3.3e-6)]
    dac = {0: -2.9e-6, 32: 0.0, 63: 2.8e-6}
    return pts, dac


def test_outer_placement_known_answer():
    pts, dac = _fast_seed3_like()
    # code 0 not cancelled at 0.271 (2.0 - 2.9 < 0): the secant 0.271..0.51 falls
    # (0.1 - 2.0) / 0.239 uA/UI; its zero at 0.271 - (-0.9) / that; the window 0.03 beyond
    slope = (0.1e-6 - 2.0e-6) / (0.51 - 0.271)
    z0 = 0.271 - (2.0e-6 - 2.9e-6) / slope
    o = scan.outer_placement(pts, {0: None, 32: 0.52, 63: 0.85}, dac)
    assert z0 == pytest.approx(0.1578, abs=1e-4)
    assert o["codes"] == (0,)
    assert o["measured_ui"] == pytest.approx((z0 - 0.03,))
    assert o["set_ui"] == pytest.approx((z0 - 0.03 - 0.011,))       # the end point's own offset
    # the same on the other side, mirrored: code 63 not cancelled at its end
    pts2 = [(0.5, 32, 0.5, -0.1e-6), (0.72, 32, 0.73, -2.0e-6), (0.2, 32, 0.2, 3.3e-6)]
    o2 = scan.outer_placement(pts2, {0: 0.15, 32: 0.49, 63: None}, dac)
    slope2 = (-0.1e-6 + 2.0e-6) / (0.5 - 0.73)
    z63 = 0.73 - (-2.0e-6 + 2.8e-6) / slope2
    assert o2["codes"] == (63,) and o2["measured_ui"] == pytest.approx((z63 + 0.03,))
    assert z63 > 0.73


def test_outer_placement_none_when_found_cancelled_or_no_room():
    pts, dac = _fast_seed3_like()
    # both zeros found: no window
    assert scan.outer_placement(pts, {0: 0.2, 32: 0.52, 63: 0.85}, dac)["set_ui"] == ()
    # code 0 cancelled at the end point already (zero None for another reason): no window
    pts_c = [(0.5, 32, 0.51, 0.1e-6), (0.26, 32, 0.271, 3.0e-6), (0.88, 32, 0.89, -3.3e-6)]
    assert scan.outer_placement(pts_c, {0: None, 32: 0.52, 63: 0.85}, dac)["set_ui"] == ()
    # the end point at the branch's clip already: a window would lie under 0.02 UI beyond it
    pts_e = [(0.5, 32, 0.51, 0.1e-6), (0.09, 32, 0.10, 2.0e-6), (0.88, 32, 0.89, -3.3e-6)]
    assert scan.outer_placement(pts_e, {0: None, 32: 0.52, 63: 0.85}, dac)["set_ui"] == ()
    # both ends short: two windows, rising
    pts_b = [(0.5, 32, 0.51, 0.1e-6), (0.26, 32, 0.271, 2.0e-6), (0.7, 32, 0.71, -2.0e-6)]
    o = scan.outer_placement(pts_b, {0: None, 32: 0.52, 63: None}, dac)
    assert o["codes"] == (0, 63) and o["measured_ui"][0] < 0.271 and o["measured_ui"][1] > 0.71


@pytest.mark.parametrize("pts,zeros,dac", [
    ([(0.5, 32, 0.51, 0.1e-6)], {0: None, 32: 0.5, 63: None}, {0: -1e-6, 32: 0.0, 63: 1e-6}),
    ([(0.5, 32, 0.51, math.nan), (0.3, 32, 0.3, 1e-6)], {0: None, 32: 0.5, 63: None},
     {0: -1e-6, 32: 0.0, 63: 1e-6}),
    ([(0.5, 32, 0.51, 0.1e-6), (0.3, 32, 0.3, 1e-6)], {0: None, 32: 0.5},
     {0: -1e-6, 32: 0.0, 63: 1e-6}),
    ([(0.5, 32, 0.51, 0.1e-6), (0.3, 32, 0.3, 1e-6)], {0: None, 32: 0.5, 63: None},
     {0: -1e-6, 32: 0.0}),
])
def test_outer_placement_raises(pts, zeros, dac):
    with pytest.raises(BenchError):
        scan.outer_placement(pts, zeros, dac)


# ------------------------------------------------------------------ lock points, worst seeds
def _res(tag, z32, neg=0.3, pos=0.3):
    return {"tag": tag, "zeros": {0: z32 - neg, 32: z32, 63: z32 + pos}, "neg": neg, "pos": pos}


def test_lock_points_and_spread_both_orders():
    r = {None: _res("nominal", 0.48), 1: _res("seed1", 0.41), 2: _res("seed2", 0.53)}
    pts, spread = scan.lock_points(r)
    assert pts == {"nominal": 0.48, "seed1": 0.41, "seed2": 0.53}
    assert spread == pytest.approx(0.12)
    r2 = {2: r[2], 1: r[1], None: r[None]}
    assert scan.lock_points(r2)[1] == pytest.approx(0.12)
    assert scan.lock_points({None: r[None]})[1] == 0.0
    for bad in ({}, {1: {**_res("seed1", 0.4), "zeros": {0: 0.1, 63: 0.8}}},
                {1: {**_res("seed1", 0.4), "zeros": {0: 0.1, 32: math.nan, 63: 0.8}}}):
        with pytest.raises(BenchError):
            scan.lock_points(bad)


def test_worst_seeds_both_orders():
    r = {None: _res("nominal", 0.5, 0.1, 0.1), 1: _res("seed1", 0.5, 0.35, 0.28),
         2: _res("seed2", 0.5, 0.0, 0.4), 3: _res("seed3", 0.5, 0.33, 0.33)}
    assert scan.worst_seeds(r) == [1, 2]                   # pos worst at 1, neg at 2
    r[1], r[2] = _res("seed1", 0.5, 0.0, 0.4), _res("seed2", 0.5, 0.35, 0.28)
    assert scan.worst_seeds(r) == [1, 2]
    r[2] = _res("seed2", 0.5, 0.35, 0.45)
    r[3] = _res("seed3", 0.5, 0.33, 0.2)
    assert scan.worst_seeds(r) == [1, 3]
    assert scan.worst_seeds({4: _res("seed4", 0.5, 0.2, 0.2)}) == [4]    # one seed, both
    with pytest.raises(BenchError):
        scan.worst_seeds({None: r[None]})


# ------------------------------------------------------------------ inplace_zero
def test_inplace_zero_known_answers():
    z, inside = scan.inplace_zero((0.3, 1e-6), (0.4, -3e-6))
    assert z == pytest.approx(0.325) and inside
    z, inside = scan.inplace_zero((0.4, -3e-6), (0.3, 1e-6))              # either order
    assert z == pytest.approx(0.325) and inside
    z, inside = scan.inplace_zero((0.3, 3e-6), (0.4, 1e-6))               # beyond them
    assert z == pytest.approx(0.45) and not inside
    assert scan.inplace_zero((0.3, -1e-6), (0.4, 1e-6)) is None          # rising
    for bad in (((0.3, math.nan), (0.4, 1e-6)), ((0.3, 1e-6), (0.3, -1e-6))):
        with pytest.raises(BenchError):
            scan.inplace_zero(*bad)


# ------------------------------------------------------------------ the decks' draws (text only)
def test_dac_deck_sweep_every_code_and_the_pumps_states():
    c = cm.corner("tt")
    deck = scan.dac_deck(c, 0.34, 0.33, None, sweep=True)
    lines = deck.splitlines()
    prints = [ln for ln in lines if ln.startswith("print ")]
    assert prints == (["print i0", "print i32", "print i63"]
                      + [f"print o{k}" for k in (0, 1, 2, 4, 8, 16, 32, 31, 63)]
                      + ["print iup", "print idn"])
    assert deck.count("\ntran ") == 3 and deck.count("\nop\n") == 11
    vdd = c["vdd"]
    # each op after its code's six drivers; no reset between them
    body = deck.split("print i63")[1]
    assert "reset" not in body
    seq = ["print i63"] + [f"print o{k}" for k in (0, 1, 2, 4, 8, 16, 32, 31, 63)]
    for prev, k in zip(seq, (0, 1, 2, 4, 8, 16, 32, 31, 63)):
        blk = deck.split(prev + "\n")[1].split(f"print o{k}\n")[0]
        seen = {int(ln.split()[1][3:]): float(ln.split("=")[1]) for ln in blk.splitlines()
                if ln.startswith("alter vcs")}
        assert seen == {b: (vdd if (k >> b) & 1 else 0.0) for b in range(6)}, k
    # up: the err pair's + input high and - input low, back after; dn: the ref pair's
    xcp = ch.lane_instance("xcp_pll")
    up_blk = body.split("print o63\n")[1].split("print iup")[0]
    assert f"alter vin_{xcp[1]} dc = {vdd:g}" in up_blk
    assert f"alter vin_{xcp[2]} dc = {vdd - 0.35:g}" in up_blk
    dn_blk = body.split("print iup")[1].split("print idn")[0]
    assert f"alter vin_{xcp[3]} dc = {vdd:g}" in dn_blk and f"alter vin_{xcp[1]} dc" in dn_blk


@pytest.fixture(scope="module")
def lane_draw_tt():
    from benches import lane
    return ch.lane_draw(cm.corner("tt"), lane.MISMATCH_SEED)


def _snap_la():
    ph = np.linspace(0.0, 1.0, 129)
    snap = {"phase": ph, "s0_p": 0.56 + 0.14 * np.sin(2 * np.pi * ph),
            "s0_n": 0.56 - 0.14 * np.sin(2 * np.pi * ph)}
    return snap, {"la_edge_2080_s": 20e-12, "la_low_v": 0.35, "la_high_v": 0.7}


def _altered(deck):
    out = {}
    for ln in deck.splitlines():
        if ln.startswith("alter n."):
            path, v = ln[len("alter n."):].split(" delvtrand=")
            out[path] = float(v)
    return out


def test_scan_deck_draws_every_device_of_the_detector_its_clock_buffer_pump_and_bias(lane_draw_tt):
    c = cm.corner("tt")
    snap, la = _snap_la()
    deck, _, _, _, _, n = scan.scan_deck(c, snap, 0.006, la, [(0.5, 32)], lane_draw_tt)
    alt = _altered(deck)
    g = lane_draw_tt["groups"]
    for name, insts in g.items():
        for inst in insts:
            if inst.startswith(("xpd.", "xcp_pll.", "xbias.")):
                assert alt[inst] == pytest.approx(lane_draw_tt["draws"][name], rel=1e-5)
            elif inst.startswith("xring.xbuf_i."):            # the deck's top-level xbuf_i
                assert alt["xbuf_i." + inst[len("xring.xbuf_i."):]] == pytest.approx(
                    lane_draw_tt["draws"][name], rel=1e-5)
    n_pd = sum(1 for k in g if k.startswith("xpd."))
    assert n_pd == 56                                         # 4 latches x 7, 2 XORs x 14
    assert sum(1 for k in alt if k.startswith("xbuf_i.")) == 3
    assert n == len(alt) == n_pd + 3 + sum(1 for k in g if k.startswith(("xcp_pll.", "xbias.")))
    assert not any(k.startswith("xcpdac.") for k in alt)      # code 32 alone: no DAC in the deck
    deck2, *_, n2 = scan.scan_deck(c, snap, 0.006, la, [(0.3, 0), (0.7, 63)], lane_draw_tt,
                                   with_idle=False)
    assert n2 == n + sum(1 for k in g if k.startswith("xcpdac."))
    assert sum(1 for k in _altered(deck2) if k.startswith("xcpdac.")) >= 52


def test_check_deck_draw_refuses_a_device_with_no_draw(lane_draw_tt):
    c = cm.corner("tt")
    lines = scan._dac_lines(c, 0.34, 0.33)
    d, g = ch.draw_subset(lane_draw_tt, scan.DAC_PREFIXES)
    assert ch.check_deck_draw(lines, g, scan.DAC_PREFIXES) == len(g)
    one = next(k for k in g if k.startswith("xcpdac."))
    with pytest.raises(BenchError):                           # a device of the deck undrawn
        ch.check_deck_draw(lines, {k: v for k, v in g.items() if k != one}, scan.DAC_PREFIXES)
    with pytest.raises(BenchError):                           # a drawn device not in the deck
        ch.check_deck_draw(lines, {**g, "xpd.xl1.ntrk_p": ["xpd.xl1.ntrk_p"]},
                           scan.DAC_PREFIXES + ("xpd.",))


def test_branch_zero_continues_the_end_intervals_a_little_both_ends():
    ph, cur = [0.1, 0.5, 0.9], [3e-6, 0.0, -3e-6]              # 7.5 uA/UI
    assert scan.EXTRAP_MAX_UI == 0.04
    assert scan.branch_zero(ph, cur, 3.15e-6) == pytest.approx(0.92)         # 0.02 past the end
    assert scan.branch_zero(ph, cur, -3.15e-6) == pytest.approx(0.08)        # 0.02 before it
    assert scan.branch_zero(ph, cur, 3.45e-6) is None                        # 0.06 past
    assert scan.branch_zero(ph, cur, -3.45e-6) is None
    assert scan.branch_zero(ph, cur, 3.15e-6, extrap_ui=0.0) is None
    # a curved branch: its end quadratic continued, to 1e-9 UI
    f = lambda x: -8e-6 * (x - 0.5) + 3e-6 * (x - 0.5) ** 2  # noqa: E731
    cq = [f(x) for x in ph]
    step = -f(0.93)
    assert scan.branch_zero(ph, cq, step) == pytest.approx(0.93, abs=1e-9)
    with pytest.raises(BenchError):
        scan.branch_zero(ph, cur, 0.0, extrap_ui=-0.01)

"""Tests of the ring bench's band table and headroom reductions
(benches/ring.py): the band-stepped transient read band by band, the table
built from its columns, the bands that are tuned, the tuning curve's
agreement with the table, the bisection's bracket, and the command's
wiring from them to its figures. Known answers tight enough to catch a
factor of 2, a swapped edge or sign; a best picked from unequal values in
both orders; garbled or missing input raises."""
import numpy as np
import pytest

from benches import ring
from benches.common import BenchError

DT = 1e-12


def _stepped_waves(f_of_band, t_stop=None):
    """Waves (ring.WAVE_KEYS) of a phase-continuous clock whose frequency is
    f_of_band[k] during band k's hold on ring.band_schedule(), every other
    node a known function of time (for the states)."""
    sched = ring.band_schedule()
    t_stop = sched[-1][1] if t_stop is None else t_stop
    t = np.arange(0.0, t_stop + DT / 2, DT)
    f = np.empty_like(t)
    for k, (a, b) in enumerate(sched):
        f[(t >= a) & (t <= b + DT / 2)] = f_of_band[k]
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(f[:-1] * DT)])
    w = {"t": t}
    for key in ring.WAVE_KEYS:
        w[key] = np.full_like(t, 0.5) + 1e-3 * t / 1e-9       # a ramp: 1 mV a ns
    w["i_p"] = 0.5 + 0.2 * np.sin(phase)
    w["i_n"] = 0.5 - 0.2 * np.sin(phase)
    return w


def test_stepped_segments_reads_each_band():
    f_bands = [2.0e9 + 0.25e9 * k for k in range(ring.BANDS)]   # 2.0 .. 5.75 GHz
    f, states = ring.stepped_segments(_stepped_waves(f_bands))
    assert len(f) == ring.BANDS and len(states) == ring.BANDS
    for got, want in zip(f, f_bands):
        assert got == pytest.approx(want, rel=2e-3)
    # the state is the ring just before the next step: 1 mV a ns on the ramp
    sched = ring.band_schedule()
    for k in (0, 7, 15):
        t_state = sched[k][1] - ring.EDGE_BAND_S
        assert states[k]["s1_p"] == pytest.approx(0.5 + 1e-3 * t_state / 1e-9, abs=1e-7)


def test_stepped_segments_band_order_not_swapped():
    # falling with the band: band 0 must still read the highest
    f_bands = [5.5e9 - 0.2e9 * k for k in range(ring.BANDS)]
    f, _ = ring.stepped_segments(_stepped_waves(f_bands))
    assert f[0] == pytest.approx(5.5e9, rel=2e-3) and f[-1] == pytest.approx(2.5e9, rel=2e-3)


def test_stepped_segments_garbled_raises():
    f_bands = [3e9] * ring.BANDS
    w = _stepped_waves(f_bands)
    sched = ring.band_schedule()
    short = {k: v[w["t"] <= sched[-1][0]] for k, v in w.items()}    # stops in band 15
    with pytest.raises(BenchError):
        ring.stepped_segments(short)
    slow = list(f_bands)
    slow[5] = 0.5e9                                  # no whole period in band 5's 0.7 ns
    with pytest.raises(BenchError, match="band 5"):
        ring.stepped_segments(_stepped_waves(slow))


def _cols(f_lo, f_hi):
    st = [{"s0_p": float(k)} for k in range(ring.BANDS)]
    return [(list(f_lo), st), (list(f_hi), st)]


def test_table_from_columns_min_and_max_in_both_orders():
    lo = [3.0e9 + 0.1e9 * k for k in range(ring.BANDS)]
    hi = [4.4e9 + 0.15e9 * k for k in range(ring.BANDS)]
    for vs, cols in (((-0.2, 0.2), _cols(lo, hi)), ((0.2, -0.2), _cols(hi, lo))):
        table = ring.table_from_columns(vs, cols)
        assert [r["band"] for r in table] == list(range(ring.BANDS))
        assert table[7]["fmin_hz"] == pytest.approx(3.7e9)
        assert table[7]["fmax_hz"] == pytest.approx(5.45e9)
        assert table[7]["vctrl_v"] == list(vs)
        assert table[7]["state"][0] == {"s0_p": 7.0}


def test_table_from_columns_garbled_raises():
    lo = [3.0e9] * ring.BANDS
    with pytest.raises(BenchError):
        ring.table_from_columns((-0.2, 0.2), _cols(lo, lo)[:1])          # a column missing
    with pytest.raises(BenchError):
        ring.table_from_columns((-0.2, 0.2), _cols(lo[:-1], lo[:-1]))    # a band missing
    bad = list(lo)
    bad[3] = float("nan")
    with pytest.raises(BenchError):
        ring.table_from_columns((-0.2, 0.2), _cols(lo, bad))
    bad[3] = -3e9
    with pytest.raises(BenchError):
        ring.table_from_columns((-0.2, 0.2), _cols(lo, bad))
    with pytest.raises(BenchError):
        ring.table_from_columns((), [])


def _row(band, fmin, fmax):
    return {"band": band, "vctrl_v": [-0.2, 0.2], "f_hz": [fmin, fmax],
            "fmin_hz": fmin, "fmax_hz": fmax}


def test_candidate_bands_best_and_near_ties_in_both_orders():
    rows = [_row(6, 3.20e9, 4.60e9),     # below 20.0 %, above 15.0 %: score 15.0
            _row(7, 3.35e9, 4.80e9),     # 16.25 / 20.0: score 16.25
            _row(8, 3.44e9, 4.93e9),     # 14.0 / 23.25: score 14.0
            _row(9, 3.36e9, 4.66e9)]     # 16.0 / 16.5: score 16.0 (within 0.5 of 16.25)
    for order in (rows, rows[::-1]):
        assert ring.candidate_bands(order) == [7, 9]
        assert ring.candidate_bands(order, tie_pct=0.1) == [7]
    with pytest.raises(BenchError):
        ring.candidate_bands([])


def test_agreement_pct_both_signs_and_limit():
    table_row = {"band": 7, "vctrl_v": [-0.2, 0.2], "f_hz": [3.0e9, 4.8e9]}
    tune = {"band": 7, "vctrl_v": [-0.2, -0.1, 0.0, 0.1, 0.2],
            "f_hz": [3.009e9, 3.2e9, 3.5e9, 4.0e9, 4.8e9]}         # +0.3 % at -0.2 V
    assert ring.agreement_pct(table_row, tune) == pytest.approx(0.3, rel=1e-6)
    tune["f_hz"][0], tune["f_hz"][-1] = 3.0e9, 4.8e9 * (1 - 0.004)   # -0.4 % at +0.2 V
    assert ring.agreement_pct(table_row, tune) == pytest.approx(0.4, rel=1e-6)
    tune["f_hz"][-1] = 4.8e9 * 1.006                                 # +0.6 %: over 0.5
    with pytest.raises(BenchError, match="band 7"):
        ring.agreement_pct(table_row, tune)
    with pytest.raises(BenchError):
        ring.agreement_pct(table_row, {"band": 7, "vctrl_v": [0.0], "f_hz": [4e9]})


def test_nearest_state_index():
    assert ring.nearest_state_index([-0.2, 0.2], -0.1) == 0
    assert ring.nearest_state_index([-0.2, 0.2], 0.1) == 1
    assert ring.nearest_state_index([0.2, -0.2], 0.15) == 0
    with pytest.raises(BenchError):
        ring.nearest_state_index([], 0.0)


def test_tuning_bracket_known_root_and_guess():
    vs = np.array([-0.2, -0.1, 0.0, 0.1, 0.2])
    fs = 3.7e9 + 2.0e9 * vs + 5e9 * vs ** 2          # 3.95 GHz at 0.1 V, 4.3 at 0.2 V
    root = (-2.0 + np.sqrt(4.0 + 4 * 5 * 0.3)) / (2 * 5)      # 0.11623 V
    (a, fa), (b, fb), guess = ring.tuning_bracket(vs, fs)
    assert (a, b) == (0.1, 0.2)
    assert fa == pytest.approx(3.95e9) and fb == pytest.approx(4.3e9)
    assert guess == pytest.approx(root, abs=2e-3)
    # falling curve: the same bracket found, its guess inside it
    (a, _), (b, _), g2 = ring.tuning_bracket(vs, 8.0e9 - fs)
    assert (a, b) == (0.1, 0.2) and 0.1 < g2 < 0.2
    with pytest.raises(BenchError):
        ring.tuning_bracket(vs, fs + 2e9)               # 4 GHz below the curve
    with pytest.raises(BenchError):
        ring.tuning_bracket(vs, fs[:-1])
    bad = fs.copy()
    bad[2] = np.nan
    with pytest.raises(BenchError):
        ring.tuning_bracket(vs, bad)


# ------------------------------------------------------- the command, its simulations stubbed
def _stub_bench(monkeypatch, tmp_path, tune_scale=1.0, f_last=4.0002e9):
    """Stub every simulation of ring.main: a table whose band 7 holds 4 GHz
    best, tuning rows TUNE_SCALE times the table's curve, a bisection that
    ends at F_LAST."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("USLOCK_WSCALE", raising=False)

    def curve(band, v):
        return (3.7e9 + 0.13e9 * (band - 7)) * (1 + 1.6 * v + 2.5 * v * v)

    def table(c, folder, vctrls=ring.TABLE_VCTRL_V):
        cols = []
        for v in vctrls:
            cols.append(([curve(b, v) for b in range(ring.BANDS)],
                         [{"band": b, "v": v} for b in range(ring.BANDS)]))
        return ring.table_from_columns(vctrls, cols)

    def tune(c, band, folder, row, vctrls=ring.TUNE_VCTRL_V):
        f = [curve(band, v) * (tune_scale if abs(v) > 0.15 else 1.0) for v in vctrls]
        pts = [{"f_hz": x, "wave": f"w{band}_{j}"} for j, x in enumerate(f)]
        return {"band": band, "vctrl_v": list(vctrls), "f_hz": f, "points": pts,
                "fmin_hz": min(f), "fmax_hz": max(f)}

    def bisect(c, band, folder, tol=2e-4, table=None, bracket=None, state=None, guess=None,
               **kw):
        assert bracket is not None and state == {"from": "w7_2"}   # 0 V: nearest the guess
        ring.BISECT_POINTS.clear()
        ring.BISECT_POINTS.extend([bracket[0], bracket[1], (0.081, 4.01e9), (0.080, f_last)])
        ring.BISECT_LAST.update(wave="last", t_from=ring.BISECT_SETTLE_S, f_hz=f_last,
                                vctrl_v=0.080)
        return 0.080

    def snap(path, t_from):
        assert path == "last"
        return {"f_hz": f_last, "point": {"f_hz": f_last, "current_a": 1.7e-3,
                                          "i_swing_v": 0.378, "i_cm_v": 0.508,
                                          "q_swing_v": 0.379, "ring_swing_v": 0.284,
                                          "iq_phase_deg": 89.4}}

    monkeypatch.setattr(ring, "stepped_band_table", table)
    monkeypatch.setattr(ring, "tuning_row", tune)
    monkeypatch.setattr(ring, "bisect_vctrl", bisect)
    monkeypatch.setattr(ring, "snapshot_from_wave", snap)
    monkeypatch.setattr(ring, "_waves", lambda p: {"wave": p})
    monkeypatch.setattr(ring, "state_at", lambda w, t: {"from": w["wave"]})


def _figures(text):
    out = {}
    for ln in text.splitlines():
        if " = " in ln and not ln.startswith(" "):
            k, v = ln.split(" = ", 1)
            out[k.strip()] = v.strip()
    return out


def test_main_figures_from_the_tuned_band(monkeypatch, tmp_path, capsys):
    _stub_bench(monkeypatch, tmp_path, tune_scale=1.002)
    assert ring.main(["--corner", "tt"]) == 0
    fig = _figures(capsys.readouterr().out)
    f_lo = 3.7e9 * (1 - 0.32 + 0.1) * 1.002           # band 7's tuning curve at -0.2 V
    f_hi = 3.7e9 * (1 + 0.32 + 0.1) * 1.002           # ... at +0.2 V
    assert int(fig["band"]) == 7
    assert float(fig["headroom_below_pct"]) == pytest.approx((4e9 - f_lo) / 4e7, abs=1e-3)
    assert float(fig["headroom_above_pct"]) == pytest.approx((f_hi - 4e9) / 4e7, abs=1e-3)
    assert float(fig["vctrl_4ghz_v"]) == pytest.approx(0.080)
    assert float(fig["kvco_hz_per_v"]) == pytest.approx((4.01e9 - 4.0002e9) / 0.001, rel=1e-3)
    assert float(fig["kvco_mean_hz_per_v"]) == pytest.approx((f_hi - f_lo) / 0.4, rel=1e-4)
    assert int(fig["bisect_tries"]) == 2
    for key in ("cpu_s_table", "cpu_s_tune", "cpu_s_bisect"):
        assert float(fig[key]) >= 0.0


def test_main_fails_when_tuning_and_table_disagree(monkeypatch, tmp_path, capsys):
    _stub_bench(monkeypatch, tmp_path, tune_scale=1.01)          # ends 1 % off the table
    assert ring.main(["--corner", "tt"]) == 1
    assert "headroom_below_pct" not in capsys.readouterr().out


def test_main_fails_when_the_bisected_ring_is_off(monkeypatch, tmp_path, capsys):
    _stub_bench(monkeypatch, tmp_path, f_last=4.002e9)           # 0.05 % off 4 GHz
    assert ring.main(["--corner", "tt"]) == 1
    assert "f_bisected_hz" not in capsys.readouterr().out


def test_target_inside_known_answers():
    assert ring.target_inside([3.35e9, 3.9e9, 4.8e9])
    assert ring.target_inside([4.8e9, 3.9e9, 3.35e9])          # either order
    assert ring.target_inside([4.0e9, 4.5e9])                  # an end included
    assert not ring.target_inside([4.59e9, 4.75e9, 5.21e9])    # the ring too fast
    assert not ring.target_inside([2.28e9, 3.19e9])            # too slow
    assert ring.target_inside([4.59e9, 5.21e9], f_target=5e9)


@pytest.mark.parametrize("bad", [[], [4e9], [np.nan, 4e9], [3e9, -4e9], [[3e9, 5e9]]])
def test_target_inside_refuses_a_garbled_curve(bad):
    with pytest.raises(BenchError):
        ring.target_inside(bad)

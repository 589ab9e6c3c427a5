"""The lane bench's reduction (benches/lane.py lane_figures, print_lane) on
synthetic lane waveforms with known answers: bits read at the deser's ck2g
edges, bits compared from output bit 40 to the end, errors, settle measured
(never printed from the configuration), the la eye labelled by the bits
sent, energy, I/Q phase and the model comparison; garbled input raises."""
import io
from pathlib import Path
from contextlib import redirect_stdout

import numpy as np
import math

import pytest

from benches import lane
from benches.common import BenchError
from benches.measure import MeasureError
from benches.tx import prbs7

UI = 125e-12
VDD = 0.7
T0 = UI                    # the transmitter's first bit
LA_DELAY_UI = 10.3         # sent bit k at the la from T0 + (k + 10.3) UI
CK2G_FIRST_S = 0.6e-9      # first ck2g rising edge after the reader's 0.5 ns
N_SENT = 330


def _trapezoid(t, levels, t_first, edge=20e-12):
    """Level k holds from t_first + k UI, linear edges of EDGE centred on
    the boundaries."""
    bounds = t_first + np.arange(len(levels)) * UI
    v = np.full_like(t, levels[0], dtype=float)
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            a = np.clip((t - (bounds[k] - edge / 2)) / edge, 0.0, 1.0)
            v = v + (levels[k] - levels[k - 1]) * a
    return v


def synthetic_lane(latency=17, out_flips=(), la_flips=(), invert=False, n_edges=80,
                   lag_deg=90.0, i_a=10e-3):
    """Waveforms of a lane that puts out, at each ck2g rising edge k (from
    CK2G_FIRST_S, every 4 UI), the four bits rx[4k .. 4k+3] on d0..d3, where
    rx is LATENCY bits of garbage and then the sent bits (output bits in
    OUT_FLIPS inverted, the whole stream when INVERT); its la output carries
    the sent bits (UIs of the bits in LA_FLIPS inverted)."""
    sent = prbs7(N_SENT, 0x7F)
    rng = np.random.default_rng(5)
    rx = list(rng.integers(0, 2, latency)) + list(sent)
    for k in out_flips:
        rx[latency + k] ^= 1
    if invert:
        rx = [1 - b for b in rx]
    t_end = CK2G_FIRST_S + (n_edges + 0.5) * 4 * UI
    t = np.arange(0.0, t_end, 1e-12)
    # ck2g: high for the half period after each rising edge
    ph = ((t - CK2G_FIRST_S) / (4 * UI)) % 1.0
    ck2g = np.where(ph < 0.5, VDD, 0.0)
    ck2g[t < CK2G_FIRST_S - 2 * UI] = 0.0
    cols = {"ck2g": ck2g}
    # d_j changes at the falling edges: at rising edge k it holds rx[4k + j]
    k_of_t = np.floor((t - CK2G_FIRST_S + 2 * UI) / (4 * UI)).astype(int)
    for j in range(4):
        idx = np.clip(4 * k_of_t + j, 0, len(rx) - 1)
        cols[f"d{j}"] = VDD * np.asarray(rx)[idx].astype(float)
    la_bits = list(sent)
    for k in la_flips:
        la_bits[k] ^= 1
    v = _trapezoid(t, [0.35 if b else -0.35 for b in la_bits], T0 + LA_DELAY_UI * UI)
    cols["la_p"] = 0.525 + v / 2
    cols["la_n"] = 0.525 - v / 2
    cols["i_vdd"] = np.full_like(t, i_a)
    w = 2 * np.pi * 4e9
    cols["i_p"] = 0.5 + 0.15 * np.sin(w * t)
    cols["i_n"] = 0.5 - 0.15 * np.sin(w * t)
    cols["q_p"] = 0.5 + 0.15 * np.sin(w * t - np.radians(lag_deg))
    cols["q_n"] = 0.5 - 0.15 * np.sin(w * t - np.radians(lag_deg))
    return t, cols, sent


def figs(**kw):
    model = kw.pop("model", None)
    t, cols, sent = synthetic_lane(**kw)
    return lane.lane_figures(t, cols, sent, T0, VDD, +1, model)


def test_clean_lane_known_answers():
    f = figs(model=0.63)
    n_out = 81 * 4 - 17                      # 81 edges read, less the garbage before sent bit 0
    assert f["latency_bits"] == 17
    assert f["bits_compared"] == n_out - 40  # counted from output bit 40 to the end
    assert f["bit_errors"] == 0 and f["settle_bits"] == 0
    assert f["la_eye_height_mv"] == pytest.approx(700.0, abs=0.5)
    assert f["la_delay_ui"] == pytest.approx(LA_DELAY_UI, abs=0.01)
    # 10 mA at 0.7 V: 7 mW x 125 ps = 0.875 pJ a bit
    assert f["energy_pj_per_bit"] == pytest.approx(0.875, rel=1e-6)
    assert f["iq_phase_deg"] == pytest.approx(90.0, abs=0.1)
    assert f["ring_f_start_hz"] == pytest.approx(4e9, rel=1e-4)
    assert f["ring_f_end_hz"] == pytest.approx(4e9, rel=1e-4)
    # |0.63 - 0.70| / 0.70
    assert f["eye_height_error_pct"] == pytest.approx(10.0, abs=0.1)


def test_settle_is_measured_and_printed_as_measured():
    f = figs(out_flips=(5, 17))
    assert (f["settle_bits"], f["bit_errors"]) == (18, 0)
    out = io.StringIO()
    with redirect_stdout(out):
        lane.print_lane({**f, "band": 9, "os_code": 31, "vctrl_v": 0.006, "lock_phase_ui": 0.4,
                         "vt_sigma_v": 0.012, "mismatch_devices": 100, "n_bits": 330,
                         "cpu_s": 100.0, "wall_s": 100.0, "vc_end_v": 0.006})
    text = out.getvalue()
    assert "settle_bits = 18\n" in text
    assert "bits_compared = %d\n" % f["bits_compared"] in text
    # an error among the compared bits: counted, and the settle moves past it
    f = figs(out_flips=(3, 150))
    assert (f["settle_bits"], f["bit_errors"]) == (151, 1)


def test_other_latency_and_energy_scale():
    f = figs(latency=40, i_a=20e-3, lag_deg=80.9)
    assert f["latency_bits"] == 40 and f["bits_compared"] == 81 * 4 - 40 - 40
    assert f["energy_pj_per_bit"] == pytest.approx(1.75, rel=1e-6)
    assert f["iq_phase_deg"] == pytest.approx(80.9, abs=0.1)


def test_la_eye_closes_on_a_wrong_ui_and_on_inversion():
    f = figs(la_flips=(120,))
    assert f["la_eye_height_mv"] <= 0 and f["la_eye_width_ui"] == 0.0
    with pytest.raises(BenchError):          # a closed eye gives no model agreement
        figs(la_flips=(120,), model=0.6)
    f = figs(invert=True)
    assert f["bit_errors"] > 100 and f["inverted_errors"] == 0


def test_garbled_lane_waveforms_raise():
    t, cols, sent = synthetic_lane()
    bad = dict(cols)
    bad["la_p"] = cols["la_p"].copy()
    bad["la_p"][1000] = np.nan
    with pytest.raises((MeasureError, BenchError)):
        lane.lane_figures(t, bad, sent, T0, VDD, +1)
    flat = dict(cols)
    flat["ck2g"] = np.zeros_like(t)          # no ck2g edge: no bits
    with pytest.raises(BenchError):
        lane.lane_figures(t, flat, sent, T0, VDD, +1)
    with pytest.raises(MeasureError):        # fewer bits sent than the lane put out
        lane.lane_figures(t, cols, sent[:30], T0, VDD, +1)


def test_lane_columns_names_and_supply_sign():
    d = np.zeros((5, 1 + len(lane.VECS)))
    d[:, 0] = np.arange(5)
    d[:, 8] = -3e-3                          # i(vdd): current into the source's + node
    t, cols = lane.lane_columns(d)
    assert cols["i_vdd"][0] == pytest.approx(3e-3)
    with pytest.raises(BenchError):
        lane.lane_columns(d[:, :-1])


def test_run_bits_covers_the_compared_bits():
    # 294 bits to compare, a 1.186 ns channel (10 UI) and the lane's own latency
    assert lane.run_bits(294, 1.18641e-9) == 294 + 10 + lane.PIPE_UI


def test_code_bits_and_seed():
    assert lane.code_bits(9, 4) == [1, 0, 0, 1]
    with pytest.raises(BenchError):
        lane.code_bits(16, 4)
    with pytest.raises(BenchError):
        lane.code_bits(True, 4)
    assert lane.lane_seed({"seed": None}) == lane.MISMATCH_SEED
    assert lane.lane_seed({"seed": 7}) == 7


def test_draw_must_match_the_lane_now(monkeypatch):
    groups = {"xpd.xl1.ntrk_p": ["xpd.xl1.ntrk_p"], "xcp_pll.ntail": ["xcp_pll.ntail"]}
    draw = {"groups": dict(groups), "prefixes": ["xpd.xl1.", "xcp_pll."]}
    monkeypatch.setattr(lane.ch, "lane_groups", lambda prefixes: dict(groups))
    lane.check_draw_matches_lane(draw)                       # the same devices: passes
    renamed = {"xpd.xl1.ntrk_p": ["xpd.xl1.ntrk_p"], "xcp_pll.ntail_up": ["xcp_pll.ntail_up"]}
    monkeypatch.setattr(lane.ch, "lane_groups", lambda prefixes: dict(renamed))
    with pytest.raises(BenchError):                          # a device renamed since the draw
        lane.check_draw_matches_lane(draw)


def test_plot_eye_labels_by_the_bits_sent(tmp_path, capsys):
    import importlib.util
    spec = importlib.util.spec_from_file_location("plot_eye", lane.cm.ROOT / "scripts" / "plot_eye.py")
    pe = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(pe)
    t, cols, sent = synthetic_lane()
    vla = cols["la_p"] - cols["la_n"]
    t0 = T0 + (40 + LA_DELAY_UI) * UI
    for bits, closed in ((sent[40:240], False), ([1 - b for b in sent[40:240]], True)):
        path = tmp_path / "eye.npz"
        np.savez(path, t=t, vla=vla, t0=t0, ui=UI, bits=np.array(bits, dtype=np.int8),
                 corner="tt", run="python3 -m benches.lane --bench lane --corner tt")
        assert pe.main(["--run", str(path), "--out", str(tmp_path / "eye.png")]) == 0
        out = capsys.readouterr().out
        h = float(out.split("height ")[1].split(" mV")[0])
        assert (h <= 0) if closed else h == pytest.approx(700.0, abs=0.5)
    np.savez(tmp_path / "old.npz", t=t, vla=vla, t0=t0, ui=UI)          # no bits: refused
    with pytest.raises(SystemExit):
        pe.main(["--run", str(tmp_path / "old.npz"), "--out", str(tmp_path / "x.png")])


def test_pump_hold_figures_known_answer_and_garbled():
    from benches import lane as lb
    rec = {"pll": {"idle_a": [1e-9, -3e-9, 2e-9], "hold_a": [-5e-11, 4e-11]},
           "fll": {"idle_a": [2e-9, 1e-9], "hold_a": [7e-12, -8e-12]},
           "hold": {"dvctrl_v_per_s": 22.9, "dvcm_v_per_s": -29.4}}
    f = lb.pump_hold_figures(rec)
    assert f["pll_idle_worst_na"] == pytest.approx(-3.0)      # largest magnitude, sign kept
    assert f["fll_idle_worst_na"] == pytest.approx(2.0)
    assert f["pll_hold_worst_na"] == pytest.approx(-0.05)
    assert f["fll_hold_worst_na"] == pytest.approx(-0.008)
    assert f["hold_dvctrl_mv_per_us"] == pytest.approx(0.0229)
    assert f["hold_dvcm_mv_per_us"] == pytest.approx(-0.0294)
    rec2 = {**rec, "pll": {"idle_a": [-3e-9, 1e-9, 2e-9], "hold_a": [4e-11, -5e-11]}}
    assert lb.pump_hold_figures(rec2)["pll_idle_worst_na"] == pytest.approx(-3.0)
    for bad in ({**rec, "pll": {"idle_a": [], "hold_a": [1e-9]}},
                {**rec, "fll": {"idle_a": ["x"], "hold_a": [1e-9]}},
                {k: v for k, v in rec.items() if k != "hold"}):
        with pytest.raises(Exception):
            lb.pump_hold_figures(bad)


def test_print_model_gives_each_lower_bound_its_own_reason(capsys, monkeypatch):
    from benches import lane as lb
    loop = {"relock_ns": math.inf, "relock_window_ns": 2000.0,
            "cold_acquisition_us": math.inf, "cold_window_us": 20.0, "acquired": True,
            "cold_not_settled": "phase still moving at 20 us", "band": 9, "os_code": 36}
    monkeypatch.setattr(lb, "pump_hold_figures", lambda rec: {})
    mp = {"loop": loop, "margin": {"margin_ui": 0.7}, "jtol": {"jtol_uipp": 100.0},
          "eye": {"height_v": 0.7}, "record": {}}
    lb.print_model(mp)
    out = capsys.readouterr().out
    cold = next(ln for ln in out.splitlines() if ln.startswith("# cold_acquisition_us"))
    relock = next(ln for ln in out.splitlines() if ln.startswith("# relock_ns"))
    assert "phase still moving at 20 us" in cold and "lower bound" in cold
    assert "no relock from idle" in relock and "phase still moving" not in relock
    assert "cold_acquisition_us = 20.000" in out and "relock_ns = 2000.0" in out


def test_window_figure_value_or_window_as_lower_bound():
    from benches import lane as lb
    loop = {"relock_ns": 71.0, "relock_window_ns": 2000.0,
            "cold_acquisition_us": math.inf, "cold_window_us": 20.0}
    assert lb.window_figure(loop, "relock_ns", "relock_window_ns") == (71.0, False)
    assert lb.window_figure(loop, "cold_acquisition_us", "cold_window_us") == (20.0, True)
    for bad in ({"relock_ns": -1.0, "relock_window_ns": 2000.0},
                {"relock_ns": math.nan, "relock_window_ns": 2000.0},
                {"relock_ns": 71.0},
                {"relock_ns": "x", "relock_window_ns": 2000.0},
                {"relock_ns": 71.0, "relock_window_ns": 0.0}):
        with pytest.raises(Exception):
            lb.window_figure(bad, "relock_ns", "relock_window_ns")


def test_window_figure_takes_a_stopped_runs_lower_bound():
    from benches import lane as lb
    loop = {"relock_ns": math.inf, "relock_window_ns": 2000.0, "relock_min_ns": 1567.0}
    assert lb.window_figure(loop, "relock_ns", "relock_window_ns", "relock_min_ns") == (1567.0, True)
    assert lb.window_figure(dict(loop, relock_min_ns=None), "relock_ns", "relock_window_ns",
                            "relock_min_ns") == (2000.0, True)
    for bad in (dict(loop, relock_min_ns="x"), dict(loop, relock_min_ns=-5.0),
                dict(loop, relock_min_ns=math.inf), dict(loop, relock_ns=71.0)):
        with pytest.raises(Exception):
            lb.window_figure(bad, "relock_ns", "relock_window_ns", "relock_min_ns")


def _fake_margin(margin_ui=0.43):
    return {"margin": {"margin_ui": margin_ui, "q": 7.03, "eye_width_ui": 0.95},
            "os_code": 36, "eye": {"height_v": 0.65},
            "record": {"ring": {"lock_vctrl_v": -0.01, "kvco_hz_per_v": 3.2e9},
                       "pll": {"pd_zero_ui": 0.499}},
            "scales": {"ring (ring, phase buffers, bias cell)": 2.0, "frontend": 1.0}}


def test_model_bench_at_doubled_wires_runs_the_margin_alone(monkeypatch, tmp_path):
    """At a wire scale other than 1 the model bench runs margin_part (no
    model_part: no closed loop) and prints the margin, the rule's code and
    each part's wire scale; at wire scale 1 it runs model_part."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    called = []
    monkeypatch.setattr(lane, "margin_part", lambda *a: called.append("margin") or _fake_margin())

    def no_model(*a, **kw):
        called.append("model")
        raise BenchError("model_part stands in here")
    monkeypatch.setattr(lane, "model_part", no_model)
    monkeypatch.setenv("USLOCK_WSCALE", "2")
    out = io.StringIO()
    with redirect_stdout(out):
        assert lane.main(["--bench", "model", "--corner", "tt"]) == 0
    text = out.getvalue()
    assert called == ["margin"]
    assert "timing_margin_ui = 0.4300" in text and "os_code_by_rule = 36" in text
    assert "# wire scale 2: ring (ring, phase buffers, bias cell)" in text
    assert "# wire scale 1: frontend" in text and "relock_ns" not in text
    monkeypatch.delenv("USLOCK_WSCALE")
    with pytest.raises(BenchError, match="stands in"):
        lane.main(["--bench", "model", "--corner", "tt"])
    assert called == ["margin", "model"]


def test_print_margin_refuses_a_margin_that_is_not_finite():
    for bad in (math.nan, math.inf):
        with pytest.raises(BenchError):
            with redirect_stdout(io.StringIO()):
                lane.print_margin(_fake_margin(bad))


def test_lane_bench_leaves_the_margin_to_the_model_bench(monkeypatch, capsys):
    """The lane bench's model part asks for no seeds' offsets and prints no
    timing margin or jitter tolerance; the model bench prints both."""
    seen = []

    def fake_record(c, folder, seed, run, cost, draw, seeds=False):
        seen.append(seeds)
        raise BenchError("record stands in here")
    monkeypatch.setattr(lane.ch, "lane_draw", lambda c, s: {"draws": {}, "groups": {}})
    monkeypatch.setattr(lane.ch, "record_for", fake_record)
    for for_lane, want in ((True, False), (False, True)):
        with pytest.raises(BenchError, match="stands in"):
            lane.model_part(lane.cm.corner("tt"), Path("/nonexistent"), 1, "run", {}, for_lane=for_lane)
        assert seen[-1] is want
    mp = {"loop": {"relock_ns": 70.0, "relock_window_ns": 2000.0, "cold_acquisition_us": 4.7,
                   "cold_window_us": 20.0, "band": 9, "os_code": 36},
          "margin": None, "jtol": None, "eye": {"height_v": 0.5}, "record": {}}
    monkeypatch.setattr(lane, "pump_hold_figures", lambda rec: {})
    lane.print_model(mp)
    out = capsys.readouterr().out
    assert "timing_margin_ui" not in out and "jtol_1mhz_uipp" not in out
    assert "relock_ns = 70.0" in out and "the model bench's figures" in out

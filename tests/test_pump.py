"""Tests of the pump bench's measurement code (benches/pump.py): the lane's
weights, the input levels, the log parser, the reduction with the anchor's
current taken out, the lock-point estimate, the worst over seeds (unequal
values in both orders) and the lock-point residual. Known answers tight
enough to catch a factor of 2 or a swapped sign; garbled input raises."""
import math
from pathlib import Path

import pytest

from benches import pump as pb
from benches import common as cm
from benches.common import BenchError, ROOT, leaf_netlist_text

LANE = """
xcp_pll err_p err_n ref_p ref_n pll_en vc_p vc_n vbt_pll vbn vdd vss cp nup=2 ndn=1
xcp_fll fup_p fup_n fdn_p fdn_n fll_en vc_p vc_n vbt_fll vbn vdd vss cp nup=4 ndn=3
"""


def test_lane_weights_known_and_garbled():
    assert pb.lane_weights(LANE) == {"pll": (2, 1), "fll": (4, 3)}
    with pytest.raises(BenchError):
        pb.lane_weights(LANE.replace("xcp_fll", "xcp_other"))
    with pytest.raises(BenchError):
        pb.lane_weights(LANE.replace("ndn=3", "ndn=x"))
    with pytest.raises(BenchError):
        pb.lane_weights(LANE.replace("nup=2 ", ""))
    with pytest.raises(BenchError):
        pb.lane_weights(LANE.replace("nup=4", "nup=0"))


def test_lane_file_parses():
    w = pb.read_lane_weights()
    assert set(w) == {"pll", "fll"} and all(a >= 1 and b >= 1 for a, b in w.values())


def test_levels_and_states():
    assert pb.input_levels("pll", 0.7) == pytest.approx((0.7, 0.35))
    assert pb.input_levels("fll", 0.7) == pytest.approx((0.7, 0.0))
    with pytest.raises(BenchError):
        pb.input_levels("dll", 0.7)
    up = pb.state_inputs("up", 0.7, 0.35)
    assert (up["up_p"], up["up_n"], up["dn_p"], up["dn_n"], up["en"]) == (0.7, 0.35, 0.35, 0.7, 1)
    dn = pb.state_inputs("dn", 0.7, 0.35)
    assert (dn["up_p"], dn["dn_p"], dn["dn_n"]) == (0.35, 0.7, 0.35)
    assert pb.state_inputs("hold", 0.7, 0.35)["en"] == 0
    assert pb.state_inputs("idle", 0.7, 0.35)["en"] == 1
    with pytest.raises(BenchError):
        pb.state_inputs("both", 0.7, 0.35)


def _log(vals, drop=None):
    """A pump deck log: vals[(state, k)] = (i, vp, vn)."""
    out = ["ngspice header"]
    for (s, k), (i, vp, vn) in vals.items():
        if (s, k) == drop:
            continue
        out += [f"STATE {s} {k}", f"e_srv_p#branch = {i:.6e}", f"v(vc_p) = {vp:.6e}",
                f"v(vc_n) = {vn:.6e}"]
    return "\n".join(out) + "\n"


VCT = (-0.2, 0.0, 0.2)


def _vals(scale=1.0):
    v = {}
    for s in pb.STATES:
        for k, x in enumerate(VCT):
            i = {"idle": 1e-9 * (k + 1), "hold": -2e-9 * (k + 1), "up": 16e-6, "dn": -8e-6}[s]
            v[(s, k)] = (i * scale, 0.35 + x / 2, 0.35 - x / 2)
    return v


def test_parse_states_round_trip_and_garbled():
    vals = _vals()
    got = pb.parse_states(_log(vals), pb.STATES, len(VCT))
    assert got[("up", 1)]["i_a"] == pytest.approx(16e-6)
    assert got[("hold", 2)]["vp_v"] == pytest.approx(0.45)
    with pytest.raises(BenchError):                       # one state missing
        pb.parse_states(_log(vals, drop=("dn", 2)), pb.STATES, len(VCT))
    with pytest.raises(BenchError):                       # a state printed twice
        pb.parse_states(_log(vals) + "STATE up 1\ne_srv_p#branch = 1\nv(vc_p) = 1\nv(vc_n) = 1\n",
                        pb.STATES, len(VCT))
    with pytest.raises(BenchError):                       # a value missing
        pb.parse_states(_log(vals).replace("e_srv_p#branch = 1.600000e-05", "e_srv_p#branch = ?"),
                        pb.STATES, len(VCT))
    with pytest.raises(BenchError):                       # garbled marker
        pb.parse_states(_log(vals).replace("STATE idle 0", "STATE idle zero"), pb.STATES, len(VCT))


def test_anchor_current_known():
    assert pb.anchor_current_a(0.45, 0.25) == pytest.approx(0.2 / (2 * pb.R_ANCHOR_OHM))
    assert pb.anchor_current_a(0.25, 0.45) == pytest.approx(-0.2 / (2 * pb.R_ANCHOR_OHM))


def test_reduce_pump_known_answer_and_anchor():
    got = pb.reduce_pump(pb.parse_states(_log(_vals()), pb.STATES, len(VCT)), VCT)
    assert got["up_a"] == pytest.approx(16e-6) and got["dn_a"] == pytest.approx(-8e-6)
    # idle at vctrl = +0.2 V: 3 nA from the servo plus the anchor's 0.1 nA
    assert got["idle_a"][2] == pytest.approx(3e-9 + 0.2 / (2 * pb.R_ANCHOR_OHM))
    assert got["idle_a"][0] == pytest.approx(1e-9 - 0.2 / (2 * pb.R_ANCHOR_OHM))
    assert got["cm_up_v"] == pytest.approx([0.35, 0.35, 0.35])
    # a factor of 2 in the readings shows
    got2 = pb.reduce_pump(pb.parse_states(_log(_vals(2.0)), pb.STATES, len(VCT)), VCT)
    assert got2["up_a"] == pytest.approx(2 * got["up_a"])


def test_reduce_pump_refuses():
    vals = _vals()
    i, vp, vn = vals[("idle", 1)]
    vals[("idle", 1)] = (i, vp + 0.01, vn)                # the servo did not hold 0 V
    with pytest.raises(BenchError):
        pb.reduce_pump(pb.parse_states(_log(vals), pb.STATES, len(VCT)), VCT)
    vals = _vals()
    for k in range(3):                                    # up and dn swapped: wrong signs
        vals[("up", k)], vals[("dn", k)] = vals[("dn", k)], vals[("up", k)]
    with pytest.raises(BenchError):
        pb.reduce_pump(pb.parse_states(_log(vals), pb.STATES, len(VCT)), VCT)
    with pytest.raises(BenchError):                       # no vctrl = 0 point
        pb.reduce_pump(pb.parse_states(_log(_vals()), pb.STATES, 3), (-0.2, 0.1, 0.2))


def test_lock_offset_estimate():
    assert pb.lock_offset_est_ui(2e-6, -1e-6, 0.0) == pytest.approx(0.0, abs=1e-12)
    # up 10 % weak: the err pulse must widen: data later, e = 1/1.8 - 0.5
    assert pb.lock_offset_est_ui(1.8e-6, -1e-6, 0.0) == pytest.approx(1 / 1.8 - 0.5)
    assert pb.lock_offset_est_ui(2.2e-6, -1e-6, 0.0) == pytest.approx(1 / 2.2 - 0.5)
    # an idle current that raises vctrl is cancelled by a narrower err: e < 0
    assert pb.lock_offset_est_ui(2e-6, -1e-6, 0.1e-6) == pytest.approx(-0.1)
    assert pb.lock_offset_est_ui(2e-6, -1e-6, -0.1e-6) == pytest.approx(+0.1)
    for bad in ((0.0, -1e-6, 0.0), (2e-6, 1e-6, 0.0), (2e-6, -1e-6, math.nan)):
        with pytest.raises(BenchError):
            pb.lock_offset_est_ui(*bad)
    with pytest.raises(BenchError):
        pb.lock_offset_est_ui(2e-6, -1e-6, 0.0, density=0.0)


def test_worst_abs_both_orders():
    assert pb.worst_abs([1e-9, -3e-9, 2e-9]) == -3e-9
    assert pb.worst_abs([2e-9, -3e-9, 1e-9][::-1]) == -3e-9
    with pytest.raises(BenchError):
        pb.worst_abs([])
    with pytest.raises(BenchError):
        pb.worst_abs([1.0, math.nan])


def _cv(idle, hold, up, dn):
    p = {"up_a": up, "dn_a": dn, "idle_a": [idle, 0.0, 0.0], "hold_a": [0.0, hold, 0.0]}
    return {"idle_vctrl_v": [-0.2, 0.0, 0.2], "pll": dict(p), "fll": dict(p)}


def test_worst_over_seeds_both_orders():
    a = _cv(1e-9, -5e-9, 16e-6, -8e-6)
    b = _cv(-4e-9, 2e-9, 14e-6, -8.5e-6)
    for table in ({0: a, 1: b}, {1: b, 0: a}):
        w = pb.worst_over_seeds(table)
        assert w["pll"]["idle_a"] == (-4e-9, 1)
        assert w["pll"]["hold_a"] == (-5e-9, 0)
        assert w["pll"]["up_a_min"] == (14e-6, 1) and w["pll"]["up_a_max"] == (16e-6, 0)
        assert w["pll"]["dn_a_min"] == (-8e-6, 0) and w["pll"]["dn_a_max"] == (-8.5e-6, 1)
        # seed 1: 8.5/14 - 0.5 = 0.107 UI beats seed 0's 0
        v, s = w["pll"]["lock_offset_est_ui"]
        assert s == 1 and v == pytest.approx(8.5 / 14 - 0.5)
    with pytest.raises(BenchError):
        pb.worst_over_seeds({})


def test_lock_residual_known_and_refused():
    # 10 uA/UI slope, 0.5 uA at e = 0: the zero is at -0.05 UI
    res, k = pb.lock_residual({-0.25: -2.0e-6, 0.0: 0.5e-6, 0.25: 3.0e-6})
    assert k == pytest.approx(10e-6) and res == pytest.approx(-0.05)
    res2, _ = pb.lock_residual({-0.25: -3.0e-6, 0.0: -0.5e-6, 0.25: 2.0e-6})
    assert res2 == pytest.approx(+0.05)                   # the sign follows the current
    with pytest.raises(BenchError):
        pb.lock_residual({-0.25: -2e-6, 0.25: 3e-6})
    with pytest.raises(BenchError):                       # more up gives less current
        pb.lock_residual({-0.25: 3e-6, 0.0: 0.0, 0.25: -2e-6})


def test_loop_groups_hold_the_lane_paths():
    g = pb.loop_groups(leaf_netlist_text(), {"pll": (2, 1), "fll": (4, 4)})
    assert "xcp_pll.ntail_up_c0" in g and "xcp_fll.ntail_dn" in g
    assert any(k.startswith("xcpdac.") for k in g) and any(k.startswith("xbias.") for k in g)
    sub = pb.subset({k: 0.0 for k in g}, ("xcp_fll.",))
    assert sub and all(k.startswith("xcp_fll.") for k in sub)
    # the detector but its deciding latches (the front end's set), and the phbuf that clocks it
    assert "xpd.xerr.nloa_p" in g and "xpd.xl3.ntrk_p" in g and "xpd.xref.ntailb" in g
    assert not any(k.startswith(("xpd.xl1.", "xpd.xl2.")) for k in g)
    assert sum(1 for k in g if k.startswith("xpd.")) == 42
    assert {k for k in g if k.startswith("xring.")} == {
        "xring.xbuf_i.nin_p", "xring.xbuf_i.nin_n", "xring.xbuf_i.ntail"}
    with pytest.raises(BenchError):                       # not the lane's weights
        pb.loop_groups(leaf_netlist_text(), {"pll": (2, 2), "fll": (4, 4)})


def test_pump_deck_carries_the_lane_instance_and_draws():
    from benches.common import corner
    c = corner("tt")
    g = pb.loop_groups(leaf_netlist_text(), {"pll": (2, 1), "fll": (4, 4)})
    d = {k: 0.01 for k in g if k.startswith("xcp_pll.")}
    deck = pb.pump_deck(c, "pll", (2, 1), VCT, pb.STATES, d, g)
    assert "\nxcp_pll up_p up_n dn_p dn_n en vc_p vc_n vbt vbn vdd 0 cp nup=2 ndn=1" in deck
    assert "alter n.xcp_pll.ntail_up_c0 delvtrand=0.01" in deck
    assert deck.count("\nop\n") == len(pb.STATES) * len(VCT)
    assert deck.count("\nreset\n") == len(pb.STATES) * len(VCT)
    assert deck.count("alter n.xcp_pll.ntail_up_c0 delvtrand=0.01") == 1 + len(pb.STATES) * len(VCT)
    with pytest.raises(BenchError):
        pb.pump_deck(c, "pll", (2, 1), VCT, pb.STATES, d, None)
    assert (ROOT / "circuits" / "cp.sp").exists()


def test_run_with_retry(monkeypatch, tmp_path):
    calls = []

    def fake(deck, folder, name, timeout_s=3600.0):
        calls.append((name, deck))
        if "rshunt" not in deck:
            raise BenchError("op failed")
        return "log USLOCK_DONE"
    monkeypatch.setattr(pb.cm, "run_ngspice", fake)
    log, shunt = pb.run_with_retry("* t\n.control\nop\n.endc\n", tmp_path, "p")
    assert shunt == pb.RETRY_SHUNTS_OHM[0] and log.startswith("log")
    assert f".options rshunt={pb.RETRY_SHUNTS_OHM[0]:g}\n.control" in calls[1][1]

    def second(deck, folder, name, timeout_s=3600.0):
        if f"rshunt={pb.RETRY_SHUNTS_OHM[1]:g}" not in deck:
            raise BenchError("op failed")
        return "log2"
    monkeypatch.setattr(pb.cm, "run_ngspice", second)
    assert pb.run_with_retry("* t\n.control\nop\n.endc\n", tmp_path, "p") == \
        ("log2", pb.RETRY_SHUNTS_OHM[1])

    def always(deck, folder, name, timeout_s=3600.0):
        raise BenchError("op failed")
    monkeypatch.setattr(pb.cm, "run_ngspice", always)
    with pytest.raises(BenchError):
        pb.run_with_retry("* t\n.control\nop\n.endc\n", tmp_path, "p")

    def ok(deck, folder, name, timeout_s=3600.0):
        return "fine"
    monkeypatch.setattr(pb.cm, "run_ngspice", ok)
    assert pb.run_with_retry("* t\n.control\nop\n.endc\n", tmp_path, "p") == ("fine", None)


def test_lock_deck_widths_and_draws():
    from benches.common import corner
    c = corner("tt")
    g = pb.loop_groups(leaf_netlist_text(), {"pll": (2, 1), "fll": (4, 4)})
    deck, t_from, t_to = pb.lock_deck(c, (2, 1), 0.25, draws={"xcp_pll.ntail_dn": 0.02}, groups=g)
    per = 2 * pb.UI
    assert (t_to - t_from) / per == pytest.approx(round((t_to - t_from) / per))   # whole periods
    # err 0.75 UI (less the 15 ps edge) and ref 1 UI, every 2 UI
    assert f"{0.75 * pb.UI - 15e-12:g} {per:g})" in deck and f"{pb.UI - 15e-12:g} {per:g})" in deck
    assert "alter n.xcp_pll.ntail_dn delvtrand=0.02" in deck


def test_lock_offsets_refuses_no_seed_or_no_pump_draw(monkeypatch):
    c = cm.corner("tt")
    called = []
    monkeypatch.setattr(pb, "lock_points", lambda *a, **k: called.append(a) or {})
    with pytest.raises(cm.BenchError, match="no seeds"):
        pb.lock_offsets(c, Path("/nonexistent"), [], {"xcp_pll.nsrc_up_c0": 0.01})
    with pytest.raises(cm.BenchError, match="no PLL pump device"):
        pb.lock_offsets(c, Path("/nonexistent"), [0, 1], {"xbias.ndio_c00": 0.01})
    assert not called


def test_lock_point_known_answer_both_orders_and_refused():
    # 8 uA/UI; -1 uA at e = -0.25, +3 uA at +0.25: the zero at -0.125 UI
    for pts in ({-0.25: -1e-6, 0.25: 3e-6}, {0.25: 3e-6, -0.25: -1e-6}):
        e0, k = pb.lock_point_ui(pts)
        assert e0 == pytest.approx(-0.125) and k == pytest.approx(8e-6)
    e0, _ = pb.lock_point_ui({-0.25: -3e-6, 0.25: 1e-6})
    assert e0 == pytest.approx(+0.125)                    # the sign follows the current
    # three points: the line through the two ends
    e0, k = pb.lock_point_ui({-0.25: -1e-6, 0.0: 5e-6, 0.25: 3e-6})
    assert e0 == pytest.approx(-0.125) and k == pytest.approx(8e-6)
    for bad in ({}, {0.25: 1e-6}, {-0.25: 3e-6, 0.25: -1e-6}, {-0.25: 1e-6, 0.25: 1e-6},
                {-0.25: math.nan, 0.25: 1e-6}, {-0.25: "x", 0.25: 1e-6}, None):
        with pytest.raises(BenchError):
            pb.lock_point_ui(bad)


def test_seed_spread_both_orders_and_refused():
    a = {0: 0.02, 1: -0.05, 2: 0.11}
    for table in (a, dict(reversed(list(a.items())))):
        sp = pb.seed_spread(table, 0.01)
        assert sp["dev_min_ui"] == pytest.approx(-0.06) and sp["dev_min_seed"] == 1
        assert sp["dev_max_ui"] == pytest.approx(0.10) and sp["dev_max_seed"] == 2
        assert sp["worst_ui"] == pytest.approx(0.10) and sp["worst_seed"] == 2
        assert sp["rms_ui"] == pytest.approx(math.sqrt((0.01 ** 2 + 0.06 ** 2 + 0.1 ** 2) / 3))
    sp = pb.seed_spread({3: -0.2, 4: 0.1}, 0.0)            # a negative worst keeps its sign
    assert sp["worst_ui"] == pytest.approx(-0.2) and sp["worst_seed"] == 3
    for bad in ({}, {0: math.nan}, {0: "0.1"}, {0: True}):
        with pytest.raises(BenchError):
            pb.seed_spread(bad, 0.0)
    with pytest.raises(BenchError):
        pb.seed_spread({0: 0.1}, math.nan)


def test_reduce_lock_offsets_form_and_refused():
    pts = {"lane": {"lock_ui": 0.01}, 0: {"lock_ui": 0.05}, 1: {"lock_ui": -0.03}}
    out = pb.reduce_lock_offsets(pts, [0, 1])
    assert out == {"lane_ui": 0.01, "seeds_ui": {0: 0.05, 1: -0.03}}
    from model import budget
    sd = budget.seed_deviations_ui(lane_ui=out["lane_ui"], seeds_ui=out["seeds_ui"])
    assert sd["dev_min_ui"] == pytest.approx(-0.04) and sd["dev_min_seed"] == 1
    assert sd["dev_max_ui"] == pytest.approx(0.04) and sd["dev_max_seed"] == 0
    for bad in ({k: v for k, v in pts.items() if k != "lane"}, {**pts, 1: {}},
                {**pts, 0: {"lock_ui": math.nan}}, {**pts, 0: {"lock_ui": "0.05"}}, None):
        with pytest.raises(BenchError):
            pb.reduce_lock_offsets(bad, [0, 1])


def test_lock_offsets_runs_the_lane_and_every_seed_as_copies(monkeypatch):
    """One copy for the lane's draw and one a seed (its own loop_draws), in
    one lock_points call; the result has exactly the budget's form; a lane
    draw that another deck read back otherwise is refused."""
    c = cm.corner("tt")
    weights = pb.read_lane_weights()
    groups = pb.loop_groups(cm.leaf_netlist_text(), weights)
    lane = {"xcp_pll.nsrc_up_c0": 0.01, "xbias.ndio_c00": -0.004, "xcp_fll.ntail_up_c0": 0.02}
    seen = []

    def fake(c_, folder, copies, cp_params="", **kw):
        seen.append(copies)
        return {"points": {k: {"lock_ui": 0.1 * i} for i, k in enumerate(copies)},
                "cpu_s": 1.0, "runs": 2}
    monkeypatch.setattr(pb, "lock_points", fake)
    out = pb.lock_offsets(c, Path("/nonexistent"), [3, 1], lane,
                          lane_pll_drawn={"xcp_pll.nsrc_up_c0": 0.01, "xbias.ndio_c00": -0.004})
    assert set(out) == {"lane_ui", "seeds_ui"}
    assert out["lane_ui"] == 0.0 and out["seeds_ui"] == {3: pytest.approx(0.1), 1: pytest.approx(0.2)}
    assert list(seen[0]) == ["lane", 3, 1]
    assert seen[0]["lane"] == lane
    assert seen[0][3] == pb.loop_draws(c, 3, groups)
    for bad in ({"xcp_pll.nsrc_up_c0": 0.02, "xbias.ndio_c00": -0.004}, {"xcp_pll.nsrc_up_c0": 0.01}):
        with pytest.raises(BenchError):
            pb.lock_offsets(c, Path("/nonexistent"), [0], lane, lane_pll_drawn=bad)


def test_copies_deck_prefixes_and_widths():
    c = cm.corner("tt")
    g = pb.loop_groups(leaf_netlist_text(), {"pll": (2, 1), "fll": (4, 4)})
    dr = {"xcp_pll.nsrc_up_c0": 0.012, "xbias.ndio_c00": 0.01, "xcp_fll.ntail_up_c0": 0.03}
    deck, t_from, t_to = pb.copies_deck(c, (2, 1), [None, dr], 0.25, g, cp_params="kp=4 ncm=2")
    per = 2 * pb.UI
    assert (t_to - t_from) / per == pytest.approx(round((t_to - t_from) / per))
    assert f"{0.75 * pb.UI - 15e-12:g} {per:g})" in deck and f"{pb.UI - 15e-12:g} {per:g})" in deck
    assert "\n.param rdeg=16k nsn=8 nsp=16 kp=4 ncm=2 rsrc=1k\n" in deck                 # cp's own, rewritten
    assert "cp nup=2 ndn=1\n" in deck
    assert "alter n.xk01.xcp_pll.nsrc_up_c0 delvtrand=0.012" in deck
    assert "alter n.xk01.xbias.ndio_c00 delvtrand=0.01" in deck
    assert "print @n.xk01.xcp_pll.nsrc_up_c0[delvtrand]" in deck
    assert "xk00." not in deck.split(".control")[1].split("tran")[0]     # the nominal: no alter
    assert "ntail_up" not in deck.split(".control")[1]                   # the FLL pump is not here
    assert deck.count(" vddb lockcopy\n") == 2 and "meas tran iavg_k01 avg isrv_k01" in deck
    with pytest.raises(BenchError):
        pb.copies_deck(c, (2, 1), [], 0.25, g)
    with pytest.raises(BenchError):
        pb.copies_deck(c, (2, 1), [{"xcp_fll.ntail_up_c0": 0.01}], 0.25, g)


def test_parse_copies_missing_and_garbled():
    log = "iavg_k00 = 1.5e-06\ncmavg_k00 = 3.4e-01\niavg_k01 = -2e-06\ncmavg_k01 = 0.35\n"
    assert pb.parse_copies(log, 2) == {0: (1.5e-6, 0.34), 1: (-2e-6, 0.35)}
    with pytest.raises(BenchError):
        pb.parse_copies(log, 3)
    with pytest.raises(BenchError):
        pb.parse_copies(log.replace("iavg_k01 = -2e-06", "iavg_k01 = nan"), 2)


def test_lock_points_reads_back_every_copy(monkeypatch, tmp_path):
    """lock_points splits the copies into decks, runs each at both widths,
    and checks every copy's offsets as ngspice printed them; a read-back
    that differs from the draw fails."""
    c = cm.corner("tt")

    def fake_factory(corrupt=False):
        def fake(deck, folder, name, *a, **k):
            n = deck.count(" vddb lockcopy\n")
            w = pb.read_lane_weights()["pll"]
            assert f" cp nup={w[0]} ndn={w[1]}\n" in deck            # the PLL pump's weights
            e = 0.25 if "PULSE(0.35 0.7 50p 1.5e-11 1.5e-11 7.875e-11" in deck else -0.25
            out = []
            for line in deck.splitlines():
                if line.startswith("alter n."):
                    path, v = line[len("alter n."):].split(" delvtrand=")
                    if corrupt:
                        v = str(float(v) + 1e-3)
                    out.append(f"@n.{path}[delvtrand] = {v}")
            for j in range(n):
                # every copy 8 uA/UI; copy j's zero at e = 0.01 j
                out.append(f"iavg_k{j:02d} = {8e-6 * (e - 0.01 * j):.6e}")
                out.append(f"cmavg_k{j:02d} = 0.35")
            return "\n".join(out) + "\nUSLOCK_DONE\n", 2.0
        return fake
    monkeypatch.setattr(pb.cm, "run_ngspice_cpu", fake_factory())
    copies = {"nominal": None, "a": {"xcp_pll.nsrc_up_c0": 0.012}, "b": {"xcp_pll.ntail_dn": -0.01}}
    r = pb.lock_points(c, tmp_path, copies, per_deck=2)
    assert r["runs"] == 4 and r["cpu_s"] == pytest.approx(8.0)
    # decks of two: nominal k00, a k01 | b k00
    assert r["points"]["nominal"]["lock_ui"] == pytest.approx(0.0, abs=1e-9)
    assert r["points"]["a"]["lock_ui"] == pytest.approx(0.01)
    assert r["points"]["b"]["lock_ui"] == pytest.approx(0.0, abs=1e-9)
    assert r["points"]["a"]["kpd_a_per_ui"] == pytest.approx(8e-6)
    monkeypatch.setattr(pb.cm, "run_ngspice_cpu", fake_factory(corrupt=True))
    with pytest.raises(BenchError):
        pb.lock_points(c, tmp_path, copies, per_deck=2)
    with pytest.raises(BenchError):
        pb.lock_points(c, tmp_path, {"x": {"xcp_pll.nosuch": 0.01}})
    with pytest.raises(BenchError):
        pb.lock_points(c, tmp_path, {})


def test_sensitivity_groups_rss_and_refused():
    sh = {"xcp_pll.nsrc_up_c0": 0.03, "xcp_pll.nsrc_dn_c0": -0.04, "xcp_pll.ntail_up_c0": 0.01,
          "xcp_pll.nsup_on": 0.002, "xbias.ndio_c00": -0.001, "xcp_pll.ncmf_a": 0.0005,
          "xcp_pll.nklo_d": 0.0}
    g = pb.sensitivity_groups(sh)
    assert g["P sources"][0] == pytest.approx(0.05)
    assert [d for d, _ in g["P sources"][1]] == ["xcp_pll.nsrc_dn_c0", "xcp_pll.nsrc_up_c0"]
    assert g["NMOS tails"][0] == pytest.approx(0.01) and g["switches"][0] == pytest.approx(0.002)
    assert g["bias cell"][0] == pytest.approx(0.001)
    assert g["CMFB and CM sense"][0] == pytest.approx(0.0005) and g["keeper"][0] == 0.0
    for bad in ({}, {"xcp_fll.nsrc_up": 0.01}, {"xcp_pll.zzz": 0.01}, {"xcp_pll.nsrc_up_c0": math.nan}):
        with pytest.raises(BenchError):
            pb.sensitivity_groups(bad)
    assert pb.sensitivity_group("xcp_pll.nrep_d") == "tail bias replica"
    assert pb.sensitivity_group("xcp_pll.nen_p") == "enable"


def test_reduce_pump_plan_reads_up_and_dn_at_zero():
    """A plan with up and dn at vctrl = 0 alone: up_a and dn_a from those
    points (index 0 of their own lists), the other states over all points;
    a plan without vctrl = 0 for up, or an unknown state, is refused."""
    plan = {"idle": VCT, "hold": VCT, "up": (0.0,), "dn": (0.0,)}
    vals = _vals()
    pts = pb.parse_states(_log(vals), pb.STATES, len(VCT))
    k0 = VCT.index(0.0)
    lean = {("idle", k): pts[("idle", k)] for k in range(len(VCT))}
    lean.update({("hold", k): pts[("hold", k)] for k in range(len(VCT))})
    lean[("up", 0)] = pts[("up", k0)]
    lean[("dn", 0)] = pts[("dn", k0)]
    full = pb.reduce_pump(pts, VCT)
    got = pb.reduce_pump(lean, VCT, plan)
    assert got["up_a"] == full["up_a"] and got["dn_a"] == full["dn_a"]
    assert got["idle_a"] == full["idle_a"] and got["hold_a"] == full["hold_a"]
    assert got["vctrl_up_v"] == [0.0] and len(got["up_a_curve"]) == 1
    no_hold = pb.reduce_pump(lean, VCT, {"idle": VCT, "up": (0.0,), "dn": (0.0,)})
    assert "hold_a" not in no_hold and "idle_a" in no_hold
    for bad in ({"up": (0.1,)}, {"sleep": (0.0,)}, {"idle": (0.1, -0.1)}, {}):
        with pytest.raises(cm.BenchError):
            pb.reduce_pump(lean, VCT, bad)


def test_source_op_reads_each_device_and_refuses_a_missing_value(monkeypatch):
    """source_op: Vsd of the P sources' first cells from their source nodes less their
    drain nodes, BSIM-CMG's
    values as printed (magnitudes); a missing value fails."""
    c = cm.corner("tt")
    inst = pb.INSTANCE["pll"]

    def fake_log(drop=None):
        out = ["STATE up 0", "e_srv_p#branch = 1.6e-05", "v(vc_p) = 3.4e-01", "v(vc_n) = 3.4e-01"]
        for d in pb.SOURCE_OP_DEVICES:
            for q, val in (("ids", -1.6e-5), ("vdssat", 0.16), ("gm", 1.6e-4), ("gds", 4e-5)):
                if (d, q) != drop:
                    out.append(f"@n.{inst}.{d}[{q}] = {val:e}")
        out += [f"v({inst}.vcmg) = 0.338", f"v({inst}.pup) = 0.556", f"v({inst}.pdn) = 0.5",
                f"v({inst}.sup) = 0.27", f"v({inst}.sup_s_c0) = 0.12",
                f"v({inst}.psu_c0) = 0.696", f"v({inst}.psd_c0) = 0.692"]
        return "\n".join(out) + "\n"
    decks = []
    monkeypatch.setattr(pb, "run_with_retry", lambda deck, folder, name: (decks.append(deck) or fake_log(), None))
    r = pb.source_op(c, Path("/nonexistent"), "kp=4 ncm=2")
    assert r["nsrc_up_c0"]["vds"] == pytest.approx(0.696 - 0.556)
    assert r["nsrc_dn_c0"]["vds"] == pytest.approx(0.692 - 0.5)
    assert r["ntail_up_c0"]["vds"] == pytest.approx(0.15)
    assert r["nsup_on"]["vds"] == pytest.approx(0.556 - 0.34)
    assert r["nsrc_up_c0"]["ids"] == pytest.approx(1.6e-5)
    assert r["nsrc_up_c0"]["gm"] / r["nsrc_up_c0"]["gds"] == pytest.approx(4.0)
    assert r["vcmg_v"] == pytest.approx(0.338) and r["cm_v"] == pytest.approx(0.34)
    assert "\n.param rdeg=16k nsn=8 nsp=16 kp=4 ncm=2 rsrc=1k\n" in decks[0]
    assert f"print @n.{inst}.nsrc_up_c0[vdssat]" in decks[0]
    monkeypatch.setattr(pb, "run_with_retry",
                        lambda deck, folder, name: (fake_log(drop=("nsrc_dn_c0", "vdssat")), None))
    with pytest.raises(BenchError):
        pb.source_op(c, Path("/nonexistent"))


def test_cp_variant_rewrites_cp_own_params_only():
    text = (".subckt cpdac a b\n.param kp=7\n.ends cpdac\n"
            ".subckt cp a b nup=2 ndn=1\n.param rdeg=16k nsn=8 nsp=8 kp=2 ncm=2\nNcm a a b b p nfin={ncm}\n"
            ".ends cp\n.param kp=9\n")
    got = pb.cp_variant(text, "kp=4 ncm=2")
    assert ".param rdeg=16k nsn=8 nsp=8 kp=4 ncm=2\n" in got
    assert ".subckt cpdac a b\n.param kp=7\n" in got and got.endswith(".param kp=9\n")
    assert pb.cp_variant(text, "") == text
    for bad in ("kp=5 nsx=1", "kp", "kp=5;ncm=4"):
        with pytest.raises(BenchError):
            pb.cp_variant(text, bad)
    with pytest.raises(BenchError):
        pb.cp_variant(".subckt cpdac a\n.ends\n", "kp=5")
    # the unit cells need whole fins: kp even, ncm whole, both at least their least
    for bad in ("kp=3", "kp=5", "kp=0", "kp=2.5", "ncm=0", "ncm=1.5", "kp=abc"):
        with pytest.raises(BenchError):
            pb.cp_variant(text, bad)
    assert "kp=6 ncm=3" in pb.cp_variant(text, "kp=6 ncm=3")
    # the committed cp holds both
    assert "kp=2 ncm=2" in pb.cp_variant(leaf_netlist_text(), "kp=2 ncm=2")


def test_servo_lines_tagged_copy_holds_zero():
    one = pb.servo_lines("vc_p", "vc_n", "tgt")
    assert "E_srv_p srv_sp srv_cm VOL = '" in one and "(v(tgt) - (v(vc_p) - v(vc_n)))" in one
    k = pb.servo_lines("vc_p_k03", "vc_n_k03", None, tag="_k03")
    assert "E_srv_p_k03 srv_sp_k03 srv_cm_k03 VOL = '" in k
    assert "(0 - (v(vc_p_k03) - v(vc_n_k03)))" in k
    assert f"R_srv_p_k03 srv_sp_k03 vc_p_k03 {pb.R_SERVO_OHM:g}" in k
    assert "R_srv_cm_k03 srv_cm_k03 0 1e12" in k and "srv_cm " not in k


def test_copies_deck_window_holds_two_whole_periods():
    # 0.5 ns over 250 ps is 1.99999... in floating point: the window must still hold two periods
    c = cm.corner("tt")
    g = pb.loop_groups(leaf_netlist_text(), pb.read_lane_weights())
    deck, t_from, t_to = pb.copies_deck(c, (2, 1), [None], 0.25, g)
    assert t_from == pytest.approx(3e-9) and t_to == pytest.approx(3.5e-9)
    assert "to=3.5e-09" in deck


def test_whole_periods_counts_a_period_ending_on_the_stop():
    assert pb.whole_periods(3e-9, 3.5e-9, 2.5e-10) == 2
    assert pb.whole_periods(6e-9, 14e-9, 2.5e-10) == 32
    assert pb.whole_periods(3e-9, 3.49e-9, 2.5e-10) == 1
    assert pb.whole_periods(3e-9, 3.2e-9, 2.5e-10) == 0

"""The offset benches' figures from known seed results, through the code
that turns a seed's la nulls and latch threshold into the printed figures:
offset_cal.SeedResult, offdac.main (seeds in both orders), offset_cal.main
and offset_cal.offset_table (the model bench's offset table). The
simulations are replaced by results built from a known pad-referred offset
off(k) = os + lsb * (k - 31.5) and a latch part s, so that each figure has
an exact answer: a sign flipped anywhere between the null table and the
printed figure, a factor of 2, or the wrong seed picked as worst fails.
No ngspice.
"""
import re

import numpy as np
import pytest

from benches import common as cm
from benches import offdac
from benches import offset_cal as oc

K = np.arange(64)


def _off_v(os_mv, lsb_mv):
    return (os_mv + lsb_mv * (K - 31.5)) * 1e-3


def seed_result(seed, os_mv, lsb_mv, s_mv, sigma_v=0.012):
    """A SeedResult whose offset through the latch is off(k) = os + lsb (k - 31.5):
    la nulls null(k) = -(off(k) + s), the latch's threshold at the code the
    logic's search picks = null(code) + s."""
    off = _off_v(os_mv, lsb_mv)
    s = s_mv * 1e-3
    null = -(off + s)
    code, failed = oc.expected_code(off)
    assert not failed
    latch = oc.LatchResult(code=code, thresholds={code: float(null[code] + s)},
                           ngspice_cpu_s=6.0 + seed,
                           phase_cpu_s={"search": 4.0 + seed, "threshold_t0": 2.0})
    return oc.SeedResult(seed=seed, latch=latch, null_v=null, null_emf_v=2 * null, widened=0,
                         sigma_v=sigma_v, cpu_s=10.0 + seed, table_cpu_s=4.0)


def _figures(text: str) -> dict:
    out = {}
    for m in re.finditer(r"^(\w+) = (\S+)$", text, re.M):
        out[m.group(1)] = float(m.group(2))
    return out


# ------------------------------------------------------------- SeedResult
def test_seed_result_offsets_and_latch_part():
    r = seed_result(0, 15.3, 2.0, 1.0)
    assert r.code == 23                                     # off(23) = -1.7 mV, off(24) = +0.3 mV
    assert r.offsets_v() * 1e3 == pytest.approx(15.3 + 2.0 * (K - 31.5), abs=1e-9)
    assert r.offsets_v()[r.code] * 1e3 == pytest.approx(-1.7)   # not +1.7: decides zeros at the pads' CM
    assert r.shift_v() * 1e3 == pytest.approx(1.0)              # threshold minus la null
    with pytest.raises(cm.BenchError):
        r.shift_v(40)                                       # no threshold measured there
    with pytest.raises(cm.BenchError):
        r.offsets_v(40)


# ------------------------------------------------------------- offdac bench
SEEDS = {0: (15.3, 2.0, 1.0, 0.0121), 1: (-20.0, 2.5, -0.5, 0.0120)}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_offdac_main_figures_known_answer(monkeypatch, tmp_path, capsys, order):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("USLOCK_JOBS", "1")
    # bench seed j carries the known seed ORDER[j]
    res = {j: seed_result(j, *SEEDS[order[j]][:3], sigma_v=SEEDS[order[j]][3]) for j in (0, 1)}
    monkeypatch.setattr(oc, "mismatch_groups", lambda text=None: {"xla.xs1.nin_p": ["xla.xs1.nin_p"]})
    monkeypatch.setattr(oc, "run_seed", lambda c, folder, seed, validate=False, groups=None: res[seed])
    assert offdac.main(["--corner", "tt", "--seeds", "2"]) == 0
    f = _figures(capsys.readouterr().out)
    # seed A (os +15.3, lsb 2): off(0) = -47.7, off(63) = 78.3, code 23 at -1.7 mV
    # seed B (os -20, lsb 2.5): off(0) = -98.75, off(63) = 58.75, code 39 at -1.25 mV
    assert f["reach_neg_mv"] == pytest.approx(47.7, abs=1e-3)     # A's; -47.7 with the sign flipped
    assert f["reach_pos_mv"] == pytest.approx(58.75, abs=1e-3)    # B's
    assert f["residual_mv"] == pytest.approx(1.7, abs=1e-3)
    assert f["max_step_mv"] == pytest.approx(2.5, abs=1e-4)
    assert f["nonmonotonic_steps"] == 0                           # 63 a seed with the sign flipped
    assert f["seeds"] == 2
    assert f["vt_sigma_mv"] == pytest.approx(12.0, abs=1e-4)      # the smaller read-back
    assert f["dac_span_neg_mv"] == pytest.approx(64.0, abs=1e-3)
    assert f["dac_span_pos_mv"] == pytest.approx(62.0, abs=1e-3)
    assert f["lsb_mv"] == pytest.approx(2.25, abs=1e-4)
    assert f["offset_rms_mv"] == pytest.approx(np.sqrt((15.3 ** 2 + 20.0 ** 2) / 2), abs=1e-3)
    assert f["latch_shift_rms_mv"] == pytest.approx(np.sqrt((1.0 + 0.25) / 2), abs=1e-3)
    assert f["search_failures"] == 0
    table = np.loadtxt(tmp_path / "offdac" / "tt" / "offdac_table_mv.txt")
    assert table.shape == (2, 64) and np.all(np.diff(table, axis=1) > 0)
    # each part's CPU seconds, summed over the seeds (seed j's search takes 4 + j s)
    assert f["cpu_table_s"] == pytest.approx(8.0)
    assert f["cpu_search_s"] == pytest.approx(9.0)
    assert f["cpu_threshold_s"] == pytest.approx(4.0)
    assert f["ngspice_cpu_s"] == pytest.approx(21.0)


def test_part_cpu_known_answer_and_failures():
    a, b = seed_result(0, 15.3, 2.0, 1.0), seed_result(3, -20.0, 2.5, -0.5)
    b.latch.phase_cpu_s = {"search": 5.0, "threshold_t0": 1.5, "threshold_t0r": 0.5}
    with pytest.raises(cm.BenchError):                       # b's parts: 4 + 7 != 13
        offdac.part_cpu_s([a, b])
    b.cpu_s = 11.0
    for order in ([a, b], [b, a]):
        parts = offdac.part_cpu_s(order)
        assert parts == pytest.approx({"table": 8.0, "search": 9.0, "threshold": 3.5,
                                       "validate_threshold_t0r": 0.5})
    a.latch.phase_cpu_s = {}                                 # no phases: refused
    with pytest.raises(cm.BenchError):
        offdac.part_cpu_s([a, b])
    a.latch.phase_cpu_s = {"search": 4.0, "threshold_t0": 2.0}
    a.table_cpu_s = float("nan")                             # no table time: refused
    with pytest.raises(cm.BenchError):
        offdac.part_cpu_s([b, a])


def test_phase_cpu_seconds_from_a_log():
    log = ("OFFCAL_SEARCH chosen 40 fail 0 meta 0\nOFFCAL_PHASE search\ntph = 7.7e-09\n"
           "Total analysis time (seconds) = 15.5\nOFFCAL_THRESHOLD index 0 code 40 fail 0\n"
           "OFFCAL_PHASE threshold_t0\ntph = 1.17e-08\nTotal analysis time (seconds) = 23.0\n")
    assert oc.phase_cpu_seconds(log) == pytest.approx({"search": 15.5, "threshold_t0": 7.5})
    with pytest.raises(cm.BenchError):                       # times going backwards
        oc.phase_cpu_seconds(log.replace("= 23.0", "= 12.0"))
    with pytest.raises(cm.BenchError):                       # no time after the phases
        oc.phase_cpu_seconds(log.replace("Total analysis time", "Total time"))
    with pytest.raises(cm.BenchError):                       # a phase twice
        oc.phase_cpu_seconds(log.replace("threshold_t0\n", "search\n"))


def test_latch_deck_holds_every_cell_of_hogge_pd():
    text = oc.hogge_pd_text()
    names = [ln.split()[0].lower() for ln in text.splitlines()
             if ln.strip() and not ln.startswith(("*", "."))]
    assert sorted(names) == ["xerr", "xl1", "xl2", "xl3", "xl4", "xref"]
    deck = oc.latch_deck(cm.corner("tt"), cm.system(), oc.Plan(), None, {})
    assert "hogge_pd.sp" not in deck and deck.count(".subckt hogge_pd ") == 1
    assert re.search(r"^xpd la_p la_n ck_p ck_n .* hogge_pd$", deck, re.M)


def test_offdac_main_refuses_a_short_draw(monkeypatch, tmp_path, capsys):
    # a seed whose read-back sigma is half the corner's (a draw not applied in
    # full) fails the bench rather than print a figure
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("USLOCK_JOBS", "1")
    res = {0: seed_result(0, 15.3, 2.0, 1.0), 1: seed_result(1, -20.0, 2.5, -0.5, sigma_v=0.006)}
    monkeypatch.setattr(oc, "mismatch_groups", lambda text=None: {"xla.xs1.nin_p": ["xla.xs1.nin_p"]})
    monkeypatch.setattr(oc, "run_seed", lambda c, folder, seed, validate=False, groups=None: res[seed])
    with pytest.raises(cm.BenchError):
        offdac.main(["--corner", "tt", "--seeds", "2"])
    assert "vt_sigma_mv" not in _figures(capsys.readouterr().out)


# ------------------------------------------------------------- offset_cal bench
def test_offset_cal_main_figures_known_answer(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    r = seed_result(0, -20.0, 2.5, -0.5)
    monkeypatch.setattr(oc, "run_seed", lambda c, folder, seed, validate=False, groups=None: r)
    assert oc.main(["--corner", "tt", "--seed", "0"]) == 0
    f = _figures(capsys.readouterr().out)
    assert f["code"] == 39
    assert f["residual_mv"] == pytest.approx(1.25, abs=1e-4)     # -off(39): positive, not -1.25
    assert f["latch_shift_mv"] == pytest.approx(-0.5, abs=1e-4)
    assert f["off_code0_mv"] == pytest.approx(-98.75, abs=1e-3)
    assert f["off_code32_mv"] == pytest.approx(-18.75, abs=1e-3)
    assert f["off_code63_mv"] == pytest.approx(58.75, abs=1e-3)
    assert f["step_min_mv"] == pytest.approx(2.5, abs=1e-4)
    assert f["step_max_mv"] == pytest.approx(2.5, abs=1e-4)
    assert f["vt_sigma_mv"] == pytest.approx(12.0, abs=1e-4)


# ------------------------------------------------------------- the model bench's offset table
def test_offset_table_known_answer(monkeypatch, tmp_path):
    off = _off_v(7.0, 3.36)
    s = 0.8e-3
    null = -(off + s)
    asked = []

    def fake_table(c, folder, seed, groups, tag):
        return null, 2 * null, 0, 1.0, ""

    def fake_latch(c, folder, seed, groups, plan, tag):
        asked.append(plan)
        (k, centre), = plan.thresholds
        return oc.LatchResult(thresholds={k: float(null[k] + s)}), ""

    monkeypatch.setattr(oc, "run_table", fake_table)
    monkeypatch.setattr(oc, "run_latch", fake_latch)
    table = oc.offset_table(cm.corner("tt"), tmp_path, 3)
    assert len(table) == 64
    assert np.array(table) == pytest.approx(off, abs=1e-12)      # rises with the code, not negated
    assert table[63] - table[0] == pytest.approx(63 * 3.36e-3)
    (plan,) = asked
    assert not plan.search and plan.thresholds == ((32, pytest.approx(2 * null[32])),)
    with pytest.raises(cm.BenchError):
        oc.offset_table(cm.corner("tt"), tmp_path, -1)

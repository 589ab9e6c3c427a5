"""The margin scan's bathtub (model/budget.py tail_ber, bathtub,
margin_scan) and its map reader (scripts/plot_bathtub.py
read_map) on known answers: the Gaussian tail at known Q, the error-free run of a symmetric eye
and of a sample point moved toward either edge, the walls, a closed run;
margin_scan on the committed tt record; garbled inputs raise."""
from __future__ import annotations

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from benches import scan
from model import budget, params, pda
from model.pda import ModelError

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "tests" / "cases" / "logic" / "record_tt.toml"


# ------------------------------------------------------------------ tail_ber
def test_tail_ber_known_answers():
    assert budget.tail_ber(margin_ui=0.0, sigma_ui=0.02) == pytest.approx(0.5, abs=1e-15)
    # Q of 1e-12 is 7.034: a margin of 7.034 sigma
    assert budget.tail_ber(margin_ui=7.034 * 0.013, sigma_ui=0.013) == \
        pytest.approx(1e-12, rel=0.01)
    assert budget.tail_ber(margin_ui=7.034, sigma_ui=1.0) == pytest.approx(1e-12, rel=0.01)
    # Q(3) = 1.3499e-3 and Q(6) = 9.866e-10: a factor of 2 in sigma is far off
    assert budget.tail_ber(margin_ui=0.3, sigma_ui=0.1) == pytest.approx(1.3499e-3, rel=1e-3)
    assert budget.tail_ber(margin_ui=0.3, sigma_ui=0.05) == pytest.approx(9.866e-10, rel=1e-3)
    # a negative margin: more than one half (1 - Q(1) = 0.8413), never more than 1
    b = budget.tail_ber(margin_ui=-0.02, sigma_ui=0.02)
    assert b > 0.5 and b == pytest.approx(0.841345, rel=1e-5)
    assert 0.5 < budget.tail_ber(margin_ui=-10.0, sigma_ui=0.01) <= 1.0
    # it falls with the margin
    assert budget.tail_ber(margin_ui=0.05, sigma_ui=0.01) < budget.tail_ber(margin_ui=0.04,
                                                                          sigma_ui=0.01)


@pytest.mark.parametrize("kw", [dict(margin_ui=0.1, sigma_ui=0.0),
                                dict(margin_ui=0.1, sigma_ui=-0.01),
                                dict(margin_ui=0.1, sigma_ui=math.nan),
                                dict(margin_ui=math.nan, sigma_ui=0.01),
                                dict(margin_ui=math.inf, sigma_ui=0.01),
                                dict(margin_ui="0.1", sigma_ui=0.01)])
def test_tail_ber_garbled_raises(kw):
    with pytest.raises(ModelError):
        budget.tail_ber(**kw)


# ------------------------------------------------------------------ bathtub
# Q of 1e-7 (one error in 1e7 bits) is 5.1993: with sigma 0.02 UI an edge
# needs 0.104 UI plus the tracking error (0.01 UI). The eye spans 0..1 UI;
# code k shifts the data by (k - 32) * 0.02 UI and the clock samples at
# s = sample - shift. The run's ends lie 0.11 UI (5.5 sigma: 0.19 errors)
# from an edge, the first codes past them 0.09 UI (4.5 sigma: 34 errors).
STEP = 0.02
SHIFTS = {k: (k - 32) * STEP for k in range(64)}
BASE = dict(left_ui=0.0, right_ui=1.0, sample_ui=0.5, sigma_left_ui=0.02, sigma_right_ui=0.02,
            tracking_ui=0.01, shifts_ui=SHIFTS, n_bits=1e7)


def run_of(r):
    return r["lo_code"], r["hi_code"]


def test_bathtub_symmetric_known_width():
    r = budget.bathtub(**BASE)
    assert run_of(r) == (13, 51)
    assert r["width_ui"] == pytest.approx(38 * STEP)             # 0.76 UI
    assert r["free"] == list(range(13, 52))
    assert r["wall_neg"] is True and r["wall_pos"] is True
    assert r["errors"][51] < 1.0 <= r["errors"][52]
    assert r["errors"][13] < 1.0 <= r["errors"][12]
    assert r["errors"][51] == pytest.approx(1e7 * 0.5 * math.erfc(5.5 / math.sqrt(2)), rel=1e-3)
    assert r["errors"][32] == pytest.approx(2e7 * 0.5 * math.erfc(24.5 / math.sqrt(2)), rel=1e-3)
    for k in SHIFTS:
        assert r["errors"][k] == pytest.approx(1e7 * r["ber"][k])
        assert 0.0 <= r["ber"][k] <= 0.5
    # symmetric codes see the same error ratio
    for k in range(1, 32):
        assert r["ber"][32 - k] == pytest.approx(r["ber"][32 + k], rel=1e-9)


def test_bathtub_sigma_and_tracking_count():
    # twice the sigma: 0.208 + 0.01 UI an edge, |shift| < 0.282: codes 18..46
    r = budget.bathtub(**{**BASE, "sigma_left_ui": 0.04, "sigma_right_ui": 0.04})
    assert run_of(r) == (18, 46)
    # five times the tracking error: |shift| < 0.346: codes 15..49
    r = budget.bathtub(**{**BASE, "tracking_ui": 0.05})
    assert run_of(r) == (15, 49) and r["width_ui"] == pytest.approx(34 * STEP)
    # no tracking error: |shift| < 0.396: codes 13..51 still (0.38 free, 0.40 not)
    r = budget.bathtub(**{**BASE, "tracking_ui": 0.0})
    assert run_of(r) == (13, 51)


def test_bathtub_sample_near_the_right_edge_and_the_mirror():
    """The sample at 0.6 UI: the right edge closes first, at the negative
    shifts (data earlier, the clock samples later): codes 18..56. The
    mirror at 0.4 UI: codes 8..46."""
    r = budget.bathtub(**{**BASE, "sample_ui": 0.6})
    assert run_of(r) == (18, 56)
    assert r["width_ui"] == pytest.approx(38 * STEP)
    r = budget.bathtub(**{**BASE, "sample_ui": 0.4})
    assert run_of(r) == (8, 46)
    assert r["width_ui"] == pytest.approx(38 * STEP)


def test_bathtub_unequal_edges_both_orders():
    # the right edge tighter (sigma 0.01: 0.052 + 0.01 UI): codes 11..51
    r = budget.bathtub(**{**BASE, "sigma_left_ui": 0.02, "sigma_right_ui": 0.01})
    assert run_of(r) == (11, 51) and r["width_ui"] == pytest.approx(40 * STEP)
    r = budget.bathtub(**{**BASE, "sigma_left_ui": 0.01, "sigma_right_ui": 0.02})
    assert run_of(r) == (13, 53) and r["width_ui"] == pytest.approx(40 * STEP)
    # an asymmetric eye: left at 0.1 UI, the sample at its centre 0.55
    r = budget.bathtub(**{**BASE, "left_ui": 0.1, "sample_ui": 0.55})
    assert run_of(r) == (16, 48)         # |shift| < 0.336
    # the same eye sampled at 0.5 UI, nearer its left edge: shift in (-0.386, 0.286)
    r = budget.bathtub(**{**BASE, "left_ui": 0.1})
    assert run_of(r) == (13, 46)


def test_bathtub_codes_past_the_walls_are_not_error_free():
    r = budget.bathtub(**BASE)
    for k in list(range(0, 13)) + list(range(52, 64)):
        assert k not in r["free"] and r["errors"][k] >= 1.0
    # far past the walls the decision is a coin toss
    assert r["ber"][0] == pytest.approx(0.5) and r["ber"][63] == pytest.approx(0.5)
    # a shift table that comes back into the eye beyond a wall: the run stops at the wall
    sh = dict(SHIFTS)
    sh[60] = 0.0
    r = budget.bathtub(**{**BASE, "shifts_ui": sh})
    assert run_of(r) == (13, 51) and 60 in r["free"] and r["wall_pos"] is True


def test_bathtub_wall_flags_both_sides():
    fine = {k: (k - 32) * 0.01 for k in range(64)}               # -0.32 .. +0.31 UI
    r = budget.bathtub(**{**BASE, "shifts_ui": fine})
    assert run_of(r) == (0, 63) and r["wall_neg"] is False and r["wall_pos"] is False
    assert r["width_ui"] == pytest.approx(0.63)
    # the sample near the right edge: the negative side closes, the positive reaches code 63
    r = budget.bathtub(**{**BASE, "shifts_ui": fine, "sample_ui": 0.6})
    assert run_of(r) == (4, 63)          # shift > -0.286
    assert r["wall_neg"] is True and r["wall_pos"] is False
    r = budget.bathtub(**{**BASE, "shifts_ui": fine, "sample_ui": 0.4})
    assert run_of(r) == (0, 60)          # shift < 0.286
    assert r["wall_neg"] is False and r["wall_pos"] is True


def test_bathtub_code_32_not_error_free_gives_width_0():
    for kw in ({"sample_ui": 0.05}, {"sample_ui": 0.95}, {"sigma_left_ui": 0.2},
               {"tracking_ui": 0.45}):
        r = budget.bathtub(**{**BASE, **kw})
        assert r["errors"][32] >= 1.0
        assert r["width_ui"] == 0.0 and r["lo_code"] is None and r["hi_code"] is None
        assert r["wall_neg"] is True and r["wall_pos"] is True
    # sample at 0.05: codes far negative shift it back into the eye, but the width is 0
    r = budget.bathtub(**{**BASE, "sample_ui": 0.05})
    assert r["free"] and all(k < 32 for k in r["free"])


@pytest.mark.parametrize("kw", [
    {"right_ui": 0.0}, {"right_ui": -0.5}, {"left_ui": math.nan}, {"sample_ui": math.inf},
    {"tracking_ui": math.nan}, {"left_ui": True}, {"sample_ui": "0.5"},
    {"sigma_left_ui": 0.0}, {"sigma_right_ui": -0.02}, {"n_bits": 0.0}, {"n_bits": -1e7},
    {"shifts_ui": {k: v for k, v in SHIFTS.items() if k != 32}}, {"shifts_ui": [0.0] * 64},
    {"shifts_ui": {**SHIFTS, 40: math.nan}}, {"shifts_ui": {**SHIFTS, 32: None}},
])
def test_bathtub_garbled_raises(kw):
    with pytest.raises(ModelError):
        budget.bathtub(**{**BASE, **kw})


# ------------------------------------------------------------------ margin_scan
@pytest.fixture(scope="module")
def tt():
    rec = params.validate(params.load(RECORD))
    return rec, pda.eye(rec)


def test_margin_scan_on_the_tt_record(tt):
    rec, eye = tt
    trim = scan.trimmed_code(rec["frontend"]["offset_code_v"])
    assert 0 < trim < 63
    # a 1 UI span of shifts across the codes: the walls are inside it at every threshold
    shifts = {k: float(np.interp(k, [0, 32, 63], [-0.5, 0.0, 0.5])) for k in range(64)}
    os_codes = sorted({0, max(0, trim - 12), trim, min(63, trim + 12)})
    assert len(os_codes) == 4
    res = budget.margin_scan(record=rec, eye_result=eye, os_codes=os_codes, shifts_ui=shifts,
                             n_bits=1e7)
    assert sorted(res) == os_codes
    for j in os_codes:
        r = res[j]
        assert r["closed"] is False and math.isfinite(r["sample_ui"])
        assert sorted(r["ber"]) == list(range(64))
        assert r["lo_code"] < 32 < r["hi_code"]
        assert r["wall_neg"] is True and r["wall_pos"] is True
        assert r["width_ui"] == pytest.approx(shifts[r["hi_code"]] - shifts[r["lo_code"]])
    widths = {j: res[j]["width_ui"] for j in os_codes}
    assert max(widths, key=widths.get) == trim
    assert all(widths[trim] > widths[j] for j in os_codes if j != trim)
    # the trimmed threshold's walls sit where the timing terms put them: on a 1 mUI grid
    # of shifts (any {code: shift} table will do), the run's end codes keep Q(1e-7) sigma
    # plus the tracking error from the eye's edges, the codes past them do not
    fine = {k: (k - 32) * 1e-3 for k in range(32 - 600, 32 + 601)}
    r = budget.margin_scan(record=rec, eye_result=eye, os_codes=[trim], shifts_ui=fine,
                           n_bits=1e7)[trim]
    assert r["sample_ui"] == pytest.approx(res[trim]["sample_ui"], abs=1e-12)
    tm = budget.timing_margin(rec, eye, trim, None)
    assert r["sample_ui"] == pytest.approx(
        0.5 * (tm["eye_left_ui"] + tm["eye_right_ui"]) + tm["static_offset_lock_ui"], abs=1e-12)
    assert tm["tracking_error_ui"] > 0.002       # large against the grid
    q = budget.q_for_ber(ber=1e-7)
    sig_l = math.hypot(tm["ring_rj_rms_ui"], tm["data_rj_left_rms_ui"])
    sig_r = math.hypot(tm["ring_rj_rms_ui"], tm["data_rj_right_rms_ui"])
    need_l = q * sig_l + tm["tracking_error_ui"]
    need_r = q * sig_r + tm["tracking_error_ui"]
    s = lambda k: r["sample_ui"] - fine[k]  # noqa: E731
    assert r["wall_neg"] is True and r["wall_pos"] is True
    assert s(r["hi_code"]) - tm["eye_left_ui"] > need_l * 0.999
    assert s(r["hi_code"] + 1) - tm["eye_left_ui"] < need_l
    assert tm["eye_right_ui"] - s(r["lo_code"]) > need_r * 0.999
    assert tm["eye_right_ui"] - s(r["lo_code"] - 1) < need_r
    assert r["width_ui"] == pytest.approx(tm["eye_width_ui"] - need_l - need_r, abs=2.5e-3)
    # the 64-code run lies inside the fine one, within one code's step of its ends
    step = 1 / 64
    assert res[trim]["width_ui"] <= r["width_ui"] + 1e-9
    assert res[trim]["width_ui"] > r["width_ui"] - 2 * step


def test_margin_scan_closed_threshold(tt):
    rec, eye = tt
    bad = {**rec, "frontend": {**rec["frontend"]}}
    tab = list(bad["frontend"]["offset_code_v"])
    tab[5] = 1.0                            # a threshold far outside the eye
    bad["frontend"]["offset_code_v"] = tab
    shifts = {32: 0.0, 0: -0.3, 63: 0.3}
    res = budget.margin_scan(record=bad, eye_result=eye, os_codes=[5], shifts_ui=shifts,
                             n_bits=1e7)
    r = res[5]
    assert r["closed"] is True and r["width_ui"] == 0.0 and r["free"] == []
    assert r["ber"] == {0: 0.5, 32: 0.5, 63: 0.5}
    assert r["errors"] == {0: 5e6, 32: 5e6, 63: 5e6}


def test_margin_scan_garbled_raises(tt):
    rec, eye = tt
    shifts = {32: 0.0, 0: -0.3, 63: 0.3}
    with pytest.raises(ModelError):                 # not an eye of the record
        budget.margin_scan(record=rec, eye_result={}, os_codes=[32], shifts_ui=shifts, n_bits=1e7)
    with pytest.raises(ModelError):                 # an os code outside 0..63
        budget.margin_scan(record=rec, eye_result=eye, os_codes=[64], shifts_ui=shifts, n_bits=1e7)


# ------------------------------------------------------------------ read_map
def _plot_module():
    spec = importlib.util.spec_from_file_location("plot_bathtub",
                                                  ROOT / "scripts" / "plot_bathtub.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="module")
def pb():
    return _plot_module()


HEADER = "os_code,cs_code,shift_ui,ber,errors"


def _write(path, rows, header=HEADER):
    path.write_text("\n".join([header] + rows) + "\n")
    return path


def test_read_map_good(tmp_path, pb):
    shifts = {0: -0.3125, 32: 0.0, 63: 0.28}
    res = {7: {"ber": {0: 0.5, 32: 1e-20, 63: 2e-3}, "errors": {0: 5e6, 32: 1e-13, 63: 2e4}},
           3: {"ber": {0: 0.25, 32: 3e-9, 63: 0.5}, "errors": {0: 2.5e6, 32: 0.03, 63: 5e6}}}
    p = tmp_path / "margin_scan_tt.csv"
    scan.write_map(p, res, shifts)                  # what the bench writes
    m = pb.read_map(p)
    assert m["os"] == [3, 7] and m["cs"] == [0, 32, 63]
    assert m["shift"] == {0: pytest.approx(-0.3125), 32: 0.0, 63: pytest.approx(0.28)}
    assert m["ber"].shape == (2, 3)
    assert m["ber"][0].tolist() == pytest.approx([0.25, 3e-9, 0.5])
    assert m["ber"][1].tolist() == pytest.approx([0.5, 1e-20, 2e-3])


def test_read_map_missing_file(tmp_path, pb):
    with pytest.raises(SystemExit):
        pb.read_map(tmp_path / "nothing.csv")


@pytest.mark.parametrize("header", ["os_code,cs_code,shift_ui,ber",
                                    "cs_code,os_code,shift_ui,ber,errors", "",
                                    "os,cs,shift,ber,errors"])
def test_read_map_wrong_header(tmp_path, pb, header):
    p = _write(tmp_path / "m.csv", ["0,0,-0.1,0.5,5e6"], header=header)
    with pytest.raises(SystemExit):
        pb.read_map(p)


def test_read_map_empty_file(tmp_path, pb):
    p = tmp_path / "m.csv"
    p.write_text("")
    with pytest.raises(SystemExit):
        pb.read_map(p)


@pytest.mark.parametrize("row", ["0,x,0.0,1e-9,0.01", "0,32,inf,1e-9,0.01", "0,32,0.0,1.5,1.5e7",
                                 "0,32,0.0,-1e-9,0", "0,32", "0.5,32,0.0,1e-9,0.01",
                                 "0,32,0.0,abc,0.01"])
def test_read_map_garbled_row(tmp_path, pb, row):
    p = _write(tmp_path / "m.csv", ["0,0,-0.1,0.5,5e6", row])
    with pytest.raises(SystemExit):
        pb.read_map(p)


def test_read_map_incomplete_grid(tmp_path, pb):
    rows = ["0,0,-0.1,0.5,5e6", "0,32,0.0,1e-9,0.01", "1,0,-0.1,0.5,5e6"]
    with pytest.raises(SystemExit):
        pb.read_map(_write(tmp_path / "m.csv", rows))


def test_read_map_duplicate_row_is_an_incomplete_grid(tmp_path, pb):
    rows = ["0,0,-0.1,0.5,5e6", "0,32,0.0,1e-9,0.01", "1,0,-0.1,0.5,5e6", "1,0,-0.1,0.5,5e6"]
    with pytest.raises(SystemExit):
        pb.read_map(_write(tmp_path / "m.csv", rows))


@pytest.mark.parametrize("row", ["1,32,0.0,1e-9", "1,32,0.0,1e-9,0.01,7"])
def test_read_map_row_with_a_wrong_field_count_is_garbled(tmp_path, pb, row):
    rows = ["0,0,-0.1,0.5,5e6", "0,32,0.0,1e-9,0.01", "1,0,-0.1,0.5,5e6", row]
    with pytest.raises(SystemExit):
        pb.read_map(_write(tmp_path / "m.csv", rows))


def test_bathtub_code_with_no_lock_point_errs_and_ends_the_run():
    sh = {**SHIFTS, 40: None}
    r = budget.bathtub(**{**BASE, "shifts_ui": sh})
    assert r["ber"][40] == 0.5 and r["errors"][40] == BASE["n_bits"] / 2
    assert 40 not in r["free"] and r["hi_code"] == 39 and r["wall_pos"] is True


def test_read_map_takes_a_code_with_no_lock_point(tmp_path, pb):
    rows = ["0,0,nan,0.5,5e6", "0,32,0.0,1e-9,0.01", "1,0,nan,0.5,5e6", "1,32,0.0,1e-9,0.01"]
    m = pb.read_map(_write(tmp_path / "m.csv", rows))
    assert math.isnan(m["shift"][0]) and m["shift"][32] == 0.0

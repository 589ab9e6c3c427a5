"""Tests of the block record (model/params.py): a complete synthetic record
passes and round-trips through dump/load; a missing, unknown, wrongly kinded,
wrongly sized or non-finite entry is refused.

synthetic_record() is the record the model's tests build on (tests of
model/pda.py, budget.py and jtol.py import it): every value is made up for
the tests, in the units the schema names, not measured."""
from __future__ import annotations

import copy
import math

import numpy as np
import pytest

from model import params
from model.params import ParamsError, SCHEMA, dump, load, validate

UI = 125e-12


def staircase_pulse(cursors, *, dt_s, ui_s, ramp_ui, lead_ui, tail_ui):
    """A pulse that holds CURSORS[k] over UI k (after LEAD_UI of zero), with
    linear ramps of RAMP_UI centred on each UI boundary, then TAIL_UI of
    zero: sampled at any phase away from the ramps it gives the cursors
    exactly."""
    levels = [0.0] * lead_ui + list(cursors) + [0.0] * tail_ui
    n = int(round(len(levels) * ui_s / dt_s)) + 1
    t = np.arange(n) * dt_s / ui_s                     # in UI
    kp = [0.0]
    vp = [levels[0]]
    for k in range(1, len(levels)):
        kp += [k - ramp_ui / 2, k + ramp_ui / 2]
        vp += [levels[k - 1], levels[k]]
    kp.append(len(levels))
    vp.append(levels[-1])
    return np.interp(t, kp, vp)


def tanh_la(gain, vsat, *, v_span=0.6, points=241, offset_v=0.0):
    """A limiting characteristic vout = vsat tanh(gain (vin - offset) / vsat)."""
    x = np.linspace(-v_span, v_span, points)
    return x.tolist(), (vsat * np.tanh(gain * (x - offset_v) / vsat)).tolist()


def synthetic_record() -> dict:
    """A complete record of made-up values, one corner ("case")."""
    x, y = tanh_la(3.0, 0.36)
    pulse = staircase_pulse([0.02, -0.03, 0.40, 0.12, 0.03, -0.01], dt_s=1e-12, ui_s=UI,
                            ramp_ui=0.24, lead_ui=3, tail_ui=4)
    vt = [-0.2, -0.1, 0.0, 0.1, 0.2]
    ft = [3.40e9, 3.62e9, 3.86e9, 4.14e9, 4.50e9]
    iv = [-0.2, -0.1, 0.0, 0.1, 0.2]
    ph = [0.1, 0.3, 0.5, 0.7, 0.9]
    d, iup = 64 / 127, 15e-6
    return {
        "meta": {"corner": "case", "source": "case", "run": "tests/test_params.py synthetic_record",
                 "seed": -1, "temp_c": 25.0},
        "ring": {"band_hz": [3.0e9 + 0.12e9 * b for b in range(16)], "vhold_v": 0.0,
                 "tune_band": 7, "tune_vctrl_v": vt, "tune_f_hz": ft, "lock_vctrl_v": 0.05,
                 "kvco_hz_per_v": 2.8e9, "kcm_hz_per_v": 0.3e9, "stages": 4,
                 "stage_tail_a": 200e-6, "load_ohm": 2000.0, "swing_v": 0.3,
                 "slew_v_per_s": 4.0e9, "pair_noise_a2_per_hz": 1.7e-23},
        "filter": {"rz_ohm": 10e3, "cz_f": 5e-12, "c2_f": 50e-15, "ccm_f": 200e-15},
        "pll": {"up_a": iup, "dn_a": iup / 2, "idle_vctrl_v": iv,
                "idle_a": [2e-9 * v / 0.2 for v in iv], "hold_a": [0.1e-9] * 5,
                "pd_phase_ui": ph, "pd_current_a": [d * iup * (0.5 - p) for p in ph],
                "pd_zero_ui": 0.5},
        "fll": {"up_a": 28e-6, "dn_a": 28e-6, "idle_a": [0.0] * 5, "hold_a": [0.1e-9] * 5,
                "fd_offset_pct": [-8.0, -0.2, 0.2, 8.0],
                "fd_current_a": [-0.4e-6, -0.05e-6, 0.05e-6, 0.4e-6]},
        "hold": {"dvctrl_v_per_s": 100.0, "dvcm_v_per_s": 1000.0},
        "frontend": {"pulse_dt_s": 1e-12, "pulse_v": pulse.tolist(), "la_vin_v": x,
                     "la_vout_v": y,
                     "offset_code_v": [(k - 32) * 2.8e-3 + 0.4e-3 for k in range(64)],
                     "noise_vrms": 0.5e-3, "gain_dc": 0.85, "noise_la_in_vrms": 0.6e-3},
    }


def test_synthetic_record_is_valid_and_complete():
    rec = validate(synthetic_record())
    assert set(rec) == set(SCHEMA)
    for sec, keys in SCHEMA.items():
        assert set(rec[sec]) == set(keys)
    assert isinstance(rec["frontend"]["pulse_v"][0], float)


def test_dump_load_round_trip(tmp_path):
    rec = validate(synthetic_record())
    path = tmp_path / "rec.toml"
    dump(rec, path, header="a synthetic record\nfor a test")
    text = path.read_text()
    assert text.startswith("# a synthetic record\n# for a test\n")
    back = load(path)
    assert back == rec                     # floats written by repr: exact


def test_new_keys_are_in_the_schema():
    for sec, key in (("meta", "temp_c"), ("ring", "stages"), ("ring", "stage_tail_a"),
                     ("ring", "load_ohm"), ("ring", "swing_v"), ("ring", "slew_v_per_s"),
                     ("ring", "pair_noise_a2_per_hz"), ("frontend", "gain_dc"),
                     ("frontend", "noise_la_in_vrms")):
        assert key in SCHEMA[sec]


@pytest.mark.parametrize("sec,key", [("meta", "temp_c"), ("ring", "pair_noise_a2_per_hz"),
                                     ("frontend", "pulse_v"), ("pll", "pd_current_a")])
def test_missing_key_raises(sec, key):
    rec = synthetic_record()
    del rec[sec][key]
    with pytest.raises(ParamsError, match=f"missing {key}"):
        validate(rec)


def test_missing_section_and_unknown_section_raise():
    rec = synthetic_record()
    del rec["hold"]
    with pytest.raises(ParamsError, match="missing section"):
        validate(rec)
    rec = synthetic_record()
    rec["extra"] = {}
    with pytest.raises(ParamsError, match="unknown sections"):
        validate(rec)


def test_unknown_key_raises():
    rec = synthetic_record()
    rec["ring"]["kvco_guess"] = 1.0
    with pytest.raises(ParamsError, match="unknown keys"):
        validate(rec)


@pytest.mark.parametrize("sec,key,bad", [
    ("ring", "stages", 4.0),             # an int expected
    ("ring", "stages", True),            # a bool is not an int
    ("meta", "corner", ""),              # an empty string
    ("meta", "corner", 3),               # not a string
    ("ring", "kvco_hz_per_v", "4.7e9"),  # a number as text
    ("frontend", "pulse_v", 0.1),        # a list expected
])
def test_wrong_kind_raises(sec, key, bad):
    rec = synthetic_record()
    rec[sec][key] = bad
    with pytest.raises(ParamsError):
        validate(rec)


def test_wrong_length_raises():
    rec = synthetic_record()
    rec["ring"]["band_hz"] = rec["ring"]["band_hz"][:15]
    with pytest.raises(ParamsError, match="expected 16"):
        validate(rec)
    rec = synthetic_record()
    rec["frontend"]["offset_code_v"] = rec["frontend"]["offset_code_v"] + [0.0]
    with pytest.raises(ParamsError, match="expected 64"):
        validate(rec)
    rec = synthetic_record()
    rec["frontend"]["la_vout_v"] = rec["frontend"]["la_vout_v"][:-1]
    with pytest.raises(ParamsError, match="differ in length"):
        validate(rec)
    rec = synthetic_record()
    rec["pll"]["pd_phase_ui"] = [0.5]
    with pytest.raises(ParamsError):
        validate(rec)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_value_raises(bad):
    rec = synthetic_record()
    rec["filter"]["rz_ohm"] = bad
    with pytest.raises(ParamsError, match="finite"):
        validate(rec)
    rec = synthetic_record()
    rec["frontend"]["pulse_v"][100] = bad
    with pytest.raises(ParamsError, match="finite"):
        validate(rec)


def test_falling_axis_and_bad_source_raise():
    rec = synthetic_record()
    rec["pll"]["idle_vctrl_v"] = rec["pll"]["idle_vctrl_v"][::-1]
    with pytest.raises(ParamsError, match="must rise"):
        validate(rec)
    rec = synthetic_record()
    rec["meta"]["source"] = "guess"
    with pytest.raises(ParamsError, match="source"):
        validate(rec)


def test_load_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(ParamsError, match="no block record"):
        load(tmp_path / "none.toml")
    p = tmp_path / "bad.toml"
    p.write_text("[meta\ncorner = 'tt'\n")
    with pytest.raises(ParamsError, match="not TOML"):
        load(p)
    rec = synthetic_record()
    path = tmp_path / "rec.toml"
    dump(rec, path)
    text = path.read_text().replace("temp_c = 25.0\n", "")
    path.write_text(text)
    with pytest.raises(ParamsError, match="missing temp_c"):
        load(path)


def test_validate_does_not_change_its_input():
    rec = synthetic_record()
    before = copy.deepcopy(rec)
    validate(rec)
    assert rec == before
    assert params.SCHEMA["ring"]["stages"][0] == "int"


def margin_part_of(rec: dict) -> dict:
    """REC cut to MARGIN_KEYS."""
    return {sec: {k: copy.deepcopy(rec[sec][k]) for k in keys}
            for sec, keys in params.MARGIN_KEYS.items()}


def test_validate_part_takes_the_margin_keys_and_a_whole_record():
    rec = synthetic_record()
    part = margin_part_of(rec)
    got = params.validate_part(part, params.MARGIN_KEYS)
    assert set(got) == set(params.MARGIN_KEYS) and "hold" not in got
    assert got["fll"] == {"hold_a": [0.1e-9] * 5}
    whole = params.validate_part(rec, params.MARGIN_KEYS)
    assert whole == validate(rec)                       # every key there is checked alike
    # the eye and the margin read the same from the part as from the whole record
    from model import budget, pda
    e_part, e_whole = pda.eye(part), pda.eye(rec)
    assert e_part["height_v"] == e_whole["height_v"]
    m_part = budget.timing_margin(part, e_part, 32, None)
    m_whole = budget.timing_margin(rec, e_whole, 32, None)
    assert m_part["margin_ui"] == m_whole["margin_ui"]


@pytest.mark.parametrize("sec,key", [("ring", "kvco_hz_per_v"), ("pll", "pd_current_a"),
                                     ("fll", "hold_a"), ("frontend", "offset_code_v"),
                                     ("meta", "temp_c")])
def test_validate_part_refuses_a_missing_margin_key(sec, key):
    part = margin_part_of(synthetic_record())
    del part[sec][key]
    with pytest.raises(ParamsError, match=key):
        params.validate_part(part, params.MARGIN_KEYS)


def test_validate_part_refuses_garbled_input():
    rec = synthetic_record()
    for mutate in (lambda p: p["ring"].update(kvco_typo=1.0),        # unknown key
                   lambda p: p.update(extra={}),                      # unknown section
                   lambda p: p["pll"].update(idle_a=[1e-9] * 4),     # length against idle_vctrl_v
                   lambda p: p["fll"].update(hold_a=[1e-9] * 4),
                   lambda p: p["pll"].update(pd_phase_ui=[0.9, 0.7, 0.5, 0.3, 0.1]),  # falling
                   lambda p: p["ring"].update(swing_v=math.nan),
                   lambda p: p["meta"].update(source="guess"),
                   lambda p: p.pop("filter")):
        part = margin_part_of(rec)
        mutate(part)
        with pytest.raises(ParamsError):
            params.validate_part(part, params.MARGIN_KEYS)
    for keys in ({}, {"ring": ("no_such_key",)}, {"nosection": ()}):
        with pytest.raises(ParamsError):
            params.validate_part(margin_part_of(rec), keys)

"""The logic bench's own code (benches/logic.py): the reader of cocotb's
results, the facts, the figures, the case records; and one short case run
end to end through cocotb and Icarus (the reset test)."""
import copy
import json
import shutil

import pytest

from benches import logic as lb
from benches.common import BenchError
from model import acquire as aq
from model import params

RESULTS = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="reset_regs" classname="logic_cases" time="0.1"/>
    <testcase name="nominal" classname="logic_cases" time="3.1">
      <failure message="AssertionError: band 8, the record predicts 9"/>
    </testcase>
    <testcase name="logic_cases.out_of_band_high" classname="logic_cases" time="1.0"/>
    <testcase name="closed_loop" classname="logic_cases" time="0.0"><skipped/></testcase>
    <testcase name="pll_timeout" classname="logic_cases" time="0.2"><error message="crash"/></testcase>
  </testsuite>
</testsuites>
"""


def write(tmp_path, text, name="results.xml"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_results_counts_failures_errors_and_skips(tmp_path):
    res = lb.read_results(write(tmp_path, RESULTS))
    assert res == {"reset_regs": "pass", "nominal": "fail", "out_of_band_high": "pass",
                   "closed_loop": "skip", "pll_timeout": "fail"}


def test_results_missing_file_raises(tmp_path):
    with pytest.raises(BenchError):
        lb.read_results(tmp_path / "nothing.xml")


@pytest.mark.parametrize("text", ["<testsuites><testsuite>", "not xml at all",
                                  "<testsuites><testsuite name='x'/></testsuites>",
                                  "<testsuites><testcase classname='a'/></testsuites>"])
def test_results_garbled_or_empty_raises(tmp_path, text):
    with pytest.raises(BenchError):
        lb.read_results(write(tmp_path, text))


def all_pass():
    return {c: "pass" for c in lb.CASES}


def test_figures_all_pass():
    figs = lb.figures(all_pass(), {"unknown_output_bits": 0})
    assert figs == {"failures": 0, "cases": len(lb.CASES), "out_of_band_flagged": 1,
                    "reset_unknown_outputs": 0}
    assert figs["cases"] >= 6


def test_figures_count_a_failed_case_and_the_unknown_bits():
    res = all_pass()
    res["prbs7_errors"] = "fail"
    res["idle_relock"] = "fail"
    figs = lb.figures(res, {"unknown_output_bits": 3})
    assert figs["failures"] == 2 and figs["cases"] == len(lb.CASES)
    assert figs["reset_unknown_outputs"] == 3 and figs["out_of_band_flagged"] == 1


@pytest.mark.parametrize("which", lb.OUT_OF_BAND)
def test_out_of_band_needs_both_references(which):
    res = all_pass()
    res[which] = "fail"
    assert lb.figures(res, {"unknown_output_bits": 0})["out_of_band_flagged"] == 0
    res[which] = "skip"
    figs = lb.figures(res, {"unknown_output_bits": 0})
    assert figs["out_of_band_flagged"] == 0 and figs["cases"] == len(lb.CASES) - 1


def test_figures_missing_case_raises():
    res = all_pass()
    del res["nominal"]
    with pytest.raises(BenchError):
        lb.figures(res, {"unknown_output_bits": 0})


@pytest.mark.parametrize("facts", [{}, {"unknown_output_bits": -1},
                                   {"unknown_output_bits": "0"}, {"unknown_output_bits": True},
                                   {"unknown_output_bits": 1.5}])
def test_figures_garbled_reset_facts_raise(facts):
    with pytest.raises(BenchError):
        lb.figures(all_pass(), facts)


def test_facts_missing_or_garbled_raise(tmp_path):
    with pytest.raises(BenchError):
        lb.read_facts(tmp_path, "reset_regs")
    (tmp_path / "facts_reset_regs.json").write_text("{not json")
    with pytest.raises(BenchError):
        lb.read_facts(tmp_path, "reset_regs")
    (tmp_path / "facts_reset_regs.json").write_text(json.dumps({"unknown_output_bits": 0}))
    assert lb.read_facts(tmp_path, "reset_regs") == {"unknown_output_bits": 0}


def test_case_records_are_valid_and_up_to_date():
    """Every committed record validates, and the generator writes the same
    values (the files are generated: benches/logic.py --write-cases); the
    base record is beside them."""
    recs = lb.case_records()
    files = sorted(p.stem for p in lb.CASES_DIR.glob("*.toml"))
    assert files == sorted([*recs, lb.RECORD.stem])
    for name, (rec, _) in recs.items():
        assert params.load(lb.CASES_DIR / f"{name}.toml") == rec, name


def test_nominal_is_the_record_unchanged():
    base = params.load(lb.RECORD)
    nom = lb.nominal_record()
    prov = lb.record_provenance()
    assert base["meta"]["source"] == "schematic" and base["meta"]["corner"] == "tt"
    assert {k: v for k, v in nom.items() if k != "meta"} == \
        {k: v for k, v in base.items() if k != "meta"}
    assert nom["meta"]["source"] == "case" and nom["meta"]["seed"] == base["meta"]["seed"]
    assert prov["commit"] in nom["meta"]["run"] and base["meta"]["run"] in nom["meta"]["run"]
    assert prov["corner"] == "tt" and prov["seed"] == str(base["meta"]["seed"])


def _without(rec, section, key):
    out = copy.deepcopy(rec)
    del out["meta"]
    del out[section][key]
    return out


def test_moved_cases_move_what_they_say():
    """Each moved case differs from the nominal record in its one thing
    only, and that thing follows its rule."""
    recs = {k: v[0] for k, v in lb.case_records().items()}
    nom = recs["nominal_tt"]
    plan = lb.case_plan(nom)
    moved = {"offset_beyond_reach": ("frontend", "offset_code_v"),
             "fll_idle_offset": ("fll", "idle_a"), "hold_drift_fast": ("hold", "dvctrl_v_per_s")}
    for name, (sec, key) in moved.items():
        assert _without(recs[name], sec, key) == _without(nom, sec, key), name
    low = copy.deepcopy(recs["bands_low"])
    for key in ("band_hz", "tune_f_hz"):
        assert low["ring"][key] == pytest.approx([f * plan["bands_low_scale"]
                                                  for f in nom["ring"][key]], rel=1e-12)
        low["ring"][key] = nom["ring"][key]
    del low["meta"]
    assert low == {k: v for k, v in nom.items() if k != "meta"}
    # offset_beyond_reach: one shift, the lowest offset above the margin: no code splits
    off, off0 = recs["offset_beyond_reach"]["frontend"]["offset_code_v"], \
        nom["frontend"]["offset_code_v"]
    shift = plan["offset_shift_v"]
    assert [a - b for a, b in zip(off, off0)] == pytest.approx([shift] * 64, abs=1e-12)
    assert min(off) >= lb.OFFSET_MARGIN_V and min(off) - lb.OFFSET_SHIFT_STEP_V < lb.OFFSET_MARGIN_V
    assert aq.expected_offset_code(offset_code_v=off) is None
    # fll_idle_offset: the idle current cancels the detector at FLL_SETTLE_PCT
    fll = recs["fll_idle_offset"]["fll"]
    i_fd = aq.fd_current_a(fd_offset_pct_table=fll["fd_offset_pct"],
                           fd_current_a_table=fll["fd_current_a"], offset_pct=lb.FLL_SETTLE_PCT)
    assert fll["idle_a"] == [plan["fll_idle_a"]] * len(nom["fll"]["idle_a"])
    assert plan["fll_idle_a"] == pytest.approx(-i_fd, rel=5e-3)
    # bands_low: the search's code one below the band it keeps, beyond doubt
    bands = recs["bands_low"]["ring"]["band_hz"]
    b = plan["bands_low_band"]
    assert b == plan["band"] + 1
    assert aq.expected_band(band_hz=bands, f_target_hz=4e9) == b
    assert lb.search_code(band_hz=bands, f_target_hz=4e9) == b - 1
    # hold_drift_fast: after the idle the ring is RELOCK_SLOW_PCT or more slow in every band
    pl = aq.Plant(record=recs["hold_drift_fast"], f_bit_hz=8e9, ui_s=125e-12, substep_s=125e-12,
                  seed=0, prbs_order=7, phase_bins=64)
    dv = recs["hold_drift_fast"]["hold"]["dvctrl_v_per_s"] * lb.RELOCK_IDLE_S
    for band in plan["band_outcomes"]:
        v0 = aq.lock_vctrl_for_v(plant=pl, band=band, f_ring_hz=4e9)
        assert pl.ring_hz(band, v0) == pytest.approx(4e9, rel=1e-9)
        slow = 100 * (1 - pl.ring_hz(band, v0 + dv) / 4e9)
        assert slow == pytest.approx(plan["drift_slow_pct"][band], abs=1e-6)
        assert slow > lb.RELOCK_SLOW_PCT - 0.01
    assert min(plan["drift_slow_pct"].values()) == pytest.approx(lb.RELOCK_SLOW_PCT, abs=0.01)
    for name, rec in recs.items():
        assert rec["meta"]["source"] == "case" and rec["meta"]["run"]


def test_descriptions_name_the_plans_figures():
    plan = lb.case_plan(lb.nominal_record())
    d = lb.case_descriptions(plan)
    assert list(d) == list(lb.CASES)
    assert f"band {plan['band']}" in d["nominal"] and f"code {plan['os_code']}" in d["nominal"]
    assert f"{plan['ref_high_hz'] / 1e6:.1f} MHz" in d["out_of_band_high"]
    assert f"{plan['ref_low_hz'] / 1e6:.1f} MHz" in d["out_of_band_low"]
    assert f"band {plan['bands_low_band']}" in d["bands_low"]
    assert f"{plan['fll_idle_a'] * 1e6:.2f} uA" in d["fll_timeout"]
    assert f"{plan['drift_v_per_s'] * 1e-3:.2f} mV/us" in d["relock_timeout"]


# ----------------------------------------------------- the rules' known answers
def test_bands_low_scale_known_answer():
    s = lb.bands_low_scale(f_below_hz=3.9e9, f_above_hz=4.1e9, target_hz=4e9, share=0.25)
    assert s == pytest.approx(4e9 / 4.05e9, rel=1e-12)
    assert s * 4.1e9 - 4e9 == pytest.approx(0.25 * s * 0.2e9, rel=1e-9)
    for bad in (dict(f_below_hz=4.1e9, f_above_hz=3.9e9, share=0.25),
                dict(f_below_hz=3.9e9, f_above_hz=4.1e9, share=0.5)):
        with pytest.raises(BenchError):
            lb.bands_low_scale(target_hz=4e9, **bad)


def test_search_code_known_answer():
    bands = [3.0e9 + 0.1e9 * k for k in range(16)]        # band 10 at 4.0 GHz
    assert lb.search_code(band_hz=bands, f_target_hz=4.0e9) == 10
    assert lb.search_code(band_hz=bands, f_target_hz=3.99e9) == 9
    assert lb.search_code(band_hz=bands, f_target_hz=9e9) == 15
    assert lb.search_code(band_hz=bands, f_target_hz=1e9) == 0


def counts_with(**at):
    x = [100.0 + 4 * k for k in range(16)]
    for k, v in at.items():
        x[int(k[1:])] = v
    return x


def test_band_outcomes_known_answers():
    # band 7 counts 128 exactly: no doubt anywhere
    assert lb.band_outcomes(exact_counts=counts_with(), target=128) == {7}
    # bands 7 and 8 at 125.53 and 129.89 (distances 2.47, 1.89): a tie at 2 can pick 7
    assert lb.band_outcomes(exact_counts=counts_with(b7=125.53, b8=129.89), target=128) == {7, 8}
    # distances 3.7 and 1.1: 8 whatever the readings; in the other order 7
    assert lb.band_outcomes(exact_counts=counts_with(b7=124.3, b8=129.1), target=128) == {8}
    assert lb.band_outcomes(exact_counts=counts_with(b7=126.9, b8=131.7), target=128) == {7}
    # the trial band 8 at 128.4 (read 128: kept, or 129: not): two codes, 8 or 7
    got = lb.band_outcomes(exact_counts=counts_with(b7=125.0, b8=128.4, b9=133.0), target=128)
    assert got == {8}
    got = lb.band_outcomes(exact_counts=counts_with(b7=126.5, b8=128.4, b9=133.0), target=128)
    assert got == {7, 8}
    with pytest.raises(BenchError):
        lb.band_outcomes(exact_counts=[128.0] * 15, target=128)
    with pytest.raises(BenchError):
        lb.band_outcomes(exact_counts=counts_with(b3=float("nan")), target=128)


def test_out_of_band_references_known_answer():
    bands = [2.7e9 + 0.14e9 * k for k in range(16)]       # 2.70 .. 4.80 GHz
    assert lb.out_of_band_ref_hz(band_hz=bands, side="high", margin=0.2, ratio=32) == \
        pytest.approx(180e6)
    assert lb.out_of_band_ref_hz(band_hz=bands, side="low", margin=0.2, ratio=32) == \
        pytest.approx(67.5e6)
    with pytest.raises(BenchError):
        lb.out_of_band_ref_hz(band_hz=bands, side="up", margin=0.2, ratio=32)


def test_offset_shift_known_answers():
    assert lb.offset_shift_v(offset_code_v=[-0.122, 0.09], margin_v=0.02, step_v=0.01) == \
        pytest.approx(0.15)
    assert lb.offset_shift_v(offset_code_v=[-0.073, 0.07], margin_v=0.02, step_v=0.01) == \
        pytest.approx(0.10)
    assert lb.offset_shift_v(offset_code_v=[0.05, 0.07], margin_v=0.02, step_v=0.01) == \
        pytest.approx(0.01)


def test_case_plan_refuses_a_record_its_rules_cannot_hold():
    nom = lb.nominal_record()
    narrow = copy.deepcopy(nom)
    narrow["fll"]["fd_offset_pct"] = [-3.0, -1.0, 1.0, 3.0]     # FLL_SETTLE_PCT not 1 % inside
    narrow["fll"]["fd_current_a"] = [-1e-6, -0.5e-6, 0.5e-6, 1e-6]
    with pytest.raises(BenchError):
        lb.case_plan(params.validate(narrow))
    top = copy.deepcopy(nom)
    top["ring"]["band_hz"] = [f * 0.5 for f in nom["ring"]["band_hz"]]   # 4 GHz above band 15
    with pytest.raises(BenchError):
        lb.case_plan(params.validate(top))
    split = copy.deepcopy(nom)
    split["frontend"]["offset_code_v"] = [0.01] * 64
    with pytest.raises(BenchError):
        lb.case_plan(params.validate(split))


# ------------------------------------------------------------ the base record
def test_import_record_copies_and_names_its_run(tmp_path):
    dest = tmp_path / "record_tt.toml"
    lb.import_record(lb.RECORD, "HEAD", dest=dest)
    assert params.load(dest) == params.load(lb.RECORD)
    prov = lb.record_provenance(dest)
    base = params.load(lb.RECORD)
    assert prov["command"] == base["meta"]["run"] and prov["corner"] == "tt"
    assert prov["seed"] == str(base["meta"]["seed"]) and len(prov["commit"]) >= 7
    nom = lb.nominal_record(dest)
    assert {k: v for k, v in nom.items() if k != "meta"} == \
        {k: v for k, v in base.items() if k != "meta"}
    assert prov["commit"] in nom["meta"]["run"] and str(dest) in nom["meta"]["run"]


def test_import_record_refuses_what_is_not_a_measured_tt_record(tmp_path):
    dest = tmp_path / "record_tt.toml"
    with pytest.raises(BenchError):          # a case, not a bench's record
        lb.import_record(lb.CASES_DIR / "nominal_tt.toml", "HEAD", dest=dest)
    slow = params.load(lb.RECORD)
    slow["meta"]["corner"] = "slow"
    params.dump(slow, tmp_path / "slow.toml", header="block record of corner slow")
    with pytest.raises(BenchError):
        lb.import_record(tmp_path / "slow.toml", "HEAD", dest=dest)
    with pytest.raises(BenchError):          # no such commit
        lb.import_record(lb.RECORD, "0123456789abcdef0123456789abcdef01234567", dest=dest)
    with pytest.raises(params.ParamsError):
        lb.import_record(tmp_path / "none.toml", "HEAD", dest=dest)
    (tmp_path / "garbled.toml").write_text("[meta\ncorner = ")
    with pytest.raises(params.ParamsError):
        lb.import_record(tmp_path / "garbled.toml", "HEAD", dest=dest)
    assert not dest.exists()


def test_provenance_missing_or_garbled_raises(tmp_path):
    with pytest.raises(BenchError):
        lb.record_provenance(tmp_path / "none.toml")
    text = lb.RECORD.read_text()
    p = tmp_path / "r.toml"
    p.write_text("\n".join(ln for ln in text.splitlines() if not ln.startswith("# commit:")))
    with pytest.raises(BenchError):
        lb.record_provenance(p)
    with pytest.raises(BenchError):
        lb.nominal_record(p)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_reset_case_end_to_end(tmp_path):
    """The reset test through cocotb and Icarus: the runner's results are
    read back, the facts file written, no output bit unknown."""
    res = lb.read_results(lb.run_tests(tmp_path, "reset_regs", {}))
    assert res["reset_regs"] == "pass"
    assert lb.read_facts(tmp_path, "reset_regs")["unknown_output_bits"] == 0


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_relock_window_that_leaves_the_table_is_a_lower_bound(tmp_path):
    """benches/logic_tb/logic_cases.py relock_stops_outside_table: the ring
    beyond the fd table when the relock time-out (128 reference cycles of
    8 ns) hands it to the FLL, so the stop comes about 1.024 us after the
    first edge, not at the window's end (1.2 us) nor at its start."""
    res = lb.read_results(lb.run_tests(tmp_path, "relock_stops_outside_table",
                                       {"USLOCK_STOP_CASE": "1"}))
    assert res["relock_stops_outside_table"] == "pass", (tmp_path / "sim.log").read_text()[-3000:]
    facts = lb.read_facts(tmp_path, "relock_stops_outside_table")
    assert 1.0e-6 < facts["relock_min_s"] < 1.1e-6


def test_every_test_of_the_module_is_listed():
    ok = {c: "pass" for c in lb.CASES} | {"closed_loop": "skip", "relock_stops_outside_table": "skip"}
    lb.check_listed(ok)
    with pytest.raises(BenchError):
        lb.check_listed(dict(ok, new_case="pass"))


def test_the_module_holds_no_test_the_bench_does_not_list():
    import re
    from pathlib import Path
    src = (Path(lb.__file__).parent / "logic_tb" / "logic_cases.py").read_text()
    names = re.findall(r"@cocotb\.test\([^\n]*\)\s*\nasync def (\w+)", src)
    assert names and set(names) <= set(lb.CASES) | set(lb.HARNESS_TESTS), \
        sorted(set(names) - set(lb.CASES) - set(lb.HARNESS_TESTS))

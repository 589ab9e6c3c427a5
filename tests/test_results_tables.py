"""scripts/results_tables.py: the generated tables from a sign-off run."""
import importlib.util
import json
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("results_tables", ROOT / "scripts" / "results_tables.py")
rt = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rt)

LIMITS = {"spec": [
    {"name": "energy", "figure": "lane.energy", "max": 4.5, "unit": "pJ/bit", "about": "energy a bit"},
    {"name": "margin", "figure": "model.m", "min": 0.2, "unit": "UI", "about": "margin words",
     "stretch": True}]}


def _run(tmp_path, values=None, table=True, logs=True, faults=True):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    vals = values if values is not None else (
        "row,where,value,unit,netlist\nenergy,tt,0.631,pJ/bit,schematic\n"
        "margin,fast,0.33,UI,schematic\nmargin,tt,0.45,UI,schematic\n"
        "margin,slow,0.48,UI,schematic\n")
    (run / "spec" / "values.csv").write_text(vals)
    (run / "report.json").write_text(json.dumps({"verdict": "open", "checks": {
        "spec": {"items": [{"name": "energy", "status": "pass", "text": "0.631 pJ/bit"}]},
        "faults": {"items": [{"name": "f1", "status": "pass", "text": "caught by spec:energy"}]}}}))
    if table:
        (run / "spec" / "table.md").write_text(
            "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
            "| energy a bit | at most 4.5 | 0.631 | pJ/bit | tt | 0.631 | 0.631 | met on the schematic |\n"
            "| margin words | at least 0.2 | 0.33 | UI | fast | 0.33 | 0.48 | met on the schematic (stretch) |\n")
    if logs:
        for b, r, cpu in (("lane", "tt", 927.4), ("lane", "slow", 935.0), ("model", "tt_wscale_2.0", 159.0),
                          ("model", "tt", 333.0)):
            (run / "spec" / b / r).mkdir(parents=True, exist_ok=True)
            (run / "spec" / b / r / "command.log").write_text(f"x = 1\ncpu_s = {cpu}\n")
    if faults:
        d = run / "faults" / "f1" / "run" / "spec" / "lane" / "tt"
        d.mkdir(parents=True)
        (d / "command.log").write_text("cpu_s = 12.0\n")
    return run


def _tables(run, monkeypatch, tmp_path):
    lim = tmp_path / "limits.toml"
    lim.write_text("")
    monkeypatch.setattr(rt, "LIMITS", lim)
    monkeypatch.setattr(rt.tomllib, "loads", lambda _: LIMITS)
    return rt.tables(run, "CI run of test")


def test_known_tables(tmp_path, monkeypatch):
    t = _tables(_run(tmp_path), monkeypatch, tmp_path)
    rows = t["rows"].splitlines()
    assert "| energy | <= 4.5 pJ/bit | tt: 0.631 pJ/bit | met | schematic | energy a bit |" in rows
    # corners in tt, slow, fast order whatever the file's order; the stretch row's verdict from table.md
    assert ("| margin (stretch) | >= 0.2 UI | tt: 0.45 / slow: 0.48 / fast: 0.33 UI | "
            "met on the schematic (stretch) | schematic | margin words |") in rows
    assert "| f1 | yes | caught by spec:energy |" in t["faults"]
    cost = t["cost"].splitlines()
    assert "| bench | tt | slow | tt_wscale_2.0 |" in cost
    assert "| lane | 927 | 935 | - |" in cost and "| model | 333 | - | 159 |" in cost
    assert "| fault f1 (lane) | 12 | - | - |" in cost
    assert "All row runs: 2354 CPU s; the faults' runs: 12 CPU s." in cost


def test_where_order_both_ways():
    got = sorted(["fast", "tt wscale=2.0", "slow", "tt"], key=rt._where_order)
    assert got == ["tt", "slow", "fast", "tt wscale=2.0"]
    assert sorted(["tt", "fast"], key=rt._where_order) == sorted(["fast", "tt"], key=rt._where_order)


@pytest.mark.parametrize("kw", [
    {"values": "row,where,value,unit,netlist\nenergy,tt,abc,pJ/bit,schematic\n"},
    {"values": "row,where,value,unit,netlist\nenergy,tt,0.6,pJ/bit,schematic\n"},   # margin missing
    {"values": "row,value\nenergy,1\n"},
    {"table": False},
    {"logs": False},
    {"faults": False},
])
def test_missing_or_garbled_input_fails(tmp_path, monkeypatch, kw):
    with pytest.raises(rt.TableError):
        _tables(_run(tmp_path, **kw), monkeypatch, tmp_path)


def test_a_log_without_cpu_fails(tmp_path, monkeypatch):
    run = _run(tmp_path)
    (run / "spec" / "lane" / "tt" / "command.log").write_text("x = 1\n")
    with pytest.raises(rt.TableError, match="no cpu_s"):
        _tables(run, monkeypatch, tmp_path)


def test_replace_between_markers():
    text = "a\n<!-- generated: rows -->\nold\n<!-- generated: end -->\nb\n"
    got = rt.replace_between(text, "rows", "NEW")
    assert got.startswith("a\n<!-- generated: rows -->\n") and "NEW\n<!-- generated: end -->\nb\n" in got
    assert "old" not in got
    with pytest.raises(rt.TableError):
        rt.replace_between("no markers", "rows", "NEW")
    with pytest.raises(rt.TableError):
        rt.replace_between("<!-- generated: rows -->\nno end", "rows", "NEW")


def test_every_locked_row_has_words_and_a_limit_form():
    lim = tomllib.loads((ROOT / "signoff" / "uslock.limits.toml").read_text())
    for s in lim["spec"]:
        assert s.get("about"), s["name"]
        assert rt.limit_text(s)

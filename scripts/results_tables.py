"""The README's and the datasheet's generated tables, from one sign-off run.

    python3 scripts/results_tables.py --run build/signoff/uslock --name "CI run of 42e1e09" \
        [--write README.md docs/datasheet.md]

Reads the run's spec/values.csv (every row's value at every corner it was
judged at), report.json (each row's and each fault's verdict and text) and
each bench run's log spec/BENCH/CORNER/command.log and each fault's
faults/NAME/run/spec/BENCH/CORNER/command.log (its `cpu_s = N` line),
and the locked limits file for each row's limit and words. Prints three
tables, or with --write replaces each between its markers in each file
named:

    <!-- generated: rows -->      every row: its value at each corner, limit, verdict, source
    <!-- generated: faults -->    every planted fault: the sign-off's words
    <!-- generated: cost -->      each bench run's CPU seconds at each corner

(each ended by `<!-- generated: end -->`). The tables say which run made
them (--name). A missing file, a row of the limits file with no value in
the run, a garbled number or a missing marker raises; nothing is filled in.
"""
from __future__ import annotations

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "uslock.limits.toml"
CORNERS = ("tt", "slow", "fast")
SOURCE = {"schematic": "schematic", "configured": "the bench's own command"}


class TableError(RuntimeError):
    """The run cannot give the tables."""


def _num(text: str, what: str) -> float:
    try:
        v = float(text)
    except (TypeError, ValueError) as exc:
        raise TableError(f"{what}: not a number: {text!r}") from exc
    if not math.isfinite(v):
        raise TableError(f"{what}: not finite: {text!r}")
    return v


def _existing(path: Path) -> Path:
    p = Path(path)
    if not p.is_file():
        raise TableError(f"missing {p}")
    return p


def read_values(path: Path) -> dict:
    """{row: {where: (value, unit, netlist)}} from values.csv."""
    p = _existing(path)
    with open(p, newline="") as fh:
        rd = csv.DictReader(fh)
        need = {"row", "where", "value", "unit", "netlist"}
        if not rd.fieldnames or not need <= set(rd.fieldnames):
            raise TableError(f"{p}: columns {rd.fieldnames}, expected {sorted(need)}")
        out: dict = {}
        for ln in rd:
            v = _num(ln["value"], f"{p}: {ln['row']} at {ln['where']}")
            out.setdefault(ln["row"], {})[ln["where"]] = (v, ln["unit"], ln["netlist"])
    if not out:
        raise TableError(f"{p}: no values")
    return out


def read_report(path: Path) -> dict:
    p = _existing(path)
    try:
        r = json.loads(p.read_text())
        spec = {it["name"]: it for it in r["checks"]["spec"]["items"]}
        faults = r["checks"].get("faults", {}).get("items", [])
    except (json.JSONDecodeError, KeyError, TypeError) as exc:
        raise TableError(f"{p}: not a sign-off report ({exc!r})") from exc
    return {"spec": spec, "faults": faults, "verdict": r.get("verdict")}


def read_table(path: Path) -> dict:
    """{row's words (its `about`): status} from the sign-off's spec/table.md,
    which also holds the stretch rows that report.json's spec items leave
    out."""
    p = _existing(path)
    lines = [ln for ln in p.read_text().splitlines() if ln.startswith("|")]
    if len(lines) < 3 or "Status" not in lines[0]:
        raise TableError(f"{p}: not the sign-off's table")
    head = [x.strip() for x in lines[0].strip("|").split("|")]
    k = head.index("Status")
    out = {}
    for ln in lines[2:]:
        cells = [x.strip() for x in ln.strip("|").split("|")]
        if len(cells) != len(head):
            raise TableError(f"{p}: a row of {len(cells)} cells: {ln[:60]!r}")
        out[cells[0]] = cells[k]
    return out


def bench_costs(spec_dir: Path) -> dict:
    """{bench: {run (corner, or corner with its wire scale): cpu_s}} from each
    spec/BENCH/RUN/command.log; a log without a cpu_s line raises."""
    d = Path(spec_dir)
    if not d.is_dir():
        raise TableError(f"missing {d}")
    out: dict = {}
    for log in sorted(d.glob("*/*/command.log")):
        bench, run = log.parent.parent.name, log.parent.name
        m = re.findall(r"^cpu_s = ([-+0-9.eE]+)\s*$", log.read_text(errors="replace"), re.M)
        if not m:
            raise TableError(f"{log}: no cpu_s line")
        out.setdefault(bench, {})[run] = _num(m[-1], f"{log} cpu_s")
    if not out:
        raise TableError(f"{d}: no bench logs")
    return out


def limit_text(spec: dict) -> str:
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f">= {spec['min']:g}"
    if "max" in spec:
        return f"<= {spec['max']:g}"
    return "printed"


def _where_order(where: str) -> tuple:
    """tt, slow, fast first, each before its wire-scaled runs ('tt wscale=2.0'
    in values.csv, 'tt_wscale_2.0' as a run folder)."""
    base = re.split(r"[ _]", where, maxsplit=1)[0]
    return (where != base, CORNERS.index(base) if base in CORNERS else len(CORNERS), where)


def rows_table(limits: dict, values: dict, report: dict, table: dict, name: str) -> str:
    lines = [f"Every row of the specification, from the {name} (values.csv of its sign-off). "
             "The netlist column is the sign-off's: schematic where the bench simulates the "
             "cells from their SPICE netlists (no layout is extracted), the bench's own "
             "command otherwise; whether a figure is a transistor figure or the model's on "
             "the block record of the same run, the row's words say.",
             "", "| row | limit | value by corner | verdict | netlist (the sign-off's) | about |",
             "|---|---|---|---|---|---|"]
    for s in limits["spec"]:
        row = s["name"]
        if row not in values:
            raise TableError(f"row {row}: no value in the run")
        got = values[row]
        unit = next(iter(got.values()))[1]
        vals = " / ".join(f"{w}: {got[w][0]:g}" for w in sorted(got, key=_where_order))
        src = sorted({SOURCE.get(v[2], v[2]) for v in got.values()})
        item = report["spec"].get(row)
        if item is not None:
            verdict = {"pass": "met", "fail": "not met"}.get(item["status"], item["status"])
        elif s.get("about") in table:
            verdict = table[s["about"]]
        else:
            raise TableError(f"row {row}: neither in the report nor in the sign-off's table")
        kind = " (stretch)" if s.get("stretch") else ""
        lines.append(f"| {row}{kind} | {limit_text(s)} {unit} | {vals} {unit} | {verdict} | "
                     f"{', '.join(src)} | {s.get('about', '')} |")
    return "\n".join(lines)


def faults_table(report: dict, name: str) -> str:
    if not report["faults"]:
        raise TableError("the report holds no fault")
    lines = [f"The planted faults in the {name}, the sign-off's words:", "",
             "| fault | caught | the sign-off's words |", "|---|---|---|"]
    for f in report["faults"]:
        lines.append(f"| {f['name']} | {'yes' if f['status'] == 'pass' else 'no'} | "
                     f"{f['text']} |")
    return "\n".join(lines)


def fault_costs(faults_dir: Path) -> dict:
    """{'fault NAME (BENCH)': {run: cpu_s}} of each fault's reruns
    (faults/NAME/run/spec/BENCH/RUN/command.log); none there raises."""
    d = Path(faults_dir)
    if not d.is_dir():
        raise TableError(f"missing {d}")
    out = {}
    for f in sorted(p for p in d.iterdir() if p.is_dir()):
        for bench, runs in bench_costs(f / "run" / "spec").items():
            out[f"fault {f.name} ({bench})"] = runs
    if not out:
        raise TableError(f"{d}: no fault runs")
    return out


def cost_table(costs: dict, name: str, fcosts: dict | None = None) -> str:
    fcosts = fcosts or {}
    runs = sorted({r for b in (*costs.values(), *fcosts.values()) for r in b}, key=_where_order)
    lines = [f"CPU seconds of each bench run (its `cpu_s` line: the bench and every "
             f"simulator it waited for), {name}:", "",
             "| bench | " + " | ".join(runs) + " |", "|---|" + "---|" * len(runs)]
    for b in sorted(costs):
        lines.append(f"| {b} | " + " | ".join(
            f"{costs[b][r]:.0f}" if r in costs[b] else "-" for r in runs) + " |")
    for b in fcosts:
        lines.append(f"| {b} | " + " | ".join(
            f"{fcosts[b][r]:.0f}" if r in fcosts[b] else "-" for r in runs) + " |")
    total = sum(v for b in costs.values() for v in b.values())
    ftotal = sum(v for b in fcosts.values() for v in b.values())
    lines += ["", f"All row runs: {total:.0f} CPU s; the faults' runs: {ftotal:.0f} CPU s."]
    return "\n".join(lines)


def replace_between(text: str, key: str, body: str, path: str = "") -> str:
    start = f"<!-- generated: {key} -->"
    end = "<!-- generated: end -->"
    i = text.find(start)
    if i < 0:
        raise TableError(f"{path}: no marker {start}")
    j = text.find(end, i)
    if j < 0:
        raise TableError(f"{path}: no {end} after {start}")
    note = ("<!-- made by scripts/results_tables.py; do not edit by hand -->\n")
    return text[:i] + start + "\n" + note + body + "\n" + text[j:]


def tables(run: Path, name: str) -> dict:
    limits = tomllib.loads(LIMITS.read_text())
    run = Path(run)
    values = read_values(run / "spec" / "values.csv")
    report = read_report(run / "report.json")
    table = read_table(run / "spec" / "table.md")
    return {"rows": rows_table(limits, values, report, table, name),
            "faults": faults_table(report, name),
            "cost": cost_table(bench_costs(run / "spec"), name, fault_costs(run / "faults"))}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", required=True, help="the sign-off's out folder (build/signoff/uslock)")
    ap.add_argument("--name", required=True, help='the run, as the tables name it ("CI run of X")')
    ap.add_argument("--write", nargs="*", default=None, help="files whose marked tables to replace")
    a = ap.parse_args(argv)
    t = tables(Path(a.run), a.name)
    if a.write is None:
        for k in ("rows", "faults", "cost"):
            print(t[k] + "\n")
        return 0
    for f in a.write:
        p = Path(f)
        text = p.read_text()
        for k in ("rows", "faults", "cost"):
            if f"<!-- generated: {k} -->" in text:
                text = replace_between(text, k, t[k], f)
        if "<!-- generated: " not in text:
            raise TableError(f"{f}: no generated table marker")
        p.write_text(text)
        print(f"written: {f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as exc:
        print(f"results_tables: FAILED: {exc}", file=sys.stderr)
        sys.exit(2)

"""Command bench `flow`: the lane's logic (rtl/*.sv, top uslock_ctrl)
through the kit's stock OpenROAD flow for asap7, then OpenSTA on the routed
design.

Run: python3 -m benches.flow            (the flow, then the timing: no
                                         corners, its rows sit at tt)
     python3 -m benches.flow --sta-only  (designing: time the routed design
                                         that the last run left in the same
                                         folder, without running the flow)

1. flow/run.sh runs OpenROAD-flow-scripts ($FLOW_HOME) with flow/config.mk
   and flow/uslock.sdc into $SIGNOFF_DIR/flow (build/runs/flow when
   SIGNOFF_DIR is unset), emptied first: synthesis (Yosys, slang, the slow
   library), floorplan, place, clock tree, route, and the final stage (the
   routed database, its netlist 6_final.v and OpenRCX's 6_final.spef). The
   flow's `make lvs` fails as installed: this bench does not run it, and
   says so in its output.
2. OpenSTA (`sta`), one session a corner with only that corner's Liberty
   loaded (slow: the platform's WC_NLDM_LIB_FILES, fast: BC_NLDM_LIB_FILES,
   as the flow's own make prints them), on 6_final.v and 6_final.spef, with
   flow/uslock.sdc, clocks propagated, and a derate of DERATE_PCT on cell
   and net delays, early (1 - d) and late (1 + d), on clock and data paths.
   Each session prints its units, its clocks (report_clock_properties), its
   worst setup and hold slack (report_worst_slack -max / -min, every path
   group, recovery and removal included), check_setup's warnings, and
   writes the constraints as it applied them (write_sdc), from which the
   derate is read back.
3. The detailed router's own report of the final route (5_route_drc.rpt)
   gives route_violations; its count must agree with the router's last
   "Number of violations" in its log.

Prints, as `name = number`: setup_slack_slow_ns, setup_slack_fast_ns,
hold_slack_slow_ns, hold_slack_fast_ns (OpenSTA's worst slacks, in ns),
route_violations (markers), derate_pct (the smallest derate that OpenSTA
wrote back for cells and nets, early and late, over both sessions),
fast_clock_period_ns (the shortest clock period that OpenSTA reports, in
ns), and for information cells and area_um2 (the flow's final metrics:
instances and their area), flow_wall_s, flow_cpu_s (the flow's own wall
and CPU seconds), sta_cpu_s and cpu_s (this bench's CPU seconds, the flow
and OpenSTA included). The unit of every time comes from OpenSTA's own
report_units, not from an assumption.

Any missing report, unparsed line, tool error, crash or time-out exits
non-zero with its reason: never a pass, a zero or a skip.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

from benches import slots
from benches.common import ROOT, BenchError, cpu_report_at_exit, cpu_seconds, figure, run_dir

FLOW_DIR = ROOT / "flow"
RUN_SH = FLOW_DIR / "run.sh"
SDC = FLOW_DIR / "uslock.sdc"
DESIGN = "uslock_ctrl"
PLATFORM = "asap7"
VARIANT = "base"
# the on-chip-variation derate that the specification asks for
DERATE_PCT = 5.0
# the corners: each session loads only its own Liberty (the platform's lists)
CORNER_LIBS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
# the clocks the SDC defines, each of which OpenSTA must report
CLOCKS = ("ck2g", "word", "ref")
# limits by count of seconds, generous: the flow took 9 to 13 minutes of
# wall time on 2 threads (docs/flow.md)
FLOW_TIMEOUT_S = 3600
STA_TIMEOUT_S = 900
# the machine's simulator slots (benches/slots.py) the flow takes: its
# threads (flow/config.mk NUM_CORES), OpenSTA one; first of every bench's
# requests, since the flow is one of the sign-off's longest runs
FLOW_SLOTS = 2
FLOW_PRIORITY = 50
# check_setup's lines that void a timing run: registers without a clock,
# combinational loops, generated clocks it cannot trace, several clocks on
# one register pin
CHECK_SETUP_FATAL = ("unclocked", "loop", "generated clock", "multiple clocks")

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_UNIT_SCALE = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}


# ------------------------------------------------------------------ parsers
def section(text: str, name: str) -> str:
    """The lines the STA script printed between '@@begin NAME' and
    '@@end NAME'; raises when either marker is missing or repeated."""
    begins = [m.end() for m in re.finditer(rf"^@@begin {re.escape(name)}\s*$", text, re.M)]
    ends = [m.start() for m in re.finditer(rf"^@@end {re.escape(name)}\s*$", text, re.M)]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise BenchError(f"OpenSTA output: section {name!r} missing or garbled "
                         f"({len(begins)} begin, {len(ends)} end markers)")
    return text[begins[0]:ends[0]]


def parse_time_unit_s(text: str) -> float:
    """Seconds per time unit from OpenSTA's report_units ('time 1ps')."""
    m = re.findall(rf"^\s*time\s+({_NUM})\s*([a-z]+)\s*$", text, re.M)
    if len(m) != 1:
        raise BenchError(f"report_units: {len(m)} time lines, expected one")
    value, unit = m[0]
    if unit not in _UNIT_SCALE:
        raise BenchError(f"report_units: unknown time unit {unit!r}")
    scale = float(value) * _UNIT_SCALE[unit]
    if not scale > 0:
        raise BenchError(f"report_units: time unit {value}{unit} is not positive")
    return scale


def parse_worst_slack(text: str, kind: str) -> float:
    """The value of report_worst_slack -max ('worst slack max X') or -min
    ('worst slack min X'), in the report's time unit. KIND is 'max' (setup)
    or 'min' (hold); a line of the other kind, none, several, or one that is
    not a finite number raises (an unconstrained design prints INF)."""
    if kind not in ("max", "min"):
        raise BenchError(f"parse_worst_slack: kind must be 'max' or 'min', got {kind!r}")
    lines = re.findall(r"^\s*worst slack\s+(\S+)\s+(\S+)\s*$", text, re.M)
    if len(lines) != 1:
        raise BenchError(f"report_worst_slack: {len(lines)} 'worst slack' lines, expected one")
    got, value = lines[0]
    if got != kind:
        raise BenchError(f"report_worst_slack: a '{got}' slack where '{kind}' was asked")
    if not re.fullmatch(_NUM, value):
        raise BenchError(f"report_worst_slack: {value!r} is not a number (no path timed?)")
    v = float(value)
    if not math.isfinite(v):
        raise BenchError(f"report_worst_slack: {value!r}")
    return v


def parse_clock_periods(text: str) -> dict:
    """{clock: period} from OpenSTA's report_clock_properties, in the
    report's time unit. Its rows: name, period, the waveform's rise and
    fall times, and for a generated clock the word '(generated)' or
    'generated'. Raises on no clock, a repeated clock or an unparsed row."""
    lines = text.strip().splitlines()
    out: dict = {}
    head = None
    for k, ln in enumerate(lines):
        if re.match(r"^\s*Clock\s+Period\s+Waveform", ln):
            head = k
            break
    if head is None:
        raise BenchError("report_clock_properties: no 'Clock Period Waveform' header")
    for ln in lines[head + 1:]:
        if not ln.strip() or set(ln.strip()) <= {"-"}:
            continue
        m = re.fullmatch(rf"\s*(\S+)\s+({_NUM})\s+({_NUM})\s+({_NUM})(\s+\(?\w+\)?)*\s*", ln)
        if not m:
            raise BenchError(f"report_clock_properties: unparsed row {ln!r}")
        name, period = m.group(1), float(m.group(2))
        if name in out:
            raise BenchError(f"report_clock_properties: clock {name!r} twice")
        if not period > 0:
            raise BenchError(f"report_clock_properties: clock {name!r} period {period}")
        out[name] = period
    if not out:
        raise BenchError("report_clock_properties: no clock")
    return out


def parse_derate_pct(sdc_text: str) -> float:
    """The derate that OpenSTA applied, from the set_timing_derate lines of
    its write_sdc: for each of cell and net delays, early and late, the
    factor (early 1 - d, late 1 + d); returns the smallest d in percent over
    all of them. write_sdc merges equal factors: a line that names neither
    -cell_delay nor -net_delay holds for both (OpenSTA's and the SDC
    standard's default), and one without -early or -late for both sides.
    Cell checks (-cell_check) are not delays and are left out. A kind
    (cell or net, early or late) with no line, a factor on the wrong side of
    1 (early above 1, late below), or an unparsed derate line raises."""
    found = {(k, s): [] for k in ("cell", "net") for s in ("early", "late")}
    for ln in sdc_text.splitlines():
        if not ln.strip().startswith("set_timing_derate"):
            continue
        words = ln.split()
        kind_of = {"-cell_delay": "cell", "-net_delay": "net", "-cell_check": "check"}
        kinds = [kind_of[w] for w in words if w in kind_of]
        sides = [w[1:] for w in words if w in ("-early", "-late")]
        values = [w for w in words[1:] if re.fullmatch(_NUM, w)]
        flags = [w for w in words[1:] if w.startswith("-")]
        unknown = [w for w in flags if w not in ("-cell_delay", "-net_delay", "-cell_check",
                                                 "-early", "-late", "-rise", "-fall",
                                                 "-clock", "-data")
                   and not re.fullmatch(_NUM, w)]
        if len(values) != 1 or unknown or len(sides) > 1:
            raise BenchError(f"write_sdc: unparsed derate line {ln.strip()!r}")
        if kinds == ["check"]:
            continue
        if "check" in kinds:
            raise BenchError(f"write_sdc: unparsed derate line {ln.strip()!r}")
        for kind in (kinds or ["cell", "net"]):
            for side in (sides or ["early", "late"]):
                found[(kind, side)].append(float(values[0]))
    pcts = []
    for (kind, side), factors in found.items():
        if not factors:
            raise BenchError(f"write_sdc: no {side} derate on {kind} delays")
        for f in factors:
            d = (1.0 - f) if side == "early" else (f - 1.0)
            if d < 0:
                raise BenchError(f"write_sdc: {side} derate {f} on {kind} delays is on the "
                                 f"wrong side of 1")
            pcts.append(100.0 * d)
    return min(pcts)


def check_setup_problems(text: str) -> list:
    """The lines of check_setup's report that void a timing run (registers
    without a clock, loops, untraceable generated clocks, several clocks on
    one pin); unconstrained endpoints and ports without delays are left to
    the SDC's comments."""
    bad = []
    for ln in text.splitlines():
        low = ln.lower()
        if low.strip().startswith("warning") and any(w in low for w in CHECK_SETUP_FATAL):
            bad.append(ln.strip())
    return bad


def parse_route_report(text: str) -> int:
    """Markers in the detailed router's DRC report (one 'violation type:'
    line each, followed by its srcs and bbox lines). An empty report is 0;
    a marker without its bbox line, or other text, raises."""
    lines = [ln for ln in text.splitlines() if ln.strip()]
    count = 0
    k = 0
    while k < len(lines):
        if not lines[k].lstrip().startswith("violation type:"):
            raise BenchError(f"route report: unparsed line {lines[k].strip()!r}")
        count += 1
        k += 1
        seen_bbox = False
        while k < len(lines) and not lines[k].lstrip().startswith("violation type:"):
            s = lines[k].strip()
            if s.startswith("bbox"):
                seen_bbox = True
            elif not (s.startswith("srcs:") or s.startswith("comment:")):
                raise BenchError(f"route report: unparsed line {s!r}")
            k += 1
        if not seen_bbox:
            raise BenchError("route report: a marker without its bbox line")
    return count


def parse_route_log_violations(text: str) -> int:
    """The router's last 'Number of violations = N' in its log (the final
    iteration's count); raises when the log has none."""
    m = re.findall(r"Number of violations\s*=\s*(\d+)", text)
    if not m:
        raise BenchError("route log: no 'Number of violations' line")
    return int(m[-1])


def parse_final_metrics(data: dict) -> tuple[int, float]:
    """(cells, area_um2) from the flow's final metrics (6_report.json):
    finish__design__instance__count and finish__design__instance__area."""
    try:
        cells = data["finish__design__instance__count"]
        area = data["finish__design__instance__area"]
    except (KeyError, TypeError) as exc:
        raise BenchError(f"final metrics: missing {exc}") from exc
    if not isinstance(cells, int) or cells <= 0:
        raise BenchError(f"final metrics: instance count {cells!r}")
    if not isinstance(area, (int, float)) or not area > 0:
        raise BenchError(f"final metrics: instance area {area!r}")
    return cells, float(area)


def parse_make_vars(text: str, names) -> dict:
    """{NAME: [words]} from the flow's `make print-NAME` lines ('NAME: value');
    an empty or missing value raises."""
    out = {}
    for name in names:
        m = re.findall(rf"^{re.escape(name)}: (.*)$", text, re.M)
        if len(m) != 1 or not m[0].split():
            raise BenchError(f"the flow printed no value for {name}")
        out[name] = m[0].split()
    return out


# ------------------------------------------------------------------ running
def _run(cmd, cwd: Path, log: Path, timeout_s: float, env=None) -> str:
    """Run CMD in its own process group, its output to LOG; a time-out kills
    the whole group. Returns the output; raises on a non-zero exit."""
    with open(log, "w") as fh:
        proc = subprocess.Popen(cmd, cwd=cwd, stdout=fh, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, start_new_session=True, env=env)
        try:
            rc = proc.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired as exc:
            os.killpg(proc.pid, signal.SIGKILL)
            proc.wait()
            raise BenchError(f"{cmd[0]}: time-out after {timeout_s:g} s, see {log}") from exc
    text = log.read_text(errors="replace")
    if rc != 0:
        tail = " | ".join(text.strip().splitlines()[-5:])
        raise BenchError(f"{' '.join(map(str, cmd[:2]))} exited {rc}, see {log}: {tail}")
    return text


def flow_paths(work: Path) -> dict:
    res = work / "results" / PLATFORM / DESIGN / VARIANT
    rep = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    return {"netlist": res / "6_final.v", "spef": res / "6_final.spef",
            "odb": res / "6_final.odb", "gds": res / "6_final.gds",
            "drc": rep / "5_route_drc.rpt", "route_log": logs / "5_2_route.log",
            "metrics": logs / "6_report.json"}


def run_flow(work: Path) -> dict:
    """Empty WORK and run the flow there; returns its wall and CPU seconds."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    c0 = cpu_seconds()
    t0 = time.time()
    with slots.held(FLOW_SLOTS, FLOW_PRIORITY):
        _run(["bash", str(RUN_SH), str(work)], work, work / "flow.log", FLOW_TIMEOUT_S)
    return {"wall_s": time.time() - t0, "cpu_s": cpu_seconds() - c0}


def corner_libs(work: Path) -> dict:
    names = list(CORNER_LIBS.values())
    text = _run(["bash", str(RUN_SH), str(work)] + [f"print-{n}" for n in names], work,
                work / "vars.log", 120)
    got = parse_make_vars(text, names)
    out = {}
    for corner, var in CORNER_LIBS.items():
        for f in got[var]:
            if not Path(f).is_file():
                raise BenchError(f"{var}: no Liberty file {f}")
        out[corner] = got[var]
    if set(out["slow"]) & set(out["fast"]):
        raise BenchError("the slow and fast corners share a Liberty file")
    return out


def sta_script(*, libs, netlist: Path, spef: Path, sdc: Path, derate_pct: float,
               sdc_out: Path) -> str:
    """One OpenSTA session at one corner: only LIBS loaded, the routed
    netlist and its parasitics, the SDC, clocks propagated, the derate on
    cell and net delays early and late; every report between markers."""
    d = derate_pct / 100.0
    lines = [f"read_liberty {{{lib}}}" for lib in libs]
    lines += [
        f"read_verilog {{{netlist}}}",
        f"link_design {DESIGN}",
        f"read_spef {{{spef}}}",
        f"set ::env(USLOCK_FLOW_DIR) {{{FLOW_DIR}}}",
        f"read_sdc {{{sdc}}}",
        "set_propagated_clock [all_clocks]",
        f"set_timing_derate -early -cell_delay {1 - d:.6f}",
        f"set_timing_derate -late -cell_delay {1 + d:.6f}",
        f"set_timing_derate -early -net_delay {1 - d:.6f}",
        f"set_timing_derate -late -net_delay {1 + d:.6f}",
        "puts \"@@begin units\"", "report_units", "puts \"@@end units\"",
        "puts \"@@begin clocks\"", "report_clock_properties", "puts \"@@end clocks\"",
        "puts \"@@begin check_setup\"", "check_setup -verbose", "puts \"@@end check_setup\"",
        "puts \"@@begin setup\"", "report_worst_slack -max -digits 3", "puts \"@@end setup\"",
        "puts \"@@begin hold\"", "report_worst_slack -min -digits 3", "puts \"@@end hold\"",
        "puts \"@@begin setup_path\"",
        "report_checks -path_delay max -format full_clock_expanded -digits 2",
        "puts \"@@end setup_path\"",
        "puts \"@@begin hold_path\"",
        "report_checks -path_delay min -format full_clock_expanded -digits 2",
        "puts \"@@end hold_path\"",
        f"write_sdc -no_timestamp {{{sdc_out}}}",
        "puts \"@@done\"",
        "exit",
    ]
    return "\n".join(lines) + "\n"


def run_sta(folder: Path, corner: str, libs, paths: dict) -> dict:
    """The OpenSTA session at CORNER; its figures in seconds."""
    tcl = folder / f"sta_{corner}.tcl"
    sdc_out = folder / f"sta_{corner}_applied.sdc"
    tcl.write_text(sta_script(libs=libs, netlist=paths["netlist"], spef=paths["spef"], sdc=SDC,
                              derate_pct=DERATE_PCT, sdc_out=sdc_out))
    with slots.held(1, FLOW_PRIORITY):
        text = _run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], folder,
                    folder / f"sta_{corner}.log", STA_TIMEOUT_S)
    errors = [ln for ln in text.splitlines() if re.match(r"^\s*(Error|\[ERROR)", ln)]
    if errors or "@@done" not in text:
        raise BenchError(f"OpenSTA at {corner}: " + ("; ".join(errors[:3]) or "did not finish"))
    unit = parse_time_unit_s(section(text, "units"))
    clocks = parse_clock_periods(section(text, "clocks"))
    missing = [c for c in CLOCKS if c not in clocks]
    if missing:
        raise BenchError(f"OpenSTA at {corner}: clocks {missing} not defined")
    problems = check_setup_problems(section(text, "check_setup"))
    if problems:
        raise BenchError(f"OpenSTA at {corner}: check_setup: " + "; ".join(problems[:3]))
    if not sdc_out.is_file():
        raise BenchError(f"OpenSTA at {corner}: write_sdc left no {sdc_out}")
    return {"setup_s": parse_worst_slack(section(text, "setup"), "max") * unit,
            "hold_s": parse_worst_slack(section(text, "hold"), "min") * unit,
            "clock_periods_s": {k: v * unit for k, v in clocks.items()},
            "derate_pct": parse_derate_pct(sdc_out.read_text())}


def route_violations(paths: dict) -> int:
    for key in ("drc", "route_log"):
        if not paths[key].is_file():
            raise BenchError(f"the detailed router left no {paths[key]}")
    n = parse_route_report(paths["drc"].read_text(errors="replace"))
    n_log = parse_route_log_violations(paths["route_log"].read_text(errors="replace"))
    if n != n_log:
        raise BenchError(f"route report holds {n} markers, the router's log {n_log}")
    return n


def combine(sta: dict) -> dict:
    """The bench's timing figures in ns from the two sessions' results
    ({corner: run_sta's dict}, corners slow and fast): each corner's worst
    setup and hold slack, the smaller derate that either session applied,
    and the shortest clock period that either reported."""
    if set(sta) != {"slow", "fast"}:
        raise BenchError(f"timing sessions {sorted(sta)}, expected slow and fast")
    out = {}
    for c in ("slow", "fast"):
        out[f"setup_slack_{c}_ns"] = sta[c]["setup_s"] * 1e9
        out[f"hold_slack_{c}_ns"] = sta[c]["hold_s"] * 1e9
    out["derate_pct"] = min(sta[c]["derate_pct"] for c in sta)
    out["fast_clock_period_ns"] = min(min(sta[c]["clock_periods_s"].values()) for c in sta) * 1e9
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="the logic through the stock OpenROAD flow (asap7)")
    ap.add_argument("--sta-only", action="store_true",
                    help="time the routed design the last run left, without running the flow")
    args = ap.parse_args(argv)
    cpu_report_at_exit()
    try:
        work = run_dir("flow") / "orfs"
        print("# the flow's `make lvs` fails as installed: not run (no LVS here)", flush=True)
        if args.sta_only:
            print(f"# --sta-only: the routed design in {work} is from an earlier run; "
                  "its flow time is not measured here", flush=True)
            flow = None
        else:
            flow = run_flow(work)
        paths = flow_paths(work)
        for key in ("netlist", "spef", "metrics"):
            if not paths[key].is_file():
                raise BenchError(f"the flow left no {paths[key]}")
        libs = corner_libs(work)
        c0 = cpu_seconds()
        sta = {c: run_sta(work, c, libs[c], paths) for c in ("slow", "fast")}
        sta_cpu = cpu_seconds() - c0
        viol = route_violations(paths)
        cells, area = parse_final_metrics(json.loads(paths["metrics"].read_text()))
        for c in ("slow", "fast"):
            per = ", ".join(f"{k} {v * 1e9:.3f} ns" for k, v in sta[c]["clock_periods_s"].items())
            print(f"# {c}: {len(libs[c])} Liberty files ({Path(libs[c][0]).name} ...); "
                  f"clocks {per}", flush=True)
        figs = combine(sta)
        for key in ("setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns",
                    "hold_slack_fast_ns"):
            figure(key, figs[key], "{:.4f}")
        figure("route_violations", viol, "{:d}")
        figure("derate_pct", figs["derate_pct"], "{:.3f}")
        figure("fast_clock_period_ns", figs["fast_clock_period_ns"], "{:.4f}")
        figure("cells", cells, "{:d}")
        figure("area_um2", area, "{:.2f}")
        if flow is not None:
            figure("flow_wall_s", flow["wall_s"], "{:.0f}")
            figure("flow_cpu_s", flow["cpu_s"], "{:.0f}")
        figure("sta_cpu_s", sta_cpu, "{:.1f}")
        return 0
    except (BenchError, OSError, ValueError) as exc:
        print(f"flow bench failed: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

"""Command bench `logic`: the lane's logic (rtl/*.sv) in Icarus, closed
around the loop model (model/acquire.py), by cocotb.

Run: python3 -m benches.logic            (the cases; no corners: the RTL runs
                                          once, its records are tt's)
     python3 -m benches.logic --write-cases   (regenerate tests/cases/logic/)
     python3 -m benches.logic --import-record build/runs/lane/tt/record_tt.toml \
         --commit REV                      (a new base record, then the cases)

The cases are the cocotb tests of benches/logic_tb/logic_cases.py, on the
wrapper benches/logic_tb/tb_uslock.sv; each reads a block record from
tests/cases/logic/ (model/params.py's format, validated by
model.params.load): nominal_tt.toml is record_tt.toml, the block record
that the model bench wrote at tt (import_record copies it, naming its
command, seed and commit), and every other case moves one thing of it by a
rule stated at case_plan (the numbers in the printed descriptions come
from the same rules). cocotb's runner exits 0 even when a test fails, so the
bench reads its results file itself (read_results) and the facts that the
cases write (reset test, out-of-band cases), and exits non-zero when it
could not run.

Prints, as `name = number`: failures (failed cases), cases (cases run),
out_of_band_flagged (1 when both references outside every band, above and
below, ended in the flagged band failure), reset_unknown_outputs (output
bits X or Z after reset), and for information cpu_s (this bench's own CPU
seconds, Icarus included). Each case's outcome is printed above them.

closed_loop(record, folder) (called through model.acquire.closed_loop) runs
the test `closed_loop` of the same module for one record and returns the
model's acquisition figures.
"""
from __future__ import annotations

import argparse
import json
import math
import resource
import sys
import textwrap
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from benches import common as cm
from benches import slots
from benches.common import ROOT, BenchError, figure, run_dir, system
from model import params

TB_DIR = ROOT / "benches" / "logic_tb"
CASES_DIR = ROOT / "tests" / "cases" / "logic"
RTL = ["sync_2ff", "rst_sync", "deser4to16", "word_counter", "cdc_snapshot", "band_search",
       "offset_cal", "prbs_check", "lock_det", "wake_seq", "regs", "uslock_ctrl"]
TOPLEVEL = "tb_uslock"
TEST_MODULE = "logic_cases"

# The cases: the cocotb tests of benches/logic_tb/logic_cases.py, in the
# order the bench prints them; case_descriptions() says what each checks,
# with the figures that case_plan() derives from the nominal record.
# OUT_OF_BAND are the two whose pass is the flagged failure.
CASES = ("reset_regs", "nominal", "bands_low", "out_of_band_high", "out_of_band_low",
         "offset_beyond_reach", "prbs7_errors", "prbs15_errors", "timeouts_programmed",
         "fll_timeout", "pll_timeout", "loss_of_lock", "idle_relock", "relock_timeout")
OUT_OF_BAND = ("out_of_band_high", "out_of_band_low")
# tests of the same cocotb module that are not the bench's cases (each skipped
# unless its caller sets its variable): the model bench's closed loop, and the
# harness's stop outside a table (tests/test_logic.py)
HARNESS_TESTS = ("closed_loop", "relock_stops_outside_table")

# ------------------------------------------------------------ the case records
# The nominal case is the block record that the model bench wrote at tt
# (copied by import_record, values unchanged); every other case moves one
# thing of it by a rule stated here, so that it keeps its meaning on any
# record (case_plan derives the numbers; a record on which a rule cannot
# hold raises).
RECORD = CASES_DIR / "record_tt.toml"
RECORD_CORNER = "tt"
# the band search's count window in reference cycles (rtl/uslock_ctrl.sv
# BandWindow; the cases check the RTL's against it) and the word clock,
# ring / 8 (circuits/div.sp, rtl/deser4to16.sv)
BAND_WINDOW_CYCLES = 32
RING_PER_WORD = 8
PROVENANCE_KEYS = ("command", "corner", "seed", "commit")
# out_of_band_high/low: the reference puts the ring's target this far
# beyond band 15 (above) or band 0 (below): more than twice the band
# search's tolerance (10 counts of 128, 7.8 %).
OUT_OF_BAND_MARGIN = 0.20
# bands_low: every band scaled so that 4 GHz lies this share of the band
# step below band (nominal + 1): the successive approximation ends one band
# lower and the band above it is nearer by half a step (about 2 counts of
# the search's 128, more than the count's resolution of 1).
BANDS_LOW_SHARE = 0.25
# offset_beyond_reach: every code's offset raised (in steps of
# OFFSET_SHIFT_STEP_V) until the lowest is OFFSET_MARGIN_V above zero, at
# least OFFSET_NOISE_RATIO times the record's input noise: no code splits
# the bits.
OFFSET_MARGIN_V = 0.020
OFFSET_SHIFT_STEP_V = 0.010
OFFSET_NOISE_RATIO = 10
# the lock detector's frequency window: 2 counts of 256, plus the one that
# the synchronised count may straddle (rtl/uslock_ctrl.sv LockTol)
LOCK_WINDOW_PCT = 100.0 * 3 / 256
# fll_idle_offset: the FLL pump's idle current set to minus the detector's
# current at this offset, where the FLL then settles: more than twice the
# lock detector's window, inside the detector's table.
FLL_SETTLE_PCT = 2.6
# hold_drift_fast: the held loop voltage drifts so that an idle of
# RELOCK_IDLE_S leaves the ring RELOCK_SLOW_PCT slow or more in every band
# that the search may choose (the largest drift they need): beyond the lock
# detector's window and the PLL's pull-in, inside the frequency detector's
# table (so that the FLL can take it back).
RELOCK_IDLE_S = 20e-6
RELOCK_SLOW_PCT = 3.0
# the offsets the two rules above use must lie this far inside the
# detector's table (the FLL may overshoot them)
FD_TABLE_MARGIN_PCT = 1.0


def _shown(p: Path) -> str:
    p = Path(p).resolve()
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


def _git_commit(rev: str) -> str:
    """The short hash of commit REV in this repository; BenchError when it is none."""
    import subprocess
    try:
        out = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short=7", "--verify",
                              "--quiet", f"{rev}^{{commit}}"],
                             capture_output=True, text=True, check=False)
    except OSError as exc:
        raise BenchError(f"git could not run: {exc}") from exc
    if out.returncode != 0 or not out.stdout.strip():
        raise BenchError(f"{rev!r} is not a commit of {ROOT}")
    return out.stdout.strip()


def _leading_comments(path: Path) -> list[str]:
    lines = []
    for ln in Path(path).read_text().splitlines():
        if not ln.startswith("#"):
            break
        lines.append(ln[2:] if ln.startswith("# ") else ln[1:])
    return lines


RECORD_HEADER = """\
Generated by `python3 -m benches.logic --import-record RUN/{src} --commit
{commit}` (benches/logic.py: import_record; RUN is the folder of the run
that wrote it, not committed); do not edit by hand. The block record that
the model bench wrote at tt, its values unchanged: the logic bench's
nominal case and every moved case derive from it (benches/logic.py:
case_records).
command: {command}
corner: {corner}
seed: {seed}
commit: {commit}
The record's own header, as that run wrote it:"""


def import_record(src, commit: str, dest: Path = RECORD) -> Path:
    """Copy the block record at SRC (one that the model or lane bench wrote
    at tt, `[meta] source = "schematic"`) to DEST, with a header naming the
    command, corner, seed and COMMIT (checked to be a commit here) that made
    it. The values are written unchanged (read back and compared)."""
    src = Path(src)
    rec = params.load(src)
    m = rec["meta"]
    if m["source"] != "schematic":
        raise BenchError(f"{src}: source {m['source']!r}, not a record that a bench measured")
    if m["corner"] != RECORD_CORNER:
        raise BenchError(f"{src}: corner {m['corner']!r}; the logic bench's record is "
                         f"{RECORD_CORNER}'s")
    own = _leading_comments(src)
    if not own:
        raise BenchError(f"{src}: no header: not a record that a bench wrote")
    head = RECORD_HEADER.format(command=m["run"], corner=m["corner"], seed=m["seed"],
                                commit=_git_commit(commit), src=src.name)
    dest = Path(dest)
    dest.parent.mkdir(parents=True, exist_ok=True)
    params.dump(rec, dest, header=head + "\n" + "\n".join("  " + ln for ln in own))
    if params.load(dest) != rec:
        raise BenchError(f"{dest}: the copy does not read back as {src}")
    return dest


def record_provenance(path: Path = RECORD) -> dict:
    """command, corner, seed, commit from the header that import_record
    wrote; a missing or garbled header raises."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no record at {path} (python3 -m benches.logic --import-record)")
    got = {}
    for ln in _leading_comments(path):
        if ln.startswith("The record's own header"):
            break
        key, sep, val = ln.partition(": ")
        if sep and key in PROVENANCE_KEYS:
            got[key] = val.strip()
    missing = [k for k in PROVENANCE_KEYS if not got.get(k)]
    if missing:
        raise BenchError(f"{path}: its header names no {', '.join(missing)}")
    return got


def nominal_record(path: Path = RECORD) -> dict:
    """The nominal case: the record at PATH (record_tt.toml), every value
    unchanged, [meta] marking it a case and naming the run that made it."""
    base = params.load(path)
    prov = record_provenance(path)
    m = base["meta"]
    if m["source"] != "schematic" or m["corner"] != RECORD_CORNER:
        raise BenchError(f"{path}: not a {RECORD_CORNER} record that a bench measured")
    if prov["corner"] != m["corner"] or prov["seed"] != str(m["seed"]) \
            or prov["command"] != m["run"]:
        raise BenchError(f"{path}: its header and its [meta] disagree")
    rec = json.loads(json.dumps(base))
    rec["meta"] = {"corner": RECORD_CORNER, "source": "case",
                   "run": (f"python3 -m benches.logic --write-cases: {_shown(path)}, the block "
                           f"record of `{m['run']}` (seed {m['seed']}, commit {prov['commit']})"),
                   "seed": m["seed"], "temp_c": m["temp_c"]}
    return params.validate(rec)


NOMINAL_HEADER = """\
Generated by `python3 -m benches.logic --write-cases` (benches/logic.py:
nominal_record); do not edit by hand. The logic bench's nominal case:
record_tt.toml beside it, the block record of `{command}`
(corner {corner}, mismatch seed {seed}, commit {commit}; schematic: see its
header), every value unchanged; only [meta] marks it a case."""


# the rules of the moved cases (each a known answer in tests/test_logic.py)
def bands_low_scale(*, f_below_hz: float, f_above_hz: float, target_hz: float,
                    share: float) -> float:
    """The factor s on every band that puts target_hz a SHARE of the scaled
    band step below the upper band: s f_above - target = share s (f_above -
    f_below)."""
    if not 0 < f_below_hz < f_above_hz or not 0 < share < 0.5:
        raise BenchError("bands_low_scale: two rising bands and a share below one half")
    return target_hz / (f_above_hz - share * (f_above_hz - f_below_hz))


def search_code(*, band_hz, f_target_hz: float) -> int:
    """The band search's successive-approximation code before it compares
    the band above (rtl/band_search.sv, exact counts)."""
    code = 0
    for bit in (8, 4, 2, 1):
        if band_hz[code | bit] <= f_target_hz:
            code |= bit
    return code


def band_outcomes(*, exact_counts, target: int) -> set:
    """Every band that rtl/band_search.sv can choose when each of its counts
    reads the exact count (EXACT_COUNTS, one a band: the word clocks that the
    ring gives in a window) rounded down or up: a count samples the
    synchronised word count at both ends of its window, so it is off by less
    than one word clock. Successive approximation from the MSB keeps a bit
    when the trial reads at or below TARGET; then the code and the band
    above it are read again and the nearer wins (the code on a tie). One
    band when no reading is in doubt; two or more when a comparison lies
    within one count."""
    x = [float(v) for v in exact_counts]
    if len(x) != 16 or any(not math.isfinite(v) or v < 0 for v in x):
        raise BenchError("band_outcomes: 16 finite counts, not negative")

    def reads(v: float) -> set:
        f = math.floor(v)
        return {f} if f == v else {f, f + 1}

    out = set()

    def final(code: int) -> None:
        if code == len(x) - 1:
            out.add(code)
            return
        for lo in reads(x[code]):
            for hi in reads(x[code + 1]):
                out.add(code if abs(lo - target) <= abs(hi - target) else code + 1)

    def sar(code: int, bits: tuple) -> None:
        if not bits:
            final(code)
            return
        trial = code | bits[0]
        for n in sorted(reads(x[trial])):
            sar(trial if n <= target else code, bits[1:])

    sar(0, (8, 4, 2, 1))
    return out


def out_of_band_ref_hz(*, band_hz, side: str, margin: float, ratio: float) -> float:
    """The reference that puts the ring's target (RATIO x f_ref) MARGIN
    above the top band (side "high") or below the bottom one ("low")."""
    if side == "high":
        return max(band_hz) * (1 + margin) / ratio
    if side == "low":
        return min(band_hz) * (1 - margin) / ratio
    raise BenchError(f"out_of_band_ref_hz: side high or low, not {side!r}")


def offset_shift_v(*, offset_code_v, margin_v: float, step_v: float) -> float:
    """The smallest multiple of STEP_V that lifts every code's offset
    MARGIN_V above zero or more (at least one step)."""
    need = margin_v - min(offset_code_v)
    return step_v * max(1, math.ceil(need / step_v - 1e-9))


def case_plan(nom: dict) -> dict:
    """The numbers of the moved cases on the nominal record NOM, each from
    its rule above; BenchError when a rule cannot hold on NOM."""
    from model import acquire as aq
    sysc = system()
    target = float(sysc["link"]["clock_hz"])
    ratio = target / float(sysc["link"]["ref_hz"])
    f_bit = float(sysc["link"]["bit_rate_hz"])
    bands = list(nom["ring"]["band_hz"])
    if any(b <= a for a, b in zip(bands, bands[1:])):
        raise BenchError("the nominal record's bands do not rise")
    band = aq.expected_band(band_hz=bands, f_target_hz=target)
    os_code = aq.expected_offset_code(offset_code_v=nom["frontend"]["offset_code_v"])
    if os_code is None:
        raise BenchError("the nominal record's offsets split at no code")
    ref_hz = float(sysc["link"]["ref_hz"])

    def counts(fs):
        return [f / RING_PER_WORD * BAND_WINDOW_CYCLES / ref_hz for f in fs]
    target_count = round(target / RING_PER_WORD * BAND_WINDOW_CYCLES / ref_hz)
    outcomes = band_outcomes(exact_counts=counts(bands), target=target_count)
    if band not in outcomes:
        raise BenchError(f"band_outcomes {sorted(outcomes)} lack the nearest band {band}")
    plan = {"band": band, "os_code": os_code, "band_outcomes": sorted(outcomes),
            "target_count": target_count,
            "search_code": search_code(band_hz=bands, f_target_hz=target)}
    # bands_low
    bl = band + 1
    if bl >= len(bands):
        raise BenchError(f"bands_low: no band above the nominal band {band}")
    scale = round(bands_low_scale(f_below_hz=bands[bl - 1], f_above_hz=bands[bl],
                                  target_hz=target, share=BANDS_LOW_SHARE), 4)
    scaled = [f * scale for f in bands]
    if aq.expected_band(band_hz=scaled, f_target_hz=target) != bl or \
            search_code(band_hz=scaled, f_target_hz=target) != bl - 1 or \
            band_outcomes(exact_counts=counts(scaled), target=target_count) != {bl}:
        raise BenchError(f"bands_low: x{scale} does not end on band {bl} from code {bl - 1} "
                         "beyond doubt")
    plan.update(bands_low_scale=scale, bands_low_band=bl,
                bands_low_below_pct=100 * (1 - scaled[bl - 1] / target),
                bands_low_above_pct=100 * (scaled[bl] / target - 1))
    # out_of_band_high/low
    for side in ("high", "low"):
        ref = round(out_of_band_ref_hz(band_hz=bands, side=side, margin=OUT_OF_BAND_MARGIN,
                                       ratio=ratio), -5)
        plan[f"ref_{side}_hz"] = ref
        plan[f"target_{side}_hz"] = ref * ratio
    # offset_beyond_reach
    off = nom["frontend"]["offset_code_v"]
    if OFFSET_MARGIN_V < OFFSET_NOISE_RATIO * nom["frontend"]["noise_vrms"]:
        raise BenchError(f"offset_beyond_reach: {OFFSET_MARGIN_V * 1e3:g} mV is less than "
                         f"{OFFSET_NOISE_RATIO} x the record's noise")
    shift = offset_shift_v(offset_code_v=off, margin_v=OFFSET_MARGIN_V, step_v=OFFSET_SHIFT_STEP_V)
    plan.update(offset_shift_v=shift, offset_low_v=min(off) + shift, offset_high_v=max(off) + shift)
    # fll_idle_offset and hold_drift_fast: inside the detector's table
    fx = nom["fll"]["fd_offset_pct"]
    slow_offset = 100 * (1 / (1 - RELOCK_SLOW_PCT / 100) - 1)
    for what, pct in (("fll_idle_offset", FLL_SETTLE_PCT), ("hold_drift_fast", slow_offset)):
        if not fx[0] + FD_TABLE_MARGIN_PCT <= pct <= fx[-1] - FD_TABLE_MARGIN_PCT:
            raise BenchError(f"{what}: {pct:.2f} % is not {FD_TABLE_MARGIN_PCT} % inside the "
                             f"detector's table ({fx[0]} .. {fx[-1]} %)")
    i_fd = aq.fd_current_a(fd_offset_pct_table=fx, fd_current_a_table=nom["fll"]["fd_current_a"],
                           offset_pct=FLL_SETTLE_PCT)
    if i_fd <= 0:
        raise BenchError(f"fll_idle_offset: the detector gives {i_fd:.3g} A at "
                         f"+{FLL_SETTLE_PCT} %, not up")
    plan.update(fll_idle_a=float(f"{-i_fd:.3g}"), fll_settle_pct=FLL_SETTLE_PCT)
    pl = aq.Plant(record=nom, f_bit_hz=f_bit, ui_s=float(sysc["link"]["ui_s"]),
                  substep_s=125e-12, seed=0, prbs_order=7, phase_bins=64)
    # the drift that leaves the ring RELOCK_SLOW_PCT slow in every band the
    # search may choose (the largest), each band's then inside the table
    v_lock = {b: aq.lock_vctrl_for_v(plant=pl, band=b, f_ring_hz=target) for b in outcomes}
    need = [aq.lock_vctrl_for_v(plant=pl, band=b, f_ring_hz=target * (1 - RELOCK_SLOW_PCT / 100))
            - v_lock[b] for b in outcomes]
    drift = float(f"{min(need) / RELOCK_IDLE_S:.3g}")
    slow = {}
    for b in sorted(outcomes):
        v = v_lock[b] + drift * RELOCK_IDLE_S
        if not pl.vmin <= v:
            raise BenchError(f"hold_drift_fast: band {b} would leave the tuning table")
        slow[b] = 100 * (1 - pl.ring_hz(b, v) / target)
        if 100 * (1 / (1 - slow[b] / 100) - 1) > fx[-1] - FD_TABLE_MARGIN_PCT:
            raise BenchError(f"hold_drift_fast: band {b} would end {slow[b]:.2f} % slow, beyond "
                             "the detector's table")
    plan.update(drift_v_per_s=drift, drift_v=drift * RELOCK_IDLE_S, drift_slow_pct=slow,
                drift_idle_s=RELOCK_IDLE_S, lock_vctrl_v=v_lock)
    return plan


def _others(p: dict) -> str:
    other = [b for b in p["band_outcomes"] if b != p["band"]]
    if not other:
        return ""
    return (f" (or {', '.join(map(str, other))}: nearer 4 GHz by less than the search's count "
            "resolution)")


def _slow(p: dict) -> str:
    return ", ".join(f"{v:.1f} % slow in band {b}" for b, v in sorted(p["drift_slow_pct"].items()))


def case_descriptions(plan: dict) -> dict:
    """case -> what it checks, with the plan's numbers."""
    p = plan
    return {
        "reset_regs": "reset test (no output bit X or Z during and after reset), registers, "
                      "margin-scan overrides",
        "nominal": f"cold acquisition: band {p['band']}{_others(p)} and offset code "
                   f"{p['os_code']} as the record predicts, the band search's counts within a "
                   "word clock of the ring's, FLL then PLL, lock",
        "bands_low": f"bands {100 * (1 - p['bands_low_scale']):.1f} % slower: band "
                     f"{p['bands_low_band']} ({p['bands_low_above_pct']:+.1f} %), the one above "
                     f"the search's code {p['bands_low_band'] - 1} "
                     f"({-p['bands_low_below_pct']:+.1f} %), nearer 4 GHz; counts within a word "
                     "clock; lock",
        "out_of_band_high": f"reference {p['ref_high_hz'] / 1e6:.1f} MHz (ring target "
                            f"{p['target_high_hz'] / 1e9:.2f} GHz, "
                            f"{100 * OUT_OF_BAND_MARGIN:.0f} % above band 15): flagged band "
                            "failure",
        "out_of_band_low": f"reference {p['ref_low_hz'] / 1e6:.1f} MHz (ring target "
                           f"{p['target_low_hz'] / 1e9:.2f} GHz, "
                           f"{100 * OUT_OF_BAND_MARGIN:.0f} % below band 0): flagged band failure",
        "offset_beyond_reach": f"every offset {p['offset_shift_v'] * 1e3:.0f} mV up "
                               f"({p['offset_low_v'] * 1e3:+.0f} .. "
                               f"{p['offset_high_v'] * 1e3:+.0f} mV, beyond the DAC's reach): "
                               "flagged offset failure",
        "prbs7_errors": "PRBS7, 5 single wrong bits after lock: 15 counted (3 each)",
        "prbs15_errors": "PRBS15, 5 single wrong bits after lock: 15 counted (3 each)",
        "timeouts_programmed": "band search and offset calibration time-outs (short time-outs "
                               "written, restart)",
        "fll_timeout": f"FLL pump idle current {p['fll_idle_a'] * 1e6:.2f} uA: the FLL settles "
                       f"~{p['fll_settle_pct']:.1f} % off (lock window "
                       f"{LOCK_WINDOW_PCT:.1f} %), FLL time-out flagged",
        "pll_timeout": "PRBS15 sent, PRBS7 checked: the lock detector never asserts, PLL "
                       "time-out flagged",
        "loss_of_lock": "data stop 400 ns without idle: lock lost, counted, relocked",
        "idle_relock": "idle 10 us (pumps off, codes held), relock from idle, counted",
        "relock_timeout": f"hold drift {p['drift_v_per_s'] * 1e-3:.2f} mV/us over a "
                          f"{p['drift_idle_s'] * 1e6:.0f} us idle ({p['drift_v'] * 1e3:.0f} mV: "
                          f"the ring {_slow(p)}): relock time-out, FLL again, lock",
    }


def case_records() -> dict:
    """name -> (record, header) for every case file of tests/cases/logic/
    (record_tt.toml, their base, is import_record's)."""
    nom = nominal_record()
    prov = record_provenance()
    plan = case_plan(nom)
    out = {"nominal_tt": (nom, NOMINAL_HEADER.format(**prov))}

    def moved(name: str, what: str, edit):
        rec = json.loads(json.dumps(nom))
        edit(rec)
        rec["meta"]["corner"] = name
        rec["meta"]["run"] = ("python3 -m benches.logic --write-cases (nominal_tt with "
                              + what + ")")
        out[name] = (params.validate(rec), textwrap.fill(
            "Generated by `python3 -m benches.logic --write-cases` (benches/logic.py: "
            "case_records); do not edit by hand. The nominal tt record (nominal_tt.toml, see "
            f"its header) with {what}.", width=76))

    shift = plan["offset_shift_v"]

    def beyond(rec):
        rec["frontend"]["offset_code_v"] = [v + shift for v in rec["frontend"]["offset_code_v"]]
    moved("offset_beyond_reach", f"every offset code's offset raised by {shift * 1e3:.0f} mV, "
          f"beyond the DAC's reach ({plan['offset_low_v'] * 1e3:+.1f} .. "
          f"{plan['offset_high_v'] * 1e3:+.1f} mV: the lowest {OFFSET_MARGIN_V * 1e3:.0f} mV "
          "or more above zero)", beyond)

    def fll_idle(rec):
        rec["fll"]["idle_a"] = [plan["fll_idle_a"]] * len(rec["fll"]["idle_a"])
    moved("fll_idle_offset", f"the FLL pump's idle current at {plan['fll_idle_a'] * 1e6:.3g} uA "
          f"(minus the detector's current at +{FLL_SETTLE_PCT} %, where the FLL then settles, "
          f"outside the lock detector's window of {LOCK_WINDOW_PCT:.1f} %)", fll_idle)

    scale = plan["bands_low_scale"]

    def bands_low(rec):
        rec["ring"]["band_hz"] = [f * scale for f in rec["ring"]["band_hz"]]
        rec["ring"]["tune_f_hz"] = [f * scale for f in rec["ring"]["tune_f_hz"]]
    moved("bands_low", f"every band and the tuning curve times {scale} "
          f"({100 * (1 - scale):.1f} % slower: 4 GHz {BANDS_LOW_SHARE:g} of a band step below band "
          f"{plan['bands_low_band']}, so that the band search keeps band "
          f"{plan['bands_low_band']}, the one above its successive approximation's code "
          f"{plan['bands_low_band'] - 1})", bands_low)

    def drift(rec):
        rec["hold"]["dvctrl_v_per_s"] = plan["drift_v_per_s"]
    moved("hold_drift_fast", f"the held loop voltage drifting at "
          f"{plan['drift_v_per_s'] * 1e-3:.3g} mV/us (a {RELOCK_IDLE_S * 1e6:.0f} us idle then "
          f"leaves the ring {_slow(plan)}, {RELOCK_SLOW_PCT:g} % or more in each band the search "
          "may choose: beyond the lock detector's window and the PLL's reach, inside the "
          "frequency detector's table)", drift)
    return out


def write_cases() -> list[Path]:
    CASES_DIR.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, (rec, header) in case_records().items():
        p = CASES_DIR / f"{name}.toml"
        params.dump(rec, p, header=header)
        params.load(p)
        paths.append(p)
    return paths


# -------------------------------------------------------------- the runner
def _runner():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as exc:
        raise BenchError("cocotb is not installed (the venv of requirements.txt has it)") from exc
    return get_runner("icarus")


def build(r, folder: Path) -> Path:
    """Compile the RTL and the wrapper with Icarus (iverilog -g2012)."""
    sources = [ROOT / "rtl" / f"{m}.sv" for m in RTL] + [TB_DIR / "tb_uslock.sv"]
    for s in sources:
        if not s.exists():
            raise BenchError(f"missing {s}")
    build_dir = folder / "sim_build"
    r.build(sources=sources, hdl_toplevel=TOPLEVEL, build_dir=build_dir, always=True,
            build_args=["-g2012"], timescale=("1ps", "1fs"), log_file=folder / "build.log")
    return build_dir


def check_listed(results: dict) -> None:
    """Every test in RESULTS is one of CASES or HARNESS_TESTS; another raises
    (a case added to the module but not to the bench's list)."""
    for name in results:
        if name not in CASES and name not in HARNESS_TESTS:
            raise BenchError(f"a test {name!r} that the bench does not list")


def run_tests(folder: Path, testcase: str | None, extra_env: dict) -> Path:
    """Run the cocotb module in Icarus; returns its results file."""
    r = _runner()
    # Icarus's compile and its vvp run each in a simulator slot
    # (benches/slots.py); their CPU (the process's children's, which no
    # other thread's child joins while they run: the closed loop runs alone)
    # counted to this thread (benches/common.py add_child_cpu)
    c0 = _children_cpu_s()
    try:
        with slots.held(1, cm.sim_priority()):
            build_dir = build(r, folder)
    except RuntimeError as exc:
        raise BenchError(f"the Icarus build failed: {exc} (see {folder / 'build.log'})") from exc
    finally:
        cm.add_child_cpu(_children_cpu_s() - c0)
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    # the runner hands the simulator's Python this interpreter's sys.path
    for p in (str(ROOT), str(TB_DIR)):
        if p not in sys.path:
            sys.path.insert(0, p)
    env = {"USLOCK_LOGIC_OUT": str(folder), "USLOCK_CASES_DIR": str(CASES_DIR)}
    env.update(extra_env)
    c0 = _children_cpu_s()
    try:
        with slots.held(1, cm.sim_priority()):
            r.test(test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL, hdl_toplevel_lang="verilog",
                   build_dir=build_dir,
                   test_dir=folder, results_xml=str(results), extra_env=env, testcase=testcase,
                   timescale=("1ps", "1fs"), log_file=folder / "sim.log")
    except RuntimeError as exc:
        raise BenchError(f"the simulation failed: {exc} (see {folder / 'sim.log'})") from exc
    finally:
        cm.add_child_cpu(_children_cpu_s() - c0)
    return results


def _children_cpu_s() -> float:
    b = resource.getrusage(resource.RUSAGE_CHILDREN)
    return b.ru_utime + b.ru_stime


def read_results(path: Path) -> dict:
    """cocotb's results file: {test name: "pass" | "fail" | "skip"}. A
    missing, unparsable or empty file raises BenchError."""
    p = Path(path)
    if not p.is_file():
        raise BenchError(f"no results file {p}: the simulation did not finish")
    try:
        root = ET.parse(p).getroot()
    except ET.ParseError as exc:
        raise BenchError(f"{p}: not a results file: {exc}") from exc
    out = {}
    for tc in root.iter("testcase"):
        name = tc.get("name")
        if not name:
            raise BenchError(f"{p}: a testcase without a name")
        name = name.rsplit(".", 1)[-1]
        if tc.find("failure") is not None or tc.find("error") is not None:
            out[name] = "fail"
        elif tc.find("skipped") is not None:
            out[name] = "skip"
        else:
            out[name] = "pass"
    if not out:
        raise BenchError(f"{p}: no test cases in it")
    return out


def read_facts(folder: Path, name: str) -> dict:
    """The facts file a case wrote (facts_NAME.json); missing or garbled raises."""
    p = Path(folder) / f"facts_{name}.json"
    if not p.is_file():
        raise BenchError(f"case {name} wrote no facts ({p})")
    try:
        return json.loads(p.read_text())
    except json.JSONDecodeError as exc:
        raise BenchError(f"{p}: garbled facts: {exc}") from exc


def figures(results: dict, reset_facts: dict) -> dict:
    """The bench's figures from the results and the reset test's facts.
    Every case of CASES must have run; a case missing from the results
    raises (the bench could not run it)."""
    missing = [c for c in CASES if c not in results]
    if missing:
        raise BenchError(f"cases missing from the results: {missing}")
    if "unknown_output_bits" not in reset_facts:
        raise BenchError("the reset test's facts hold no unknown_output_bits")
    unknown = reset_facts["unknown_output_bits"]
    if isinstance(unknown, bool) or not isinstance(unknown, int) or unknown < 0:
        raise BenchError(f"garbled unknown_output_bits {unknown!r}")
    run = [c for c in CASES if results[c] in ("pass", "fail")]
    return {"failures": sum(results[c] == "fail" for c in CASES),
            "cases": len(run),
            "out_of_band_flagged": int(all(results[c] == "pass" for c in OUT_OF_BAND)),
            "reset_unknown_outputs": unknown}


def _cpu_s() -> float:
    a = resource.getrusage(resource.RUSAGE_SELF)
    b = resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


def run_closed_loop(*, record: dict, folder: Path) -> dict:
    """model.acquire.closed_loop: write RECORD, run the test closed_loop,
    read its result file."""
    rec = params.validate(record)
    folder = Path(folder).resolve()        # the simulator runs in another folder
    folder.mkdir(parents=True, exist_ok=True)
    rpath = folder / "closed_loop_record.toml"
    params.dump(rec, rpath, header="the record that closed_loop ran (written by benches/logic.py)")
    out = folder / "closed_loop.json"
    if out.exists():
        out.unlink()
    cpu0 = _cpu_s()
    results = run_tests(folder, "closed_loop", {"USLOCK_CL_RECORD": str(rpath),
                                                "USLOCK_CL_OUT": str(out)})
    res = read_results(results)
    if res.get("closed_loop") != "pass":
        raise BenchError(f"closed_loop did not run to its end: {res} (see {folder / 'sim.log'})")
    if not out.is_file():
        raise BenchError(f"closed_loop wrote no results ({out})")
    data = json.loads(out.read_text())
    for key in ("acquired", "band", "os_code", "cold_acquisition_us", "cold_window_us",
                "relock_ns", "relock_window_ns", "relock_ns_by_idle", "lock_criterion", "trace"):
        if key not in data:
            raise BenchError(f"closed_loop results lack {key}")
    if not data["acquired"] and data["cold_acquisition_us"] is not None:
        raise BenchError("closed_loop: no lock, yet a cold acquisition time")
    for k, v in list(data["relock_ns_by_idle"].items()):
        data["relock_ns_by_idle"][k] = math.inf if v is None else float(v)
    # inf: did not come within its window (no lock at all, or no relock)
    if data["cold_acquisition_us"] is None:
        data["cold_acquisition_us"] = math.inf
    if data["relock_ns"] is None:
        data["relock_ns"] = math.inf
    data["cpu_s"] = _cpu_s() - cpu0
    return data


# Simulator slot priority (benches/slots.py; benches/lane.py has the scale):
# the logic bench is short (about 20 CPU s) and the sign-off gives it 15
# minutes: ahead of the long benches' runs.
LOGIC_PRIORITY = 45


def main(argv=None) -> int:
    cm.BENCH_PRIORITY = LOGIC_PRIORITY
    ap = argparse.ArgumentParser(description="the logic bench (RTL in Icarus around the model)")
    ap.add_argument("--write-cases", action="store_true",
                    help="regenerate the case records in tests/cases/logic/ and stop")
    ap.add_argument("--import-record", metavar="RECORD",
                    help="copy a tt block record that the model bench wrote to "
                         "tests/cases/logic/record_tt.toml, then regenerate the cases")
    ap.add_argument("--commit", help="with --import-record: the commit whose run made it")
    ap.add_argument("--case", help="run only this case (designing)")
    args = ap.parse_args(argv)
    try:
        if args.import_record:
            if not args.commit:
                raise BenchError("--import-record needs --commit (the commit that made the record)")
            p = import_record(Path(args.import_record), args.commit)
            print(f"wrote {p.relative_to(ROOT)}")
        elif args.commit:
            raise BenchError("--commit goes with --import-record")
        if args.write_cases or args.import_record:
            for p in write_cases():
                print(f"wrote {p.relative_to(ROOT)}")
            return 0
        cpu0 = _cpu_s()
        t0 = time.time()
        plan = case_plan(params.load(CASES_DIR / "nominal_tt.toml"))
        prov = record_provenance()
        print(f"# nominal record: {RECORD.relative_to(ROOT)} ({prov['command']}, corner "
              f"{prov['corner']}, seed {prov['seed']}, commit {prov['commit']})", flush=True)
        folder = run_dir("logic")
        for f in folder.glob("facts_*.json"):
            f.unlink()
        results = read_results(run_tests(folder, args.case, {}))
        for name, what in case_descriptions(plan).items():
            print(f"# case {name}: {results.get(name, 'not run')} ({what})")
        check_listed(results)
        if args.case:
            return 0 if all(v == "pass" for v in results.values()) else 1
        reset = read_facts(folder, "reset_regs")
        for name in ("nominal", "idle_relock"):
            facts = read_facts(folder, name)
            for k, v in facts.items():
                print(f"# {name}: {k} = {v}")
        figs = figures(results, reset)
        for key in ("failures", "cases", "out_of_band_flagged", "reset_unknown_outputs"):
            figure(key, figs[key], "{:d}")
        figure("cpu_s", _cpu_s() - cpu0, "{:.0f}")
        figure("wall_s", time.time() - t0, "{:.0f}")
        return 0
    except (BenchError, params.ParamsError) as exc:
        print(f"logic bench failed: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

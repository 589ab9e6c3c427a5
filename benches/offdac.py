"""Offset DAC of the front end: reach, monotonicity, step and trim residual
over fixed mismatch seeds, pad-referred, through the lane's deciding latch
(transistors, command bench `offdac`).

Per seed (20 fixed seeds 0..19) benches.offset_cal.run_seed draws the
corner's vtsigma on every device under offset_cal.frontend_mismatch_
prefixes() (bias mirror, ctle with its calibration switches, offdac, la, the
sampling latches xpd.xl1/xpd.xl2), one draw per logical device as the lane
draws it, reads the draw back from ngspice, and runs two decks
(offset_cal's docstring has the circuits and the procedures):
  table (DC): the la null at each code 0..63, pad-referred (the only
    instrument is a servo EMF in series with the transmitter's 50 ohm legs):
    code 32's sweep, then one copy of the front end a code, each started at
    the nominal operating point of its code (offset_cal.run_table_copies;
    the table deck of an operating point a code when that fails);
  latch deck (transient, 1 ps steps, 4 GHz clock into a phbuf): the logic's
    search (rtl/offset_cal.sv's algorithm) with cal = 1 and PRBS7 on the
    pads, on the decisions of the deciding latch xpd.xl1; then, with cal =
    0, the pad input at which that latch splits its decisions at the code
    the search chose.
  off(k) = -(null(k) + s), s = threshold(code) - null(code): the offset at
  every code through the latch (rising with the code).

Figures (the specification's rows, bench `offdac`):
  reach_neg_mv = min over seeds of -off(0); reach_pos_mv = min over seeds
    of off(63): counted from zero with each seed's own offset included (the
    correction the trim still has for an offset of the other sign). A seed
    whose end code does not reach zero gives a negative reach.
  nonmonotonic_steps: over all seeds, the adjacent-code steps with
    off(k+1) < off(k).
  max_step_mv: the largest |off(k+1) - off(k)| over all seeds and codes.
  residual_mv: the worst over the seeds of |off(code)| at the code the
    search chose: the pad-referred input at which the deciding latch splits
    its decisions there. The bench is noiseless, so the search's final
    comparison of code and code + 1 always ties and keeps code (the
    highest code whose decisions are all zero): the residual is up to one
    step; with noise the logic picks the nearer of the two.
  seeds: the seeds run.
  vt_sigma_mv: the smallest over the seeds of the rms of the offsets that
    ngspice holds (read back), over the whole drawn set.
  Also printed (no row): dac_span_neg_mv, dac_span_pos_mv (the DAC alone,
  smallest over seeds), lsb_mv (mean step), offset_rms_mv (off at the
  code midway, 31.5, over the seeds: the front end's own offset,
  pad-referred), latch_shift_rms_mv, search_failures, cpu_table_s, cpu_search_s,
  cpu_threshold_s (and with --validate cpu_validate_*_s: ngspice's own CPU
  seconds of each part, all seeds), ngspice_cpu_s (all decks), run_time_s.

--validate N: for the first N seeds also measure the latch's threshold at
codes 0 and 63 and print how far its shift there lies from the shift at the
trimmed code (the figures take the shift as the same at every code), and
the edges of the latch's hysteresis band at the trimmed code (the latch's
previous decision holds within it: docs/notes/offdac-latch-hysteresis.md);
the threshold the bisection finds lies inside that band.

Usage: python3 -m benches.offdac [--corner tt] [--seeds 20] [--validate N];
USLOCK_JOBS seeds at once (default 2). Exits non-zero on any failure.
"""
from __future__ import annotations

import argparse
import os
import sys
import time

import numpy as np

from benches import common as cm
from benches import offset_cal as oc

N_CODES = 64
N_SEEDS = 20
SIGMA_TOL = 1e-4           # read-back sigma may sit this far (relative) below the corner's


# ------------------------------------------------------------- reductions
def check_table(off_mv) -> np.ndarray:
    """A (seeds, 64) table of finite offsets in mV; anything else raises."""
    try:
        t = np.asarray(off_mv, dtype=float)
    except (TypeError, ValueError) as exc:
        raise cm.BenchError(f"offset table is not numeric: {exc}") from exc
    if t.ndim != 2 or t.shape[1] != N_CODES or t.shape[0] < 1:
        raise cm.BenchError(f"offset table has shape {t.shape}, expected (seeds, {N_CODES})")
    if not np.all(np.isfinite(t)):
        raise cm.BenchError("offset table holds non-finite values")
    return t


def reach_mv(off_mv) -> tuple[float, float]:
    """(reach_neg, reach_pos), worst seed: min of -off(0) and min of off(63)."""
    t = check_table(off_mv)
    return float(np.min(-t[:, 0])), float(np.min(t[:, -1]))


def dac_span_mv(off_mv) -> tuple[float, float]:
    """The DAC alone from code 32, worst seed: min of off(32) - off(0) and of
    off(63) - off(32)."""
    t = check_table(off_mv)
    return float(np.min(t[:, 32] - t[:, 0])), float(np.min(t[:, -1] - t[:, 32]))


def nonmonotonic_steps(off_mv) -> int:
    """Adjacent-code steps that move the offset backwards, over all seeds."""
    t = check_table(off_mv)
    return int(np.sum(np.diff(t, axis=1) < 0))


def max_step_mv(off_mv) -> float:
    """Largest |off(k+1) - off(k)| over all seeds and codes."""
    t = check_table(off_mv)
    return float(np.max(np.abs(np.diff(t, axis=1))))


def residual_mv(off_mv, codes) -> float:
    """Worst |off(code)| at each seed's chosen code."""
    t = check_table(off_mv)
    try:
        cs = [int(c) for c in codes]
    except (TypeError, ValueError) as exc:
        raise cm.BenchError(f"chosen codes are not integers: {codes!r}") from exc
    if len(cs) != t.shape[0] or any(c != float(c0) for c, c0 in zip(cs, codes)):
        raise cm.BenchError(f"need one integer code per seed, got {codes!r}")
    if any(not 0 <= c < N_CODES for c in cs):
        raise cm.BenchError(f"a chosen code is outside 0..{N_CODES - 1}: {cs}")
    return float(max(abs(t[s, c]) for s, c in enumerate(cs)))


def offset_rms_mv(off_mv) -> float:
    """rms over the seeds of the offset midway between codes 31 and 32."""
    t = check_table(off_mv)
    return float(np.sqrt(np.mean(((t[:, 31] + t[:, 32]) / 2) ** 2)))


def drawn_sigma_mv(sigmas_v, corner_sigma_v: float) -> float:
    """The smallest read-back sigma over the seeds (mV); below the corner's
    vtsigma (beyond print rounding) raises: the draw is scaled to it."""
    try:
        s = np.asarray(sigmas_v, dtype=float)
    except (TypeError, ValueError) as exc:
        raise cm.BenchError(f"read-back sigmas are not numeric: {exc}") from exc
    if s.ndim != 1 or s.size < 1 or not np.all(np.isfinite(s)):
        raise cm.BenchError(f"need one finite read-back sigma a seed, got {sigmas_v!r}")
    if not corner_sigma_v > 0:
        raise cm.BenchError(f"corner vtsigma {corner_sigma_v!r} is not positive")
    low = float(np.min(s))
    if low < corner_sigma_v * (1 - SIGMA_TOL):
        raise cm.BenchError(f"a seed's read-back sigma {low * 1e3:.4f} mV is below the "
                            f"corner's {corner_sigma_v * 1e3:.4f} mV")
    return low * 1e3


def part_cpu_s(results) -> dict:
    """ngspice CPU seconds of each part, summed over the seeds: the table
    deck, and each phase of the latch deck (the search, with the
    transient's operating point; the threshold at the chosen code, with its
    fallback when it ran; the validation's thresholds and band). A seed
    without its table's or its phases' times, or whose parts do not add up
    to its total, raises."""
    out = {"table": 0.0}
    for r in results:
        ph = dict(getattr(r.latch, "phase_cpu_s", None) or {})
        if not ph or not np.isfinite(r.table_cpu_s) or r.table_cpu_s < 0:
            raise cm.BenchError(f"seed {r.seed}: no CPU time of its table or of its latch "
                                "deck's phases")
        if any(not np.isfinite(v) or v < 0 for v in ph.values()):
            raise cm.BenchError(f"seed {r.seed}: a phase's CPU time is not a time: {ph}")
        if abs(r.table_cpu_s + sum(ph.values()) - r.cpu_s) > 0.05 + 1e-3 * r.cpu_s:
            raise cm.BenchError(f"seed {r.seed}: parts {r.table_cpu_s:.2f} + {ph} s do not add "
                                f"up to its {r.cpu_s:.2f} s")
        out["table"] += r.table_cpu_s
        for name, v in ph.items():
            key = {"search": "search", "threshold_t0": "threshold"}.get(name, f"validate_{name}")
            out[key] = out.get(key, 0.0) + v
    return out


# ------------------------------------------------------------- bench
OFFDAC_PRIORITY = 25       # slot priority of the offdac bench's runs (benches/lane.py has the
                           # scale): above fd's, under the lane's; at 0 its 20 seeds waited past
                           # its 40-minute time-out behind the lanes, fd and the scan in the CI
                           # run of 1149666


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--seeds", type=int, default=N_SEEDS)
    ap.add_argument("--validate", type=int, default=0, metavar="N",
                    help="for the first N seeds also measure the latch's threshold at "
                         "codes 0 and 63")
    a = ap.parse_args(argv)
    t_start = time.time()
    cm.BENCH_PRIORITY = OFFDAC_PRIORITY
    c = cm.corner(a.corner)
    if a.seeds < 1:
        raise cm.BenchError("need at least one seed")
    jobs = cm.jobs(2)
    base = cm.run_dir(f"offdac/{c['name']}")
    groups = oc.mismatch_groups()
    print(f"corner = {c['name']} (vdd {c['vdd']:g} V, {c['temp']:g} C, process {c['process']})")
    print(f"logical devices with mismatch: {len(groups)} (prefixes "
          f"{', '.join(oc.frontend_mismatch_prefixes())}), seeds 0..{a.seeds - 1}, {jobs} jobs")

    def one(seed):
        return oc.run_seed(c, base / f"seed{seed:02d}", seed, validate=seed < a.validate,
                           groups=groups)

    with cm.Pool(jobs) as ex:
        results = list(ex.map(one, range(a.seeds)))
    fails = [r.seed for r in results if r.latch.search_failed]
    table = check_table([r.offsets_v() * 1e3 for r in results])
    codes = [r.code for r in results]
    np.savetxt(base / "offdac_table_mv.txt", table, fmt="%.5f",
               header="rows: seeds 0..; columns: codes 0..63; pad-referred offset through "
                      "the deciding latch (mV), written by python3 -m benches.offdac")
    for r, off in zip(results, table):
        line = (f"seed {r.seed:2d}: off(0) {off[0]:8.3f}  off(32) {off[32]:8.3f}  "
                f"off(63) {off[63]:8.3f} mV  code {r.code:2d}  residual {off[r.code]:7.3f} mV  "
                f"latch shift {r.shift_v() * 1e3:6.3f} mV  steps {np.diff(off).min():.3f}.."
                f"{np.diff(off).max():.3f} mV")
        if r.latch.search_failed:
            line += "  SEARCH FOUND NO SPLIT"
        if r.seed < a.validate:
            dn, up = r.latch.band
            line += (f"  shift at 0 / 63 minus at code: {(r.shift_v(0) - r.shift_v()) * 1e3:+.3f} / "
                     f"{(r.shift_v(63) - r.shift_v()) * 1e3:+.3f} mV  hysteresis band "
                     f"{dn * 1e3:.3f}..{up * 1e3:.3f} mV (threshold "
                     f"{r.latch.thresholds[r.code] * 1e3:.3f})")
        print(line)
    neg, pos = reach_mv(table)
    sneg, spos = dac_span_mv(table)
    cm.figure("reach_neg_mv", neg, "{:.3f}")
    cm.figure("reach_pos_mv", pos, "{:.3f}")
    cm.figure("nonmonotonic_steps", nonmonotonic_steps(table), "{:d}")
    cm.figure("max_step_mv", max_step_mv(table), "{:.4f}")
    cm.figure("residual_mv", residual_mv(table, codes), "{:.4f}")
    cm.figure("seeds", len(results), "{:d}")
    cm.figure("vt_sigma_mv", drawn_sigma_mv([r.sigma_v for r in results], c["vtsigma"]), "{:.4f}")
    cm.figure("dac_span_neg_mv", sneg, "{:.3f}")
    cm.figure("dac_span_pos_mv", spos, "{:.3f}")
    cm.figure("lsb_mv", float(np.mean(np.diff(table, axis=1))), "{:.4f}")
    cm.figure("offset_rms_mv", offset_rms_mv(table), "{:.3f}")
    cm.figure("latch_shift_rms_mv",
              float(np.sqrt(np.mean([(r.shift_v() * 1e3) ** 2 for r in results]))), "{:.3f}")
    cm.figure("search_failures", len(fails), "{:d}")
    if a.validate:
        val = [r for r in results if r.seed < a.validate]
        cm.figure("latch_band_max_mv", max((r.latch.band[1] - r.latch.band[0]) * 1e3 for r in val),
                  "{:.3f}")
        cm.figure("threshold_off_band_centre_max_mv",
                  max(abs(r.latch.thresholds[r.code] - sum(r.latch.band) / 2) * 1e3 for r in val),
                  "{:.3f}")
        cm.figure("latch_shift_spread_max_mv",
                  max(max(abs(r.shift_v(k) - r.shift_v()) for k in (0, 63)) * 1e3 for r in val),
                  "{:.3f}")
    parts = part_cpu_s(results)
    parts["nominal"] = oc.nominal_cpu_s()
    for name, sec in parts.items():
        cm.figure(f"cpu_{name}_s", sec, "{:.1f}")
    cm.figure("ngspice_cpu_s", sum(r.cpu_s for r in results) + parts["nominal"], "{:.1f}")
    cm.figure("run_time_s", time.time() - t_start, "{:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except cm.BenchError as exc:
        print(f"offdac: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)

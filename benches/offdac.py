"""Offset DAC of the limiting amplifier: reach, monotonicity, step and trim
residual over fixed mismatch seeds (transistors, block bench `offdac`).

What is measured, per seed (20 fixed seeds 0..19, numpy default_rng(seed);
delvtrand drawn normal with sigma = the corner's vtsigma for every device of
la, in the order of benches.offset_cal.la_devices(), and applied with `alter`
to n.xla.<path> as benches/offset_cal.py does):

  One transient steps the code 0..63 (os5..os0 from PWL sources, 0 or vdd,
  20 ps edges, all bits at once as a register would). Each code has two
  phases:
  B (cal = 1, 250 ps): the la output v(la_p) - v(la_n) with its inputs
    shorted by the first stage's switch: the sign that the logic's search
    reads (code 0 starts here from the operating point).
  A (cal = 0, 700 ps; 2 ns for code 0): a servo (bench instrument: an
    integrator of -(la output), bounded to +-0.3 V, added as +vz/2, -vz/2
    in series with the la inputs) drives the input differential vz(k) that
    zeroes the la output. off(k) = -vz(k), read at the end of the phase;
    the bench fails if vz still moves by more than 20 uV (plus 1 % of the
    step into that code) over the last 100 ps, or the output is left above
    1 mV, at any code with |vz| < 150 mV. Beyond 150 mV an unsettled code
    (the first stage's pair nearly fully steered, its gain gone, so the DAC
    current can hardly be cancelled) is listed, counted in
    codes_beyond_servo, and enters the table at the value reached (a lower
    bound of its magnitude). The servo keeps the la in its
    linear range, so the end codes, where an open la output clamps, are
    measured as well as the middle ones. Between phases the integrator
    holds its state, so each code settles from the last one's value.
  The servo is a transient, not a DC sweep, on purpose: DC solutions with
  the decoder's inputs between levels (a swept code) and `op` from scratch
  per code fail to converge at some codes on this kit (see
  docs/notes/offdac-convergence.md). Its DC values agree with a converged
  DC sweep of the same deck to ~2 uV (seed 0, tt).

Drive and load as in the lane: the la inputs are the outputs of a matched
  (mismatch-free) ctle, with term before it and the pads held at config
  [tx] vcm_v through 50 ohm, so the la sees the ctle's own common mode and
  its 1.2 kohm source impedance at every corner; the servo's differential
  adds in series (+vz/2, -vz/2). The la output carries its next stage: four
  nmos_lvt nfin=8 pairs with their own tails and 1.1 kohm loads (two latch
  data pairs and two clock pairs, as benches/frontend.py).

Figures (the specification's rows, bench `offdac`):
  reach_neg_mv = min over seeds of -off(0); reach_pos_mv = min over seeds of
    off(63). These are the input-referred offsets of the whole la at the end
    codes, its own mismatch included: the correction range that the DAC
    leaves around zero, i.e. how large an offset of the opposite sign (the
    mismatch drawn, plus any offset arriving from before the la) the trim
    can still cancel. The DAC's span from code 32 (off(0) - off(32)) is not
    the figure: it ignores that the seed's mismatch already uses part of the
    range. The sign is kept: a seed whose end code does not even reach zero
    (off(0) > 0) gives a negative reach and fails the row instead of passing
    as a magnitude.
  nonmonotonic_steps: over all seeds, the adjacent-code steps with
    off(k+1) < off(k).
  max_step_mv: the largest |off(k+1) - off(k)| over all seeds and codes.
  residual_mv: the logic's successive-approximation search
    (benches.offset_cal.sar_search, the search find_offset_code runs) on the
    cal = 1 outputs of phase B picks the code; the residual is |off(code)|
    from phase A (cal = 0, zeroing input) at that code. Worst seed. The
    cal = 1 table is the one offset_cal.code_table solves with an `op` per
    code (same circuit: term, ctle, la, the same dummy load), here taken
    from the transient; --check-cal N runs find_offset_code itself for the
    first N seeds and compares its code.
  seeds = 20, vt_sigma_mv = the corner's vtsigma in mV.
  Also printed (no row): dac_span_neg_mv, dac_span_pos_mv (the DAC alone,
  smallest over seeds), lsb_mv (mean step), mismatch_offset_rms_mv
  (off(32) over the seeds), run_time_s.

Usage: python3 -m benches.offdac [--corner tt] [--seeds 20]; USLOCK_JOBS
ngspice processes at once (default 4). Exits non-zero on any failure.
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import common as cm
from benches import offset_cal as oc

N_CODES = 64
N_SEEDS = 20
T_START_S = 0.2e-9        # code 0 at cal = 1 from the operating point
T_CAL_S = 0.25e-9         # phase B: cal = 1, servo open; the output sign the search reads
T_ZERO_S = 0.7e-9         # phase A: cal = 0, servo closed (~15 time constants)
T_FIRST_S = 2.0e-9        # phase A of code 0: the servo starts from zero
T_EDGE_S = 20e-12         # code, cal and servo-enable edges
T_MAX_STEP_S = 10e-12
T_SETTLE_CHECK_S = 0.1e-9 # the zeroing input must be still over this window
MAX_DRIFT_V = 20e-6        # ... plus DRIFT_FRAC of the step into that code
DRIFT_FRAC = 0.01
BEYOND_V = 0.15            # beyond this an unsettled code is listed, not a failure
T_CAL_CHECK_S = 50e-12     # the cal = 1 output must be still over this window
SERVO_GS = 3.3e-3         # integrator transconductance (S)
SERVO_C = 1e-12           # integrator capacitance (F)
SERVO_BOOST_V = 0.05      # the integrator's gain rises as (1 + (vz/this)^2): the la's gain falls there
SERVO_LIMIT_V = 0.3       # the servo's bound (keeps the la inputs in range)
MAX_OUT_V = 1e-3          # |la output| the servo must leave at every code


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


# ------------------------------------------------------------- simulation
def draw_delvt(devices, seed: int, sigma_v: float) -> dict:
    rng = np.random.default_rng(seed)
    return dict(zip(devices, rng.normal(0.0, sigma_v, len(devices))))


def schedule() -> dict:
    """Times of the transient (s): code k starts at t0[k]; phase B (cal = 1,
    servo open) lasts T_CAL_S, then phase A (cal = 0, servo closed) lasts
    T_ZERO_S (T_FIRST_S for code 0, where the servo starts from zero)."""
    t0, tb, ta = [], [], []
    t = T_START_S
    for k in range(N_CODES):
        t0.append(t)
        tb.append(t + T_CAL_S)
        t = tb[-1] + (T_FIRST_S if k == 0 else T_ZERO_S)
        ta.append(t)
    return {"t0": t0, "t_cal": tb, "t_zero": ta, "t_stop": t + T_EDGE_S}


def _pwl(times_levels, edge_s) -> str:
    """PWL text from (time, level) steps, each taken with a real edge."""
    pts = []
    level = times_levels[0][1]
    pts.append((0.0, level))
    for t, new in times_levels[1:]:
        if new != level:
            pts += [(t, level), (t + edge_s, new)]
            level = new
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in pts)


def tran_deck(c, sysc, delvt, out_name) -> str:
    """One transient through the 64 codes: per code the cal = 1 output, then
    the zeroing input with cal = 0."""
    vcm = sysc["tx"]["vcm_v"]
    vdd = c["vdd"]
    sch = schedule()
    loads = "".join(f"""Nld{k}_p ld{k}_n la_p ld{k}_t 0 nmos_lvt l=20n nfin=8
Nld{k}_n ld{k}_p la_n ld{k}_t 0 nmos_lvt l=20n nfin=8
Nld{k}_tail ld{k}_t vbn 0 0 nmos_lvt l=20n nfin=16
Rld{k}_p vdd_load ld{k}_p {{1100*rscale}}
Rld{k}_n vdd_load ld{k}_n {{1100*rscale}}
Cwld{k}_p ld{k}_p 0 {{cwire*wscale}}
Cwld{k}_n ld{k}_n 0 {{cwire*wscale}}
""" for k in range(4))
    bits = ""
    for b in range(5, -1, -1):
        steps = [(0.0, vdd * ((0 >> b) & 1))] + [(sch["t0"][k], vdd * ((k >> b) & 1))
                                                 for k in range(1, N_CODES)]
        bits += f"Vos{b} os{b} 0 PWL({_pwl(steps, T_EDGE_S)})\n"
    cal_steps = [(0.0, vdd)]
    en_steps = [(0.0, 0.0)]
    for k in range(N_CODES):
        if k:
            cal_steps.append((sch["t0"][k], vdd))
            en_steps.append((sch["t0"][k], 0.0))
        cal_steps.append((sch["t_cal"][k], 0.0))
        en_steps.append((sch["t_cal"][k], 1.0))
    return (cm.deck_head("offdac: la offset at every code (cal = 1 output, zeroing input)",
                         c, ["la"]) + f"""
Vdd_ctle vdd_ctle 0 {{vdd}}
Vdd_la vdd_la 0 {{vdd}}
Vdd_load vdd_load 0 {{vdd}}
Vdd_bias vdd_bias 0 {{vdd}}
Iref vdd_bias iref {sysc['bias']['iref_a']:g}
Xbias iref vbn vdd_bias 0 bias
* pads at the transmitter's common mode, a matched ctle as the la's driver
Vpad_p padsrc_p 0 {vcm:g}
Vpad_n padsrc_n 0 {vcm:g}
Rpad_p padsrc_p pad_p 50
Rpad_n padsrc_n pad_n 50
Xterm pad_p pad_n 0 term
Xctle pad_p pad_n ctle_p ctle_n vbn vdd_ctle 0 ctle
* servo (bench instrument): an integrator of -(v(la_p) - v(la_n)) (time
* constant ~C/(gs*A) ~40 ps; gs grows with |vz| where the la's gain A falls), bounded to +-{SERVO_LIMIT_V:g} V, added +-vz/2 in series
* with the ctle outputs; srv_en = 0 holds its state and opens it
Vsrv_en srv_en 0 PWL({_pwl(en_steps, T_EDGE_S)})
Bint 0 vint I = v(srv_en)*{SERVO_GS:g}*(1+(v(vz)/{SERVO_BOOST_V:g})^2)*(v(la_n)-v(la_p))
Cint vint 0 {SERVO_C:g}
Rint vint 0 1e9
Bsrv vz 0 V = v(srv_en)*{SERVO_LIMIT_V:g}*tanh(v(vint)/{SERVO_LIMIT_V:g})
Eser_p la_in_p ctle_p vz 0 0.5
Eser_n la_in_n ctle_n vz 0 -0.5
* code bits (0 or vdd, {T_EDGE_S * 1e12:g} ps edges) and cal
{bits}Vcal cal 0 PWL({_pwl(cal_steps, T_EDGE_S)})
Xla la_in_p la_in_n la_p la_n os5 os4 os3 os2 os1 os0 cal vbn vdd_la 0 la
""" + loads + f"""Cw_la_p la_p 0 {{cwire*wscale}}
Cw_la_n la_n 0 {{cwire*wscale}}
Cw_la_in_p la_in_p 0 {{cwire*wscale}}
Cw_la_in_n la_in_n 0 {{cwire*wscale}}
.control
""" + oc._alter_lines(delvt) + f"""tran 1p {sch['t_stop']:.6e} 0 {T_MAX_STEP_S:g}
let vin = v(la_in_p) - v(la_in_n)
let vout = v(la_p) - v(la_n)
set wr_singlescale
wrdata {out_name} vin vout
echo USLOCK_DONE
.endc
.end
""")


def seed_tables(c, sysc, folder, delvt, tag):
    """(off, out_cal, beyond) for codes 0..63: the input-referred offset in
    volts (cal = 0, zeroing input), the la output with cal = 1 (volts), and
    where the servo could not zero the output within its bound."""
    out_name = f"offdac_{tag}.txt"
    (folder / out_name).unlink(missing_ok=True)
    cm.run_ngspice(tran_deck(c, sysc, delvt, out_name), folder, f"offdac_{tag}")
    d = np.loadtxt(folder / out_name, ndmin=2)
    if d.ndim != 2 or d.shape[1] != 3 or len(d) < 10 * N_CODES:
        raise cm.BenchError(f"{out_name}: shape {d.shape}, expected (many, 3)")
    t, vin, vout = d[:, 0], d[:, 1], d[:, 2]
    sch = schedule()
    if t[-1] < sch["t_stop"] * (1 - 1e-6):
        raise cm.BenchError(f"{out_name}: transient stopped at {t[-1]:.3g} s")
    ta = np.array(sch["t_zero"])
    tb = np.array(sch["t_cal"])
    vz = np.interp(ta, t, vin)
    vz_early = np.interp(ta - T_SETTLE_CHECK_S, t, vin)
    out_a = np.interp(ta, t, vout)
    vcal = np.interp(tb, t, vout)
    vshort = np.interp(tb, t, vin)
    vcal_early = np.interp(tb - T_CAL_CHECK_S, t, vout)
    moving = np.abs(vcal - vcal_early) > 0.05 * np.abs(vcal) + 50e-6
    if np.any(moving):
        raise cm.BenchError(f"{out_name}: cal = 1 output still moving at codes "
                            f"{list(np.nonzero(moving)[0])}")
    # a code where the servo is not settled (output not zeroed, or vz still
    # moving) beyond BEYOND_V: the la's first stage can hardly cancel that
    # code's DAC current (its pair nearly fully steered, its gain gone), and
    # off(k) is only known to exceed the value reached. Inside BEYOND_V an
    # unsettled servo is a bench failure.
    step = np.abs(np.diff(vz, prepend=vz[0]))
    drift = np.abs(vz - vz_early)
    unsettled = (np.abs(out_a) > MAX_OUT_V) | (drift > MAX_DRIFT_V + DRIFT_FRAC * step)
    beyond = unsettled & (np.abs(vz) > BEYOND_V)
    if np.any(unsettled & ~beyond):
        k = int(np.argmax(unsettled & ~beyond))
        raise cm.BenchError(f"{out_name}: servo not settled at code {k}: |la out| "
                            f"{abs(out_a[k]):.3g} V, input moving {drift[k]:.3g} V over the "
                            f"last {T_SETTLE_CHECK_S * 1e12:g} ps")
    if np.max(np.abs(vshort)) > 1e-4:
        raise cm.BenchError(f"{out_name}: la inputs not shorted with cal = 1 "
                            f"({np.max(np.abs(vshort)):.3g} V)")
    return -vz, vcal, beyond


def one_seed(c, sysc, base, devices, seed, check_cal):
    folder = base / f"seed{seed:02d}"
    tag = f"s{seed:02d}"
    delvt = draw_delvt(devices, seed, c["vtsigma"])
    off, vcal, beyond = seed_tables(c, sysc, folder, delvt, tag)
    code, _ = oc.sar_search(vcal)
    ref = None
    if check_cal:
        try:
            ref = oc.find_offset_code(c, folder, delvt, tag)
        except cm.BenchError as exc:
            print(f"seed {seed}: find_offset_code failed ({str(exc)[:160]})", flush=True)
            ref = (None, float("nan"))
    return seed, off * 1e3, int(code), ref, [int(k) for k in np.nonzero(beyond)[0]]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--seeds", type=int, default=N_SEEDS)
    ap.add_argument("--check-cal", type=int, default=0, metavar="N",
                    help="for the first N seeds also run benches.offset_cal.find_offset_code "
                         "and require its code to equal the swept table's (slow)")
    a = ap.parse_args(argv)
    t_start = time.time()
    c = cm.corner(a.corner)
    sysc = cm.system()
    jobs = int(os.environ.get("USLOCK_JOBS", "4"))
    if jobs < 1:
        raise cm.BenchError("USLOCK_JOBS must be at least 1")
    base = cm.run_dir(f"offdac/{c['name']}")
    devices = oc.la_devices()
    if not devices:
        raise cm.BenchError("no devices found in la")
    print(f"corner = {c['name']} (vdd {c['vdd']:g} V, {c['temp']:g} C, process {c['process']})")
    print(f"devices with mismatch: {len(devices)}, seeds 0..{a.seeds - 1}, {jobs} jobs")
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        results = list(ex.map(lambda s: one_seed(c, sysc, base, devices, s, s < a.check_cal),
                              range(a.seeds)))
    results.sort(key=lambda r: r[0])
    table = check_table([r[1] for r in results])
    codes = [r[2] for r in results]
    np.savetxt(base / "offdac_table_mv.txt", table, fmt="%.5f",
               header="rows: seeds 0..; columns: codes 0..63; input-referred offset (mV), "
                      "cal = 0, zeroing input")
    for seed, off, code, ref, beyond in results:
        line = (f"seed {seed:2d}: off(0) {off[0]:8.3f}  off(32) {off[32]:8.3f}  "
                f"off(63) {off[63]:8.3f} mV  code {code:2d}  residual {off[code]:7.3f} mV")
        if ref is not None and ref[0] is not None:
            line += f"  find_offset_code: code {ref[0]:2d}, residual {ref[1]:7.3f} mV"
        if beyond:
            line += f"  not settled beyond +-{BEYOND_V * 1e3:g} mV at codes {beyond}"
        print(line)
    bad = [r[0] for r in results if r[3] is not None and r[3][0] is not None and r[3][0] != r[2]]
    if bad:
        raise cm.BenchError(f"find_offset_code picked another code at seeds {bad}")
    neg, pos = reach_mv(table)
    sneg, spos = dac_span_mv(table)
    cm.figure("reach_neg_mv", neg, "{:.3f}")
    cm.figure("reach_pos_mv", pos, "{:.3f}")
    cm.figure("nonmonotonic_steps", nonmonotonic_steps(table), "{:d}")
    cm.figure("max_step_mv", max_step_mv(table), "{:.4f}")
    cm.figure("residual_mv", residual_mv(table, codes), "{:.4f}")
    cm.figure("seeds", len(results), "{:d}")
    cm.figure("vt_sigma_mv", c["vtsigma"] * 1e3, "{:.3g}")
    cm.figure("dac_span_neg_mv", sneg, "{:.3f}")
    cm.figure("dac_span_pos_mv", spos, "{:.3f}")
    cm.figure("lsb_mv", float(np.mean(np.diff(table, axis=1))), "{:.4f}")
    cm.figure("mismatch_offset_rms_mv", float(np.sqrt(np.mean(table[:, 32] ** 2))), "{:.3f}")
    cm.figure("codes_beyond_servo", sum(len(r[4]) for r in results), "{:d}")
    cm.figure("run_time_s", time.time() - t_start, "{:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except cm.BenchError as exc:
        print(f"offdac: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)

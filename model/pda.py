"""The model's eye: peak-distortion analysis of the pulse response at the la
input, carried through the la's measured static characteristic.

Sources:
- Casper, Haycock and Mooney, "An accurate and efficient analysis method for
  multi-Gb/s chip-to-chip signaling schemes" (Symposium on VLSI Circuits,
  2002): peak-distortion analysis, the worst-case eye from one pulse
  response by superposition.
- Hall and Heck, "Advanced Signal Integrity for High-Speed Digital Designs",
  chapter 13, peak distortion analysis (equations 13-41 and 13-42): the
  worst-case 1 is the pulse's main cursor plus every ISI sample below the
  steady low level, the worst-case 0 the steady low level plus every ISI
  sample above it.

What it assumes (docs/model.md gives the reasoning and the check):
- everything before the la is linear and time-invariant, so the la input is
  the steady low level plus the sum of the record's pulse response over the
  bits sent (pulse_v: one 1 among 0s less the all-0 response, at the TX's
  full swing); the front end is differential and symmetric, so the steady
  low level is minus half the steady step (the sum of all cursors);
- the pulse is zero outside its record (checked: both ends settled);
- the la is its measured DC characteristic (frontend.la_vin_v ->
  la_vout_v), a static monotonic map: the worst-case patterns at its input
  are the worst at its output and a crossing keeps its time. Its own zero
  is taken out (the trimmed residual offset enters the budgets from
  offset_code_v, not from this curve). The la's own bandwidth is not in the
  model: docs/model.md gives the agreement this reading reached;
- the eye is the inner eye, worst-case 1 above worst-case 0, over every
  bit pattern the pulse reaches (PDA), at the best sampling phase.

Times are in UI from the pulse record's first sample (t = 0). No argument
has a default; ModelError is raised on any input the model cannot use.
"""
from __future__ import annotations

import math
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# phase resolution of the eye curves: 128 phases a UI (~1 ps at 8 Gb/s),
# finer than the 1 ps step of the transistor runs it is compared with
PHASES_PER_UI = 128
# a pulse record must have settled at both ends to this share of its peak
# (the analysis takes the pulse as zero outside its record)
SETTLED_SHARE = 0.02
# beyond an end of the la characteristic its end value is held while the
# error that can make (end slope x distance) stays below this share of it
HOLD_ERROR_SHARE = 0.01
# sampling times whose la-output height is within this of the largest form
# the plateau whose middle is the best sampling time
PLATEAU_TOL_V = 1e-4


class ModelError(ValueError):
    """The record or a call gives the model something it cannot use."""


def link() -> dict:
    """The [link] numbers of config/system.toml (ui_s, clock_hz, ...)."""
    with open(ROOT / "config" / "system.toml", "rb") as fh:
        return tomllib.load(fh)["link"]


def _finite_1d(name, x, min_len=2) -> np.ndarray:
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size < min_len:
        raise ModelError(f"{name}: expected a 1-D sequence of {min_len} or more numbers")
    if not np.all(np.isfinite(a)):
        raise ModelError(f"{name}: NaN or inf")
    return a


def _positive(name, v) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float, np.floating)) or not (
            math.isfinite(v) and v > 0):
        raise ModelError(f"{name}: expected a positive finite number, got {v!r}")
    return float(v)


# ------------------------------------------------------------ the cursors
def cursor_table(*, pulse_v, pulse_dt_s: float, t_ui_s: float, phases_per_ui: int) -> np.ndarray:
    """The pulse response sampled once a UI at every phase:
    c[k, j] = p((k + j / phases_per_ui) * UI), t = 0 at the record's first
    sample, for every whole UI k the record spans (the pulse is linearly
    interpolated between its samples and taken as zero after its record).
    Raises when the record has not settled at either end (a share
    SETTLED_SHARE of its peak) or is too short for one UI."""
    p = _finite_1d("pulse_v", pulse_v, min_len=4)
    dt = _positive("pulse_dt_s", pulse_dt_s)
    ui = _positive("t_ui_s", t_ui_s)
    if not isinstance(phases_per_ui, int) or phases_per_ui < 8:
        raise ModelError(f"phases_per_ui must be an int of 8 or more, got {phases_per_ui!r}")
    peak = float(np.max(np.abs(p)))
    if peak <= 0:
        raise ModelError("pulse_v: the pulse is zero everywhere")
    for end, v in (("first", p[0]), ("last", p[-1])):
        if abs(v) > SETTLED_SHARE * peak:
            raise ModelError(f"pulse_v: its {end} sample is {abs(v) / peak:.1%} of its peak; the "
                             f"record must settle within {SETTLED_SHARE:.0%} at both ends")
    t_rec = (p.size - 1) * dt
    n_ui = int(math.floor(t_rec / ui))
    if n_ui < 2:
        raise ModelError(f"pulse_v: the record spans {t_rec / ui:.2f} UI; two or more needed")
    t = (np.arange(n_ui)[:, None] + np.arange(phases_per_ui)[None, :] / phases_per_ui) * ui
    return np.interp(t, np.arange(p.size) * dt, p, right=0.0)


def steady_step_v(*, cursors_v) -> np.ndarray:
    """The steady step (all 1s less all 0s) at each phase: the sum of the
    cursors (superposition of a 1 in every UI)."""
    c = np.asarray(cursors_v, dtype=float)
    if c.ndim != 2 or c.shape[0] < 2:
        raise ModelError("cursors_v: expected a (cursors, phases) table")
    return c.sum(axis=0)


def worst_levels(*, cursors_v, main: int) -> tuple[np.ndarray, np.ndarray]:
    """Hall and Heck, chapter 13, equations 13-41 and 13-42, above the steady
    low level: at every phase, the worst-case 1 is the main cursor plus
    every other cursor that is negative, the worst-case 0 is the sum of
    every other cursor that is positive. MAIN is the index of the cursor of
    the decided bit. Returns (wc1_v, wc0_v), one value a phase."""
    c = np.asarray(cursors_v, dtype=float)
    if c.ndim != 2 or c.shape[0] < 2:
        raise ModelError("cursors_v: expected a (cursors, phases) table")
    if not isinstance(main, (int, np.integer)) or not 0 <= main < c.shape[0]:
        raise ModelError(f"main cursor {main!r} is not one of 0..{c.shape[0] - 1}")
    others = np.delete(c, int(main), axis=0)
    wc1 = c[int(main)] + np.minimum(others, 0.0).sum(axis=0)
    wc0 = np.maximum(others, 0.0).sum(axis=0)
    return wc1, wc0


def worst_patterns(*, cursors_v, main: int, phase: int) -> tuple[list[int], list[int], int]:
    """The bit patterns that give the worst-case 1 and 0 of worst_levels at
    cursor MAIN and phase index PHASE, in the order they are sent (earliest
    bit first), and the position of the decided bit in them. A bit sent i UI
    before the decided one adds cursor MAIN + i (it is i UI further into its
    pulse), a bit sent i UI after it cursor MAIN - i."""
    c = np.asarray(cursors_v, dtype=float)
    if c.ndim != 2 or not 0 <= phase < c.shape[1]:
        raise ModelError(f"phase index {phase!r} outside the table")
    if not 0 <= main < c.shape[0]:
        raise ModelError(f"main cursor {main!r} outside the table")
    col = c[:, phase]
    one = [1 if col[k] < 0 else 0 for k in range(c.shape[0])]
    zero = [1 if col[k] > 0 else 0 for k in range(c.shape[0])]
    one[main], zero[main] = 1, 0
    # cursor index k is sent (main - k) UI after the decided bit: reverse
    return one[::-1], zero[::-1], c.shape[0] - 1 - int(main)


# ------------------------------------------------------------ the la
def la_centre_v(*, la_vin_v, la_vout_v) -> float:
    """The input at which the la's DC characteristic crosses zero (its own
    offset, taken out of the shape). Raises when the curve is not rising or
    never crosses zero."""
    x = _finite_1d("la_vin_v", la_vin_v)
    y = _finite_1d("la_vout_v", la_vout_v)
    if x.size != y.size:
        raise ModelError("la_vin_v and la_vout_v differ in length")
    if np.any(np.diff(x) <= 0):
        raise ModelError("la_vin_v must rise")
    if np.any(np.diff(y) < 0):
        raise ModelError("la_vout_v must not fall as la_vin_v rises (a limiting amplifier "
                         "is monotonic)")
    k = np.nonzero((y[:-1] <= 0) & (y[1:] > 0))[0]
    if k.size != 1:
        raise ModelError("la_vout_v does not cross zero once")
    i = int(k[0])
    return float(x[i] + (x[i + 1] - x[i]) * (0 - y[i]) / (y[i + 1] - y[i]))


def la_output_v(*, vin_v, la_vin_v, la_vout_v) -> np.ndarray:
    """The la output for the input VIN_V (volts relative to the la's own
    centre, la_centre_v) by its measured DC characteristic, interpolated
    linearly. Beyond an end of the characteristic the output is held at
    that end's value where that is safe: a limiting characteristic's slope
    keeps falling beyond its ends, so holding errs by at most the end
    segment's slope times the distance beyond the end, and that bound must
    stay below HOLD_ERROR_SHARE of the end's output. Otherwise an input
    beyond the ends raises: the curve must cover the swing the pulse gives."""
    x0 = la_centre_v(la_vin_v=la_vin_v, la_vout_v=la_vout_v)
    x = np.asarray(la_vin_v, dtype=float) - x0
    y = np.asarray(la_vout_v, dtype=float)
    v = np.asarray(vin_v, dtype=float)
    if not np.all(np.isfinite(v)):
        raise ModelError("la input: NaN or inf")
    if v.size:
        g_lo = (y[1] - y[0]) / (x[1] - x[0])
        g_hi = (y[-1] - y[-2]) / (x[-1] - x[-2])
        err_lo = g_lo * max(0.0, x[0] - float(v.min()))
        err_hi = g_hi * max(0.0, float(v.max()) - x[-1])
        if err_lo > HOLD_ERROR_SHARE * abs(y[0]) or err_hi > HOLD_ERROR_SHARE * abs(y[-1]):
            raise ModelError(
                f"la input {v.min():+.4f}..{v.max():+.4f} V lies beyond the la characteristic's "
                f"{x[0]:+.4f}..{x[-1]:+.4f} V (about its centre) further than its end slopes "
                f"allow (holding the end value could err by {max(err_lo, err_hi) * 1e3:.1f} mV)")
    return np.interp(v, x, y)


# ------------------------------------------------------------ the eye
def eye_curves(*, cursors_v) -> dict:
    """The worst-case 1 and 0 at the la input (relative to the midpoint,
    the steady low level being minus half the steady step) for every
    sampling time t = (m + j/n) UI over the pulse record: m is the main
    cursor, j the phase. Returns time_ui, wc1_v, wc0_v (flattened in time)
    and main, phase (the cursor and phase index of each time)."""
    c = np.asarray(cursors_v, dtype=float)
    n_cur, n_ph = c.shape
    half = 0.5 * steady_step_v(cursors_v=c)
    if np.any(half <= 0):
        raise ModelError("the pulse's steady step (sum of its cursors) is not positive: an "
                         "inverting or garbled pulse")
    wc1 = np.empty((n_cur, n_ph))
    wc0 = np.empty((n_cur, n_ph))
    for m in range(n_cur):
        a, b = worst_levels(cursors_v=c, main=m)
        wc1[m], wc0[m] = a - half, b - half
    main, phase = np.meshgrid(np.arange(n_cur), np.arange(n_ph), indexing="ij")
    return {"time_ui": (main + phase / n_ph).ravel(), "wc1_v": wc1.ravel(),
            "wc0_v": wc0.ravel(), "main": main.ravel(), "phase": phase.ravel()}


def best_sample(*, height_out_v, tol_v: float) -> int:
    """Index of the best sampling time: the largest la-output height; where
    the output is limited and a run of neighbouring times shares it (within
    TOL_V), the middle of that run (the middle of the plateau, as the lane's
    own eye measurement takes it)."""
    ho = _finite_1d("height_out_v", height_out_v, min_len=1)
    if not (math.isfinite(tol_v) and tol_v >= 0):
        raise ModelError(f"tol_v must be finite and not negative, got {tol_v!r}")
    k = int(np.argmax(ho))
    top = ho[k]
    lo = hi = k
    while lo > 0 and ho[lo - 1] >= top - tol_v:
        lo -= 1
    while hi < ho.size - 1 and ho[hi + 1] >= top - tol_v:
        hi += 1
    return (lo + hi) // 2


def eye_edges(*, time_ui, wc1_v, wc0_v, threshold_v: float, best: int) -> dict:
    """The eye's edges at a decision threshold, around the sampling time
    index BEST: the nearest times each side where the worst-case 1 falls to
    THRESHOLD_V or the worst-case 0 rises to it (linear interpolation), and
    the slope (V/UI, magnitude) of the curve that closes the eye there.
    Returns left_ui, right_ui, width_ui, slope_left_v_per_ui,
    slope_right_v_per_ui. Raises when the eye is closed at BEST or does not
    close within the record."""
    t = _finite_1d("time_ui", time_ui)
    w1 = _finite_1d("wc1_v", wc1_v)
    w0 = _finite_1d("wc0_v", wc0_v)
    if not (t.size == w1.size == w0.size):
        raise ModelError("eye curves differ in length")
    if not math.isfinite(threshold_v):
        raise ModelError("threshold_v is not finite")
    o1, o0 = w1 - threshold_v, threshold_v - w0
    op = np.minimum(o1, o0)
    if not 0 <= best < t.size or op[best] <= 0:
        raise ModelError(f"the eye is closed at the threshold {threshold_v:+.4g} V")
    out = {}
    for side, step in (("left", -1), ("right", +1)):
        k = best
        while 0 <= k + step < t.size and op[k + step] > 0:
            k += step
        j = k + step
        if not 0 <= j < t.size:
            raise ModelError(f"the eye does not close on its {side} within the pulse record")
        # the curve that closes first between k (open) and j (closed)
        curve = o1 if o1[j] <= o0[j] else o0
        frac = curve[k] / (curve[k] - curve[j])
        out[f"{side}_ui"] = float(t[k] + frac * (t[j] - t[k]))
        out[f"slope_{side}_v_per_ui"] = float(abs(curve[j] - curve[k]) / abs(t[j] - t[k]))
    out["width_ui"] = out["right_ui"] - out["left_ui"]
    return out


def prbs7_levels(*, cursors_v, bits) -> np.ndarray:
    """The la input (relative to the midpoint) of the periodic stream BITS
    (one period, repeated) by superposition of the cursors: y[n, j] for bit
    n of the period at phase j of its UI, sampled at (n + j/phases) UI
    after bit 0's pulse started."""
    c = np.asarray(cursors_v, dtype=float)
    b = np.asarray(bits, dtype=float)
    if b.ndim != 1 or b.size < 2 or not np.all((b == 0) | (b == 1)):
        raise ModelError("bits: expected a 1-D 0/1 sequence")
    n = b.size
    y = np.zeros((n, c.shape[1]))
    for k in range(c.shape[0]):
        y += np.roll(b, k)[:, None] * c[k][None, :]
    return y - 0.5 * steady_step_v(cursors_v=c)[None, :]


def prbs_height_v(*, levels_out_v, bits, main: int) -> float:
    """The inner eye of the periodic stream: at sample (n, j) of
    prbs7_levels the decided bit is bits[n - m] for the main cursor m of
    that sampling time; the largest opening, min over the 1s less max over
    the 0s, over the phases of main cursors MAIN - 1 .. MAIN + 1."""
    y = np.asarray(levels_out_v, dtype=float)
    b = np.asarray(bits, dtype=int)
    if y.ndim != 2 or y.shape[0] != b.size:
        raise ModelError("levels and bits differ in length")
    best = -math.inf
    for m in (main - 1, main, main + 1):
        lab = np.roll(b, m).astype(bool)
        if lab.all() or not lab.any():
            raise ModelError("the stream is all one bit")
        best = max(best, float((y[lab].min(axis=0) - y[~lab].max(axis=0)).max()))
    return best


def crossing_phase_ui(*, levels_v, threshold_v: float) -> tuple[float, float]:
    """The data crossings of a periodic waveform LEVELS_V[n, j] (UI n, phase
    j) through THRESHOLD_V: their circular mean phase (UI in [0, 1), the
    phase a linear detector averages over) and their peak-to-peak spread
    about it (UI). Raises when there is no crossing."""
    y = np.asarray(levels_v, dtype=float)
    n, nph = y.shape
    flat = y.ravel() - threshold_v
    nxt = np.roll(flat, -1)
    k = np.nonzero(np.signbit(flat) != np.signbit(nxt))[0]
    if k.size == 0:
        raise ModelError("the stream never crosses the threshold")
    tc = (k + flat[k] / (flat[k] - nxt[k])) / nph        # in UI
    ang = 2 * np.pi * tc
    z = np.mean(np.exp(1j * ang))
    if abs(z) < 0.5:
        raise ModelError("the crossings spread over the whole UI: no data phase")
    mean = float((np.angle(z) / (2 * np.pi)) % 1.0)
    dev = ((tc - mean + 0.5) % 1.0) - 0.5
    return mean, float(dev.max() - dev.min())


def eye_at(*, pulse_v, pulse_dt_s: float, t_ui_s: float, la_vin_v, la_vout_v,
           phases_per_ui: int, prbs_bits) -> dict:
    """The peak-distortion eye of PULSE_V through the la characteristic.
    Returns height_v (la output, at the best sampling time), height_in_v
    (la input there), width_ui (la output, its threshold at zero), the best
    sampling time (best_time_ui from the record's start, best_phase_ui the
    same modulo 1), the worst-case patterns there (worst_one_bits,
    worst_zero_bits, earliest first, and decided_bit_index), the mean data
    crossing of the periodic stream PRBS_BITS (crossing_phase_ui,
    crossing_pp_ui: its spread) and that stream's own eye (prbs_height_v),
    and the curves (time_ui, wc1_in_v, wc0_in_v, wc1_out_v, wc0_out_v; and
    prbs_in_v, the stream's la input of prbs7_levels)."""
    c = cursor_table(pulse_v=pulse_v, pulse_dt_s=pulse_dt_s, t_ui_s=t_ui_s,
                     phases_per_ui=phases_per_ui)
    cur = eye_curves(cursors_v=c)
    w1, w0 = cur["wc1_v"], cur["wc0_v"]
    lo = la_output_v(vin_v=np.concatenate([w1, w0]), la_vin_v=la_vin_v, la_vout_v=la_vout_v)
    o1, o0 = lo[:w1.size], lo[w1.size:]
    b = best_sample(height_out_v=o1 - o0, tol_v=PLATEAU_TOL_V)
    if o1[b] - o0[b] <= 0:
        raise ModelError("the peak-distortion eye is closed at every sampling time")
    edges = eye_edges(time_ui=cur["time_ui"], wc1_v=o1, wc0_v=o0, threshold_v=0.0, best=b)
    one, zero, dec = worst_patterns(cursors_v=c, main=int(cur["main"][b]),
                                    phase=int(cur["phase"][b]))
    lv = prbs7_levels(cursors_v=c, bits=prbs_bits)
    cross, spread = crossing_phase_ui(levels_v=lv, threshold_v=0.0)
    prbs_h = prbs_height_v(levels_out_v=la_output_v(vin_v=lv, la_vin_v=la_vin_v,
                                                    la_vout_v=la_vout_v),
                           bits=prbs_bits, main=int(cur["main"][b]))
    t_best = float(cur["time_ui"][b])
    return {"height_v": float(o1[b] - o0[b]), "height_in_v": float(w1[b] - w0[b]),
            "width_ui": edges["width_ui"], "left_ui": edges["left_ui"],
            "right_ui": edges["right_ui"], "best_time_ui": t_best,
            "best_phase_ui": t_best % 1.0, "best_index": b,
            "worst_one_bits": one, "worst_zero_bits": zero, "decided_bit_index": dec,
            "crossing_phase_ui": cross, "crossing_pp_ui": spread, "prbs_height_v": prbs_h,
            "time_ui": cur["time_ui"], "wc1_in_v": w1, "wc0_in_v": w0,
            "wc1_out_v": o1, "wc0_out_v": o0, "prbs_in_v": lv,
            "la_centre_v": la_centre_v(la_vin_v=la_vin_v, la_vout_v=la_vout_v)}


def eye(record: dict) -> dict:
    """The model's eye at the la output for one corner's block record
    (model/params.py, validated here): peak-distortion analysis of
    frontend.pulse_v through the la characteristic frontend.la_vin_v ->
    la_vout_v, at PHASES_PER_UI phases a UI, the UI from config/system.toml,
    the data phase over the project's PRBS7 period (benches/prbs.py, the
    seed of config [tx]). See eye_at for what it returns."""
    from benches.prbs import prbs7
    from model.params import MARGIN_KEYS, ParamsError, validate_part
    try:
        rec = validate_part(record, MARGIN_KEYS)
    except ParamsError as exc:
        raise ModelError(f"block record: {exc}") from exc
    with open(ROOT / "config" / "system.toml", "rb") as fh:
        seed = int(tomllib.load(fh)["tx"]["prbs_seed"])
    fe = rec["frontend"]
    return eye_at(pulse_v=fe["pulse_v"], pulse_dt_s=fe["pulse_dt_s"], t_ui_s=float(link()["ui_s"]),
                  la_vin_v=fe["la_vin_v"], la_vout_v=fe["la_vout_v"],
                  phases_per_ui=PHASES_PER_UI, prbs_bits=prbs7(127, seed))

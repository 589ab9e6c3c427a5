"""Command bench `fd`: the referenceless quadrature frequency detector
(circuits/fd.sp, detecting on the doubled ring phase, circuits/fd_logic.sp
deciding on every quadrant crossing) with the half-rate ring
(circuits/ring.sp) on PRBS7 data, driving the lane's FLL pump.

Measures, against the specification's row "Frequency-detector output of
correct sign from +-0.2 % to +-8 % offset (transistors, detector and ring
bench)", read as the specification notes read it (the detector's output, up
minus down, averaged over its window; with the FLL's pump closed, the net
current into the held filter as well):
  for x in +-{0.2, 0.5, 1, 2, 4, 8} % (data rate above twice the ring's
  frequency f_cal as measured in this deck; a positive x is data faster than
  twice the ring, whose right answer is up), the average of v(up_p) -
  v(dn_p) over the window, the count of up and of down pulses in it, and
  the FLL pump's average current into its filter. A point is wrong when the
  average or the current is zero or has the wrong sign.

Windows are sized by counting beats: the doubled ring phase beats at
x * 8 GHz, and fd_logic gives one pulse at each of the sampled phasor's four
quadrant crossings, four a beat. A window of N_BEATS = 0.6 beats holds 2.4
crossings, so two or more at any start phase; above 3.85 % the longest
PRBS7 gaps between rising edges (13 UI) step the doubled phase by more than
half a turn and some steps read backwards, so there no window is shorter
than T_MIN_S
(the ideal-sampling model of `python3 -m benches.fd --model` gives the net
crossings at every start phase for these windows). The ring's start phase
(its .ic from one snapshot) differs from point to point.

Prints (figure = value): wrong_sign_points, points, min_offset_pct (the
larger of the two sides' smallest |x|), max_offset_pct (the smaller of the
two sides' largest |x|), min_net_pulses (the worst point's up minus down
pulse count, in the right direction); for information band, vctrl_v,
f_cal_hz, and per point (tag p0p2, m8p0, ...) updn_mv_<tag>, duty_<tag>
(average up minus down duty), up_pulses_<tag>, dn_pulses_<tag>,
net_pulses_<tag>, fll_current_na_<tag>, f_ring_<tag>_hz,
offset_meas_pct_<tag>; data_delay_ps (the fd's internal data delay d to dd,
mean over the points) with its min and max, pulse_width_ps (median width of
the up and dn pulses at vdd/2) and bench_time_s; benches/common.py adds
cpu_s (CPU seconds of the bench and of every ngspice run) at exit. Every
figure is from the schematic (transistors).

Bench circuit (every fd deck):
- ring: band and vctrl found here (ring_start): two probe bands swept over
  the ring bench's vctrl points, the band whose tuning range is best
  balanced about 4 GHz estimated from them, vctrl searched in that band on
  the ring bench's deck to within 0.1 % of 4 GHz; the last search run is the
  snapshot whose .ic starts every fd deck (the ring running, no start-up).
  vc_p/vc_n from bench sources through 1 kohm with the loop filter's
  capacitance (as the ring bench); band bits CMOS levels through 1 kohm;
  bias cell fed 100 uA.
- ring loads: I and Q each carry the fd's own load (its cml_xor input, 14
  fins a side) plus a lumped dummy pair (nmos_lvt gates at vbn-biased tails)
  that brings it to the load of 10 latch clock pairs (80 fins a side).
- data: PRBS7 (benches/tx.py prbs7, the project's seed, its first five bits
  left out so that the first rising edge comes one UI after the start) at CML levels from
  the corner's vdd as the limiting amplifier drives them (high vdd - 5 mV,
  0.35 V single-ended swing), 25 ps edges, through 1.5 kohm a leg; d also
  loaded with the Hogge detector's two latch data pairs (20 fins a side,
  lumped).
- outputs: the FLL charge pump, instanced with the parameters of the
  xcp_fll line of circuits/lane.sp, enabled, into its own lpf (held: it
  drives nothing) with the lane's other loads on the loop nodes lumped to
  vss (0.2 pF a node, as the ring bench lumps the pumps'). Its current is
  the filter's differential charge, Cz dv(Cz) + C2 dvctrl + (Ccm_p dv(vc_p)
  - Ccm_n dv(vc_n)) / 2 (Ccm with the lumped loads), over the window, the
  lpf's capacitances read back from ngspice.

Run: python3 -m benches.fd [--corner tt|slow|fast]
     python3 -m benches.fd --model   (the ideal-sampling count, no ngspice)
  USLOCK_JOBS: ngspice processes at once (default 2).
Under signoff the corner comes from SIGNOFF_* and the leaf cells from
$SIGNOFF_NETLIST (benches/common.py). Exits non-zero on any failure.

For the model bench: current_curve(c, folder, offsets_pct, start=None,
draw=None, pulse_cm_v=None) -> {'offset_pct' (measured in each run),
'duty', 'current_a', ...}: the detector's average up-minus-down duty and
the FLL pump's average current into its held filter at each offset, over
whole beats of the offset measured in that point's run, the ring started
from the caller's snapshot (its docstring).

Every fd deck's t = 0 operating point is found by source stepping
(OP_OPTIONS), and once more by ngspice's default when that fails (run_fd).
"""
from __future__ import annotations

import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from benches import common as cm
from benches import mismatch as mm
from benches import ring as ringb
from benches.tx import prbs7, pwl_points

SYS = cm.system()
F_BIT_HZ = float(SYS["link"]["bit_rate_hz"])
F_RING_HZ = float(SYS["link"]["clock_hz"])
TSTEP_S = float(SYS["sim"]["tstep_s"])             # 1 ps: the project's maximum step
PRBS_SEED = int(SYS["tx"]["prbs_seed"])
OFFSETS_PCT = (0.2, 0.5, 1.0, 2.0, 4.0, 8.0)      # each side
D_HIGH_BELOW_VDD_V = 0.005   # the la's high level: its off side's leakage through the load
D_SWING_V = 0.35             # the la's single-ended swing (design conventions: 0.35 V target)
D_EDGE_S = 25e-12
R_DATA_OHM = 1.5e3
T_DATA_S = 0.1e-9            # the data stream's start
PRBS_SKIP = 5                # bits of the seed's stream left out: it opens with six zeros
T_SETTLE_S = 0.6e-9          # left out of every window: the first rising edge (one UI
                             # after T_DATA_S) sets the samplers from their start state,
                             # its pulse ends ~0.3 ns later (bits_from_start checks it)
N_BEATS = 0.6                # sign-check window in beats of the doubled phase
T_MIN_S = 8e-9               # and never shorter where steps alias (above 3.85 %)
T_MIN_CURVE_S = 4e-9         # current_curve: whole beats, at least this long
CURVE_SHIFT_PCT = 0.25       # current_curve: the offset measured in a point's run may lie this
                             # far from its nominal (the ring bench's snapshot runs 0.10 to
                             # 0.13 % faster than the ring in the fd deck)
OP_OPTIONS = "gminsteps=0"   # the fd deck's t = 0 operating point by source stepping: 222
                             # Newton iterations, 1.5 s, against 1388 and 9.3 s by ngspice's
                             # dynamic gmin stepping (tt), the same solution within 0.7 mV
T_CAL_S = 2.4e-9             # the calibration run's measured span, after T_SETTLE_S
RING_TOL = 1e-3              # the ring searched to within 0.1 % of 4 GHz
RING_STEPS = 6
PROBE_BANDS = (4, 11)
LOAD_FINS = 80               # a tap's load: 10 latch clock pairs of nfin=8
XOR_IN_FINS = 14             # cml_xor input: lower pair 4 + upper quad 2 x 5
PRBS7_MAX_GAP_UI = 13        # longest spacing of PRBS7 rising edges (7 ones, 6 zeros)
LPF_CAPS = ("cz", "c2", "ccm_p", "ccm_n")
VECS = ["v(up_p)", "v(dn_p)", "v(i_p)", "v(i_n)", "v(xlf.zc)", "v(vcf_p)", "v(vcf_n)",
        "v(d_p)", "v(d_n)", "v(xfd.dd_p)", "v(xfd.dd_n)"]


# ----------------------------------------------------------------- figures
def point_tag(x_pct: float) -> str:
    """A name for an offset: +0.2 -> 'p0p2', -8 -> 'm8p0'."""
    return ("p" if x_pct > 0 else "m") + f"{abs(x_pct):.1f}".replace(".", "p")


def _finite(v, what: str) -> float:
    try:
        f = float(v)
    except (TypeError, ValueError) as exc:
        raise cm.BenchError(f"{what}: garbled value {v!r}") from exc
    if not np.isfinite(f):
        raise cm.BenchError(f"{what}: non-finite value {v!r}")
    return f


def sign_right(x_pct: float, value: float) -> bool:
    """True when VALUE has the sign that offset X_PCT asks for: positive
    (up) for data faster than twice the ring (x > 0), negative for x < 0;
    zero is never right. Raises on x = 0 or a non-finite input."""
    x, v = _finite(x_pct, "sign_right offset"), _finite(value, "sign_right value")
    if x == 0:
        raise cm.BenchError("sign_right: an offset of zero has no right sign")
    return v != 0 and (v > 0) == (x > 0)


def wrong_sign_count(points) -> int:
    """Count of points (x_pct, value, [value, ...]) of which any value has
    the wrong sign or is zero (sign_right). Raises on an empty list or a
    garbled point."""
    pts = list(points)
    if not pts:
        raise cm.BenchError("wrong_sign_count: no points")
    wrong = 0
    for p in pts:
        if not isinstance(p, (tuple, list)) or len(p) < 2:
            raise cm.BenchError(f"wrong_sign_count: garbled point {p!r}")
        if not all(sign_right(p[0], v) for v in p[1:]):
            wrong += 1
    return wrong


def net_pulses(x_pct: float, n_up: int, n_dn: int) -> int:
    """Up minus down pulses in the direction that X_PCT asks for (positive
    when right). Raises on x = 0 or a count that is not a whole number >= 0."""
    x = _finite(x_pct, "net_pulses offset")
    if x == 0:
        raise cm.BenchError("net_pulses: an offset of zero has no right sign")
    for n in (n_up, n_dn):
        if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 0:
            raise cm.BenchError(f"net_pulses: pulse count {n!r} is not a whole number >= 0")
    return int(n_up - n_dn) if x > 0 else int(n_dn - n_up)


def min_net_pulses(points) -> tuple[float, int]:
    """(x_pct, net) of the point with the fewest net pulses in the right
    direction, over points (x_pct, n_up, n_dn); the first listed on a tie.
    Raises on an empty list or a garbled point."""
    pts = list(points)
    if not pts:
        raise cm.BenchError("min_net_pulses: no points")
    best = None
    for p in pts:
        if not isinstance(p, (tuple, list)) or len(p) != 3:
            raise cm.BenchError(f"min_net_pulses: garbled point {p!r}")
        n = net_pulses(*p)
        if best is None or n < best[1]:
            best = (float(p[0]), n)
    return best


def offset_span(offsets_pct) -> tuple[float, float]:
    """(min_offset_pct, max_offset_pct) over both sides: the smallest offset
    tried on each side is the larger of the two sides' smallest |x|, the
    largest the smaller of the two sides' largest |x|. Raises when a side is
    empty, on a zero or a non-finite offset."""
    xs = []
    for x in offsets_pct:
        xv = _finite(x, "offset_span")
        if xv == 0:
            raise cm.BenchError(f"offset_span: offset {x!r} is zero")
        xs.append(xv)
    pos = [x for x in xs if x > 0]
    neg = [-x for x in xs if x < 0]
    if not pos or not neg:
        raise cm.BenchError("offset_span: offsets on both sides are needed")
    return max(min(pos), min(neg)), min(max(pos), max(neg))


def _waveform(t, *ys, what: str):
    arrs = [np.asarray(a, float) for a in (t,) + ys]
    t = arrs[0]
    if t.ndim != 1 or t.size < 3 or any(a.shape != t.shape for a in arrs[1:]):
        raise cm.BenchError(f"{what}: time and values must be equal 1-D arrays of 3+ samples")
    if not all(np.all(np.isfinite(a)) for a in arrs) or np.any(np.diff(t) <= 0):
        raise cm.BenchError(f"{what}: NaN or non-increasing time")
    return arrs


def _window(t, t_from: float, t_to: float, what: str):
    if not t[0] <= t_from < t_to <= t[-1] * (1 + 1e-9):
        raise cm.BenchError(f"{what}: window {t_from:g}..{t_to:g} s outside the run "
                            f"{t[0]:g}..{t[-1]:g} s")
    return (t >= t_from) & (t <= t_to)


def average_updn(t, up, dn, t_from: float, t_to: float) -> float:
    """Time average of UP - DN (V) over [T_FROM, T_TO] (trapezoids). Raises
    on garbled input or a window that the waveform does not cover."""
    t, up, dn = _waveform(t, up, dn, what="average_updn")
    m = _window(t, t_from, t_to, "average_updn")
    tt, y = t[m], (up - dn)[m]
    if tt.size < 2:
        raise cm.BenchError("average_updn: fewer than two samples in the window")
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(tt)) / (tt[-1] - tt[0]))


def pulse_count(t, y, lo: float, hi: float, t_from: float, t_to: float) -> int:
    """Pulses of Y that start in [T_FROM, T_TO]: rises above HI after Y was
    last below LO (a hysteresis pair, so a glitch that stays between them is
    no pulse and a slow edge is one). A pulse already high at T_FROM is not
    counted. Raises on garbled input, LO >= HI or a window outside the run."""
    t, y = _waveform(t, y, what="pulse_count")
    if not (np.isfinite(lo) and np.isfinite(hi)) or lo >= hi:
        raise cm.BenchError(f"pulse_count: thresholds {lo!r} .. {hi!r} are not rising")
    m = _window(t, t_from, t_to, "pulse_count")
    state = None                   # None: not known yet (between the thresholds)
    n = 0
    for v in y[m]:
        if v < lo:
            state = False
        elif v > hi:
            if state is False:
                n += 1
            state = True
    return n


def pulse_widths(t, y, thr: float) -> np.ndarray:
    """Widths (s) of Y's pulses above THR, between a rising and the next
    falling crossing (linear interpolation); pulses cut by the ends are left
    out."""
    t, y = _waveform(t, y, what="pulse_widths")
    s = y - thr
    k = np.nonzero(np.sign(s[1:]) != np.sign(s[:-1]))[0]
    tc = t[k] - s[k] * (t[k + 1] - t[k]) / (s[k + 1] - s[k])
    rising = s[k + 1] > s[k]
    out = [tc[j + 1] - tc[j] for j in range(len(k) - 1) if rising[j] and not rising[j + 1]]
    return np.asarray(out)


def rising_times(t, y) -> np.ndarray:
    """Times (s) at which Y crosses zero upwards, by linear interpolation."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    k = np.nonzero((y[:-1] <= 0) & (y[1:] > 0))[0]
    return t[k] - y[k] * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def edge_delay_s(t, a, b, t_from: float) -> float:
    """Mean delay (s) from each rising zero crossing of A after T_FROM to the
    next rising crossing of B: the fd's data delay with A = v(d_p) - v(d_n)
    and B = v(xfd.dd_p) - v(xfd.dd_n). Raises on garbled input, on fewer
    than 4 edges, or when a B edge is missing (more than half of A's
    smallest spacing late)."""
    t, a, b = _waveform(t, a, b, what="edge_delay_s")
    ta = rising_times(t, a)
    tb = rising_times(t, b)
    ta = ta[(ta >= t_from) & (ta < (tb[-1] if tb.size else -np.inf))]
    if ta.size < 4:
        raise cm.BenchError(f"edge_delay_s: {ta.size} rising edges of a after {t_from:g} s "
                            "with a following edge of b (4 needed)")
    nxt = tb[np.searchsorted(tb, ta, side="right")]
    dl = nxt - ta
    gap = np.min(np.diff(ta))
    if np.max(dl) > 0.5 * gap:
        raise cm.BenchError(f"edge_delay_s: a delay of {np.max(dl):.3g} s against edges "
                            f"{gap:.3g} s apart: an edge of b is missing")
    return float(np.mean(dl))


def beat_s(x_pct: float) -> float:
    """Beat period (s) of the doubled ring phase at offset X_PCT: 1 / (f_bit |x|)."""
    x = _finite(x_pct, "beat_s")
    if x == 0:
        raise cm.BenchError("beat_s: no beat at an offset of zero")
    return 1.0 / (F_BIT_HZ * abs(x) / 100.0)


def aliases(x_pct: float) -> bool:
    """True when PRBS7's longest gap between rising edges (13 UI) steps the
    doubled phase by more than half a turn at X_PCT (360 degrees * |x| a UI):
    some steps then read backwards (|x| above 3.85 %)."""
    return PRBS7_MAX_GAP_UI * abs(_finite(x_pct, "aliases")) / 100.0 > 0.5


def t_window_s(x_pct: float) -> float:
    """The sign check's window at X_PCT: N_BEATS beats; where steps alias
    (aliases), never under T_MIN_S."""
    w = N_BEATS * beat_s(x_pct)
    return max(w, T_MIN_S) if aliases(x_pct) else w


def curve_beats(x_pct: float) -> int:
    """current_curve's window in beats at X_PCT: the fewest whole beats
    that last T_MIN_CURVE_S."""
    return max(1, math.ceil(T_MIN_CURVE_S / beat_s(x_pct) - 1e-9))


def t_curve_s(x_pct: float) -> float:
    """current_curve's window (s) at the nominal X_PCT: curve_beats beats."""
    return curve_beats(x_pct) * beat_s(x_pct)


def curve_run_s(x_pct: float) -> float:
    """The run after T_SETTLE_S of a current_curve point: curve_beats(X_PCT)
    beats at the slowest beat within CURVE_SHIFT_PCT of X_PCT (|x| less
    CURVE_SHIFT_PCT), so that the whole beats of the offset measured in the
    run fit in it. Raises when |X_PCT| is not above CURVE_SHIFT_PCT."""
    x = abs(_finite(x_pct, "curve_run_s"))
    if x <= CURVE_SHIFT_PCT:
        raise cm.BenchError(f"curve_run_s: |{x_pct!r}| % is not above {CURVE_SHIFT_PCT} %")
    return curve_beats(x_pct) * beat_s(x - CURVE_SHIFT_PCT)


def filter_current_a(caps_f: dict, d_vcz: float, d_vp: float, d_vn: float,
                     t_s: float) -> float:
    """Average differential current (A) into the floating filter (positive
    raises vctrl = v(vc_p) - v(vc_n)) from its charge over T_S: Cz dv(Cz) +
    C2 dvctrl + (Ccm_p dv(vc_p) - Ccm_n dv(vc_n)) / 2, with CAPS_F the
    capacitances (keys cz, c2, and ccm_p, ccm_n: all from vc_p, vc_n to
    vss) and dv(Cz) the change of v(zc) - v(vc_n). Raises on a missing or non-positive capacitance, a
    non-finite change or T_S <= 0."""
    for k in LPF_CAPS:
        if k not in caps_f:
            raise cm.BenchError(f"filter_current_a: no capacitance {k}")
        if not _finite(caps_f[k], f"filter_current_a {k}") > 0:
            raise cm.BenchError(f"filter_current_a: capacitance {k} = {caps_f[k]!r}")
    dz, dp, dn = (_finite(v, "filter_current_a change") for v in (d_vcz, d_vp, d_vn))
    if not _finite(t_s, "filter_current_a time") > 0:
        raise cm.BenchError(f"filter_current_a: window {t_s!r} s")
    q = (caps_f["cz"] * dz + caps_f["c2"] * (dp - dn)
         + (caps_f["ccm_p"] * dp - caps_f["ccm_n"] * dn) / 2)
    return q / t_s


def start_phases(n: int) -> list[float]:
    """N ring start phases (ring cycles) for N points: k * 7 mod N over 2N,
    so that the doubled phase 2 * theta starts at N different points of its
    turn, neighbouring points far apart (N not a multiple of 7)."""
    if not isinstance(n, int) or n < 1 or n % 7 == 0:
        raise cm.BenchError(f"start_phases: {n!r} points (a whole number, not a multiple of 7)")
    return [((k * 7) % n) / (2.0 * n) for k in range(n)]


def data_bits(n: int) -> list[int]:
    """N bits of the bench's data: PRBS7 from the project's seed, the first
    PRBS_SKIP bits left out (the seed's stream opens with six zeros, so its
    first rising edge would come six UI after the start)."""
    return prbs7(n + PRBS_SKIP, PRBS_SEED)[PRBS_SKIP:]


def first_rise_s(ui_s: float) -> float:
    """Time of the data's first rising edge (at the source) for a UI of UI_S."""
    bits = data_bits(200)
    for k in range(1, len(bits)):
        if bits[k] and not bits[k - 1]:
            return T_DATA_S + k * ui_s
    raise cm.BenchError("first_rise_s: no rising edge in 200 bits")


def check_settle(x_pct: float, f_base_hz: float) -> None:
    """Raise unless T_SETTLE_S leaves 0.3 ns after the first rising edge at
    X_PCT (its possible start-state pulse, through fd_logic, is over)."""
    t1 = first_rise_s(1.0 / (f_base_hz * (1 + x_pct / 100.0)))
    if T_SETTLE_S < t1 + 0.3e-9:
        raise cm.BenchError(f"T_SETTLE_S {T_SETTLE_S:g} s is under 0.3 ns after the first "
                            f"rising edge at {t1:g} s")


# ------------------------------------------------------------ ideal model
def ideal_crossings(x_pct: float, window_s: float, tau_s: float, phase_rad: float,
                    t_from_s: float = T_SETTLE_S) -> tuple[int, int]:
    """(up, down) pulses of an ideal detector of this form (model, not
    schematic): PRBS7 at 2 f_ring (1 + x) from t = 0.1 ns (the bench's start
    and seed), the doubled phase 2 * theta = 2 pi 8 GHz t + PHASE_RAD sampled
    at each rising edge (Q = [sin < 0]) and TAU_S later (I = [sin(. + 2 pi
    8 GHz tau) < 0]), fd_logic's rule on every change of I and of Q after
    T_FROM_S up to T_FROM_S + WINDOW_S."""
    x = _finite(x_pct, "ideal_crossings offset")
    ui = 1.0 / (2 * F_RING_HZ * (1 + x / 100.0))
    t_end = t_from_s + window_s
    n = int(t_end / ui) + 3
    bits = data_bits(n)
    k = np.array([j for j in range(1, n) if bits[j] and not bits[j - 1]])
    te = T_DATA_S + k * ui
    te = te[te <= t_end]
    w = 2 * np.pi * 2 * F_RING_HZ
    q = (np.sin(w * te + phase_rad) < 0).astype(int)
    i = (np.sin(w * (te + tau_s) + phase_rad) < 0).astype(int)
    up = dn = 0
    for j in range(1, te.size):
        if te[j] < t_from_s:
            continue
        e = i[j] ^ q[j]
        if i[j] != i[j - 1]:
            up, dn = (up + 1, dn) if e == 0 else (up, dn + 1)
        if q[j] != q[j - 1]:
            up, dn = (up + 1, dn) if e == 1 else (up, dn + 1)
    return up, dn


def model_table(taus_s=(22e-12, 26e-12, 30e-12, 34e-12, 38e-12), n_phase: int = 64):
    """Per sign-check offset: (x, window_s, worst net, mean net) of the ideal
    detector over N_PHASE start phases and the delays TAUS_S."""
    rows = []
    for x in sorted(s * v for v in OFFSETS_PCT for s in (1, -1)):
        win = t_window_s(x)
        nets = []
        for tau in taus_s:
            for ph in np.linspace(0, 2 * np.pi, n_phase, endpoint=False):
                u, d = ideal_crossings(x, win, tau, ph)
                nets.append(net_pulses(x, u, d))
        rows.append((x, win, min(nets), float(np.mean(nets))))
    return rows


# ----------------------------------------------------------------- ring start
def fll_pump_params(lane_text: str | None = None) -> str:
    """The parameters (name=value ...) of the xcp_fll line of circuits/lane.sp,
    so that the bench's pump is the lane's FLL pump. Raises when the line is
    missing, not a cp, or not single."""
    text = lane_text if lane_text is not None else (cm.ROOT / "circuits" / "lane.sp").read_text()
    lines = [ln.split() for ln in text.splitlines()
             if ln.split() and ln.split()[0].lower() == "xcp_fll"]
    if len(lines) != 1:
        raise cm.BenchError(f"lane.sp: {len(lines)} xcp_fll lines, expected one")
    tok = lines[0]
    cells = [j for j, s in enumerate(tok) if "=" not in s]
    if tok[cells[-1]].lower() != "cp" or len(cells) != 13:
        raise cm.BenchError(f"lane.sp: xcp_fll is not a cp with 11 nets: {' '.join(tok)}")
    return " ".join(s for s in tok if "=" in s)


def tuning_ratio(rows) -> np.ndarray:
    """Mean over the probe bands of f(vctrl) / f(vctrl = 0) at the ring
    bench's vctrl points: the shape that every band's tuning follows
    (vco_cell.sp: the bands step a conductance)."""
    j0 = ringb.VCTRL_POINTS_V.index(0.0)
    return np.mean([np.asarray(r["f_hz"]) / r["f_hz"][j0] for r in rows], axis=0)


def _ratio_curve(ratio) -> PchipInterpolator:
    """The monotone cubic (PCHIP) in vctrl through RATIO at the ring bench's
    three vctrl points. Raises unless RATIO is three finite, rising values."""
    vs = np.asarray(ringb.VCTRL_POINTS_V, float)
    try:
        r = np.asarray(ratio, float)
    except (TypeError, ValueError) as exc:
        raise cm.BenchError(f"tuning ratio {ratio!r}: not numbers") from exc
    if vs.size != 3 or r.shape != vs.shape or not np.all(np.isfinite(r)):
        raise cm.BenchError(f"tuning ratio {ratio!r}: three finite values expected")
    if not np.all(np.diff(r) > 0):
        raise cm.BenchError(f"tuning ratio {ratio!r}: the tuning does not rise with vctrl")
    return PchipInterpolator(vs, r)


def vctrl_for(f_hz: float, f0_hz: float, ratio) -> float:
    """The vctrl at which a band of f(0) = F0_HZ runs at F_HZ on its tuning
    F0_HZ * RATIO (the monotone cubic through the ring bench's three vctrl
    points). Raises when F_HZ is outside the band or the tuning is garbled
    or not rising."""
    p = _ratio_curve(ratio)
    lo, hi = ringb.VCTRL_MIN_V, ringb.VCTRL_MAX_V
    target = f_hz / f0_hz
    r_lo, r_hi = float(p(lo)), float(p(hi))
    tol = 1e-12 * r_hi
    if not r_lo - tol <= target <= r_hi + tol:
        raise cm.BenchError(f"vctrl_for: {f_hz:.4g} Hz outside the band "
                            f"{f0_hz * r_lo:.4g}..{f0_hz * r_hi:.4g} Hz")
    if target <= r_lo:
        return lo
    if target >= r_hi:
        return hi
    return float(brentq(lambda v: float(p(v)) - target, lo, hi, xtol=1e-12))


def ring_start(c: dict, folder: Path, jobs: int) -> dict:
    """Band and vctrl of the ring near 4 GHz, and its snapshot for the .ic:
    two probe bands over the ring bench's vctrl points; f(vctrl = 0) near
    linear in the band and each band's tuning the same ratio of it, the band
    whose range is balanced about 4 GHz; vctrl from that ratio (a quadratic
    through its three points, monotone cubic), then Newton steps on it, on the ring bench's
    long deck, to within RING_TOL; the last run is the snapshot."""
    sub = folder / "ring"
    ringb.rest_level(c, sub)

    def sweep(band):
        pts = ringb._run_points(c, band, ringb.VCTRL_POINTS_V, sub, f"band{band:02d}",
                                ringb.TSTOP_S, ringb.TSETTLE_S)
        return {"band": band, "f_hz": [p["f_hz"] for p in pts]}

    with ThreadPoolExecutor(max_workers=min(jobs, 2)) as ex:
        rows = list(ex.map(sweep, PROBE_BANDS))
    j0 = ringb.VCTRL_POINTS_V.index(0.0)
    f0 = [r["f_hz"][j0] for r in rows]
    slope = (f0[1] - f0[0]) / (PROBE_BANDS[1] - PROBE_BANDS[0])
    if slope <= 0:
        raise cm.BenchError(f"ring: f at vctrl 0 does not rise with the band ({f0})")
    ratio = tuning_ratio(rows)
    mid = 0.5 * (ratio[0] + ratio[-1])
    band = int(round(PROBE_BANDS[0] + (F_RING_HZ / mid - f0[0]) / slope))
    band = min(max(band, 0), ringb.BANDS - 1)
    f0_band = f0[0] + slope * (band - PROBE_BANDS[0])
    below, above = ringb.headroom_pct(f0_band * ratio[0], f0_band * ratio[-1])
    print(f"# ring: f(vctrl 0) band {PROBE_BANDS[0]} {f0[0] / 1e9:.4f} GHz, band "
          f"{PROBE_BANDS[1]} {f0[1] / 1e9:.4f} GHz; tuning ratio "
          + " ".join(f"{r:.4f}" for r in ratio)
          + f"; band {band} (estimated headroom {below:.1f} % below, {above:.1f} % above)",
          flush=True)
    v = vctrl_for(F_RING_HZ, f0_band, ratio)
    for k in range(RING_STEPS):
        name = f"search{k:02d}"
        f = ringb._run_points(c, band, [v], sub, name, ringb.TSTOP_LONG_S,
                              ringb.TSETTLE_LONG_S)[0]["f_hz"]
        print(f"# ring search {k}: band {band} vctrl {v:+.5f} V: {f / 1e9:.6f} GHz", flush=True)
        if abs(f / F_RING_HZ - 1) <= RING_TOL:
            snap = ringb.snapshot_from_wave(sub / name / "wave0.txt", ringb.TSETTLE_LONG_S)
            return {"band": band, "vctrl": v, "snap": snap, "f_hz": snap["f_hz"]}
        # a Newton step on the band's tuning shape, scaled to the frequency
        # just measured, kept inside the range
        p = _ratio_curve(ratio)
        v += (F_RING_HZ - f) / (f / float(p(v)) * float(p.derivative()(v)))
        v = float(np.clip(v, ringb.VCTRL_MIN_V, ringb.VCTRL_MAX_V))
    raise cm.BenchError(f"ring: vctrl search in band {band} not within {RING_TOL:.1%} of "
                        f"4 GHz in {RING_STEPS} runs")


# ----------------------------------------------------------------- deck
LATCH_SWING_V = 0.35         # a cml_latch's output swing, for its start state


def latch_start_ic(fd_text: str, vdd: float, d_high: bool) -> dict:
    """.ic (node under xfd -> V) of every cml_latch output in the fd
    (FD_TEXT, circuits/fd.sp): a latch held transparent (ck_p on vdd) starts
    in the state of its input, the data's first level D_HIGH through the
    chain; the sampling latches start with q_p high. With the ring forced by
    its .ic, the latches' clocks sit near their rails and each held latch is
    a bistable: the op otherwise has many solutions and Newton's path among
    them can fail (the lane's start, docs/notes/lane-ring-ic.md). Raises
    when the fd holds no cml_latch or a latch's input is not traced."""
    lines = []
    inside = False
    for raw in fd_text.splitlines():
        tok = raw.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == "fd":
            inside = True
            continue
        if inside and tok[0].lower() == ".ends":
            break
        if inside and tok[-1].lower() == "cml_latch":
            if len(tok) != 11:
                raise cm.BenchError(f"fd.sp: {tok[0]} has {len(tok) - 2} nets, cml_latch 9")
            lines.append(tok)
    if not lines:
        raise cm.BenchError("fd.sp: no cml_latch instance in .subckt fd")
    state = {"d_p": d_high}                 # net -> is its _p side high
    out = {}
    pending = list(lines)
    while pending:
        left = []
        for tok in pending:
            d_in, ck_p, q_p, q_n = tok[1].lower(), tok[3].lower(), tok[5].lower(), tok[6].lower()
            if ck_p == "vdd":
                if d_in not in state:
                    left.append(tok)
                    continue
                high = state[d_in]
            else:
                high = True
            state[q_p] = high
            out[f"xfd.{q_p}"] = vdd if high else vdd - LATCH_SWING_V
            out[f"xfd.{q_n}"] = vdd - LATCH_SWING_V if high else vdd
        if len(left) == len(pending):
            raise cm.BenchError("fd.sp: the input of " + ", ".join(t[0] for t in left)
                                + " is not traced to d_p")
        pending = left
    return out


def data_levels(vdd: float) -> tuple[float, float]:
    """(high, low) of the la's CML output at supply VDD."""
    hi = vdd - D_HIGH_BELOW_VDD_V
    return hi, hi - D_SWING_V


def data_pwl(x_pct: float, t_stop: float, f_base_hz: float, vdd: float) -> tuple[str, str]:
    """PWL bodies of d_p and d_n: PRBS7 at F_BASE_HZ (1 + x), CML levels."""
    ui = 1.0 / (f_base_hz * (1 + x_pct / 100.0))
    n = int(np.ceil(t_stop / ui)) + 2
    bits = data_bits(n)
    hi, lo = data_levels(vdd)
    t0 = T_DATA_S
    pp = pwl_points(bits, t0, ui, D_EDGE_S, lo, hi)
    pn = pwl_points(bits, t0, ui, D_EDGE_S, hi, lo)

    def body(pts):
        return " ".join(f"{t:.7g} {v:.5g}" for t, v in pts)
    return body(pp), body(pn)


def tap_load(name: str, node_p: str, node_n: str, fins: int) -> list[str]:
    """A lumped dummy pair: gates of FINS a side on the tap, tail at vbn,
    drains through 360 ohm to the bench's load supply (benches/ring.py)."""
    return [f"NL{name}_p ld{name}_p {node_p} lt{name} 0 nmos_lvt l=20n nfin={fins}",
            f"NL{name}_n ld{name}_n {node_n} lt{name} 0 nmos_lvt l=20n nfin={fins}",
            f"NLt{name} lt{name} vbn 0 0 nmos_lvt l=20n nfin={int(round(fins * 1.5))}",
            f"RL{name}_p vddl ld{name}_p 360", f"RL{name}_n vddl ld{name}_n 360"]


def fd_deck(c: dict, start: dict, x_pct: float, t_stop: float, wfile: str,
            f_base_hz: float, phase: float = 0.0, pre: str = "",
            source_stepping: bool = True, vcf_cm: float | None = None) -> str:
    """The fd deck (the module docstring's bench circuit) at offset X_PCT
    from F_BASE_HZ, run to T_STOP, the ring started from START's snapshot
    at PHASE. PRE: .control lines before the transient (a draw's alter and
    read-back lines; the bias mirror is Xbias and the FLL pump Xcp_fll, the
    lane's names). SOURCE_STEPPING: the t = 0 operating point by source
    stepping (OP_OPTIONS) rather than ngspice's default gmin stepping.
    VCF_CM: the common mode (V) the FLL pump's filter starts at (default
    vdd/2; its differential starts at 0)."""
    vdd = c["vdd"]
    vcm = vdd / 2
    vc = start["vctrl"]
    hi, lo = data_levels(vdd)
    wires = ringb.lane_wire_loads()
    lines = [f"* fd bench: PRBS7 at {x_pct:+.2f} % from {f_base_hz / 1e9:.6f} Gb/s, "
             f"ring band {start['band']} vctrl {vc:.5f} V start phase {phase:.4f}, "
             f"corner {c['name']}",
             cm.header_text(c), cm.leaf_netlist_text(), cm.composite_includes(["ring", "fd"])]
    lines += [
        f"Vsup vdd 0 {vdd:g}", f"Vsupb vddb 0 {vdd:g}", f"Vsupl vddl 0 {vdd:g}",
        "Ibias vddb iref 100u",
        f"Xbias iref vbn vddb 0 bias cwvbn={wires['cwvbn']}",
        "* loop voltage through 1 kohm with the loop filter's capacitance",
        f"Vcp vcp_src 0 {vcm + vc / 2:.6g}", f"Vcn vcn_src 0 {vcm - vc / 2:.6g}",
        f"Rcp vcp_src vc_p {ringb.R_SRC_OHM:g}", f"Rcn vcn_src vc_n {ringb.R_SRC_OHM:g}",
        f"Clf vc_p vc_n {ringb.C_LF_F:g}", f"Ccp vc_p 0 {ringb.C_VC_F:g}",
        f"Ccn vc_n 0 {ringb.C_VC_F:g}",
        "* band code (CMOS levels) through 1 kohm"]
    for k, bit in zip((3, 2, 1, 0), ringb.band_bits(start["band"])):
        lines += [f"Vb{k} b{k}_src 0 {bit * vdd:g}", f"Rb{k} b{k}_src band{k} 1k"]
    lines += ["* the ring with the lane's I/Q route loads (circuits/lane.sp xring)",
              "Xring vc_p vc_n band3 band2 band1 band0 i_p i_n q_p q_n vbn vdd 0 ring "
              f"cwi={wires['cwi']} cwq={wires['cwq']}",
              "* each tap: the fd's XOR input plus a lumped dummy up to 10 latch clock pairs"]
    for tap in ("i", "q"):
        lines += tap_load(tap, f"{tap}_p", f"{tap}_n", LOAD_FINS - XOR_IN_FINS)
    for n in ("i_p", "i_n", "q_p", "q_n"):
        lines.append(f"Cw_{n} {n} 0 {{cwire*wscale}}")
    pp, pn = data_pwl(x_pct, t_stop, f_base_hz, vdd)
    lines += [f"* data: PRBS7 seed {PRBS_SEED:#x}, {lo:.4g}/{hi:.4g} V, "
              f"{D_EDGE_S * 1e12:g} ps edges, {R_DATA_OHM:g} ohm a leg",
              f"Vdat_p dsrc_p 0 PWL({pp})", f"Vdat_n dsrc_n 0 PWL({pn})",
              f"Rdat_p dsrc_p d_p {R_DATA_OHM:g}", f"Rdat_n dsrc_n d_n {R_DATA_OHM:g}",
              "Cw_d_p d_p 0 {cwire*wscale}", "Cw_d_n d_n 0 {cwire*wscale}",
              "* the Hogge detector's two latch data pairs on d (lumped, 20 fins a side)"]
    lines += tap_load("d", "d_p", "d_n", 20)
    lines += ["Xfd d_p d_n i_p i_n q_p q_n up_p up_n dn_p dn_n vbn vdd 0 fd",
              "* the lane's FLL pump (circuits/lane.sp xcp_fll) into its own held filter",
              f"Ven en 0 {vdd:g}",
              f"Xcp_fll up_p up_n dn_p dn_n en vcf_p vcf_n vbt_fll vbn vdd 0 cp {fll_pump_params()}",
              f"Xlf vcf_p vcf_n 0 lpf cwvc={ringb.lane_loop_wire_load()}",
              "* the lane's other loads on the loop nodes (the ring's varactor inputs, the PLL",
              "* pump, the cpdac), lumped to vss as the ring bench lumps the pumps'",
              f"Cvf_p vcf_p 0 {ringb.C_VC_F:g}", f"Cvf_n vcf_n 0 {ringb.C_VC_F:g}"]
    ic = ringb.ring_ic(c, start["band"], vc, Path("."), phase=phase, snapshot=start["snap"])
    ics = []
    for k, v in ic.items():
        node = k if k in ("i_p", "i_n", "q_p", "q_n") else f"xring.{k}"
        ics.append(f"v({node})={v:.6g}")
    vcf0 = vcm if vcf_cm is None else _finite(vcf_cm, "fd_deck vcf_cm")
    ics += [f"v(vc_p)={vcm + vc / 2:.6g}", f"v(vc_n)={vcm - vc / 2:.6g}",
            f"v(vcf_p)={vcf0:.6g}", f"v(vcf_n)={vcf0:.6g}"]
    d_high = data_bits(1)[0] == 1
    fd_text = (cm.ROOT / "circuits" / "fd.sp").read_text()
    ics += [f"v({k})={v:.6g}" for k, v in latch_start_ic(fd_text, vdd, d_high).items()]
    opts = ".options method=gear maxord=2" + (f" {OP_OPTIONS}" if source_stepping else "")
    lines += [".ic " + " ".join(ics), opts, ".control"]
    lines += [ln for ln in pre.splitlines() if ln.strip()]
    lines += [f"save {' '.join(VECS)}",
              f"tran {TSTEP_S:g} {t_stop:.6g} 0 {TSTEP_S:g}",
              "set wr_singlescale",
              f"wrdata {wfile} {' '.join(VECS)}"]
    lines += [f"print @c.xlf.{k}[capacitance]" for k in LPF_CAPS]
    lines += ["echo USLOCK_DONE", ".endc", ".end", ""]
    return "\n".join(lines)


def _read_run(path: Path) -> np.ndarray:
    if not path.exists():
        raise cm.BenchError(f"missing waveform file {path}")
    d = np.loadtxt(path, ndmin=2)
    if d.shape[1] != 1 + len(VECS) or len(d) < 100:
        raise cm.BenchError(f"{path}: shape {d.shape}, expected {1 + len(VECS)} columns")
    return d


OP_FAILED = ("operating point could not be simulated", "initial timepoint", "op failed")


def run_fd(c: dict, start: dict, x_pct: float, t_stop: float, sub: Path, f_base_hz: float,
           phase: float = 0.0, pre: str = "", vcf_cm: float | None = None) -> str:
    """Run one fd deck in SUB (its waveform fd.txt) and return its log: the
    t = 0 operating point by source stepping, and once more with ngspice's
    default (gmin stepping, then source stepping) when only that operating
    point failed (printed)."""
    last = None
    for fast in (True, False):
        try:
            return cm.run_ngspice(fd_deck(c, start, x_pct, t_stop, "fd.txt", f_base_hz, phase,
                                          pre, source_stepping=fast, vcf_cm=vcf_cm), sub, "fd",
                                  timeout_s=4 * 3600)
        except cm.BenchError as exc:
            if not any(m in str(exc).lower() for m in OP_FAILED):
                raise
            last = exc
            if fast:
                print(f"# {sub.name}: the operating point failed by source stepping; "
                      "retrying with gmin stepping", flush=True)
    raise cm.BenchError(f"{sub.name}: the operating point failed both ways: {last}")


def ring_in_fd_hz(c: dict, start: dict, folder: Path) -> float:
    """The ring's frequency (Hz) in the fd deck (its taps carrying the fd and
    the dummies), data at twice the snapshot's frequency: the base of the
    points' data rates."""
    sub = folder / "cal"
    t_stop = T_SETTLE_S + T_CAL_S
    run_fd(c, start, 0.0, t_stop, sub, 2 * start["f_hz"])
    d = _read_run(sub / "fd.txt")
    f = ringb.frequency_hz(d[:, 0], d[:, 3] - d[:, 4], T_SETTLE_S)
    check_ring_hz(f)
    return f


def check_ring_hz(f_hz: float) -> None:
    """Raise unless the ring in an fd deck runs within 1 % of 4 GHz."""
    if not abs(_finite(f_hz, "ring frequency") / F_RING_HZ - 1) <= 0.01:
        raise cm.BenchError(f"the ring runs at {f_hz:.6g} Hz in the fd deck, over 1 % from 4 GHz")


def value_at(t, y, t_s: float) -> float:
    """Y at T_S by linear interpolation; raises outside the record."""
    t, y = _waveform(t, y, what="value_at")
    if not t[0] <= t_s <= t[-1] * (1 + 1e-9):      # the run's end as ngspice rounds it
        raise cm.BenchError(f"value_at: {t_s:g} s outside the run {t[0]:g}..{t[-1]:g} s")
    return float(np.interp(t_s, t, y))


def offset_meas_pct(f_data_hz: float, f_ring_hz: float) -> float:
    """The offset as the detector sees it: the data rate above twice the
    ring's frequency, in %."""
    fd_, fr = _finite(f_data_hz, "data rate"), _finite(f_ring_hz, "ring frequency")
    if fd_ <= 0 or fr <= 0:
        raise cm.BenchError(f"offset_meas_pct: rates {f_data_hz!r}, {f_ring_hz!r}")
    return (fd_ / (2.0 * fr) - 1.0) * 100.0


def beats_window_s(f_data_hz: float, f_ring_hz: float, n_beats: int) -> float:
    """N_BEATS whole beats (s) of the doubled ring phase against the data as
    measured: n / |f_data - 2 f_ring|. Raises on no beat or N_BEATS < 1."""
    if isinstance(n_beats, bool) or not isinstance(n_beats, (int, np.integer)) or n_beats < 1:
        raise cm.BenchError(f"beats_window_s: {n_beats!r} beats (a whole number >= 1)")
    df = abs(_finite(f_data_hz, "data rate") - 2.0 * _finite(f_ring_hz, "ring frequency"))
    if df == 0:
        raise cm.BenchError("beats_window_s: the data and the doubled ring do not beat")
    return int(n_beats) / df


def window_figures(t, up, dn, vcz, vfp, vfn, caps: dict, vdd: float, t_from: float,
                   t_to: float) -> dict:
    """The detector's figures over [T_FROM, T_TO] of one run: the average of
    UP - DN (V) and its duty (over VDD), up and down pulse counts (hysteresis
    at 0.3 and 0.7 VDD), and the FLL pump's average current into its filter
    (filter_current_a of the changes of VCZ = v(zc) - v(vc_n), VFP, VFN
    between the window's ends, interpolated there). Raises on garbled input
    or a window outside the run."""
    t, up, dn, vcz, vfp, vfn = _waveform(t, up, dn, vcz, vfp, vfn, what="window_figures")
    avg = average_updn(t, up, dn, t_from, t_to)
    d = [value_at(t, y, t_to) - value_at(t, y, t_from) for y in (vcz, vfp, vfn)]
    return {"avg_v": avg, "duty": avg / vdd,
            "current_a": filter_current_a(caps, d[0], d[1], d[2], t_to - t_from),
            "n_up": pulse_count(t, up, 0.3 * vdd, 0.7 * vdd, t_from, t_to),
            "n_dn": pulse_count(t, dn, 0.3 * vdd, 0.7 * vdd, t_from, t_to)}


def _run_point_waves(c, start, x_pct, folder, f_base_hz, t_stop, phase, tag, pre,
                     vcf_cm=None):
    sub = folder / tag
    log = run_fd(c, start, x_pct, t_stop, sub, f_base_hz, phase, pre, vcf_cm)
    d = _read_run(sub / "fd.txt")
    caps = {k: cm.meas(log, f"@c.xlf.{k}[capacitance]") for k in LPF_CAPS}
    caps["ccm_p"] += ringb.C_VC_F                  # the bench's lumped loads on the nodes
    caps["ccm_n"] += ringb.C_VC_F
    return log, d, caps


def run_point(c: dict, start: dict, x_pct: float, folder: Path, f_base_hz: float,
              t_win: float, phase: float, name: str | None = None) -> dict:
    """One fd deck at offset X_PCT, window T_WIN after T_SETTLE_S, ring start
    PHASE: its figures (a dict)."""
    tag = name or point_tag(x_pct)
    check_settle(x_pct, f_base_hz)
    t_stop = T_SETTLE_S + t_win
    t0 = time.time()
    _, d, caps = _run_point_waves(c, start, x_pct, folder, f_base_hz, t_stop, phase, tag, "")
    t, up, dn, ip, inn, vzc, vfp, vfn, dp, dnn, ddp, ddn = (d[:, k] for k in range(12))
    vdd = c["vdd"]
    w = window_figures(t, up, dn, vzc - vfn, vfp, vfn, caps, vdd, T_SETTLE_S, t_stop)
    f_ring = ringb.frequency_hz(t, ip - inn, T_SETTLE_S)
    sel = t >= T_SETTLE_S
    widths = np.concatenate([pulse_widths(t[sel], up[sel], vdd / 2),
                             pulse_widths(t[sel], dn[sel], vdd / 2)])
    return {"x_pct": x_pct, "tag": tag, **w, "f_ring_hz": f_ring,
            "x_meas_pct": offset_meas_pct(f_base_hz * (1 + x_pct / 100), f_ring),
            "net": net_pulses(x_pct, w["n_up"], w["n_dn"]),
            "widths_s": widths, "t_avg_s": t_win, "beats": t_win / beat_s(x_pct),
            "phase": phase, "delay_s": edge_delay_s(t, dp - dnn, ddp - ddn, T_SETTLE_S),
            "wall_s": time.time() - t0}


def curve_point(c: dict, start: dict, x_pct: float, folder: Path, f_base_hz: float,
                phase: float, pre: str = "", name: str | None = None,
                vcf_cm: float | None = None) -> dict:
    """One current_curve point: an fd deck at X_PCT from F_BASE_HZ, long
    enough for curve_beats(X_PCT) whole beats after T_SETTLE_S at any
    offset within CURVE_SHIFT_PCT of X_PCT; the offset then read in the run
    itself (offset_meas_pct, the ring's frequency over the run) and the
    figures taken over exactly those beats of it (beats_window_s). Raises
    when the ring is over 1 % from 4 GHz or the measured offset is more
    than CURVE_SHIFT_PCT from X_PCT."""
    tag = name or "curve_" + point_tag(x_pct)
    check_settle(x_pct, f_base_hz)
    n = curve_beats(x_pct)
    t_stop = T_SETTLE_S + curve_run_s(x_pct)
    log, d, caps = _run_point_waves(c, start, x_pct, folder, f_base_hz, t_stop, phase, tag, pre,
                                    vcf_cm)
    t, up, dn, ip, inn, vzc, vfp, vfn = (d[:, k] for k in range(8))
    f_ring = ringb.frequency_hz(t, ip - inn, T_SETTLE_S)
    check_ring_hz(f_ring)
    f_data = f_base_hz * (1 + x_pct / 100)
    x_meas = offset_meas_pct(f_data, f_ring)
    if not abs(x_meas - x_pct) <= CURVE_SHIFT_PCT:
        raise cm.BenchError(f"{tag}: the offset measured in the run is {x_meas:+.3f} %, over "
                            f"{CURVE_SHIFT_PCT} % from its nominal {x_pct:+g} %")
    t_win = beats_window_s(f_data, f_ring, n)
    w = window_figures(t, up, dn, vzc - vfn, vfp, vfn, caps, c["vdd"], T_SETTLE_S,
                       T_SETTLE_S + t_win)
    return {"x_pct": x_pct, "x_meas_pct": x_meas, "f_ring_hz": f_ring, "beats": n,
            "t_avg_s": t_win, "tag": tag, "log": log, **w}


def _run_all(c, start, folder, f_base, jobs, specs):
    """Run point specs [(x, window, phase, name)] JOBS at once, longest first."""
    order = sorted(specs, key=lambda s: -s[1])
    res, errors = {}, []
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {s[3]: ex.submit(run_point, c, start, s[0], folder, f_base, s[1], s[2], s[3])
                for s in order}
        for s in order:
            try:
                res[s[3]] = futs[s[3]].result()
            except cm.BenchError as exc:
                errors.append(f"{s[0]:+g} %: {exc}")
    if errors:
        raise cm.BenchError(f"{len(errors)} point(s) failed: " + " | ".join(errors[:4]))
    return res


def _jobs() -> int:
    return max(1, int(os.environ.get("USLOCK_JOBS", "2")))


def draw_pre(draw) -> str:
    """.control lines that apply DRAW ((draws, groups) of the lane's draw
    under the deck's Xbias and Xcp_fll, as benches/characterize.py
    draw_subset gives it) and print it back; empty for None."""
    if draw is None:
        return ""
    try:
        d, g = draw
    except (TypeError, ValueError) as exc:
        raise cm.BenchError(f"draw {draw!r}: (draws, groups) expected") from exc
    bad = [k for k in g if not k.lower().startswith(("xbias.", "xcp_fll."))]
    if bad:
        raise cm.BenchError(f"draw: devices outside the fd deck's xbias and xcp_fll: {bad[:4]}")
    return mm.alter_lines(d, g) + mm.readback_lines(g)


def check_draw_read_back(log: str, draw) -> float:
    """Raise unless every device of DRAW carries its value in LOG (read
    back, within 1 uV); returns the sigma read back (V)."""
    d, g = draw
    try:
        got = mm.read_back(log, g)
    except mm.MismatchError as exc:
        raise cm.BenchError(f"the fd deck's draw: {exc}") from exc
    off = [k for k in d if k not in got or abs(got[k] - float(d[k])) > 1e-6]
    if off:
        raise cm.BenchError(f"the fd deck's draw did not land on {off[:4]}")
    return mm.drawn_sigma_v(list(got.values()))


def current_curve(c: dict, folder: Path, offsets_pct, *, start: dict | None = None,
                  draw=None, pulse_cm_v: tuple[float, float] | None = None) -> dict:
    """The detector's transfer for the model: at each offset in OFFSETS_PCT
    (nominal: the data rate above twice the frequency of START's ring, in %;
    nonzero, distinct, |x| above CURVE_SHIFT_PCT), an fd deck (curve_point)
    whose ring starts from START's snapshot, the data at 2 START['f_hz'] (1 +
    x); in it, over curve_beats(x) whole beats of the offset measured in
    that run (offset_meas_pct, after T_SETTLE_S), (a) the average
    up-minus-down duty of fd_logic's outputs (mean of (v(up_p) - v(dn_p)) /
    vdd, positive for up) and (b) the lane's FLL pump's average differential
    current into its held filter (A, positive raises vctrl). The current is
    the pump's whole current: its idle current (enabled, its filter near
    vctrl = 0) is in it. DRAW ((draws, groups) under xbias. and xcp_fll.,
    the lane's names): applied to every deck and read back (the ring of a
    record's snapshot runs with the draw's bias mirror). PULSE_CM_V (cm_up,
    cm_dn): the common mode at which the FLL pump's up (dn) pulses leave
    its filter's common mode where it is (its CMFB's set point: the pump
    bench's up and dn states at vctrl = 0); the filter starts there for x >
    0 (x < 0), vdd/2 when None. The pump moves the common mode only while
    it pulses, towards that set point: with the lane's seed-1 draw at tt it
    sits at 0.425 V, and from vdd/2 the first four pulses carried 7.0 to
    3.1 fC against 0.9 to 1.3 fC from there on (docs/notes/fd-curve-common-mode.md).

    START: the caller's own ring ({'band', 'vctrl', 'snap' (a ring snapshot
    at that band and vctrl, as benches/ring.py snapshot_from_wave gives),
    'f_hz'}), or None for a ring start of this bench's own (ring_start,
    about 2 CPU minutes). No calibration deck: each point's offset is read
    in its own run. Cost: about 12 to 15 CPU seconds per simulated ns
    (beats plus 0.6 ns) and 1.5 s for the operating point, a deck.

    Returns {'offset_pct' (measured), 'offset_nominal_pct', 'duty',
    'current_a', 'beats', 'window_s', 'f_ring_hz', 'sigma_v' (the draw read
    back, or None)}, each a list in the order of OFFSETS_PCT. Raises
    BenchError on any failure, or offsets zero, repeated or too small."""
    try:
        xs = [_finite(x, "current_curve offset") for x in offsets_pct]
    except TypeError as exc:
        raise cm.BenchError(f"current_curve: offsets {offsets_pct!r} are not a list") from exc
    if not xs or any(abs(x) <= CURVE_SHIFT_PCT for x in xs) or len(set(xs)) != len(xs):
        raise cm.BenchError(f"current_curve: offsets {offsets_pct!r} (distinct, one or more, "
                            f"each beyond +-{CURVE_SHIFT_PCT} %)")
    if start is not None and not all(k in start for k in ("band", "vctrl", "snap", "f_hz")):
        raise cm.BenchError("current_curve: START needs band, vctrl, snap and f_hz")
    pre = draw_pre(draw)
    if pulse_cm_v is not None:
        try:
            cms = [_finite(v, "current_curve pulse_cm_v") for v in pulse_cm_v]
        except TypeError as exc:
            raise cm.BenchError(f"current_curve: pulse_cm_v {pulse_cm_v!r}") from exc
        if len(cms) != 2 or not all(0 < v < c["vdd"] for v in cms):
            raise cm.BenchError(f"current_curve: pulse_cm_v {pulse_cm_v!r} (two common modes "
                                "between 0 and vdd)")
    folder = Path(folder)
    if start is None:
        start = ring_start(c, folder, _jobs())
    ph = start_phases(len(xs) if len(xs) % 7 else len(xs) + 1)
    out = {k: [] for k in ("offset_pct", "offset_nominal_pct", "duty", "current_a", "beats",
                           "window_s", "f_ring_hz")}
    sigma = None
    for k, x in enumerate(xs):
        cm0 = None if pulse_cm_v is None else float(pulse_cm_v[0] if x > 0 else pulse_cm_v[1])
        r = curve_point(c, start, x, folder, 2 * float(start["f_hz"]), ph[k], pre, vcf_cm=cm0)
        if draw is not None:
            sigma = check_draw_read_back(r["log"], draw)
        print(f"# fd curve {x:+g} %: measured {r['x_meas_pct']:+.4f} %, {r['beats']} beat(s) "
              f"{r['t_avg_s'] * 1e9:.3f} ns, {r['n_up']} up / {r['n_dn']} dn, duty "
              f"{r['duty']:+.5f}, FLL current {r['current_a'] * 1e9:+.1f} nA", flush=True)
        for key, v in (("offset_pct", r["x_meas_pct"]), ("offset_nominal_pct", x),
                       ("duty", r["duty"]), ("current_a", r["current_a"]),
                       ("beats", r["beats"]), ("window_s", r["t_avg_s"]),
                       ("f_ring_hz", r["f_ring_hz"])):
            out[key].append(v)
    out["sigma_v"] = sigma
    return out


def print_model() -> None:
    print("ideal detector (model, not schematic): PRBS7 rising edges, fd_logic's rule; "
          "worst and mean net crossings over 64 start phases and tau 22..38 ps")
    for x, win, worst, mean in model_table():
        print(f"  {x:+5.1f} %: window {win * 1e9:6.2f} ns = {win / beat_s(x):5.2f} beats: "
              f"worst {worst:3d}, mean {mean:5.2f}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None, help="tt, slow or fast (default: SIGNOFF_* env, else tt)")
    ap.add_argument("--model", action="store_true",
                    help="print the ideal-sampling model's net crossings for the windows, no ngspice")
    ap.add_argument("--offsets", default=None,
                    help="designing only: comma-separated offsets in %% instead of the 12 points")
    args = ap.parse_args(argv)
    if args.model:
        print_model()
        return 0
    t_start = time.time()
    try:
        jobs = _jobs()
        c = cm.corner(args.corner)
        folder = cm.run_dir(f"fd/{c['name']}_w{c['wscale']:g}")
        print(f"corner = {c['name']} process {c['process']} vdd {c['vdd']:g} temp {c['temp']:g} "
              f"rscale {c['rscale']:g} cscale {c['cscale']:g} wscale {c['wscale']:g}; "
              f"FLL pump {fll_pump_params()}", flush=True)
        start = ring_start(c, folder, jobs)
        print(f"# ring start after {time.time() - t_start:.0f} s: band {start['band']}, "
              f"vctrl {start['vctrl']:.5f} V, {start['f_hz']:.6e} Hz", flush=True)
        f_cal = ring_in_fd_hz(c, start, folder)
        print(f"# ring in the fd deck: {f_cal:.6e} Hz ({(f_cal / start['f_hz'] - 1) * 100:+.3f} % "
              f"against the ring bench's load); data at {2 * f_cal:.6e} b/s (1 + x)", flush=True)
        if args.offsets:
            xs = sorted(float(s) for s in args.offsets.split(","))
        else:
            xs = sorted(s * x for x in OFFSETS_PCT for s in (1, -1))
        ph = start_phases(len(xs) if len(xs) % 7 else len(xs) + 1)
        specs = [(x, t_window_s(x), ph[k], point_tag(x)) for k, x in enumerate(xs)]
        res = _run_all(c, start, folder, 2 * f_cal, jobs, specs)
        rows = [res[point_tag(x)] for x in xs]
        print("points (schematic): offset %, average v(up_p)-v(dn_p) mV, up/dn pulses, net, "
              "FLL current nA, ring GHz in the run, offset against it %, window ns (beats), "
              "start phase of 2*theta deg, data delay ps, wall s")
        for r in rows:
            print(f"  {r['x_pct']:+5.1f}: {r['avg_v'] * 1e3:+9.4f}  {r['n_up']:3d}/{r['n_dn']:<3d} "
                  f"{r['net']:+3d}  {r['current_a'] * 1e9:+9.2f}  {r['f_ring_hz'] / 1e9:.5f}  "
                  f"{r['x_meas_pct']:+7.3f}  {r['t_avg_s'] * 1e9:5.1f} ({r['beats']:4.2f})  "
                  f"{(720 * r['phase']) % 360:5.1f}  {r['delay_s'] * 1e12:5.2f}  {r['wall_s']:5.0f}")
        for r in rows:
            tag = r["tag"]
            cm.figure(f"updn_mv_{tag}", r["avg_v"] * 1e3, "{:.5f}")
            cm.figure(f"duty_{tag}", r["duty"], "{:.6f}")
            cm.figure(f"up_pulses_{tag}", r["n_up"], "{:d}")
            cm.figure(f"dn_pulses_{tag}", r["n_dn"], "{:d}")
            cm.figure(f"net_pulses_{tag}", r["net"], "{:d}")
            cm.figure(f"fll_current_na_{tag}", r["current_a"] * 1e9, "{:.3f}")
            cm.figure(f"f_ring_{tag}_hz", r["f_ring_hz"], "{:.6e}")
            cm.figure(f"offset_meas_pct_{tag}", r["x_meas_pct"], "{:.4f}")
        delays = [r["delay_s"] * 1e12 for r in rows]
        cm.figure("data_delay_ps", float(np.mean(delays)), "{:.2f}")
        cm.figure("data_delay_min_ps", min(delays), "{:.2f}")
        cm.figure("data_delay_max_ps", max(delays), "{:.2f}")
        widths = np.concatenate([r["widths_s"] for r in rows])
        if widths.size == 0:
            raise cm.BenchError("no complete up or dn pulse in any window")
        cm.figure("pulse_width_ps", float(np.median(widths)) * 1e12, "{:.1f}")
        cm.figure("band", start["band"], "{:d}")
        cm.figure("vctrl_v", start["vctrl"], "{:.5f}")
        cm.figure("f_cal_hz", f_cal, "{:.6e}")
        lo, hi = offset_span(xs)
        x_worst, n_worst = min_net_pulses([(r["x_pct"], r["n_up"], r["n_dn"]) for r in rows])
        print(f"# worst net margin: {n_worst} pulses at {x_worst:+g} %", flush=True)
        cm.figure("wrong_sign_points",
                  wrong_sign_count([(r["x_pct"], r["avg_v"], r["current_a"]) for r in rows]),
                  "{:d}")
        cm.figure("points", len(xs), "{:d}")
        cm.figure("min_offset_pct", lo, "{:.3f}")
        cm.figure("max_offset_pct", hi, "{:.3f}")
        cm.figure("min_net_pulses", n_worst, "{:d}")
        cm.figure("bench_time_s", time.time() - t_start, "{:.0f}")
    except (cm.BenchError, ValueError, OSError) as exc:
        print(f"fd bench failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

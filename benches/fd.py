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
  average or the current is zero or has the wrong sign, or when its window
  holds fewer than MIN_NET_PULSES = 2 net pulses in the right direction
  (its sign then rests on fewer than two decisions: decided_wrong_count).

Windows (docs/notes/fd-adaptive-windows.md): the doubled ring phase beats
at x * 8 GHz, and fd_logic gives one pulse at each of the sampled phasor's
four quadrant crossings, four a beat; two consecutive crossings are one of
each sampler (I and Q) a quadrant apart.
- Below 3.85 % (no PRBS7 gap steps the phase by half a turn): the window
  ends by the deck's stop rule (stop_lines) once two pulses, up or down
  alike, have started after T_SETTLE_S (plus STOP_TAIL_S), and at
  N_BEATS = 0.6 beats at the latest (the previous fixed window, which holds
  two crossings at any start phase). The ring's start phase is placed
  (place_start) so that, for every placement of the samplers' transitions
  within what the earlier runs showed of them (PhaseKnowledge: every
  sample of every run, the doubled phase at each rising data edge against
  the sampler's value after it), the first crossing comes just after
  T_SETTLE_S and the first two are single changes at two edges. The points
  run from 2 % down to 0.2 %, so that each one's samples place the next.
- Above 3.85 % (aliasing): a fixed window from the ideal count of
  fd_logic's rule on the samples predicted from the learnt transitions, at
  the point's own start phase (start_phases, not chosen for the window):
  the shortest at whose end, and for ALIAS_HOLD_S more, it nets two or more
  under every placement (alias_window_s); T_MIN_S = 8 ns when the model
  gives none.
The calibration deck (the ring's frequency in the fd deck) runs its data
at CAL_OFFSET_PCT, so that its samples are the first knowledge.

Prints (figure = value): wrong_sign_points, points, min_offset_pct (the
larger of the two sides' smallest |x|), max_offset_pct (the smaller of the
two sides' largest |x|), min_net_pulses (the worst point's up minus down
pulse count, in the right direction); for information band, vctrl_v,
f_cal_hz, and per point (tag p0p2, m8p0, ...) updn_mv_<tag>, duty_<tag>
(average up minus down duty), up_pulses_<tag>, dn_pulses_<tag>,
net_pulses_<tag>, fll_current_na_<tag>, f_ring_<tag>_hz,
offset_meas_pct_<tag>, window_ns_<tag> (the window, after T_SETTLE_S) and
cpu_s_<tag> (the CPU seconds of that point's ngspice run),
unmatched_pulses_<tag> (pulses in the window that follow no sampler change:
0, else the point is wrong) and samplers_<tag> (how many of the two
samplers the window's pulses follow: 2 at an adaptive point, else it is
wrong); windows_ns (their sum), unmatched_pulses, cpu_s_points, cpu_s_cal,
cpu_s_ring_start; data_delay_ps (the fd's internal data delay d to dd,
mean over the points) with its min and max, pulse_width_ps (median width of
the up and dn pulses at vdd/2) and bench_time_s; benches/common.py adds
cpu_s (CPU seconds of the bench and of every ngspice run) at exit. Every
figure is from the schematic (transistors).

Bench circuit (every fd deck):
- ring: band and vctrl found here (ring_start): two probe bands swept over
  the ring bench's vctrl points, the band whose tuning range is best
  balanced about 4 GHz estimated from them, vctrl searched in that band on
  the ring bench's deck to within 0.5 % of 4 GHz; the last search run is the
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
  USLOCK_JOBS: ngspice processes at once in the ring's start (default 2, at most 2);
  the points run one at a time.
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
import re
import sys
import time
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
T_DATA_S = 0.05e-9           # the data stream's start
PRBS_SKIP = 5                # bits of the seed's stream left out: it opens with six zeros
T_SETTLE_S = 0.5e-9          # left out of every window: the first rising edge (one UI
                             # after T_DATA_S) sets the samplers from their start state,
                             # its pulse ends ~0.3 ns later (bits_from_start checks it)
N_BEATS = 0.6                # sign-check window in beats of the doubled phase
T_MIN_S = 8e-9               # and never shorter where steps alias (above 3.85 %)
T_MIN_CURVE_S = 4e-9         # current_curve: whole beats, at least this long
CURVE_T_DATA_S = 0.1e-9      # current_curve's data start and settle, as before the sign
CURVE_T_SETTLE_S = 0.6e-9    # check's were shortened: its one-beat windows hold four or five
                             # pulses by where they start against the data (at tt, +3 %: 4 up
                             # from 0.05 / 0.5 ns against 5 up from 0.1 / 0.6 ns), so the
                             # model's curve keeps the deck it was read from
CURVE_SHIFT_PCT = 0.25       # current_curve: the offset measured in a point's run may lie this
                             # far from its nominal (the ring bench's snapshot runs 0.10 to
                             # 0.13 % faster than the ring in the fd deck)
OP_OPTIONS = "gminsteps=0"   # the fd deck's t = 0 operating point by source stepping: 222
                             # Newton iterations, 1.5 s, against 1388 and 9.3 s by ngspice's
                             # dynamic gmin stepping (tt), the same solution within 0.7 mV
T_CAL_S = 1.6e-9             # the calibration run's measured span, after T_SETTLE_S: 6.4
                             # periods of the ring
RING_TOL = 5e-3              # the ring searched to within 0.5 % of 4 GHz: the offsets are set
                             # against the ring as measured in the fd deck; its frequency
                             # moves the detector only through tau in degrees (0.5 % of 88
                             # degrees is 0.4 degrees)
RING_STEPS = 6
PROBE_BANDS = (4, 11)
PROBE_TSTOP_S = 1.75e-9      # a probe band's run from the ring bench's kick: its settle
                             # (ringb.TSETTLE_S, 0.75 ns) then 1 ns measured, two periods or
                             # more down to 2.9 GHz (the ring bench measures 1.65 ns)
LOAD_FINS = 80               # a tap's load: 10 latch clock pairs of nfin=8
XOR_IN_FINS = 14             # cml_xor input: lower pair 4 + upper quad 2 x 5
PRBS7_MAX_GAP_UI = 13        # longest spacing of PRBS7 rising edges (7 ones, 6 zeros)
LPF_CAPS = ("cz", "c2", "ccm_p", "ccm_n")
VECS = ["v(up_p)", "v(dn_p)", "v(i_p)", "v(i_n)", "v(xlf.zc)", "v(vcf_p)", "v(vcf_n)",
        "v(d_p)", "v(d_n)", "v(xfd.dd_p)", "v(xfd.dd_n)",
        "v(xfd.s0_p)", "v(xfd.s0_n)", "v(xfd.s1_p)", "v(xfd.s1_n)"]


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


def edge_delay_s(t, a, b, t_from: float, min_edges: int = 4) -> float:
    """Mean delay (s) from each rising zero crossing of A after T_FROM to the
    next rising crossing of B: the fd's data delay with A = v(d_p) - v(d_n)
    and B = v(xfd.dd_p) - v(xfd.dd_n). Raises on garbled input, on fewer
    than MIN_EDGES (2 or more) edges, or when a B edge is missing (more than half of A's
    smallest spacing late)."""
    t, a, b = _waveform(t, a, b, what="edge_delay_s")
    ta = rising_times(t, a)
    tb = rising_times(t, b)
    ta = ta[(ta >= t_from) & (ta < (tb[-1] if tb.size else -np.inf))]
    if min_edges < 2 or ta.size < min_edges:
        raise cm.BenchError(f"edge_delay_s: {ta.size} rising edges of a after {t_from:g} s "
                            f"with a following edge of b ({max(min_edges, 2)} needed)")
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
    """The run after CURVE_T_SETTLE_S of a current_curve point: curve_beats(X_PCT)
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


def first_rise_s(ui_s: float, t_data: float = T_DATA_S) -> float:
    """Time of the data's first rising edge (at the source) for a UI of UI_S,
    the data starting at T_DATA."""
    bits = data_bits(200)
    for k in range(1, len(bits)):
        if bits[k] and not bits[k - 1]:
            return t_data + k * ui_s
    raise cm.BenchError("first_rise_s: no rising edge in 200 bits")


def check_settle(x_pct: float, f_base_hz: float, t_data: float | None = None,
                 t_settle: float | None = None) -> None:
    """Raise unless T_SETTLE (T_SETTLE_S) leaves 0.3 ns after the first
    rising edge at X_PCT, the data starting at T_DATA (T_DATA_S) (its
    possible start-state pulse, through fd_logic, is over)."""
    t_data = T_DATA_S if t_data is None else t_data
    t_settle = T_SETTLE_S if t_settle is None else t_settle
    t1 = first_rise_s(1.0 / (f_base_hz * (1 + x_pct / 100.0)), t_data)
    if t_settle < t1 + 0.3e-9:
        raise cm.BenchError(f"the settle {t_settle:g} s is under 0.3 ns after the first "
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


# ------------------------------------------- the sampled phase, learned from the runs
MIN_NET_PULSES = 2           # a point's sign rests on two decisions or more: its window holds
                             # two consecutive crossings, one of each sampler (I and Q)
SAMPLE_READ_S = 0.17e-9      # a sampler's output read this long after its data edge (at the
                             # source): both samplers have regenerated by then, the next rising
                             # edge is 2 UI (0.23 ns at +8 %) away at the least
SAMPLE_MIN_V = 0.1           # a sample read below this differential is left out (not settled)
PSI_WIDEN = 0.005            # turns of the doubled phase added to each side of a transition's
                             # bracket: the ring's start lag and frequency between runs (at
                             # tt the lag stayed within 0.0005 cycles over the runs, and the
                             # frequency within 5e-5: 0.0036 turns over 9 ns)
STOP_CHUNK_S = 0.1e-9        # the in-deck stop rule looks at the pulses every this long ...
STOP_TAIL_S = 0.2e-9         # ... and ends the run once the second pulse started this long ago
STRADDLE_S = 0.3e-9          # no crossing may fall this near before the window's start
CAL_OFFSET_PCT = 6.0         # the calibration deck's data offset: its samples spread over more
                             # than a turn of the doubled phase (the ring's frequency does not
                             # depend on the data: the data reaches only the samplers' clocks)
P_GRID = 720                 # ring start phases tried by the placement
ALIAS_HOLD_S = 0.5e-9        # an aliasing point's window: the ideal count nets MIN_NET_PULSES
                             # or more at its end and at every longer window up to this much more
BRACKET_MERGE = 0.03         # turns: changes within a bracket this narrow are one (a sample
                             # near its transition read either way)
PULSE_LAG_S = 0.3e-9         # a pulse starts and ends within this after its data edge


def ring_cycles_at(tc, f_hz: float, ts) -> np.ndarray:
    """The ring's phase in cycles at times TS from its rising zero crossings
    TC (linear between crossings, and by F_HZ beyond the last, within one
    period). Raises on fewer than two crossings or a time before the first."""
    tc = np.asarray(tc, float)
    ts = np.asarray(ts, float)
    if tc.size < 2 or not np.all(np.diff(tc) > 0):
        raise cm.BenchError("ring_cycles_at: two or more rising crossings needed")
    if ts.size and (ts.min() < tc[0] or ts.max() > tc[-1] + 1.0 / f_hz):
        raise cm.BenchError("ring_cycles_at: a time outside the ring's crossings")
    j = np.clip(np.searchsorted(tc, ts, side="right") - 1, 0, tc.size - 1)
    per = np.append(np.diff(tc), 1.0 / f_hz)
    return j + (ts - tc[j]) / per[j]


def sample_observations(t, ring_diff, s0_diff, s1_diff, te, f_hz: float):
    """(psi, v0, v1) of one run: the doubled ring phase (turns, 0..1, from
    the run's own rising zero crossings of RING_DIFF = v(i_p) - v(i_n)) at
    each rising data edge TE (source times), and the two samplers' outputs
    (S0_DIFF at the data edge, S1_DIFF tau later; _p - _n > 0 is 1)
    SAMPLE_READ_S after it. Edges before the ring's second crossing, whose
    read falls after the run's end, or with either output under SAMPLE_MIN_V
    are left out. Raises on garbled input."""
    t, ring_diff, s0_diff, s1_diff = _waveform(t, ring_diff, s0_diff, s1_diff,
                                               what="sample_observations")
    tc = rising_times(t, ring_diff)
    te = np.asarray(te, float)
    if tc.size < 2:
        raise cm.BenchError("sample_observations: the ring crosses zero fewer than twice")
    te = te[(te >= tc[0]) & (te + SAMPLE_READ_S <= t[-1]) & (te <= tc[-1] + 1.0 / f_hz)]
    psi = (2.0 * ring_cycles_at(tc, f_hz, te)) % 1.0
    v0 = np.interp(te + SAMPLE_READ_S, t, s0_diff)
    v1 = np.interp(te + SAMPLE_READ_S, t, s1_diff)
    keep = (np.abs(v0) >= SAMPLE_MIN_V) & (np.abs(v1) >= SAMPLE_MIN_V)
    return psi[keep], v0[keep] > 0, v1[keep] > 0


def start_lag(tc, f_hz: float, phase: float, t_to: float = 2e-9) -> float:
    """The ring's start lag (cycles, -0.5..0.5) in a run started at PHASE
    (cycles after a rising crossing of I): the mean of (PHASE + F_HZ tc)
    wrapped, over its rising zero crossings TC before T_TO, so that the
    ring's phase at t is PHASE + F_HZ t - lag. Raises with no crossing."""
    tc = np.asarray(tc, float)
    tc = tc[tc <= t_to]
    if tc.size == 0:
        raise cm.BenchError("start_lag: no rising crossing of the ring")
    w = (phase + f_hz * tc + 0.5) % 1.0 - 0.5
    w0 = w[0]
    w = (w - w0 + 0.5) % 1.0 - 0.5 + w0            # unwrapped about the first
    return float((np.mean(w) + 0.5) % 1.0 - 0.5)


def learn_run(know, x_pct: float, phase: float, t, ring_diff, s0_diff, s1_diff, te,
              f_hz: float, n_up: int, n_dn: int, rule: bool) -> int:
    """Add one run's samples and start lag to KNOW; when RULE (a point
    below the aliasing offsets), also the sign of fd_logic's rule on its
    observed samples inside the window against its pulses (up minus down).
    Returns the count of samples added."""
    psi, v0, v1 = sample_observations(t, ring_diff, s0_diff, s1_diff, te, f_hz)
    know.add("s0", psi, v0)
    know.add("s1", psi, v1)
    know.lags.append(start_lag(rising_times(t, ring_diff), f_hz, phase))
    if rule:
        up, dn = rule_pulses(v0, v1, 1)
        m = int(np.sum(up - dn))
        s = int(np.sign(n_up - n_dn))
        if m != 0 and s != 0:
            know.rule_signs.append(1 if np.sign(m) == s else -1)
    return int(psi.size)


def transition_brackets(psi, val) -> list[tuple[float, float, bool]]:
    """Where one sampler's value changes around the turn of the doubled
    phase, from observations (PSI in turns, VAL bool): [(lo, hi, after),
    ...] with lo < hi (lo in 0..1, hi may pass 1: the bracket wraps), the
    change between lo and hi, AFTER the value beyond it (going up in psi).
    Changes that fit in a bracket narrower than BRACKET_MERGE are one (a sample near its
    transition may read either way); a bracket of an even count of changes
    is no change and is left out. An empty list when one value only was
    seen (nothing known). Raises unless two brackets remain, leading to
    different values, or on garbled input."""
    psi = np.asarray(psi, float)
    val = np.asarray(val, bool)
    if psi.shape != val.shape or psi.ndim != 1 or not np.all(np.isfinite(psi)):
        raise cm.BenchError("transition_brackets: psi and val must be equal 1-D arrays")
    if psi.size == 0 or val.all() or not val.any():
        return []
    o = np.argsort(psi % 1.0, kind="stable")
    p, v = psi[o] % 1.0, val[o]
    n = p.size
    groups = []                                  # [lo, hi, after, count]
    for k in range(n):
        if v[k] == v[(k + 1) % n]:
            continue
        lo, hi, after = p[k], p[(k + 1) % n] + (1.0 if k == n - 1 else 0.0), v[(k + 1) % n]
        if groups and hi - groups[-1][0] < BRACKET_MERGE:
            groups[-1][1:] = [hi, after, groups[-1][3] + 1]
        else:
            groups.append([lo, hi, after, 1])
    if len(groups) > 1 and groups[0][1] + 1.0 - groups[-1][0] < BRACKET_MERGE:
        last = groups.pop()
        groups[0] = [last[0] - 1.0, groups[0][1], groups[0][2], groups[0][3] + last[3]]
    out = []
    for lo, hi, after, count in groups:
        if count % 2 == 0:
            continue
        shift = -1.0 if lo >= 1.0 else (1.0 if lo < 0.0 else 0.0)
        out.append((float(lo + shift), float(hi + shift), bool(after)))
    if len(out) != 2 or out[0][2] == out[1][2]:
        raise cm.BenchError(f"transition_brackets: {len(out)} changes of a sampler around the "
                            "turn (two, to either value, expected)")
    return sorted(out)


class PhaseKnowledge:
    """What the bench knows of where the two samplers' values change along
    the doubled ring phase psi (at the data edge's source time, so that the
    data path's delays and the samplers' apertures are in it): every
    sampler observation of the runs so far, and each run's ring start lag
    (cycles behind the .ic phase)."""

    def __init__(self):
        self.obs = {"s0": ([], []), "s1": ([], [])}
        self.lags = []
        self.rule_signs = []

    def add(self, name: str, psi, val) -> None:
        self.obs[name][0].extend(float(x) for x in psi)
        self.obs[name][1].extend(bool(x) for x in val)

    def brackets(self, name: str):
        """transition_brackets of sampler NAME, each widened by PSI_WIDEN;
        None while a sampler has shown one value only, or when its samples
        do not fit two transitions (printed): nothing known."""
        try:
            b = transition_brackets(*self.obs[name])
        except cm.BenchError as exc:
            print(f"# sampler {name}: {exc}; its transitions are taken as not known", flush=True)
            return None
        if not b:
            return None
        return [(lo - PSI_WIDEN, hi + PSI_WIDEN, after) for lo, hi, after in b]

    def lag(self) -> float:
        return float(np.mean(self.lags)) if self.lags else 0.0

    def rule_sign(self):
        """+1 or -1 when every run so far agrees on the direction of
        fd_logic's rule applied to its observed samples against its pulses,
        None otherwise."""
        s = set(self.rule_signs)
        return s.pop() if len(s) == 1 else None


def source_rising_edges(x_pct: float, f_base_hz: float, t_stop: float) -> np.ndarray:
    """Source times (s) of the data's rising edges (the middle of each
    edge) up to T_STOP at X_PCT from F_BASE_HZ: data_bits from T_DATA_S."""
    ui = 1.0 / (f_base_hz * (1 + x_pct / 100.0))
    n = int(np.ceil(t_stop / ui)) + 2
    bits = data_bits(n)
    k = np.array([j for j in range(1, n) if bits[j] and not bits[j - 1]], dtype=float)
    te = T_DATA_S + k * ui
    return te[te <= t_stop]


def _value_at(psi, br, pos):
    """Sampler value at PSI (turns, any shape) for its two brackets BR with
    the transitions at fractions POS = (f0, f1) (0 lo .. 1 hi) of each."""
    a0 = br[0][0] + pos[0] * (br[0][1] - br[0][0])
    a1 = br[1][0] + pos[1] * (br[1][1] - br[1][0])
    after0 = br[0][2]
    return np.where((psi - a0) % 1.0 < (a1 - a0) % 1.0, after0, not after0)


def rule_pulses(s0, s1, sign: int = 1):
    """fd_logic's rule on sample sequences S0 (at the data edge, Q) and S1
    (tau later, I) along the last axis: per edge k >= 1, (up, dn) pulse
    counts: I changed, up when I == Q after it; Q changed, up when I != Q;
    SIGN -1 swaps up and down (the samplers' polarity against the rule's)."""
    s0 = np.asarray(s0, bool)
    s1 = np.asarray(s1, bool)
    di = s1[..., 1:] != s1[..., :-1]
    dq = s0[..., 1:] != s0[..., :-1]
    e = s1[..., 1:] ^ s0[..., 1:]
    up = (di & ~e).astype(int) + (dq & e).astype(int)
    dn = (di & e).astype(int) + (dq & ~e).astype(int)
    if sign not in (1, -1):
        raise cm.BenchError(f"rule_pulses: sign {sign!r} (1 or -1)")
    return (up, dn) if sign > 0 else (dn, up)


POSITIONS = (0.0, 0.5, 1.0)  # where in its bracket a transition is tried


def _scenarios():
    """Every placement (f0, f1) of s0's and (g0, g1) of s1's transitions."""
    for f0 in POSITIONS:
        for f1 in POSITIONS:
            for g0 in POSITIONS:
                for g1 in POSITIONS:
                    yield (f0, f1), (g0, g1)


def _bracket_index(br, new_value: bool, rising: bool) -> int:
    """Which of a sampler's two brackets BR a change to NEW_VALUE crossed,
    psi RISING (data slower than twice the ring) or falling."""
    for i, b in enumerate(br):
        if (b[2] == new_value) == rising:
            return i
    raise cm.BenchError("_bracket_index: brackets without both values")


def place_start(x_pct: float, f_base_hz: float, f_ring_hz: float, know: PhaseKnowledge,
                t_cap: float, used=None):
    """The ring start phase (cycles) of an adaptive point at X_PCT and its
    prediction: under every placement of the samplers' transitions in
    their brackets (_scenarios), the first two crossings after T_SETTLE_S
    come at two different data edges, each one sampler's change, and none
    within STRADDLE_S before T_SETTLE_S; of the P_GRID phases that qualify,
    the one whose second crossing comes soonest at the latest (within 20 ps,
    the first crossing at the transition USED least: {id: count}). Returns
    (phase, t_first_early, t_second_late, first_id, t_second_early),
    first_id 's0:0' .. 's1:1' (sampler, bracket) or '?' when the
    placements differ; None when a sampler's transitions are not known or
    no phase qualifies. The times are data edges (source), absolute."""
    b0, b1 = know.brackets("s0"), know.brackets("s1")
    if b0 is None or b1 is None:
        return None
    te = source_rising_edges(x_pct, f_base_hz, t_cap)
    if te.size < 3:
        return None
    ps = np.arange(P_GRID) / P_GRID
    psi = (2.0 * (f_ring_hz * te[None, :] - know.lag() + ps[:, None])) % 1.0
    tk = te[1:]
    zone = (tk >= T_SETTLE_S - STRADDLE_S) & (tk < T_SETTLE_S)
    after = tk >= T_SETTLE_S
    ok = np.ones(P_GRID, bool)
    t1 = np.full(P_GRID, np.inf)
    t2 = np.full(P_GRID, -np.inf)
    t2e = np.full(P_GRID, np.inf)
    ids = [set() for _ in range(P_GRID)]
    rows = np.arange(P_GRID)
    rising = x_pct < 0
    for f, g in _scenarios():
        s0 = _value_at(psi, b0, f)
        s1 = _value_at(psi, b1, g)
        c0 = s0[:, 1:] != s0[:, :-1]
        c1 = s1[:, 1:] != s1[:, :-1]
        ev = (c0 | c1)
        ok &= ~np.any(ev & zone, axis=1)
        e = ev & after
        cnt = np.cumsum(e, axis=1)
        has2 = cnt[:, -1] >= 2
        ok &= has2
        k1 = np.argmax(cnt >= 1, axis=1)
        k2 = np.argmax(cnt >= 2, axis=1)
        ok &= ~(c0[rows, k1] & c1[rows, k1]) & ~(c0[rows, k2] & c1[rows, k2])
        t1 = np.minimum(t1, np.where(has2, tk[k1], np.inf))
        t2 = np.maximum(t2, np.where(has2, tk[k2], np.inf))
        t2e = np.minimum(t2e, np.where(has2, tk[k2], np.inf))
        for r in np.nonzero(ok)[0]:
            j = k1[r]
            if c0[r, j]:
                ids[r].add(f"s0:{_bracket_index(b0, bool(s0[r, j + 1]), rising)}")
            else:
                ids[r].add(f"s1:{_bracket_index(b1, bool(s1[r, j + 1]), rising)}")
    if not ok.any():
        return None
    used = used or {}
    best = None
    for r in np.nonzero(ok)[0]:
        fid = next(iter(ids[r])) if len(ids[r]) == 1 else "?"
        key = (round(t2[r] * 1e12 / 20.0), used.get(fid, 0), t2[r])
        if best is None or key < best[0]:
            best = (key, float(ps[r]), float(t1[r]), float(t2[r]), fid, float(t2e[r]))
    return best[1:]


def alias_window_s(x_pct: float, f_base_hz: float, f_ring_hz: float, know: PhaseKnowledge,
                   phase: float, t_cap: float):
    """The window (s, after T_SETTLE_S) of an aliasing point at X_PCT with
    the ring started at PHASE: the shortest (0.05 ns steps, 0.1 ns or more)
    at whose end, and at every longer window up to ALIAS_HOLD_S more,
    fd_logic's rule (rule_pulses, KNOW's sign) on the samples predicted from
    KNOW nets MIN_NET_PULSES or more in the right direction under every
    placement of the transitions in their brackets; a right pulse counts
    once its edge lies PULSE_LAG_S inside the window, a wrong one once its
    edge is past T_SETTLE_S - PULSE_LAG_S. None when the rule's sign or a
    sampler's transitions are not known, or no window ends by T_CAP (after
    T_SETTLE_S)."""
    sign = know.rule_sign()
    b0, b1 = know.brackets("s0"), know.brackets("s1")
    if sign is None or b0 is None or b1 is None:
        return None
    t_end = T_SETTLE_S + t_cap + ALIAS_HOLD_S
    te = source_rising_edges(x_pct, f_base_hz, t_end)
    psi = (2.0 * (f_ring_hz * te - know.lag() + phase)) % 1.0
    grid = T_SETTLE_S + np.arange(2, int(round((t_cap + ALIAS_HOLD_S) / 0.05e-9)) + 1) * 0.05e-9
    worst = np.full(grid.size, np.inf)
    tk = te[1:]
    for f, g in _scenarios():
        up, dn = rule_pulses(_value_at(psi, b0, f), _value_at(psi, b1, g), sign)
        right, wrong = (up, dn) if x_pct > 0 else (dn, up)
        rs = tk >= T_SETTLE_S
        r_t = np.repeat(tk[rs] + PULSE_LAG_S, right[rs])
        ws = tk >= T_SETTLE_S - PULSE_LAG_S
        w_t = np.repeat(tk[ws], wrong[ws])
        net = (np.searchsorted(np.sort(r_t), grid, side="right")
               - np.searchsorted(np.sort(w_t), grid, side="right"))
        worst = np.minimum(worst, net)
    nhold = int(round(ALIAS_HOLD_S / 0.05e-9))
    for i, g in enumerate(grid):
        if g > T_SETTLE_S + t_cap + 1e-15:
            break
        if i + nhold < grid.size and np.all(worst[i:i + nhold + 1] >= MIN_NET_PULSES):
            return float(g - T_SETTLE_S)
    return None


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
                                PROBE_TSTOP_S, ringb.TSETTLE_S)
        return {"band": band, "f_hz": [p["f_hz"] for p in pts]}

    with cm.Pool(min(jobs, 2)) as ex:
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


def data_pwl(x_pct: float, t_stop: float, f_base_hz: float, vdd: float,
             t_data: float = T_DATA_S) -> tuple[str, str]:
    """PWL bodies of d_p and d_n: PRBS7 at F_BASE_HZ (1 + x) from T_DATA,
    CML levels."""
    ui = 1.0 / (f_base_hz * (1 + x_pct / 100.0))
    n = int(np.ceil(t_stop / ui)) + 2
    bits = data_bits(n)
    hi, lo = data_levels(vdd)
    t0 = t_data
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
            source_stepping: bool = True, vcf_cm: float | None = None,
            stop_pulses: int = 0, first_check: float | None = None,
            t_data: float = T_DATA_S) -> str:
    """The fd deck (the module docstring's bench circuit) at offset X_PCT
    from F_BASE_HZ, run to T_STOP, the ring started from START's snapshot
    at PHASE. PRE: .control lines before the transient (a draw's alter and
    read-back lines; the bias mirror is Xbias and the FLL pump Xcp_fll, the
    lane's names). SOURCE_STEPPING: the t = 0 operating point by source
    stepping (OP_OPTIONS) rather than ngspice's default gmin stepping.
    VCF_CM: the common mode (V) the FLL pump's filter starts at (default
    vdd/2; its differential starts at 0). STOP_PULSES > 0: the run ends
    early (stop_lines) once that many up or dn pulses have started after
    T_SETTLE_S, the last STOP_TAIL_S before (looking from FIRST_CHECK on);
    T_STOP is then its cap. T_DATA: the data's start."""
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
    pp, pn = data_pwl(x_pct, t_stop, f_base_hz, vdd, t_data)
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
    lines += [f"save {' '.join(VECS)}"]
    if stop_pulses:
        lines += stop_lines(t_stop, vdd, stop_pulses, first_check)
    else:
        lines += [f"tran {TSTEP_S:g} {t_stop:.6g} 0 {TSTEP_S:g}"]
    lines += ["set wr_singlescale",
              f"wrdata {wfile} {' '.join(VECS)}"]
    lines += [f"print @c.xlf.{k}[capacitance]" for k in LPF_CAPS]
    lines += ["echo USLOCK_DONE", ".endc", ".end", ""]
    return "\n".join(lines)


def stop_lines(t_cap: float, vdd: float, n_pulses: int,
               first_check: float | None = None) -> list[str]:
    """.control lines of the in-deck stop rule: the transient to T_CAP,
    paused every STOP_CHUNK_S from FIRST_CHECK (T_SETTLE_S + STOP_CHUNK_S
    when None or sooner; each pause costs ngspice about three time points); at each pause the rising
    crossings of v(up_p) and of v(dn_p) through vdd/2 after T_SETTLE_S and
    at least STOP_TAIL_S before the pause are counted, and the run ends
    once they reach N_PULSES (up and dn alike: the rule does not look at
    the direction), else at T_CAP. It prints fd_stop_n and fd_stop_t."""
    if isinstance(n_pulses, bool) or not isinstance(n_pulses, int) or n_pulses < 1:
        raise cm.BenchError(f"stop_lines: {n_pulses!r} pulses (a whole number >= 1)")
    if not t_cap > T_SETTLE_S + STOP_CHUNK_S:
        raise cm.BenchError(f"stop_lines: cap {t_cap!r} s not after the settle")
    thr = vdd / 2
    t1 = T_SETTLE_S + STOP_CHUNK_S
    if first_check is not None:
        t1 = max(t1, _finite(first_check, "stop_lines first check"))
    if not t1 < t_cap:
        raise cm.BenchError(f"stop_lines: first look {t1:g} s not before the cap {t_cap:g} s")
    return [f"let fd_tchk = {t1:.6g}",
            "stop when time > $&fd_tchk",
            f"tran {TSTEP_S:g} {t_cap:.6g} 0 {TSTEP_S:g}",
            "let fd_done = 0",
            "let fd_np = 0",
            "while fd_done < 0.5",
            "  let fd_n = length(time)",
            "  let fd_tnow = time[fd_n-1]",
            f"  if fd_tnow > {t_cap - 0.5e-12:.6g}",
            "    let fd_done = 1",
            "  else",
            "    let fd_tw = time[1,fd_n-1]",
            f"    let fd_inw = (fd_tw ge {T_SETTLE_S:.6g}) * (fd_tw le (fd_tnow - {STOP_TAIL_S:.6g}))",
            "    let fd_u = v(up_p)",
            "    let fd_d = v(dn_p)",
            f"    let fd_ru = (fd_u[1,fd_n-1] gt {thr:.6g}) * (fd_u[0,fd_n-2] le {thr:.6g})",
            f"    let fd_rd = (fd_d[1,fd_n-1] gt {thr:.6g}) * (fd_d[0,fd_n-2] le {thr:.6g})",
            "    let fd_np = mean((fd_ru + fd_rd) * fd_inw) * (fd_n - 1)",
            f"    if fd_np > {n_pulses - 0.5:g}",
            "      let fd_done = 1",
            "    else",
            f"      let fd_tchk = fd_tchk + {STOP_CHUNK_S:.6g}",
            "      delete all",
            "      stop when time > $&fd_tchk",
            "      resume",
            "    end",
            "  end",
            "end",
            "print fd_np",
            "print fd_tnow"]


PAUSE_LINE = "doAnalyses: pause requested"
_STOP_MET = re.compile(r"^\s*\d+\s*:\s*condition met: stop\s+when time > ")


def is_pause_report(lines, k: int) -> bool:
    """True when LINES[K] is ngspice's report of a transient paused by the
    stop rule: 'doAnalyses: ...' right after a 'N: condition met: stop when
    time > T' line and before '(tran) simulation interrupted'. ngspice
    reports the first pause of a deck whose operating point needed source
    stepping with that step's stale code ('Too many iterations without
    convergence') instead of PAUSE_LINE; any other doAnalyses line is an
    error."""
    ln = lines[k].strip()
    if not ln.startswith("doAnalyses: "):
        return False
    prev = [x for x in lines[:k] if x.strip()][-1:]
    nxt = [x for x in lines[k + 1:k + 4] if x.strip()][:1]
    return (bool(prev) and bool(_STOP_MET.match(prev[0])) and bool(nxt)
            and nxt[0].strip() in ("tran simulation interrupted", "simulation interrupted"))


def run_deck(deck: str, folder: Path, name: str, timeout_s: float = 4 * 3600) -> tuple[str, float]:
    """benches/common.py run_ngspice_cpu with the lines a paused transient
    prints (is_pause_report: the stop rule's pauses) not taken for errors:
    (log, the run's own CPU seconds)."""
    return cm.run_ngspice_cpu(deck, folder, name, timeout_s, allowed=is_pause_report)


def _read_run(path: Path) -> np.ndarray:
    if not path.exists():
        raise cm.BenchError(f"missing waveform file {path}")
    d = np.loadtxt(path, ndmin=2)
    if d.shape[1] != 1 + len(VECS) or len(d) < 100:
        raise cm.BenchError(f"{path}: shape {d.shape}, expected {1 + len(VECS)} columns")
    return d


OP_FAILED = ("operating point could not be simulated", "initial timepoint", "op failed")


def run_fd(c: dict, start: dict, x_pct: float, t_stop: float, sub: Path, f_base_hz: float,
           phase: float = 0.0, pre: str = "", vcf_cm: float | None = None,
           stop_pulses: int = 0, first_check: float | None = None,
           t_data: float = T_DATA_S) -> tuple[str, float]:
    """Run one fd deck in SUB (its waveform fd.txt; STOP_PULSES: fd_deck's
    stop rule) and return (log, CPU seconds of its ngspice runs): the t = 0
    operating point by source stepping, and once more with ngspice's
    default (gmin stepping, then source stepping) when only that operating
    point failed (printed)."""
    last = None
    cpu = 0.0
    for fast in (True, False):
        try:
            log, s = run_deck(fd_deck(c, start, x_pct, t_stop, "fd.txt", f_base_hz, phase, pre,
                                      source_stepping=fast, vcf_cm=vcf_cm,
                                      stop_pulses=stop_pulses, first_check=first_check,
                                      t_data=t_data), sub, "fd")
            return log, cpu + s
        except cm.BenchError as exc:
            if not any(m in str(exc).lower() for m in OP_FAILED):
                raise
            last = exc
            if fast:
                print(f"# {sub.name}: the operating point failed by source stepping; "
                      "retrying with gmin stepping", flush=True)
    raise cm.BenchError(f"{sub.name}: the operating point failed both ways: {last}")


def _cols(d: np.ndarray) -> dict:
    """The columns of an fd run's waveform by VECS name (and 't')."""
    out = {"t": d[:, 0]}
    out.update({name: d[:, k + 1] for k, name in enumerate(VECS)})
    return out


def _run_learn(know: PhaseKnowledge, w: dict, x_pct: float, phase: float, f_base_hz: float,
               f_hz: float, n_up: int, n_dn: int, rule: bool) -> int:
    t = w["t"]
    te = source_rising_edges(x_pct, f_base_hz, t[-1])
    return learn_run(know, x_pct, phase, t, w["v(i_p)"] - w["v(i_n)"],
                     w["v(xfd.s0_p)"] - w["v(xfd.s0_n)"], w["v(xfd.s1_p)"] - w["v(xfd.s1_n)"],
                     te, f_hz, n_up, n_dn, rule)


def calibrate(c: dict, start: dict, folder: Path) -> tuple[float, PhaseKnowledge, float]:
    """The calibration deck: the ring's frequency (Hz) in the fd deck (its
    taps carrying the fd and the dummies), the base of the points' data
    rates, measured over T_CAL_S after T_SETTLE_S with the data at
    CAL_OFFSET_PCT above twice the snapshot's frequency (the data reaches
    the samplers' clocks only, not the ring); and the samples of that run,
    the first PhaseKnowledge of where the samplers change along the doubled
    phase. Returns (f_cal, knowledge, CPU seconds)."""
    sub = folder / "cal"
    t_stop = T_SETTLE_S + T_CAL_S
    f_base = 2 * start["f_hz"]
    _, cpu = run_fd(c, start, CAL_OFFSET_PCT, t_stop, sub, f_base)
    w = _cols(_read_run(sub / "fd.txt"))
    f = ringb.frequency_hz(w["t"], w["v(i_p)"] - w["v(i_n)"], T_SETTLE_S)
    check_ring_hz(f)
    know = PhaseKnowledge()
    _run_learn(know, w, CAL_OFFSET_PCT, 0.0, f_base, f, 0, 0, False)
    return f, know, cpu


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
                     vcf_cm=None, stop_pulses=0, first_check=None, t_data=T_DATA_S):
    sub = folder / tag
    log, cpu = run_fd(c, start, x_pct, t_stop, sub, f_base_hz, phase, pre, vcf_cm, stop_pulses,
                      first_check, t_data)
    d = _read_run(sub / "fd.txt")
    caps = {k: cm.meas(log, f"@c.xlf.{k}[capacitance]") for k in LPF_CAPS}
    caps["ccm_p"] += ringb.C_VC_F                  # the bench's lumped loads on the nodes
    caps["ccm_n"] += ringb.C_VC_F
    return log, d, caps, cpu


def run_point(c: dict, start: dict, x_pct: float, folder: Path, f_base_hz: float,
              t_cap: float, phase: float, name: str | None = None,
              adaptive: bool = False, first_check: float | None = None) -> dict:
    """One fd deck at offset X_PCT, ring start PHASE: a window of T_CAP after
    T_SETTLE_S, or (ADAPTIVE) one that ends by the stop rule once
    MIN_NET_PULSES pulses have come (stop_lines), T_CAP at the most; its
    figures (a dict, 'wave' its columns)."""
    tag = name or point_tag(x_pct)
    check_settle(x_pct, f_base_hz)
    t_stop = T_SETTLE_S + t_cap
    t0 = time.time()
    log, d, caps, cpu = _run_point_waves(c, start, x_pct, folder, f_base_hz, t_stop, phase, tag,
                                         "", stop_pulses=MIN_NET_PULSES if adaptive else 0,
                                         first_check=first_check)
    w = _cols(d)
    t = w["t"]
    t_end = float(t[-1]) if adaptive else t_stop
    if adaptive and not T_SETTLE_S + STOP_TAIL_S <= t_end <= t_stop * (1 + 1e-9):
        raise cm.BenchError(f"{tag}: the stopped run ends at {t_end:g} s")
    up, dn, vdd = w["v(up_p)"], w["v(dn_p)"], c["vdd"]
    fig = window_figures(t, up, dn, w["v(xlf.zc)"] - w["v(vcf_n)"], w["v(vcf_p)"],
                         w["v(vcf_n)"], caps, vdd, T_SETTLE_S, t_end)
    f_ring = ringb.frequency_hz(t, w["v(i_p)"] - w["v(i_n)"], T_SETTLE_S)
    sel = t >= T_SETTLE_S
    widths = np.concatenate([pulse_widths(t[sel], up[sel], vdd / 2),
                             pulse_widths(t[sel], dn[sel], vdd / 2)])
    t_win = t_end - T_SETTLE_S
    te = source_rising_edges(x_pct, f_base_hz, t_end)
    c0, c1 = edge_changes(t, w["v(xfd.s0_p)"] - w["v(xfd.s0_n)"],
                          w["v(xfd.s1_p)"] - w["v(xfd.s1_n)"], te)
    starts = np.concatenate([pulse_starts(t, y, 0.3 * vdd, 0.7 * vdd, T_SETTLE_S, t_end)
                             for y in (up, dn)])
    unmatched, which = pulse_decisions(starts, te, c0, c1)
    return {"x_pct": x_pct, "tag": tag, **fig, "f_ring_hz": f_ring,
            "unmatched": unmatched, "samplers": len(which),
            "x_meas_pct": offset_meas_pct(f_base_hz * (1 + x_pct / 100), f_ring),
            "net": net_pulses(x_pct, fig["n_up"], fig["n_dn"]),
            "widths_s": widths, "t_avg_s": t_win, "beats": t_win / beat_s(x_pct),
            "phase": phase, "delay_s": edge_delay_s(t, w["v(d_p)"] - w["v(d_n)"],
                                                    w["v(xfd.dd_p)"] - w["v(xfd.dd_n)"],
                                                    0.0, min_edges=2),
            "wall_s": time.time() - t0, "cpu_s": cpu, "adaptive": adaptive, "wave": w}


def curve_point(c: dict, start: dict, x_pct: float, folder: Path, f_base_hz: float,
                phase: float, pre: str = "", name: str | None = None,
                vcf_cm: float | None = None) -> dict:
    """One current_curve point: an fd deck at X_PCT from F_BASE_HZ, long
    enough for curve_beats(X_PCT) whole beats after CURVE_T_SETTLE_S at any
    offset within CURVE_SHIFT_PCT of X_PCT; the offset then read in the run
    itself (offset_meas_pct, the ring's frequency over the run) and the
    figures taken over exactly those beats of it (beats_window_s). Raises
    when the ring is over 1 % from 4 GHz or the measured offset is more
    than CURVE_SHIFT_PCT from X_PCT."""
    tag = name or "curve_" + point_tag(x_pct)
    check_settle(x_pct, f_base_hz, CURVE_T_DATA_S, CURVE_T_SETTLE_S)
    n = curve_beats(x_pct)
    t_stop = CURVE_T_SETTLE_S + curve_run_s(x_pct)
    log, d, caps, _ = _run_point_waves(c, start, x_pct, folder, f_base_hz, t_stop, phase, tag,
                                       pre, vcf_cm, t_data=CURVE_T_DATA_S)
    t, up, dn, ip, inn, vzc, vfp, vfn = (d[:, k] for k in range(8))
    f_ring = ringb.frequency_hz(t, ip - inn, CURVE_T_SETTLE_S)
    check_ring_hz(f_ring)
    f_data = f_base_hz * (1 + x_pct / 100)
    x_meas = offset_meas_pct(f_data, f_ring)
    if not abs(x_meas - x_pct) <= CURVE_SHIFT_PCT:
        raise cm.BenchError(f"{tag}: the offset measured in the run is {x_meas:+.3f} %, over "
                            f"{CURVE_SHIFT_PCT} % from its nominal {x_pct:+g} %")
    t_win = beats_window_s(f_data, f_ring, n)
    w = window_figures(t, up, dn, vzc - vfn, vfp, vfn, caps, c["vdd"], CURVE_T_SETTLE_S,
                       CURVE_T_SETTLE_S + t_win)
    return {"x_pct": x_pct, "x_meas_pct": x_meas, "f_ring_hz": f_ring, "beats": n,
            "t_avg_s": t_win, "tag": tag, "log": log, **w}


def run_order(xs) -> list[list[float]]:
    """The offsets XS in groups of equal |x|, in the order they run: below
    the aliasing offsets the largest first (their samples place the next
    ones' start phases), then the aliasing ones, the smallest first."""
    mags = sorted({abs(float(x)) for x in xs}, key=lambda m: (aliases(m), -m if not aliases(m)
                                                              else m))
    return [[x for x in sorted(xs, reverse=True) if abs(x) == m] for m in mags]


def plan_point(x_pct: float, f_base_hz: float, f_cal: float, know: PhaseKnowledge,
               spread_phase: float, used: dict) -> dict:
    """How a point runs. Below the aliasing offsets: adaptive (the stop
    rule), capped at t_window_s, the ring started where place_start puts
    its first crossing just after T_SETTLE_S (SPREAD_PHASE when nothing
    qualifies). At the aliasing offsets: the ring at SPREAD_PHASE, the
    window alias_window_s (t_window_s when the model gives none)."""
    cap = t_window_s(x_pct)
    if not aliases(x_pct):
        pl = place_start(x_pct, f_base_hz, f_cal, know, T_SETTLE_S + cap, used)
        if pl is None:
            return {"phase": spread_phase, "cap": cap, "adaptive": True, "pred": None,
                    "first": "-"}
        return {"phase": pl[0], "cap": cap, "adaptive": True, "pred": (pl[1], pl[2], pl[4]),
                "first": pl[3]}
    win = alias_window_s(x_pct, f_base_hz, f_cal, know, spread_phase, cap)
    return {"phase": spread_phase, "cap": cap if win is None else win, "adaptive": False,
            "pred": None, "first": "model" if win is not None else "cap"}


FIRST_CHECK_MARGIN = 0.1     # the stop rule's first look comes this fraction of the time from
                             # the settle to the predicted earliest second crossing before it


def first_check_s(pred) -> float | None:
    """When the stop rule first looks at the pulses (absolute, s), from a
    placement's prediction PRED (t_first_early, t_second_late,
    t_second_early): FIRST_CHECK_MARGIN of the way from T_SETTLE_S to the
    earliest second crossing before it; None (from the settle on) without a
    prediction. A second crossing that comes sooner ends the run late, never
    early."""
    if pred is None:
        return None
    t2e = _finite(pred[2], "first_check_s")
    if not t2e > T_SETTLE_S:
        return None
    return T_SETTLE_S + (1.0 - FIRST_CHECK_MARGIN) * (t2e - T_SETTLE_S)


def run_points(c, start, folder, f_cal: float, know: PhaseKnowledge, jobs: int, xs) -> dict:
    """Every sign-check point of XS in run_order: one at a time when JOBS is
    1, else a group of equal |x| at once; each point planned (plan_point)
    from what the runs before it showed, its samples learnt after it
    (learn_run)."""
    f_base = 2 * f_cal
    ph = start_phases(len(xs) if len(xs) % 7 else len(xs) + 1)
    spread = {x: ph[k] for k, x in enumerate(sorted(xs))}
    res, errors, used = {}, [], {}
    batches = [[x] for g in run_order(xs) for x in g] if jobs <= 1 else run_order(xs)
    for group in batches:
        plans = {}
        for x in group:
            plans[x] = plan_point(x, f_base, f_cal, know, spread[x], used)
            used[plans[x]["first"]] = used.get(plans[x]["first"], 0) + 1
        with cm.Pool(max(1, min(jobs, len(group)))) as ex:
            futs = {x: ex.submit(run_point, c, start, x, folder, f_base, plans[x]["cap"],
                                 plans[x]["phase"], point_tag(x), plans[x]["adaptive"],
                                 first_check_s(plans[x]["pred"]))
                    for x in group}
            for x in group:
                try:
                    r = futs[x].result()
                except cm.BenchError as exc:
                    errors.append(f"{x:+g} %: {exc}")
                    print(f"# point {x:+g} %: failed: {exc}", flush=True)
                    continue
                r.update(plan=plans[x])
                n = _run_learn(know, r.pop("wave"), x, plans[x]["phase"], f_base, f_cal,
                               r["n_up"], r["n_dn"], not aliases(x))
                pred = plans[x]["pred"]
                how = (f"adaptive (cap {plans[x]['cap'] * 1e9:.2f} ns), first crossing "
                       f"{plans[x]['first']}"
                       + (f" predicted from {pred[0] * 1e9:.2f} ns, the second by "
                          f"{pred[1] * 1e9:.2f} ns" if pred else " (phase not placed)")
                       if plans[x]["adaptive"] else
                       f"fixed window ({plans[x]['first']})")
                print(f"# point {x:+g} %: start phase {plans[x]['phase']:.4f}, {how}; window "
                      f"{r['t_avg_s'] * 1e9:.3f} ns, {r['n_up']} up / {r['n_dn']} dn, "
                      f"{r['cpu_s']:.1f} CPU s, {n} samples learnt", flush=True)
                res[x] = r
    if errors:
        raise cm.BenchError(f"{len(errors)} point(s) failed: " + " | ".join(errors[:4]))
    return res


def edge_changes(t, s0_diff, s1_diff, te) -> tuple[np.ndarray, np.ndarray]:
    """Per rising data edge TE (source times; the first has no change):
    whether sampler s0 (S0_DIFF) and s1 (S1_DIFF) read, SAMPLE_READ_S
    after it (at the run's end when that comes first: a pulse of that edge
    starts after both samplers have settled), otherwise than after the
    edge before. Raises on garbled input or an edge outside the run."""
    t, s0_diff, s1_diff = _waveform(t, s0_diff, s1_diff, what="edge_changes")
    te = np.asarray(te, float)
    if te.size and (te.min() < t[0] or te.max() > t[-1]):
        raise cm.BenchError("edge_changes: an edge outside the run")
    tr = np.minimum(te + SAMPLE_READ_S, t[-1])
    v0 = np.interp(tr, t, s0_diff) > 0
    v1 = np.interp(tr, t, s1_diff) > 0
    c0 = np.concatenate([[False], v0[1:] != v0[:-1]])
    c1 = np.concatenate([[False], v1[1:] != v1[:-1]])
    return c0, c1


PULSE_MIN_LAG_S = 0.05e-9    # a pulse starts no sooner than this after its data edge


def pulse_starts(t, y, lo: float, hi: float, t_from: float, t_to: float) -> np.ndarray:
    """Start times (s) of the pulses pulse_count counts: the first sample
    above HI after Y was last below LO, starting in [T_FROM, T_TO]."""
    t, y = _waveform(t, y, what="pulse_starts")
    m = _window(t, t_from, t_to, "pulse_starts")
    out, state = [], None
    for tk, v in zip(t[m], y[m]):
        if v < lo:
            state = False
        elif v > hi:
            if state is False:
                out.append(tk)
            state = True
    return np.asarray(out)


def pulse_decisions(starts, te, c0, c1) -> tuple[int, set]:
    """For pulse start times STARTS: (count of pulses that follow no
    sampler change, the samplers {'s0', 's1'} whose change the others
    follow). A pulse follows the latest rising edge TE at least
    PULSE_MIN_LAG_S before it when it starts within PULSE_LAG_S of it and
    a sampler changed there (C0, C1 of edge_changes)."""
    te = np.asarray(te, float)
    unmatched, which = 0, set()
    for ts in np.asarray(starts, float):
        k = int(np.searchsorted(te, ts - PULSE_MIN_LAG_S, side="right")) - 1
        if k < 0 or ts - te[k] > PULSE_LAG_S or not (c0[k] or c1[k]):
            unmatched += 1
            continue
        which |= ({"s0"} if c0[k] else set()) | ({"s1"} if c1[k] else set())
    return unmatched, which


def decisions_wrong(unmatched: int, samplers: int, adaptive: bool) -> bool:
    """True when a point's pulses are not all the detector's decisions: a
    pulse in its window follows no sampler change (UNMATCHED > 0), or, for
    an adaptive point, its pulses do not come from both samplers (SAMPLERS
    < 2: the window did not cross one I and one Q boundary)."""
    for n in (unmatched, samplers):
        if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 0:
            raise cm.BenchError(f"decisions_wrong: count {n!r}")
    return unmatched > 0 or (bool(adaptive) and samplers < 2)


def decided_wrong_count(points) -> int:
    """Count of points (x_pct, n_up, n_dn, value, [value, ...]) that are
    wrong: a value with the wrong sign or zero (sign_right), or fewer than
    MIN_NET_PULSES net pulses in the right direction (the sign not
    decided). Raises on an empty list or a garbled point."""
    pts = list(points)
    if not pts:
        raise cm.BenchError("decided_wrong_count: no points")
    wrong = 0
    for p in pts:
        if not isinstance(p, (tuple, list)) or len(p) < 4:
            raise cm.BenchError(f"decided_wrong_count: garbled point {p!r}")
        bad_sign = wrong_sign_count([(p[0], *p[3:])]) > 0
        if bad_sign or net_pulses(p[0], p[1], p[2]) < MIN_NET_PULSES:
            wrong += 1
    return wrong


FD_PRIORITY = 20           # slot priority of the fd bench's runs (benches/lane.py has the scale)


def _jobs() -> int:
    return cm.jobs(2)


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
    (beats plus CURVE_T_SETTLE_S, 0.6 ns) and 1.5 s for the operating point, a deck.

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
    def point(k, x):
        cm0 = None if pulse_cm_v is None else float(pulse_cm_v[0] if x > 0 else pulse_cm_v[1])
        return curve_point(c, start, x, folder, 2 * float(start["f_hz"]), ph[k], pre, vcf_cm=cm0)
    # the points need nothing of each other (each its own deck and start
    # phase): side by side, reduced in their order
    with cm.Pool(len(xs)) as ex:
        futs = [ex.submit(point, k, x) for k, x in enumerate(xs)]
        runs = [f.result() for f in futs]
    for x, r in zip(xs, runs):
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
        # the points run one after another, about 600 CPU s in all: ahead of
        # the shorter benches' runs in the simulator slots (benches/slots.py)
        cm.BENCH_PRIORITY = FD_PRIORITY
        c = cm.corner(args.corner)
        folder = cm.run_dir(f"fd/{c['name']}_w{c['wscale']:g}")
        print(f"corner = {c['name']} process {c['process']} vdd {c['vdd']:g} temp {c['temp']:g} "
              f"rscale {c['rscale']:g} cscale {c['cscale']:g} wscale {c['wscale']:g}; "
              f"FLL pump {fll_pump_params()}", flush=True)
        cpu0 = cm.cpu_seconds()
        start = ring_start(c, folder, jobs)
        print(f"# ring start after {time.time() - t_start:.0f} s: band {start['band']}, "
              f"vctrl {start['vctrl']:.5f} V, {start['f_hz']:.6e} Hz", flush=True)
        cpu_ring = cm.cpu_seconds() - cpu0
        f_cal, know, cpu_cal = calibrate(c, start, folder)
        print(f"# ring in the fd deck: {f_cal:.6e} Hz ({(f_cal / start['f_hz'] - 1) * 100:+.3f} % "
              f"against the ring bench's load); data at {2 * f_cal:.6e} b/s (1 + x); "
              f"calibration {cpu_cal:.1f} CPU s", flush=True)
        if args.offsets:
            xs = sorted(float(s) for s in args.offsets.split(","))
        else:
            xs = sorted(s * x for x in OFFSETS_PCT for s in (1, -1))
        # one point at a time whatever the jobs: each point is placed from
        # what the runs before it showed (run_points), so grouping would
        # change the windows
        res = run_points(c, start, folder, f_cal, know, 1, xs)
        rows = [res[x] for x in xs]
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
            cm.figure(f"window_ns_{tag}", r["t_avg_s"] * 1e9, "{:.3f}")
            cm.figure(f"cpu_s_{tag}", r["cpu_s"], "{:.1f}")
            cm.figure(f"unmatched_pulses_{tag}", r["unmatched"], "{:d}")
            cm.figure(f"samplers_{tag}", r["samplers"], "{:d}")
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
        bad_dec = [r["tag"] for r in rows
                   if decisions_wrong(r["unmatched"], r["samplers"], r["adaptive"])]
        if bad_dec:
            print("# points whose pulses are not all decisions of both samplers: "
                  + ", ".join(bad_dec), flush=True)
        wrong = decided_wrong_count([(r["x_pct"], r["n_up"], r["n_dn"], r["avg_v"],
                                      r["current_a"]) for r in rows
                                     if r["tag"] not in bad_dec]) if len(bad_dec) < len(rows) else 0
        cm.figure("wrong_sign_points", wrong + len(bad_dec), "{:d}")
        cm.figure("unmatched_pulses", sum(r["unmatched"] for r in rows), "{:d}")
        cm.figure("windows_ns", sum(r["t_avg_s"] for r in rows) * 1e9, "{:.3f}")
        cm.figure("cpu_s_points", sum(r["cpu_s"] for r in rows), "{:.1f}")
        cm.figure("cpu_s_cal", cpu_cal, "{:.1f}")
        cm.figure("cpu_s_ring_start", cpu_ring, "{:.1f}")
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

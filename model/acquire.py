"""The dual loop in time: band search, FLL, hand-off, PLL, idle and relock.

The loop is the averaged model of the lane's CDR: every detector is taken
as the average current it drives into the floating loop filter, as a block
record (model/params.py) gives it against its input, and the filter, the
ring and the phases are integrated over a fixed substep. The logic that
closes it (band search, offset calibration, the sequencer and the lock
detector) is the RTL itself, run in Icarus by `closed_loop` through the
logic bench (benches/logic.py); a Python copy of the lock detector's rule
(`LockDetector`) serves the tests here.

Sources, cited by section in each function: "An integrated CMOS optical
receiver with clock and data recovery circuit" (Chen, University of
Pretoria, 2005), chapter 4 (the VCO of section 4.2.1.1, the linear phase
detector of 4.2.1.2, the PLL's loop filter of 4.2.1.3, the frequency
detector of 4.2.2.1, the charge pump and floating filter of 4.2.2.2) and
chapter 5 (section 5.2: the lock transients, FLL then PLL).

Phases and signs (docs/design-conventions.md):
- phi, the clock phase in UI: it grows by 2 f_ring a second (the ring is
  half rate; both of its edges sample, so one UI a half period);
- psi, the data phase in UI: it grows by f_bit a second; bit n of the
  stream is at the la input while psi is in [n, n + 1);
- p = (phi - psi) mod 1, the data-edge phase against the clock's edge
  (the record's pd_phase_ui): dp/dt = 2 f_ring - f_bit. At p = 0.5 the
  clock sits half a UI from the data edges, in the middle of the bit.
- offset: the data rate above twice the ring frequency, in %
  (fd_offset_pct): positive when the ring is slow, so the FLL's current is
  positive (up) there.
- the filter current i is the differential current (i(out_p) - i(out_n))/2
  of circuits/cp.sp, into vc_p and out of vc_n; vctrl = v(vc_p) - v(vc_n)
  and the ring's frequency rises with it.

Readings of the record that this model states (model/params.py leaves them
open):
- fll.fd_current_a and pll.pd_current_a are the detectors' pulse part; the
  pump's idle current over vctrl (idle_a, enabled, no pulses) is added to
  them, and a disabled pump adds its hold_a. With both pumps disabled (idle)
  the record's [hold] drifts replace both hold_a curves (a hold bench
  measures them together with the filter and the varactors).
- the band table is the ring at vhold_v; the tuning curve of tune_band
  applies to every band in ratio: f(b, v) = band_hz[b] * T(v) / T(vhold),
  T the monotone cubic (PCHIP) through tune_f_hz. The common mode moves
  the frequency by kcm_hz_per_v in the same ratio.
- the loop voltage stays within the tuning table's ends (tune_vctrl_v[0],
  tune_vctrl_v[-1]): a pump that would drive it further is held there
  (the model's stated rail; the table says nothing beyond it).
- the phase detector's characteristic, periodic in 1 UI, is the record's
  table, extended linearly from its two end segments to p = 0 and p = 1
  (the sawtooth of a Hogge detector is linear up to its jump, where the
  data edge meets the clock edge). Its table must reach from 0.1 to 0.9 UI.
- the common-mode feedback restores the held common mode as soon as a pump
  is enabled (cp's header: it settles in about 0.6 ns, less than a substep).
- the data decision (cal = 0, data on the pads): the sign of the la input,
  half the sum of the record's pulse response over the bits sent as +-1
  (pulse_v is one 1 among 0s at the full swing) plus the offset at the
  code carried to the la input (times gain_dc), sampled at p (at the
  pulse's peak when p = 0.5); no noise there (it decides only near the
  eye's edges, which the loop leaves quickly). With cal = 1, or no data on
  the pads, the sampled bit is the sign of the pad-referred offset at the
  code plus the record's input noise (one Gaussian draw a sample, seeded).

No argument has a default; every quantity carries its unit in its name.
ModelError is raised on any input the model cannot use.
"""
from __future__ import annotations

import bisect
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.linalg import expm


class ModelError(ValueError):
    """The record or a call gives the loop model something it cannot use."""


class OutsideTable(ModelError):
    """A point outside a measured table of the record: the model has no
    content there and stops (it neither extrapolates nor clamps). Carries
    what was looked up, the point and the table's ends."""

    def __init__(self, *, what: str, value: float, lo: float, hi: float):
        super().__init__(f"{what}: {value:.6g} outside the record's table {lo:.6g} .. {hi:.6g}")
        self.what, self.value, self.lo, self.hi = what, value, lo, hi


class NotSettled(ModelError):
    """A phase trace whose last sample is still outside the tolerance: the
    loop has not settled within the record (a measured outcome, not a
    garbled input)."""


# ------------------------------------------------------------------ tables
def pchip_slopes(*, x, y) -> list[float]:
    """Slopes of the monotone piecewise cubic Hermite interpolant through
    (x, y) (Fritsch and Carlson's rule): the harmonic mean of the two
    neighbouring secants where they agree in sign, zero where they do not,
    the one-sided three-point slope at the ends (limited to keep the
    curve monotone)."""
    n = len(x)
    if n < 2 or len(y) != n:
        raise ModelError("pchip: need two or more points, x and y of one length")
    h = [x[k + 1] - x[k] for k in range(n - 1)]
    if any(hk <= 0 for hk in h):
        raise ModelError("pchip: x must rise")
    d = [(y[k + 1] - y[k]) / h[k] for k in range(n - 1)]
    if n == 2:
        return [d[0], d[0]]
    m = [0.0] * n
    for k in range(1, n - 1):
        if d[k - 1] * d[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            m[k] = (w1 + w2) / (w1 / d[k - 1] + w2 / d[k])
    for k, (h0, h1, d0, d1) in ((0, (h[0], h[1], d[0], d[1])),
                                (n - 1, (h[-1], h[-2], d[-1], d[-2]))):
        s = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if s * d0 <= 0:
            s = 0.0
        elif d0 * d1 <= 0 and abs(s) > 3 * abs(d0):
            s = 3 * d0
        m[k] = s
    return m


@dataclass
class Pchip:
    """The monotone cubic through (x, y), evaluated inside [x0, xn] only."""
    x: list
    y: list
    m: list = field(default_factory=list)

    def __post_init__(self):
        self.x = [float(v) for v in self.x]
        self.y = [float(v) for v in self.y]
        self.m = pchip_slopes(x=self.x, y=self.y)

    def __call__(self, xv: float) -> float:
        x = self.x
        if not x[0] <= xv <= x[-1]:
            raise ModelError(f"pchip: {xv!r} outside the table {x[0]!r} .. {x[-1]!r}")
        k = min(max(bisect.bisect_right(x, xv) - 1, 0), len(x) - 2)
        h = x[k + 1] - x[k]
        t = (xv - x[k]) / h
        t2, t3 = t * t, t * t * t
        return ((2 * t3 - 3 * t2 + 1) * self.y[k] + (t3 - 2 * t2 + t) * h * self.m[k]
                + (-2 * t3 + 3 * t2) * self.y[k + 1] + (t3 - t2) * h * self.m[k + 1])

    def slope(self, xv: float) -> float:
        x = self.x
        if not x[0] <= xv <= x[-1]:
            raise ModelError(f"pchip: {xv!r} outside the table {x[0]!r} .. {x[-1]!r}")
        k = min(max(bisect.bisect_right(x, xv) - 1, 0), len(x) - 2)
        h = x[k + 1] - x[k]
        t = (xv - x[k]) / h
        return ((6 * t * t - 6 * t) * self.y[k] / h + (3 * t * t - 4 * t + 1) * self.m[k]
                + (-6 * t * t + 6 * t) * self.y[k + 1] / h + (3 * t * t - 2 * t) * self.m[k + 1])


def linear_in_table(*, x, y, xv: float, what: str) -> float:
    """Linear interpolation in a rising table; a point outside it raises
    OutsideTable (a NaN, which is no point, raises ModelError)."""
    if math.isnan(xv):
        raise ModelError(f"{what}: NaN")
    if not x[0] <= xv <= x[-1]:
        raise OutsideTable(what=what, value=xv, lo=x[0], hi=x[-1])
    k = min(max(bisect.bisect_right(x, xv) - 1, 0), len(x) - 2)
    return y[k] + (y[k + 1] - y[k]) * (xv - x[k]) / (x[k + 1] - x[k])


# ------------------------------------------------------------------- ring
def ring_frequency_hz(*, band_hz: float, tune_ratio: float, kcm_hz_per_v: float,
                      dvcm_v: float, tune_band_hz: float) -> float:
    """The ring's frequency in a band at a loop voltage, after the coarse and
    fine control of "An integrated CMOS optical receiver with clock and data
    recovery circuit", section 4.2.1.1 (the VCO's frequency against its
    coarse and fine controls, Figure 4.7): the band sets the frequency at the
    power-up loop voltage and the fine control scales it,
        f = band_hz * T(vctrl) / T(vhold) * (1 + kcm dvcm / f_tune(vhold)),
    T the tuning curve of the record's tune_band (applied in ratio to every
    band: the bands step a conductance and keep the varactors' share, see
    circuits/vco_cell.sp), kcm the common mode's slope."""
    if band_hz <= 0 or tune_ratio <= 0 or tune_band_hz <= 0:
        raise ModelError("ring_frequency_hz: frequencies and ratios must be positive")
    return band_hz * tune_ratio * (1.0 + kcm_hz_per_v * dvcm_v / tune_band_hz)


def fd_offset_pct(*, f_bit_hz: float, f_ring_hz: float) -> float:
    """The frequency detector's input: the data rate above twice the ring's
    frequency, in % (the quadricorrelator of section 4.2.2.1 compares the
    clock with the data's rate; the ring here is half rate)."""
    return (f_bit_hz / (2.0 * f_ring_hz) - 1.0) * 100.0


def fd_current_a(*, fd_offset_pct_table, fd_current_a_table, offset_pct: float) -> float:
    """The frequency detector's average current into the filter at a
    frequency offset: the record's table, linear between its points, after
    the detector's transfer (pulse density against frequency error) of
    "An integrated CMOS optical receiver with clock and data recovery
    circuit", section 4.2.2.1, Figure 4.23. Outside the table: ModelError."""
    return linear_in_table(x=fd_offset_pct_table, y=fd_current_a_table, xv=offset_pct,
                           what="fd offset (%)")


def pd_current_a(*, pd_phase_ui_table, pd_current_a_table, phase_ui: float) -> float:
    """The Hogge detector's average current into the filter at the data-edge
    phase p (UI against the clock's edge), periodic in 1 UI: the linear
    detector's characteristic of section 4.2.1.2 (Figure 4.15, the
    input/output characteristic with its linear range). The record's table
    is extended linearly from its end segments to 0 and 1 UI."""
    x, y = pd_phase_ui_table, pd_current_a_table
    if len(x) < 2 or x[0] > 0.1 or x[-1] < 0.9 or x[0] < 0 or x[-1] > 1:
        raise ModelError("pd table must reach from 0.1 UI or less to 0.9 UI or more, inside 0..1")
    p = phase_ui % 1.0
    if p < x[0]:
        return y[0] + (y[1] - y[0]) * (p - x[0]) / (x[1] - x[0])
    if p > x[-1]:
        return y[-1] + (y[-1] - y[-2]) * (p - x[-1]) / (x[-1] - x[-2])
    return linear_in_table(x=x, y=y, xv=p, what="pd phase (UI)")


def pump_current_a(*, vctrl_v_table, current_a_table, vctrl_v: float) -> float:
    """A pump's current with no pulses (idle, enabled) or disabled (hold) at
    a loop voltage: the record's curve over pll.idle_vctrl_v, linear between
    points (the charge pump of section 4.2.2.2; an idle pump's output
    conductance and offset set the static phase error)."""
    return linear_in_table(x=vctrl_v_table, y=current_a_table, xv=vctrl_v,
                           what="pump vctrl (V)")


# ----------------------------------------------------------------- filter
def filter_matrices(*, rz_ohm: float, cz_f: float, c2_f: float, ccm_f: float):
    """State equations of the floating loop filter of "An integrated CMOS
    optical receiver with clock and data recovery circuit", section 4.2.2.2
    (Figure 4.26, equation 4.38: Rp in series with Cp, Cs across them),
    here Rz + Cz in series with C2 + Ccm/2 across (the two capacitances
    from vc_p and vc_n to ground act in series across the filter):
        (C2 + Ccm/2) dvctrl/dt = i - (vctrl - vz) / Rz
        Cz dvz/dt              = (vctrl - vz) / Rz
    with vz the voltage on Cz. Returns (A, B) of dx/dt = A x + B i,
    x = (vctrl, vz)."""
    for name, v in (("rz_ohm", rz_ohm), ("cz_f", cz_f), ("c2_f", c2_f)):
        if not v > 0:
            raise ModelError(f"filter: {name} must be positive, got {v!r}")
    if ccm_f < 0:
        raise ModelError(f"filter: ccm_f must not be negative, got {ccm_f!r}")
    c1 = c2_f + ccm_f / 2.0
    a = np.array([[-1.0 / (rz_ohm * c1), 1.0 / (rz_ohm * c1)],
                  [1.0 / (rz_ohm * cz_f), -1.0 / (rz_ohm * cz_f)]])
    b = np.array([1.0 / c1, 0.0])
    return a, b


def filter_step(*, a, b, dt_s: float):
    """Exact discretisation of the filter over dt_s for a current held over
    the step: x' = Phi x + Gamma i, from the exponential of the augmented
    matrix [[A, B], [0, 0]] dt (A is singular: the filter integrates)."""
    m = np.zeros((3, 3))
    m[:2, :2] = a
    m[:2, 2] = b
    e = expm(m * dt_s)
    return e[:2, :2].copy(), e[:2, 2].copy()


def filter_voltage_step_v(*, rz_ohm: float, cz_f: float, c1_f: float, i_a: float,
                          t_s: float) -> float:
    """The closed form of the filter's vctrl for a current step i from rest,
    from equation 4.38's impedance (section 4.2.2.2):
        vctrl(t) = i t / (Cz + C1) + i Rz (Cz / (Cz + C1))^2 (1 - exp(-t / tau_p)),
        tau_p = Rz Cz C1 / (Cz + C1) (equation 4.39's tau_P)."""
    ct = cz_f + c1_f
    tau = rz_ohm * cz_f * c1_f / ct
    return i_a * t_s / ct + i_a * rz_ohm * (cz_f / ct) ** 2 * (1.0 - math.exp(-t_s / tau))


# --------------------------------------------------------- the PLL, linear
def pll_natural_rad_s(*, kpd_a_per_ui: float, kvco_ui_per_s_per_v: float,
                      c_total_f: float) -> float:
    """The charge-pump PLL's natural frequency, omega_n = sqrt(Kpd Kvco / C),
    Kpd in A per UI of phase, Kvco in UI/s per V (twice the ring's Hz/V: two
    UI a ring period), C the filter's whole capacitance (the standard
    type-II relation behind "An integrated CMOS optical receiver with clock
    and data recovery circuit", section 4.2.1.3, equation 4.23 with K -> inf)."""
    if kpd_a_per_ui <= 0 or kvco_ui_per_s_per_v <= 0 or c_total_f <= 0:
        raise ModelError("pll_natural_rad_s: gains and capacitance must be positive")
    return math.sqrt(kpd_a_per_ui * kvco_ui_per_s_per_v / c_total_f)


def pll_damping(*, rz_ohm: float, cz_f: float, omega_n_rad_s: float) -> float:
    """zeta = Rz Cz omega_n / 2 (section 4.2.1.3, equation 4.28's
    tau2 = 2 zeta / omega_n with tau2 = Rz Cz)."""
    return rz_ohm * cz_f * omega_n_rad_s / 2.0


def pll_phase_step_error(*, omega_n_rad_s: float, zeta: float, t_s: float) -> float:
    """The phase error of a type-II loop after a unit phase step (no ripple
    capacitor), e(t) / e(0): the closed form of 1 - H(s) of equation 4.23
    (K -> inf), section 4.2.1.3, for zeta > 1, = 1 and < 1."""
    wn, z, t = omega_n_rad_s, zeta, t_s
    if z > 1.0:
        r = math.sqrt(z * z - 1.0)
        s1, s2 = -wn * (z - r), -wn * (z + r)
        # e(t) = (s1 e^{s1 t} - s2 e^{s2 t}) / (s1 - s2)
        return (s1 * math.exp(s1 * t) - s2 * math.exp(s2 * t)) / (s1 - s2)
    if z == 1.0:
        return (1.0 - wn * t) * math.exp(-wn * t)
    wd = wn * math.sqrt(1.0 - z * z)
    return math.exp(-z * wn * t) * (math.cos(wd * t) - z / math.sqrt(1 - z * z) * math.sin(wd * t))


def fll_pull_in_s(*, delta_f_hz: float, kvco_hz_per_v: float, i_a: float, rz_ohm: float,
                  cz_f: float, c1_f: float) -> float:
    """Time for a constant detector current i to move the ring by delta_f:
    the filter's step response (filter_voltage_step_v) reaching
    delta_f / Kvco, solved by bisection. After "An integrated CMOS optical
    receiver with clock and data recovery circuit", section 4.2.2.2
    (equation 4.47, the FLL's delay time constant, for a loop whose detector
    is saturated: a constant current)."""
    if i_a == 0 or kvco_hz_per_v <= 0:
        raise ModelError("fll_pull_in_s: need a current and a positive Kvco")
    dv = delta_f_hz / kvco_hz_per_v
    if dv / i_a <= 0:
        raise ModelError("fll_pull_in_s: the current drives away from the target")
    lo, hi = 0.0, 1e-9
    while filter_voltage_step_v(rz_ohm=rz_ohm, cz_f=cz_f, c1_f=c1_f, i_a=abs(i_a),
                                t_s=hi) < abs(dv):
        hi *= 2
        if hi > 1.0:
            raise ModelError("fll_pull_in_s: no pull-in within 1 s")
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        if filter_voltage_step_v(rz_ohm=rz_ohm, cz_f=cz_f, c1_f=c1_f, i_a=abs(i_a),
                                 t_s=mid) < abs(dv):
            lo = mid
        else:
            hi = mid
    return hi


# -------------------------------------------------------------- data path
def prbs_period(*, order: int) -> np.ndarray:
    """One period of PRBS7 or PRBS15 from the project's one generator
    (benches/prbs.py: x^7 + x^6 + 1 not inverted, x^15 + x^14 + 1 inverted,
    after ITU-T Recommendation O.150, section 5), register started all ones
    (config/system.toml [tx] prbs_seed for PRBS7)."""
    from benches import prbs
    if order not in prbs.TAPS:
        raise ModelError(f"prbs_period: order 7 or 15, got {order!r}")
    n = (1 << order) - 1
    return np.array(prbs.lfsr(order, n, n, prbs.INVERTED[order]), dtype=np.int8)


def pulse_table(*, pulse_v, pulse_dt_s: float, ui_s: float, phases: int):
    """The pulse response sampled for the decision: H[m, j] is the response
    of bit n - j at the sampling instant of phase bin m of bit n, the
    instant tau_m = t_peak + ((m + 1/2)/phases - 1/2) UI (the pulse's peak at
    the middle bin pair), taps j from -pre to post; zero outside the
    record's window. Returns (H, pre)."""
    h = np.asarray(pulse_v, dtype=float)
    if h.size < 4 or pulse_dt_s <= 0 or ui_s <= 0 or phases < 2:
        raise ModelError("pulse_table: garbled pulse or step")
    t = np.arange(h.size) * pulse_dt_s
    t_peak = float(t[int(np.argmax(h))])
    if h.max() <= 0:
        raise ModelError("pulse_table: the pulse has no positive peak")
    pre = int(math.ceil(t_peak / ui_s)) + 1
    post = int(math.ceil((t[-1] - t_peak) / ui_s)) + 1
    taus = t_peak + ((np.arange(phases) + 0.5) / phases - 0.5) * ui_s
    js = np.arange(-pre, post + 1)
    tt = taus[:, None] + js[None, :] * ui_s
    hh = np.interp(tt, t, h, left=0.0, right=0.0)
    return hh, pre


@dataclass
class DataPattern:
    """The bits the transmitter sends (a PRBS period), the decision of each
    bit at each phase bin, and decisions flipped at given bit indices (an
    injected error: one wrong received bit, as a noise hit on one decision
    would make it, the bits sent and their interference unchanged)."""
    order: int
    hmat: np.ndarray
    pre: int
    flips: set = field(default_factory=set)

    def __post_init__(self):
        self.bits = prbs_period(order=self.order)
        self.period = int(self.bits.size)
        a = 2.0 * self.bits - 1.0
        phases, taps = self.hmat.shape
        # decision of bit n at each phase bin, for every n of one period:
        # v[n, m] = sum_j a[n - j] H[m, j], j = -pre .. post
        js = np.arange(taps) - self.pre
        idx = (np.arange(self.period)[:, None] - js[None, :]) % self.period
        # the pulse is one 1 among 0s at the full swing: with a = +-1 the
        # la input is half the sum (the steady low level taken out)
        self.v = 0.5 * (a[idx] @ self.hmat.T)
        self.js = js

    def sent(self, n: int) -> int:
        return int(self.bits[n % self.period])

    def decide(self, n: int, phase_bin: int, offset_la_v: float) -> int:
        d = int(self.v[n % self.period, phase_bin] + offset_la_v > 0)
        if n in self.flips:
            self.flips.discard(n)
            return d ^ 1
        return d


# ------------------------------------------------------------------ plant
PD_GRID = 1000   # points of the detector's characteristic over one UI (the plant's lookup)


class Plant:
    """The lane's analog side for the logic: the ring, both pumps, the
    filter, the detectors and the data path, stepped in time.

    advance(dt_s, band, os_code, cal, cs, fll_en, pll_en) moves the loop
    over dt_s (in substeps of substep_s) with the logic's outputs held, and
    returns the bits that the 1:4 sampled in that time (first first) and the
    ring's frequency at the end. The ring's phase, the data's phase and p
    are kept exactly; the bit count follows the clock phase, so the
    caller's ck2g (half period 1 / f_ring) and these bits stay in step."""

    def __init__(self, *, record: dict, f_bit_hz: float, ui_s: float, substep_s: float,
                 seed: int, prbs_order: int, phase_bins: int):
        from model import params
        record = params.validate(record)     # a garbled record raises ParamsError
        self.rec = record
        ring, flt, pll, fll, hold, fe = (record[k] for k in
                                         ("ring", "filter", "pll", "fll", "hold", "frontend"))
        self.f_bit = float(f_bit_hz)
        self.ui = float(ui_s)
        self.h = float(substep_s)
        if not 0 < self.h <= 1e-9:
            raise ModelError("substep_s must be in (0, 1 ns]")
        self.band_hz = list(ring["band_hz"])
        tb = int(ring["tune_band"])
        if not 0 <= tb < len(self.band_hz):
            raise ModelError(f"tune_band {tb} outside the band table")
        self.tune = Pchip(ring["tune_vctrl_v"], ring["tune_f_hz"])
        self.vhold = float(ring["vhold_v"])
        self.t_hold = self.tune(self.vhold)
        self.f_tune_hold = self.t_hold
        self.kcm = float(ring["kcm_hz_per_v"])
        self.vmin, self.vmax = self.tune.x[0], self.tune.x[-1]
        iv = pll["idle_vctrl_v"]
        if iv[0] > self.vmin or iv[-1] < self.vmax:
            raise ModelError("pll.idle_vctrl_v must span the tuning table's loop voltages")
        self.a, self.b = filter_matrices(rz_ohm=flt["rz_ohm"], cz_f=flt["cz_f"],
                                         c2_f=flt["c2_f"], ccm_f=flt["ccm_f"])
        self.c_total = flt["cz_f"] + flt["c2_f"] + flt["ccm_f"] / 2.0
        self._steps = {}
        self.dvhold = float(hold["dvctrl_v_per_s"])
        self.dvcm_hold = float(hold["dvcm_v_per_s"])
        self.pll, self.fll, self.hold, self.fe = pll, fll, hold, fe
        pd = pll["pd_phase_ui"]
        self._pd_tab = [pd_current_a(pd_phase_ui_table=pd, pd_current_a_table=pll["pd_current_a"],
                                     phase_ui=k / PD_GRID) for k in range(PD_GRID)]
        # the characteristic's jump at 1 UI: the last cell runs to p = 1 from the left
        self._pd_tab.append(pd_current_a(pd_phase_ui_table=pd, pd_current_a_table=pll["pd_current_a"],
                                         phase_ui=1.0 - 1e-12))
        hm, pre = pulse_table(pulse_v=fe["pulse_v"], pulse_dt_s=fe["pulse_dt_s"], ui_s=self.ui,
                              phases=phase_bins)
        self.hmat, self.pre = hm, pre
        self.bins = int(phase_bins)
        self.pattern = DataPattern(order=prbs_order, hmat=hm, pre=pre)
        self.rng = np.random.default_rng(seed)
        self.noise = float(fe["noise_vrms"])
        if self.noise <= 0:
            raise ModelError("frontend.noise_vrms must be positive")
        self.offsets = list(fe["offset_code_v"])
        self.gain_dc = float(fe["gain_dc"])
        # state
        self.t = 0.0
        self.x = (self.vhold, self.vhold)   # vctrl, vz (the voltage on Cz)
        self.dvcm = 0.0
        self.phi = 0.0      # clock phase, UI
        self.psi = 0.0      # data phase, UI
        self.tx_on = True
        self.pumps_off_since = None

    # -- state read-outs
    @property
    def vctrl(self) -> float:
        return float(self.x[0])

    def ring_hz(self, band: int, vctrl: float | None = None) -> float:
        if not 0 <= band < len(self.band_hz):
            raise ModelError(f"band {band} outside the table")
        v = self.vctrl if vctrl is None else vctrl
        return ring_frequency_hz(band_hz=self.band_hz[band], tune_ratio=self.tune(v) / self.t_hold,
                                 kcm_hz_per_v=self.kcm, dvcm_v=self.dvcm,
                                 tune_band_hz=self.f_tune_hold)

    def phase_ui(self) -> float:
        """p = (phi - psi) mod 1."""
        return (self.phi - self.psi) % 1.0

    def set_prbs(self, order: int) -> None:
        self.pattern = DataPattern(order=order, hmat=self.hmat, pre=self.pre)

    def flip_decisions(self, indices) -> None:
        """Inject errors: the decisions of these bit indices come out wrong
        (each once, the first time its bit is sampled)."""
        self.pattern.flips.update(int(k) for k in indices)

    def next_bit_index(self) -> int:
        return int(math.floor(self.psi)) + 1

    def data_off(self) -> None:
        """The transmitter holds both legs at its common mode."""
        self.tx_on = False

    def data_on(self, *, phase_ui: float) -> float:
        """The transmitter starts again with p = phase_ui now; returns the
        time of the first data edge (the next bit boundary)."""
        psi0 = self.phi - phase_ui
        # keep the bit index moving forward from where it stopped
        n_old = math.floor(self.psi)
        psi0 += math.ceil((n_old + 1 - psi0))
        self.psi = psi0
        self.tx_on = True
        return self.t + (math.ceil(self.psi) - self.psi) / self.f_bit

    # -- currents
    def _current_a(self, *, vctrl: float, p: float, f_ring: float, fll_en: bool,
                   pll_en: bool) -> float:
        iv = self.pll["idle_vctrl_v"]
        i = 0.0
        if fll_en:
            i += pump_current_a(vctrl_v_table=iv, current_a_table=self.fll["idle_a"], vctrl_v=vctrl)
            if self.tx_on:
                i += fd_current_a(fd_offset_pct_table=self.fll["fd_offset_pct"],
                                  fd_current_a_table=self.fll["fd_current_a"],
                                  offset_pct=fd_offset_pct(f_bit_hz=self.f_bit, f_ring_hz=f_ring))
        else:
            i += pump_current_a(vctrl_v_table=iv, current_a_table=self.fll["hold_a"], vctrl_v=vctrl)
        if pll_en:
            i += pump_current_a(vctrl_v_table=iv, current_a_table=self.pll["idle_a"], vctrl_v=vctrl)
            if self.tx_on:
                i += pd_current_a(pd_phase_ui_table=self.pll["pd_phase_ui"],
                                  pd_current_a_table=self.pll["pd_current_a"], phase_ui=p)
        else:
            i += pump_current_a(vctrl_v_table=iv, current_a_table=self.pll["hold_a"], vctrl_v=vctrl)
        return i

    def _filter_over(self, dt_s: float):
        """(Phi, Gamma) of the filter over dt_s as nested lists of floats, cached."""
        key = round(dt_s * 1e15)
        if key not in self._steps:
            ph, gm = filter_step(a=self.a, b=self.b, dt_s=dt_s)
            self._steps[key] = (ph.tolist(), gm.tolist())
        return self._steps[key]

    def advance(self, *, dt_s: float, band: int, os_code: int, cal: int, cs: int, fll_en: int,
                pll_en: int) -> tuple[list, float]:
        """Move the loop over dt_s with the logic's outputs held. Returns
        (bits sampled, ring frequency at the end)."""
        if cs != 32:
            raise ModelError(f"cs = {cs}: the record holds no offset-current DAC; "
                             "the loop model runs at cs = 32 only")
        if not 0 <= os_code < len(self.offsets):
            raise ModelError(f"offset code {os_code} outside the record's table")
        bits: list = []
        fll_en, pll_en, cal = bool(fll_en), bool(pll_en), bool(cal)
        noisy = cal or not self.tx_on     # bits from the offset and the noise alone
        phi_start = self.phi
        if not (fll_en or pll_en):
            # both pumps off: the [hold] drifts, no detector; one exact step
            i_eq = self.dvhold * self.c_total
            ph, gm = self._filter_over(dt_s)
            f0 = self.ring_hz(band)
            v, vz = float(self.x[0]), float(self.x[1])
            v, vz = (ph[0][0] * v + ph[0][1] * vz + gm[0] * i_eq,
                     ph[1][0] * v + ph[1][1] * vz + gm[1] * i_eq)
            if v > self.vmax:
                v = vz = self.vmax
            elif v < self.vmin:
                v = vz = self.vmin
            self.x = (v, vz)
            self.dvcm += self.dvcm_hold * dt_s
            f1 = self.ring_hz(band)
            phi1 = self.phi + (f0 + f1) * dt_s      # 2 f, trapezoid
            psi1 = self.psi + self.f_bit * dt_s
            if not noisy:
                self._data_samples(self.phi, phi1, self.psi, psi1, os_code, bits)
            self.phi, self.psi, self.t = phi1, psi1, self.t + dt_s
        else:
            self.dvcm = 0.0   # a pump is on: its CMFB holds the common mode
            self._pumped(dt_s=dt_s, band=band, os_code=os_code, fll_en=fll_en, pll_en=pll_en,
                         noisy=noisy, bits=bits)
            f1 = self.ring_hz(band)
        if noisy:
            n = math.floor(self.phi) - math.floor(phi_start)
            if n > 0:
                v = self.offsets[os_code]
                bits = (v + self.noise * self.rng.standard_normal(n) > 0).astype(int).tolist()
        return bits, f1

    def _data_samples(self, phi0, phi1, psi0, psi1, os_code, out) -> None:
        """Data decisions at every integer clock phase in (phi0, phi1]."""
        k0, k1 = math.floor(phi0), math.floor(phi1)
        if k1 <= k0:
            return
        dphi = phi1 - phi0
        off_la = self.gain_dc * self.offsets[os_code]
        for k in range(k0 + 1, k1 + 1):
            psi = psi0 + (psi1 - psi0) * (k - phi0) / dphi
            n = math.floor(psi)
            out.append(self.pattern.decide(n, min(int((psi - n) * self.bins), self.bins - 1),
                                           off_la))

    def _pumped(self, *, dt_s, band, os_code, fll_en, pll_en, noisy, bits) -> None:
        """A step with a pump on. Over one step: the pumps' idle and hold
        currents and the FLL's detector current at the step's start (vctrl
        and f move by far less than their tables' steps in a step), the
        ring's frequency linear in vctrl about the start; the PLL's detector,
        the phases, the samples and the filter in substeps."""
        n_sub = max(1, int(round(dt_s / self.h)))
        h = dt_s / n_sub
        v0 = float(self.x[0])
        t0 = self.tune(v0)
        f0 = self.ring_hz(band, v0)
        kv = f0 * self.tune.slope(v0) / t0
        i_static = self._current_a(vctrl=v0, p=0.5, f_ring=f0, fll_en=fll_en, pll_en=False)
        if pll_en:
            iv = self.pll["idle_vctrl_v"]
            i_static += (pump_current_a(vctrl_v_table=iv, current_a_table=self.pll["idle_a"],
                                        vctrl_v=v0)
                         - pump_current_a(vctrl_v_table=iv, current_a_table=self.pll["hold_a"],
                                          vctrl_v=v0))
        use_pd = pll_en and self.tx_on
        ph, gm = self._filter_over(h)
        (p00, p01), (p10, p11) = ph
        g0, g1 = gm
        v, vz = v0, float(self.x[1])
        phi, psi, fb = self.phi, self.psi, self.f_bit
        vmin, vmax = self.vmin, self.vmax
        pd_tab, grid = self._pd_tab, PD_GRID
        table, period, bins = self.pattern.v, self.pattern.period, self.bins
        flips = self.pattern.flips
        off_la = self.gain_dc * self.offsets[os_code]
        dpsi = fb * h
        for _ in range(n_sub):
            f = f0 + kv * (v - v0)
            i = i_static
            if use_pd:
                x = ((phi - psi) % 1.0) * grid
                k = int(x)
                i += pd_tab[k] + (pd_tab[k + 1] - pd_tab[k]) * (x - k)
            dphi = 2.0 * f * h
            phi1 = phi + dphi
            if not noisy:
                for kk in range(math.floor(phi) + 1, math.floor(phi1) + 1):
                    ps = psi + dpsi * (kk - phi) / dphi
                    n = math.floor(ps)
                    m = int((ps - n) * bins)
                    d = int(table[n % period, m if m < bins else bins - 1] + off_la > 0)
                    if flips and n in flips:
                        flips.discard(n)
                        d ^= 1
                    bits.append(d)
            phi, psi = phi1, psi + dpsi
            v, vz = p00 * v + p01 * vz + g0 * i, p10 * v + p11 * vz + g1 * i
            if v > vmax:
                v = vz = vmax
            elif v < vmin:
                v = vz = vmin
        self.phi, self.psi = phi, psi
        self.x = (v, vz)
        self.t += dt_s

    def _pd_fast(self, p: float) -> float:
        """pd_current_a on a uniform grid of PD_GRID points (linear between)."""
        x = p * PD_GRID
        k = int(x)
        return self._pd_tab[k] + (self._pd_tab[k + 1] - self._pd_tab[k]) * (x - k)


# --------------------------------------------------- lock detector (RTL's)
class LockDetector:
    """The RTL's lock rule (rtl/lock_det.sv) in Python, for the model's own
    tests: phase lock after good_words clean words in a row (no bit flagged
    by the self-synchronising checker, a transition in the word), lost when
    a leaky count (+bad_step a bad word, -1 a clean one) reaches bad_limit;
    frequency lock when the last window's word count is within tol of the
    target. Lock is both, with the PLL in control."""

    def __init__(self, *, good_words: int, bad_step: int, bad_limit: int):
        if min(good_words, bad_step, bad_limit) <= 0:
            raise ModelError("LockDetector: counts must be positive")
        self.good_words, self.bad_step, self.bad_limit = good_words, bad_step, bad_limit
        self.clear()

    def clear(self) -> None:
        self.phase_ok = False
        self.good = 0
        self.bad = 0

    def word(self, *, word_ok: bool) -> bool:
        if not self.phase_ok:
            if not word_ok:
                self.good = 0
            elif self.good == self.good_words - 1:
                self.phase_ok, self.good, self.bad = True, 0, 0
            else:
                self.good += 1
        elif not word_ok:
            if self.bad + self.bad_step >= self.bad_limit:
                self.phase_ok, self.bad = False, 0
            else:
                self.bad += self.bad_step
        elif self.bad:
            self.bad -= 1
        return self.phase_ok

    @staticmethod
    def freq_ok(*, count: int, target: int, tol: int) -> bool:
        return abs(int(count) - int(target)) <= int(tol)


def check_words(*, bits, order: int) -> list[bool]:
    """Self-synchronising check of a bit stream in words of 16: True for a
    clean word (no bit flagged, a transition in it), as rtl/prbs_check.sv
    flags them: e(n) = r(n) ^ r(n-a) ^ r(n-b), inverted for PRBS15 (the
    inverted sequence of benches/prbs.py); the first two words are not clean
    (the checker's history is not yet valid)."""
    from benches import prbs
    if order not in prbs.TAPS:
        raise ModelError(f"check_words: order 7 or 15, got {order!r}")
    a, b = prbs.TAPS[order], order
    inv = 1 if prbs.INVERTED[order] else 0
    r = list(bits)
    out = []
    for w in range(len(r) // 16):
        seg = r[16 * w:16 * w + 16]
        ok = w >= 2 and 0 < sum(seg) < 16
        if ok:
            for t in range(16 * w, 16 * w + 16):
                if r[t] ^ r[t - a] ^ r[t - b] ^ inv:
                    ok = False
                    break
        out.append(ok)
    return out


# ------------------------------------------------------------ measurements
def circular_error_ui(*, phase_ui: float, final_ui: float) -> float:
    """The phase's distance from its final value, in UI, wrapped to
    [-0.5, 0.5) (a whole UI of slip is no phase error)."""
    return ((phase_ui - final_ui + 0.5) % 1.0) - 0.5


def settle_time_s(*, t_s, phase_ui, final_ui: float, tol_ui: float, t_from_s: float) -> float:
    """The time from which the phase stays within tol_ui of final_ui to the
    end of the record (the specification notes' "stays within 0.05 UI of its
    final value"): the first sample after the last one outside, or t_from_s
    when none after it is outside. Raises when the record is garbled, when
    it holds nothing after t_from_s, and raises NotSettled (a ModelError)
    when its last sample is outside."""
    t = np.asarray(t_s, dtype=float)
    p = np.asarray(phase_ui, dtype=float)
    if t.size == 0 or t.size != p.size or not (np.all(np.isfinite(t)) and np.all(np.isfinite(p))):
        raise ModelError("settle_time_s: garbled trace")
    if np.any(np.diff(t) <= 0):
        raise ModelError("settle_time_s: time must rise")
    if not 0 < tol_ui < 0.5:
        raise ModelError("settle_time_s: tol_ui must be in (0, 0.5)")
    sel = t >= t_from_s
    if not np.any(sel):
        raise ModelError("settle_time_s: no sample after t_from_s")
    ts, ps = t[sel], p[sel]
    err = ((ps - final_ui + 0.5) % 1.0) - 0.5
    out = np.nonzero(np.abs(err) > tol_ui)[0]
    if out.size == 0:
        return float(t_from_s)
    k = int(out[-1])
    if k == ts.size - 1:
        raise NotSettled("settle_time_s: the phase is still outside at the end of the trace")
    return float(ts[k + 1])


def relock_time_s(*, t_first_edge_s: float, t_lock_s: float, t_settle_s: float) -> float:
    """Relock (specification notes, "Relock from idle"): from the first data
    edge until both the lock detector has asserted with the PLL in control
    and the sampling phase stays within 0.05 UI of its final value, the
    later of the two."""
    for name, v in (("t_first_edge_s", t_first_edge_s), ("t_lock_s", t_lock_s),
                    ("t_settle_s", t_settle_s)):
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ModelError(f"relock_time_s: {name} is not a finite time: {v!r}")
    end = max(t_lock_s, t_settle_s)
    if end < t_first_edge_s:
        raise ModelError("relock_time_s: lock before the first data edge")
    return end - t_first_edge_s


def worst_over_phases(*, results: list) -> dict:
    """The worst (largest) relock of a list of {"phase_ui", "relock_s"}
    (math.inf for a relock that did not come), with its phase. A result
    with no relock may carry "relock_min_s", what its run showed the relock
    to be at least (its window, or the time to where the run stopped);
    relock_min_s is the largest of those, None when none carries one."""
    if not results:
        raise ModelError("worst_over_phases: no results")
    mins = []
    for r in results:
        if "phase_ui" not in r or "relock_s" not in r:
            raise ModelError(f"worst_over_phases: garbled result {r!r}")
        v = r["relock_s"]
        if not isinstance(v, (int, float)) or math.isnan(v) or v < 0:
            raise ModelError(f"worst_over_phases: bad relock {v!r}")
        m = r.get("relock_min_s")
        if m is not None:
            if not math.isinf(v):
                raise ModelError(f"worst_over_phases: a lower bound on a relock that came {r!r}")
            if not isinstance(m, (int, float)) or not math.isfinite(m) or m <= 0:
                raise ModelError(f"worst_over_phases: bad lower bound {m!r}")
            mins.append(float(m))
    w = max(results, key=lambda r: r["relock_s"])
    return {"phase_ui": float(w["phase_ui"]), "relock_s": float(w["relock_s"]),
            "phases": len(results), "relock_min_s": max(mins) if mins else None}


def expected_band(*, band_hz, f_target_hz: float) -> int:
    """The band that rtl/band_search.sv picks from exact counts: successive
    approximation from the MSB on f <= target, then the nearer of the final
    code and the one above it."""
    code = 0
    for bit in (8, 4, 2, 1):
        if band_hz[code | bit] <= f_target_hz:
            code |= bit
    cands = [b for b in (code, code + 1) if b < len(band_hz)]
    return min(cands, key=lambda b: (abs(band_hz[b] - f_target_hz), b))


def expected_offset_code(*, offset_code_v) -> int | None:
    """The offset code that rtl/offset_cal.sv settles on without noise: the
    highest code whose offset is below zero, or the one above it when that
    is nearer zero; None when no code splits (beyond the DAC's reach)."""
    v = list(offset_code_v)
    code = 0
    for bit in (32, 16, 8, 4, 2, 1):
        if v[code | bit] < 0:
            code |= bit
    if code == len(v) - 1 or not (v[code] < 0 <= v[code + 1]):
        return None
    return code if abs(v[code]) <= abs(v[code + 1]) else code + 1


def lock_vctrl_for_v(*, plant: "Plant", band: int, f_ring_hz: float) -> float:
    """The loop voltage at which the ring runs at f_ring_hz in a band
    (bisection on the plant's monotone tuning curve); ModelError when the
    band cannot reach it."""
    lo, hi = plant.vmin, plant.vmax
    if not plant.ring_hz(band, lo) <= f_ring_hz <= plant.ring_hz(band, hi):
        raise ModelError(f"band {band} does not reach {f_ring_hz:.6g} Hz")
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if plant.ring_hz(band, mid) < f_ring_hz:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def model_relock(*, record: dict, band: int, os_code: int, idle_s: float, phase_ui: float,
                 window_s: float, settle_s: float, f_bit_hz: float, ui_s: float,
                 freq_tol: float, substep_s: float, step_s: float, seed: int) -> dict:
    """Relock from idle in the model alone, the logic's part in Python: the
    loop starts locked (the ring at f_bit / 2 in BAND, p at the detector's
    zero) and runs settle_s with the PLL on; then idle_s with both pumps off
    and no data (the [hold] drifts); then the data again at phase_ui and the
    PLL on at once. The lock detector's rule (LockDetector, as
    rtl/lock_det.sv: 16 clean words in a row) runs on the sampled words; the
    frequency part is taken as the ring's error against f_bit / 2 within
    freq_tol (the RTL's window of counts, without its quantisation).
    Returns {"t_edge_s", "t_lock_s", "t_settle_s", "relock_s"} (times from
    the first data edge's step; relock_s inf when lock or settling did not
    come within window_s)."""
    plant = Plant(record=record, f_bit_hz=f_bit_hz, ui_s=ui_s, substep_s=substep_s, seed=seed,
                  prbs_order=7, phase_bins=64)
    v = lock_vctrl_for_v(plant=plant, band=band, f_ring_hz=f_bit_hz / 2)
    plant.x = (v, v)
    plant.psi = plant.phi - float(record["pll"]["pd_zero_ui"])
    run = dict(band=band, os_code=os_code, cal=0, cs=32)
    t = 0.0
    while t < settle_s - 1e-15:
        plant.advance(dt_s=step_s, fll_en=0, pll_en=1, **run)
        t += step_s
    plant.data_off()
    t = 0.0
    while t < idle_s - 1e-15:
        dt = min(step_s * 50, idle_s - t)
        plant.advance(dt_s=dt, fll_en=0, pll_en=0, **run)
        t += dt
    t0 = plant.t
    t_edge = plant.data_on(phase_ui=phase_ui)
    det = LockDetector(good_words=16, bad_step=4, bad_limit=16)
    bits: list = []
    ts, ps = [], []
    t_lock = None
    while plant.t - t0 < window_s - 1e-15:
        ts.append(plant.t)
        ps.append(plant.phase_ui())
        b, f = plant.advance(dt_s=step_s, fll_en=0, pll_en=1, **run)
        bits.extend(b)
        while len(bits) >= 16 * 3:
            words = check_words(bits=bits[:48], order=7)
            ok = det.word(word_ok=words[2])
            del bits[:16]
            if t_lock is None and ok and abs(2 * f / f_bit_hz - 1) <= freq_tol:
                t_lock = plant.t
    tail = [x for tt, x in zip(ts, ps) if tt >= ts[-1] - 200e-9]
    zc = sum(math.cos(2 * math.pi * x) for x in tail)
    zs = sum(math.sin(2 * math.pi * x) for x in tail)
    final = (math.atan2(zs, zc) / (2 * math.pi)) % 1.0
    try:
        t_settle = settle_time_s(t_s=ts, phase_ui=ps, final_ui=final, tol_ui=0.05,
                                 t_from_s=t_edge)
    except ModelError:
        t_settle = None
    relock = (math.inf if t_lock is None or t_settle is None else
              relock_time_s(t_first_edge_s=t_edge, t_lock_s=t_lock, t_settle_s=t_settle))
    return {"t_edge_s": t_edge - t0, "t_lock_s": None if t_lock is None else t_lock - t0,
            "t_settle_s": None if t_settle is None else t_settle - t0, "relock_s": relock}


# ------------------------------------------------------------- the figures
def closed_loop(record: dict, folder: Path) -> dict:
    """Run the RTL (rtl/*.sv) in Icarus around this model for RECORD (a
    validated block record): cold acquisition from reset release with PRBS7
    on the pads, then relock after idles of 0.1, 1, 10 and 100 us, each at
    8 data phases. Returns band, os_code, cold_acquisition_us, relock_ns
    (10 us idle, worst over the phases), relock_ns_by_idle {idle_us: ns},
    relock_phases, lock_criterion (text), trace (lists t_s, state, band,
    freq_err_ppm, phase_err_ui of the cold acquisition), cpu_s. Raises when
    the run fails; a relock that did not come within its window is inf,
    and with no lock at all within the cold window cold_acquisition_us and
    relock_ns are inf (acquired False; cold_window_us, relock_window_ns and
    no_lock say which windows and why)."""
    from benches import logic as bench   # the cocotb runner lives with the bench
    return bench.run_closed_loop(record=record, folder=Path(folder))

"""Voltage and timing budgets of the lane at one corner, from its block
record and the model's eye (model/pda.py), at a bit-error ratio.

Voltage (at the la input, where the eye of model/pda.py is linear):
    margin_v = height_in - 2 |Vos| - 2 Q sigma_n
with Vos the residual offset at the chosen offset code (pad-referred
frontend.offset_code_v times the DC gain frontend.gain_dc) and sigma_n the
rms noise at the la input (frontend.noise_la_in_vrms).

Timing (in UI, each side of the sampling instant):
    m_left  = (t_s - t_left)  - Q sigma_left  - e_track
    m_right = (t_right - t_s) - Q sigma_right - e_track
    margin_ui = 2 min(m_left, m_right), worst over the loop voltage
t_left, t_right: the edges of the peak-distortion eye at the decision
threshold Vos (ISI included); t_s: where the loop puts the sampling clock,
the mean data crossing plus (1 - the lock phase) of the detector with the
pumps' static current at each loop voltage of the record (the static phase
offset); sigma: the ring's random jitter as the loop leaves it, and the
noise at the la input over the eye's slope at that edge, in quadrature;
e_track: the loop's peak tracking error over the PRBS7 period. margin_ui is
the eye width at the BER left around the sampling instant (twice its nearer
edge's distance), so it reads as the bathtub's opening and the jitter
tolerance uses it whole (model/jtol.py).

Q for a Gaussian at a BER: BER = erfc(Q / sqrt 2) / 2 (Q = 7.03 at 1e-12).

Sources, by function: the ring's jitter from "Jitter and phase noise in
ring oscillators" (Hajimiri, Limotyrakis and Lee), equations 8, 14, 31 to
35 (the differential ring); the loop from model/loop.py. What each
assumes is in its docstring and in docs/model.md. No argument has a
default; ModelError is raised on any input the model cannot use.
"""
from __future__ import annotations

import math

import numpy as np
from scipy.linalg import expm
from scipy.special import erfcinv

from model import loop
from model.pda import ModelError, crossing_phase_ui, eye_edges, link

K_BOLTZMANN_J_PER_K = 1.380649e-23
BER_TARGET = 1e-12        # the specification's timing-margin row


def _pos(name, v) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float, np.floating)) or not (
            math.isfinite(v) and v > 0):
        raise ModelError(f"{name}: expected a positive finite number, got {v!r}")
    return float(v)


# ------------------------------------------------------------------ Q
def q_for_ber(*, ber: float) -> float:
    """Q of a Gaussian tail at a bit-error ratio: BER = erfc(Q/sqrt 2)/2."""
    if not (isinstance(ber, (int, float)) and 0 < ber < 0.5):
        raise ModelError(f"ber must lie in (0, 0.5), got {ber!r}")
    return float(math.sqrt(2.0) * erfcinv(2.0 * ber))


# ------------------------------------------------------------------ voltage
def residual_offset_v(*, offset_code_v, os_code: int) -> float:
    """The pad-referred residual offset at the chosen code (the record's
    offset_code_v, codes 0..63)."""
    tab = np.asarray(offset_code_v, dtype=float)
    if tab.ndim != 1 or tab.size != 64 or not np.all(np.isfinite(tab)):
        raise ModelError("offset_code_v: 64 finite numbers expected")
    if isinstance(os_code, bool) or not isinstance(os_code, (int, np.integer)) or not (
            0 <= os_code < 64):
        raise ModelError(f"os_code must be an int 0..63, got {os_code!r}")
    return float(tab[int(os_code)])


def voltage_margin_v(*, height_in_v: float, offset_v: float, noise_vrms: float,
                     q: float) -> float:
    """The eye height left at the BER: height - 2 |Vos| - 2 Q sigma_n (all
    at the la input)."""
    for name, v in (("height_in_v", height_in_v), ("offset_v", offset_v)):
        if not math.isfinite(v):
            raise ModelError(f"{name} is not finite")
    if not (math.isfinite(noise_vrms) and noise_vrms >= 0):
        raise ModelError(f"noise_vrms must be finite and not negative, got {noise_vrms!r}")
    return height_in_v - 2 * abs(offset_v) - 2 * _pos("q", q) * noise_vrms


# ------------------------------------------------------------------ the ring
def stage_delay_s(*, f_osc_hz: float, stages: int) -> float:
    """Equation 14 (and 32) of "Jitter and phase noise in ring oscillators":
    f0 = 1 / (2 N tD), so tD = 1 / (2 N f0)."""
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise ModelError(f"stages must be a positive int, got {stages!r}")
    return 1.0 / (2 * stages * _pos("f_osc_hz", f_osc_hz))


def rise_time_s(*, swing_v: float, slew_v_per_s: float) -> float:
    """The stage's transition time tr = q_max / I_tail of equation 32 of the
    same paper, as measured: the swing crossed at the largest slope (a node
    of capacitance C charged by the tail: slope I/C, q_max = C x swing)."""
    return _pos("swing_v", swing_v) / _pos("slew_v_per_s", slew_v_per_s)


def eta(*, stage_delay_s_value: float, rise_s: float) -> float:
    """Equation 32 of the same paper, tD ~ eta tr: eta = tD / tr, the
    delay's share of the transition time."""
    return _pos("stage_delay_s_value", stage_delay_s_value) / _pos("rise_s", rise_s)


def v_char_v(*, temp_k: float, tail_a: float, pair_noise_a2_per_hz: float) -> float:
    """Equation 33 of the same paper: the noise of a differential stage's
    node is 4kT I_tail (1/V_char + 1/(R_L I_tail)); its transistor part,
    4 k T I_tail / V_char, is the pair device's drain-current noise density,
    so V_char = 4 k T I_tail / (i_n^2 / df)."""
    kt = K_BOLTZMANN_J_PER_K * _pos("temp_k", temp_k)
    return 4 * kt * _pos("tail_a", tail_a) / _pos("pair_noise_a2_per_hz", pair_noise_a2_per_hz)


def kappa_sqrt_s(*, eta_value: float, temp_k: float, tail_a: float, v_char_v_value: float,
                 load_ohm: float) -> float:
    """Equation 35 of the same paper, the differential ring:
    kappa = sqrt(8/(3 eta)) sqrt(N kT/P (V_DD/V_char + V_DD/(R_L I_tail)))
    with P = N I_tail V_DD (its equation 31) substituted:
    kappa^2 = 8/(3 eta) (kT / I_tail) (1/V_char + 1/(R_L I_tail)).
    The white-noise floor of the ring (the paper's kappa_min): the tail's
    own noise, flicker noise and supply noise are not in it."""
    kt = K_BOLTZMANN_J_PER_K * _pos("temp_k", temp_k)
    i = _pos("tail_a", tail_a)
    k2 = 8.0 / (3.0 * _pos("eta_value", eta_value)) * (kt / i) * (
        1.0 / _pos("v_char_v_value", v_char_v_value) + 1.0 / (_pos("load_ohm", load_ohm) * i))
    return math.sqrt(k2)


def accumulated_jitter_s(*, kappa: float, dt_s: float) -> float:
    """Equation 8 of the same paper: sigma(dt) = kappa sqrt(dt), the free
    ring's timing error dt after a reference edge."""
    return _pos("kappa", kappa) * math.sqrt(_pos("dt_s", dt_s))


def tracked_ring_jitter_s(*, kappa: float, f_hz, error_transfer_mag) -> float:
    """The rms timing error that the loop leaves of the ring's jitter. The
    free ring's timing error is a random walk, variance kappa^2 t (equation
    8), whose two-sided spectrum is kappa^2 / (4 pi^2 f^2); the loop passes
    it through 1 - H (model/loop.py), so
        sigma^2 = 2 int_0^inf kappa^2 / (4 pi^2 f^2) |1 - H(f)|^2 df,
    integrated over the grid F_HZ (rising, log-spaced) and, above its top,
    with |1 - H| = 1 (analytically: kappa^2 / (2 pi^2 f_top)). Below the
    grid's bottom the integrand (~f^2 for a type-II loop) is left out."""
    f = np.asarray(f_hz, dtype=float)
    e = np.asarray(error_transfer_mag, dtype=float)
    if f.ndim != 1 or f.size < 10 or f.size != e.size or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ModelError("f_hz must rise from a positive value and match error_transfer_mag")
    if not np.all(np.isfinite(e)):
        raise ModelError("error_transfer_mag: NaN or inf")
    k2 = _pos("kappa", kappa) ** 2
    integrand = k2 / (4 * np.pi ** 2 * f ** 2) * e ** 2
    var = 2 * np.trapezoid(integrand * f, np.log(f)) + k2 / (2 * np.pi ** 2 * f[-1])
    return float(math.sqrt(var))


def ring_jitter(record: dict, *, f_osc_hz: float, error_f_hz, error_transfer_mag) -> dict:
    """The ring's random jitter from the record's [ring] measurements (its
    stages, tail current, load, swing, slew and the pair device's noise)
    and the corner's temperature: eta, V_char, kappa, the jitter of one
    period of the free ring, and the rms timing error the loop leaves
    (error_transfer_mag at error_f_hz)."""
    ring = record["ring"]
    temp_k = float(record["meta"]["temp_c"]) + 273.15
    td = stage_delay_s(f_osc_hz=f_osc_hz, stages=int(ring["stages"]))
    tr = rise_time_s(swing_v=ring["swing_v"], slew_v_per_s=ring["slew_v_per_s"])
    et = eta(stage_delay_s_value=td, rise_s=tr)
    vc = v_char_v(temp_k=temp_k, tail_a=ring["stage_tail_a"],
                  pair_noise_a2_per_hz=ring["pair_noise_a2_per_hz"])
    kap = kappa_sqrt_s(eta_value=et, temp_k=temp_k, tail_a=ring["stage_tail_a"],
                       v_char_v_value=vc, load_ohm=ring["load_ohm"])
    return {"ring_stage_delay_s": td, "ring_rise_s": tr, "ring_eta": et, "ring_vchar_v": vc,
            "ring_kappa_sqrt_s": kap,
            "ring_period_jitter_s": accumulated_jitter_s(kappa=kap, dt_s=1.0 / f_osc_hz),
            "ring_tracked_rms_s": tracked_ring_jitter_s(kappa=kap, f_hz=error_f_hz,
                                                        error_transfer_mag=error_transfer_mag)}


# ------------------------------------------------------------------ the loop's tracking
def pump_pulses_current_a(*, a_ui: float, b_ui: float, err, ref, up_a: float, dn_a: float,
                          static_a: float) -> float:
    """The average pump current over the substep [A_UI, B_UI]: UP_A while an
    err interval is high, minus DN_A while a ref interval is high, plus the
    static current; ERR and REF are lists of (start_ui, end_ui)."""
    width = b_ui - a_ui
    if not width > 0:
        raise ModelError("substep of no length")
    q = 0.0
    for lo, hi in err:
        q += up_a * max(0.0, min(b_ui, hi) - max(a_ui, lo))
    for lo, hi in ref:
        q -= dn_a * max(0.0, min(b_ui, hi) - max(a_ui, lo))
    return q / width + static_a


def tracking_error_ui(*, crossings_ui, period_ui: int, up_a: float, dn_a: float,
                      static_a: float, rz_ohm: float, cz_f: float, c2_f: float, ccm_f: float,
                      kvco_ui_per_v_s: float, t_ui_s: float, substeps_per_ui: int,
                      settle_periods: int, measure_periods: int) -> dict:
    """The loop's tracking error over a periodic stream: a time-stepped
    model of the half-rate Hogge detector, the PLL pump, the floating filter
    and the ring. Each data crossing (CROSSINGS_UI within one period of
    PERIOD_UI, repeated) raises err from the crossing to the next clock edge
    and then ref for one UI (the detector of circuits/hogge_pd.sp, err
    weighted UP_A, ref DN_A, as the lane's pump); the pumps' static current
    flows all the time; the filter is integrated exactly over each substep
    (UI / SUBSTEPS_PER_UI) at that substep's average current; the clock's
    edges move by -Kvco' vctrl (an earlier clock when it runs fast). After
    SETTLE_PERIODS the clock phase s (UI, its edges at integer + s) is read
    over MEASURE_PERIODS. Returns tracking_error_ui (the largest |s - mean|),
    phase_pp_ui, mean_phase_ui and the substeps run."""
    c = np.sort(np.asarray(crossings_ui, dtype=float))
    if c.ndim != 1 or c.size < 1 or not np.all(np.isfinite(c)):
        raise ModelError("crossings_ui: one or more finite crossing times expected")
    if isinstance(period_ui, bool) or not isinstance(period_ui, int) or period_ui < 2:
        raise ModelError(f"period_ui must be an int of 2 or more, got {period_ui!r}")
    if c[0] < 0 or c[-1] >= period_ui:
        raise ModelError("crossings_ui must lie within one period [0, period_ui)")
    for name, v in (("substeps_per_ui", substeps_per_ui), ("settle_periods", settle_periods),
                    ("measure_periods", measure_periods)):
        if isinstance(v, bool) or not isinstance(v, int) or v < 1:
            raise ModelError(f"{name} must be a positive int, got {v!r}")
    up, dn = _pos("up_a", up_a), _pos("dn_a", dn_a)
    cp = float(c2_f) + float(ccm_f) / 2.0
    rz, cz = _pos("rz_ohm", rz_ohm), _pos("cz_f", cz_f)
    kv = _pos("kvco_ui_per_v_s", kvco_ui_per_v_s)
    ui = _pos("t_ui_s", t_ui_s)
    if not cp > 0:
        raise ModelError("the filter needs capacitance across it (c2_f + ccm_f/2 > 0)")
    # states x = [vctrl, v(Cz), s]; input: the pump current
    a = np.array([[-1 / (rz * cp), 1 / (rz * cp), 0.0],
                  [1 / (rz * cz), -1 / (rz * cz), 0.0],
                  [-kv, 0.0, 0.0]])
    b = np.array([1 / cp, 0.0, 0.0])
    dt = ui / substeps_per_ui
    m = np.zeros((4, 4))
    m[:3, :3], m[:3, 3] = a * dt, b * dt
    em = expm(m)
    ad, bd = em[:3, :3], em[:3, 3]
    # start at the phase where the average charge is zero (no transient in s)
    dens = c.size / period_ui
    dev = ((c - np.round(c)) + 0.5) % 1.0 - 0.5
    s0 = float(np.mean(dev) + (dn * dens - static_a) / (up * dens))
    # the state update x <- ad x + bd i, written out in floats (speed)
    (a00, a01, a02), (a10, a11, a12), (a20, a21, a22) = ad.tolist()
    b0, b1, b2 = bd.tolist()
    v, vz, sph = 0.0, 0.0, s0
    err, ref = [], []
    total = settle_periods + measure_periods
    events = [(p * period_ui + ci) for p in range(total) for ci in c]
    ev = 0
    seen = []
    n_sub = total * period_ui * substeps_per_ui
    first_seen = settle_periods * period_ui * substeps_per_ui
    for k in range(n_sub):
        t_a = k / substeps_per_ui
        t_b = (k + 1) / substeps_per_ui
        while ev < len(events) and events[ev] < t_b:
            tc = events[ev]
            te = tc + ((sph - tc) % 1.0)           # the next clock edge at or after tc
            err.append((tc, te))
            ref.append((te, te + 1.0))
            ev += 1
        i = pump_pulses_current_a(a_ui=t_a, b_ui=t_b, err=err, ref=ref, up_a=up, dn_a=dn,
                                  static_a=static_a)
        v, vz, sph = (a00 * v + a01 * vz + a02 * sph + b0 * i,
                      a10 * v + a11 * vz + a12 * sph + b1 * i,
                      a20 * v + a21 * vz + a22 * sph + b2 * i)
        if err and err[0][1] <= t_b:
            err = [iv for iv in err if iv[1] > t_b]
        if ref and ref[0][1] <= t_b:
            ref = [iv for iv in ref if iv[1] > t_b]
        if k >= first_seen:
            seen.append(sph)
    s = np.asarray(seen)
    if not np.all(np.isfinite(s)):
        raise ModelError("the tracking model diverged")
    mean = float(s.mean())
    return {"tracking_error_ui": float(np.max(np.abs(s - mean))),
            "phase_pp_ui": float(s.max() - s.min()), "mean_phase_ui": mean,
            "substeps": n_sub}


def settle_periods_for(*, fn_hz: float, zeta_value: float, period_s: float) -> int:
    """Periods of the stream that a phase error takes to fall to e^-12 of
    itself: 12 over the loop's slowest pole (wn (zeta - sqrt(zeta^2 - 1))
    when zeta > 1, zeta wn otherwise; equation 4.23's closed form)."""
    wn = 2 * math.pi * _pos("fn_hz", fn_hz)
    z = _pos("zeta_value", zeta_value)
    p = wn * (z - math.sqrt(z * z - 1)) if z > 1 else z * wn
    return int(math.ceil(12.0 / p / _pos("period_s", period_s)))


# ------------------------------------------------------------------ the budget
TRACK_SUBSTEPS_PER_UI = 32    # 3.9 ps substeps: err pulses of ~0.5 UI in 16 steps
TRACK_MEASURE_PERIODS = 4     # periods of the stream read after the settling
ERROR_GRID_HZ = np.logspace(3, 12, 1801)   # 1 kHz .. 1 THz, 200 points a decade


def _place(s_ui: float, centre_ui: float) -> float:
    """S_UI moved by whole UIs to lie within half a UI of CENTRE_UI."""
    return centre_ui + ((s_ui - centre_ui + 0.5) % 1.0) - 0.5


def seed_deviations_ui(*, lane_ui: float, seeds_ui: dict) -> dict:
    """How far the PLL pump's static phase offset moves from the lane's
    seed over other mismatch seeds: SEEDS_UI {seed: estimate} and LANE_UI
    the same estimate at the lane's own draw (each benches.pump
    lock_offset_est_ui: the err pulse's width at lock less half a UI, > 0
    when the sampling edge comes later in the bit). Returns
    dev_min_ui, dev_max_ui (seed estimate less the lane's, the most
    negative and the most positive, each at most 0 and at least 0), their
    seeds, and n_seeds. Raises on no seed or a non-finite value."""
    lane = float(lane_ui) if isinstance(lane_ui, (int, float)) and not isinstance(lane_ui, bool) \
        else math.nan
    if not math.isfinite(lane):
        raise ModelError(f"lane_ui: expected a finite number, got {lane_ui!r}")
    if not isinstance(seeds_ui, dict) or not seeds_ui:
        raise ModelError("seeds_ui: one or more seeds expected")
    dev = {}
    for k, v in seeds_ui.items():
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ModelError(f"seeds_ui[{k!r}]: expected a finite number, got {v!r}")
        dev[k] = float(v) - lane
    lo = min(dev, key=dev.get)
    hi = max(dev, key=dev.get)
    return {"dev_min_ui": min(0.0, dev[lo]), "dev_min_seed": lo,
            "dev_max_ui": max(0.0, dev[hi]), "dev_max_seed": hi, "n_seeds": len(dev)}


def timing_margin(record: dict, eye_result: dict, os_code: int,
                  seed_offsets: dict | None) -> dict:
    """The timing margin at BER 1e-12 and every jitter it assumes, for one
    validated block record, the model's eye of it (model.pda.eye) and the
    offset code the logic chose. SEED_OFFSETS, when not None, is
    {"lane_ui": ..., "seeds_ui": {seed: ...}} (seed_deviations_ui): the
    static phase offset then also moves by the most negative and the most
    positive deviation over those seeds at every loop voltage of the
    record, and the worst of all is taken (None: the lane's seed only).
    See the module's docstring for the sum;
    returns margin_ui, margin_left_ui, margin_right_ui (at the worst loop
    voltage, worst_vctrl_v), the voltage margin, and each term: q, ber,
    eye_left_ui/eye_right_ui/eye_width_ui at the threshold, isi_ui (1 -
    that width), lock phases and static offsets (at the lock voltage and
    the worst over the record's loop voltages), the ring's jitter (kappa,
    eta, V_char, period jitter, tracked rms), the noise's jitter each side,
    the tracking error and the loop's figures."""
    from model.params import MARGIN_KEYS, ParamsError, validate_part
    try:
        rec = validate_part(record, MARGIN_KEYS)
    except ParamsError as exc:
        raise ModelError(f"block record: {exc}") from exc
    for key in ("time_ui", "wc1_in_v", "wc0_in_v", "best_index", "prbs_in_v", "height_in_v"):
        if key not in eye_result:
            raise ModelError(f"eye_result has no {key!r}: pass model.pda.eye(record)")
    lk = link()
    ui, f_clk = float(lk["ui_s"]), float(lk["clock_hz"])
    q = q_for_ber(ber=BER_TARGET)
    fe, pll, fll, ring, flt = (rec[k] for k in ("frontend", "pll", "fll", "ring", "filter"))
    # voltage
    vos_pad = residual_offset_v(offset_code_v=fe["offset_code_v"], os_code=os_code)
    vos = vos_pad * _pos("frontend.gain_dc", fe["gain_dc"])
    sig_n = float(fe["noise_la_in_vrms"])
    vm = voltage_margin_v(height_in_v=float(eye_result["height_in_v"]), offset_v=vos,
                          noise_vrms=sig_n, q=q)
    # the eye at the decision threshold, and the mean data crossing there
    ed = eye_edges(time_ui=eye_result["time_ui"], wc1_v=eye_result["wc1_in_v"],
                   wc0_v=eye_result["wc0_in_v"], threshold_v=vos,
                   best=int(eye_result["best_index"]))
    levels = np.asarray(eye_result["prbs_in_v"], dtype=float)
    cross, cross_pp = crossing_phase_ui(levels_v=levels, threshold_v=vos)
    centre = 0.5 * (ed["left_ui"] + ed["right_ui"])
    # the loop: its figures at the lock voltage
    lp = loop.record_loop(rec, f_clk_hz=f_clk, t_ui_s=ui)
    f = ERROR_GRID_HZ
    z = loop.filter_impedance_ohm(f_hz=f, rz_ohm=flt["rz_ohm"], cz_f=flt["cz_f"],
                                  c2_f=flt["c2_f"], ccm_f=flt["ccm_f"])
    g = loop.open_loop_gain(f_hz=f, kpd_a_per_ui=lp["kpd_a_per_ui"],
                            kvco_ui_per_v_s=lp["kvco_ui_per_v_s"], z_ohm=z)
    e_mag = np.abs(loop.error_transfer(g=g))
    rj = ring_jitter(rec, f_osc_hz=f_clk, error_f_hz=f, error_transfer_mag=e_mag)
    sig_ring = rj["ring_tracked_rms_s"] / ui
    sig_l = math.hypot(sig_ring, sig_n / ed["slope_left_v_per_ui"])
    sig_r = math.hypot(sig_ring, sig_n / ed["slope_right_v_per_ui"])
    # the tracking error over the PRBS7 period
    flat = levels.ravel() - vos
    nxt = np.roll(flat, -1)
    kx = np.nonzero(np.signbit(flat) != np.signbit(nxt))[0]
    tc = (kx + flat[kx] / (flat[kx] - nxt[kx])) / levels.shape[1]
    tc = (tc - cross) % levels.shape[0]          # the mean crossing at whole UIs
    settle = settle_periods_for(fn_hz=lp["fn_hz"], zeta_value=lp["zeta"],
                                period_s=levels.shape[0] * ui)
    tr = tracking_error_ui(crossings_ui=tc, period_ui=int(levels.shape[0]), up_a=pll["up_a"],
                           dn_a=pll["dn_a"], static_a=lp["static_a"], rz_ohm=flt["rz_ohm"],
                           cz_f=flt["cz_f"], c2_f=flt["c2_f"], ccm_f=flt["ccm_f"],
                           kvco_ui_per_v_s=lp["kvco_ui_per_v_s"], t_ui_s=ui,
                           substeps_per_ui=TRACK_SUBSTEPS_PER_UI, settle_periods=settle,
                           measure_periods=TRACK_MEASURE_PERIODS)
    e_tr = tr["tracking_error_ui"]
    # the sampling instant at each loop voltage of the record
    # (each seed's deviation d widens the detector's err pulse at lock by d:
    # err runs from the data edge to the next sampling edge, 1 - ph of a UI,
    # so the lock phase ph falls by d and the sampling instant comes d later)
    sd = None
    devs = [0.0]
    if seed_offsets is not None:
        if not isinstance(seed_offsets, dict) or set(seed_offsets) != {"lane_ui", "seeds_ui"}:
            raise ModelError("seed_offsets: {'lane_ui': ..., 'seeds_ui': {...}} expected")
        sd = seed_deviations_ui(lane_ui=seed_offsets["lane_ui"], seeds_ui=seed_offsets["seeds_ui"])
        devs += [sd["dev_min_ui"], sd["dev_max_ui"]]
    rows = []
    iv = pll["idle_vctrl_v"]
    for k, v in enumerate(iv):
        static = float(pll["idle_a"][k] + fll["hold_a"][k])
        ph0 = loop.lock_phase_ui(pd_phase_ui=pll["pd_phase_ui"], pd_current_a=pll["pd_current_a"],
                                 static_a=static)
        for d in devs:
            ph = ph0 - d
            s = _place(cross + (1.0 - ph), centre)
            ml = (s - ed["left_ui"]) - q * sig_l - e_tr
            mr = (ed["right_ui"] - s) - q * sig_r - e_tr
            rows.append((min(ml, mr), ml, mr, float(v), ph, s - centre, d))
    worst = min(rows)
    s_lock = _place(cross + (1.0 - lp["lock_phase_ui"]), centre)
    out = {
        "margin_ui": 2 * worst[0], "margin_left_ui": worst[1], "margin_right_ui": worst[2],
        "worst_vctrl_v": worst[3], "ber": BER_TARGET, "q": q,
        "voltage_margin_v": vm, "residual_offset_pad_v": vos_pad,
        "residual_offset_la_in_v": vos, "noise_la_in_vrms": sig_n,
        "eye_height_in_v": float(eye_result["height_in_v"]),
        "eye_left_ui": ed["left_ui"], "eye_right_ui": ed["right_ui"],
        "eye_width_ui": ed["width_ui"], "isi_ui": 1.0 - ed["width_ui"],
        "crossing_phase_ui": cross, "crossing_pp_ui": cross_pp,
        "lock_phase_ui": lp["lock_phase_ui"], "lock_vctrl_v": float(ring["lock_vctrl_v"]),
        "static_offset_lock_ui": s_lock - centre,
        "static_offset_worst_ui": max((r[5] for r in rows), key=abs),
        "lock_phase_worst_ui": worst[4],
        "ring_rj_rms_ui": sig_ring,
        "data_rj_left_rms_ui": sig_n / ed["slope_left_v_per_ui"],
        "data_rj_right_rms_ui": sig_n / ed["slope_right_v_per_ui"],
        "tracking_error_ui": e_tr, "tracking_settle_periods": settle,
        "worst_seed_deviation_ui": worst[6],
    }
    if sd is not None:
        out.update({"static_offset_seeds_min_ui": sd["dev_min_ui"],
                    "static_offset_seeds_max_ui": sd["dev_max_ui"],
                    "static_offset_seeds_n": sd["n_seeds"]})
    out.update({k: v for k, v in rj.items()})
    out.update({f"loop_{k}": v for k, v in lp.items()})
    return out


# ------------------------------------------------------------------ the margin scan's bathtub
def tail_ber(*, margin_ui: float, sigma_ui: float) -> float:
    """The error ratio of one eye edge: a Gaussian tail of rms SIGMA_UI at
    MARGIN_UI (erfc(m / (sigma sqrt 2)) / 2; a negative margin gives more
    than one half, capped at 1)."""
    s = _pos("sigma_ui", sigma_ui)
    if not (isinstance(margin_ui, (int, float)) and math.isfinite(margin_ui)):
        raise ModelError(f"margin_ui: expected a finite number, got {margin_ui!r}")
    return float(min(1.0, 0.5 * math.erfc(margin_ui / (s * math.sqrt(2.0)))))


def bathtub(*, left_ui: float, right_ui: float, sample_ui: float, sigma_left_ui: float,
            sigma_right_ui: float, tracking_ui: float, shifts_ui: dict, n_bits: float) -> dict:
    """The margin scan at one threshold: for each code's phase shift d (data
    later by d, so the clock samples d earlier: s = SAMPLE_UI - d; None for a
    code other than 32 where the loop has no lock point, error ratio 1/2) the
    estimated error ratio, the two edges' Gaussian tails
        ber = tail(s - left - e_track, sigma_left) + tail(right - s - e_track,
              sigma_right)   (capped at 1/2),
    and the errors expected in N_BITS bits. A code is error-free when fewer
    than one error is expected. Returns {'ber': {code: ...}, 'errors':
    {code: ...}, 'free': sorted codes, 'width_ui' (the shift span of the
    run of error-free codes that holds code 32, 0 when code 32 is not
    error-free), 'lo_code', 'hi_code' (that run's ends), 'wall_neg',
    'wall_pos' (True when an error-bearing code lies beyond that end)}."""
    for name, v in (("left_ui", left_ui), ("right_ui", right_ui), ("sample_ui", sample_ui),
                    ("tracking_ui", tracking_ui)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ModelError(f"{name}: expected a finite number, got {v!r}")
    if not right_ui > left_ui:
        raise ModelError(f"right_ui {right_ui!r} must lie after left_ui {left_ui!r}")
    n = _pos("n_bits", n_bits)
    if not isinstance(shifts_ui, dict) or 32 not in shifts_ui:
        raise ModelError("shifts_ui: {code: shift} with code 32 expected")
    ber, err = {}, {}
    for k in sorted(shifts_ui):
        d = shifts_ui[k]
        if d is None and k != 32:          # no lock point at this code: the loop slips
            ber[k] = 0.5
            err[k] = n * 0.5
            continue
        if isinstance(d, bool) or not isinstance(d, (int, float)) or not math.isfinite(d):
            raise ModelError(f"shifts_ui[{k}]: expected a finite number, got {d!r}")
        s = sample_ui - d
        b = (tail_ber(margin_ui=s - left_ui - tracking_ui, sigma_ui=sigma_left_ui)
             + tail_ber(margin_ui=right_ui - s - tracking_ui, sigma_ui=sigma_right_ui))
        ber[k] = min(0.5, b)
        err[k] = n * ber[k]
    codes = sorted(shifts_ui)
    free = [k for k in codes if err[k] < 1.0]
    out = {"ber": ber, "errors": err, "free": free, "width_ui": 0.0, "lo_code": None,
           "hi_code": None, "wall_neg": True, "wall_pos": True}
    if err[32] < 1.0:
        j = codes.index(32)
        lo = hi = j
        while lo - 1 >= 0 and err[codes[lo - 1]] < 1.0:
            lo -= 1
        while hi + 1 < len(codes) and err[codes[hi + 1]] < 1.0:
            hi += 1
        out.update(lo_code=codes[lo], hi_code=codes[hi],
                   width_ui=abs(shifts_ui[codes[hi]] - shifts_ui[codes[lo]]),
                   wall_neg=lo > 0, wall_pos=hi < len(codes) - 1)
    return out


def margin_scan(*, record: dict, eye_result: dict, os_codes, shifts_ui: dict,
                n_bits: float) -> dict:
    """The margin scan over both DACs: for each offset-DAC code in OS_CODES
    (the decision threshold and the detector's crossings move together,
    since the offset DAC sits in the la's first stage) the timing terms at
    that threshold (timing_margin with the lane's seed only) and the bathtub
    over the offset-current DAC's shifts SHIFTS_UI {cs code: UI}, sampled at
    the lock point of the record's lock loop voltage. A threshold at which
    the eye is closed gives every cs code an error ratio of 1/2. Returns
    {os code: bathtub(...) result, with 'closed' and 'sample_ui'}."""
    out = {}
    for j in os_codes:
        try:
            tm = timing_margin(record, eye_result, j, None)
        except ModelError as exc:
            if "closed at the threshold" not in str(exc):
                raise
            n = _pos("n_bits", n_bits)
            codes = sorted(shifts_ui)
            out[int(j)] = {"ber": {k: 0.5 for k in codes}, "errors": {k: n / 2 for k in codes},
                           "free": [], "width_ui": 0.0, "lo_code": None, "hi_code": None,
                           "wall_neg": True, "wall_pos": True, "closed": True,
                           "sample_ui": math.nan}
            continue
        centre = 0.5 * (tm["eye_left_ui"] + tm["eye_right_ui"])
        s = centre + tm["static_offset_lock_ui"]
        r = bathtub(left_ui=tm["eye_left_ui"], right_ui=tm["eye_right_ui"], sample_ui=s,
                    sigma_left_ui=math.hypot(tm["ring_rj_rms_ui"], tm["data_rj_left_rms_ui"]),
                    sigma_right_ui=math.hypot(tm["ring_rj_rms_ui"], tm["data_rj_right_rms_ui"]),
                    tracking_ui=tm["tracking_error_ui"], shifts_ui=shifts_ui, n_bits=n_bits)
        r.update(closed=False, sample_ui=s)
        out[int(j)] = r
    return out

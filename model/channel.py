"""The channel: an organic package route plus a short board route.

One line of the differential pair, modelled by its per-unit-length RLGC
(telegrapher's equations) with skin-effect and dielectric loss. The pair is
taken as uncoupled, so SDD21 between 100 ohm differential terminations is
the single-ended S21 of one 50 ohm line between 50 ohm ends. The 150 fF of
pad and ESD load is the receiver's (its term cell), not the channel's.

    TX 50 ohm --[package 50 mm, fine line]--[board 140 mm, stripline]-- 50 ohm RX

The same module writes the SPICE form of this channel (`python3 -m
model.channel --write benches/channel_ladder.sp`): a lumped RLGC ladder that
carries the loss, with the delay taken out, and a lossless T line behind it
that carries the delay. Each ladder section has series R-L branches (the
skin effect's R rising with sqrt(f), with its internal inductance) and
shunt series R-C branches (conductance rising with f), in parallel with a
small shunt C. Series and shunt are kept dual (R/L = G/C in every section,
the distortionless-line condition), so that the ladder stays matched to
50 ohm although its own L and C are small; the branch values are fitted so
that the ladder's S21 matches the model's.

No parameter has a default: every function takes keyword arguments with the
unit in the name, and a missing one raises TypeError.
"""
from __future__ import annotations

import argparse
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------ constants
C0_M_PER_S = 299_792_458.0          # speed of light in vacuum
Z_REF_OHM = 50.0                    # single-ended reference (100 ohm differential)

# Package route: organic build-up stripline, 12 um x 10 um copper line,
# eps_r 3.4, tan_delta 0.010, 50 ohm.
#   Rdc = 1 / (5.8e7 S/m * 12 um * 10 um)                        = 143.7 ohm/m
#   Rs  = 1.4 * sqrt(pi * mu0 / 5.8e7) / (2 * 12 um)             = 0.0152 ohm/m/sqrt(Hz)
#         (current on both faces; 1.4 for the return plane and edge crowding)
#   L = Z0 * sqrt(eps_r) / c0, C = sqrt(eps_r) / (Z0 * c0)
PACKAGE = {
    "name": "package",
    "length_m": 0.050,
    "rdc_ohm_per_m": 143.7,
    "rs_ohm_per_m_rthz": 0.01523,
    "l_h_per_m": 307.5e-9,
    "c_f_per_m": 123.0e-12,
    "tan_delta": 0.010,
}
# Board route: FR4-class stripline, 100 um x 17 um copper, eps_r 3.8,
# tan_delta 0.020, 50 ohm (same formulas as above).
BOARD = {
    "name": "board",
    "length_m": 0.140,
    "rdc_ohm_per_m": 10.14,
    "rs_ohm_per_m_rthz": 0.001827,
    "l_h_per_m": 325.2e-9,
    "c_f_per_m": 130.1e-12,
    "tan_delta": 0.020,
}
SEGMENTS = (PACKAGE, BOARD)
DIELECTRIC_F_REF_HZ = 1.0e9          # frequency at which c_f_per_m holds

# SPICE ladder (see ladder_fit): sections, branch corner frequencies, the
# delay left in the ladder's own L and C, and the fit's frequency grid.
LADDER_SECTIONS = 10
LADDER_BRANCH_F_HZ = tuple(float(x) for x in np.logspace(np.log10(3e6), np.log10(300e9), 19))
LADDER_DELAY_S = 10e-12
LADDER_FIT_F_HZ = (1e6, 40e9)
LADDER_FIT_POINTS = 400
LADDER_FIT_ITERATIONS = 6


# ------------------------------------------------------------------ the line
def series_impedance_ohm_per_m(*, f_hz, rdc_ohm_per_m, rs_ohm_per_m_rthz, l_h_per_m):
    """Series impedance per unit length Z = R(f) + j w (L + Li(f)).

    R(f) = Rdc + Rs sqrt(f) (skin effect). The skin effect's surface
    impedance of a good conductor has equal real and imaginary parts, so the
    internal inductance adds w Li = Rs sqrt(f); this keeps the model causal.
    Source: Johnson and Graham, High-Speed Signal Propagation, section
    "Skin effect" (surface impedance, internal inductance); the telegrapher's
    equations for Z = R + jwL.
    """
    f = np.asarray(f_hz, dtype=float)
    w = 2.0 * np.pi * f
    skin = rs_ohm_per_m_rthz * np.sqrt(f)
    return rdc_ohm_per_m + skin + 1j * (skin + w * l_h_per_m)


def shunt_admittance_s_per_m(*, f_hz, c_f_per_m, tan_delta, f_ref_hz):
    """Shunt admittance per unit length Y = G(f) + j w C(f).

    G(f) = 2 pi f C tan_delta (dielectric loss, constant loss tangent). Its
    causal partner, to first order in tan_delta, is a capacitance that falls
    slowly with frequency, C(f) = C (1 - (2/pi) tan_delta ln(f / f_ref)).
    Source: Hall and Heck, Advanced Signal Integrity for High-Speed Digital
    Designs, section "Frequency-dependent dielectric properties" (causality,
    the wideband Debye model). At f = 0 Y is zero.
    """
    f = np.asarray(f_hz, dtype=float)
    w = 2.0 * np.pi * f
    g = w * c_f_per_m * tan_delta
    with np.errstate(divide="ignore", invalid="ignore"):
        c_f = c_f_per_m * (1.0 - (2.0 / np.pi) * tan_delta * np.log(f / f_ref_hz))
    c_f = np.where(f > 0, c_f, c_f_per_m)
    return g + 1j * w * c_f


def propagation_constant_per_m(*, z_ohm_per_m, y_s_per_m):
    """gamma = sqrt(Z Y), the root with a positive real part.
    Source: telegrapher's equations, the propagation constant."""
    g = np.sqrt(np.asarray(z_ohm_per_m) * np.asarray(y_s_per_m))
    return np.where(g.real < 0, -g, g)


def characteristic_impedance_ohm(*, z_ohm_per_m, y_s_per_m):
    """Zc = sqrt(Z / Y), the root with a positive real part.
    Source: telegrapher's equations, the characteristic impedance."""
    zc = np.sqrt(np.asarray(z_ohm_per_m) / np.asarray(y_s_per_m))
    return np.where(zc.real < 0, -zc, zc)


def line_abcd(*, gamma_per_m, zc_ohm, length_m):
    """ABCD matrix of a uniform line, shape (..., 2, 2):
    [[cosh gl, Zc sinh gl], [sinh gl / Zc, cosh gl]].
    Source: Pozar, Microwave Engineering, section "The ABCD matrix"
    (transmission line section)."""
    gl = np.asarray(gamma_per_m) * length_m
    ch, sh = np.cosh(gl), np.sinh(gl)
    return np.stack([np.stack([ch, zc_ohm * sh], -1), np.stack([sh / zc_ohm, ch], -1)], -2)


def s21_from_abcd(*, abcd, z_ref_ohm):
    """S21 of a two-port between equal real references:
    S21 = 2 / (A + B/Z0 + C Z0 + D).
    Source: Pozar, Microwave Engineering, section "The ABCD matrix"
    (conversion to scattering parameters)."""
    a, b = abcd[..., 0, 0], abcd[..., 0, 1]
    c, d = abcd[..., 1, 0], abcd[..., 1, 1]
    return 2.0 / (a + b / z_ref_ohm + c * z_ref_ohm + d)


def segment_abcd(*, f_hz, segment, f_ref_hz):
    """ABCD of one segment (a dict with length_m, rdc_ohm_per_m,
    rs_ohm_per_m_rthz, l_h_per_m, c_f_per_m, tan_delta); at f = 0 the line
    is its DC resistance in series. A missing key raises KeyError."""
    f = np.asarray(f_hz, dtype=float)
    for key in ("length_m", "rdc_ohm_per_m", "rs_ohm_per_m_rthz", "l_h_per_m",
                "c_f_per_m", "tan_delta"):
        v = segment[key]
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
            raise ValueError(f"segment {segment.get('name', '?')}: {key} = {v!r} is not a number")
    fp = np.where(f > 0, f, 1.0)
    z = series_impedance_ohm_per_m(f_hz=fp, rdc_ohm_per_m=segment["rdc_ohm_per_m"],
                                   rs_ohm_per_m_rthz=segment["rs_ohm_per_m_rthz"],
                                   l_h_per_m=segment["l_h_per_m"])
    y = shunt_admittance_s_per_m(f_hz=fp, c_f_per_m=segment["c_f_per_m"],
                                 tan_delta=segment["tan_delta"], f_ref_hz=f_ref_hz)
    m = line_abcd(gamma_per_m=propagation_constant_per_m(z_ohm_per_m=z, y_s_per_m=y),
                  zc_ohm=characteristic_impedance_ohm(z_ohm_per_m=z, y_s_per_m=y),
                  length_m=segment["length_m"])
    dc = np.array([[1.0, segment["rdc_ohm_per_m"] * segment["length_m"]], [0.0, 1.0]])
    return np.where((f > 0)[..., None, None], m, dc)


def channel_s21(*, f_hz, segments, z_ref_ohm, f_ref_hz):
    """S21 of the segments in cascade (ABCD product) between z_ref ends.
    For the uncoupled pair this is SDD21 between 2 z_ref differential ends.
    Source: Pozar, Microwave Engineering, section "The ABCD matrix"
    (cascade of two-ports)."""
    f = np.asarray(f_hz, dtype=float)
    if f.size and (not np.all(np.isfinite(f)) or np.any(f < 0)):
        raise ValueError("f_hz must be finite and not negative")
    if not segments:
        raise ValueError("no segments")
    m = None
    for seg in segments:
        s = segment_abcd(f_hz=f, segment=seg, f_ref_hz=f_ref_hz)
        m = s if m is None else m @ s
    return s21_from_abcd(abcd=m, z_ref_ohm=z_ref_ohm)


def sdd21(*, f_hz):
    """SDD21 of this project's channel (its constants above) between 100 ohm
    differential (50 ohm single-ended) ends: the single-ended S21 of one
    line, the pair being uncoupled."""
    return channel_s21(f_hz=f_hz, segments=SEGMENTS, z_ref_ohm=Z_REF_OHM,
                       f_ref_hz=DIELECTRIC_F_REF_HZ)


def loss_db(*, s21):
    """Insertion loss in dB, a positive number: -20 log10 |S21|."""
    return -20.0 * np.log10(np.abs(s21))


def lossless_delay_s(*, segments):
    """Delay of the segments without loss, sum of length sqrt(L C).
    Source: telegrapher's equations (phase velocity 1/sqrt(LC))."""
    return float(sum(s["length_m"] * math.sqrt(s["l_h_per_m"] * s["c_f_per_m"])
                     for s in segments))


# ------------------------------------------------------------ pulse response
def trapezoid_pulse_v(*, t_s, t_start_s, width_s, edge_s, height_v):
    """A pulse of width_s between its 50 % points, with linear 0-100 % edges
    of edge_s: rises from t_start_s, falls from t_start_s + width_s."""
    if not edge_s > 0 or not width_s > edge_s:
        raise ValueError("need 0 < edge_s < width_s")
    t = np.asarray(t_s, dtype=float)
    up = np.clip((t - t_start_s) / edge_s, 0.0, 1.0)
    down = np.clip((t - t_start_s - width_s) / edge_s, 0.0, 1.0)
    return height_v * (up - down)


def pulse_response_v(*, s21, dt_s, n_points, t_start_s, width_s, edge_s, emf_v, delay_s,
                     lead_s):
    """Response at the far end of the channel to a trapezoid pulse of EMF
    emf_v behind z_ref (the source's open-circuit voltage): v = IFFT(S21 X/2).
    s21 is a callable of f_hz. The known delay_s is taken out of S21 before
    the inverse FFT (so the response sits inside the window) and put back in
    the time axis; lead_s of the (periodic) window's end is shown before
    delay_s, so the axis starts at delay_s - lead_s. Returns (t_s, v).
    Source: Hall and Heck, Advanced Signal
    Integrity for High-Speed Digital Designs, section "Pulse response" (the
    inverse FFT of the transfer function times the input's spectrum)."""
    if n_points < 16 or dt_s <= 0:
        raise ValueError("need n_points >= 16 and dt_s > 0")
    t = np.arange(n_points) * dt_s
    x = trapezoid_pulse_v(t_s=t, t_start_s=t_start_s, width_s=width_s, edge_s=edge_s,
                          height_v=emf_v)
    f = np.fft.rfftfreq(n_points, dt_s)
    h = np.asarray(s21(f)) * np.exp(2j * np.pi * f * delay_s)
    v = np.fft.irfft(0.5 * h * np.fft.rfft(x), n_points)
    lead = int(round(lead_s / dt_s))
    if not 0 <= lead < n_points // 2:
        raise ValueError("lead_s must be within half the window")
    return t + delay_s - lead * dt_s, np.roll(v, lead)


# ------------------------------------------------------------ the SPICE ladder
def foster_rl_ohm(*, f_hz, r_ohm, f_corner_hz):
    """Impedance of a resistor R in parallel with an inductor L = R / w_c:
    Z = R (j f/fc) / (1 + j f/fc). Its real part rises from 0 to R about
    fc; a set of them with spread corners makes R ~ sqrt(f) or ~ f.
    Source: Johnson and Graham, High-Speed Signal Propagation, section
    "Skin effect" (ladder models of skin-effect impedance)."""
    s = 1j * np.asarray(f_hz, dtype=float) / f_corner_hz
    return r_ohm * s / (1.0 + s)


def _nnls_partial(a, b, free):
    """Least squares a x = b with x >= 0 except the columns in FREE: drop
    the most negative constrained column until none is negative."""
    active = list(range(a.shape[1]))
    while True:
        x_act, *_ = np.linalg.lstsq(a[:, active], b, rcond=None)
        neg = [(x_act[i], c) for i, c in enumerate(active) if c not in free and x_act[i] < 0]
        if not neg:
            x = np.zeros(a.shape[1])
            x[active] = x_act
            return x
        active.remove(min(neg)[1])


def ladder_section_impedance_ohm(*, f_hz, ladder):
    """Series impedance of one full ladder section: R0 + j w L0 + the
    parallel R-L branches."""
    f = np.asarray(f_hz, dtype=float)
    z = ladder["r0_ohm"] + 2j * np.pi * f * ladder["l0_h"]
    for r, fc in zip(ladder["branch_r_ohm"], ladder["branch_f_hz"]):
        z = z + foster_rl_ohm(f_hz=f, r_ohm=r, f_corner_hz=fc)
    return z


def ladder_section_admittance_s(*, f_hz, ladder):
    """Shunt admittance of one ladder section: j w C0 + the series R-C
    branches, each the dual of a series R-L branch (R' = Z0^2/R,
    C' = L/Z0^2), so that Y = (Z - R0) / Z0^2."""
    f = np.asarray(f_hz, dtype=float)
    z0 = ladder["z0_ohm"]
    y = 2j * np.pi * f * ladder["l0_h"] / z0 ** 2
    for r, fc in zip(ladder["branch_r_ohm"], ladder["branch_f_hz"]):
        y = y + foster_rl_ohm(f_hz=f, r_ohm=r, f_corner_hz=fc) / z0 ** 2
    return y


def ladder_abcd(*, f_hz, ladder):
    """ABCD of the ladder (N T-sections: Z/2, Y, Z/2) and the lossless T
    line behind it. Source: Pozar, Microwave Engineering, section "The ABCD
    matrix" (series impedance, shunt admittance, lossless line, cascade)."""
    f = np.asarray(f_hz, dtype=float)
    z = ladder_section_impedance_ohm(f_hz=f, ladder=ladder)
    y = ladder_section_admittance_s(f_hz=f, ladder=ladder)
    one, zero = np.ones_like(z), np.zeros_like(z)
    half_z = np.stack([np.stack([one, z / 2], -1), np.stack([zero, one], -1)], -2)
    shunt = np.stack([np.stack([one, zero], -1), np.stack([y, one], -1)], -2)
    sec = half_z @ shunt @ half_z
    m = np.broadcast_to(np.eye(2, dtype=complex), sec.shape).copy()
    for _ in range(ladder["sections"]):
        m = m @ sec
    theta = 2 * np.pi * f * ladder["tline_delay_s"]
    zt = ladder["tline_z0_ohm"]
    tl = np.stack([np.stack([np.cos(theta) + 0j, 1j * zt * np.sin(theta)], -1),
                   np.stack([1j * np.sin(theta) / zt, np.cos(theta) + 0j], -1)], -2)
    return m @ tl


def ladder_s21(*, f_hz, ladder):
    """S21 of the ladder plus T line between the ladder's z0 ends."""
    return s21_from_abcd(abcd=ladder_abcd(f_hz=f_hz, ladder=ladder), z_ref_ohm=ladder["z0_ohm"])


def _log_s21(s21):
    """ln S21 with its phase unwrapped along the frequency axis."""
    return np.log(np.abs(s21)) + 1j * np.unwrap(np.angle(s21))


def ladder_fit(*, segments, z_ref_ohm, f_ref_hz, sections, branch_f_hz, ladder_delay_s,
               fit_f_hz, fit_points, iterations):
    """Element values of the ladder whose S21 matches the model's.

    Wanted per section (an image-matched T section transmits e^-g with
    g = 2 asinh(x/2), x = Z/Z0): Z = 2 Z0 sinh(G/(2N)), G = -ln S21 of the
    model with the T line's delay taken out. R0 is fixed by DC
    (N R0 = the channel's DC resistance); L0 by the delay left in the ladder;
    the branch resistances are fitted by least squares (non-negative), and
    the fit is repeated against the exact ABCD of the ladder so that the
    terminations and the lumping are corrected for. Source: Hall and Heck,
    Advanced Signal Integrity for High-Speed Digital Designs, section
    "Distortionless line" (R/L = G/C keeps Zc real and constant)."""
    f = np.logspace(np.log10(fit_f_hz[0]), np.log10(fit_f_hz[1]), fit_points)
    n = int(sections)
    s_model = channel_s21(f_hz=f, segments=segments, z_ref_ohm=z_ref_ohm, f_ref_hz=f_ref_hz)
    rdc = sum(s["rdc_ohm_per_m"] * s["length_m"] for s in segments)
    tau0 = lossless_delay_s(segments=segments)
    w = 2 * np.pi * f
    branch_f = np.asarray(branch_f_hz, dtype=float)
    basis = np.stack([foster_rl_ohm(f_hz=f, r_ohm=1.0, f_corner_hz=fc) for fc in branch_f], 1)

    def fit(target_z, with_l):
        cols = ([1j * w] if with_l else []) + [basis[:, k] for k in range(basis.shape[1])]
        a = np.stack(cols, 1)
        x = _nnls_partial(np.vstack([a.real, a.imag]),
                          np.concatenate([target_z.real, target_z.imag]),
                          free={0} if with_l else set())
        return (x[0], x[1:]) if with_l else (0.0, x)

    # First pass: find the linear phase (delay) the ladder would need and
    # move it to the T line, leaving ladder_delay_s in the ladder.
    r0 = rdc / n
    g_target = -_log_s21(s_model * np.exp(1j * w * tau0))
    z_target = 2 * z_ref_ohm * np.sinh(g_target / (2 * n)) - r0
    l_lin, _ = fit(z_target, True)
    tline_delay = tau0 + n * l_lin / z_ref_ohm - ladder_delay_s
    if tline_delay <= 0:
        raise ValueError("the T line's delay came out negative")
    l0 = z_ref_ohm * ladder_delay_s / n
    ladder = {"sections": n, "z0_ohm": z_ref_ohm, "r0_ohm": r0, "l0_h": l0,
              "branch_f_hz": [float(x) for x in branch_f], "branch_r_ohm": None,
              "tline_z0_ohm": z_ref_ohm, "tline_delay_s": tline_delay}
    g_model = -_log_s21(s_model * np.exp(1j * w * tline_delay))
    g_fit = g_model.copy()
    for _ in range(max(1, int(iterations))):
        z_target = 2 * z_ref_ohm * np.sinh(g_fit / (2 * n)) - r0 - 1j * w * l0
        _, rb = fit(z_target, False)
        ladder["branch_r_ohm"] = [float(x) for x in rb]
        s_lad = ladder_s21(f_hz=f, ladder=ladder)
        g_lad = -_log_s21(s_lad * np.exp(1j * w * tline_delay))
        g_fit = g_fit + (g_model - g_lad)
    return ladder


def _spice_num(x):
    return f"{x:.6e}"


def ladder_netlist(*, ladder, command, info_lines):
    """The SPICE subcircuit `channel in_p in_n out_p out_n vss`: one ladder
    and T line for each leg of the pair (uncoupled). info_lines (figures of
    the model) go into the header."""
    n = ladder["sections"]
    z0 = ladder["z0_ohm"]
    rb, fb = ladder["branch_r_ohm"], ladder["branch_f_hz"]
    keep = [k for k, r in enumerate(rb) if r > 0]
    lines = [
        "* channel: GENERATED FILE, do not edit. Made by",
        f"*   {command}",
        "* from the Python model model/channel.py (its constants and ladder_fit).",
        "*",
        "* The project's own channel model (not part of the IP): an organic",
        "* package route plus a short board route, one uncoupled line per leg",
        "* of the differential pair, 50 ohm single-ended (100 ohm differential).",
        "* Each leg: a lumped RLGC ladder that carries the loss (delay taken out)",
        "* and a lossless T line behind it that carries the delay:",
        "*",
        "*   in -[Z/2]-+-[Z]-+- ... -+-[Z/2]- mid ==T(Z0, TD)== out",
        "*             Y     Y       Y",
        "*            vss   vss     vss",
        "*",
        "*   Z = R0 + L0 + sum of (Rk || Lk)     skin effect: R rising ~sqrt(f), ~f",
        "*   Y = C0 + sum of (Rk' + Ck')         conductance rising with f",
        "*   Rk' = Z0^2/Rk, Ck' = Lk/Z0^2, C0 = L0/Z0^2: R/L = G/C in every",
        "*   section (distortionless condition), so the ladder stays matched.",
        "*",
        "* ports: in_p:I in_n:I out_p:O out_n:O vss:B",
        f"* sections {n}, ladder delay {n * ladder['l0_h'] / z0 * 1e12:.3g} ps, "
        f"T line {ladder['tline_delay_s'] * 1e12:.2f} ps at {ladder['tline_z0_ohm']:g} ohm, "
        f"DC resistance {n * ladder['r0_ohm']:.4g} ohm per leg",
        *[f"* {ln}" for ln in info_lines],
        "* the channel is the same at every corner: no rscale/cscale here.",
        "*",
        ".subckt channel in_p in_n out_p out_n vss",
    ]
    for leg in ("p", "n"):
        lines.append(f"* ---- leg {leg}")
        shunt_nodes = [f"s{leg}{i}" for i in range(1, n + 1)]
        # series positions: half, full x (n-1), half
        chain = [f"in_{leg}"] + shunt_nodes + [f"mid_{leg}"]
        for pos in range(n + 1):
            scale = 0.5 if pos in (0, n) else 1.0
            a, b = chain[pos], chain[pos + 1]
            tag = f"{leg}{pos}"
            nodes = [a] + [f"z{tag}_{k}" for k in range(len(keep) + 1)] + [b]
            lines.append(f"R0_{tag} {nodes[0]} {nodes[1]} {_spice_num(scale * ladder['r0_ohm'])}")
            for j, k in enumerate(keep):
                r = scale * rb[k]
                lval = r / (2 * np.pi * fb[k])
                lines.append(f"Rb{k}_{tag} {nodes[j + 1]} {nodes[j + 2]} {_spice_num(r)}")
                lines.append(f"Lb{k}_{tag} {nodes[j + 1]} {nodes[j + 2]} {_spice_num(lval)}")
            lines.append(f"L0_{tag} {nodes[-2]} {nodes[-1]} {_spice_num(scale * ladder['l0_h'])}")
        for i, node in enumerate(shunt_nodes, start=1):
            tag = f"{leg}{i}"
            lines.append(f"C0_{tag} {node} vss {_spice_num(ladder['l0_h'] / z0 ** 2)}")
            for k in keep:
                rp = z0 ** 2 / rb[k]
                cp = rb[k] / (2 * np.pi * fb[k]) / z0 ** 2
                lines.append(f"Rg{k}_{tag} {node} g{tag}_{k} {_spice_num(rp)}")
                lines.append(f"Cg{k}_{tag} g{tag}_{k} vss {_spice_num(cp)}")
        lines.append(f"Tdelay_{leg} mid_{leg} vss out_{leg} vss z0={ladder['tline_z0_ohm']:g} "
                     f"td={_spice_num(ladder['tline_delay_s'])} rel=10")
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ config
def channel_config(*, path):
    """The [channel] table of a system.toml (config/system.toml); raises
    KeyError when a key is missing and ValueError when it is not a number."""
    with open(path, "rb") as fh:
        ch = tomllib.load(fh)["channel"]
    for key in ("loss_db_at_4ghz", "c_pad_f"):
        v = ch[key]
        if not isinstance(v, (int, float)) or isinstance(v, bool):
            raise ValueError(f"[channel] {key} = {v!r} is not a number")
    return ch


def default_ladder():
    """The ladder for this project's channel (the constants above)."""
    return ladder_fit(segments=SEGMENTS, z_ref_ohm=Z_REF_OHM, f_ref_hz=DIELECTRIC_F_REF_HZ,
                      sections=LADDER_SECTIONS, branch_f_hz=LADDER_BRANCH_F_HZ,
                      ladder_delay_s=LADDER_DELAY_S, fit_f_hz=LADDER_FIT_F_HZ,
                      fit_points=LADDER_FIT_POINTS, iterations=LADDER_FIT_ITERATIONS)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="the channel model; writes its SPICE ladder")
    ap.add_argument("--write", metavar="FILE", help="write the SPICE subcircuit to FILE")
    args = ap.parse_args(argv)
    ch = channel_config(path=ROOT / "config" / "system.toml")
    loss4 = float(loss_db(s21=sdd21(f_hz=np.array([4e9])))[0])
    print(f"model loss at 4 GHz = {loss4:.3f} dB (specification's channel_loss: "
          f"min {ch['loss_db_at_4ghz']:g} dB)")
    if loss4 < ch["loss_db_at_4ghz"]:
        print("the model's loss at 4 GHz is below [channel] loss_db_at_4ghz", file=sys.stderr)
        return 1
    lad = default_ladder()
    f = np.logspace(7, np.log10(16e9), 200)
    err = np.max(np.abs(loss_db(s21=ladder_s21(f_hz=f, ladder=lad)) - loss_db(s21=sdd21(f_hz=f))))
    print(f"model delay = {lossless_delay_s(segments=SEGMENTS) * 1e12:.2f} ps (lossless), "
          f"T line {lad['tline_delay_s'] * 1e12:.2f} ps")
    print(f"ladder fit: largest |S21| difference to 16 GHz = {err:.4f} dB (Python ABCD)")
    with open(ROOT / "config" / "system.toml", "rb") as fh:
        cfg = tomllib.load(fh)
    ui_s, edge_s = float(cfg["link"]["ui_s"]), float(cfg["tx"]["edge_s"])
    tau = lossless_delay_s(segments=SEGMENTS)
    t, v = pulse_response_v(s21=lambda x: sdd21(f_hz=x), dt_s=0.25e-12, n_points=2 ** 16,
                            t_start_s=0.0, width_s=ui_s, edge_s=edge_s, emf_v=2.0,
                            delay_s=tau, lead_s=0.0)
    t_peak = float(t[np.argmax(v)]) - (edge_s + ui_s) / 2
    info = [f"model (model/channel.py): loss {loss4:.3f} dB at 4 GHz, lossless delay "
            f"{tau * 1e12:.2f} ps;",
            f"1-UI pulse ({ui_s * 1e12:g} ps, {edge_s * 1e12:g} ps edges): peak {t_peak * 1e12:.1f} ps "
            f"after the input pulse's centre, {v.max():.3f} of the launched height."]
    print("\n".join(info))
    if args.write:
        text = ladder_netlist(ladder=lad, command=f"python3 -m model.channel --write {args.write}",
                              info_lines=info)
        Path(args.write).write_text(text)
        print(f"wrote {args.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

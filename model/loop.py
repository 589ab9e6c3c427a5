"""PLL loop-filter design for the uslock CDR: damping, natural frequency,
jitter peaking and the floating R + C (+ C2) filter.

The method is that of "An integrated CMOS optical receiver with clock and
data recovery circuit", section 4.2.1.3 (Loop Filter, equations 4.23 to
4.34): choose the damping from the allowed jitter peaking, then the filter
time constant tau2 = R*C = 2*zeta^2/Zw with Zw = zeta*omega_n. Here the
detector drives a charge pump (a perfect integrator, open-loop DC gain K ->
infinity in equation 4.23), so omega_n follows from the pump current, the
capacitor and the VCO gain, and the standard charge-pump relations close the
design (they are marked as such below).

Every argument carries its unit in its name; no argument has a default.
Run `python -m model.loop` for the design point that circuits/lpf.sp holds.
"""
from __future__ import annotations

import math

import numpy as np


def jitter_transfer(*, omega_rad_s, omega_n_rad_s, zeta, k_open_rad_s):
    """Equation 4.23, section 4.2.1.3 of "An integrated CMOS optical receiver
    with clock and data recovery circuit": H(jw) of a CDR with a lead-lag
    filter; k_open_rad_s is the open-loop gain K (use math.inf for a charge
    pump)."""
    w = np.asarray(omega_rad_s, dtype=float)
    a = 2 * zeta * omega_n_rad_s - (0.0 if math.isinf(k_open_rad_s)
                                    else omega_n_rad_s ** 2 / k_open_rad_s)
    return (omega_n_rad_s ** 2 + 1j * a * w) / (omega_n_rad_s ** 2 - w ** 2
                                                 + 2j * zeta * omega_n_rad_s * w)


def jitter_transfer_mag(*, omega_rad_s, zw_rad_s, zeta):
    """Equation 4.24 (same section): |H(jw)| with Zw = zeta*omega_n, large K."""
    w = np.asarray(omega_rad_s, dtype=float)
    wn2 = (zw_rad_s / zeta) ** 2
    return np.sqrt((wn2 ** 2 + 4 * zw_rad_s ** 2 * w ** 2)
                   / ((wn2 - w ** 2) ** 2 + 4 * zw_rad_s ** 2 * w ** 2))


def peaking_at_omega_n_db(*, zeta):
    """Equation 4.25 (same section): |H(j omega_n)| = sqrt(1 + 1/(4 zeta^2)),
    in dB."""
    return 20 * math.log10(math.sqrt(1 + 1 / (4 * zeta ** 2)))


def zeta_for_peaking(*, peaking_db):
    """Equation 4.26 (same section), inverted from 4.25: the least damping
    whose peaking at omega_n is peaking_db (0.1 dB gives ~2.4; the document
    rounds its bound to zeta >= 4)."""
    g2 = 10 ** (2 * peaking_db / 20)
    return math.sqrt(1 / (4 * (g2 - 1)))


def tau2_s(*, zeta, zw_rad_s):
    """Equation 4.28 (same section): tau2 = C*R2 = 2 zeta^2 / Zw."""
    return 2 * zeta ** 2 / zw_rad_s


def pull_in_rad_s(*, zw_rad_s, tau1_over_tau2):
    """Equation 4.29 (same section): Omega_p = 2 Zw sqrt(2 (tau1/tau2 + 1))."""
    return 2 * zw_rad_s * math.sqrt(2 * (tau1_over_tau2 + 1))


def k_capture_from_ratio_rad_s(*, zw_rad_s, tau1_over_tau2):
    """Equation 4.30 (same section): Kcr = 2 Zw (tau1/tau2 + 1)."""
    return 2 * zw_rad_s * (tau1_over_tau2 + 1)


def open_loop_gain(*, kpd_a_per_rad, kvco_rad_s_per_v):
    """Equation 4.31 (same section): K = K_PD * K_fine. With a charge pump
    K_PD is in A/rad and K is in A/(V s) (= F/s^2): it is divided by the
    filter capacitance in omega_n (below)."""
    return kpd_a_per_rad * kvco_rad_s_per_v


def k_capture_from_range(*, k_open, phase_range_rad):
    """Equation 4.32 (same section): Kcr = K * (phase range); the document's
    range is +-40 degrees, 2 pi / 9."""
    return k_open * phase_range_rad


def tau1_over_tau2(*, k_open_rad_s, zw_rad_s, phase_range_rad):
    """Equation 4.33 (same section): 4.30 equated with 4.32 gives the ratio
    of the filter time constants of a lead-lag (passive) loop."""
    return k_open_rad_s * phase_range_rad / (2 * zw_rad_s) - 1


def tau1_s(*, tau2_s_value, ratio):
    """Equation 4.34 (same section): tau1 = C (R1 + R2) = ratio * tau2."""
    return ratio * tau2_s_value


# ---- charge-pump relations (standard type-II loop; not in the section) ----

def hogge_pd_gain_a_per_rad(*, i_up_a, transition_density, ui_per_rad):
    """Average differential pump current per radian of ring phase for the
    half-rate Hogge detector and circuits/cp.sp: i = Iup * D * e_UI (err is
    0.5 UI + e wide, ref 1 UI, err weighted twice ref), and one UI is pi
    radians of the half-rate clock (ui_per_rad = 1/pi)."""
    return i_up_a * transition_density * ui_per_rad


def omega_n_rad_s(*, k_open_a_per_v_s, c_f):
    """Charge-pump loop: omega_n = sqrt(K_PD K_VCO / C)."""
    return math.sqrt(k_open_a_per_v_s / c_f)


def r_for_zeta_ohm(*, zeta, omega_n_rad_s_value, c_f):
    """Charge-pump loop: zeta = R C omega_n / 2 (this is equation 4.28's
    tau2 = 2 zeta / omega_n), so R = 2 zeta / (omega_n C)."""
    return 2 * zeta / (omega_n_rad_s_value * c_f)


def bandwidth_3db_hz(*, omega_n_rad_s_value, zeta):
    """-3 dB frequency of the type-II jitter transfer (4.23 with K -> inf)."""
    b = 1 + 2 * zeta ** 2
    return omega_n_rad_s_value * math.sqrt(b + math.sqrt(b * b + 1)) / (2 * math.pi)


def c2_for_pole_f(*, r_ohm, pole_hz):
    """The ripple capacitor C2 across the filter: its pole 1/(2 pi R C2)."""
    return 1 / (2 * math.pi * r_ohm * pole_hz)


def phase_settle_s(*, omega_n_rad_s_value, zeta, error_fraction):
    """Phase-step settling of the type-II loop to error_fraction, taken on
    its slow real pole for zeta > 1 (envelope exp(-p t)), else on zeta*wn."""
    if zeta > 1:
        p = omega_n_rad_s_value * (zeta - math.sqrt(zeta ** 2 - 1))
    else:
        p = zeta * omega_n_rad_s_value
    return math.log(1 / error_fraction) / p


def cpdac_full_scale_a(*, i_up_a, transition_density, phase_ui):
    """The offset-DAC current that the PLL pump balances at phase_ui of
    phase error: i = Iup * D * e_UI."""
    return i_up_a * transition_density * phase_ui


def design(*, i_up_a, kvco_hz_per_v, transition_density, c_f, zeta, c2_over_c):
    """The loop that circuits/lpf.sp holds, from the pump, VCO and choices."""
    kpd = hogge_pd_gain_a_per_rad(i_up_a=i_up_a, transition_density=transition_density,
                                  ui_per_rad=1 / math.pi)
    k = open_loop_gain(kpd_a_per_rad=kpd, kvco_rad_s_per_v=2 * math.pi * kvco_hz_per_v)
    wn = omega_n_rad_s(k_open_a_per_v_s=k, c_f=c_f)
    r = r_for_zeta_ohm(zeta=zeta, omega_n_rad_s_value=wn, c_f=c_f)
    return {
        "kpd_a_per_rad": kpd, "k_a_per_v_s": k, "c_f": c_f, "r_ohm": r,
        "c2_f": c_f * c2_over_c, "zeta": zeta,
        "fn_hz": wn / (2 * math.pi),
        "tau2_s": tau2_s(zeta=zeta, zw_rad_s=zeta * wn),
        "f3db_hz": bandwidth_3db_hz(omega_n_rad_s_value=wn, zeta=zeta),
        "peaking_db": peaking_at_omega_n_db(zeta=zeta),
        "c2_pole_hz": 1 / (2 * math.pi * r * c_f * c2_over_c),
        "settle_1pct_s": phase_settle_s(omega_n_rad_s_value=wn, zeta=zeta,
                                        error_fraction=0.01),
        "cpdac_fs_a": cpdac_full_scale_a(i_up_a=i_up_a,
                                         transition_density=transition_density,
                                         phase_ui=0.3),
    }


# The design point: circuits/cp.sp PLL weights nup=2 ndn=1, whose effective
# up current is 15.7 uA (schematic, tt: benches/loop.py --corner tt,
# cp_iup_eff_ua); the ring's Kvco as estimated before its bench
# (4 GHz * 0.2 / 0.4 V).
DESIGN = dict(i_up_a=15.7e-6, kvco_hz_per_v=2e9, transition_density=0.5,
              c_f=5e-12, zeta=2.0, c2_over_c=1 / 100)

if __name__ == "__main__":
    for key, val in design(**DESIGN).items():
        print(f"{key} = {val:.4g}")

"""Channel bench: the SPICE ladder of the channel against its Python model.

Run as `python3 -m benches.channel` (signoff bench `channel`, no corners:
the channel is the bench's own passive model and is the same at every
corner; it runs at the corner signoff gives it, tt, whose header only sets
parameters that no element of the channel uses).

(a) ngspice ac of benches/channel_ladder.sp driven differentially through
    a 50 ohm source per leg into a 50 ohm load per leg:
    SDD21 = 2 (v(out_p) - v(out_n)) / (v(src_p) - v(src_n)).
    Prints loss_4ghz_db (specification's channel_loss row, min 8 dB) and,
    for information, ladder_fit_error_db (largest |SDD21| difference from
    the model up to 16 GHz, dB).
(b) ngspice tran of a 1-UI pulse (125 ps between 50 % points, the
    transmitter's 30 ps edges, EMF 1.2 V differential = 0.6 V launched into
    a matched load) through the same terminations, compared with the
    inverse FFT of the model's S21 times the same pulse's spectrum, both on
    the same time axis (the model's known lossless delay is taken out before
    the inverse FFT and put back after). Prints pulse_error_pct: the largest
    absolute difference over the run, as a share of the model pulse's peak
    (specification's channel_pulse row, max 5 %); pulse_peak_mv and
    delay_ps for information.

Every failure raises BenchError (non-zero exit).
"""
from __future__ import annotations

import sys
import time
from pathlib import Path

import numpy as np

from benches.common import (ROOT, BenchError, corner, figure, header_text, read_wrdata,
                            run_dir, run_ngspice, system)
from model import channel as chm

LADDER = ROOT / "benches" / "channel_ladder.sp"
LEG_OHM_KEY = "leg_ohm"
AC_F_START_HZ = 10e6
AC_F_STOP_HZ = 20e9
AC_POINTS_PER_DECADE = 100
LOSS_F_HZ = 4e9
FIT_CHECK_F_HZ = 16e9
PULSE_T_START_S = 50e-12
PULSE_TAIL_S = 3e-9
MODEL_DT_S = 0.25e-12
MODEL_POINTS = 2 ** 16


def _terminations(leg_ohm: float) -> str:
    return (f"Rsrc_p src_p in_p {leg_ohm:g}\nRsrc_n src_n in_n {leg_ohm:g}\n"
            "Xchannel in_p in_n out_p out_n 0 channel\n"
            f"Rload_p out_p 0 {leg_ohm:g}\nRload_n out_n 0 {leg_ohm:g}\n")


def ac_deck(*, subckt_text: str, header: str, leg_ohm: float, f_start_hz: float,
            f_stop_hz: float, points_per_decade: int) -> str:
    """Deck: SDD21 of subckt `channel` between leg_ohm source and load legs."""
    return (
        "* channel ac: SDD21 of the channel's ladder between 50 ohm legs "
        "(specification's channel_loss row)\n" + header + "\n" + subckt_text + "\n"
        "Vsrc_p src_p 0 dc 0 ac 0.5\nVsrc_n src_n 0 dc 0 ac 0.5 180\n"
        + _terminations(leg_ohm) +
        ".control\n"
        f"ac dec {points_per_decade:d} {f_start_hz:g} {f_stop_hz:g}\n"
        "let sdd21 = 2*(v(out_p)-v(out_n))/(v(src_p)-v(src_n))\n"
        "let sdd21_re = real(sdd21)\nlet sdd21_im = imag(sdd21)\n"
        "wrdata channel_ac.txt sdd21_re sdd21_im\n"
        "echo USLOCK_DONE\n.endc\n.end\n")


def run_ac(*, subckt_text: str, folder: Path, leg_ohm: float, f_start_hz: float,
           f_stop_hz: float, points_per_decade: int):
    """Run the ac deck; returns (f_hz, sdd21 complex)."""
    deck = ac_deck(subckt_text=subckt_text, header=header_text(corner()), leg_ohm=leg_ohm,
                   f_start_hz=f_start_hz, f_stop_hz=f_stop_hz,
                   points_per_decade=points_per_decade)
    run_ngspice(deck, folder, "channel_ac")
    d = read_wrdata(folder / "channel_ac.txt", 2)
    f, s = d[:, 0], d[:, 1] + 1j * d[:, 2]
    if f.size < 2 or not np.all(np.isfinite(s)) or not np.all(np.diff(f) > 0):
        raise BenchError("channel ac: no usable sweep in channel_ac.txt")
    return f, s


def loss_db_at(*, f_hz, s21, at_hz: float) -> float:
    """Insertion loss (positive dB) at at_hz, interpolated linearly in dB
    against log f. Raises when at_hz lies outside the sweep or a value is
    not finite."""
    f = np.asarray(f_hz, dtype=float)
    s = np.asarray(s21)
    if f.size < 2 or f.shape != s.shape or not np.all(np.isfinite(f)) or not np.all(np.isfinite(s)):
        raise BenchError("loss: need matching finite frequency and S21 arrays")
    if not np.all(np.diff(f) > 0):
        raise BenchError("loss: frequencies must rise")
    if not f[0] <= at_hz <= f[-1]:
        raise BenchError(f"loss: {at_hz:g} Hz is outside the sweep {f[0]:g}..{f[-1]:g} Hz")
    if np.any(np.abs(s) == 0):
        raise BenchError("loss: |S21| is zero")
    db = -20.0 * np.log10(np.abs(s))
    return float(np.interp(np.log10(at_hz), np.log10(f), db))


def pulse_pwl(*, t_start_s: float, width_s: float, edge_s: float, height_v: float) -> str:
    """PWL points of chm.trapezoid_pulse_v's pulse."""
    pts = [(0.0, 0.0), (t_start_s, 0.0), (t_start_s + edge_s, height_v),
           (t_start_s + width_s, height_v), (t_start_s + width_s + edge_s, 0.0)]
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in pts)


def tran_deck(*, subckt_text: str, header: str, leg_ohm: float, t_start_s: float,
              width_s: float, edge_s: float, emf_v: float, t_stop_s: float,
              t_step_s: float) -> str:
    """Deck: a differential 1-UI pulse of EMF emf_v (emf_v/2 per leg)
    through leg_ohm source legs, the channel, and leg_ohm loads."""
    p = pulse_pwl(t_start_s=t_start_s, width_s=width_s, edge_s=edge_s, height_v=emf_v / 2)
    n = pulse_pwl(t_start_s=t_start_s, width_s=width_s, edge_s=edge_s, height_v=-emf_v / 2)
    return (
        "* channel tran: 1-UI pulse response of the channel's ladder between 50 ohm legs "
        "(specification's channel_pulse row)\n" + header + "\n" + subckt_text + "\n"
        f"Vsrc_p src_p 0 pwl({p})\nVsrc_n src_n 0 pwl({n})\n"
        + _terminations(leg_ohm) +
        ".control\n"
        f"tran {t_step_s:g} {t_stop_s:g} 0 {t_step_s:g}\n"
        "let vout = v(out_p)-v(out_n)\nlet vsrc = v(src_p)-v(src_n)\n"
        "wrdata channel_tran.txt vout vsrc\n"
        "echo USLOCK_DONE\n.endc\n.end\n")


def pulse_error_pct(*, t_s, v_v, t_model_s, v_model_v) -> float:
    """Largest |v - v_model| over the times t_s (the model interpolated onto
    them), in % of the model pulse's peak |v_model| over the same span.
    Raises when the model does not cover the span or its peak is zero."""
    t = np.asarray(t_s, dtype=float)
    v = np.asarray(v_v, dtype=float)
    tm = np.asarray(t_model_s, dtype=float)
    vm = np.asarray(v_model_v, dtype=float)
    if t.size < 2 or t.shape != v.shape or tm.shape != vm.shape or tm.size < 2:
        raise BenchError("pulse error: mismatched or empty waveforms")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(vm))):
        raise BenchError("pulse error: a waveform value is not finite")
    if t[0] < tm[0] or t[-1] > tm[-1]:
        raise BenchError("pulse error: the model does not cover the simulated span")
    ref = np.interp(t, tm, vm)
    peak = np.max(np.abs(ref))
    if peak == 0:
        raise BenchError("pulse error: the model pulse is zero")
    return float(100.0 * np.max(np.abs(v - ref)) / peak)


def model_pulse(*, ui_s: float, edge_s: float, emf_v: float):
    """(t_s, v) of the model's pulse response (IFFT of its S21), same pulse
    as the tran deck, on the absolute time axis."""
    return chm.pulse_response_v(s21=lambda f: chm.sdd21(f_hz=f), dt_s=MODEL_DT_S,
                                n_points=MODEL_POINTS, t_start_s=PULSE_T_START_S,
                                width_s=ui_s, edge_s=edge_s, emf_v=emf_v,
                                delay_s=chm.lossless_delay_s(segments=chm.SEGMENTS),
                                lead_s=chm.lossless_delay_s(segments=chm.SEGMENTS))


def main() -> int:
    t0 = time.monotonic()
    sysc = system()
    ui_s = float(sysc["link"]["ui_s"])
    edge_s = float(sysc["tx"]["edge_s"])
    leg_ohm = float(sysc["tx"][LEG_OHM_KEY])
    emf_v = 2.0 * float(sysc["tx"]["launch_vppd"])
    t_step_s = float(sysc["sim"]["tstep_s"])
    if not LADDER.exists():
        raise BenchError(f"missing {LADDER.relative_to(ROOT)}: run python3 -m model.channel "
                         "--write benches/channel_ladder.sp")
    subckt = LADDER.read_text()
    folder = run_dir("channel")

    # (a) ac
    f, s = run_ac(subckt_text=subckt, folder=folder, leg_ohm=leg_ohm, f_start_hz=AC_F_START_HZ,
                  f_stop_hz=AC_F_STOP_HZ, points_per_decade=AC_POINTS_PER_DECADE)
    loss4 = loss_db_at(f_hz=f, s21=s, at_hz=LOSS_F_HZ)
    band = f <= FIT_CHECK_F_HZ
    fit_err = float(np.max(np.abs(chm.loss_db(s21=s[band])
                                  - chm.loss_db(s21=chm.sdd21(f_hz=f[band])))))
    model4 = float(chm.loss_db(s21=chm.sdd21(f_hz=np.array([LOSS_F_HZ])))[0])

    # (b) tran
    delay_s = chm.lossless_delay_s(segments=chm.SEGMENTS)
    t_stop = PULSE_T_START_S + delay_s + PULSE_TAIL_S
    deck = tran_deck(subckt_text=subckt, header=header_text(corner()), leg_ohm=leg_ohm,
                     t_start_s=PULSE_T_START_S, width_s=ui_s, edge_s=edge_s, emf_v=emf_v,
                     t_stop_s=t_stop, t_step_s=t_step_s)
    run_ngspice(deck, folder, "channel_tran")
    d = read_wrdata(folder / "channel_tran.txt", 2)
    t, v, vsrc = d[:, 0], d[:, 1], d[:, 2]
    if t[-1] < 0.99 * t_stop or np.max(np.abs(vsrc)) < 0.99 * emf_v:
        raise BenchError("channel tran: the run did not cover the pulse")
    tm, vm = model_pulse(ui_s=ui_s, edge_s=edge_s, emf_v=emf_v)
    err = pulse_error_pct(t_s=t, v_v=v, t_model_s=tm, v_model_v=vm)

    print(f"# channel: model loss at 4 GHz {model4:.3f} dB; ladder (ngspice ac) below")
    figure("loss_4ghz_db", loss4, "{:.4g}")
    figure("ladder_fit_error_db", fit_err, "{:.3g}")
    figure("pulse_error_pct", err, "{:.3g}")
    figure("pulse_peak_mv", 1e3 * float(np.max(v)), "{:.4g}")
    figure("delay_ps", 1e12 * delay_s, "{:.5g}")
    print(f"# channel bench took {time.monotonic() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

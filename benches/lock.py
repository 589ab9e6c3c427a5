"""A first model of the lane's phase loop: the ring phase at which the
half-rate Hogge detector's averaged output is zero (the lock phase).

The loop in lock holds each ck edge (rising and falling: the detector is
half rate) where the detector's net pump charge is zero. Two things set it:
- the delay from the transmitter to the limiting amplifier's output, taken
  modulo one UI from the data crossings of a short run of the lane itself
  (the loop held: pll_en = 0), so the loads are the lane's own;
- the detector's characteristic, net = 2*duty(err) - duty(ref) against the
  phase (data edge - ck rising edge) in UI, whose zero is the lock phase of
  the detector (benches/cml.py: pd_characteristic; about 0.5 UI for an ideal
  half-rate Hogge detector, after Savoj and Razavi's half-rate linear
  detector, as the reference receiver's phase detector section describes).
The ck rising edges at the detector's clock pins then sit at
    t_ck = t_data_edge_at_la - phase_zero_ui * UI   (modulo one UI).
"""
from __future__ import annotations

import numpy as np

from benches.common import BenchError


def circular_mean_ui(times_s, ui_s: float, t_ref_s: float = 0.0) -> float:
    """Mean phase of TIMES_S modulo UI_S, in UI in [0, 1), from T_REF_S
    (the circular mean, so crossings spread over a wrap average right)."""
    t = np.asarray(times_s, dtype=float)
    if t.size == 0 or not np.all(np.isfinite(t)):
        raise BenchError("circular_mean_ui: no finite times")
    ang = 2 * np.pi * (t - t_ref_s) / ui_s
    z = np.mean(np.exp(1j * ang))
    if abs(z) < 0.5:
        raise BenchError(f"circular_mean_ui: crossings spread over the UI (|mean| {abs(z):.2f})")
    return float((np.angle(z) / (2 * np.pi)) % 1.0)


def crossings(t, v, level: float = 0.0, direction: int = 0) -> np.ndarray:
    """Interpolated times where v(t) crosses LEVEL (direction +1 rising,
    -1 falling, 0 both)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    s = np.signbit(v)
    k = np.nonzero(s[1:] != s[:-1])[0]
    if direction > 0:
        k = k[v[k + 1] > v[k]]
    elif direction < 0:
        k = k[v[k + 1] < v[k]]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def data_delay_ui(t, vla, t0_s: float, ui_s: float, t_from_s: float) -> float:
    """Phase (UI, modulo 1) of the la output's data crossings after
    T_FROM_S against the source's bit boundaries t0 + k*UI."""
    tc = crossings(t, vla)
    tc = tc[tc >= t_from_s]
    if tc.size < 8:
        raise BenchError(f"data_delay_ui: only {tc.size} data crossings at the la output")
    return circular_mean_ui(tc, ui_s, t0_s)


def pd_zero_ui(char: dict) -> float:
    """The detector's lock phase: the zero of net(phase) that has the
    loop's sign (net falls through zero as the phase grows: a later data
    edge relative to the ck means an early clock, less up)."""
    ph = np.asarray(char["phase_ui"], dtype=float)
    net = np.asarray(char["net"], dtype=float)
    if ph.size < 2 or ph.size != net.size or not np.all(np.isfinite(net)):
        raise BenchError("pd_zero_ui: garbled characteristic")
    order = np.argsort(ph)
    ph, net = ph[order], net[order]
    for k in range(ph.size - 1):
        if net[k] > 0 >= net[k + 1]:
            return float(ph[k] + (ph[k + 1] - ph[k]) * net[k] / (net[k] - net[k + 1]))
    raise BenchError(f"pd_zero_ui: net never falls through zero over {ph.min():.2f}..{ph.max():.2f} UI: "
                     f"{np.round(net, 3).tolist()}")


def ck_rise_time(t0_s: float, ui_s: float, data_ui: float, zero_ui: float) -> float:
    """The first ck rising time at the detector (at or after t0) in lock:
    data edges at t0 + (data_ui + k) UI, the ck rising zero_ui UI before one."""
    x = (data_ui - zero_ui) % 1.0
    return t0_s + x * ui_s

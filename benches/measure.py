"""Measurements of the lane bench: bit comparison, word alignment, eye and
energy per bit. Product code: every function raises MeasureError on a
missing or garbled input (empty, NaN, mismatched lengths, a waveform that
never crosses zero) rather than return a figure that means nothing.

Conventions
- Bits are 0/1 integers. A received stream is compared with the sent one
  as it is: a polarity flip is NOT corrected; it shows as errors (about
  every bit of the stream), and `align` also returns the best match of the
  inverted stream as a separate figure, so a bench can name a flip.
- The eye is taken on a differential waveform v(t) folded by one UI; its
  opening at a phase is min(v over the 1 bits) - max(v over the 0 bits)
  (the inner eye), height is the largest opening over phase and width the
  span of phase (in UI, zero crossings interpolated) over which the opening
  is positive, around the best phase.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    """A measurement's input is missing or garbled."""


def _bits(name, x) -> np.ndarray:
    a = np.asarray(x)
    if a.ndim != 1 or a.size == 0:
        raise MeasureError(f"{name}: expected a non-empty 1-D bit sequence")
    if a.dtype.kind == "f" and not np.all(np.isfinite(a)):
        raise MeasureError(f"{name}: NaN or inf in the bits")
    if not np.all((a == 0) | (a == 1)):
        raise MeasureError(f"{name}: bits must be 0 or 1")
    return a.astype(np.int8)


def _wave(name, t, v) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size < 2:
        raise MeasureError(f"{name}: expected 1-D arrays of two samples or more")
    if t.size != v.size:
        raise MeasureError(f"{name}: t has {t.size} samples, v has {v.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{name}: NaN or inf in the waveform")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{name}: time is not monotonic")
    return t, v


def count_errors(received, expected) -> int:
    """Number of positions where RECEIVED and EXPECTED (equal lengths) differ."""
    r = _bits("count_errors received", received)
    e = _bits("count_errors expected", expected)
    if r.size != e.size:
        raise MeasureError(f"count_errors: {r.size} bits received, {e.size} expected")
    return int(np.count_nonzero(r != e))


@dataclass
class Alignment:
    offset: int            # received[i] is compared with sent[i + offset]
    errors: int            # mismatches at that offset, polarity as received
    inverted_errors: int   # mismatches of the inverted stream at its own best offset

    def __iter__(self):    # (offset, errors) = align(...)
        return iter((self.offset, self.errors))


def align(received, sent, min_offset: int = 0, max_offset: int | None = None) -> Alignment:
    """Word alignment by correlation over every shift: the offset (in bits,
    MIN_OFFSET..MAX_OFFSET, the received stream wholly inside the sent one)
    at which RECEIVED matches SENT best, and the errors there. Ties go to
    the smallest offset (a periodic pattern repeats its match every period).
    Polarity is not flipped: an inverted stream gives many errors here; its
    own best is reported apart as inverted_errors."""
    r = _bits("align received", received)
    s = _bits("align sent", sent)
    last = s.size - r.size
    if last < 0:
        raise MeasureError(f"align: {r.size} bits received, only {s.size} sent")
    hi = last if max_offset is None else min(int(max_offset), last)
    lo = int(min_offset)
    if lo < 0 or lo > hi:
        raise MeasureError(f"align: no offset in {lo}..{hi}")
    errs = np.array([np.count_nonzero(r != s[k:k + r.size]) for k in range(lo, hi + 1)])
    inv = np.array([np.count_nonzero((1 - r) != s[k:k + r.size]) for k in range(lo, hi + 1)])
    k = int(np.argmin(errs))
    return Alignment(offset=lo + k, errors=int(errs[k]), inverted_errors=int(inv.min()))


@dataclass
class Eye:
    height_v: float
    width_ui: float
    best_phase_ui: float     # phase of the largest opening, from t0, in [0, 1)
    phase_ui: np.ndarray     # phases of the opening curve, from t0
    opening_v: np.ndarray    # inner opening at each phase

    def __iter__(self):      # (height_v, width_ui) = eye(...)
        return iter((self.height_v, self.width_ui))


def _fold(t, v, ui_s, t0, n_ui, nphase):
    """v resampled at t0 + (k + j/nphase)*UI for k < n_ui: shape (n_ui, nphase)."""
    tt = t0 + (np.arange(n_ui)[:, None] + np.arange(nphase)[None, :] / nphase) * ui_s
    return np.interp(tt.ravel(), t, v).reshape(n_ui, nphase)


def eye(t, v, ui_s: float, t0: float, bits=None, t_stop: float | None = None,
        nphase: int = 128) -> Eye:
    """Inner eye of the differential waveform V(T), folded by UI_S from T0
    over the whole UIs up to T_STOP (default: the end of T).

    BITS, when given, are the bits carried by UI k = [t0 + k*UI, t0 +
    (k+1)*UI) (as aligned by the caller); otherwise each UI's bit is the sign
    of v at the reference phase, half a UI from the circular mean of the zero
    crossings (with BITS the reference is the middle of the caller's UI). The
    eye of bit k is taken from one UI before to one UI after the reference
    phase. Returns height (V), width (UI), best phase and the opening curve. Raises when the
    waveform does not cross zero, when fewer than 8 UIs are inside it, or
    when the eye does not close within one UI (no transitions)."""
    t, v = _wave("eye", t, v)
    if not (np.isfinite(ui_s) and ui_s > 0 and np.isfinite(t0)):
        raise MeasureError(f"eye: bad UI {ui_s!r} or t0 {t0!r}")
    if not nphase >= 16 or nphase % 2:
        raise MeasureError("eye: nphase must be even and >= 16")
    stop = t[-1] if t_stop is None else float(t_stop)
    if not (np.isfinite(stop) and t[0] <= t0 < stop <= t[-1]):
        raise MeasureError(f"eye: window {t0!r}..{stop!r} is not inside the waveform")
    n_ui = int(np.floor((stop - t0) / ui_s + 1e-9))
    if n_ui < 8:
        raise MeasureError(f"eye: only {n_ui} UIs in the window")
    sel = (t >= t0) & (t <= stop)
    if not (np.any(v[sel] > 0) and np.any(v[sel] < 0)):
        raise MeasureError("eye: the waveform does not cross zero in the window")
    if bits is not None:
        b = _bits("eye bits", bits)
        if b.size != n_ui:
            raise MeasureError(f"eye: {b.size} bits given for {n_ui} UIs in the window")
    half = nphase // 2
    # two extra UIs either side so each window (one UI either side of the
    # reference phase) lies inside the record
    flat = _fold(t, v, ui_s, t0 - 2 * ui_s, n_ui + 4, nphase).ravel()
    ks = np.arange(n_ui)                              # UI k of the window
    span = np.arange(-nphase, nphase + 1)             # -1 UI .. +1 UI
    mid = nphase                                      # index of the reference phase
    if bits is None:
        # eye centre: half a UI from the circular mean of the zero-crossing
        # phases; each UI's bit is the sign of v there
        ts, vs = t[sel], v[sel]
        k = np.nonzero(np.signbit(vs[1:]) != np.signbit(vs[:-1]))[0]
        tc = ts[k] - vs[k] * (ts[k + 1] - ts[k]) / (vs[k + 1] - vs[k])
        ang = 2 * np.pi * ((tc - t0) / ui_s)
        phase_c = (np.angle(np.mean(np.exp(1j * ang))) / (2 * np.pi) + 0.5) % 1.0
        r = int(round(phase_c * nphase)) % nphase
    else:
        r = half                                      # the centre of the caller's UI
    centre = (ks + 2) * nphase + r                    # sample of UI k at phase r
    lab = (flat[centre] > 0) if bits is None else b.astype(bool)
    if lab.all() or not lab.any():
        raise MeasureError("eye: every bit is the same; no eye")
    w = flat[centre[:, None] + span[None, :]]         # (n_ui, 2 nphase + 1)
    opening = w[lab].min(axis=0) - w[~lab].max(axis=0)
    phases = (r + span) / nphase
    core = slice(mid - half, mid + half)              # the UI around the reference phase
    jmax = mid - half + int(np.argmax(opening[core]))
    height = float(opening[jmax])
    # the best phase: the middle of the plateau of the largest opening
    tol = 1e-12 * max(1.0, abs(height))
    jend = jmax
    while jend < mid + half - 1 and opening[jend + 1] >= height - tol:
        jend += 1
    jmax = (jmax + jend) // 2
    if height <= 0:
        return Eye(height_v=height, width_ui=0.0, best_phase_ui=float(phases[jmax] % 1.0),
                   phase_ui=phases, opening_v=opening)
    # walk out from the best phase to the first non-positive opening each side
    lo = jmax
    while lo > 0 and opening[lo - 1] > 0:
        lo -= 1
    hi = jmax
    while hi < span.size - 1 and opening[hi + 1] > 0:
        hi += 1
    if lo == 0 or hi == span.size - 1:
        raise MeasureError("eye: the opening does not close within one UI (no crossing)")
    step = 1.0 / nphase
    # linear interpolation of the zero crossings
    left = phases[lo] - step * opening[lo] / (opening[lo] - opening[lo - 1])
    right = phases[hi] + step * opening[hi] / (opening[hi] - opening[hi + 1])
    return Eye(height_v=height, width_ui=float(right - left),
               best_phase_ui=float(phases[jmax] % 1.0), phase_ui=phases, opening_v=opening)


def energy(t, i, v, t_start: float, t_stop: float, bits: int) -> float:
    """Energy per bit in pJ: the integral of v*i (power delivered by a
    supply, i positive out of it) from T_START to T_STOP, divided by BITS.
    V may be a scalar (a fixed supply). Raises when the window is not inside
    the record or the delivered energy is not positive."""
    t, i = _wave("energy", t, i)
    if np.ndim(v) == 0:
        v = np.full_like(t, float(v))
    t, v = _wave("energy", t, v)
    if not isinstance(bits, (int, np.integer)) or bits <= 0:
        raise MeasureError(f"energy: bits must be a positive int, got {bits!r}")
    if not (np.isfinite(t_start) and np.isfinite(t_stop) and t[0] <= t_start < t_stop <= t[-1]):
        raise MeasureError(f"energy: window {t_start!r}..{t_stop!r} not inside the record")
    p = v * i
    inside = (t > t_start) & (t < t_stop)
    tt = np.concatenate([[t_start], t[inside], [t_stop]])
    pp = np.concatenate([[np.interp(t_start, t, p)], p[inside], [np.interp(t_stop, t, p)]])
    e_j = float(np.sum(0.5 * (pp[1:] + pp[:-1]) * np.diff(tt)))
    if not e_j > 0:
        raise MeasureError(f"energy: delivered energy {e_j!r} J is not positive")
    return e_j / bits * 1e12

"""Measurements of the lane bench on signals with known answers."""
import numpy as np
import pytest

from benches.measure import MeasureError, align, count_errors, energy, eye
from benches.tx import prbs7, pwl_points

UI = 125e-12


# ------------------------------------------------------------- errors, alignment
def test_planted_errors_counted_exactly():
    sent = prbs7(254, 0x7F)
    for where in ([100], [3, 77, 250]):
        rx = list(sent)
        for k in where:
            rx[k] ^= 1
        assert count_errors(rx, sent) == len(where)
    assert count_errors(sent, sent) == 0


@pytest.mark.parametrize("offset", [0, 5, 37])
def test_shifted_stream_aligned(offset):
    sent = prbs7(300, 0x7F)
    rx = sent[offset:offset + 254]
    a = align(rx, sent)
    assert (a.offset, a.errors) == (offset, 0)
    off, err = a
    assert off == offset and err == 0


def test_alignment_with_errors_keeps_offset():
    sent = prbs7(300, 0x7F)
    rx = list(sent[5:5 + 254])
    for k in (10, 11, 200):
        rx[k] ^= 1
    assert tuple(align(rx, sent)) == (5, 3)


def test_polarity_flip_is_errors_not_hidden():
    sent = prbs7(300, 0x7F)
    rx = [1 - b for b in sent[37:37 + 254]]
    a = align(rx, sent)
    assert a.errors > 100            # never silently inverted
    assert a.inverted_errors == 0    # but named as a flip


def test_align_limits_offsets():
    sent = prbs7(300, 0x7F)
    rx = sent[37:37 + 100]
    assert align(rx, sent, min_offset=100).offset == 37 + 127


@pytest.mark.parametrize("bad", [([], [0, 1]), ([0, 1], []), ([0, 2], [0, 1, 1]),
                                 ([0, np.nan], [0, 1, 1]), ([0, 1, 1], [0, 1])])
def test_bad_bits_raise(bad):
    with pytest.raises(MeasureError):
        align(*bad)


def test_count_errors_length_mismatch_raises():
    with pytest.raises(MeasureError):
        count_errors([0, 1, 1], [0, 1])
    with pytest.raises(MeasureError):
        count_errors([], [])


# ------------------------------------------------------------- eye
def trapezoid(bits, amp, edge_s, jitter_s=0.0, t0=0.0, levels=None):
    """NRZ of +-AMP with linear edges of EDGE_S centred on the boundaries,
    edge number n shifted by +JITTER_S (n mod 4 < 2) or -JITTER_S (so rising
    and falling edges each come early and late).
    LEVELS, when given, overrides each bit's level."""
    lv = [(amp if b else -amp) for b in bits] if levels is None else list(levels)
    ts, vs = [t0], [lv[0]]
    n = 0
    for k in range(1, len(bits)):
        if lv[k] != lv[k - 1]:
            c = t0 + k * UI + (jitter_s if n % 4 < 2 else -jitter_s)
            n += 1
            ts += [c - edge_s / 2, c + edge_s / 2]
            vs += [lv[k - 1], lv[k]]
    ts.append(t0 + len(bits) * UI)
    vs.append(lv[-1])
    return np.array(ts), np.array(vs)


def test_eye_of_clean_trapezoid_height_2a():
    bits = prbs7(127, 0x7F)
    t, v = trapezoid(bits, 0.2, 30e-12, jitter_s=10e-12)
    e = eye(t, v, UI, 0.0)
    assert e.height_v == pytest.approx(0.4, abs=1e-9)
    # crossings spread over +-10 ps: width = 1 - 2*10/125 UI
    assert e.width_ui == pytest.approx(1 - 20 / 125, abs=2e-3)
    assert abs(e.best_phase_ui - 0.5) < 0.2


def test_eye_width_follows_jitter_not_edge_time():
    bits = prbs7(127, 0x7F)
    w20 = eye(*trapezoid(bits, 0.2, 30e-12, jitter_s=20e-12), UI, 0.0).width_ui
    w10 = eye(*trapezoid(bits, 0.2, 60e-12, jitter_s=10e-12), UI, 0.0).width_ui
    assert w20 == pytest.approx(1 - 40 / 125, abs=2e-3)
    assert w10 == pytest.approx(1 - 20 / 125, abs=2e-3)


def test_eye_with_known_bits_and_shifted_t0():
    bits = prbs7(127, 0x7F)
    t, v = trapezoid(bits, 0.15, 30e-12, jitter_s=10e-12, t0=1e-9)
    t = np.concatenate([[0.0], t])
    v = np.concatenate([[v[0]], v])
    e = eye(t, v, UI, 1e-9, bits=bits)
    assert e.height_v == pytest.approx(0.3, abs=1e-9)
    assert e.width_ui == pytest.approx(1 - 20 / 125, abs=2e-3)
    # the sent bits inverted (a swapped polarity): no eye at all
    inv = eye(t, v, UI, 1e-9, bits=[1 - b for b in bits])
    assert inv.height_v < 0 and inv.width_ui == 0.0


@pytest.mark.parametrize("weak_at", [20, 100])
def test_eye_weak_one_either_order(weak_at):
    bits = prbs7(127, 0x7F)
    ones = [k for k, b in enumerate(bits) if b]
    k = min(ones, key=lambda j: abs(j - weak_at))
    lv = [(0.2 if b else -0.2) for b in bits]
    lv[k] = 0.12                     # one weak 1
    t, v = trapezoid(bits, 0.2, 30e-12, levels=lv)
    assert eye(t, v, UI, 0.0).height_v == pytest.approx(0.32, abs=1e-9)


@pytest.mark.parametrize("weak_at", [20, 100])
def test_eye_weak_zero_either_order(weak_at):
    bits = prbs7(127, 0x7F)
    zeros = [k for k, b in enumerate(bits) if not b]
    k = min(zeros, key=lambda j: abs(j - weak_at))
    lv = [(0.2 if b else -0.2) for b in bits]
    lv[k] = -0.05
    t, v = trapezoid(bits, 0.2, 30e-12, levels=lv)
    assert eye(t, v, UI, 0.0).height_v == pytest.approx(0.25, abs=1e-9)


def test_eye_bad_inputs_raise():
    t, v = trapezoid(prbs7(127, 0x7F), 0.2, 30e-12)
    with pytest.raises(MeasureError):
        eye([], [], UI, 0.0)
    with pytest.raises(MeasureError):
        eye(t, v[:-1], UI, 0.0)
    vn = v.copy()
    vn[5] = np.nan
    with pytest.raises(MeasureError):
        eye(t, vn, UI, 0.0)
    with pytest.raises(MeasureError):           # never crosses zero
        eye(t, np.abs(v) + 0.01, UI, 0.0)
    with pytest.raises(MeasureError):           # window outside the record
        eye(t, v, UI, t[-1] + 1e-9)
    with pytest.raises(MeasureError):           # bits of the wrong count
        eye(t, v, UI, 0.0, bits=[0, 1, 0])


# ------------------------------------------------------------- energy
def test_energy_constant_current():
    t = np.linspace(0, 2e-9, 401)
    i = np.full_like(t, 10e-3)
    # 10 mA at 0.7 V over 10 bits of 125 ps: 7 mW * 1.25 ns / 10 = 0.875 pJ/bit
    assert energy(t, i, 0.7, 0.5e-9, 0.5e-9 + 10 * UI, 10) == pytest.approx(0.875, rel=1e-9)
    assert energy(t, i, np.full_like(t, 0.7), 0.5e-9, 0.5e-9 + 10 * UI, 10) == \
        pytest.approx(0.875, rel=1e-9)


def test_energy_ramp_window_interpolated():
    t = np.array([0.0, 1e-9, 3e-9])
    i = np.array([0.0, 10e-3, 10e-3])
    # from 0.5 ns to 1.75 ns: ramp part 0.5 ns of mean 7.5 mA, flat 0.75 ns of 10 mA
    e_j = 0.7 * (0.5e-9 * 7.5e-3 + 0.75e-9 * 10e-3)
    assert energy(t, i, 0.7, 0.5e-9, 1.75e-9, 10) == pytest.approx(e_j / 10 * 1e12, rel=1e-9)


def test_energy_bad_inputs_raise():
    t = np.linspace(0, 2e-9, 11)
    i = np.full_like(t, 1e-3)
    with pytest.raises(MeasureError):
        energy(t, i[:-1], 0.7, 0, 1e-9, 8)
    with pytest.raises(MeasureError):
        energy(t, i, 0.7, 0, 3e-9, 8)
    with pytest.raises(MeasureError):
        energy(t, i, 0.7, 0, 1e-9, 0)
    with pytest.raises(MeasureError):
        energy(t, -i, 0.7, 0, 1e-9, 8)
    i2 = i.copy()
    i2[3] = np.nan
    with pytest.raises(MeasureError):
        energy(t, i2, 0.7, 0, 1e-9, 8)
    with pytest.raises(MeasureError):
        energy([], [], 0.7, 0, 1e-9, 8)

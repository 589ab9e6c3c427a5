"""Tests of the fd bench's figure reduction (benches/fd.py): pure functions,
no ngspice."""
import numpy as np
import pytest

from benches.common import BenchError
from benches.fd import (average_updn, edge_delay_s, offset_span, point_tag, pulse_count,
                        rising_times, t_average_s, wrong_sign_count)


def test_wrong_sign_none():
    assert wrong_sign_count([(0.2, 1e-3), (-0.2, -1e-3), (8, 5e-3), (-8, -2e-3)]) == 0


def test_wrong_sign_swapped_signs_counted():
    # a detector with its sign swapped is wrong at every point
    assert wrong_sign_count([(0.2, -1e-3), (-0.2, 1e-3), (8, -5e-3), (-8, 2e-3)]) == 4
    assert wrong_sign_count([(0.5, -1e-6), (-0.5, -1e-3)]) == 1
    assert wrong_sign_count([(-0.5, 1e-6), (0.5, 1e-3)]) == 1


def test_wrong_sign_zero_is_wrong():
    assert wrong_sign_count([(1.0, 0.0), (-1.0, -1e-3)]) == 1
    assert wrong_sign_count([(-1.0, 0.0), (1.0, 1e-3)]) == 1


@pytest.mark.parametrize("pts", [[], [(0.0, 1e-3)], [(1.0, float("nan"))], [(1.0,)],
                                 [("a", 1.0)], [None]])
def test_wrong_sign_garbled_raises(pts):
    with pytest.raises(BenchError):
        wrong_sign_count(pts)


def test_offset_span_unequal_sides_both_orders():
    # positive side reaches 0.2..8, negative 0.5..4: smallest tried on each
    # side 0.5, largest 4, whichever side is listed first
    a = [0.2, 0.5, 1, 8, -0.5, -1, -4]
    assert offset_span(a) == (0.5, 4)
    assert offset_span(list(reversed(a))) == (0.5, 4)
    b = [-0.2, -0.5, -8, 0.3, 0.5, 6]          # the other side worse
    assert offset_span(b) == (0.3, 6)
    assert offset_span(list(reversed(b))) == (0.3, 6)


def test_offset_span_full_set():
    xs = [s * x for x in (0.2, 0.5, 1, 2, 4, 8) for s in (1, -1)]
    assert offset_span(xs) == (0.2, 8)


@pytest.mark.parametrize("xs", [[], [0.2, 8], [-0.2, -8], [0.2, 0, -0.2], [0.2, "x", -1],
                                [0.2, float("inf"), -1]])
def test_offset_span_garbled_raises(xs):
    with pytest.raises(BenchError):
        offset_span(xs)


def test_average_updn_known_duty():
    # up high (0.7 V) for 100 ps in every 1 ns, dn never: average 70 mV
    t = np.linspace(0, 10e-9, 100001)
    up = np.where((t % 1e-9) < 100e-12, 0.7, 0.0)
    dn = np.zeros_like(t)
    assert average_updn(t, up, dn, 1e-9, 9e-9) == pytest.approx(0.07, rel=2e-3)
    assert average_updn(t, dn, up, 1e-9, 9e-9) == pytest.approx(-0.07, rel=2e-3)


@pytest.mark.parametrize("case", ["short", "nan", "order", "window"])
def test_average_updn_garbled_raises(case):
    t = np.linspace(0, 1e-9, 11)
    y = np.zeros_like(t)
    args = {"short": (t, y[:-1], y, 0, 1e-9), "nan": (t, np.where(t > 0.5e-9, np.nan, 0), y, 0, 1e-9),
            "order": (t[::-1], y, y, 0, 1e-9), "window": (t, y, y, 0, 2e-9)}[case]
    with pytest.raises(BenchError):
        average_updn(*args)


def test_pulse_count():
    y = np.array([0, 0.7, 0.7, 0, 0, 0.7, 0, 0.7])
    assert pulse_count(np.arange(8), y, 0.35) == 3


def test_t_average_covers_a_beat():
    for x in (0.2, 0.5, 1, 2, 4, 8, -0.2, -8):
        beat = 1 / (8e9 * abs(x) / 100)
        assert t_average_s(x) >= 1.05 * beat * (1 - 1e-12)
    assert t_average_s(0.2) == pytest.approx(1.05 * 62.5e-9)


def test_point_tag():
    assert point_tag(0.2) == "p0p2" and point_tag(-8) == "m8p0"


def test_rising_times_known_answer():
    t = np.linspace(0, 1e-9, 10001)
    y = np.sin(2 * np.pi * 4e9 * (t - 10e-12))
    assert rising_times(t, y) == pytest.approx([10e-12, 260e-12, 510e-12, 760e-12], abs=1e-14)
    # falling crossings are not counted
    assert rising_times(t, -y) == pytest.approx([135e-12, 385e-12, 635e-12, 885e-12], abs=1e-14)


def test_edge_delay_known_answer():
    # b is a delayed by 30 ps; the other way round a "delay" of 220 ps raises
    t = np.linspace(0, 3e-9, 30001)
    a = np.sin(2 * np.pi * 4e9 * t)
    b = np.sin(2 * np.pi * 4e9 * (t - 30e-12))
    assert edge_delay_s(t, a, b, 0.2e-9) == pytest.approx(30e-12, abs=2e-14)
    with pytest.raises(BenchError):
        edge_delay_s(t, b, a, 0.2e-9)


def test_edge_delay_inverted_raises():
    # b inverted (rising where a falls): 155 ps late against 250 ps edges
    t = np.linspace(0, 3e-9, 30001)
    a = np.sin(2 * np.pi * 4e9 * t)
    b = -np.sin(2 * np.pi * 4e9 * (t - 30e-12))
    with pytest.raises(BenchError):
        edge_delay_s(t, a, b, 0.2e-9)


@pytest.mark.parametrize("case", ["short", "nan", "order", "flat", "few"])
def test_edge_delay_garbled_raises(case):
    t = np.linspace(0, 3e-9, 3001)
    a = np.sin(2 * np.pi * 4e9 * t)
    b = np.sin(2 * np.pi * 4e9 * (t - 30e-12))
    args = {"short": (t, a[:-1], b, 0), "nan": (t, np.where(t > 1e-9, np.nan, a), b, 0),
            "order": (t[::-1], a, b, 0), "flat": (t, a, np.zeros_like(t), 0),
            "few": (t, a, b, 2.5e-9)}[case]
    with pytest.raises(BenchError):
        edge_delay_s(*args)

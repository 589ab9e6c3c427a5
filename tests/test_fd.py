"""Tests of the fd bench's measurements (benches/fd.py): pure functions,
no ngspice. Known answers tight enough to catch a factor of 2, a swapped
edge or sign; a worst picked from unequal values in both orders; garbled
input raises."""
import numpy as np
import pytest

from benches.common import BenchError
from benches.fd import (aliases, average_updn, current_curve, beat_s, data_levels, edge_delay_s, filter_current_a,
                        fll_pump_params, ideal_crossings, latch_start_ic, min_net_pulses,
                        net_pulses, offset_span, point_tag, pulse_count, pulse_widths,
                        rising_times, sign_right, start_phases, t_curve_s, t_window_s,
                        tuning_ratio, vctrl_for, wrong_sign_count)


# ----------------------------------------------------------------- signs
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


def test_wrong_sign_judges_every_value_of_a_point():
    # average right, pump current wrong: the point is wrong (counted once)
    assert wrong_sign_count([(2.0, 1e-3, -5e-9), (-2.0, -1e-3, -5e-9)]) == 1
    assert wrong_sign_count([(2.0, -1e-3, -5e-9), (-2.0, -1e-3, -5e-9)]) == 1
    assert wrong_sign_count([(-2.0, -1e-3, 5e-9), (2.0, 1e-3, 5e-9)]) == 1
    assert wrong_sign_count([(2.0, 1e-3, 5e-9), (-2.0, -1e-3, -5e-9)]) == 0


@pytest.mark.parametrize("pts", [[], [(0.0, 1e-3)], [(1.0, float("nan"))], [(1.0,)],
                                 [("a", 1.0)], [None], [(1.0, 1e-3, None)]])
def test_wrong_sign_garbled_raises(pts):
    with pytest.raises(BenchError):
        wrong_sign_count(pts)


def test_sign_right():
    assert sign_right(0.2, 1e-9) and sign_right(-0.2, -1e-9)
    assert not sign_right(0.2, -1e-9) and not sign_right(-0.2, 1e-9)
    assert not sign_right(8, 0.0)
    with pytest.raises(BenchError):
        sign_right(0, 1.0)


# ----------------------------------------------------------------- pulses
def test_net_pulses_known_answer():
    assert net_pulses(2.0, 6, 1) == 5           # data fast: up is right
    assert net_pulses(-2.0, 6, 1) == -5         # data slow: up is wrong
    assert net_pulses(-0.2, 0, 3) == 3
    assert net_pulses(0.2, 0, 3) == -3


@pytest.mark.parametrize("args", [(0, 1, 0), (1.0, -1, 0), (1.0, 1.5, 0), (1.0, True, 0),
                                  (float("nan"), 1, 0), (1.0, 1, None)])
def test_net_pulses_garbled_raises(args):
    with pytest.raises(BenchError):
        net_pulses(*args)


def test_min_net_pulses_unequal_both_orders():
    a = [(0.2, 3, 0), (-0.2, 0, 2), (8.0, 9, 4), (-8.0, 1, 7)]
    assert min_net_pulses(a) == (-0.2, 2)
    assert min_net_pulses(list(reversed(a))) == (-0.2, 2)
    b = [(0.2, 3, 0), (-0.2, 0, 5), (8.0, 9, 8), (-8.0, 1, 7)]   # the worst elsewhere
    assert min_net_pulses(b) == (8.0, 1)
    assert min_net_pulses(list(reversed(b))) == (8.0, 1)
    # a wrong-sign point is worse than any right one
    assert min_net_pulses([(1.0, 4, 0), (-1.0, 3, 1)]) == (-1.0, -2)
    assert min_net_pulses([(-1.0, 3, 1), (1.0, 4, 0)]) == (-1.0, -2)


@pytest.mark.parametrize("pts", [[], [(1.0, 2)], [(0.0, 2, 0)], [None], [(1.0, "a", 0)]])
def test_min_net_pulses_garbled_raises(pts):
    with pytest.raises(BenchError):
        min_net_pulses(pts)


def _pulse_train(starts_s, width_s, t_stop=10e-9, dt=1e-12, v=0.7, edge_s=10e-12):
    """CMOS pulses of WIDTH_S from STARTS_S with linear EDGE_S edges."""
    t = np.arange(0.0, t_stop, dt)
    y = np.zeros_like(t)
    for s in starts_s:
        y = np.maximum(y, v * np.clip(np.minimum((t - s) / edge_s, (s + width_s - t) / edge_s
                                                 + 1), 0, 1))
    return t, y


def test_pulse_count_known_answer():
    t, y = _pulse_train([1e-9, 2e-9, 3e-9, 5e-9, 8e-9], 80e-12)
    assert pulse_count(t, y, 0.21, 0.49, 0.5e-9, 9.5e-9) == 5
    assert pulse_count(t, y, 0.21, 0.49, 0.5e-9, 4e-9) == 3
    # the window starts inside the 2 ns pulse: it is not counted
    assert pulse_count(t, y, 0.21, 0.49, 2.04e-9, 9.5e-9) == 3


def test_pulse_count_glitch_and_half_pulses_are_not_pulses():
    t, y = _pulse_train([1e-9, 3e-9], 80e-12)
    y = y + np.where((t > 2e-9) & (t < 2.02e-9), 0.4, 0.0)     # a glitch to 0.4 V
    assert pulse_count(t, y, 0.21, 0.49, 0.5e-9, 9.5e-9) == 2
    # a low that never falls under lo does not end a pulse: one pulse, not two
    z = np.where(t < 1e-9, 0.0, np.where((t > 2e-9) & (t < 2.1e-9), 0.3, 0.7))
    assert pulse_count(t, z, 0.21, 0.49, 0.5e-9, 9.5e-9) == 1


@pytest.mark.parametrize("case", ["thr", "short", "nan", "order", "window"])
def test_pulse_count_garbled_raises(case):
    t, y = _pulse_train([1e-9], 80e-12, t_stop=2e-9)
    args = {"thr": (t, y, 0.5, 0.2, 0, 1e-9), "short": (t, y[:-1], 0.2, 0.5, 0, 1e-9),
            "nan": (t, np.where(t > 1e-9, np.nan, y), 0.2, 0.5, 0, 1e-9),
            "order": (t[::-1], y, 0.2, 0.5, 0, 1e-9), "window": (t, y, 0.2, 0.5, 0, 3e-9)}[case]
    with pytest.raises(BenchError):
        pulse_count(*args)


def test_pulse_widths_known_answer():
    t, y = _pulse_train([1e-9, 3e-9], 80e-12)
    w = pulse_widths(t, y, 0.35)
    assert w == pytest.approx([80e-12, 80e-12], abs=0.2e-12)
    # the complement's "pulses" are the gaps between them, not the pulses
    assert pulse_widths(t, 0.7 - y, 0.35) == pytest.approx([2e-9 - 80e-12], abs=0.2e-12)


# ----------------------------------------------------------------- averages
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


CAPS = {"cz": 5e-12, "c2": 50e-15, "ccm_p": 25e-15, "ccm_n": 25e-15}


def test_filter_current_known_answer():
    # 1 mV more on Cz in 10 ns, nothing else: 5 pF * 1 mV / 10 ns = 0.5 uA
    assert filter_current_a(CAPS, 1e-3, 0.0, 0.0, 10e-9) == pytest.approx(0.5e-6, rel=1e-9)
    assert filter_current_a(CAPS, -1e-3, 0.0, 0.0, 10e-9) == pytest.approx(-0.5e-6, rel=1e-9)
    # vctrl up 2 mV, split +1 / -1 mV: C2 * 2 mV + Ccm * 1 mV, over 1 ns
    i = filter_current_a(CAPS, 0.0, 1e-3, -1e-3, 1e-9)
    assert i == pytest.approx((50e-15 * 2e-3 + 25e-15 * 1e-3) / 1e-9, rel=1e-9)
    # a common-mode move carries no differential charge
    assert filter_current_a(CAPS, 0.0, 1e-3, 1e-3, 1e-9) == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("case", ["missing", "zero", "nan", "time"])
def test_filter_current_garbled_raises(case):
    caps = dict(CAPS)
    args = [caps, 1e-3, 0.0, 0.0, 1e-9]
    if case == "missing":
        del caps["c2"]
    elif case == "zero":
        caps["cz"] = 0.0
    elif case == "nan":
        args[1] = float("nan")
    else:
        args[4] = 0.0
    with pytest.raises(BenchError):
        filter_current_a(*args)


# ----------------------------------------------------------------- windows
def test_beat_and_windows_known_answers():
    assert beat_s(0.2) == pytest.approx(62.5e-9)
    assert beat_s(-8) == pytest.approx(1.5625e-9)
    assert t_window_s(0.2) == pytest.approx(0.6 * 62.5e-9)       # 0.6 beats
    assert t_window_s(-0.5) == pytest.approx(0.6 * 25e-9)
    assert t_window_s(2) == pytest.approx(0.6 * 6.25e-9)         # no aliasing yet
    assert t_window_s(8) == pytest.approx(8e-9)                  # the floor
    assert t_window_s(-4) == pytest.approx(8e-9)
    assert not aliases(3.8) and aliases(3.9) and aliases(-3.9) and not aliases(-3.8)
    # whole beats for the model's curve: 1 % one beat, 5 % two (2.5 ns each)
    assert t_curve_s(1) == pytest.approx(12.5e-9)
    assert t_curve_s(-5) == pytest.approx(5e-9)
    assert t_curve_s(8) == pytest.approx(3 * 1.5625e-9)
    with pytest.raises(BenchError):
        beat_s(0)


def test_start_phases_distinct_and_in_one_doubled_turn():
    ph = start_phases(12)
    assert len(set(ph)) == 12 and min(ph) == 0 and max(ph) < 0.5
    assert ph[1] == pytest.approx(7 / 24)                          # neighbours far apart
    for n in (0, 7, 14, 2.5):
        with pytest.raises(BenchError):
            start_phases(n)


def test_offset_span_unequal_sides_both_orders():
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


def test_point_tag():
    assert point_tag(0.2) == "p0p2" and point_tag(-8) == "m8p0"


# ----------------------------------------------------------------- edges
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


# ----------------------------------------------------------------- ideal model
def test_ideal_crossings_four_a_beat_and_its_sign():
    # 0.2 %: one whole beat (62.5 ns) holds four quadrant crossings, all up;
    # -0.2 % all down; tau of the wrong sign (I and Q swapped) flips them
    for ph in (0.3, 2.0, 4.5):
        assert ideal_crossings(0.2, 62.5e-9, 31e-12, ph) == (4, 0)
        assert ideal_crossings(-0.2, 62.5e-9, 31e-12, ph) == (0, 4)
        assert ideal_crossings(0.2, 62.5e-9, -31e-12, ph) == (0, 4)
    # half a beat: two crossings
    assert sum(ideal_crossings(0.5, 12.5e-9 * 1.0, 31e-12, 1.0)) == 2


# ----------------------------------------------------------------- deck pieces
def test_fll_pump_params_reads_the_lane_line():
    lane = ("xcp_pll err_p err_n ref_p ref_n pll_en vc_p vc_n vbt_pll vbn vdd vss cp nup=2 ndn=1\n"
            "xcp_fll fup_p fup_n fdn_p fdn_n fll_en vc_p vc_n vbt_fll vbn vdd vss cp nup=3 ndn=3 w=2\n")
    assert fll_pump_params(lane) == "nup=3 ndn=3 w=2"
    assert fll_pump_params("XCP_FLL a b c d e f g h i j k cp\n") == ""
    assert "ndn=" in fll_pump_params()                  # the repository's lane.sp


@pytest.mark.parametrize("text", ["", "xcp_pll a b c d e f g h i j k cp nup=2\n",
                                  "xcp_fll a b c d e f g h i j k cpdac nup=2\n",
                                  "xcp_fll a b c d e f g h i j cp nup=2\n",
                                  "xcp_fll a b c d e f g h i j k cp\nxcp_fll a b c d e f g h i j k cp\n"])
def test_fll_pump_params_garbled_raises(text):
    with pytest.raises(BenchError):
        fll_pump_params(text)


FD_TEXT = """* a test fd
.subckt fd d_p d_n i_p i_n q_p q_n up_p up_n dn_p dn_n vbn vdd vss
xxor i_p i_n q_p q_n x_p x_n vbn vdd vss cml_xor
xm0 x_p x_n d_n d_p m0_p m0_n vbn vdd vss cml_latch
xs0 m0_p m0_n d_p d_n s0_p s0_n vbn vdd vss cml_latch
xdl2 dl1_p dl1_n vdd vss dd_p dd_n vbn vdd vss cml_latch
xdl1 d_p d_n vdd vss dl1_p dl1_n vbn vdd vss cml_latch
.ends fd
"""


def test_latch_start_ic_chain_follows_the_data():
    ic = latch_start_ic(FD_TEXT, 0.7, d_high=False)
    assert ic["xfd.dl1_p"] == pytest.approx(0.35) and ic["xfd.dl1_n"] == pytest.approx(0.7)
    assert ic["xfd.dd_p"] == pytest.approx(0.35) and ic["xfd.dd_n"] == pytest.approx(0.7)
    assert ic["xfd.m0_p"] == pytest.approx(0.7) and ic["xfd.s0_n"] == pytest.approx(0.35)
    hi = latch_start_ic(FD_TEXT, 0.665, d_high=True)
    assert hi["xfd.dd_p"] == pytest.approx(0.665) and hi["xfd.dd_n"] == pytest.approx(0.315)
    assert len(ic) == 8
    real = latch_start_ic(open("circuits/fd.sp").read(), 0.7, d_high=True)
    assert len(real) == 2 * 11 and real["xfd.dd_p"] == pytest.approx(0.7)


@pytest.mark.parametrize("text", ["", ".subckt fd a b\nxq a b c d e f g h i cml_xor\n.ends fd\n",
                                  ".subckt fd a b\nxdl1 u_p u_n vdd vss v_p v_n vbn vdd vss "
                                  "cml_latch\n.ends fd\n",
                                  ".subckt fd a b\nxdl1 d_p d_n vdd vss v_p vbn vdd vss "
                                  "cml_latch\n.ends fd\n"])
def test_latch_start_ic_garbled_raises(text):
    with pytest.raises(BenchError):
        latch_start_ic(text, 0.7, d_high=True)


def test_data_levels_follow_vdd():
    assert data_levels(0.7) == pytest.approx((0.695, 0.345))
    assert data_levels(0.665) == pytest.approx((0.66, 0.31))
    assert data_levels(0.735) == pytest.approx((0.73, 0.38))


def test_tuning_ratio_and_vctrl_for():
    rows = [{"f_hz": [3.0e9, 3.3e9, 4.2e9]}, {"f_hz": [4.0e9, 4.4e9, 5.6e9]}]
    r = tuning_ratio(rows)
    assert r == pytest.approx([10 / 11, 1.0, 14 / 11])
    # on the quadratic through the three points: the points themselves
    assert vctrl_for(3.6e9 * 14 / 11, 3.6e9, r) == pytest.approx(0.2, abs=1e-9)
    assert vctrl_for(3.6e9, 3.6e9, r) == pytest.approx(0.0, abs=1e-9)
    assert vctrl_for(3.6e9 * 10 / 11, 3.6e9, r) == pytest.approx(-0.2, abs=1e-9)
    # and between them, on the rising side's curve: 4 GHz is 0.111 above
    # f(0) against 0.273 at +0.2 V; a convex curve puts it past the chord's
    # 0.2 * 0.111 / 0.273 = 0.081 V
    v = vctrl_for(4.0e9, 3.6e9, r)
    assert 0.2 * 0.4 / (3.6 * 3 / 11) < v < 0.2
    with pytest.raises(BenchError):
        vctrl_for(5.0e9, 3.6e9, r)                      # above the band
    with pytest.raises(BenchError):
        vctrl_for(4.0e9, 3.6e9, [1.2, 1.0, 0.9])        # tuning falling
    with pytest.raises(BenchError):
        vctrl_for(4.0e9, 3.6e9, [1.0, 1.1])             # garbled
    with pytest.raises(BenchError):
        vctrl_for(4.0e9, 3.6e9, [0.9, float("nan"), 1.3])


@pytest.mark.parametrize("xs", [[], [1.0, 1.0], [0.0, 1.0], [1.0, float("nan")], None, ["a"],
                                [0.2, 3.0], [-0.25, 3.0]])
def test_current_curve_refuses_garbled_offsets_before_running(xs, tmp_path):
    with pytest.raises(BenchError):
        current_curve({"name": "tt"}, tmp_path, xs)
    assert not any(tmp_path.iterdir())                    # nothing was run


def test_current_curve_refuses_a_garbled_start(tmp_path):
    with pytest.raises(BenchError):
        current_curve({"name": "tt"}, tmp_path, [1.0], start={"band": 7})


def test_data_bits_and_first_rise():
    import benches.fd as fdm
    bits = fdm.data_bits(12)
    assert bits[:2] == [0, 1] and len(bits) == 12
    # the project's stream from its seed, five bits later
    from benches.tx import prbs7
    assert bits == prbs7(17, fdm.PRBS_SEED)[5:]
    assert fdm.first_rise_s(125e-12) == pytest.approx(fdm.T_DATA_S + 125e-12)
    assert fdm.first_rise_s(250e-12) == pytest.approx(fdm.T_DATA_S + 250e-12)


def test_check_settle(monkeypatch):
    import benches.fd as fdm
    fdm.check_settle(-8.0, 8e9)                     # the bench's settle covers the slowest UI
    monkeypatch.setattr(fdm, "T_SETTLE_S", 0.4e-9)  # under first edge + 0.3 ns
    with pytest.raises(BenchError):
        fdm.check_settle(0.2, 8e9)


# ----------------------------------------------------------------- the model's curve
def test_offset_meas_known_answer_and_sign():
    import benches.fd as fdm
    # data 2 % above twice a 4 GHz ring; a ring 0.1 % slow reads 2.102 %
    assert fdm.offset_meas_pct(8.16e9, 4.0e9) == pytest.approx(2.0, rel=1e-12)
    assert fdm.offset_meas_pct(8.16e9, 3.996e9) == pytest.approx((8.16 / 7.992 - 1) * 100)
    assert fdm.offset_meas_pct(7.84e9, 4.0e9) == pytest.approx(-2.0, rel=1e-12)
    for bad in ((0.0, 4e9), (8e9, -1.0), (float("nan"), 4e9), ("x", 4e9)):
        with pytest.raises(BenchError):
            fdm.offset_meas_pct(*bad)


def test_beats_window_from_the_measured_rates():
    import benches.fd as fdm
    # 8.24 Gb/s against a 4 GHz ring: 240 MHz beat, two beats 8.33 ns
    assert fdm.beats_window_s(8.24e9, 4.0e9, 2) == pytest.approx(2 / 240e6, rel=1e-12)
    assert fdm.beats_window_s(7.76e9, 4.0e9, 1) == pytest.approx(1 / 240e6, rel=1e-12)
    for bad in ((8e9, 4e9, 1), (8.2e9, 4e9, 0), (8.2e9, 4e9, 1.5), (8.2e9, 4e9, True),
                (float("nan"), 4e9, 1)):
        with pytest.raises(BenchError):
            fdm.beats_window_s(*bad)


def test_curve_beats_and_run_cover_the_measured_shift():
    import benches.fd as fdm
    assert fdm.curve_beats(3.0) == 1 and fdm.curve_beats(-3.0) == 1   # 4.17 ns >= 4 ns
    assert fdm.curve_beats(4.0) == 2 and fdm.curve_beats(1.0) == 1
    assert fdm.t_curve_s(3.0) == pytest.approx(12.5e-9 / 3, rel=1e-9)
    # the run holds one beat at 2.75 % (3 % less the allowed shift) ...
    assert fdm.curve_run_s(-3.0) == pytest.approx(12.5e-9 / 2.75, rel=1e-9)
    # ... so the measured beats of any offset within the shift fit in it
    for x_meas in (2.75, 3.0, 3.25):
        assert fdm.beats_window_s(8e9 * (1 + x_meas / 100), 4e9, 1) <= fdm.curve_run_s(3.0) * (1 + 1e-12)
    for bad in (0.25, -0.1, 0.0, float("nan")):
        with pytest.raises(BenchError):
            fdm.curve_run_s(bad)


def test_value_at():
    import benches.fd as fdm
    t = np.linspace(0, 1e-9, 11)
    assert fdm.value_at(t, 2 * t / 1e-9, 0.55e-9) == pytest.approx(1.1)
    with pytest.raises(BenchError):
        fdm.value_at(t, t, 1.1e-9)
    with pytest.raises(BenchError):
        fdm.value_at(t, t[:5], 0.5e-9)


def _pulses_at(t, starts, width, vdd):
    y = np.zeros_like(t)
    for s in starts:
        y[(t >= s) & (t < s + width)] = vdd
    return y


def test_window_figures_known_answer():
    import benches.fd as fdm
    vdd = 0.7
    t = np.arange(0, 10e-9 + 0.5e-12, 1e-12)
    up = _pulses_at(t, [2e-9, 4e-9, 6e-9], 100e-12, vdd)       # 3 up pulses of 100 ps
    dn = _pulses_at(t, [5e-9], 100e-12, vdd)                   # 1 down
    # the filter: Cz charged 1 mV over the window, the loop nodes still
    vcz = 1e-3 * (t - 1e-9) / 8e-9
    still = np.full_like(t, 0.35)
    w = fdm.window_figures(t, up, dn, vcz, still, still, CAPS, vdd, 1e-9, 9e-9)
    assert (w["n_up"], w["n_dn"]) == (3, 1)
    # net 2 x 100 ps at 0.7 V over 8 ns
    assert w["avg_v"] == pytest.approx(2 * 100e-12 * vdd / 8e-9, rel=0.02)
    assert w["duty"] == pytest.approx(2 * 100e-12 / 8e-9, rel=0.02)
    assert w["current_a"] == pytest.approx(5e-12 * 1e-3 / 8e-9, rel=1e-6)
    # up and down swapped: the signs swap
    w2 = fdm.window_figures(t, dn, up, -vcz, still, still, CAPS, vdd, 1e-9, 9e-9)
    assert w2["avg_v"] == pytest.approx(-w["avg_v"]) and w2["current_a"] == pytest.approx(-w["current_a"])
    assert (w2["n_up"], w2["n_dn"]) == (1, 3)


@pytest.mark.parametrize("case", ["outside", "short", "nan"])
def test_window_figures_garbled_raises(case):
    import benches.fd as fdm
    t = np.arange(0, 2e-9, 1e-12)
    y = np.zeros_like(t)
    args = [t, y, y, y, y, y, CAPS, 0.7, 0.1e-9, 1.9e-9]
    if case == "outside":
        args[9] = 2.5e-9
    elif case == "short":
        args[1] = y[:10]
    else:
        args[3] = np.full_like(t, np.nan)
    with pytest.raises(BenchError):
        fdm.window_figures(*args)


def test_ring_frequency_check():
    import benches.fd as fdm
    fdm.check_ring_hz(4.039e9)
    fdm.check_ring_hz(3.961e9)
    for bad in (4.041e9, 3.959e9, float("nan"), "x"):
        with pytest.raises(BenchError):
            fdm.check_ring_hz(bad)


def test_draw_pre_and_read_back():
    import benches.fd as fdm
    g = {"xbias.ndio": ["xbias.ndio"], "xcp_fll.ntail": ["xcp_fll.ntail_a", "xcp_fll.ntail_b"]}
    d = {"xbias.ndio": 0.0123, "xcp_fll.ntail": -0.004}
    pre = fdm.draw_pre((d, g))
    assert "alter n.xbias.ndio delvtrand=0.0123" in pre
    assert "alter n.xcp_fll.ntail_b delvtrand=-0.004" in pre
    assert "print @n.xcp_fll.ntail_a[delvtrand]" in pre
    assert fdm.draw_pre(None) == ""
    log = ("@n.xbias.ndio[delvtrand] = 1.230000e-02\n@n.xcp_fll.ntail_a[delvtrand] = -4.0e-03\n"
           "@n.xcp_fll.ntail_b[delvtrand] = -4.0e-03\n")
    assert fdm.check_draw_read_back(log, (d, g)) == pytest.approx(np.sqrt((0.0123**2 + 0.004**2) / 2))
    with pytest.raises(BenchError):                        # a device the deck does not hold
        fdm.draw_pre(({"xcp_pll.n1": 0.01}, {"xcp_pll.n1": ["xcp_pll.n1"]}))
    with pytest.raises(BenchError):
        fdm.draw_pre("garbled")
    with pytest.raises(BenchError):                        # a value that did not land
        fdm.check_draw_read_back(log.replace("-4.0e-03", "0.0"), (d, g))
    with pytest.raises(BenchError):                        # an instance not printed
        fdm.check_draw_read_back(log.splitlines()[0], (d, g))


def _fake_start():
    from benches import ring as ringb
    ph = np.linspace(0.0, 1.0, 201)
    snap = {"phase": ph, "f_hz": 4.0e9}
    for k in ringb.STAGE_NODES + ringb.OUT_NODES + ringb.VAR_NODES:
        snap[k] = 0.5 + 0.1 * np.sin(2 * np.pi * ph)
    return {"band": 10, "vctrl": -0.019, "snap": snap, "f_hz": 4.0e9}


def test_fd_deck_start_options_and_draw_lines():
    import benches.fd as fdm
    from benches import common as cmn
    c = cmn.corner("tt")
    pre = "alter n.xbias.ndio delvtrand=0.0144\nprint @n.xbias.ndio[delvtrand]\n"
    deck = fdm.fd_deck(c, _fake_start(), 3.0, 2e-9, "fd.txt", 8e9, 0.25, pre, vcf_cm=0.4254)
    lines = deck.splitlines()
    ic = next(ln for ln in lines if ln.startswith(".ic "))
    assert "v(vcf_p)=0.4254" in ic and "v(vcf_n)=0.4254" in ic
    assert "v(vc_p)=0.3405" in ic and "v(vc_n)=0.3595" in ic      # the ring's vctrl -19 mV
    assert ".options method=gear maxord=2 gminsteps=0" in lines
    k_alter, k_tran = lines.index("alter n.xbias.ndio delvtrand=0.0144"), \
        next(j for j, ln in enumerate(lines) if ln.startswith("tran "))
    assert lines.index(".control") < k_alter < k_tran
    assert any(ln.startswith("Xcp_fll up_p up_n dn_p dn_n en vcf_p vcf_n ") for ln in lines)
    # defaults: vdd/2 and ngspice's own operating-point search
    deck = fdm.fd_deck(c, _fake_start(), 3.0, 2e-9, "fd.txt", 8e9, source_stepping=False)
    ic = next(ln for ln in deck.splitlines() if ln.startswith(".ic "))
    assert "v(vcf_p)=0.35 " in ic + " " and ".options method=gear maxord=2" in deck.splitlines()
    with pytest.raises(BenchError):
        fdm.fd_deck(c, _fake_start(), 3.0, 2e-9, "fd.txt", 8e9, vcf_cm=float("nan"))


@pytest.mark.parametrize("cms", [(0.42,), (0.42, float("nan")), (0.42, 0.8), "ab", (0.0, 0.4)])
def test_current_curve_refuses_garbled_common_modes_before_running(cms, tmp_path):
    from benches import common as cmn
    with pytest.raises(BenchError):
        current_curve(cmn.corner("tt"), tmp_path, [3.0, -3.0], start=_fake_start(),
                      pulse_cm_v=cms)
    assert not any(tmp_path.iterdir())


def test_run_fd_retries_only_a_failed_operating_point(monkeypatch, tmp_path):
    import benches.fd as fdm
    from benches import common as cmn
    c = cmn.corner("tt")
    calls = []

    def fake(deck, folder, name, timeout_s=0):
        calls.append("gminsteps=0" in deck)
        if len(calls) == 1:
            raise BenchError("ngspice fd failed (exit 0) in x: Error: The operating point could "
                             "not be simulated successfully.")
        return "log", 2.5
    # the first try's CPU seconds are not known to the fake: only the second's come back
    monkeypatch.setattr(fdm, "run_deck", fake)
    assert fdm.run_fd(c, _fake_start(), 3.0, 1e-9, tmp_path / "a", 8e9) == ("log", 2.5)
    assert calls == [True, False]                 # source stepping, then ngspice's default

    calls.clear()

    def broken(deck, folder, name, timeout_s=0):
        calls.append(1)
        raise BenchError("ngspice fd failed (exit 1) in x: Error: unknown subckt: cp")
    monkeypatch.setattr(fdm, "run_deck", broken)
    with pytest.raises(BenchError, match="unknown subckt"):
        fdm.run_fd(c, _fake_start(), 3.0, 1e-9, tmp_path / "b", 8e9)
    assert calls == [1]                           # any other failure: no retry

    def never(deck, folder, name, timeout_s=0):
        raise BenchError("Error: Transient op failed, timestep too small")
    monkeypatch.setattr(fdm, "run_deck", never)
    with pytest.raises(BenchError, match="both ways"):
        fdm.run_fd(c, _fake_start(), 3.0, 1e-9, tmp_path / "c", 8e9)


def test_edge_delay_two_edges_when_asked():
    t = np.arange(0, 1.2e-9, 1e-12)
    a = np.sin(2 * np.pi * 2e9 * t)                  # rising at 0, 0.5, 1.0 ns
    b = np.sin(2 * np.pi * 2e9 * (t - 30e-12))
    assert edge_delay_s(t, a, b, 0.2e-9, min_edges=1 + 1) == pytest.approx(30e-12, abs=2e-14)
    with pytest.raises(BenchError):
        edge_delay_s(t, a, b, 0.2e-9)                # four wanted by default
    with pytest.raises(BenchError):
        edge_delay_s(t, a, b, 0.0, min_edges=1)


def test_check_settle_of_the_curve():
    import benches.fd as fdm
    fdm.check_settle(-8.0, 8e9, fdm.CURVE_T_DATA_S, fdm.CURVE_T_SETTLE_S)
    with pytest.raises(BenchError):                 # the curve's data start, the check's settle
        fdm.check_settle(-8.0, 8e9, fdm.CURVE_T_DATA_S, 0.5e-9)

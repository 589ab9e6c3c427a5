"""Known answers for the loop in time (model/acquire.py): the equations,
the plant against closed forms, the measurements of relock and settling,
and refusals of garbled input."""
import copy
import math

import numpy as np
import pytest

from model import acquire as aq
from model import params
from benches.logic import case_records

UI = 125e-12
F_BIT = 8e9


@pytest.fixture(scope="module")
def nominal():
    return case_records()["nominal_tt"][0]


def linear_record(nominal, *, kvco_hz_per_v, kpd_a_per_ui, c2_f, fd_a=None):
    """A synthetic record: one band at exactly 4 GHz at vctrl 0, a straight
    tuning line of kvco, a straight detector i = kpd (0.5 - p) over the
    whole UI, no idle, hold or drift currents."""
    rec = copy.deepcopy(nominal)
    rec["meta"]["corner"] = "synthetic"
    rec["ring"]["band_hz"] = [4e9] * 16
    rec["ring"]["vhold_v"] = 0.0
    rec["ring"]["tune_band"] = 0
    rec["ring"]["tune_vctrl_v"] = [-0.2, -0.1, 0.0, 0.1, 0.2]
    rec["ring"]["tune_f_hz"] = [4e9 + kvco_hz_per_v * v for v in (-0.2, -0.1, 0.0, 0.1, 0.2)]
    rec["ring"]["kcm_hz_per_v"] = 0.0
    rec["filter"]["c2_f"] = c2_f
    rec["filter"]["ccm_f"] = 0.0
    ph = [0.0, 0.25, 0.5, 0.75, 1.0]
    rec["pll"]["pd_phase_ui"] = ph
    rec["pll"]["pd_current_a"] = [kpd_a_per_ui * (0.5 - p) for p in ph]
    rec["pll"]["pd_zero_ui"] = 0.5
    for sec in ("pll", "fll"):
        rec[sec]["idle_a"] = [0.0] * len(rec["pll"]["idle_vctrl_v"])
        rec[sec]["hold_a"] = [0.0] * len(rec["pll"]["idle_vctrl_v"])
    if fd_a is not None:
        rec["fll"]["fd_current_a"] = [fd_a] * len(rec["fll"]["fd_offset_pct"])
    rec["hold"]["dvctrl_v_per_s"] = 0.0
    rec["hold"]["dvcm_v_per_s"] = 0.0
    return params.validate(rec)


def plant(rec, *, seed=1):
    return aq.Plant(record=rec, f_bit_hz=F_BIT, ui_s=UI, substep_s=125e-12, seed=seed,
                    prbs_order=7, phase_bins=64)


# ------------------------------------------------------------------ tables
def test_pchip_hits_points_and_keeps_a_line():
    p = aq.Pchip([0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 4.0, 6.0])
    for x in (0.0, 0.4, 1.7, 3.0):
        assert p(x) == pytest.approx(2 * x, abs=1e-12)
        assert p.slope(x) == pytest.approx(2.0, abs=1e-12)
    with pytest.raises(aq.ModelError):
        p(3.5)


def test_pchip_stays_monotone_on_a_convex_curve():
    x = [-0.2, 0.0, 0.07064, 0.2]
    y = [3.348e9, 3.730e9, 3.999853e9, 4.822e9]
    p = aq.Pchip(x, y)
    v = np.linspace(-0.2, 0.2, 401)
    f = np.array([p(q) for q in v])
    assert np.all(np.diff(f) > 0)
    assert p(0.07064) == pytest.approx(3.999853e9)


def test_pchip_refuses_a_falling_x():
    with pytest.raises(aq.ModelError):
        aq.Pchip([0.0, 0.0, 1.0], [1.0, 2.0, 3.0])


# -------------------------------------------------------------------- ring
def test_ring_frequency_in_ratio():
    f = aq.ring_frequency_hz(band_hz=3.984e9, tune_ratio=4.0 / 3.730, kcm_hz_per_v=0.0,
                             dvcm_v=0.1, tune_band_hz=3.730e9)
    assert f == pytest.approx(3.984e9 * 4.0 / 3.730)
    g = aq.ring_frequency_hz(band_hz=4e9, tune_ratio=1.0, kcm_hz_per_v=1e9, dvcm_v=0.04,
                             tune_band_hz=4e9)
    assert g == pytest.approx(4.04e9)


def test_fd_offset_sign_ring_slow_is_positive():
    assert aq.fd_offset_pct(f_bit_hz=8e9, f_ring_hz=3.96e9) == pytest.approx(1.0101, rel=1e-4)
    assert aq.fd_offset_pct(f_bit_hz=8e9, f_ring_hz=4.04e9) < 0


def test_fd_current_inside_and_outside_its_table():
    x, y = [-2.0, 0.0, 2.0], [-1e-7, 0.0, 3e-7]
    assert aq.fd_current_a(fd_offset_pct_table=x, fd_current_a_table=y,
                           offset_pct=1.0) == pytest.approx(1.5e-7)
    assert aq.fd_current_a(fd_offset_pct_table=x, fd_current_a_table=y,
                           offset_pct=-1.0) == pytest.approx(-0.5e-7)
    with pytest.raises(aq.ModelError):
        aq.fd_current_a(fd_offset_pct_table=x, fd_current_a_table=y, offset_pct=2.5)


def test_pd_current_periodic_and_extended_to_the_jump():
    x = [0.1, 0.5, 0.9]
    y = [3e-6, 0.0, -3e-6]          # 7.5 uA/UI falling through 0.5
    kw = dict(pd_phase_ui_table=x, pd_current_a_table=y)
    assert aq.pd_current_a(phase_ui=0.3, **kw) == pytest.approx(1.5e-6)
    assert aq.pd_current_a(phase_ui=1.3, **kw) == pytest.approx(1.5e-6)
    assert aq.pd_current_a(phase_ui=0.0, **kw) == pytest.approx(3.75e-6)
    assert aq.pd_current_a(phase_ui=0.999999, **kw) == pytest.approx(-3.75e-6, rel=1e-4)
    with pytest.raises(aq.ModelError):
        aq.pd_current_a(pd_phase_ui_table=[0.2, 0.9], pd_current_a_table=[1.0, -1.0],
                        phase_ui=0.5)


# ------------------------------------------------------------------ filter
def test_filter_step_matches_the_closed_form_of_equation_4_38():
    rz, cz, c1 = 10e3, 5e-12, 62.5e-15
    a, b = aq.filter_matrices(rz_ohm=rz, cz_f=cz, c2_f=50e-15, ccm_f=25e-15)
    ph, gm = aq.filter_step(a=a, b=b, dt_s=0.1e-9)
    x = np.zeros(2)
    i = 2e-6
    for k in range(1, 201):
        x = ph @ x + gm * i
        if k in (1, 5, 20, 200):
            want = aq.filter_voltage_step_v(rz_ohm=rz, cz_f=cz, c1_f=c1, i_a=i, t_s=k * 0.1e-9)
            assert x[0] == pytest.approx(want, rel=1e-9)
    # at 20 ns: the jump i Rz (Cz/(Cz+C1))^2 ~ 19.5 mV plus the ramp 7.9 mV
    assert x[0] == pytest.approx(0.0195 + 2e-6 * 20e-9 / (cz + c1), rel=0.02)


def test_filter_refuses_a_missing_capacitor():
    with pytest.raises(aq.ModelError):
        aq.filter_matrices(rz_ohm=10e3, cz_f=0.0, c2_f=50e-15, ccm_f=0.0)


# --------------------------------------------------------- the PLL, linear
def test_pll_step_response_against_the_closed_form(nominal):
    kvco, kpd = 1e9, 7.6e-6
    rec = linear_record(nominal, kvco_hz_per_v=kvco, kpd_a_per_ui=kpd, c2_f=1e-16)
    pl = plant(rec)
    c = rec["filter"]["cz_f"] + rec["filter"]["c2_f"]
    wn = aq.pll_natural_rad_s(kpd_a_per_ui=kpd, kvco_ui_per_s_per_v=2 * kvco, c_total_f=c)
    zeta = aq.pll_damping(rz_ohm=rec["filter"]["rz_ohm"], cz_f=rec["filter"]["cz_f"],
                          omega_n_rad_s=wn)
    assert 1.0 < zeta < 2.0
    e0 = 0.1
    pl.psi = pl.phi - (0.5 + e0)          # a phase step of +0.1 UI from lock
    run = dict(band=0, os_code=31, cal=0, cs=32, fll_en=0, pll_en=1)
    t = 0.0
    for _ in range(60):
        pl.advance(dt_s=1e-9, **run)
        t += 1e-9
        got = (pl.phase_ui() - 0.5) / e0
        want = aq.pll_phase_step_error(omega_n_rad_s=wn, zeta=zeta, t_s=t)
        assert got == pytest.approx(want, abs=0.02), f"t = {t * 1e9:.0f} ns"


def test_pll_step_response_catches_a_factor_of_two(nominal):
    rec = linear_record(nominal, kvco_hz_per_v=1e9, kpd_a_per_ui=7.6e-6, c2_f=1e-16)
    pl = plant(rec)
    c = rec["filter"]["cz_f"]
    wn2 = aq.pll_natural_rad_s(kpd_a_per_ui=7.6e-6, kvco_ui_per_s_per_v=1e9, c_total_f=c)
    z2 = aq.pll_damping(rz_ohm=10e3, cz_f=c, omega_n_rad_s=wn2)
    pl.psi = pl.phi - 0.6
    for _ in range(8):
        pl.advance(dt_s=1e-9, band=0, os_code=31, cal=0, cs=32, fll_en=0, pll_en=1)
    wrong = aq.pll_phase_step_error(omega_n_rad_s=wn2, zeta=z2, t_s=8e-9)
    assert abs((pl.phase_ui() - 0.5) / 0.1 - wrong) > 0.05


def test_phase_step_closed_form_known_points():
    assert aq.pll_phase_step_error(omega_n_rad_s=1e8, zeta=2.0, t_s=0.0) == pytest.approx(1.0)
    assert aq.pll_phase_step_error(omega_n_rad_s=1e8, zeta=1.0, t_s=1e-8) == pytest.approx(0.0)
    under = aq.pll_phase_step_error(omega_n_rad_s=1e8, zeta=0.5, t_s=2e-8)
    assert under < 0


# --------------------------------------------------------------- the FLL
def test_fll_pull_in_time_for_a_constant_detector_current(nominal):
    kvco, i_fd = 1e9, 0.4e-6
    rec = linear_record(nominal, kvco_hz_per_v=kvco, kpd_a_per_ui=7.6e-6, c2_f=50e-15,
                        fd_a=i_fd)
    pl = plant(rec)
    pl.x = (-0.04, -0.04)                  # the ring 40 MHz slow: +1 % offset
    f_start = pl.ring_hz(0)
    assert aq.fd_offset_pct(f_bit_hz=F_BIT, f_ring_hz=f_start) == pytest.approx(1.0101, rel=1e-3)
    pl.x = (-0.04, -0.04)
    t = 0.0
    while pl.ring_hz(0) < 4e9:
        pl.advance(dt_s=1e-9, band=0, os_code=31, cal=0, cs=32, fll_en=1, pll_en=0)
        t += 1e-9
        assert t < 5e-6
    want = aq.fll_pull_in_s(delta_f_hz=4e9 - f_start, kvco_hz_per_v=kvco, i_a=i_fd,
                            rz_ohm=10e3, cz_f=5e-12, c1_f=50e-15)
    assert t == pytest.approx(want, abs=2e-9)
    # a constant current ramps: 40 mV at 0.4 uA into 5.05 pF, less the Rz jump
    assert want == pytest.approx((0.04 - 0.4e-6 * 10e3 * (5 / 5.05) ** 2) * 5.05e-12 / 0.4e-6,
                                 rel=1e-3)


def test_fll_pull_in_refuses_the_wrong_direction():
    with pytest.raises(aq.ModelError):
        aq.fll_pull_in_s(delta_f_hz=1e7, kvco_hz_per_v=1e9, i_a=-1e-7, rz_ohm=1e4, cz_f=5e-12,
                         c1_f=5e-14)


# -------------------------------------------------------------- data path
def test_prbs_periods_match_the_project_generator():
    from benches.tx import prbs7
    assert list(aq.prbs_period(order=7)) == prbs7(127, 0x7F)
    p15 = aq.prbs_period(order=15)
    assert p15.size == 32767 and int(p15.sum()) == 16383   # inverted: one 0 more than 1s
    with pytest.raises(aq.ModelError):
        aq.prbs_period(order=9)


def test_check_words_flags_a_wrong_bit_and_a_constant_word():
    bits = list(aq.prbs_period(order=7)) * 4
    assert all(aq.check_words(bits=bits[:320], order=7)[2:])
    bad = bits[:320]
    bad[100] ^= 1
    ok = aq.check_words(bits=bad, order=7)
    assert ok[100 // 16] is False
    assert aq.check_words(bits=[0] * 64, order=7) == [False] * 4
    b15 = list(aq.prbs_period(order=15))[:640]
    assert all(aq.check_words(bits=b15, order=15)[2:])
    assert not any(aq.check_words(bits=b15, order=7)[2:])


def test_decisions_follow_the_eye(nominal):
    pl = plant(nominal)
    dp = pl.pattern
    open_bins = [m for m in range(64) if np.all((dp.v[:, m] > 0) == (dp.bits == 1))]
    assert 32 in open_bins and len(open_bins) > 30       # the nominal eye is open at p = 0.5
    pl.flip_decisions([5])
    assert dp.decide(5, 32, 0.0) == 1 - dp.sent(5)
    assert dp.decide(5, 32, 0.0) == dp.sent(5)            # each flip once


def test_expected_band_and_offset_code():
    bands = [2.65e9 + 0.14e9 * k for k in range(16)]      # band 9 3.91 GHz, band 10 4.05 GHz
    assert aq.expected_band(band_hz=bands, f_target_hz=4e9) == 10      # 4.05 nearer than 3.91
    assert aq.expected_band(band_hz=bands, f_target_hz=3.97e9) == 9    # 3.91 nearer than 4.05
    assert aq.expected_band(band_hz=bands, f_target_hz=9e9) == 15
    assert aq.expected_band(band_hz=bands, f_target_hz=1e9) == 0
    off = [(k - 31.6) * 2.5e-3 for k in range(64)]        # code 31 -1.5 mV, code 32 +1.0 mV
    assert aq.expected_offset_code(offset_code_v=off) == 32
    assert aq.expected_offset_code(offset_code_v=[v + 0.1 for v in off]) is None
    assert aq.expected_offset_code(offset_code_v=[v - 0.1 for v in off]) is None
    assert aq.expected_offset_code(offset_code_v=[v + 0.0023 for v in off]) == 31


# ------------------------------------------------------------ measurements
def test_settle_time_known_answer():
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    p = [0.9, 0.7, 0.56, 0.54, 0.49, 0.5]
    assert aq.settle_time_s(t_s=t, phase_ui=p, final_ui=0.5, tol_ui=0.05,
                            t_from_s=0.0) == 3.0
    # across the wrap: 0.98 is 0.02 UI from 0.0
    assert aq.settle_time_s(t_s=t, phase_ui=[0.5, 0.3, 0.98, 0.01, 0.0, 0.0], final_ui=0.0,
                            tol_ui=0.05, t_from_s=0.0) == 2.0
    assert aq.settle_time_s(t_s=t, phase_ui=[0.5] * 6, final_ui=0.5, tol_ui=0.05,
                            t_from_s=0.5) == 0.5


@pytest.mark.parametrize("bad", [dict(t_s=[], phase_ui=[]),
                                 dict(t_s=[0.0, 1.0], phase_ui=[0.5]),
                                 dict(t_s=[1.0, 0.0], phase_ui=[0.5, 0.5]),
                                 dict(t_s=[0.0, 1.0], phase_ui=[0.5, float("nan")]),
                                 dict(t_s=[0.0, 1.0], phase_ui=[0.5, 0.8])])
def test_settle_time_refuses_garbled_or_unsettled(bad):
    with pytest.raises(aq.ModelError):
        aq.settle_time_s(final_ui=0.5, tol_ui=0.05, t_from_s=0.0, **bad)


def test_settle_time_unsettled_is_its_own_outcome():
    # a last sample outside is NotSettled (the closed loop runs on, or ends
    # with a lower bound); a garbled trace is a plain ModelError, not that
    with pytest.raises(aq.NotSettled):
        aq.settle_time_s(t_s=[0.0, 1.0], phase_ui=[0.5, 0.8], final_ui=0.5, tol_ui=0.05,
                         t_from_s=0.0)
    for bad in (dict(t_s=[], phase_ui=[]), dict(t_s=[1.0, 0.0], phase_ui=[0.5, 0.5])):
        with pytest.raises(aq.ModelError) as exc:
            aq.settle_time_s(final_ui=0.5, tol_ui=0.05, t_from_s=0.0, **bad)
        assert not isinstance(exc.value, aq.NotSettled)


def test_relock_is_the_later_of_lock_and_settling():
    assert aq.relock_time_s(t_first_edge_s=1.0, t_lock_s=1.5, t_settle_s=1.2) == 0.5
    assert aq.relock_time_s(t_first_edge_s=1.0, t_lock_s=1.2, t_settle_s=1.5) == 0.5
    with pytest.raises(aq.ModelError):
        aq.relock_time_s(t_first_edge_s=1.0, t_lock_s=0.5, t_settle_s=0.6)
    with pytest.raises(aq.ModelError):
        aq.relock_time_s(t_first_edge_s=1.0, t_lock_s=math.nan, t_settle_s=1.2)


def test_worst_phase_in_both_orders():
    res = [{"phase_ui": 0.0, "relock_s": 70e-9}, {"phase_ui": 0.5, "relock_s": 90e-9},
           {"phase_ui": 0.25, "relock_s": 60e-9}]
    for order in (res, res[::-1]):
        w = aq.worst_over_phases(results=order)
        assert w["phase_ui"] == 0.5 and w["relock_s"] == 90e-9 and w["phases"] == 3
    w = aq.worst_over_phases(results=res + [{"phase_ui": 0.75, "relock_s": math.inf}])
    assert w["phase_ui"] == 0.75 and math.isinf(w["relock_s"])


def test_worst_phase_lower_bound_is_the_largest_in_both_orders():
    res = [{"phase_ui": 0.0, "relock_s": 70e-9},
           {"phase_ui": 0.25, "relock_s": math.inf, "relock_min_s": 2e-6},
           {"phase_ui": 0.5, "relock_s": math.inf, "relock_min_s": 1.5e-6}]
    for order in (res, res[::-1]):
        w = aq.worst_over_phases(results=order)
        assert math.isinf(w["relock_s"]) and w["relock_min_s"] == 2e-6
    assert aq.worst_over_phases(results=res[:1])["relock_min_s"] is None


@pytest.mark.parametrize("bad", [[], [{"phase_ui": 0.0}], [{"phase_ui": 0.0, "relock_s": -1.0}],
                                 [{"phase_ui": 0.0, "relock_s": math.nan}],
                                 [{"phase_ui": 0.0, "relock_s": 70e-9, "relock_min_s": 1e-6}],
                                 [{"phase_ui": 0.0, "relock_s": math.inf, "relock_min_s": math.nan}],
                                 [{"phase_ui": 0.0, "relock_s": math.inf, "relock_min_s": -1e-6}],
                                 [{"phase_ui": 0.0, "relock_s": math.inf, "relock_min_s": "x"}]])
def test_worst_phase_refuses_garbled(bad):
    with pytest.raises(aq.ModelError):
        aq.worst_over_phases(results=bad)


def test_lock_detector_rule():
    d = aq.LockDetector(good_words=4, bad_step=4, bad_limit=16)
    seq = [True] * 3
    assert [d.word(word_ok=w) for w in seq] == [False] * 3
    assert d.word(word_ok=True) is True
    for _ in range(3):
        assert d.word(word_ok=False) is True          # 4, 8, 12
    assert d.word(word_ok=False) is False             # 16: lost
    with pytest.raises(aq.ModelError):
        aq.LockDetector(good_words=0, bad_step=4, bad_limit=16)
    assert aq.LockDetector.freq_ok(count=258, target=256, tol=2)
    assert not aq.LockDetector.freq_ok(count=253, target=256, tol=2)


# ------------------------------------------- relock on synthetic records
def relock(rec, phase, **kw):
    args = dict(band=0, os_code=31, idle_s=1e-6, window_s=0.6e-6, settle_s=0.2e-6,
                f_bit_hz=F_BIT, ui_s=UI, freq_tol=0.012, substep_s=125e-12, step_s=1e-9, seed=2)
    args.update(kw)
    return aq.model_relock(record=rec, phase_ui=phase, **args)


def test_relock_on_a_fast_loop_is_the_lock_detectors_count(nominal):
    rec = linear_record(nominal, kvco_hz_per_v=2e9, kpd_a_per_ui=7.6e-6, c2_f=50e-15)
    r = relock(rec, 0.5)
    # 16 clean words after the two that fill the checker's history: 18 x 2 ns
    assert r["relock_s"] == pytest.approx(36e-9, abs=2.5e-9)
    assert r["t_settle_s"] <= r["t_lock_s"]


def test_relock_worst_phase_on_a_slow_loop(nominal):
    rec = linear_record(nominal, kvco_hz_per_v=2e9, kpd_a_per_ui=0.3e-6, c2_f=50e-15)
    res = [{"phase_ui": ph, "relock_s": relock(rec, ph)["relock_s"]} for ph in (0.5, 0.2)]
    assert res[1]["relock_s"] > res[0]["relock_s"] + 20e-9     # 0.3 UI to pull in
    for order in (res, res[::-1]):
        assert aq.worst_over_phases(results=order)["phase_ui"] == 0.2


def test_relock_after_a_drift_beyond_the_window(nominal):
    rec = linear_record(nominal, kvco_hz_per_v=2e9, kpd_a_per_ui=7.6e-6, c2_f=50e-15)
    rec["hold"]["dvctrl_v_per_s"] = -3e4        # 30 mV/us: 2 % slow after 1 us
    r = relock(rec, 0.5, window_s=0.3e-6)
    fast = relock(linear_record(nominal, kvco_hz_per_v=2e9, kpd_a_per_ui=7.6e-6,
                                c2_f=50e-15), 0.5, window_s=0.3e-6)
    assert r["relock_s"] > fast["relock_s"]


# ----------------------------------------------------------- garbled input
def test_plant_refuses_garbled_records(nominal):
    bad = copy.deepcopy(nominal)
    del bad["filter"]
    with pytest.raises(params.ParamsError):
        plant(bad)
    bad = copy.deepcopy(nominal)
    bad["pll"]["idle_vctrl_v"] = [-0.1, 0.0, 0.1]        # narrower than the tuning table
    for sec in ("pll", "fll"):
        for key in ("idle_a", "hold_a"):
            bad[sec][key] = [0.0] * 3
    with pytest.raises(aq.ModelError):
        plant(bad)
    bad = copy.deepcopy(nominal)
    bad["frontend"]["noise_vrms"] = 0.0
    with pytest.raises(aq.ModelError):
        plant(bad)


def test_plant_refuses_an_offset_dac_code_it_cannot_model(nominal):
    pl = plant(nominal)
    with pytest.raises(aq.ModelError):
        pl.advance(dt_s=1e-9, band=9, os_code=31, cal=0, cs=40, fll_en=0, pll_en=1)
    with pytest.raises(aq.ModelError):
        pl.advance(dt_s=1e-9, band=9, os_code=64, cal=0, cs=32, fll_en=0, pll_en=1)


def test_plant_bit_count_follows_the_clock(nominal):
    pl = plant(nominal)
    n = 0
    for _ in range(100):
        b, f = pl.advance(dt_s=1e-9, band=9, os_code=31, cal=1, cs=32, fll_en=0, pll_en=0)
        n += len(b)
    assert n == math.floor(pl.phi)
    assert n == pytest.approx(2 * nominal["ring"]["band_hz"][9] * 100e-9, abs=2)


def test_cal_bits_follow_the_offset_sign(nominal):
    rec = copy.deepcopy(nominal)
    rec["frontend"]["offset_code_v"] = [(k - 31.35) * 2.33e-3 for k in range(64)]
    rec["frontend"]["noise_vrms"] = 1e-3
    pl = plant(params.validate(rec))
    ones = []
    for code in (20, 31, 32, 45):
        bits = []
        for _ in range(50):
            bits += pl.advance(dt_s=1e-9, band=9, os_code=code, cal=1, cs=32, fll_en=0,
                               pll_en=0)[0]
        ones.append(sum(bits) / len(bits))
    assert ones[0] < 0.01 and ones[3] > 0.99
    assert 0.1 < ones[1] < 0.35 and 0.85 < ones[2] < 0.98     # -0.82 / +1.51 mV over 1 mV rms


def test_outside_a_table_is_its_own_error_with_the_point():
    x, y = [-4.0, -3.0, 3.0], [-2e-6, -1.5e-6, 1.4e-6]
    assert aq.linear_in_table(x=x, y=y, xv=-3.5, what="fd") == pytest.approx(-1.75e-6)
    for xv, end in ((-4.0018, -4.0), (3.2, 3.0)):
        with pytest.raises(aq.OutsideTable) as e:
            aq.linear_in_table(x=x, y=y, xv=xv, what="fd")
        assert e.value.value == xv and (e.value.lo, e.value.hi) == (-4.0, 3.0)
        assert isinstance(e.value, aq.ModelError)
    with pytest.raises(aq.ModelError) as e:
        aq.linear_in_table(x=x, y=y, xv=math.nan, what="fd")
    assert not isinstance(e.value, aq.OutsideTable)

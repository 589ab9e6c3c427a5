"""Tests of the channel model (model/channel.py) and of the channel bench's
measurements (benches/channel.py) on networks with known answers."""
from __future__ import annotations

import math
import os

import numpy as np
import pytest

from benches import channel as bench
from benches.common import BenchError, run_dir
from model import channel as chm

Z0 = 50.0


def lossless_segment(*, length_m, delay_per_m_s):
    return {"name": "lossless", "length_m": length_m, "rdc_ohm_per_m": 0.0,
            "rs_ohm_per_m_rthz": 0.0, "l_h_per_m": Z0 * delay_per_m_s,
            "c_f_per_m": delay_per_m_s / Z0, "tan_delta": 0.0}


# ------------------------------------------------------------------ model
def test_lossless_matched_line_is_0_db_with_its_delay():
    seg = lossless_segment(length_m=0.1, delay_per_m_s=6e-9)   # 600 ps
    f = np.array([0.0, 1e8, 1e9, 3.3e9, 16e9])
    s = chm.channel_s21(f_hz=f, segments=[seg], z_ref_ohm=Z0, f_ref_hz=1e9)
    assert np.allclose(np.abs(s), 1.0, atol=1e-12)
    # phase -w tau (wrapped): 600 ps at 1 GHz is -0.6 turn
    assert np.allclose(s, np.exp(-2j * np.pi * f * 600e-12), atol=1e-9)
    assert chm.lossless_delay_s(segments=[seg]) == pytest.approx(600e-12, rel=1e-12)


def test_series_resistor_between_50_ohm_ends():
    for r in (10.0, 37.0, 100.0):
        s = chm.s21_from_abcd(abcd=np.array([[1.0, r], [0.0, 1.0]]), z_ref_ohm=Z0)
        assert chm.loss_db(s21=s) == pytest.approx(20 * math.log10(1 + r / 100), abs=1e-12)
    # a line at DC is its resistance in series
    seg = dict(chm.PACKAGE, rdc_ohm_per_m=300.0, length_m=0.1)       # 30 ohm
    s0 = chm.channel_s21(f_hz=np.array([0.0]), segments=[seg], z_ref_ohm=Z0, f_ref_hz=1e9)
    assert chm.loss_db(s21=s0)[0] == pytest.approx(20 * math.log10(1.3), abs=1e-12)


def test_loss_grows_with_resistance_and_loss_tangent():
    f = np.array([4e9])
    base = chm.channel_s21(f_hz=f, segments=[chm.BOARD], z_ref_ohm=Z0, f_ref_hz=1e9)
    more_r = chm.channel_s21(f_hz=f, segments=[dict(chm.BOARD, rs_ohm_per_m_rthz=0.004)],
                             z_ref_ohm=Z0, f_ref_hz=1e9)
    more_g = chm.channel_s21(f_hz=f, segments=[dict(chm.BOARD, tan_delta=0.04)],
                             z_ref_ohm=Z0, f_ref_hz=1e9)
    assert chm.loss_db(s21=more_r)[0] > chm.loss_db(s21=base)[0] + 0.5
    assert chm.loss_db(s21=more_g)[0] > chm.loss_db(s21=base)[0] + 0.5


def test_project_channel_meets_its_target():
    loss4 = chm.loss_db(s21=chm.sdd21(f_hz=np.array([4e9])))[0]
    assert 8.0 <= loss4 <= 8.6


def test_ladder_matches_model_to_16_ghz():
    lad = chm.default_ladder()
    f = np.logspace(7, np.log10(16e9), 120)
    d = chm.loss_db(s21=chm.ladder_s21(f_hz=f, ladder=lad)) - chm.loss_db(s21=chm.sdd21(f_hz=f))
    assert np.max(np.abs(d)) < 0.25
    assert all(r >= 0 for r in lad["branch_r_ohm"])


def test_pulse_through_a_pure_delay_is_half_the_emf_delayed():
    tau = 100e-12
    t, v = chm.pulse_response_v(s21=lambda f: np.exp(-2j * np.pi * f * tau), dt_s=0.5e-12,
                                n_points=4096, t_start_s=50e-12, width_s=125e-12,
                                edge_s=30e-12, emf_v=1.2, delay_s=tau, lead_s=50e-12)
    x = chm.trapezoid_pulse_v(t_s=t - tau, t_start_s=50e-12, width_s=125e-12,
                              edge_s=30e-12, height_v=0.6)
    assert np.max(np.abs(v - x)) < 2e-3
    assert t[np.argmax(v)] > tau + 50e-12 + 30e-12      # after the delay, not before


def test_missing_or_garbled_parameter_raises():
    with pytest.raises(TypeError):
        chm.series_impedance_ohm_per_m(f_hz=1e9, rdc_ohm_per_m=1.0, rs_ohm_per_m_rthz=0.0)
    seg = dict(chm.BOARD)
    del seg["tan_delta"]
    with pytest.raises(KeyError):
        chm.channel_s21(f_hz=np.array([1e9]), segments=[seg], z_ref_ohm=Z0, f_ref_hz=1e9)
    with pytest.raises(ValueError):
        chm.channel_s21(f_hz=np.array([1e9]), segments=[dict(chm.BOARD, length_m="0.1 m")],
                        z_ref_ohm=Z0, f_ref_hz=1e9)
    with pytest.raises(ValueError):
        chm.channel_s21(f_hz=np.array([np.nan]), segments=[chm.BOARD], z_ref_ohm=Z0,
                        f_ref_hz=1e9)


def test_channel_config_missing_or_garbled(tmp_path):
    p = tmp_path / "system.toml"
    p.write_text("[channel]\nloss_db_at_4ghz = \"eight\"\nc_pad_f = 150e-15\n")
    with pytest.raises(ValueError):
        chm.channel_config(path=p)
    p.write_text("[channel]\nc_pad_f = 150e-15\n")
    with pytest.raises(KeyError):
        chm.channel_config(path=p)


# ------------------------------------------------------------------ bench
def test_loss_db_at_known_values_and_bad_input():
    f = np.array([1e9, 2e9, 4e9, 8e9])
    s = np.array([0.9, 0.7, 0.5, 0.3])
    assert bench.loss_db_at(f_hz=f, s21=s, at_hz=4e9) == pytest.approx(20 * math.log10(2))
    with pytest.raises(BenchError):
        bench.loss_db_at(f_hz=f, s21=s, at_hz=10e9)
    with pytest.raises(BenchError):
        bench.loss_db_at(f_hz=f[::-1], s21=s, at_hz=4e9)
    with pytest.raises(BenchError):
        bench.loss_db_at(f_hz=f, s21=np.array([0.9, np.nan, 0.5, 0.3]), at_hz=4e9)


def test_pulse_error_known_and_in_both_orders():
    t = np.linspace(0, 1e-9, 1001)
    ref = np.exp(-((t - 0.5e-9) / 50e-12) ** 2)
    bump = ref + 0.05 * np.exp(-((t - 0.7e-9) / 20e-12) ** 2)
    assert bench.pulse_error_pct(t_s=t, v_v=bump, t_model_s=t, v_model_v=ref) == \
        pytest.approx(5.0, abs=0.01)
    # unequal peaks: the share is of the model's peak, so the order matters
    assert bench.pulse_error_pct(t_s=t, v_v=2 * ref, t_model_s=t, v_model_v=ref) == \
        pytest.approx(100.0)
    assert bench.pulse_error_pct(t_s=t, v_v=ref, t_model_s=t, v_model_v=2 * ref) == \
        pytest.approx(50.0)
    with pytest.raises(BenchError):
        bench.pulse_error_pct(t_s=t, v_v=ref, t_model_s=t[:500], v_model_v=ref[:500])
    with pytest.raises(BenchError):
        bench.pulse_error_pct(t_s=t, v_v=np.full_like(t, np.nan), t_model_s=t, v_model_v=ref)


PI_6DB = (150.476, 37.352)     # shunt, series (ohm): matched 6.000 dB pi pad for 50 ohm


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT (for the header) not set")
def test_ac_measurement_on_known_attenuator():
    """The bench's ac deck and loss measurement on ngspice networks with a
    known answer: a matched 6 dB pi pad per leg, and a 50 ohm series
    resistor per leg (20 log10 1.5 = 3.522 dB)."""
    sh, se = PI_6DB
    pad = (".subckt channel in_p in_n out_p out_n vss\n"
           + "".join(f"Ra_{x} in_{x} vss {sh}\nRb_{x} in_{x} out_{x} {se}\nRc_{x} out_{x} vss {sh}\n"
                     for x in "pn") + ".ends channel\n")
    f, s = bench.run_ac(subckt_text=pad, folder=run_dir("channel/test_pad"), leg_ohm=50.0,
                        f_start_hz=1e9, f_stop_hz=1e10, points_per_decade=10)
    assert bench.loss_db_at(f_hz=f, s21=s, at_hz=4e9) == pytest.approx(6.000, abs=0.002)
    ser = (".subckt channel in_p in_n out_p out_n vss\n"
           "Rs_p in_p out_p 50\nRs_n in_n out_n 50\n.ends channel\n")
    f, s = bench.run_ac(subckt_text=ser, folder=run_dir("channel/test_series"), leg_ohm=50.0,
                        f_start_hz=1e9, f_stop_hz=1e10, points_per_decade=10)
    assert bench.loss_db_at(f_hz=f, s21=s, at_hz=4e9) == pytest.approx(20 * math.log10(1.5),
                                                                       abs=1e-4)

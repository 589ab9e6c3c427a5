"""The block measurements' reductions (benches/characterize.py) on inputs
with known answers: SPICE numbers, zero crossings and brackets in both
orders, the pulse response and its settling, the noise band and integral,
the detector bench's phases and currents, the lane's lines and the filter's
values read from the file; garbled input raises."""
import math
import os
from pathlib import Path

import numpy as np
import pytest

from benches import characterize as ch
from benches import common as cm
from benches.common import BenchError
from benches.prbs import prbs7

UI = 125e-12


def test_spice_numbers():
    assert ch.spice_number("10k") == pytest.approx(1e4)
    assert ch.spice_number("5p") == pytest.approx(5e-12)
    assert ch.spice_number("50f") == pytest.approx(5e-14)
    assert ch.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert ch.spice_number("2e-3") == pytest.approx(2e-3)
    assert ch.spice_number("3m") == pytest.approx(3e-3)       # milli, not mega
    for bad in ("", "k10", "1..2", "abc"):
        with pytest.raises(BenchError):
            ch.spice_number(bad)


def test_falling_zero_sign_and_garble():
    x = np.linspace(0.1, 0.9, 5)
    assert ch.falling_zero(x, 2e-6 * (0.52 - x)) == pytest.approx(0.52)
    with pytest.raises(BenchError):              # rising: the loop's wrong sign
        ch.falling_zero(x, x - 0.52)
    with pytest.raises(BenchError):
        ch.falling_zero(x[::-1], 0.52 - x[::-1])  # x must rise
    with pytest.raises(BenchError):
        ch.falling_zero(x, np.full(5, np.nan))


def test_tune_band_nearest_in_both_orders():
    f = [3.0e9 + 0.1e9 * k for k in range(16)]    # band 10 at 4.0 GHz
    assert ch.tune_band_of(f) == 10
    f2 = f[::-1]                                  # falling table: band 5 holds 4.0 GHz
    assert ch.tune_band_of(f2) == 5
    with pytest.raises(BenchError):
        ch.tune_band_of(f[:15])
    with pytest.raises(BenchError):
        ch.tune_band_of([math.nan] * 16)


def test_bracket_and_guess():
    vs = [-0.2, -0.1, 0.0, 0.1, 0.2]
    fs = [4e9 * (1 + 0.5 * v + 0.5 * v * v) for v in vs]   # 4 GHz at v = 0 exactly
    fs_shift = [f * (1 - 0.01) for f in fs]               # 4 GHz a little above 0
    a, b, g = ch.bracket_of(vs, fs_shift)
    assert (a[0], b[0]) == (0.0, 0.1)
    v_true = (-0.5 + math.sqrt(0.25 + 2 * (1 / 0.99 - 1))) / 1.0
    assert g == pytest.approx(v_true, abs=2e-3)
    with pytest.raises(BenchError):
        ch.bracket_of(vs, [f * 2 for f in fs])            # 4 GHz outside


def test_pulse_from_wave_known_pulse():
    dt = 1e-12
    t = np.arange(0.0, 10e-9, dt)
    t_p = 1e-9                                   # sent at t_p, arrives 5 UI later
    t_a = t_p + 5 * UI
    tau = 40e-12
    # a first-order response to a 1-UI pulse of height 0.3 V on a -0.2 V level
    on = np.clip(t - t_a, 0, None)
    off = np.clip(t - t_a - UI, 0, None)
    v = -0.2 + 0.3 * ((1 - np.exp(-on / tau)) * (t > t_a) - (1 - np.exp(-off / tau)) * (t > t_a + UI))
    p, t_first = ch.pulse_from_wave(t, v, t_p, 4e-9, UI / 16)
    assert max(p) == pytest.approx(0.3 * (1 - math.exp(-UI / tau)), rel=1e-3)
    assert min(p) > -1e-9                        # the all-0 level is taken out, not doubled
    assert t_first == pytest.approx(t_a - 2 * UI, abs=UI / 16)
    assert len(p) == pytest.approx((4e-9 - t_first) / (UI / 16), abs=1.5)
    with pytest.raises(BenchError):              # not settled by the end of its stretch
        ch.pulse_from_wave(t, v, t_p, t_a + 1.2 * UI, UI / 16)
    with pytest.raises(BenchError):
        ch.pulse_from_wave(t, np.full_like(t, -0.2), t_p, 3e-9, UI / 16)


def test_band_edge_and_noise_integral():
    f = np.logspace(6, 11, 501)
    h = 10 / np.sqrt(1 + (f / 5e9) ** 2)         # a first-order low-pass: -3 dB at 5 GHz
    assert ch.band_edge_hz(f, h) == pytest.approx(5e9, rel=5e-3)
    d = np.full_like(f, 2e-9)                    # white, 2 nV/sqrt(Hz)
    assert ch.integrate_noise_vrms(f, d, 5e9) == pytest.approx(2e-9 * math.sqrt(5e9 - 1e6), rel=1e-6)
    with pytest.raises(BenchError):
        ch.band_edge_hz(f, np.ones_like(f))
    with pytest.raises(BenchError):
        ch.integrate_noise_vrms(f, d, 1e12)


def _pd_waves(seg, bits, t0, charges, idle_a=-1e-7):
    """A clock rising through zero at 0 mod 2 UI (a sine), data crossing
    zero exactly at each boundary's segment phase (tanh edges), and the
    pump current IDLE_A plus, at each data edge of segment j, a pulse of
    CHARGES[j] (C) over one UI from 0.2 UI after the edge (a raised cosine)."""
    t = np.arange(0.0, t0 + (len(bits) + 1) * UI, 0.5e-12)
    ck = np.sin(2 * np.pi * t / (2 * UI))
    i = np.full_like(t, idle_a)
    d = np.full_like(t, 1.0 if bits[0] else -1.0)
    for j, s in enumerate(seg):
        k0, ph = s[0], s[3]
        k1 = seg[j + 1][0] if j + 1 < len(seg) else len(bits)
        for k in range(max(k0, 1), k1):
            if bits[k] != bits[k - 1]:
                e = t0 + (k + ph) * UI
                w = np.abs(t - e) < UI / 2
                d[t >= e + UI / 2] = 1.0 if bits[k] else -1.0
                d[w] = (1.0 if bits[k] else -1.0) * np.tanh((t[w] - e) / 5e-12)
                m = (t >= e + 0.2 * UI) & (t < e + 1.2 * UI)
                i[m] += charges[j] / UI * (1 - np.cos(2 * np.pi * (t[m] - e - 0.2 * UI) / UI))
    return t, ck, d, i


def test_pd_reduce_phases_and_currents():
    phases = (0.1, 0.3, 0.5, 0.7, 0.9)
    bits, seg, _ = ch.pd_stream(phases)
    t0 = 4 * 2 * UI
    q = [4e-6 * UI, 2e-6 * UI, 0.0, -2e-6 * UI, -4e-6 * UI]    # a pulse's charge an edge
    t, ck, d, i = _pd_waves(seg, bits, t0, q)
    ph, c = ch.pd_reduce(t, ck, d, i, seg, t0, -1e-7)
    assert ph == pytest.approx(list(phases), abs=2e-3)
    # the period's mean: idle + (64 transitions / 127 bits) x charge an edge / UI
    want = [-1e-7 + (64 / 127) * x / UI for x in q]
    assert c == pytest.approx(want, abs=2e-9)
    assert c[0] == pytest.approx(-1e-7 + 2.0157e-6, abs=2e-9)
    # the zero of the current against the phase, from the reduced points
    assert ch.falling_zero(ph, c) == pytest.approx(0.5 - 0.2 * 1e-7 / 1.0079e-6, abs=2e-3)
    # a window that lost an edge fails
    with pytest.raises(BenchError):
        ch.pd_reduce(t, ck, d, i, [s[:5] + (s[5] + 1,) for s in seg], t0, -1e-7)


def test_pd_stream_and_data_pwl_edges():
    bits, seg, idle = ch.pd_stream((0.2, 0.6))
    assert [s[3] for s in seg] == [0.2, 0.6]
    # a run-in of one copy (24 bits), then one copy of the 24-bit block a phase
    assert [s[0] for s in seg] == [0, 48]
    # the block's last edge 22 bits in: windows from 2.5 UI after one copy's to its own
    assert [s[1:3] for s in seg] == [pytest.approx((22 + 2.5 + 0.2, 46 + 2.5 + 0.2)),
                                     pytest.approx((46 + 2.5 + 0.2, 70 + 2.5 + 0.6))]
    assert idle == pytest.approx((seg[1][2] - 2.5 + 8.0, seg[1][2] - 2.5 + 14.0))
    k_last = 48 + 22
    assert len(set(bits[k_last:])) == 1 and bits[k_last] != bits[k_last - 1]   # the data held
    assert len(bits) >= idle[1] + 1
    pseg = ch._pwl_seg(seg)
    txt = ch.data_pwl(bits, pseg, 1e-9, 20e-12, 0.35, 0.7)
    pts = np.array([float(x) for x in txt.split()]).reshape(-1, 2)
    assert np.all(np.diff(pts[:, 0]) > 0)
    # the first edge of the second segment sits at t0 + (k + 0.6) UI
    k = next(k for k in range(seg[1][0], len(bits)) if bits[k] != bits[k - 1])
    mids = 0.5 * (pts[1:-1:2, 0] + pts[2::2, 0])
    assert np.min(np.abs(mids - (1e-9 + (k + 0.6) * UI))) < 1e-15
    with pytest.raises(BenchError):                         # edges that overlap
        ch.data_pwl([0, 1, 0, 1, 0, 1], [(0, 0, 0.0), (3, 3, -0.9)], 1e-9, 30e-12, 0.35, 0.7)
    for bad in ((), ("x", 0.5), (float("nan"),)):
        with pytest.raises(BenchError):
            ch.pd_stream(bad)


def test_pd_figures_known_answer_both_orders():
    ph, total, idle = [0.05, 0.95], [2.4e-6 + 1e-8, -2.6e-6 + 1e-8], 1e-8
    rec, x = ch.pd_figures(ph, total, idle)
    assert rec["pd_phase_ui"] == [0.05, 0.95]
    assert rec["pd_current_a"] == pytest.approx([2.4e-6, -2.6e-6])
    assert rec["pd_zero_ui"] == pytest.approx(0.05 + 0.9 * 2.4 / 5.0)
    assert x["pd_gain_a_per_ui"] == pytest.approx(-5e-6 / 0.9)
    assert x["pd_idle_a"] == 1e-8
    assert x["pd_zero_total_ui"] == pytest.approx(0.05 + 0.9 * 2.41 / 5.0)
    # the same points in the other order give the same record
    rec2, x2 = ch.pd_figures(ph[::-1], total[::-1], idle)
    assert rec2 == rec and x2 == x
    # a swapped sign (a current that rises through zero) has no falling zero
    with pytest.raises(BenchError):
        ch.pd_figures(ph, total[::-1], idle)
    for bad in (([0.05], [1e-6], 0.0), ([0.05, 0.05], [1e-6, -1e-6], 0.0),
                ([0.05, 0.95], [1e-6], 0.0), ([0.05, 0.95], [1e-6, float("nan")], 0.0),
                ([0.05, 0.95], [1e-6, -1e-6], None)):
        with pytest.raises(BenchError):
            ch.pd_figures(*bad)


def test_pd_wave_missing_or_garbled(tmp_path):
    with pytest.raises(BenchError):
        ch.pd_wave(tmp_path / "none.txt")
    (tmp_path / "g.txt").write_text("1 2 3\n4 5 6\n")
    with pytest.raises(BenchError):
        ch.pd_wave(tmp_path / "g.txt")
    (tmp_path / "h.txt").write_text("1 2 x 4 5 6\n")
    with pytest.raises(BenchError):
        ch.pd_wave(tmp_path / "h.txt")


def test_pd_rereduce_points_on_the_earlier_form():
    bits, seg, idle = ch.old_pd_stream((0.05, 0.95))
    assert [s[:2] for s in seg] == [(0, 2), (129, 131)] and idle == (267, 279)
    t0 = 4 * 2 * UI
    q = [2e-6 * UI, -3e-6 * UI]
    t, ck, d, i = _pd_waves([(k0, ka, ka, ph) for k0, ka, ph in seg], bits, t0, q, idle_a=5e-8)
    w = np.column_stack([t, ck, -ck, d, -d, i])
    r = ch.pd_rereduce_points(w, (0.05, 0.95), t0)
    assert r["idle_a"] == pytest.approx(5e-8, abs=1e-12)
    # both reductions read the period's mean: idle + (64/127) q / UI
    for name in ("old", "new"):
        assert r[name][0] == pytest.approx([0.05, 0.95], abs=2e-3)
        assert r[name][1] == pytest.approx([5e-8 + (64 / 127) * x / UI for x in q], abs=3e-9)


LANE_TXT = """* a lane
.subckt lane pad_p pad_n iref os5 os4 os3 os2 os1 os0 cal vdd vss
xbias iref vbn vdd vss bias
xterm pad_p pad_n pad_cm vss term
xctle pad_p pad_n pad_cm cal ctle_p ctle_n vbn vdd vss ctle
xla ctle_p ctle_n la_p la_n vbn vdd vss la
xpd la_p la_n i_p i_n e_p e_n r_p r_n de_p de_n do_p do_n vbn vdd vss hogge_pd
xring vc_p vc_n b3 b2 b1 b0 i_p i_n q_p q_n vbn vdd vss ring
xqd1 q_p q_n qd1_p qd1_n vbn vdd vss phbuf
xcp_pll e_p e_n r_p r_n pll_en vc_p vc_n vbt_pll vbn vdd vss cp nup=2 ndn=1
.ends lane
"""


def test_front_end_lines_and_la_nets():
    fe = ch.front_end_lines(LANE_TXT)
    assert [ln.split()[0] for ln in fe] == ["xbias", "xterm", "xctle", "xla"]
    assert fe[1] == "xterm pad_p pad_n pad_cm 0 term"          # vss is the deck's ground
    assert ch.la_nets(LANE_TXT) == ("ctle_p", "ctle_n", "la_p", "la_n")
    assert ch.lane_instance("xcp_pll", LANE_TXT)[-2:] == ["nup=2", "ndn=1"]
    with pytest.raises(BenchError):
        ch.lane_instance("xfd", LANE_TXT)
    with pytest.raises(BenchError):
        ch.front_end_lines(LANE_TXT.replace("xla ", "xlx "))
    with pytest.raises(BenchError):
        ch.lane_lines("* nothing\n")


def test_lpf_values_from_the_file_and_garbled():
    v = ch.lpf_values()
    assert v["rz"][1] == "rscale" and v["cz"][1] == "cscale" and v["c2"][1] == "cscale"
    assert v["rz"][0] > 0 and v["cz"][0] > v["c2"][0] > 0
    txt = ".subckt lpf vc_p vc_n vss\nRz vc_p zc {10k*rscale}\nCz zc vc_n {5p*cscale}\n" \
          "C2 vc_p vc_n {50f*cscale}\nCcm_p vc_p vss {25f*cscale}\nCcm_n vc_n vss {25f*cscale}\n.ends lpf\n"
    assert ch.lpf_values(txt)["cz"] == (pytest.approx(5e-12), "cscale")
    with pytest.raises(BenchError):
        ch.lpf_values(txt.replace("{10k*rscale}", "10k"))     # a value without its corner scale
    with pytest.raises(BenchError):
        ch.lpf_values(txt.replace("Cz zc vc_n {5p*cscale}\n", ""))


def test_draw_subset_keeps_the_lane_draw():
    draw = {"groups": {"xpd.xl1.ntrk_p": ["xpd.xl1.ntrk_p"], "xcp_pll.ntail_up": ["xcp_pll.ntail_up"],
                       "xla.xs1.nin_p": ["xla.xs1.nin_p"]},
            "draws": {"xpd.xl1.ntrk_p": 0.01, "xcp_pll.ntail_up": -0.02, "xla.xs1.nin_p": 0.005}}
    d, g = ch.draw_subset(draw, ("xpd.", "xcp_pll."))
    assert d == {"xpd.xl1.ntrk_p": 0.01, "xcp_pll.ntail_up": -0.02}
    assert set(g) == set(d)
    with pytest.raises(BenchError):
        ch.draw_subset(draw, ("xring.",))


def test_mean_between():
    t = np.linspace(0, 1e-9, 1001)
    y = np.where(t < 0.5e-9, 1.0, 3.0)
    assert ch.mean_between(t, y, 0.0, 1e-9) == pytest.approx(2.0, abs=5e-3)
    assert ch.mean_between(t, y, 0.6e-9, 0.9e-9) == pytest.approx(3.0)
    with pytest.raises(BenchError):
        ch.mean_between(t, y, 2e-9, 3e-9)


def test_frontend_stream_has_one_pulse_then_prbs():
    bits, kp, kq = ch.frontend_stream()
    assert bits[:kq].count(1) == 1 and bits[kp] == 1
    assert bits[kq:] == prbs7(ch.PRBS_BITS, 0x7F)


def test_fourier_series_reproduces_a_period():
    ph = np.linspace(0.0, 1.0, 201)
    v = 0.5 + 0.2 * np.sin(2 * np.pi * ph + 0.3) - 0.03 * np.sin(6 * np.pi * ph + 1.0)
    dc, hs = ch.fourier_series(ph, v, harmonics=5)
    assert dc == pytest.approx(0.5, abs=1e-6)
    assert hs[0][0] == pytest.approx(0.2, abs=1e-4)
    assert math.radians(hs[0][1]) == pytest.approx(0.3, abs=1e-3)
    assert hs[2][0] == pytest.approx(0.03, abs=1e-4)              # sign carried in the phase
    rebuilt = dc + sum(a * np.sin(2 * np.pi * (n + 1) * ph + math.radians(p))
                       for n, (a, p) in enumerate(hs))
    assert np.max(np.abs(rebuilt - v)) < 1e-4
    with pytest.raises(BenchError):
        ch.fourier_series(ph[:-1], v[:-1])                        # not a closed period


def test_pump_magnitudes_keep_the_loop_sign():
    assert ch.pump_magnitudes({"up_a": 11e-6, "dn_a": -5.2e-6}, "PLL") == (11e-6, 5.2e-6)
    for bad in ({"up_a": 11e-6, "dn_a": 5.2e-6},          # dn raises vctrl: a pump fault
                {"up_a": -11e-6, "dn_a": -5.2e-6},        # up lowers it
                {"up_a": math.nan, "dn_a": -5.2e-6}):
        with pytest.raises(BenchError):
            ch.pump_magnitudes(bad, "PLL")


# ----------------------------------------------------------------- the fd curve's offsets
# the band table of a tt run (GHz at the power-up loop voltage): 4 GHz between bands 9 and 10
BANDS_TT = [2.6492, 2.8032, 2.9443, 3.0990, 3.2229, 3.3769, 3.5161, 3.6701, 3.7702, 3.9226,
            4.0590, 4.2117, 4.3272, 4.4793, 4.6142, 4.7662]


def test_fll_start_offsets_known_answer():
    x_pos, x_neg = ch.fll_start_pct([f * 1e9 for f in BANDS_TT])
    assert x_pos == pytest.approx((4.0 / 3.9226 - 1) * 100, rel=1e-9)    # +1.97 %: data fast
    assert x_neg == pytest.approx((4.0 / 4.0590 - 1) * 100, rel=1e-9)    # -1.45 %
    # the table's order does not matter: the bracketing bands are found by frequency
    assert ch.fll_start_pct([f * 1e9 for f in reversed(BANDS_TT)]) == (x_pos, x_neg)


@pytest.mark.parametrize("table", [[], [4.1e9], [3.0e9, 3.5e9], [4.1e9, 4.5e9],
                                   [3.9e9, float("nan")], [3.9e9, -4.1e9], None, ["a", "b"]])
def test_fll_start_offsets_garbled_or_outside_raises(table):
    with pytest.raises(BenchError):
        ch.fll_start_pct(table)


def test_fd_curve_offsets_from_the_worst_start():
    # tt: worst start +1.97 %, times 1.25 = 2.47 %: inside the inner pair, two points
    assert ch.fd_curve_offsets([f * 1e9 for f in BANDS_TT]) == (-3.0, 3.0)
    # a band 3.1 % slow (and one 1 % fast): reach 3.9 -> 4.0 % on that side alone,
    # the inner pair kept (the -1 % start lies inside it)
    t = [3.6e9, 4.0e9 / 1.031, 4.0e9 / 0.99, 4.6e9]
    assert ch.fd_curve_offsets(t) == (-3.0, 3.0, 4.0)
    # the same start on the other side (a band 3.1 % fast) gives the reach there
    t = [3.6e9, 4.0e9 / 1.01, 4.0e9 / 0.969, 4.6e9]
    assert ch.fd_curve_offsets(t) == (-4.0, -3.0, 3.0)
    # both starts beyond: each side its own reach (3.1 % -> 4.0, 2.6 % -> 3.5)
    t = [3.6e9, 4.0e9 / 1.031, 4.0e9 / 0.974, 4.6e9]
    assert ch.fd_curve_offsets(t) == (-3.5, -3.0, 3.0, 4.0)
    # fast, in the model bench's run of that change: bands 3.8755 and 4.0496 GHz, starts +3.21 / -1.22 %
    t = [3.7176e9, 3.8755e9, 4.0496e9, 4.1688e9]
    assert ch.fd_curve_offsets(t) == (-3.0, 3.0, 4.5)
    with pytest.raises(BenchError):
        ch.fd_curve_offsets([4.1e9, 4.2e9])


def test_check_curve_reach():
    bands = [f * 1e9 for f in BANDS_TT]
    assert ch.check_curve_reach([-2.87, 3.13], bands) == [-2.87, 3.13]
    with pytest.raises(BenchError):                 # misses the +1.97 % start
        ch.check_curve_reach([-2.87, 1.9], bands)
    with pytest.raises(BenchError):                 # misses the -1.45 % start
        ch.check_curve_reach([-1.4, 3.13], bands)
    for bad in ([3.13, -2.87], [-2.87, -2.87, 3.1], [-2.87], [-2.87, float("nan")], ["a", 3.0]):
        with pytest.raises(BenchError):
            ch.check_curve_reach(bad, bands)


def test_fd_start_of_the_record_ring():
    snap = {"f_hz": 4.0002e9}
    s = ch.fd_start_of({"tune_band": 10, "lock_vctrl_v": -0.0189},
                       {"snap": snap, "f_lock_hz": 4.0002e9})
    assert s == {"band": 10, "vctrl": -0.0189, "snap": snap, "f_hz": 4.0002e9}
    with pytest.raises(BenchError):
        ch.fd_start_of({"tune_band": 10}, {"snap": snap, "f_lock_hz": 4e9})
    with pytest.raises(BenchError):
        ch.fd_start_of({"tune_band": 10, "lock_vctrl_v": 0.0}, {"f_lock_hz": 4e9})


def test_pulse_cm_of_the_pump_bench_states():
    pump = {"idle_vctrl_v": [-0.2, -0.1, 0.0, 0.1, 0.2],
            "fll_detail": {"cm_up_v": [0.3, 0.35, 0.4254, 0.45, 0.5],
                           "cm_dn_v": [0.31, 0.36, 0.4291, 0.46, 0.51]}}
    assert ch.pulse_cm_of(pump) == (0.4254, 0.4291)          # up first, at vctrl = 0
    # the record's plan: up and dn at vctrl = 0 alone, named by their own loop voltages
    lean = {"idle_vctrl_v": pump["idle_vctrl_v"],
            "fll_detail": {"cm_up_v": [0.4254], "vctrl_up_v": [0.0],
                           "cm_dn_v": [0.41, 0.4291], "vctrl_dn_v": [-0.1, 0.0]}}
    assert ch.pulse_cm_of(lean) == (0.4254, 0.4291)
    with pytest.raises(BenchError):
        ch.pulse_cm_of({**lean, "fll_detail": {**lean["fll_detail"], "vctrl_up_v": [0.1]}})
    with pytest.raises(BenchError):
        ch.pulse_cm_of({**lean, "fll_detail": {**lean["fll_detail"], "vctrl_dn_v": [0.0]}})
    for bad in ({}, {"idle_vctrl_v": [-0.2, 0.2], "fll_detail": pump["fll_detail"]},
                {"idle_vctrl_v": pump["idle_vctrl_v"], "fll_detail": {"cm_up_v": [0.4] * 5}},
                {"idle_vctrl_v": pump["idle_vctrl_v"],
                 "fll_detail": {"cm_up_v": [float("nan")] * 5, "cm_dn_v": [0.4] * 5}}):
        with pytest.raises(BenchError):
            ch.pulse_cm_of(bad)


def test_phbuf_wires_cell_scales_every_wire_load_and_nothing_else():
    text = (".subckt other a b\nCw a 0 {cwire*wscale}\n.ends other\n"
            ".subckt phbuf in_p in_n out_p out_n vbn vdd vss cwout={cwire}\n"
            "Rl_p vdd out_p {rl*rscale}\nCw_out_p out_p vss {cwout*wscale}\n"
            "Cw_tail tail vss {cwire*wscale}\n.ends phbuf\n")
    name, cell = ch.phbuf_wires_cell(2.0, text)
    assert name == "phbuf_wires2"
    assert cell.startswith(".subckt phbuf_wires2 in_p in_n out_p out_n vbn vdd vss cwout={cwire}")
    assert cell.rstrip().endswith(".ends phbuf_wires2")
    assert "{cwout*(2*wscale)}" in cell and "{cwire*(2*wscale)}" in cell
    assert "{rl*rscale}" in cell and "other" not in cell        # the other cell is left alone
    assert ch.phbuf_wires_cell(0.5, text)[0] == "phbuf_wires0p5"
    for bad_text in (text.replace("phbuf", "phbuz"), text + text[text.index(".subckt phbuf"):],
                     text.replace("wscale", "wsc")):
        with pytest.raises(BenchError):
            ch.phbuf_wires_cell(2.0, bad_text)
    for bad in (0.0, -1.0, float("nan")):
        with pytest.raises(BenchError):
            ch.phbuf_wires_cell(bad, text)
    # the real cell: its three wire loads
    name, cell = ch.phbuf_wires_cell(2.0)
    assert cell.count("(2*wscale)") == 3


def test_at_wire_scale_rewrites_signoff_header_for_its_corner_only(tmp_path, monkeypatch):
    hdr = tmp_path / "header.spice"
    hdr.write_text("* tt wscale=2.0\n.include x.pm\n.param vdd=0.7\n.param wscale=2.0\n"
                   ".param cwire=1.5e-16\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(hdr))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    c = {"name": "tt", "wscale": 2.0, "process": "tt"}
    with ch.at_wire_scale(c, 1.0, tmp_path / "w1") as c1:
        assert c1["wscale"] == 1.0 and c["wscale"] == 2.0
        got = cm.header_text(c1)
        assert ".param wscale=1\n" in got and "wscale=2" not in got
        assert ".param cwire=1.5e-16" in got and got.startswith("* tt wscale=1\n")
        # the process's header is left as it is: parts at 2x run beside it
        assert os.environ["SIGNOFF_HEADER"] == str(hdr)
        assert ".param wscale=2.0" in cm.header_text(c)
        assert ".param wscale=1\n" in cm.header_text({**c1, "extra": 1})   # copies keep it
    assert os.environ["SIGNOFF_HEADER"] == str(hdr)
    assert ".param wscale=2.0" in cm.header_text(c)
    # an exception inside gives the header back too
    with pytest.raises(RuntimeError):
        with ch.at_wire_scale(c, 1.0, tmp_path / "w1"):
            raise RuntimeError("inside")
    assert os.environ["SIGNOFF_HEADER"] == str(hdr)
    for bad in ("* tt\n.param vdd=0.7\n", "* tt\n.param wscale=2\n.param wscale=2\n"):
        hdr.write_text(bad)
        with pytest.raises(BenchError):
            with ch.at_wire_scale(c, 1.0, tmp_path / "w1"):
                pass
    with pytest.raises(BenchError):
        with ch.at_wire_scale(c, 0.0, tmp_path / "w1"):
            pass


def test_at_wire_scale_without_signoff_sets_the_corner_only(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    c = cm.corner("tt")
    c2 = {**c, "wscale": 2.0}
    with ch.at_wire_scale(c2, 1.0, Path("/nonexistent")) as c1:
        assert ".param wscale=1\n" in cm.header_text(c1)


# ------------------------------------------------------------------ the draw's devices
def test_detector_clock_buffer_is_the_rings_i_phbuf():
    assert ch.detector_clock_buffer() == "xring.xbuf_i."
    nets = ch.lane_nets()
    # its outputs are xpd's clock nets
    assert nets["xring.xbuf_i.nin_p"][0] in ("i_p", "i_n")
    # a second driver on the clock nets is refused
    extra = dict(nets)
    extra["xfd.nextra"] = ("i_p", "x", "0", "0")
    with pytest.raises(cm.BenchError):
        ch.detector_clock_buffer(extra)
    with pytest.raises(cm.BenchError):
        ch.detector_clock_buffer({k: v for k, v in nets.items()
                                  if not k.startswith("xring.xbuf_i.")})


def test_lane_draw_covers_the_detector_its_clock_buffer_pumps_dac_and_bias():
    c = cm.corner("tt")
    d = ch.lane_draw(c, 1)
    lane = ch.lane_groups(["xpd.", "xring.", "xcp_pll.", "xcp_fll.", "xcpdac.", "xbias."])
    drawn = set(d["groups"])
    for pre in ("xpd.", "xring.xbuf_i.", "xcp_pll.", "xcp_fll.", "xcpdac.", "xbias."):
        want = {k for k in lane if k.startswith(pre)}
        assert want and want <= drawn, pre
    assert sum(1 for k in drawn if k.startswith("xpd.")) == 56
    # the ring's own cells and its other buffers carry none
    assert not any(k.startswith("xring.") and not k.startswith("xring.xbuf_i.") for k in drawn)
    assert "xring.xbuf_i." in d["prefixes"] and "xpd." in d["prefixes"]


def test_deck_draw_moves_paths_and_keeps_names():
    draw = {"groups": {"xring.xbuf_i.ntail": ["xring.xbuf_i.ntail"],
                       "xpd.xl1.ntrk_p": ["xpd.xl1.ntrk_p"], "xla.n1": ["xla.n1"]},
            "draws": {"xring.xbuf_i.ntail": 0.01, "xpd.xl1.ntrk_p": -0.02, "xla.n1": 0.03}}
    d, g = ch.deck_draw(draw, ("xpd.", "xring.xbuf_i."), {"xring.xbuf_i.": "xbuf_i."})
    assert d == {"xring.xbuf_i.ntail": 0.01, "xpd.xl1.ntrk_p": -0.02}
    assert g == {"xring.xbuf_i.ntail": ["xbuf_i.ntail"], "xpd.xl1.ntrk_p": ["xpd.xl1.ntrk_p"]}
    with pytest.raises(cm.BenchError):
        ch.deck_draw(draw, ("xnothere.",))

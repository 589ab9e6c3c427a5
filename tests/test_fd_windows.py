"""Tests of the fd bench's adaptive windows (benches/fd.py): the sampled
phase learnt from runs, the start-phase placement, the aliasing points'
model windows, the stop rule's deck lines and the decided-sign count. Pure
functions, no ngspice."""
import numpy as np
import pytest

from benches.common import BenchError
from benches import fd
from benches.fd import (PhaseKnowledge, alias_window_s, decided_wrong_count, place_start,
                        ring_cycles_at, rule_pulses, run_order, sample_observations,
                        source_rising_edges, start_lag, stop_lines, transition_brackets)

F = 4.0e9
FB = 2 * F


# ----------------------------------------------------------------- ring phase
def test_ring_cycles_at_known_answer():
    tc = np.array([1.0, 2.0, 3.0]) * 1e-9           # crossings 1 ns apart
    got = ring_cycles_at(tc, 1e9, np.array([1.0, 1.25, 2.5, 3.5]) * 1e-9)
    assert np.allclose(got, [0.0, 0.25, 1.5, 2.5])
    with pytest.raises(BenchError):
        ring_cycles_at(tc, 1e9, np.array([0.5e-9]))   # before the first crossing
    with pytest.raises(BenchError):
        ring_cycles_at(tc[:1], 1e9, np.array([1e-9]))


def test_start_lag_known_answer_and_sign():
    f = 4e9
    # started at phase 0.3, the ring 0.02 cycles late: crossings at (k + 0.7 + 0.02) / f
    tc = (np.arange(6) + 0.7 + 0.02) / f
    assert start_lag(tc, f, 0.3) == pytest.approx(0.02, abs=1e-9)
    tc = (np.arange(6) + 0.7 - 0.03) / f           # early: a negative lag
    assert start_lag(tc, f, 0.3) == pytest.approx(-0.03, abs=1e-9)
    with pytest.raises(BenchError):
        start_lag(np.array([5e-9]), f, 0.0)


# ----------------------------------------------------------------- brackets
def _obs(trans, n=200, seed=3):
    """Samples of a sampler that reads 1 on the arc (trans[0], trans[1])."""
    rng = np.random.default_rng(seed)
    psi = rng.random(n)
    val = (psi - trans[0]) % 1.0 < (trans[1] - trans[0]) % 1.0
    return psi, val


def test_brackets_known_answer_both_orders():
    psi, val = _obs((0.10, 0.62))
    b = transition_brackets(psi, val)
    assert len(b) == 2
    (lo0, hi0, a0), (lo1, hi1, a1) = b
    assert lo0 < 0.10 < hi0 and hi0 - lo0 < 0.03 and a0 is True
    assert lo1 < 0.62 < hi1 and hi1 - lo1 < 0.03 and a1 is False
    assert transition_brackets(psi[::-1], val[::-1]) == b


def test_brackets_wrap_and_swapped_values():
    psi = 0.005 + 0.01 * np.arange(100)
    val = (psi - 0.999) % 1.0 < (0.48 - 0.999) % 1.0
    b = transition_brackets(psi, val)
    lo, hi, after = b[1]
    assert after is True and lo == pytest.approx(0.995) and hi == pytest.approx(1.005)
    b2 = transition_brackets(psi, ~val)                             # values swapped
    assert [x[2] for x in b2] == [not x[2] for x in b]


def test_brackets_stray_sample_is_merged():
    psi, val = _obs((0.30, 0.80), n=100)
    psi = np.append(psi, 0.298)
    val = np.append(val, True)                    # read the other way near its transition
    b = transition_brackets(psi, val)
    assert len(b) == 2 and b[0][0] < 0.298 and 0.30 < b[0][1] < 0.35 and b[0][2] is True


def test_brackets_one_value_is_nothing_known_and_garbled_raises():
    assert transition_brackets(np.array([0.1, 0.5]), np.array([True, True])) == []
    with pytest.raises(BenchError):
        transition_brackets(np.array([0.1, 0.2, 0.5, 0.6]), np.array([1, 0, 1, 0], bool))
    with pytest.raises(BenchError):
        transition_brackets(np.array([0.1, np.nan]), np.array([True, False]))
    with pytest.raises(BenchError):
        transition_brackets(np.array([0.1, 0.2]), np.array([True]))


# ----------------------------------------------------------------- observations
def test_sample_observations_reads_the_sampler_after_its_edge():
    t = np.arange(0, 4e-9, 1e-12)
    ring = np.sin(2 * np.pi * F * t - 0.3)                 # rising crossings at 0.3/(2 pi F) + k/F
    te = np.array([1.0e-9, 1.5e-9, 2.0e-9, 3.9e-9])        # the last one's read is past the end
    s0 = np.where(t < 1.6e-9, 0.3, -0.3)                  # 1 after the first edge, 0 after the second
    s1 = -s0
    psi, v0, v1 = sample_observations(t, ring, s0, s1, te, F)
    assert psi.size == 3
    tc0 = 0.3 / (2 * np.pi * F)
    assert np.allclose(psi, (2 * F * (te[:3] - tc0)) % 1.0, atol=2e-3)
    assert list(v0) == [True, False, False] and list(v1) == [False, True, True]
    with pytest.raises(BenchError):
        sample_observations(t, ring, s0[:-1], s1, te, F)


# ----------------------------------------------------------------- the rule
def test_rule_pulses_directions():
    # the ideal model's sequence for data faster than twice the ring: up at every change
    q = np.array([0, 0, 1, 1, 1, 0, 0], bool)
    i = np.array([0, 1, 1, 1, 0, 0, 1], bool)
    up, dn = rule_pulses(q, i)
    assert list(up + dn) == [1, 1, 0, 1, 1, 1]
    s = int(np.sum(up - dn))
    up2, dn2 = rule_pulses(q[::-1], i[::-1])             # the same path backwards
    assert int(np.sum(up2 - dn2)) == -s and abs(s) == 5
    upn, dnn = rule_pulses(q, i, -1)                     # the sign swaps up and down
    assert list(upn) == list(dn) and list(dnn) == list(up)
    # both samplers change at one edge: one up and one down
    u3, d3 = rule_pulses(np.array([0, 1], bool), np.array([0, 1], bool))
    assert (int(u3[0]), int(d3[0])) == (1, 1)
    with pytest.raises(BenchError):
        rule_pulses(q, i, 0)


def test_rule_matches_the_ideal_model():
    # fd.ideal_crossings is the rule on ideal samples: the same counts
    for x in (0.5, -0.5, 2.0, -2.0):
        u, d = fd.ideal_crossings(x, 20e-9, 30e-12, 1.0, t_from_s=0.0)
        ui = 1.0 / (2 * fd.F_RING_HZ * (1 + x / 100))
        te = source_rising_edges(x, 2 * fd.F_RING_HZ, 20e-9)
        w = 2 * np.pi * 2 * fd.F_RING_HZ
        q = np.sin(w * te + 1.0) < 0
        i = np.sin(w * (te + 30e-12) + 1.0) < 0
        up, dn = rule_pulses(q, i)
        assert (int(up.sum()), int(dn.sum())) == (u, d), (x, ui)


def _ideal_knowledge(phi=0.06, tau_turns=0.24, n=300, seed=5, sign=1):
    """PhaseKnowledge of an ideal detector: s0 reads 1 on (phi, phi + 0.5), s1
    the same arc tau_turns lower."""
    k = PhaseKnowledge()
    psi, v0 = _obs((phi, phi + 0.5), n, seed)
    v1 = (psi - (phi - tau_turns)) % 1.0 < 0.5
    k.add("s0", psi, v0)
    k.add("s1", psi, v1)
    k.lags.append(0.0)
    k.rule_signs.append(sign)
    return k, phi, tau_turns


def _events(x, phase, phi, tau_turns, t_stop):
    te = source_rising_edges(x, FB, t_stop)
    psi = (2 * (F * te + phase)) % 1.0
    s0 = (psi - phi) % 1.0 < 0.5
    s1 = (psi - (phi - tau_turns)) % 1.0 < 0.5
    return te, s0, s1


@pytest.mark.parametrize("x", [2.0, -2.0, 0.5, -0.5, 0.2, -0.2])
def test_place_start_puts_two_single_crossings_right_after_the_settle(x):
    know, phi, tau = _ideal_knowledge()
    cap = fd.T_SETTLE_S + fd.t_window_s(x)
    ph, t1, t2, fid, t2e = place_start(x, FB, F, know, cap)
    te, s0, s1 = _events(x, ph, phi, tau, cap)
    c0 = s0[1:] != s0[:-1]
    c1 = s1[1:] != s1[:-1]
    tk = te[1:]
    k = np.nonzero((c0 | c1) & (tk >= fd.T_SETTLE_S))[0]
    assert k.size >= 2 and not (c0[k[0]] and c1[k[0]]) and not (c0[k[1]] and c1[k[1]])
    assert not np.any((c0 | c1) & (tk >= fd.T_SETTLE_S - fd.STRADDLE_S) & (tk < fd.T_SETTLE_S))
    assert t1 <= tk[k[0]] and t2e <= tk[k[1]] <= t2
    beat = fd.beat_s(x)
    # the second crossing comes about a quadrant after the settle, not half a beat
    assert t2 - fd.T_SETTLE_S < 0.25 * beat * 1.05 + 0.2 * beat
    assert t2 - fd.T_SETTLE_S > 0.2 * beat
    assert fid.startswith(("s0:", "s1:"))


def test_place_start_needs_both_samplers_known():
    k = PhaseKnowledge()
    psi, v0 = _obs((0.1, 0.6))
    k.add("s0", psi, v0)
    k.add("s1", psi, np.ones_like(v0))              # one value only: nothing known
    assert place_start(1.0, FB, F, k, 5e-9) is None


def test_alias_window_nets_two_under_the_ideal_rule():
    know, phi, tau = _ideal_knowledge()
    for x, ph in ((8.0, 0.1), (-8.0, 0.37), (4.0, 0.2), (-4.0, 0.0)):
        w = alias_window_s(x, FB, F, know, ph, 8e-9)
        assert w is not None and 0.1e-9 <= w <= 8e-9
        te, s0, s1 = _events(x, ph, phi, tau, fd.T_SETTLE_S + w)
        up, dn = rule_pulses(s0, s1)
        tk = te[1:]
        sel = (tk >= fd.T_SETTLE_S) & (tk + fd.PULSE_LAG_S <= fd.T_SETTLE_S + w)
        net = int(np.sum((up - dn)[sel])) * (1 if x > 0 else -1)
        assert net >= fd.MIN_NET_PULSES


def test_alias_window_none_without_the_rule_sign():
    know, _, _ = _ideal_knowledge()
    know.rule_signs.append(-1)                       # the runs disagree
    assert alias_window_s(8.0, FB, F, know, 0.1, 8e-9) is None


def test_alias_window_sign_swapped_is_not_the_same_window():
    # with the rule's sign swapped the model sees the detector wrong: no window qualifies
    know, _, _ = _ideal_knowledge(sign=-1)
    assert alias_window_s(4.0, FB, F, know, 0.2, 8e-9) is None


# ----------------------------------------------------------------- the run
def test_source_rising_edges_known_answer():
    te = source_rising_edges(0.0, FB, 3e-9)
    bits = fd.data_bits(40)
    k = [j for j in range(1, 40) if bits[j] and not bits[j - 1]]
    assert te[0] == pytest.approx(fd.T_DATA_S + k[0] / FB)
    assert np.allclose(te[:3], fd.T_DATA_S + np.array(k[:3]) / FB)
    te2 = source_rising_edges(8.0, FB, 3e-9)          # faster data: earlier edges
    assert te2[2] < te[2]


def test_run_order():
    xs = [-8, -4, -2, -1, -0.5, -0.2, 0.2, 0.5, 1, 2, 4, 8]
    assert run_order(xs) == [[2, -2], [1, -1], [0.5, -0.5], [0.2, -0.2], [4, -4], [8, -8]]


def test_stop_lines():
    ln = stop_lines(20e-9, 0.7, 2)
    text = "\n".join(ln)
    assert "tran 1e-12 2e-08 0 1e-12" in text
    assert "gt 0.35" in text and "fd_np > 1.5" in text
    assert text.count("resume") == 1 and "stop when time > $&fd_tchk" in text
    for bad in (0, 1.5, True):
        with pytest.raises(BenchError):
            stop_lines(20e-9, 0.7, bad)
    with pytest.raises(BenchError):
        stop_lines(fd.T_SETTLE_S, 0.7, 2)


# ----------------------------------------------------------------- decided signs
def test_decided_wrong_count():
    ok = [(0.2, 2, 0, 1e-3, 1e-7), (-0.2, 0, 2, -1e-3, -1e-7)]
    assert decided_wrong_count(ok) == 0
    # one net pulse only: not decided, wrong (both orders)
    one = [(0.2, 1, 0, 1e-3, 1e-7), (-0.2, 0, 3, -1e-3, -1e-7)]
    assert decided_wrong_count(one) == 1 and decided_wrong_count(one[::-1]) == 1
    # two net pulses but the current wrong
    assert decided_wrong_count([(1.0, 3, 1, 1e-3, -1e-9)]) == 1
    # the sign swapped everywhere
    assert decided_wrong_count([(0.2, 0, 2, -1e-3, -1e-7), (-0.2, 2, 0, 1e-3, 1e-7)]) == 2
    for bad in ([], [(0.2, 2, 0)], [(0.0, 2, 0, 1.0)], [(0.2, -1, 0, 1.0)], [None]):
        with pytest.raises(BenchError):
            decided_wrong_count(bad)


def test_knowledge_inconsistent_samples_are_not_known():
    k = PhaseKnowledge()
    k.add("s0", [0.1, 0.3, 0.5, 0.7], [True, False, True, False])
    assert k.brackets("s0") is None
    k.add("s1", [0.1, 0.6], [True, False])
    b = k.brackets("s1")
    assert b is not None and b[0][0] == pytest.approx(0.1 - fd.PSI_WIDEN)


def test_pause_reports_and_real_errors():
    from benches.fd import is_pause_report
    ok = ["16: condition met: stop  when time > 7e-10",
          "doAnalyses: Too many iterations without convergence", "",
          "tran simulation interrupted"]
    assert is_pause_report(ok, 1)
    ok2 = ["17: condition met: stop  when time > 9e-10", "doAnalyses: pause requested", "",
           "simulation interrupted"]
    assert is_pause_report(ok2, 1)
    # the same message without a stop condition before it is a real failure
    bad = ["Note: Source stepping completed", "doAnalyses: Too many iterations without convergence",
           "", "tran simulation interrupted"]
    assert not is_pause_report(bad, 1)
    bad2 = ["16: condition met: stop  when time > 7e-10", "doAnalyses: Timestep too small", "",
            "run simulation(s) aborted"]
    assert not is_pause_report(bad2, 1)
    assert not is_pause_report(["Error: unknown subckt"], 0)


def test_plan_point_falls_back_to_the_spread_phase_and_the_cap():
    from benches.fd import plan_point
    empty = PhaseKnowledge()
    p = plan_point(0.5, FB, F, empty, 0.3, {})
    assert p["adaptive"] and p["phase"] == 0.3 and p["pred"] is None
    assert p["cap"] == pytest.approx(fd.t_window_s(0.5))
    q = plan_point(-8.0, FB, F, empty, 0.7, {})
    assert not q["adaptive"] and q["phase"] == 0.7 and q["cap"] == pytest.approx(fd.T_MIN_S)
    know, _, _ = _ideal_knowledge()
    r = plan_point(8.0, FB, F, know, 0.1, {})
    assert not r["adaptive"] and r["phase"] == 0.1 and r["cap"] < fd.T_MIN_S
    s = plan_point(1.0, FB, F, know, 0.1, {})
    assert s["adaptive"] and s["pred"] is not None and s["first"].startswith(("s0", "s1"))


def test_pulse_decisions_match_pulses_to_sampler_changes():
    from benches.fd import decisions_wrong, edge_changes, pulse_decisions, pulse_starts
    t = np.arange(0, 3e-9, 1e-12)
    te = np.array([0.2e-9, 1.0e-9, 2.0e-9])
    s0 = np.where(t < 1.03e-9, 0.3, -0.3)             # s0 changes at the second edge
    s1 = np.where(t < 2.06e-9, -0.3, 0.3)             # s1 at the third
    c0, c1 = edge_changes(t, s0, s1, te)
    assert list(c0) == [False, True, False] and list(c1) == [False, False, True]
    up = np.where(((t > 1.16e-9) & (t < 1.23e-9)) | ((t > 2.17e-9) & (t < 2.24e-9)), 0.7, 0.0)
    st = pulse_starts(t, up, 0.21, 0.49, 0.5e-9, 3e-9 - 1e-12)
    assert np.allclose(st, [1.161e-9, 2.171e-9], atol=2e-12)
    assert pulse_decisions(st, te, c0, c1) == (0, {"s0", "s1"})
    # a pulse with no change before it, and one too late after its edge
    assert pulse_decisions(np.array([0.35e-9, 1.45e-9]), te, c0, c1) == (2, set())
    assert pulse_decisions(st[:1], te, c0, c1) == (0, {"s0"})
    assert not decisions_wrong(0, 2, True) and decisions_wrong(0, 1, True)
    assert not decisions_wrong(0, 1, False) and decisions_wrong(1, 2, False)
    with pytest.raises(BenchError):
        decisions_wrong(-1, 2, True)
    with pytest.raises(BenchError):
        edge_changes(t, s0, s1, np.array([3.5e-9]))


def test_first_check_and_stop_lines_start():
    from benches.fd import first_check_s
    assert first_check_s(None) is None
    t = first_check_s((1e-9, 8e-9, 7e-9))
    assert t == pytest.approx(fd.T_SETTLE_S + 0.9 * (7e-9 - fd.T_SETTLE_S))
    assert "let fd_tchk = 6.35e-09" in "\n".join(stop_lines(20e-9, 0.7, 2, t))
    # never before the settle plus one chunk
    assert f"let fd_tchk = {fd.T_SETTLE_S + fd.STOP_CHUNK_S:.6g}" in "\n".join(
        stop_lines(20e-9, 0.7, 2, 0.1e-9))
    with pytest.raises(BenchError):
        stop_lines(5e-9, 0.7, 2, 6e-9)                # the first look after the cap

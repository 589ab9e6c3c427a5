"""Tests of the hold bench's second solve of a suspect held point
(benches/hold.py node_currents, suspect_point, run_points): a point whose
servo current at a loop node is above what the keeper can deliver is solved
again with the retry's larger shunt, and that result is taken; a held point
within the keeper's reach is not."""
import math

import pytest

from benches import hold as hb
from benches import pump as pb
from benches.common import BenchError, corner


def _pt(ip_a, in_a, vp=0.45, vn=0.25):
    r = hb.R_HOLD_SERVO_OHM
    return {"vp": vp, "vn": vn, "hp": vp + ip_a * r, "hn": vn + in_a * r}


def test_node_currents_known_and_garbled():
    ip, i_n = hb.node_currents(_pt(343e-9, -2e-12))
    assert ip == pytest.approx(343e-9) and i_n == pytest.approx(-2e-12)
    ip, i_n = hb.node_currents(_pt(-5e-9, 7e-9))          # the other order of signs
    assert ip == pytest.approx(-5e-9) and i_n == pytest.approx(7e-9)
    with pytest.raises(BenchError):
        hb.node_currents({**_pt(0, 0), "hp": math.nan})
    with pytest.raises(KeyError):
        hb.node_currents({"vp": 0.4})


def test_suspect_point_either_node():
    assert hb.suspect_point(_pt(343e-9, 0.0)) and hb.suspect_point(_pt(0.0, -343e-9))
    assert not hb.suspect_point(_pt(90e-9, -90e-9))      # the keeper's caps
    assert hb.suspect_point(_pt(90e-9, 0.0), limit_a=50e-9)


def _log(ip_a, in_a):
    p = _pt(ip_a, in_a)
    return (f"POINT 0\nv(vc_p) = {p['vp']:.9e}\nv(vc_n) = {p['vn']:.9e}\n"
            f"v(h_p) = {p['hp']:.9e}\nv(h_n) = {p['hn']:.9e}\nUSLOCK_DONE\n")


def test_run_points_solves_a_suspect_point_again(monkeypatch, tmp_path):
    c = corner("tt")
    monkeypatch.setattr(hb, "op_deck", lambda *a, **k: f"* d\n.options noopiter rshunt={pb.RSHUNT_OHM:g}\n")
    runs = []

    def first(deck, folder, name, shunts=None):
        return _log(343e-9, 0.0), None

    def second(deck, folder, name, *a, **k):
        runs.append(deck)
        return _log(0.15e-9, -0.1e-9)
    monkeypatch.setattr(hb.pb, "run_with_retry", first)
    monkeypatch.setattr(hb.cm, "run_ngspice", second)
    got = hb.run_points(c, {}, 0.0, [(0.2, 0.35)], None, None, False, tmp_path, "cm")
    assert len(runs) == 1 and f"rshunt={pb.RETRY_SHUNTS_OHM[-1]:g}" in runs[0]
    assert hb.node_currents(got[0])[0] == pytest.approx(0.15e-9, rel=1e-3)
    # a point the keeper can hold is kept as it is
    runs.clear()
    monkeypatch.setattr(hb.pb, "run_with_retry", lambda *a, **k: (_log(40e-9, -30e-9), None))
    got = hb.run_points(c, {}, 0.0, [(0.2, 0.35)], None, None, False, tmp_path, "cm")
    assert not runs and hb.node_currents(got[0])[0] == pytest.approx(40e-9, rel=1e-3)


def test_held_point_both_nodes_and_garbled():
    p = {"vp": 0.45, "vn": 0.25}
    assert hb.held_point(p, (0.2, 0.35))
    assert not hb.held_point({"vp": 0.4586, "vn": 0.25}, (0.2, 0.35))
    assert not hb.held_point({"vp": 0.45, "vn": 0.2586}, (0.2, 0.35))
    assert not hb.held_point(p, (-0.2, 0.35))                    # vctrl's sign swapped
    with pytest.raises(BenchError):
        hb.held_point({"vp": 0.45}, (0.2, 0.35))
    with pytest.raises(BenchError):
        hb.held_point(p, (0.2, math.nan))


def test_run_points_solves_an_unheld_point_again(monkeypatch, tmp_path):
    """ngspice's transient op left the point unheld with a small servo
    current: it is solved again with the larger shunt."""
    c = corner("tt")
    monkeypatch.setattr(hb, "op_deck", lambda *a, **k: f"* d\n.options noopiter rshunt={pb.RSHUNT_OHM:g}\n")
    runs = []

    def unheld(deck, folder, name, shunts=None):
        return _log(-0.4e-9, 0.4e-9).replace("v(vc_p) = 4.500000000e-01", "v(vc_p) = 4.586000000e-01"), None

    def second(deck, folder, name, *a, **k):
        runs.append(deck)
        return _log(0.1e-9, -0.1e-9)
    monkeypatch.setattr(hb.pb, "run_with_retry", unheld)
    monkeypatch.setattr(hb.cm, "run_ngspice", second)
    got = hb.run_points(c, {}, 0.0, [(0.2, 0.35)], None, None, False, tmp_path, "op")
    assert len(runs) == 1 and got[0]["vp"] == pytest.approx(0.45)

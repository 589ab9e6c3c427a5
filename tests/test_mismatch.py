"""Tests of the mismatch draw (benches/mismatch.py): one draw per logical
device, stable per path, rms equal to sigma, read-back parsed and checked."""
import numpy as np
import pytest

from benches import mismatch as mm

NET = """
* a leaf with a split device and a plain one
.subckt leaf a b vss
Nin_00 a b vss vss nmos_lvt l=20n nfin=2
Nin_01 a b vss vss nmos_lvt l=20n nfin=2
Ntail b a vss vss nmos_lvt l=20n
+ nfin=4
R1 a b 1k
.ends leaf
.subckt top a b vss
x1 a b vss leaf
x2 b a vss leaf
.ends top
"""


def test_flatten_and_group():
    paths = mm.flatten("top", NET)
    assert paths == ["x1.nin_00", "x1.nin_01", "x1.ntail", "x2.nin_00", "x2.nin_01", "x2.ntail"]
    g = mm.group(paths)
    assert g["x1.nin"] == ["x1.nin_00", "x1.nin_01"]      # two instances, one device
    assert set(g) == {"x1.nin", "x1.ntail", "x2.nin", "x2.ntail"}
    assert set(mm.group(paths, within=["x2."])) == {"x2.nin", "x2.ntail"}


def test_draw_rms_stable_and_seeded():
    names = [f"d{k}" for k in range(50)]
    d = mm.draw(names, 3, 0.012)
    assert mm.drawn_sigma_v(d) == pytest.approx(0.012, rel=1e-9)
    assert d == mm.draw(names[::-1], 3, 0.012)             # order does not matter
    assert d != mm.draw(names, 4, 0.012)                   # the seed does
    # a device's direction does not depend on the others in the set
    sub = mm.draw(names[:10], 3, 0.012)
    assert all(np.sign(sub[n]) == np.sign(d[n]) for n in sub)
    d2 = mm.draw(names, 3, 0.024)
    assert d2["d0"] == pytest.approx(2 * d["d0"])          # a factor of 2 in sigma shows


def test_alter_and_readback_round_trip():
    g = mm.group(mm.flatten("top", NET))
    d = mm.draw(g, 1, 0.012)
    alters = mm.alter_lines(d, g, prefix="xdut.")
    assert alters.count("alter n.xdut.x1.nin_0") == 2
    log = "\n".join(f"@n.xdut.{inst}[delvtrand] = {d[name]:.6e}"
                    for name, insts in g.items() for inst in insts)
    back = mm.read_back(log, g, prefix="xdut.")
    assert back == pytest.approx(d, rel=1e-5)
    assert mm.drawn_sigma_v(back) == pytest.approx(0.012, rel=1e-4)


def test_garbled_inputs_raise():
    g = mm.group(mm.flatten("top", NET))
    d = mm.draw(g, 1, 0.012)
    log = "\n".join(f"@n.{inst}[delvtrand] = {d[name]:.6e}"
                    for name, insts in g.items() for inst in insts)
    with pytest.raises(mm.MismatchError):                  # one instance missing
        mm.read_back(log.replace("@n.x1.nin_01", "@n.x1.other"), g)
    with pytest.raises(mm.MismatchError):                  # instances of one device disagree
        mm.read_back(log.replace(f"@n.x1.nin_01[delvtrand] = {d['x1.nin']:.6e}",
                                 "@n.x1.nin_01[delvtrand] = 0.5"), g)
    with pytest.raises(mm.MismatchError):
        mm.read_back(log.replace(f"{d['x2.ntail']:.6e}", "nan-ish"), g)
    with pytest.raises(mm.MismatchError):
        mm.draw([], 1, 0.012)
    with pytest.raises(mm.MismatchError):
        mm.draw(["a"], 1, 0.0)
    with pytest.raises(mm.MismatchError):
        mm.flatten("nothere", NET)
    with pytest.raises(mm.MismatchError):
        mm.alter_lines({"x9.n": 0.01}, g)


def test_check_applied_catches_a_missing_or_different_draw():
    draws = {"xa.n1": 0.0123, "xa.n2": -0.0081}
    back = {"xa.n1": 0.0123, "xa.n2": -0.0081}
    assert mm.check_applied(back, draws) is back
    with pytest.raises(mm.MismatchError):
        mm.check_applied({"xa.n1": 0.0123, "xa.n2": 0.0}, draws)      # not applied
    with pytest.raises(mm.MismatchError):
        mm.check_applied({"xa.n1": 0.0123, "xa.n2": 0.0081}, draws)   # sign slipped
    with pytest.raises(mm.MismatchError):
        mm.check_applied({"xa.n1": 0.0123}, draws)                    # missing


UNITS = """
* a cell of parallel instances, and unit cells named alike each with its own resistor
.subckt cell out vg vss
Npar_00 out vg s vss nmos_lvt l=20n nfin=2
Npar_01 out vg s vss nmos_lvt l=20n nfin=2
Rs s vss 1k
Nu_00 out vg su0 vss nmos_lvt l=20n nfin=1
Ru0 su0 vss 10k
Nu_01 out vg su1 vss nmos_lvt l=20n nfin=1
Ru1 su1 vss 10k
Nu_02 out vg su1 vss nmos_lvt l=20n nfin=1
.ends cell
.subckt top a b vss
xc a b vss cell
xd b a 0 cell
.ends top
"""


def test_flatten_nets_names_each_net_at_the_top():
    nets = mm.flatten_nets("top", UNITS)
    assert list(nets) == mm.flatten("top", UNITS)
    assert nets["xc.npar_00"] == ("a", "b", "xc.s", "vss")
    assert nets["xd.npar_00"] == ("b", "a", "xd.s", "0")          # ground as "0"
    assert nets["xc.nu_01"] == ("a", "b", "xc.su1", "vss")
    with pytest.raises(mm.MismatchError):                          # a net missing on x
        mm.flatten_nets("top", UNITS.replace("xd b a 0 cell", "xd b a cell"))
    with pytest.raises(mm.MismatchError):
        mm.flatten_nets("nothere", UNITS)


def test_group_parallel_keeps_parallel_instances_and_splits_unit_cells():
    nets = mm.flatten_nets("top", UNITS)
    g = mm.group_parallel(nets)
    # parallel instances (all four nets alike): one device, as group() names it
    assert g["xc.npar"] == ["xc.npar_00", "xc.npar_01"]
    # unit cells named alike on their own source nets: a device each (the two on su1 one)
    assert g["xc.nu_00"] == ["xc.nu_00"]
    assert g["xc.nu_01"] == ["xc.nu_01", "xc.nu_02"]
    assert "xc.nu" not in g
    assert set(k for k in g if k.startswith("xd.")) == {"xd.npar", "xd.nu_00", "xd.nu_01"}
    assert set(mm.group_parallel(nets, within=["xd."])) == {"xd.npar", "xd.nu_00", "xd.nu_01"}
    # name-only grouping would have made the three unit cells one device
    assert mm.group(list(nets))["xc.nu"] == ["xc.nu_00", "xc.nu_01", "xc.nu_02"]
    with pytest.raises(mm.MismatchError):
        mm.group_parallel(nets, within=["xnothere."])

"""Tests of the cpdac's unit-cell netlist (circuits/cpdac.sp and its
generator in benches/cpdac.py) and of the cpdac bench's measurement code:
every weight 2^k is 2^k cells, each with its own source node and its own
resistor; the reference diodes and the copy are cells the same way; the
loop's draw groups (benches/pump.py loop_groups) see every cell as a
device of its own; the transfer's LSB, full scale, DNL at the carry and its
sign, the spread's rms and worst (unequal values in both orders); garbled or
missing inputs raise. No simulation."""
from __future__ import annotations

import re
from collections import Counter

import numpy as np
import pytest

from benches import characterize as ch
from benches import common as cm
from benches import cpdac as dac
from benches import mismatch as mm
from benches import pump as pb
from benches.common import BenchError

U = 90e-9


def _body():
    subs = mm.subckts(dac.NETLIST.read_text())
    ports, body = subs["cpdac"]
    return ports, [ln.split() for ln in body]


def _elements(kind):
    return [t for t in _body()[1] if t[0][0].lower() == kind]


# ------------------------------------------------------------------ netlist
def test_netlist_is_the_generators():
    head, body = dac.split_netlist(dac.NETLIST.read_text())
    assert body == dac.netlist_body()
    assert head.startswith("* cpdac") and ".subckt" not in head.lower()
    with pytest.raises(BenchError):
        dac.split_netlist(head)                                  # no .subckt
    with pytest.raises(BenchError):
        dac.split_netlist(head + body + body)                    # two


def test_ports_unchanged():
    ports, _ = _body()
    assert ports == ["cs5", "cs4", "cs3", "cs2", "cs1", "cs0", "out_p", "out_n", "vbt", "vdd",
                     "vss"]


def _cells(gate, drain, rail):
    """{drain node: [(device, source node, fins)]} of the devices on GATE
    whose drain is DRAIN (a regex), each source node checked to have exactly
    one resistor, to RAIL, and nothing else but its wire load."""
    fets = _elements("n")
    res = _elements("r")
    caps = _elements("c")
    out = {}
    for t in fets:
        d, g, s = t[1].lower(), t[2].lower(), t[3].lower()
        if g != gate or not re.fullmatch(drain, d):
            continue
        fins = int(re.search(r"nfin=(\d+)", " ".join(t)).group(1))
        out.setdefault(d, []).append((t[0].lower(), s, fins))
    for d, cells in out.items():
        for name, s, _ in cells:
            rr = [r for r in res if s in (r[1].lower(), r[2].lower())]
            assert len(rr) == 1, f"{name}: {len(rr)} resistors on its source {s}"
            assert {rr[0][1].lower(), rr[0][2].lower()} == {s, rail}, rr[0]
            others = [f for f in fets if s in [x.lower() for x in f[1:5]] and f[0].lower() != name]
            assert not others, f"{name}'s source {s} shared with {others}"
            assert sum(s in (cc[1].lower(), cc[2].lower()) for cc in caps) == 1
    return out, {r[0].lower(): r[3] for r in res}


def test_every_weight_is_its_own_unit_cells():
    src, rv = _cells("vgp", r"xp\d", "vdd")
    snk, rv2 = _cells("vgn", r"xn\d", "vss")
    for k in range(6):
        for side, node in ((src, f"xp{k}"), (snk, f"xn{k}")):
            cells = side[node]
            assert len(cells) == 2 ** k, (node, len(cells))
            assert len({s for _, s, _ in cells}) == 2 ** k         # each its own source node
            assert all(f == 1 for _, _, f in cells)               # one unit: one fin
    # every unit cell's resistor is the same (the ratios are cell counts)
    units = [v for k, v in {**rv, **rv2}.items() if k.startswith(("rsrc_", "rsnk_"))]
    assert len(units) == 126 and set(units) == {"{1.16meg*rscale}"}


def test_reference_diodes_and_copy_are_cells():
    dio_p, rv = _cells("vgp", r"vgp", "vdd")
    cpy_p, _ = _cells("vgp", r"vgn", "vdd")
    dio_n, _ = _cells("vgn", r"vgn", "vss")
    for cells in (dio_p["vgp"], cpy_p["vgn"], dio_n["vgn"]):
        assert len(cells) == dac.REF_CELLS
        assert len({s for _, s, _ in cells}) == dac.REF_CELLS
        assert {f for _, _, f in cells} == {dac.REF_FINS}
    # a reference fin's resistance within a few % of a unit's (nearly the unit's density:
    # the ratio is the fins' and the resistors')
    r = ch.spice_number(dac.REF_R) * dac.REF_FINS / ch.spice_number(dac.UNIT_R)
    assert 1.0 < r < 1.05
    assert rv["rdio_p_c00"] == "{150k*rscale}" and rv["rdac_t"] == "{16k*rscale}"
    tail = [t for t in _elements("n") if t[0].lower() == "ndac_t"]
    assert len(tail) == 1 and tail[0][1:5] == ["vgp", "vbt", "sdt", "vss"] and "nfin=1" in tail[0]


def test_the_draw_groups_see_each_cell_as_a_device():
    g = pb.loop_groups(cm.leaf_netlist_text(), pb.read_lane_weights())
    fets = [t[0].lower() for t in _elements("n")]
    assert len(fets) == 1 + 3 * dac.REF_CELLS + 12 + 6 * 4 + 2 * 63
    devs = dac.cpdac_devices(g)
    assert devs == sorted(f"xcpdac.{n}" for n in fets)
    assert all(g[k] == [k] for k in devs)                      # one instance each
    for name in ("nsrc_b5c31", "nsnk_b0c00", "ndio_p_c11", "ncpy_p_c00", "ndio_n_c05"):
        assert mm.logical(f"xcpdac.{name}") == f"xcpdac.{name}"
    # and the draw gives them distinct offsets
    d = pb.loop_draws(cm.corner("tt"), 3, g)
    vals = [d[k] for k in devs]
    assert len(set(vals)) == len(vals)


def test_cell_names_and_garbled():
    assert dac.cell_name("src", 5, 31) == "b5c31"
    assert dac.cell_name("snk", 0, 0) == "b0c00"
    for bad in (("src", 5, 32), ("src", 6, 0), ("snk", 0, 1), ("pmos", 1, 0), ("src", -1, 0)):
        with pytest.raises(BenchError):
            dac.cell_name(*bad)


def test_seed_draw_subsets():
    c = cm.corner("tt")
    g = dac.dac_groups()
    a = dac.seed_draw(c, 2, g, "dac")
    assert set(a["draws"]) == set(dac.cpdac_devices(g)) == set(a["groups"])
    b = dac.seed_draw(c, 2, g, "loop")
    assert set(a["draws"]) < set(b["draws"])
    assert any(k.startswith("xcp_pll.") for k in b["draws"])
    assert any(k.startswith("xbias.") for k in b["draws"])
    assert not any(k.startswith("xcp_fll.") for k in b["draws"])
    assert all(a["draws"][k] == b["draws"][k] for k in a["draws"])
    with pytest.raises(BenchError):
        dac.seed_draw(c, 2, g, "pump")


# ------------------------------------------------------------------ transfer
def _binary(weights_u, u=U):
    """Currents of an offset-binary DAC whose bits 0..4 weigh weights_u[k] u
    (on at 1) and bit 5 -weights_u[5] u (on at 0)."""
    out = []
    for code in range(64):
        i = sum(weights_u[k] for k in range(5) if (code >> k) & 1)
        if not (code >> 5) & 1:
            i -= weights_u[5]
        out.append(i * u)
    return out


def test_transfer_ideal_known_answer():
    t = dac.transfer(_binary([1, 2, 4, 8, 16, 32]))
    assert t["lsb"] == pytest.approx(U)
    assert t["fs_pos"] == pytest.approx(31 * U) and t["fs_neg"] == pytest.approx(-32 * U)
    assert t["zero"] == pytest.approx(0.0, abs=1e-18)
    assert np.allclose(t["dnl"], 0.0, atol=1e-9) and t["nonmonotonic"] == 0
    assert t["carry_dnl"] == pytest.approx(0.0, abs=1e-9)
    t2 = dac.transfer(_binary([2, 4, 8, 16, 32, 64]))          # a factor of 2
    assert t2["lsb"] == pytest.approx(2 * U) and t2["fs_neg"] == pytest.approx(-64 * U)


def test_transfer_carry_dnl_sign_and_worst():
    # bit 5 at 32.5 u: the 31 -> 32 step is 1.5 u, the LSB 63.5/63 u
    t = dac.transfer(_binary([1, 2, 4, 8, 16, 32.5]))
    lsb = 63.5 / 63 * U
    assert t["lsb"] == pytest.approx(lsb)
    assert t["carry_dnl"] == pytest.approx(1.5 * U / lsb - 1)
    assert t["worst_step"] == 31 and t["worst_dnl"] == pytest.approx(t["carry_dnl"])
    assert t["fs_pos"] == pytest.approx(31 * U) and t["fs_neg"] == pytest.approx(-32.5 * U)
    # bit 5 at 31.5 u: the carry step short, the DNL negative
    t = dac.transfer(_binary([1, 2, 4, 8, 16, 31.5]))
    assert t["carry_dnl"] == pytest.approx(0.5 * 63 / 62.5 - 1) and t["carry_dnl"] < 0
    # a larger error at the 15 -> 16 carry (bit 4 at 17 u) is the worst, in either order
    t = dac.transfer(_binary([1, 2, 4, 8, 17.2, 32.5]))
    assert t["worst_step"] in (15, 47) and abs(t["worst_dnl"]) > abs(t["carry_dnl"])
    t = dac.transfer(_binary([1, 2, 4, 8, 16.1, 34]))
    assert t["worst_step"] == 31
    # bit 5 at 30 u: the carry step is -1 u (31 u after -30 u: the code 31 -> 32 falls)
    t = dac.transfer(_binary([1, 2, 4, 8, 16, 30]))
    assert t["nonmonotonic"] == 1 and t["carry_dnl"] < -1


def test_transfer_garbled_raises():
    good = _binary([1, 2, 4, 8, 16, 32])
    for bad in (good[:63], good + [0.0], [float("nan")] + good[1:], good[::-1], ["x"] * 64,
                [0.0] * 64, None):
        with pytest.raises(BenchError):
            dac.transfer(bad)


def test_currents_from_log():
    log = "\n".join(f"i{k} = {(k - 32) * U:.6e}" for k in range(64))
    got = dac.currents_from_log(log)
    assert got[0] == pytest.approx(-32 * U) and got[63] == pytest.approx(31 * U)
    with pytest.raises(BenchError):
        dac.currents_from_log(log.replace("i17 =", "j17 ="))


# ------------------------------------------------------------------ spread
def test_spread_rms_and_worst_both_orders():
    sp = dac.spread({0: 1.1, 1: 0.95, 2: 1.0}, 1.0)
    assert sp["rms"] == pytest.approx(np.sqrt((0.01 + 0.0025) / 3))
    assert sp["worst"] == pytest.approx(0.1) and sp["worst_seed"] == 0
    sp = dac.spread({0: 0.95, 1: 1.1, 2: 1.0}, 1.0)
    assert sp["worst_seed"] == 1
    sp = dac.spread({0: 1.05, 1: 0.8}, 1.0)                   # the negative one larger
    assert sp["worst"] == pytest.approx(-0.2) and sp["worst_seed"] == 1
    sp = dac.spread({0: -3.3e-6, 1: -2.7e-6}, -3.0e-6)        # negative full scale
    assert sp["worst"] == pytest.approx(0.1) and sp["rms"] == pytest.approx(0.1)
    for per, nom in (({}, 1.0), ({0: 1.0}, 0.0), ({0: float("nan")}, 1.0), ({0: 1.0}, float("inf"))):
        with pytest.raises(BenchError):
            dac.spread(per, nom)


def test_sigma_worst_both_orders():
    r = dac.sigma_worst({0: 0.1, 1: -0.3, 2: 0.2})
    assert r["sigma"] == pytest.approx(np.std([0.1, -0.3, 0.2]))
    assert r["mean"] == pytest.approx(0.0) and r["worst"] == pytest.approx(-0.3)
    assert r["worst_seed"] == 1
    r = dac.sigma_worst({0: -0.3, 1: 0.1, 2: 0.4})
    assert r["worst"] == pytest.approx(0.4) and r["worst_seed"] == 2
    for bad in ({}, {0: 0.1}, {0: 0.1, 1: float("nan")}):
        with pytest.raises(BenchError):
            dac.sigma_worst(bad)


def test_netlist_counts_by_prefix():
    n = Counter(re.match(r"[a-z]+", t[0].lower()[1:]).group(0) for t in _elements("n"))
    assert n["src"] == 63 and n["snk"] == 63

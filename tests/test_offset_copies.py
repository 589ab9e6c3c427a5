"""The offset benches' table through copies (benches/offset_cal.py:
run_table_copies, copies_deck, reduce_node_dumps, _nodesets): known answers
on stand-in logs, with ngspice replaced by a linear front end whose la null
at each code is known (no ngspice)."""
import re

import numpy as np
import pytest

from benches import common as cm
from benches import offset_cal as oc

K = np.arange(64)
NULL_PAD = 0.02 - 3.4e-3 * (K - 32)          # the la null at code k (pad V), falling with k
RATIO, GAIN = 0.5, 14.0                      # pad V per EMF V, la V per pad V


def _dump_log(codes=range(64), garble=None):
    out = []
    for k in codes:
        out.append(f"OFFCAL_NODES {k}\nxdac.t1 = {0.7 * (k >= 48):.6e}\n"
                   f"xdac.k_b0_p = {k * 1e-3:.6e}\n"
                   f"la_p = 0.5\nvdd = 0.7\nvset#branch = 1.0e-12\nvbn = 0.4\n")
    s = "".join(out)
    return garble(s) if garble else s


def test_node_dumps_known_answer():
    d = oc.reduce_node_dumps(_dump_log())
    assert sorted(d) == list(range(64))
    assert d[50]["xdac.t1"] == pytest.approx(0.7) and d[47]["xdac.t1"] == 0.0
    assert d[17]["xdac.k_b0_p"] == pytest.approx(0.017)
    assert "vdd" not in d[3] and not any("#" in n for n in d[3])   # supply and branches left out
    # a later operating point at a code (a corrected EMF) wins
    d2 = oc.reduce_node_dumps(_dump_log() + "OFFCAL_NODES 5\nxdac.t1 = 0.123\n")
    assert d2[5]["xdac.t1"] == pytest.approx(0.123)


@pytest.mark.parametrize("garble", [
    lambda s: s.replace("OFFCAL_NODES 40\n", "OFFCAL_NODES x\n"),
    lambda s: re.sub(r"OFFCAL_NODES 63\n(.*\n){6}", "", s),          # a code missing
    lambda s: s.replace("OFFCAL_NODES 7\nxdac.t1 = 0.000000e+00\nxdac.k_b0_p = 7.000000e-03\n"
                        "la_p = 0.5\nvdd = 0.7\nvset#branch = 1.0e-12\nvbn = 0.4\n",
                        "OFFCAL_NODES 7\n"),                           # a code without nodes
])
def test_node_dumps_garbled_raise(garble):
    with pytest.raises(cm.BenchError):
        oc.reduce_node_dumps(_dump_log(garble=garble))


def test_nodesets_hold_every_node_with_the_copys_prefix():
    nodes = {"xdac.t1": 0.7, "xdac.k_b0_p": 0.1, "la_p": 0.5, "iref": 0.4, "ctle_sp": 0.27}
    text = oc._nodesets(nodes, "xk5.")
    got = dict(re.findall(r"v\((\S+?)\)=(\S+)", text))
    assert {k: float(v) for k, v in got.items()} == {f"xk5.{k}": v for k, v in nodes.items()}
    assert all(ln.startswith(".nodeset ") for ln in text.splitlines())
    with pytest.raises(cm.BenchError):                  # no node of the DAC: refused
        oc._nodesets({"la_p": 0.5, "iref": 0.4})


def _nodes_all():
    return {k: {"xdac.t1": 0.7 * (k >= 48), "iref": 0.4} for k in range(64)}


def test_copies_deck_one_copy_a_code_with_its_bits_emf_and_draw():
    c, sysc = cm.corner("tt"), cm.system()
    g = oc.mismatch_groups()
    d = oc.seed_draws(c, 3, g)
    emf = {5: 0.0123, 42: -0.0456}
    deck = oc.copies_deck(c, sysc, d, g, emf, _nodes_all())
    assert re.search(r"^xk5 fecopy b5=0 b4=0 b3=0 b2=1 b1=0 b0=1$", deck, re.M)
    assert re.search(r"^xk42 fecopy b5=1 b4=0 b3=1 b2=0 b1=1 b0=0$", deck, re.M)
    assert "alter v.xk5.vset dc = 0.0123" in deck and "alter v.xk42.vset dc = -0.0456" in deck
    held = oc._held(g, oc.TABLE_PREFIXES)
    for k in emf:                                       # every copy drawn, the same offsets
        for name, v in d.items():
            if name in held:
                inst = g[name][0]
                assert f"alter n.xk{k}.{inst} delvtrand={v:.6g}" in deck
        assert re.search(rf"^\.nodeset .*v\(xk{k}\.xdac\.t1\)=", deck, re.M)
    assert not any(f"xk{k}.xpd" in deck for k in emf)    # the latch side is not in the table
    assert re.search(r"^Vos0b os0b 0 \{b0\}$", deck, re.M)
    assert deck.count("\nop\n") == 1


def _fake_run_deck(calls, bad_codes=()):
    """Stand-in for run_deck: the copies deck's la output from a linear front
    end, la = GAIN * (pad - null), pad = RATIO * EMF; the sweep deck's result
    at code 32."""
    def run(deck, folder, name):
        calls.append(name)
        if name.startswith("offcal_sweep"):
            return (f"OFFCAL_SWEEP ok 1\nsw_pad = {NULL_PAD[32]:.12e}\n"
                    f"sw_emf = {NULL_PAD[32] / RATIO + 0.004:.12e}\n"   # off by 4 mV EMF
                    f"sw_gain = {GAIN:.12e}\nsw_ratio = {RATIO:.12e}\n"
                    "Total analysis time (seconds) = 1.0\n")
        ks = [int(m) for m in re.findall(r"^xk(\d+) fecopy", deck, re.M)]
        em = {int(k): float(v) for k, v in re.findall(r"^alter v\.xk(\d+)\.vset dc = (\S+)$",
                                                      deck, re.M)}
        rows = []
        for i, k in enumerate(ks):
            pad = RATIO * em[k]
            la = 0.05 if k in bad_codes else GAIN * (pad - NULL_PAD[k])   # a dead copy: la stuck
            rows.append(f"{i}\t{la:.12e}\t{pad:.12e}\t")
        body = ("Index   cla             cpd\n" + "-" * 40 + "\n" + "\n".join(rows) + "\n"
                if len(ks) > 1 else f"cla = {float(rows[0].split()[1]):.12e}\n"
                                    f"cpd = {float(rows[0].split()[2]):.12e}\n")
        return (f"OFFCAL_COPIES n {len(ks)}\n" + body + "Total analysis time (seconds) = 0.5\n")
    return run


def test_table_copies_known_nulls_and_corrections(monkeypatch, tmp_path):
    calls = []
    nom = {"emf": NULL_PAD / RATIO + 1e-3 * np.sin(K), "nodes": _nodes_all(), "cpu_s": 7.0}
    monkeypatch.setattr(oc, "nominal_table", lambda c, folder: nom)
    monkeypatch.setattr(oc, "run_deck", _fake_run_deck(calls))
    null, emf, further, cpu, _ = oc.run_table_copies(cm.corner("tt"), tmp_path, None,
                                                     oc.mismatch_groups(), "s00")
    assert null == pytest.approx(NULL_PAD, abs=1e-12)          # pad - la / gain, exact here
    assert emf == pytest.approx(NULL_PAD / RATIO, abs=1e-12)    # not * RATIO: EMF = pad / ratio
    # the prediction (nominal + code 32's shift) missed by up to 2 mV EMF at the pads' x0.5
    # and 14x: la beyond 2 mV at some codes, solved again at the corrected EMF
    first = [n for n in calls if "_r0_" in n]
    again = [n for n in calls if "_r1_" in n]
    assert len(first) == 16 and again and further > 0
    assert cpu == pytest.approx(1.0 + 0.5 * (len(first) + len(again)))


def test_table_copies_refuses_a_code_that_never_lands(monkeypatch, tmp_path):
    nom = {"emf": NULL_PAD / RATIO, "nodes": _nodes_all(), "cpu_s": 7.0}
    monkeypatch.setattr(oc, "nominal_table", lambda c, folder: nom)
    monkeypatch.setattr(oc, "run_deck", _fake_run_deck([], bad_codes=(17,)))
    with pytest.raises(cm.BenchError):
        oc.run_table_copies(cm.corner("tt"), tmp_path, None, oc.mismatch_groups(), "s00")


def test_table_falls_back_to_the_table_deck(monkeypatch, tmp_path):
    # a failure of the copies leaves the figures to the table deck, not to a zero
    def boom(*a, **k):
        raise oc.CalError("copies: no convergence")
    monkeypatch.setattr(oc, "run_table_copies", boom)
    monkeypatch.setattr(oc, "run_table_ops", lambda c, f, s, g, t: ("ops", t))
    assert oc.run_table(cm.corner("tt"), tmp_path, None, {}, "s01") == ("ops", "s01")


# ------------------------------------------------------------- the search's settling by corner
def test_search_settle_by_corner_known_answer():
    assert oc.search_settle(cm.corner("slow")) == (1, 5, 5, 4, 4, 3, 3, 3)
    assert oc.search_settle(cm.corner("tt")) == (1, 4, 4, 3, 3, 3, 3, 3)
    assert oc.search_settle(cm.corner("fast")) == (1, 3, 3, 2, 2, 2, 2, 2)
    assert oc.search_settle({"name": "other"}) == oc.SEARCH_SETTLE_PERIODS   # the longest


def test_search_settle_reaches_the_script_and_the_schedule():
    sysc = cm.system()
    per = oc.clock_period_s(sysc)
    for settle in ((1, 4, 4, 3, 3, 3, 3, 3), (1, 3, 3, 2, 2, 2, 2, 2)):
        plan = oc.Plan(prbs_in_cal=False, search_settle=settle)
        sch = oc.schedule(sysc, plan)
        assert sch["t_search_end"] - sch["t_first_change"] == pytest.approx(sum(settle) * per)
        script = oc.latch_script(sysc, plan, "", "")
        got = [int(v) for _, v in sorted(re.findall(r"^let sr_settle\[(\d)\] = (\d+)$",
                                                    script, re.M))]
        assert got == list(settle)


@pytest.mark.parametrize("bad", [(1, 4, 4, 3, 3, 3, 3), (0, 4, 4, 3, 3, 3, 3, 3),
                                 (1, 4, 4, 3, 3, 3, 3, 2.5)])
def test_search_settle_garbled_raises(bad):
    with pytest.raises(cm.BenchError):
        oc.schedule(cm.system(), oc.Plan(search_settle=bad))

"""The mismatch draw as the decks apply it: every deck that carries a draw
must hold every drawn device at its drawn delvtrand at each of its analyses,
and every draw must be made at the corner's sigma.

How a deck is judged (applied_at_analyses): its .control lines are walked
in order as ngspice runs them: `alter n.PATH delvtrand=V` sets a device,
`reset` restores every device to the netlist (no offset), and each analysis
(op, tran, dc, ac, noise) sees the offsets set before it. The first test
runs a one-device deck in ngspice to show that it does so (an alter before
an op moves the drain current; after reset the device is nominal again).

Decks: the offset benches' latch and table decks, the pump bench's op and
lock decks, the hold bench's op decks (fresh points and a continuation)
and transient, the lane record's decks (benches/characterize.py: the
detector bench, the front end's transient, DC and noise, the ring's and
the pumps' operating points, the ring bench deck with the record's bias
draw) and the lane bench itself (benches/lane.py run_lane_bench, with its
ngspice replaced by one that applies the deck's alter and print lines as
above and hands back a synthetic lane waveform). The draws: the lane's
(characterize.lane_draw: the front end's set and the loop's, each at the
corner's sigma) and the corner's sigma as signoff's environment gives it.
"""
import re

import numpy as np
import pytest

from benches import characterize as chz
from benches import common as cm
from benches import hold as hb
from benches import lane
from benches import mismatch as mm
from benches import offset_cal as oc
from benches import pump as pb
from benches import ring as ringb
from benches.tx import prbs7

SPEC_SIGMA_V = 0.012         # specification: "mismatch is a 12 mV-sigma threshold offset"
ANALYSES = {"op", "tran", "dc", "ac", "noise", "tf", "pz", "sens", "disto"}
_ALTER = re.compile(r"^alter\s+n\.(?P<path>\S+)\s+delvtrand\s*=\s*(?P<v>\S+)\s*$", re.I)
_PRINT = re.compile(r"^print\s+@n\.(?P<path>[\w.]+)\[delvtrand\]\s*$", re.I)
C_TT = cm.corner("tt")
WEIGHTS = {"pll": (2, 1), "fll": (4, 4)}


def control_lines(deck: str) -> list[str]:
    out, inside = [], False
    for raw in deck.splitlines():
        s = raw.strip()
        low = s.lower()
        if low == ".control":
            inside = True
        elif low == ".endc":
            inside = False
        elif inside and s and not s.startswith("*"):
            out.append(s)
    return out


def applied_at_analyses(deck: str) -> list[dict]:
    """{device path: delvtrand} in force at each analysis of DECK's control
    block (paths lower case; a device never altered is absent: nominal)."""
    state, seen = {}, []
    for s in control_lines(deck):
        m = _ALTER.match(s)
        tok = s.split()[0].lower()
        if m:
            state[m.group("path").lower()] = float(m.group("v"))
        elif tok == "reset":
            state.clear()
        elif tok in ANALYSES:
            seen.append(dict(state))
    return seen


def expected(draws: dict, groups: dict, prefixes=None, prefix: str = "") -> dict:
    """{instance path: drawn value} of the drawn devices under PREFIXES."""
    out = {}
    for name, v in draws.items():
        if prefixes is None or name.startswith(tuple(prefixes)):
            for inst in groups[name]:
                out[(prefix + inst).lower()] = float(v)
    assert out, f"no drawn device under {prefixes}"
    return out


def assert_applied(deck: str, want: dict, min_analyses: int = 1) -> int:
    """Every device of WANT at its value at every analysis of DECK."""
    states = applied_at_analyses(deck)
    assert len(states) >= min_analyses, f"{len(states)} analyses in the deck"
    for j, st in enumerate(states):
        wrong = [k for k, v in want.items() if abs(st.get(k, 0.0) - v) > 1e-5 * abs(v) + 1e-12]
        assert not wrong, (f"analysis {j} of {len(states)}: {len(wrong)} of {len(want)} drawn "
                           f"devices not at their draw, e.g. {wrong[:3]}")
    return len(states)


@pytest.fixture(scope="module")
def draw():
    """The lane's draw at its fixed seed (tt)."""
    return chz.lane_draw(C_TT, lane.MISMATCH_SEED)


# ------------------------------------------------------------- the judge itself
def test_ngspice_applies_an_alter_and_reset_undoes_it(tmp_path):
    deck = (cm.header_text(C_TT) + ".subckt one d g\nNdut d g 0 0 nmos_lvt l=20n nfin=2\n"
            ".ends one\nVd d 0 0.7\nVg g 0 0.35\nx1 d g one\n.control\n"
            "op\nlet i0 = -i(vd)\nprint i0\nalter n.x1.ndut delvtrand=0.03\n"
            "print @n.x1.ndut[delvtrand]\nop\nlet i1 = -i(vd)\nprint i1\nreset\n"
            "print @n.x1.ndut[delvtrand]\nop\nlet i2 = -i(vd)\nprint i2\n"
            "echo USLOCK_DONE\n.endc\n.end\n")
    log = cm.run_ngspice(deck, tmp_path, "alter_reset", timeout_s=60.0)
    back = re.findall(r"^@n\.x1\.ndut\[delvtrand\] = (\S+)$", log, re.M)
    assert [float(x) for x in back] == [pytest.approx(0.03), 0.0]
    i0, i1, i2 = (cm.meas(log, k) for k in ("i0", "i1", "i2"))
    assert i1 > 1.2 * i0              # +30 mV delvtrand lowers Vth: more current (13 -> 19 uA)
    assert i2 == pytest.approx(i0, rel=1e-9)
    st = applied_at_analyses(deck)
    assert st == [{}, {"x1.ndut": 0.03}, {}]


def test_the_judge_refuses_missing_late_and_reset_offsets():
    want = {"x1.na": 0.01, "x1.nb": -0.02}
    good = ".control\nalter n.x1.na delvtrand=0.01\nalter n.x1.nb delvtrand=-0.02\ntran 1p 1n\n.endc\n"
    assert assert_applied(good, want) == 1
    for bad in (".control\ntran 1p 1n\n.endc\n",
                ".control\nalter n.x1.na delvtrand=0.01\ntran 1p 1n\n.endc\n",
                ".control\ntran 1p 1n\nalter n.x1.na delvtrand=0.01\nalter n.x1.nb delvtrand=-0.02\n.endc\n",
                good.replace("tran 1p 1n", "reset\nop"),
                good.replace("-0.02\n", "-0.04\n")):
        with pytest.raises(AssertionError):
            assert_applied(bad, want)


# ------------------------------------------------------------- the draws' sigma
def test_lane_draw_sets_at_the_corner_sigma(draw):
    assert C_TT["vtsigma"] == SPEC_SIGMA_V
    fe = oc.mismatch_groups()
    lp = pb.loop_groups(cm.leaf_netlist_text(), pb.read_lane_weights())
    assert set(draw["groups"]) == set(fe) | set(lp)
    fe_v = np.array([draw["draws"][k] for k in fe])
    # the front end's set is scaled to sigma over itself (the offdac bench's draw)
    assert np.sqrt(np.mean(fe_v ** 2)) == pytest.approx(SPEC_SIGMA_V, rel=1e-9)
    # the loop's set was scaled over itself too; its bias mirror keeps the front
    # end's value, so over the rest the rms stays within a few % of sigma
    only = [k for k in lp if k not in fe]
    lp_v = np.array([draw["draws"][k] for k in only])
    assert 0.95 * SPEC_SIGMA_V < np.sqrt(np.mean(lp_v ** 2)) < 1.01 * SPEC_SIGMA_V
    assert draw["shared"] == sorted(set(fe) & set(lp))
    assert len(set(np.round(fe_v, 12))) == fe_v.size                  # no two devices alike
    # the same seed draws the same offsets in the offdac bench's set
    assert {k: draw["draws"][k] for k in fe} == pytest.approx(oc.seed_draws(C_TT, lane.MISMATCH_SEED, fe))


def test_pump_loop_draw_at_the_corner_sigma():
    g = pb.loop_groups(cm.leaf_netlist_text(), WEIGHTS)
    d = pb.loop_draws(C_TT, 4, g)
    assert set(d) == set(g)
    assert mm.drawn_sigma_v(d) == pytest.approx(SPEC_SIGMA_V, rel=1e-9)
    with pytest.raises(cm.BenchError):
        pb.loop_draws({**C_TT, "vtsigma": 0.0}, 4, g)


def test_corner_from_signoffs_environment_carries_vtsigma(monkeypatch):
    env = {"SIGNOFF_CORNER": "slow", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "0.665",
           "SIGNOFF_TEMP": "100", "SIGNOFF_RSCALE": "1.2", "SIGNOFF_CSCALE": "1.2",
           "SIGNOFF_WSCALE": "1", "SIGNOFF_CWIRE": "1.5e-16", "SIGNOFF_VTSIGMA": "0.012",
           "SIGNOFF_SEED": "7"}
    for k, v in env.items():
        monkeypatch.setenv(k, v)
    c = cm.corner()
    assert c["vtsigma"] == SPEC_SIGMA_V and c["seed"] == 7
    assert (c["name"], c["process"], c["vdd"], c["temp"]) == ("slow", "ss", 0.665, 100.0)
    assert (c["rscale"], c["cscale"], c["wscale"], c["cwire"]) == (1.2, 1.2, 1.0, 1.5e-16)
    monkeypatch.setenv("SIGNOFF_VTSIGMA", "0.024")
    assert cm.corner()["vtsigma"] == 0.024
    monkeypatch.delenv("SIGNOFF_VTSIGMA")
    with pytest.raises((KeyError, cm.BenchError)):       # a missing parameter has no default
        cm.corner()


# ------------------------------------------------------------- offset benches
def test_offset_cal_decks_apply_the_draw():
    g = oc.mismatch_groups()
    d = oc.seed_draws(C_TT, 2, g)
    assert_applied(oc.latch_deck(C_TT, cm.system(), oc.Plan(), d, g), expected(d, g))
    table = oc.table_deck(C_TT, cm.system(), d, g)
    n = assert_applied(table, expected(d, g, ("xbias.", "xctle.", "xdac.", "xla.")))
    assert n >= 2                                        # the sweep at code 32 and the other codes' ops


# ------------------------------------------------------------- pump and hold benches
@pytest.mark.parametrize("fresh", [True, False])
def test_pump_deck_applies_the_draw_at_every_point(fresh):
    g = pb.loop_groups(cm.leaf_netlist_text(), WEIGHTS)
    d = pb.subset(pb.loop_draws(C_TT, 3, g), ("xcp_pll.", "xbias."))
    deck = pb.pump_deck(C_TT, "pll", (2, 1), (-0.1, 0.0, 0.1), pb.STATES, d, g, fresh=fresh)
    assert assert_applied(deck, expected(d, g)) == 3 * len(pb.STATES)


def test_pump_lock_deck_applies_the_draw():
    g = pb.loop_groups(cm.leaf_netlist_text(), WEIGHTS)
    d = pb.subset(pb.loop_draws(C_TT, 3, g), ("xcp_pll.", "xbias."))
    deck, _, _ = pb.lock_deck(C_TT, (2, 1), 0.1, draws=d, groups=g)
    assert_applied(deck, expected(d, g))


@pytest.mark.parametrize("fresh", [True, False])
def test_hold_op_deck_applies_the_draw_at_every_point(fresh):
    g = pb.loop_groups(cm.leaf_netlist_text(), WEIGHTS)
    d = pb.loop_draws(C_TT, 5, g)
    pts = [(0.0, 0.35), (0.05, 0.35), (-0.05, 0.30)]
    deck = hb.op_deck(C_TT, WEIGHTS, 0.5, pts, d, g, ac=True, fresh=fresh)
    want = expected(d, g, ("xcp_pll.", "xcp_fll.", "xcpdac.", "xbias."))
    assert assert_applied(deck, want) == 3 * len(pts)   # an op and two ac a point


def test_hold_tran_deck_applies_the_draw():
    g = pb.loop_groups(cm.leaf_netlist_text(), WEIGHTS)
    d = pb.loop_draws(C_TT, 5, g)
    deck = hb.tran_deck(C_TT, WEIGHTS, 0.5, 0.02, d, g)
    assert assert_applied(deck, expected(d, g, ("xcp_pll.", "xcp_fll.", "xcpdac.", "xbias."))) == 1


# ------------------------------------------------------------- the lane record's decks
BIAS = ("xbias.",)


def test_alter_for_sets_every_instance(draw):
    text = chz.alter_for(draw, BIAS)
    got = {m.group("path"): float(m.group("v")) for m in map(_ALTER.match, text.splitlines()) if m}
    assert got == pytest.approx(expected(draw["draws"], draw["groups"], BIAS), rel=1e-5)
    assert chz.alter_for(None, BIAS) == ""
    with pytest.raises(cm.BenchError):
        chz.alter_for(draw, ("xnothere.",))


def test_detector_record_deck_applies_the_draw(draw):
    ph = np.linspace(0.0, 1.0, 129)
    snap = {"phase": ph, "s0_p": 0.56 + 0.14 * np.sin(2 * np.pi * ph),
            "s0_n": 0.56 - 0.14 * np.sin(2 * np.pi * ph)}
    la = {"la_edge_2080_s": 20e-12, "la_low_v": 0.35, "la_high_v": 0.7}
    deck, *_ = chz.pd_deck(C_TT, snap, 0.006, la, (0.0, 0.25), draw)
    assert_applied(deck, expected(draw["draws"], draw["groups"], ("xpd.", "xcp_pll.", "xbias.")))
    # the phbuf that clocks the detector: the lane's xring.xbuf_i, the deck's top-level xbuf_i
    buf = {k.replace("xring.xbuf_i.", "xbuf_i."): v for k, v in
           expected(draw["draws"], draw["groups"], ("xring.xbuf_i.",)).items()}
    assert len(buf) == 3
    assert_applied(deck, buf)


class _Deck(Exception):
    """Raised by a stand-in run_ngspice to hand back the deck a bench built."""


def _captured(monkeypatch, call):
    def fake(deck, folder, name, timeout_s=3600.0):
        raise _Deck(deck)
    monkeypatch.setattr(cm, "run_ngspice", fake)
    with pytest.raises(_Deck) as got:
        call()
    return str(got.value.args[0])


@pytest.mark.parametrize("which", ["frontend_transient", "la_dc", "frontend_noise", "ring_op_facts",
                                   "pumps_ccm_f"])
def test_record_decks_apply_the_draw(monkeypatch, tmp_path, draw, which):
    calls = {"frontend_transient": (lambda: chz.frontend_transient(C_TT, tmp_path, draw), BIAS),
             "la_dc": (lambda: chz.la_dc(C_TT, tmp_path, 0.45, draw), BIAS),
             "frontend_noise": (lambda: chz.frontend_noise(C_TT, tmp_path, draw), BIAS),
             "ring_op_facts": (lambda: chz.ring_op_facts(C_TT, tmp_path, 9, 0.0, draw), BIAS),
             "pumps_ccm_f": (lambda: chz.pumps_ccm_f(C_TT, tmp_path, 0.0, draw),
                             ("xbias.", "xcp_pll.", "xcp_fll.", "xcpdac."))}
    call, within = calls[which]
    deck = _captured(monkeypatch, call)
    assert_applied(deck, expected(draw["draws"], draw["groups"], within))


@pytest.mark.parametrize("vm", [None, 0.5])
def test_ring_deck_applies_the_records_bias_draw(draw, vm):
    deck = ringb._deck(C_TT, 9, [0.0, 0.05], 2e-9, "draw test", vm=vm,
                       alter=chz.alter_for(draw, BIAS))
    assert_applied(deck, expected(draw["draws"], draw["groups"], BIAS))


# ------------------------------------------------------------- the lane bench
UI = lane.UI
LA_DELAY_UI = 10.3
LATENCY = 17
CK2G_FIRST_S = 0.6e-9


def _lane_wave(sent, t_stop_s):
    """Columns (wr_singlescale: t, then VECS) of a lane that carries SENT:
    d0..d3 at each ck2g rising edge (every 4 UI from CK2G_FIRST_S) after
    LATENCY bits of zeros, the la output LA_DELAY_UI behind the transmitter,
    10 mA from the supply, a 4 GHz ring with Q 90 degrees behind I."""
    t = np.arange(0.0, t_stop_s, 1e-12)
    rx = np.r_[np.zeros(LATENCY, dtype=int), np.asarray(sent)]
    ph = ((t - CK2G_FIRST_S) / (4 * UI)) % 1.0
    ck2g = np.where((ph < 0.5) & (t > CK2G_FIRST_S - 2 * UI), 0.7, 0.0)
    k_of_t = np.floor((t - CK2G_FIRST_S + 2 * UI) / (4 * UI)).astype(int)
    d = [0.7 * rx[np.clip(4 * k_of_t + j, 0, rx.size - 1)].astype(float) for j in range(4)]
    bounds = lane.UI + (np.arange(len(sent)) + LA_DELAY_UI) * UI
    k = np.clip(np.searchsorted(bounds, t, side="right") - 1, 0, len(sent) - 1)
    vla = np.where(np.asarray(sent)[k] == 1, 0.35, -0.35)
    w = 2 * np.pi * 4e9
    cols = [0.525 + vla / 2, 0.525 - vla / 2, *d, ck2g, np.full_like(t, -10e-3),
            np.full_like(t, 0.353), np.full_like(t, 0.347),
            0.5 + 0.15 * np.sin(w * t), 0.5 - 0.15 * np.sin(w * t),
            0.5 + 0.15 * np.sin(w * t - np.pi / 2), 0.5 - 0.15 * np.sin(w * t - np.pi / 2)]
    return np.column_stack([t] + cols)


def test_lane_bench_applies_its_draw_and_reads_it_back(monkeypatch, tmp_path, draw):
    sysc = cm.system()
    n_bits = lane.run_bits(lane.SETTLE + lane.COMPARED, chz.channel_delay_s())
    sent = prbs7(n_bits, int(sysc["tx"]["prbs_seed"]))
    wave = _lane_wave(sent, lane.UI + n_bits * UI)
    runs = []

    def ngspice(deck, folder, name, timeout_s=3600.0):
        """Applies the control block's alter, reset and read-back lines as
        ngspice does, and writes the synthetic waveform for its wrdata."""
        state, log = {}, []
        for s in control_lines(deck):
            m, p = _ALTER.match(s), _PRINT.match(s)
            tok = s.split()[0].lower()
            if m:
                state[m.group("path").lower()] = float(m.group("v"))
            elif p:
                log.append(f"@n.{p.group('path')}[delvtrand] = {state.get(p.group('path').lower(), 0.0):e}")
            elif tok == "reset":
                state.clear()
            elif tok in ANALYSES:
                runs.append(dict(state))
            elif tok == "wrdata":
                np.savetxt(folder / s.split()[1], wave, fmt="%.9e")
        return "\n".join(log + ["USLOCK_DONE"])

    monkeypatch.setattr(cm, "run_ngspice", ngspice)
    # the lane's transient takes its own CPU back too (run_ngspice_cpu)
    monkeypatch.setattr(cm, "run_ngspice_cpu",
                        lambda deck, folder, name, timeout_s=3600.0, allowed=None:
                        (ngspice(deck, folder, name, timeout_s), 0.0))
    start = ({"vctrl": 0.006, "f_hz": 4e9}, "test start", 0.3, 0.1)
    monkeypatch.setattr(lane, "lane_start", lambda c, folder, parts, band, d=None: start)
    monkeypatch.setattr(lane, "ring_ic", lambda rs, t_rise_s: {})
    fig = lane.run_lane_bench(C_TT, tmp_path, lane.MISMATCH_SEED, 9, 31, None, draw, None, "t")
    want = expected(draw["draws"], draw["groups"], prefix="xlane.")
    assert len(runs) == 1                                # one transient
    wrong = [k for k, v in want.items() if abs(runs[0].get(k, 0.0) - v) > 1e-5 * abs(v) + 1e-12]
    assert not wrong, f"{len(wrong)} of {len(want)} drawn lane devices not at their draw in its tran"
    # the sigma it prints is the one ngspice held, over the lane's drawn devices
    rms = float(np.sqrt(np.mean(np.square(list(draw["draws"].values())))))
    assert fig["vt_sigma_v"] == pytest.approx(rms, rel=1e-5)
    assert 0.95 * SPEC_SIGMA_V < fig["vt_sigma_v"] < 1.05 * SPEC_SIGMA_V
    assert fig["mismatch_devices"] == len(draw["groups"])
    assert (fig["bit_errors"], fig["settle_bits"], fig["latency_bits"]) == (0, 0, LATENCY)


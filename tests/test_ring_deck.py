"""The ring bench's plain deck (benches/decks/ring.sp) and what benches/ring.py
sets in it: its parameter block, the bias mirror's draw, the lane's long-net
wire loads, the points and the start state; no simulation runs here."""
import re

import pytest

from benches import ring
from benches.common import BenchError, corner

C_TT = corner("tt")
LANE = """* a lane
.subckt lane a b vdd vss
xbias iref vbn vdd vss bias cwvbn=17.1f
xring vc_p vc_n b3 b2 b1 b0 i_p i_n q_p q_n vbn vdd vss ring cwi=5.7f
+ cwq=2.3e-15
xqd1 q_p q_n qd1_p qd1_n vbn vdd vss phbuf
.ends lane
"""


def _params(deck: str) -> dict:
    return ring.deck_params(deck[deck.index("\n") + 1:] if deck.startswith("* ring bench:") else deck)


# ------------------------------------------------------------- capacitances and the lane's loads
def test_spice_farads_known_values_and_garbled():
    assert ring.spice_farads("5.7f") == pytest.approx(5.7e-15)
    assert ring.spice_farads("2.3e-15") == pytest.approx(2.3e-15)
    assert ring.spice_farads("1p") == pytest.approx(1e-12)
    for bad in ("", "5.7ff", "{cwire}", "-1f", "0", "5.7 f", "abc"):
        with pytest.raises(BenchError):
            ring.spice_farads(bad)


def test_lane_wire_loads_from_the_lane_and_the_file():
    w = ring.lane_wire_loads(LANE)
    assert w == {"cwi": "5.7f", "cwq": "2.3e-15", "cwvbn": "17.1f"}    # continuation line read
    got = ring.lane_wire_loads()                                       # circuits/lane.sp itself
    assert set(got) == {"cwi", "cwq", "cwvbn"}
    # the lane's I and Q routes are equal (I/Q balance) and longer than a local net
    assert ring.spice_farads(got["cwi"]) == ring.spice_farads(got["cwq"]) > 10 * 0.15e-15
    assert ring.spice_farads(got["cwvbn"]) > ring.spice_farads(got["cwi"])


def test_lane_wire_loads_missing_or_garbled_raise():
    with pytest.raises(BenchError):
        ring.lane_wire_loads(LANE.replace(" cwvbn=17.1f", ""))        # no vbn load
    with pytest.raises(BenchError):
        ring.lane_wire_loads(LANE.replace("cwi=5.7f", "cwi={2*cwire}"))  # not a plain value
    with pytest.raises(BenchError):
        ring.lane_wire_loads(LANE.replace("xring ", "xrong "))        # no ring instance
    with pytest.raises(BenchError):
        ring.lane_wire_loads("* nothing\n")


# ------------------------------------------------------------- the deck's parameter block
def test_deck_params_as_written():
    p = ring.deck_params()
    assert p["band"] == "7" and p["npts"] == "1" and p["oponly"] == "0"
    assert ring.R_SRC_OHM == 1e3 and ring.C_LF_F == pytest.approx(1e-12)
    assert ring.C_VC_F == pytest.approx(0.2e-12)
    assert ring.BAND_START_S == pytest.approx(0.75e-9)
    assert ring.BAND_STEP_S == pytest.approx(0.8e-9)
    assert ring.EDGE_BAND_S == pytest.approx(20e-12)
    # the deck's defaults are the lane's wire loads, so a run by hand carries them
    for k, v in ring.lane_wire_loads().items():
        assert ring.spice_farads(p[k]) == pytest.approx(ring.spice_farads(v))
    # one slot of each point
    assert all(f"vctrl{k}" in p and f"vcm{k}" in p for k in range(ring.DECK_POINTS))


def test_deck_params_garbled_raise():
    text = ring.DECK_PATH.read_text()
    with pytest.raises(BenchError):
        ring.deck_params(text.replace("* ---- parameters\n", ""))
    with pytest.raises(BenchError):
        ring.deck_params(text.replace(".param npts=1\n", ".param npts=1\n.param npts=2\n"))
    with pytest.raises(BenchError):
        ring.deck_params(text.replace(".param npts=1\n", ".param npts=1 band=3\n"))


def test_set_deck_sets_only_what_it_is_given():
    text = ring.DECK_PATH.read_text()
    out = ring.set_deck({"band": 12, "vctrl1": -0.125, "cwi": "1f"}, text,
                        bias_dvt={"ndio_c03": 0.0144, "ndio_c10": -0.002})
    p = ring.deck_params(out)
    assert p["band"] == "12" and float(p["vctrl1"]) == -0.125 and p["cwi"] == "1f"
    assert p["vctrl0"] == "0" and p["tstop"] == ring.deck_params(text)["tstop"]
    assert "alter n.xbias.ndio_c03 delvtrand=0.0144" in out
    assert "alter n.xbias.ndio_c10 delvtrand=-0.002" in out
    assert "alter n.xbias.ndio_c00 delvtrand=0\n" in out          # not given: nominal
    assert len(re.findall(r"^alter n\.xbias\.", out, re.M)) == len(ring.bias_devices()) == 11
    # outside the block and the alter line nothing moves
    strip = re.compile(r"^\.param \w+=\S+$|^alter n\.xbias.*$", re.M)
    assert strip.sub("", out) == strip.sub("", text)
    with pytest.raises(BenchError):
        ring.set_deck({"bnad": 3}, text)
    with pytest.raises(BenchError):
        ring.set_deck({"vctrl0": float("nan")}, text)
    with pytest.raises(BenchError):
        ring.set_deck({}, text, bias_dvt={"ndio": 0.01})              # not a device of the cell
    with pytest.raises(BenchError):
        ring.set_deck({}, text, bias_dvt={"ndio_c01": float("inf")})
    with pytest.raises(BenchError):                                   # a cell's line missing
        ring.set_deck({}, text.replace("alter n.xbias.ndio_c07 delvtrand=0\n", ""))


def test_bias_offset_of_the_draw():
    assert ring.bias_offset_of("") == {}
    got = ring.bias_offset_of("alter n.xbias.ndio_c00 delvtrand=0.0144\n"
                              "alter n.xbias.ndio_c05 delvtrand=-3m\n")
    assert got == {"ndio_c00": pytest.approx(0.0144), "ndio_c05": pytest.approx(-0.003)}
    with pytest.raises(BenchError):
        ring.bias_offset_of("alter n.xpd.xl1.ntrk_p delvtrand=0.01\n")   # another device
    with pytest.raises(BenchError):
        ring.bias_offset_of("alter n.xbias.ndio delvtrand=0.01\n")       # not a cell of it
    with pytest.raises(BenchError):
        ring.bias_offset_of("alter n.xbias.ndio_c01 delvtrand=0.01\n"
                            "alter n.xbias.ndio_c01 delvtrand=0.02\n")   # twice
    with pytest.raises(BenchError):
        ring.bias_offset_of("alter n.xbias.ndio_c01 delvtrand=abc\n")


# ------------------------------------------------------------- what the command's decks hold
def test_deck_points_and_kick():
    d = ring._deck(C_TT, 9, [-0.2, 0.1], 2.4e-9, "two points", vm=0.51, vcms=[0.34, 0.36])
    assert d.startswith("* ring bench: two points\n")
    p = _params(d)
    assert (p["band"], p["npts"], p["oponly"], p["bandstep"]) == ("9", "2", "0", "0")
    assert (float(p["vctrl0"]), float(p["vctrl1"])) == (-0.2, 0.1)      # order kept
    assert (float(p["vcm0"]), float(p["vcm1"])) == (0.34, 0.36)
    assert float(p["vm"]) == 0.51 and float(p["tstop"]) == 2.4e-9
    assert p["ic_s0_p"] == "{vm+0.01}"                                   # the kick
    assert "alter n.xbias.ndio_c00 delvtrand=0\n" in d and "alter n.xbias.ndio_c10 delvtrand=0\n" in d


def test_deck_state_start_operating_point_and_band_steps():
    state = {k: 0.3 + 0.001 * j for j, k in enumerate(ring.STAGE_NODES + ring.VAR_NODES)}
    p = _params(ring._deck(C_TT, 4, [0.0], 1e-9, "state", vm=0.0, state=state))
    assert float(p["ic_s0_p"]) == pytest.approx(0.3)
    assert float(p["ic_xs3_vb_n"]) == pytest.approx(state["xs3.vb_n"])
    with pytest.raises(BenchError):
        ring._deck(C_TT, 4, [0.0], 1e-9, "state", vm=0.0, state={"s0_p": 0.5})
    p = _params(ring._deck(C_TT, 8, [0.0], 1e-9, "rest"))
    assert p["oponly"] == "1"
    p = _params(ring._deck(C_TT, 0, [-0.2, 0.2], 13.55e-9, "steps", vm=0.5, bandstep=True))
    assert p["bandstep"] == "1" and p["band"] == "0"
    with pytest.raises(BenchError):
        ring._deck(C_TT, 3, [0.0], 1e-9, "steps", vm=0.5, bandstep=True)
    with pytest.raises(BenchError):
        ring._deck(C_TT, 3, [0.0] * (ring.DECK_POINTS + 1), 1e-9, "many", vm=0.5)
    with pytest.raises(BenchError):
        ring._deck(C_TT, 3, [0.0, 0.1], 1e-9, "cm", vm=0.5, vcms=[0.35])
    with pytest.raises(BenchError):
        ring._deck(C_TT, 16, [0.0], 1e-9, "band", vm=0.5)


def test_deck_band_pulses_follow_the_schedule():
    """The deck's band sources (PULSE, period 2^(k+1) tbandstep from tband0)
    make the code band_schedule holds: the first rise of bit k at band 2^k's
    start, edges centred on the steps."""
    text = ring.DECK_PATH.read_text()
    sched = ring.band_schedule()
    for k in range(4):
        m = re.search(rf"^Vb{k} b{k}_src 0 PULSE\((.*)\)$", text, re.M)
        assert m, f"no PULSE source for band bit {k}"
        args = re.findall(r"\{([^}]*)\}", m.group(1))
        td = args[2].split("?")[1].split(":")[0]
        env = {"tband0": ring.BAND_START_S, "tbandstep": ring.BAND_STEP_S,
               "tbedge": ring.EDGE_BAND_S}
        t_rise = eval(td, {}, env) + ring.EDGE_BAND_S / 2
        assert t_rise == pytest.approx(sched[2 ** k][0])
        assert eval(args[6], {}, env) == pytest.approx(2 ** (k + 1) * ring.BAND_STEP_S)

"""Block measurements that the model reads: the block record of
model/params.py at one corner, from transistor simulations of the blocks as
circuits/ holds them (the corner from signoff's header or
benches/common.corner()).

Measured here (each section a function, each deck a plain ngspice deck):
- [ring] ring_record: the band table at the power-up loop voltage from one
  transient that steps the band code (benches/ring.py band_step_table); the
  tuning curve in the band nearest 4 GHz there, each point started from the
  running ring; the loop voltage bisected to 4 GHz in that band from a
  bracket of the tuning curve (ring.bisect_vctrl, 0.02 %); Kvco and the
  common-mode sensitivity kcm at that point (+-10 mV differential, +-25 mV
  common mode, from the bisected ring's own state).
- [frontend] frontend_record: the 1-UI pulse response at the la input (one
  1 among 0s from the bench transmitter through the channel, the pads and
  the front end as circuits/lane.sp holds it, less the all-0 response),
  then a PRBS7 stretch in the same transient for the la output's data phase,
  levels and edges (the lane's start and the detector bench read them); the
  la's DC characteristic (the la alone, its input driven through 1 kohm at
  the common mode the front end gives it); the input-referred noise at the
  pads from `.noise` (no KLU) over the la's band.
- [pll] pd_record: the Hogge detector's characteristic: the detector
  clocked by a phbuf whose input is the ring's own tap waveform (from the
  bisected ring) through 50 ohm, the phbuf under the lane's I load, the
  detector driving the PLL pump (the xcp_pll line of circuits/lane.sp) into
  the filter held at the lock loop voltage by a floating bench source; data
  PRBS7 at the la output's levels and edges; one transient whose data phase
  steps through PD_PHASES_UI, each phase one copy of the balanced 24-bit
  stretch of the PRBS7 period (benches/pdwindow.py, shared with the scan
  bench), its window's mean current between quiet points scaled to the
  period's transition density (the PRBS7 period's mean), the idle current
  read with the data held 8 to 14 UI after the last edge
  (docs/notes/pd-record-window.md).
- [filter] filter_record: circuits/lpf.sp's values read from the file times
  the corner's rscale/cscale; ccm_f adds the loop nodes' capacitance to vss
  measured by `.ac` at the ring's and at the pumps' and cpdac's own ports.
Taken from the other benches' functions (record_for):
  [pll]/[fll] pump curves benches.pump.curves, [hold] benches.hold.drift,
  fll.fd_* benches.fd.current_curve (fd_record: the offsets from the band
  table's FLL start offsets, the ring from [ring]'s bisected snapshot, no
  ring search of its own), frontend.offset_code_v
  benches.offdac.offset_table. A missing one raises a BenchError naming it:
  the record is never filled in with a guess.

Mismatch: lane_draw(c, seed) is the lane's one draw (benches/mismatch.py)
over the devices it covers (the front end's prefixes from the front-end
bench, with the deciding latches xpd.xl1/xpd.xl2; every other device of
the Hogge detector xpd, the phbuf that clocks it (xring.xbuf_i:
detector_clock_buffer), xbias, xcp_pll, xcp_fll, xcpdac: the loop's set);
a deck that holds some of those instances applies their part of the same
draw (the detector bench: xpd, the clock buffer as its top-level xbuf_i,
xcp_pll, xbias: detector_deck_draw; the fd decks: xbias, xcp_fll). The ring, frontend pulse/DC/noise decks are nominal (no draw): the
model takes the trimmed offset from offset_code_v.

Run on its own (designing): python3 -m benches.characterize --corner tt
[--only ring,frontend,pd,filter] prints each part's figures and CPU seconds.
"""
from __future__ import annotations

import argparse
import contextlib
import importlib
import math
import os
import re
import sys
import threading
import time
from pathlib import Path

import numpy as np

from benches import common as cm
from benches import mismatch as mm
from benches import pdwindow as pw
from benches import ring as ringb
from benches.measure import circular_phase_ui, crossings
from benches.pdwindow import mean_between  # noqa: F401  (shared with benches/scan.py)
from benches.prbs import prbs7
from benches.tx import pwl_points

SYS = cm.system()
UI = float(SYS["link"]["ui_s"])
F_TARGET_HZ = float(SYS["link"]["clock_hz"])
TSTEP = float(SYS["sim"]["tstep_s"])
IREF = float(SYS["bias"]["iref_a"])
SEED_PRBS = int(SYS["tx"]["prbs_seed"])

VHOLD_V = 0.0              # power-up loop voltage: both filter nodes come up together (cp, lpf)
TUNE_VCTRL_V = (-0.2, -0.1, 0.0, 0.1, 0.2)
KVCO_STEP_V = 0.01         # +- differential step for Kvco at the lock point
KCM_STEP_V = 0.025         # +- common-mode step for kcm at the lock point
PD_PHASES_UI = (0.05, 0.95)  # the model reads a table from <= 0.1 to >= 0.9 UI and extends it
                             # linearly: its two ends. The characteristic is near linear between
                             # them: at tt (the lane's draw, seed 1) a third phase at 0.507 UI
                             # lay 0.08 uA off the line through +-2.43 uA at the ends (1.6 % of
                             # the span), its zero 0.014 UI from the line's
PD_START_PERIODS = 4       # clock periods before the first data bit
PRBS7_PERIOD = pw.PRBS7_PERIOD
F_BIT_HZ = float(SYS["link"]["bit_rate_hz"])
FD_CURVE_INNER_PCT = 3.0   # the fd curve's inner pair: inside the detector's near-linear range
                           # (fd_curve_offsets), and the largest offset whose one beat lasts
                           # benches/fd.py T_MIN_CURVE_S
FD_START_MARGIN = 1.25     # the curve reaches this times the FLL's worst start offset ...
FD_CURVE_STEP_PCT = 0.5    # ... rounded up to this step
R_CODE = 1000.0            # code drivers (CMOS levels through 1 kohm), as in the lane bench
R_REF = 1e6                # the reference's Norton resistance (docs/notes/lane-iref-node.md)
R_CK_SRC = 50.0            # the detector bench's clock source into the phbuf input
R_D_SRC = 100.0            # its data source into the detector's data pins
R_HOLD = 10.0              # each leg of the floating hold of the filter: the hold and the
                           # filter's differential capacitance (C2 + Ccm/2, 62.5 fF as drawn) make a
                           # time constant that must stay far below a 15.9 ns segment, so the
                           # current read is the pump's and not the filter's; 10 ohm keeps it
                           # under 0.3 ns up to 12.5 pF (docs/notes/fault-lpf-ccm-unit.md)
PULSE_BIT = 4              # the single 1 of the pulse stretch
PRBS_FROM_BIT = 44         # the PRBS7 stretch starts here (the pulse has settled)
PRBS_BITS = 28
PULSE_DT_DIV = 16          # pulse_dt_s = UI / 16
PULSE_SETTLED = 0.02       # the pulse record ends where it is this share of its peak
CDR_INSTANCES = ("xpd", "xfd", "xcp_pll", "xcp_fll", "xcpdac", "xlpf", "xring", "xdiv", "xdeser")
OWN_MISMATCH_PREFIXES = ("xbias.", "xpd.", "xcp_pll.", "xcp_fll.", "xcpdac.")
# ... and the phbuf that clocks the detector (detector_clock_buffer: xring.xbuf_i.); the
# ring's own cells (vco_cell) hold no clock of the detector and carry no draw
DECK_CLOCK_BUFFER = "xbuf_i."   # that buffer's instance at the top of the detector bench's deck


class Part:
    """CPU seconds of a part of the characterisation, for the bench's cost
    lines: the calling thread's own and every simulator it waited for,
    with the workers of any pool it ran (common.thread_cpu_seconds), so
    that parts side by side (in_parallel) are each counted alone."""

    def __init__(self, name: str, log: dict | None = None):
        self.name, self.log = name, log

    def __enter__(self):
        self.t0 = cm.thread_cpu_seconds()
        return self

    def __exit__(self, *exc):
        dt = cm.thread_cpu_seconds() - self.t0
        if self.log is not None:
            with _PART_LOCK:
                self.log[self.name] = self.log.get(self.name, 0.0) + dt
        if exc[0] is None:
            print(f"# cpu {self.name}: {dt:.1f} s", flush=True)
        return False


_PART_LOCK = threading.Lock()


def in_parallel(parts: dict, cost: dict | None = None) -> dict:
    """Run PARTS ({name: callable of no argument}) side by side, each in a
    thread of its own under Part(name, COST); the simulators they start
    wait for the machine's slots (benches/slots.py). Returns {name: result}
    in PARTS' order. Every part runs to its end; when any raised, the first
    failure in PARTS' order is raised, naming its part."""
    def one(name, fn):
        with Part(name, cost):
            return fn()
    with cm.Pool(len(parts)) as ex:
        futs = {k: ex.submit(one, k, fn) for k, fn in parts.items()}
        out, errors = {}, []
        for k, fu in futs.items():
            try:
                out[k] = fu.result()
            except Exception as exc:          # every part's failure is kept, the first raised
                errors.append((k, exc))
    if errors:
        k, exc = errors[0]
        more = f" ({len(errors) - 1} more part(s) failed too)" if len(errors) > 1 else ""
        raise cm.BenchError(f"{k}: {exc}{more}") from exc
    return out


# ----------------------------------------------------------------- the lane's lines
def lane_lines(text: str | None = None) -> list[list[str]]:
    """Token lists of the instance lines of .subckt lane (circuits/lane.sp),
    continuation lines joined, comments dropped."""
    text = text if text is not None else (cm.ROOT / "circuits" / "lane.sp").read_text()
    subs = mm.subckts(text)
    if "lane" not in subs:
        raise cm.BenchError("circuits/lane.sp has no .subckt lane")
    out = [ln.split() for ln in subs["lane"][1]]
    if not out:
        raise cm.BenchError("circuits/lane.sp: .subckt lane is empty")
    return out


def lane_instance(name: str, text: str | None = None) -> list[str]:
    """The tokens of instance NAME of the lane."""
    hits = [t for t in lane_lines(text) if t[0].lower() == name.lower()]
    if len(hits) != 1:
        raise cm.BenchError(f"circuits/lane.sp: {len(hits)} instances named {name}")
    return hits[0]


def _top_level(tokens: list[str]) -> str:
    """An instance line of the lane for a deck's top level: vss is ground."""
    return " ".join("0" if t.lower() == "vss" else t for t in tokens)


def front_end_lines(text: str | None = None) -> list[str]:
    """The lane's front-end instances (everything but the CDR, the ring's
    dummy loads and the loop), as top-level lines with the lane's own net
    and instance names, so that mismatch paths are the lane's."""
    out = []
    for t in lane_lines(text):
        n = t[0].lower()
        if n in CDR_INSTANCES or n.startswith("xqd"):
            continue
        out.append(_top_level(t))
    if not any(ln.lower().startswith("xla ") for ln in out):
        raise cm.BenchError("circuits/lane.sp: no xla among the front-end instances")
    return out


def la_nets(text: str | None = None) -> tuple[str, str, str, str]:
    """(in_p, in_n, out_p, out_n) of the lane's la instance (its first four
    nets, the la's ports in_p in_n out_p out_n)."""
    t = lane_instance("xla", text)
    if len(t) < 6:
        raise cm.BenchError(f"circuits/lane.sp: xla has too few nets: {t}")
    return t[1], t[2], t[3], t[4]


def lane_port_sources(os_code: int, cal: int, vdd_node: str = "vdd") -> str:
    """The lane's supply, reference current and front-end codes as the lane
    bench drives them (CMOS levels through 1 kohm, iref 100 uA with 1 Mohm)."""
    if not 0 <= os_code < 64:
        raise cm.BenchError(f"os code {os_code} outside 0..63")
    lines = [f"Vdd {vdd_node} 0 {{vdd}}", f"Iref {vdd_node} iref {IREF:g}",
             f"Rref {vdd_node} iref {R_REF:g}", "Vhi chi 0 {vdd}", "Vlo clo 0 0"]
    for k in range(6):
        b = (os_code >> k) & 1
        lines.append(f"Rc_os{k} {'chi' if b else 'clo'} os{k} {R_CODE:g}")
    lines.append(f"Rc_cal {'chi' if cal else 'clo'} cal {R_CODE:g}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------- mismatch
def _find(fn_name: str, modules) -> object:
    for mod in modules:
        try:
            m = importlib.import_module(mod)
        except ImportError:
            continue
        if hasattr(m, fn_name):
            return getattr(m, fn_name)
    raise cm.BenchError(f"{fn_name}() is not there yet (looked in {', '.join(modules)})")


def mismatch_prefixes() -> list[str]:
    """The lane instance prefixes whose devices carry the lane's draw: the
    front end's (the front-end bench's frontend_mismatch_prefixes(), the
    deciding latches among them), the whole Hogge detector, the phbuf that
    clocks it (detector_clock_buffer), the bias mirror, both pumps and the
    cpdac."""
    fe = _find("frontend_mismatch_prefixes",
               ("benches.offset_cal", "benches.offdac", "benches.frontend"))()
    if not fe or not all(isinstance(p, str) and p for p in fe):
        raise cm.BenchError(f"frontend_mismatch_prefixes() gave {fe!r}")
    out = []
    for p in list(fe) + list(OWN_MISMATCH_PREFIXES) + [detector_clock_buffer()]:
        p = p.lower() if p.endswith(".") else p.lower() + "."
        if p not in out:
            out.append(p)
    return out


def lane_netlist_text(leaf_text: str | None = None) -> str:
    """The leaf cells (LEAF_TEXT, default the run's) and every composite
    of circuits/, for flattening the lane."""
    leaf = leaf_text if leaf_text is not None else cm.leaf_netlist_text()
    return mm.netlist_text(leaf, cm.ROOT / "circuits",
                           [n for n in cm.COMPOSITES if (cm.ROOT / "circuits" / f"{n}.sp").exists()])


def lane_nets(leaf_text: str | None = None) -> dict:
    """{transistor path below the lane: (d, g, s, b) nets} (mismatch.flatten_nets)."""
    try:
        return mm.flatten_nets("lane", lane_netlist_text(leaf_text))
    except mm.MismatchError as exc:
        raise cm.BenchError(f"the lane's devices: {exc}") from exc


def lane_groups(prefixes, leaf_text: str | None = None) -> dict:
    """{logical device: [instance paths below the lane]} of the devices under
    PREFIXES, from the leaf cells and composites as the lane uses them; one
    device a set of parallel instances (mismatch.group_parallel)."""
    try:
        return mm.group_parallel(lane_nets(leaf_text), within=list(prefixes))
    except mm.MismatchError as exc:
        raise cm.BenchError(f"the lane's devices under {list(prefixes)}: {exc}") from exc


def detector_clock_buffer(nets: dict | None = None, text: str | None = None) -> str:
    """The lane path (with its trailing dot) of the instance that drives the
    Hogge detector's clock: the nets on xpd's ck_p and ck_n pins (hogge_pd's
    ports) are driven (drain or source) by the transistors of one instance
    only, the ring's I phase buffer (xring.xbuf_i.). NETS: lane_nets();
    TEXT: circuits/lane.sp. Raises when no instance or more than one drives
    them."""
    nets = nets if nets is not None else lane_nets()
    subs = mm.subckts((cm.ROOT / "circuits" / "hogge_pd.sp").read_text())
    if "hogge_pd" not in subs:
        raise cm.BenchError("circuits/hogge_pd.sp has no .subckt hogge_pd")
    ports = subs["hogge_pd"][0]
    xpd = [t for t in lane_instance("xpd", text)[1:] if "=" not in t]
    if len(xpd) - 1 != len(ports) or "ck_p" not in ports or "ck_n" not in ports:
        raise cm.BenchError(f"circuits/lane.sp: xpd's nets do not match hogge_pd's ports {ports}")
    ck = {xpd[ports.index("ck_p")].lower(), xpd[ports.index("ck_n")].lower()}
    drivers = sorted({path.rpartition(".")[0] for path, (d, g, s_, b) in nets.items()
                      if (d in ck or s_ in ck) and not path.startswith("xpd.")})
    if len(drivers) != 1 or not drivers[0]:
        raise cm.BenchError(f"the detector's clock nets {sorted(ck)} are driven by {drivers}, "
                            "one instance expected")
    return drivers[0] + "."


def deck_draw(draw: dict, within, renames: dict | None = None) -> tuple[dict, dict]:
    """(draws, groups) of the part of DRAW under the lane prefixes WITHIN
    (draw_subset), each instance path moved to the deck's own names by
    RENAMES ({lane prefix: deck prefix}, e.g. the ring's I buffer
    "xring.xbuf_i." held at the deck's top as "xbuf_i."); the groups keep
    the lane's device names, so read_back gives the draw's keys."""
    d, g = draw_subset(draw, within)
    ren = {k.lower(): v.lower() for k, v in (renames or {}).items()}

    def moved(inst: str) -> str:
        for a, b in ren.items():
            if inst.startswith(a):
                return b + inst[len(a):]
        return inst
    return d, {k: [moved(i) for i in insts] for k, insts in g.items()}


def detector_deck_draw(draw: dict, extra=()) -> tuple[dict, dict, tuple]:
    """deck_draw for the detector bench's circuit (pd_bench_lines, and the
    scan's deck on it): the whole detector xpd, the phbuf that clocks it
    (the lane's detector_clock_buffer, the deck's DECK_CLOCK_BUFFER), the
    PLL pump and the bias cell, and the lane prefixes EXTRA (the scan's
    cpdac). Returns (draws, groups in the deck's paths, the deck's
    prefixes)."""
    buf = detector_clock_buffer()
    within = ("xpd.", buf, "xcp_pll.", "xbias.") + tuple(extra)
    d, g = deck_draw(draw, within, {buf: DECK_CLOCK_BUFFER})
    deck_prefixes = tuple(DECK_CLOCK_BUFFER if w == buf else w for w in within)
    return d, g, deck_prefixes


def deck_devices(lines, composites=(), prefixes=None, leaf_text: str | None = None) -> dict:
    """{logical device: [paths]} of the transistors a deck holds: its
    netlist LINES (instance and element lines at the deck's top level) on
    the leaf cells and the composites COMPOSITES, under PREFIXES (the
    deck's own names), one device a set of parallel instances."""
    leaf = leaf_text if leaf_text is not None else cm.leaf_netlist_text()
    text = mm.netlist_text(leaf, cm.ROOT / "circuits", list(composites))
    top = ".subckt uslock_deck_top\n" + "\n".join(lines) + "\n.ends uslock_deck_top\n"
    try:
        nets = mm.flatten_nets("uslock_deck_top", text + "\n" + top)
        return mm.group_parallel(nets, within=None if prefixes is None else list(prefixes))
    except mm.MismatchError as exc:
        raise cm.BenchError(f"the deck's devices: {exc}") from exc


def check_deck_draw(lines, groups: dict, prefixes, composites=(),
                    leaf_text: str | None = None) -> int:
    """The count of drawn devices of a deck, after checking its draw GROUPS
    (deck paths) against a flattening of what the deck holds (deck_devices
    of LINES under PREFIXES): every transistor there must carry a draw and
    every drawn instance must be there. Raises otherwise."""
    held = deck_devices(lines, composites, prefixes, leaf_text)
    held_i = {i for insts in held.values() for i in insts}
    drawn_i = {i for insts in groups.values() for i in insts}
    missing, extra = sorted(held_i - drawn_i), sorted(drawn_i - held_i)
    if missing:
        raise cm.BenchError(f"{len(missing)} device(s) of the deck under {list(prefixes)} carry "
                            f"no draw: {missing[:6]}")
    if extra:
        raise cm.BenchError(f"{len(extra)} drawn device(s) are not in the deck: {extra[:6]}")
    return len(groups)


def lane_draw(c: dict, seed: int) -> dict:
    """The lane's draw at SEED, made of the two sets the block benches draw,
    so that each of them sees the lane's own offsets: the front end's set
    (the front-end bench: offset_cal.mismatch_groups and draw, one set over
    the bias mirror, ctle, offset DAC, la and the deciding latches) and the
    loop's (the pump bench: pump.loop_groups and loop_draws, over the rest
    of the Hogge detector, the phbuf that clocks it, both pumps, the cpdac
    and the bias mirror), each scaled to the corner's sigma over its own
    set; a device in both (the bias mirror) keeps the front end's value.
    One draw per logical device: parallel instances share one, a unit cell
    with its own degeneration resistor is a device of its own
    (mismatch.group_parallel). Every drawn device must be a device of the lane (its paths
    checked against the lane's own flattening). Returns {'groups',
    'draws', 'prefixes', 'seed'}."""
    oc = importlib.import_module("benches.offset_cal")
    for fn in ("mismatch_groups", "draw"):
        if not hasattr(oc, fn):
            raise cm.BenchError(f"benches.offset_cal has no {fn}() (the front end's draw)")
    try:
        pump = importlib.import_module("benches.pump")
    except ImportError as exc:
        raise cm.BenchError("benches/pump.py is not there yet: the loop's mismatch set is "
                            "the pump bench's (loop_groups, loop_draws)") from exc
    fe_groups = oc.mismatch_groups()
    fe = oc.draw(int(seed), float(c["vtsigma"]), fe_groups)
    lp_groups = pump.loop_groups(cm.leaf_netlist_text(), pump.read_lane_weights())
    lp = pump.loop_draws(c, int(seed), lp_groups)
    draws = {**{k: float(v) for k, v in lp.items()}, **{k: float(v) for k, v in fe.items()}}
    groups = {**lp_groups, **fe_groups}
    prefixes = mismatch_prefixes()
    lane = lane_groups(prefixes)
    for k, insts in groups.items():
        if k not in lane or sorted(lane[k]) != sorted(insts):
            raise cm.BenchError(f"drawn device {k} ({insts}) is not the lane's ({lane.get(k)})")
    missing = sorted(set(lane) - set(groups))
    if missing:
        raise cm.BenchError(f"lane devices under {prefixes} with no draw: {missing[:6]}")
    return {"groups": groups, "draws": draws, "prefixes": prefixes, "seed": int(seed),
            "shared": sorted(set(fe) & set(lp))}


def draw_subset(draw: dict, within) -> tuple[dict, dict]:
    """(draws, groups) of the part of DRAW under the prefixes WITHIN."""
    within = [w.lower() for w in within]
    g = {k: v for k, v in draw["groups"].items() if any(k.startswith(w) for w in within)}
    if not g:
        raise cm.BenchError(f"the lane's draw has no device under {within}")
    return {k: draw["draws"][k] for k in g}, g


def alter_for(draw: dict | None, within) -> str:
    """.control alter lines of the part of DRAW under WITHIN (top-level
    instances named as in the lane); empty without a draw."""
    if draw is None:
        return ""
    d, g = draw_subset(draw, within)
    return mm.alter_lines(d, g)


BIAS_ONLY = ("xbias.",)


# ----------------------------------------------------------------- helpers
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15}


def spice_number(s: str) -> float:
    """A SPICE number: 10k, 5p, 50f, 1.5meg, 2e-3. Raises on anything else."""
    m = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*\s*",
                     s.lower())
    if not m:
        raise cm.BenchError(f"not a SPICE number: {s!r}")
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


def falling_zero(x, y) -> float:
    """The first falling zero crossing of y(x), x rising (linear
    interpolation). Raises on garbled input or when y never falls through
    zero."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2 or not (
            np.all(np.isfinite(x)) and np.all(np.isfinite(y))) or np.any(np.diff(x) <= 0):
        raise cm.BenchError("falling_zero: x and y must be equal finite 1-D arrays, x rising")
    for k in range(x.size - 1):
        if y[k] > 0 >= y[k + 1]:
            return float(x[k] + (x[k + 1] - x[k]) * y[k] / (y[k] - y[k + 1]))
    raise cm.BenchError(f"no falling zero crossing over {x[0]:.3g}..{x[-1]:.3g}: "
                        f"{np.round(y, 9).tolist()}")


def interp_rising(x_target: float, xs, ys) -> float:
    """ys at x_target by linear interpolation on rising xs; raises outside."""
    xs = np.asarray(xs, float)
    ys = np.asarray(ys, float)
    if xs.size < 2 or np.any(np.diff(xs) <= 0) or not xs[0] <= x_target <= xs[-1]:
        raise cm.BenchError(f"interp_rising: {x_target!r} outside {xs.tolist()}")
    return float(np.interp(x_target, xs, ys))


def _deck_control(body: str, klu: bool = False, pre: str = "") -> str:
    return (".options method=gear maxord=2" + (" klu" if klu else "") + "\n.control\n" + pre + body
            + "\necho USLOCK_DONE\n.endc\n.end\n")


# ----------------------------------------------------------------- [ring]
def tune_band_of(band_hz) -> int:
    """The band whose frequency at the power-up loop voltage lies nearest
    4 GHz (the band the tuning curve, the bisection and kcm are taken in)."""
    f = np.asarray(band_hz, float)
    if f.size != int(SYS["link"]["bands"]) or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise cm.BenchError(f"band table garbled: {band_hz!r}")
    return int(np.argmin(np.abs(f - F_TARGET_HZ)))


def bracket_of(vs, fs, f_target: float = F_TARGET_HZ):
    """((v_a, f_a), (v_b, f_b), guess): the two neighbouring tuning points
    around F_TARGET and a quadratic estimate through the three nearest
    points (inside the bracket). Raises when the target is outside."""
    vs = np.asarray(vs, float)
    fs = np.asarray(fs, float)
    for j in range(vs.size - 1):
        if (fs[j] - f_target) * (fs[j + 1] - f_target) <= 0 and fs[j] != fs[j + 1]:
            near = np.argsort(np.abs(vs - 0.5 * (vs[j] + vs[j + 1])))[:3]
            guess = 0.5 * (vs[j] + vs[j + 1])
            if near.size == 3:
                p = np.polyfit(fs[near], vs[near], 2)
                g = float(np.polyval(p, f_target))
                if vs[j] < g < vs[j + 1]:
                    guess = g
            return (float(vs[j]), float(fs[j])), (float(vs[j + 1]), float(fs[j + 1])), guess
    raise cm.BenchError(f"{f_target:g} Hz is outside the tuning curve {fs.tolist()}")


def ring_record(c: dict, folder: Path, draw: dict | None = None) -> tuple[dict, dict]:
    """[ring] of the record, and extras for the lane and the detector bench:
    'snap' (one steady period at the lock point), 'band_state' (the running
    ring in each band), 'tune' (points), 'f_lock_hz'. With DRAW, every ring
    deck carries the draw on the bias cell (its diode cells): the ring's tails are
    then biased as in the lane of that seed (a bias offset of 14 mV at seed
    1 ran the lane's ring 1.4 % slow against a nominal ring bench)."""
    vdd = c["vdd"]
    sub = folder / "ring"
    alt = alter_for(draw, BIAS_ONLY)
    tab = ringb.band_step_table(c, sub, VHOLD_V, alter=alt)
    band_hz = [float(f) for f in tab["f_hz"]]
    tb = tune_band_of(band_hz)
    print("# band table at vctrl %+.3f V (GHz): %s" % (
        VHOLD_V, " ".join(f"{f / 1e9:.4f}" for f in band_hz)), flush=True)
    pts = ringb.points_from_state(c, tb, [(v, vdd / 2) for v in TUNE_VCTRL_V], sub, "tune",
                                  tab["state"][tb], alter=alt)
    tune_f = [float(p["f_hz"]) for p in pts]
    print(f"# tuning curve band {tb}: " + ", ".join(
        f"{v:+.2f} V {f / 1e9:.4f} GHz" for v, f in zip(TUNE_VCTRL_V, tune_f)), flush=True)
    a, b, guess = bracket_of(TUNE_VCTRL_V, tune_f)
    # start the bisection from the tuning point nearest the guess
    j = int(np.argmin(np.abs(np.asarray(TUNE_VCTRL_V) - guess)))
    start = ringb.state_at(ringb._waves(pts[j]["wave"]), ringb.STATE_SETTLE_S
                           + ringb.STATE_MEASURE_S - 2e-12)
    v_lock = ringb.bisect_vctrl(c, tb, sub, tol=2e-4, bracket=(a, b), state=start, guess=guess,
                                alter=alt)
    snap = ringb.snapshot_from_wave(ringb.BISECT_LAST["wave"], ringb.BISECT_LAST["t_from"])
    f_lock = float(snap["f_hz"])
    if abs(f_lock / F_TARGET_HZ - 1) > 2e-4:
        raise cm.BenchError(f"bisected ring at {f_lock:.6g} Hz, not within 0.02 % of 4 GHz")
    st = ringb.state_at(ringb._waves(ringb.BISECT_LAST["wave"]),
                        ringb.BISECT_SETTLE_S + ringb.BISECT_MEASURE_S - 2e-12)
    k = ringb.points_from_state(c, tb, [(v_lock + KVCO_STEP_V, vdd / 2),
                                        (v_lock - KVCO_STEP_V, vdd / 2),
                                        (v_lock, vdd / 2 + KCM_STEP_V),
                                        (v_lock, vdd / 2 - KCM_STEP_V)], sub, "lockpoint", st,
                                 alter=alt)
    kvco = (k[0]["f_hz"] - k[1]["f_hz"]) / (2 * KVCO_STEP_V)
    kcm = (k[2]["f_hz"] - k[3]["f_hz"]) / (2 * KCM_STEP_V)
    # the common mode's second-order term (the varactor halves cancel to
    # first order near vdd/2): for information, the record has no key for it
    kcm2 = (k[2]["f_hz"] + k[3]["f_hz"] - 2 * f_lock) / KCM_STEP_V ** 2
    facts = ring_cell_facts()
    op = ring_op_facts(c, folder, tb, v_lock, draw)
    wf = stage_waveform_facts(ringb.BISECT_LAST["wave"], ringb.BISECT_LAST["t_from"])
    noise = pair_noise_a2_per_hz(c, sub, facts["npair"], op["stage_tail_a"] / 2,
                                 op["rest_v"], op["tail_node_v"])
    rec = {"band_hz": band_hz, "vhold_v": VHOLD_V, "tune_band": tb,
           "tune_vctrl_v": list(TUNE_VCTRL_V), "tune_f_hz": tune_f,
           "lock_vctrl_v": float(v_lock), "kvco_hz_per_v": float(kvco),
           "kcm_hz_per_v": float(kcm), "stages": facts["stages"],
           "stage_tail_a": op["stage_tail_a"], "load_ohm": op["load_ohm"],
           "swing_v": wf["swing_v"], "slew_v_per_s": wf["slew_v_per_s"],
           "pair_noise_a2_per_hz": noise}
    extras = {"snap": snap, "band_state": tab["state"], "tune": pts, "f_lock_hz": f_lock,
              "kcm2_hz_per_v2": float(kcm2), "ccm_ring_f": op["ccm_f"],
              "iq_phase_deg": float(snap["point"]["iq_phase_deg"]),
              "i_swing_v": float(snap["point"]["i_swing_v"])}
    return rec, extras


def ring_cell_facts() -> dict:
    """From circuits/ring.sp and circuits/vco_cell.sp as written: the number
    of delay stages (vco_cell instances of .subckt ring) and the pair
    device's fins (vco_cell's .param npair)."""
    ring_txt = (cm.ROOT / "circuits" / "ring.sp").read_text()
    subs = mm.subckts(ring_txt)
    if "ring" not in subs:
        raise cm.BenchError("circuits/ring.sp has no .subckt ring")
    stages = sum(1 for ln in subs["ring"][1] if ln.split()[-1].lower() == "vco_cell")
    cell = (cm.ROOT / "circuits" / "vco_cell.sp").read_text()
    m = re.search(r"^\.param\b.*\bnpair\s*=\s*(\S+)", cell, re.M | re.I)
    if stages < 2 or not m:
        raise cm.BenchError(f"ring: {stages} vco_cell stages, npair {'found' if m else 'missing'}")
    return {"stages": stages, "npair": int(spice_number(m.group(1)))}


def stage_waveform_facts(wave: Path, t_from: float) -> dict:
    """Single-ended swing (peak to peak) and largest |dv/dt| of the stage
    output s0_p over a steady run's waveform after T_FROM."""
    w = ringb._waves(Path(wave))
    sel = w["t"] >= t_from
    t, v = w["t"][sel], w["s0_p"][sel]
    if t.size < 50:
        raise cm.BenchError(f"{wave}: too few samples after {t_from:g} s")
    return {"swing_v": float(v.max() - v.min()),
            "slew_v_per_s": float(np.max(np.abs(np.diff(v) / np.diff(t))))}


def pair_noise_a2_per_hz(c: dict, folder: Path, npair: int, id_a: float, vd_v: float,
                         vs_v: float, f_hz: float = 1e9) -> float:
    """White drain-current noise density (A^2/Hz) at F_HZ of one pair
    device (nmos_lvt l=20n nfin=NPAIR) biased at ID_A with its drain at
    VD_V and source at VS_V: a diode-connected twin fed ID_A sets the gate
    through a 1 Mohm / 1 uF filter (its own noise gone at F_HZ), the drain
    current is read by a 1-ohm current-controlled source (noiseless)."""
    lines = ["Vdd vdd 0 {vdd}", f"Vs vsrc 0 {vs_v:.6g}", f"Itw vdd gtw {id_a:.6g}",
             f"Ntw gtw gtw vsrc 0 nmos_lvt l=20n nfin={npair}",
             "Rg gtw g 1meg", "Cg g 0 1u",
             f"Vd dsrc 0 dc {vd_v:.6g} ac 1", "Vmeas dsrc d 0",
             f"Ndut d g vsrc 0 nmos_lvt l=20n nfin={npair}",
             "Hsense hout 0 Vmeas 1", "Rhout hout 0 1meg"]
    body = (f"op\nprint @ndut[ids]\nnoise v(hout) Vd lin 1 {f_hz:g} {f_hz:g}\n"
            "setplot noise1\nprint onoise_spectrum")
    deck = (cm.deck_head("pair device drain-current noise", c) + "\n".join(lines) + "\n"
            + ".control\n" + body + "\necho USLOCK_DONE\n.endc\n.end\n")
    log = cm.run_ngspice(deck, folder / "pair_noise", "pair_noise")
    ids = cm.meas(log, "@ndut[ids]")
    if abs(ids / id_a - 1) > 0.05:
        raise cm.BenchError(f"pair noise: the device carries {ids:.4g} A, not {id_a:.4g} A")
    d = cm.meas(log, "onoise_spectrum")
    if not d > 0:
        raise cm.BenchError(f"pair noise: density {d!r}")
    return float(d) ** 2


def bisect_in_band(c: dict, folder: Path, band: int, ring_rec: dict, band_state,
                   draw: dict | None = None) -> tuple:
    """The loop voltage bisected to 4 GHz in BAND (another band than the
    record's tune_band, e.g. the one the logic chose): the tuning curve of
    the record applied in ratio (band_hz[band] / band_hz[tune_band]) gives
    the estimate; two points 15 mV either side form the bracket (widened
    once to the curve's ends if 4 GHz is not inside), then ring.bisect_vctrl.
    Returns (vctrl, snapshot)."""
    vdd = c["vdd"]
    ratio = ring_rec["band_hz"][band] / ring_rec["band_hz"][ring_rec["tune_band"]]
    fs = np.asarray(ring_rec["tune_f_hz"]) * ratio
    vs = np.asarray(ring_rec["tune_vctrl_v"])
    if not fs[0] <= F_TARGET_HZ <= fs[-1]:
        raise cm.BenchError(f"4 GHz is outside band {band}'s estimated tuning range "
                            f"{fs[0] / 1e9:.3f}..{fs[-1] / 1e9:.3f} GHz")
    v_est = float(np.interp(F_TARGET_HZ, fs, vs))
    sub = folder / f"ring_band{band:02d}"
    for half in (0.015, None):
        lo, hi = (v_est - half, v_est + half) if half else (float(vs[0]), float(vs[-1]))
        p = ringb.points_from_state(c, band, [(lo, vdd / 2), (hi, vdd / 2)], sub,
                                    f"bracket{'' if half else '_wide'}", band_state[band],
                                    alter=alter_for(draw, BIAS_ONLY))
        if (p[0]["f_hz"] - F_TARGET_HZ) * (p[1]["f_hz"] - F_TARGET_HZ) <= 0:
            break
    else:
        raise cm.BenchError(f"4 GHz not inside band {band} over {vs[0]}..{vs[-1]} V")
    start = ringb.state_at(ringb._waves(p[0]["wave"]),
                           ringb.STATE_SETTLE_S + ringb.STATE_MEASURE_S - 2e-12)
    v = ringb.bisect_vctrl(c, band, sub, tol=2e-4,
                           bracket=((lo, p[0]["f_hz"]), (hi, p[1]["f_hz"])), state=start,
                           guess=v_est, alter=alter_for(draw, BIAS_ONLY))
    snap = ringb.snapshot_from_wave(ringb.BISECT_LAST["wave"], ringb.BISECT_LAST["t_from"])
    return float(v), snap


# ----------------------------------------------------------------- [frontend]
def tx_lines(bits, t0_s: float) -> str:
    """The bench transmitter (config [tx]: EMF +-launch/2 a leg around vcm,
    50 ohm legs, edges) sending BITS from T0_S, into tx_p/tx_n."""
    tx = SYS["tx"]
    half = float(tx["launch_vppd"]) / 2.0
    vcm, edge, leg = float(tx["vcm_v"]), float(tx["edge_s"]), float(tx["leg_ohm"])
    pp = pwl_points(list(bits), t0_s, UI, edge, vcm - half, vcm + half)
    pn = pwl_points(list(bits), t0_s, UI, edge, vcm + half, vcm - half)

    def pwl(pts):
        return " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)
    return (f"vtxe_p tx_p_emf 0 PWL({pwl(pp)})\nvtxe_n tx_n_emf 0 PWL({pwl(pn)})\n"
            f"rtx_p tx_p_emf tx_p {leg:g}\nrtx_n tx_n_emf tx_n {leg:g}\n")


def la_load_lines(out_p: str, out_n: str) -> str:
    """The la output's next stage as lumped transistor pairs of the same
    gate area and current density (the ring bench's way): the detector's
    two sampling latches' track pairs (xpd.xl1, xl2: 20 fins a side, two
    12-fin tails), the fd's data flip-flop's two clock pairs (16 fins a
    side, two 12-fin tails) and its first delay stage's track pair (10
    fins, one tail); drains to a separate load supply through the latches'
    3.4k shared as the pairs are."""
    out = ["Vddl vddl 0 {vdd}"]
    for name, fins, tail, r in (("trk", 20, 24, 1700), ("ck", 16, 24, 1700), ("dl", 10, 12, 3400)):
        out += [f"Nld_{name}_p ld_{name}_n {out_p} ld_{name}_t 0 nmos_lvt l=20n nfin={fins}",
                f"Nld_{name}_n ld_{name}_p {out_n} ld_{name}_t 0 nmos_lvt l=20n nfin={fins}",
                f"Nld_{name}_tail ld_{name}_t vbn 0 0 nmos_lvt l=20n nfin={tail}",
                f"Rld_{name}_p vddl ld_{name}_p {{{r}*rscale}}",
                f"Rld_{name}_n vddl ld_{name}_n {{{r}*rscale}}",
                f"Cld_{name}_p ld_{name}_p 0 {{cwire*wscale}}",
                f"Cld_{name}_n ld_{name}_n 0 {{cwire*wscale}}"]
    return "\n".join(out) + "\n"


def channel_include() -> str:
    p = cm.ROOT / "benches" / "channel_ladder.sp"
    if not p.exists():
        raise cm.BenchError(f"missing {p}")
    return f".include {p}\n"


def frontend_stream() -> tuple[list[int], int, int]:
    """The front-end transient's bits: 0s, one 1 at PULSE_BIT, 0s, then
    PRBS_BITS of PRBS7 from PRBS_FROM_BIT. Returns (bits, pulse_bit,
    prbs_from)."""
    bits = [0] * PRBS_FROM_BIT
    bits[PULSE_BIT] = 1
    bits += list(prbs7(PRBS_BITS, SEED_PRBS))
    return bits, PULSE_BIT, PRBS_FROM_BIT


def channel_delay_s() -> float:
    """The channel's delay: its T line's delay (from its header) plus the
    ladder's (both in benches/channel_ladder.sp's header)."""
    txt = (cm.ROOT / "benches" / "channel_ladder.sp").read_text()
    m = re.search(r"ladder delay ([0-9.]+) ps, T line ([0-9.]+) ps", txt)
    if not m:
        raise cm.BenchError("channel_ladder.sp: no 'ladder delay .. ps, T line .. ps' in its header")
    return (float(m.group(1)) + float(m.group(2))) * 1e-12


def pulse_from_wave(t, v, t_pulse_s: float, t_end_s: float, dt_s: float,
                    settled: float = PULSE_SETTLED) -> tuple[list[float], float]:
    """The pulse response from the differential waveform V(T) of a stream
    of 0s with one 1 sent at T_PULSE_S: V less its all-0 level (its mean
    before T_PULSE_S), sampled every DT_S from 2 UI before it first leaves
    SETTLED of its peak to T_END_S (the whole tail: small cursors add up).
    Returns (samples, t_first). Raises when the record has not settled to
    SETTLED of its peak by T_END_S, or there is no pulse."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise cm.BenchError("pulse_from_wave: garbled waveform")
    pre = (t > 0.2 * t_pulse_s) & (t < t_pulse_s)
    if pre.sum() < 10:
        raise cm.BenchError("pulse_from_wave: too little of the all-0 level before the pulse")
    if not t_pulse_s < t_end_s <= t[-1]:
        raise cm.BenchError(f"pulse_from_wave: window {t_pulse_s!r}..{t_end_s!r} outside the record")
    base = float(np.mean(v[pre]))
    ts = np.arange(t_pulse_s, t_end_s, dt_s)
    p = np.interp(ts, t, v) - base
    peak = float(np.max(np.abs(p)))
    if not peak > 1e-6:
        raise cm.BenchError("pulse_from_wave: no pulse")
    big = np.nonzero(np.abs(p) > settled * peak)[0]
    first = max(0, big[0] - int(round(2 * UI / dt_s)))
    if big[-1] >= p.size - int(round(UI / dt_s)):
        raise cm.BenchError(f"pulse_from_wave: the pulse is {abs(p[-1]) / peak:.1%} of its peak "
                            f"near the end of its stretch; it has not settled to {settled:.0%}")
    return [float(x) for x in p[first:]], float(ts[first])


def frontend_transient(c: dict, folder: Path, draw: dict | None = None) -> dict:
    """The pulse and PRBS transient of the front end (nominal, os code 32):
    pulse_v at the la input, the la output's data phase against the bench
    transmitter's bit boundaries, its levels and 20-80 % edge time."""
    la_in_p, la_in_n, la_out_p, la_out_n = la_nets()
    bits, kp, kq = frontend_stream()
    t0 = UI
    t_ch = channel_delay_s()
    tstop = t0 + (len(bits) + math.ceil(t_ch / UI) + 2) * UI
    vecs = [f"v({la_in_p})", f"v({la_in_n})", f"v({la_out_p})", f"v({la_out_n})"]
    deck = (cm.deck_head("front end: pulse response and PRBS7 stretch", c, ["la"])
            + lane_port_sources(32, 0) + "\n".join(front_end_lines()) + "\n"
            + la_load_lines(la_out_p, la_out_n) + tx_lines(bits, t0) + channel_include()
            + "Xch tx_p tx_n pad_p pad_n 0 channel\n"
            + _deck_control(f"save {' '.join(vecs)}\ntran {TSTEP:g} {tstop:.6g} 0 {TSTEP:g}\n"
                            f"set wr_singlescale\nwrdata fe_tran.txt {' '.join(vecs)}",
                            pre=alter_for(draw, BIAS_ONLY)))
    sub = folder / "frontend"
    cm.run_ngspice(deck, sub, "fe_tran")
    d = np.loadtxt(sub / "fe_tran.txt", ndmin=2)
    if d.shape[1] != 5 or len(d) < 100:
        raise cm.BenchError(f"fe_tran.txt: shape {d.shape}")
    t, vin, vout = d[:, 0], d[:, 1] - d[:, 2], d[:, 3] - d[:, 4]
    t_prbs_arrive = t0 + kq * UI + t_ch
    pulse, _ = pulse_from_wave(t, vin, t0 + kp * UI, t_prbs_arrive - UI, UI / PULSE_DT_DIV)
    # the la output over the PRBS stretch, after a few bits of it
    sel = (t > t_prbs_arrive + 4 * UI) & (t < t[-1] - UI)
    tc = crossings(t[sel], vout[sel])
    phase = circular_phase_ui(tc, UI, t0)
    hi = float(np.percentile(d[sel, 3], 99.0))
    lo = float(np.percentile(d[sel, 3], 1.0))
    edges = []
    amp = np.percentile(vout[sel], 99.0)
    for x in tc:
        j = np.searchsorted(t, x)
        w = slice(max(j - 40, 0), min(j + 40, len(t)))
        tt, vv = t[w], vout[w]
        s = np.sign(np.interp(x + 5e-12, t, vout) - np.interp(x - 5e-12, t, vout))
        u = s * vv
        try:
            t20 = tt[np.nonzero(u > -0.6 * amp)[0][0]]
            t80 = tt[np.nonzero(u > 0.6 * amp)[0][0]]
            if t80 > t20:
                edges.append(t80 - t20)
        except IndexError:
            continue
    if len(edges) < 4:
        raise cm.BenchError("la output: fewer than four edges measured")
    return {"pulse_v": pulse, "pulse_dt_s": UI / PULSE_DT_DIV, "la_phase_ui": phase,
            "la_high_v": hi, "la_low_v": lo, "la_edge_2080_s": float(np.median(edges)),
            "la_in_cm_v": float(np.mean(0.5 * (d[:, 1] + d[:, 2])[t < t0 + kp * UI]))}


LA_DC_SWEEPS_V = ((-0.5, -0.06, 0.02), (-0.058, 0.058, 0.002), (0.06, 0.5, 0.02))


def la_dc(c: dict, folder: Path, vcm_in: float, draw: dict | None = None
          ) -> tuple[list[float], list[float]]:
    """The la's DC characteristic: the la alone (its own tail bias from
    the bias cell) under its next stage's load, its inputs driven through
    1 kohm each from a bench source at VCM_IN +- vd/2; vd swept over
    LA_DC_SWEEPS_V (10 mV steps outside +-60 mV, 2 mV inside). Returns
    (la_vin_v, la_vout_v): the differential voltage at the la's input pins
    and at its output."""
    la_in_p, la_in_n, la_out_p, la_out_n = la_nets()
    t = lane_instance("xla")
    for net in [x for x in t[5:-1] if "=" not in x]:
        if net.lower() not in ("vbn", "vdd", "vss"):
            raise cm.BenchError(f"la_dc: the la has a net {net} this deck does not drive")
    xla = _top_level([t[0], "dcin_p", "dcin_n", la_out_p, la_out_n] + t[5:])
    lines = ["Vdd vdd 0 {vdd}", f"Iref vdd iref {IREF:g}", f"Rref vdd iref {R_REF:g}",
             _top_level(lane_instance("xbias")), "Vdm dm 0 0",
             f"Bsp dsp 0 V={vcm_in:.6g} + v(dm)/2", f"Bsn dsn 0 V={vcm_in:.6g} - v(dm)/2",
             "Rsp dsp dcin_p 1k", "Rsn dsn dcin_n 1k", xla]
    vecs = f"v(dcin_p) v(dcin_n) v({la_out_p}) v({la_out_n})"
    body = "set wr_singlescale\n" + "\n".join(
        f"dc Vdm {a:g} {b:g} {st:g}\nwrdata la_dc{j}.txt {vecs}"
        for j, (a, b, st) in enumerate(LA_DC_SWEEPS_V))
    deck = (cm.deck_head("la DC characteristic", c, ["la"]) + "\n".join(lines) + "\n"
            + la_load_lines(la_out_p, la_out_n) + _deck_control(body, pre=alter_for(draw, BIAS_ONLY)))
    sub = folder / "frontend"
    cm.run_ngspice(deck, sub, "la_dc")
    rows = []
    for j, (a, b, st) in enumerate(LA_DC_SWEEPS_V):
        d = np.loadtxt(sub / f"la_dc{j}.txt", ndmin=2)
        n_want = int(round((b - a) / st)) + 1
        if d.shape[1] != 5 or abs(d.shape[0] - n_want) > 1:
            raise cm.BenchError(f"la_dc{j}.txt: shape {d.shape}, {n_want} points expected")
        rows.append(d)
    a = np.concatenate(rows)
    vin = a[:, 1] - a[:, 2]
    vout = a[:, 3] - a[:, 4]
    if np.any(np.diff(vin) <= 0):
        raise cm.BenchError("la_dc: the la input does not rise with the sweep")
    return [float(x) for x in vin], [float(x) for x in vout]


NOISE_F_START_HZ = 1e6
NOISE_F_STOP_HZ = 100e9


def band_edge_hz(f, h) -> float:
    """The frequency above the peak of |H| at which it falls 3 dB below its
    peak (log-interpolated). Raises when it does not fall that far."""
    f = np.asarray(f, float)
    h = np.abs(np.asarray(h, float))
    j = int(np.argmax(h))
    lim = h[j] / math.sqrt(2)
    below = np.nonzero(h[j:] < lim)[0]
    if not below.size:
        raise cm.BenchError("band_edge_hz: |H| never falls 3 dB below its peak")
    k = j + below[0]
    x0, x1 = math.log(f[k - 1]), math.log(f[k])
    y0, y1 = h[k - 1], h[k]
    return float(math.exp(x0 + (x1 - x0) * (y0 - lim) / (y0 - y1)))


def integrate_noise_vrms(f, density_v_per_rthz, f_stop_hz: float) -> float:
    """sqrt of the integral of DENSITY^2 over F from F[0] to F_STOP_HZ
    (trapezoids on a log grid, the last segment interpolated)."""
    f = np.asarray(f, float)
    d2 = np.asarray(density_v_per_rthz, float) ** 2
    if f.size < 2 or f.size != d2.size or np.any(np.diff(f) <= 0) or not f[0] < f_stop_hz <= f[-1]:
        raise cm.BenchError("integrate_noise_vrms: garbled spectrum or band")
    sel = f < f_stop_hz
    ff = np.concatenate([f[sel], [f_stop_hz]])
    dd = np.concatenate([d2[sel], [np.interp(f_stop_hz, f, d2)]])
    return float(math.sqrt(np.sum(0.5 * (dd[1:] + dd[:-1]) * np.diff(ff))))


def frontend_noise(c: dict, folder: Path, draw: dict | None = None) -> dict:
    """Noise of the front end from `.noise` (no KLU): `.ac` gives the
    differential transfers from the pads to the la input (H_in) and to the
    la output (H_pad), and the la's own (H_la = la output / la input);
    `.noise` the output noise density at the la output (every device, the
    transmitter's 50 ohm legs and the channel included). Integrated from 1
    MHz to the la's band edge (|H_la| 3 dB below its peak):
    noise_vrms = the pad-referred density onoise / |H_pad|,
    noise_la_in_vrms = the la-input-referred density onoise / |H_la|;
    gain_dc = |H_in| at 1 MHz."""
    la_in_p, la_in_n, la_out_p, la_out_n = la_nets()
    vcm = float(SYS["tx"]["vcm_v"])
    src = ("vtxe_p tx_p_emf 0 dc {vcm:g} ac 0.5\nvtxe_n tx_n_emf 0 dc {vcm:g} ac 0.5 180\n"
           "rtx_p tx_p_emf tx_p {leg:g}\nrtx_n tx_n_emf tx_n {leg:g}\n").format(
        vcm=vcm, leg=float(SYS["tx"]["leg_ohm"]))
    npd = 20
    body = (f"ac dec {npd} {NOISE_F_START_HZ:g} {NOISE_F_STOP_HZ:g}\n"
            f"let hpad = mag((v({la_out_p}) - v({la_out_n})) / (v(pad_p) - v(pad_n)))\n"
            f"let hin = mag((v({la_in_p}) - v({la_in_n})) / (v(pad_p) - v(pad_n)))\n"
            f"let hla = mag((v({la_out_p}) - v({la_out_n})) / (v({la_in_p}) - v({la_in_n})))\n"
            "set wr_singlescale\nwrdata fe_ac.txt hpad hin hla\n"
            f"noise v({la_out_p},{la_out_n}) vtxe_p dec {npd} {NOISE_F_START_HZ:g} "
            f"{NOISE_F_STOP_HZ:g}\nsetplot noise1\nwrdata fe_noise.txt onoise_spectrum")
    deck = (cm.deck_head("front end: ac and noise", c, ["la"]) + lane_port_sources(32, 0)
            + "\n".join(front_end_lines()) + "\n" + la_load_lines(la_out_p, la_out_n) + src
            + channel_include() + "Xch tx_p tx_n pad_p pad_n 0 channel\n"
            + ".control\n" + alter_for(draw, BIAS_ONLY) + body + "\necho USLOCK_DONE\n.endc\n.end\n")
    sub = folder / "frontend"
    cm.run_ngspice(deck, sub, "fe_noise")
    a = np.loadtxt(sub / "fe_ac.txt", ndmin=2)
    n = np.loadtxt(sub / "fe_noise.txt", ndmin=2)
    if a.shape[1] != 4 or n.shape[1] != 2 or a.shape[0] != n.shape[0] or a.shape[0] < 20:
        raise cm.BenchError(f"fe_ac/fe_noise: shapes {a.shape} {n.shape}")
    if not np.allclose(a[:, 0], n[:, 0], rtol=1e-6):
        raise cm.BenchError("fe_ac/fe_noise: the frequency grids differ")
    f, hpad, hin, hla, on = a[:, 0], a[:, 1], a[:, 2], a[:, 3], n[:, 1]
    fb = band_edge_hz(f, hla)
    return {"noise_vrms": integrate_noise_vrms(f, on / hpad, fb),
            "noise_la_in_vrms": integrate_noise_vrms(f, on / hla, fb),
            "gain_dc": float(hin[0]), "band_edge_hz": fb,
            "h_peak": float(hpad.max()), "f_peak_hz": float(f[np.argmax(hpad)])}


def frontend_record(c: dict, folder: Path, draw: dict | None = None) -> tuple[dict, dict]:
    """[frontend] less offset_code_v, and the la output's phase, levels and
    edges for the lane's start and the detector bench. With DRAW, its bias
    mirror's offset (the lane's tails are biased by it); the front end's
    own devices stay nominal: their offset is the trim's (offset_code_v)."""
    tr = frontend_transient(c, folder, draw)
    vin, vout = la_dc(c, folder, tr["la_in_cm_v"], draw)
    nz = frontend_noise(c, folder, draw)
    rec = {"pulse_dt_s": tr["pulse_dt_s"], "pulse_v": tr["pulse_v"], "la_vin_v": vin,
           "la_vout_v": vout, "noise_vrms": nz["noise_vrms"], "gain_dc": nz["gain_dc"],
           "noise_la_in_vrms": nz["noise_la_in_vrms"]}
    extras = {k: tr[k] for k in ("la_phase_ui", "la_high_v", "la_low_v", "la_edge_2080_s",
                                 "la_in_cm_v")}
    extras.update(noise_band_edge_hz=nz["band_edge_hz"], noise_h_peak=nz["h_peak"],
                  noise_f_peak_hz=nz["f_peak_hz"])
    return rec, extras


# ----------------------------------------------------------------- [pll] detector
CK_HARMONICS = 7     # the ring tap's waveform as a Fourier series to this harmonic


def fourier_series(phase, v, harmonics: int = CK_HARMONICS) -> tuple[float, list]:
    """DC and [(amplitude, phase_deg)] of harmonics 1..HARMONICS of one
    period of V sampled on PHASE (0..1, both ends included, the last sample
    the first's repeat), so that v(p) = dc + sum a_n sin(2 pi n p + phi_n)
    (the form of ngspice's SIN source). Raises on a garbled grid."""
    ph = np.asarray(phase, float)
    x = np.asarray(v, float)
    if ph.ndim != 1 or ph.size < 4 * harmonics or ph.shape != x.shape or ph[0] != 0.0 \
            or ph[-1] != 1.0 or np.any(np.diff(ph) <= 0) or not np.all(np.isfinite(x)):
        raise cm.BenchError("fourier_series: one period on a rising 0..1 grid expected")
    g = np.linspace(0.0, 1.0, 512, endpoint=False)
    y = np.interp(g, ph, x)
    c = np.fft.rfft(y) / g.size
    out = []
    for n in range(1, harmonics + 1):
        # c_n e^{j 2 pi n p} + conj = 2|c_n| cos(2 pi n p + arg) = 2|c_n| sin(.. + arg + 90)
        out.append((2 * abs(c[n]), float(np.degrees(np.angle(c[n])) + 90.0)))
    return float(c[0].real), out


def ck_source(name: str, node: str, snap: dict, which: str, period_s: float) -> str:
    """A chain of SIN sources (no breakpoints: a PWL of the ring's waveform
    cut the time step at every corner) that reproduces the ring tap WHICH
    (s0_p or s0_n) of SNAP, phase 0 at the I output's rising crossing, with
    the period PERIOD_S exactly, into NODE."""
    dc, hs = fourier_series(snap["phase"], snap[which])
    f = 1.0 / period_s
    lines, prev = [], "0"
    for n, (a, phd) in enumerate(hs, start=1):
        nxt = node if n == len(hs) else f"{name}_h{n}"
        off = dc if n == 1 else 0.0
        lines.append(f"V{name}_h{n} {nxt} {prev} SIN({off:.6g} {a:.6g} {n * f:.6g} 0 0 {phd:.6g})")
        prev = nxt
    return "\n".join(lines)


def pd_stream(phases_ui):
    """The detector bench's stream (benches/pdwindow.py block_stream): a
    run-in, then one copy of the balanced PRBS7 stretch a phase, then the
    data held. Returns (bits, seg, idle): segment j (k0, x1, x2, phase, 0,
    n): its phase from bit boundary k0 on, its window from x1 to x2 (UI
    from the first bit, between quiet points, holding n whole pulses); the
    idle window (a, b) in UI, IDLE_FROM_UI to IDLE_TO_UI after the last
    edge. Raises on no phases, a garbled one or a step back larger than the
    block's quiet run allows."""
    return pw.block_stream([(ph, 0) for ph in phases_ui], what="pd_stream")


def _pwl_seg(seg):
    """block_stream's segments as data_pwl reads them: (k0, x1, phase)."""
    return [(s[0], s[1], s[3]) for s in seg]


def data_pwl(bits, seg, t0_s: float, edge_s: float, lo: float, hi: float) -> str:
    """PWL of BITS whose boundaries sit at t0 + (k + phase of k's segment) UI,
    EDGE_S ramps centred on them."""
    pts = [(0.0, hi if bits[0] else lo)]
    bounds = []
    for j, (k0, _, ph) in enumerate(seg):
        k1 = seg[j + 1][0] if j + 1 < len(seg) else len(bits)
        for k in range(max(k0, 1), k1):
            bounds.append((k, t0_s + (k + ph) * UI))
    last_t = 0.0
    for k, tb in bounds:
        if bits[k] != bits[k - 1]:
            a, b = tb - edge_s / 2, tb + edge_s / 2
            if a <= last_t:
                raise cm.BenchError("data_pwl: edges overlap (phase step too large for the edge)")
            pts += [(a, hi if bits[k - 1] else lo), (b, hi if bits[k] else lo)]
            last_t = b
    pts.append((t0_s + (len(bits) + 1) * UI, hi if bits[-1] else lo))
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)


def pd_deck(c: dict, snap: dict, vctrl: float, la: dict, phases_ui, draw: dict | None,
            phbuf_wire_factor: float = 1.0):
    """The detector bench deck and its stream; PHBUF_WIRE_FACTOR (not 1):
    the I buffer's wire loads that many times the corner's
    (phbuf_wires_cell), the rest of the deck at the corner's. Returns
    (deck, bits, seg, idle, t0)."""
    bits, seg, idle = pd_stream(phases_ui)
    t0 = PD_START_PERIODS * 2 * UI
    if float(phbuf_wire_factor) == 1.0:
        lines = pd_bench_lines(c, snap, vctrl, la, bits, _pwl_seg(seg), t0)
    else:
        name, cell = phbuf_wires_cell(phbuf_wire_factor)
        lines = ([f"* the I buffer: phbuf with its wire loads {float(phbuf_wire_factor):g} times "
                  "the corner's", cell]
                 + _pd_bench_lines(c, snap, vctrl, la, bits, _pwl_seg(seg), t0, name))
    alter = ""
    if draw is not None:
        d, g, _ = detector_deck_draw(draw)
        alter = mm.alter_lines(d, g) + mm.readback_lines(g)
    tstop = t0 + (idle[1] + 1) * UI
    vecs = ["v(ck_p)", "v(ck_n)", "v(la_p)", "v(la_n)", "i(vhold)"]
    body = (alter + f"save {' '.join(vecs)}\ntran {TSTEP:g} {tstop:.6g} 0 {TSTEP:g}\n"
            f"set wr_singlescale\nwrdata pd.txt {' '.join(vecs)}")
    deck = (cm.deck_head("Hogge detector characteristic, phbuf clock, PLL pump into a held filter",
                         c, ["hogge_pd"]) + "\n".join(lines) + "\n" + _deck_control(body))
    return deck, bits, seg, idle, t0


def pd_bench_lines(c: dict, snap: dict, vctrl: float, la: dict, bits, seg, t0: float) -> list:
    """The detector bench's circuit (no control): the ring tap's waveform
    through 50 ohm into the I phbuf under the lane's I load, data BITS at
    the la output's levels and edges through 100 ohm with the phases of
    SEG from T0, the detector (the lane's xpd) under the deser's data
    pairs, the PLL pump enabled, the filter held at VCTRL by a floating
    source (Vhold) through R_HOLD a leg. The scan bench adds to it."""
    return _pd_bench_lines(c, snap, vctrl, la, bits, seg, t0, "phbuf")


def phbuf_wires_cell(factor: float, leaf_text: str | None = None) -> tuple[str, str]:
    """(name, .subckt text) of the leaf cells' phbuf with every wire load
    FACTOR times the corner's (each {.. * wscale} of the cell read as
    {.. * (FACTOR*wscale)}), nothing else changed: the detector bench's
    clock buffer at another wire scale than the rest of its deck. Raises
    when the cells hold no single phbuf or it has no wire load."""
    f = float(factor)
    if not (math.isfinite(f) and f > 0):
        raise cm.BenchError(f"phbuf_wires_cell: factor {factor!r}")
    text = leaf_text if leaf_text is not None else cm.leaf_netlist_text()
    hits = re.findall(r"^\.subckt\s+phbuf\b.*?^\.ends\b[^\n]*$", text, re.M | re.I | re.S)
    if len(hits) != 1:
        raise cm.BenchError(f"the leaf cells hold {len(hits)} .subckt phbuf")
    name = f"phbuf_wires{f:g}".replace(".", "p")
    body = re.sub(r"^(\.subckt\s+)phbuf\b", rf"\g<1>{name}", hits[0], count=1, flags=re.M | re.I)
    body = re.sub(r"^(\.ends)\s+phbuf\b", rf"\g<1> {name}", body, count=1, flags=re.M | re.I)
    body, n = re.subn(r"\bwscale\b", f"({f:g}*wscale)", body)
    if n == 0:
        raise cm.BenchError("phbuf has no wire load (no wscale) to scale")
    return name, body


def _pd_bench_lines(c: dict, snap: dict, vctrl: float, la: dict, bits, seg, t0: float,
                    buf_cell: str) -> list:
    """pd_bench_lines with the I buffer an instance of BUF_CELL (phbuf, or
    phbuf_wires_cell's copy, whose .subckt the caller adds)."""
    vdd = c["vdd"]
    edge = max(la["la_edge_2080_s"] / 0.6, 5e-12)
    period = 2 * UI
    lines = ["Vdd vdd 0 {vdd}", f"Iref vdd iref {IREF:g}", f"Rref vdd iref {R_REF:g}",
             "Vhi chi 0 {vdd}", _top_level(lane_instance("xbias")),
             "* the ring's tap s0 (one steady period of the bisected ring, as a Fourier",
             "* series to the 7th harmonic) through 50 ohm",
             ck_source("s0p", "s0_src_p", snap, "s0_p", period),
             ck_source("s0n", "s0_src_n", snap, "s0_n", period),
             f"Rs0_p s0_src_p s0_p {R_CK_SRC:g}", f"Rs0_n s0_src_n s0_n {R_CK_SRC:g}",
             "* the I buffer with the lane's I route load (circuits/lane.sp xring cwi)",
             f"xbuf_i s0_p s0_n ck_p ck_n vbn vdd 0 {buf_cell} cwout={ringb.lane_wire_loads()['cwi']}",
             "* the rest of the lane's I load, lumped: div 2 and deser 2 latch clock pairs",
             "* (32 fins a side), the fd's xor input (14): 46 fins a side, 12.5 uA a fin",
             "Vddl vddl 0 {vdd}",
             "Nlck_p lck_n ck_p lck_t 0 nmos_lvt l=20n nfin=46",
             "Nlck_n lck_p ck_n lck_t 0 nmos_lvt l=20n nfin=46",
             "Nlck_t lck_t vbn 0 0 nmos_lvt l=20n nfin=69",
             "Rlck_p vddl lck_p {590*rscale}", "Rlck_n vddl lck_n {590*rscale}",
             "* data at the la output's levels and edges",
             f"Vd_p d_src_p 0 PWL({data_pwl(bits, seg, t0, edge, la['la_low_v'], la['la_high_v'])})",
             f"Vd_n d_src_n 0 PWL({data_pwl([1 - b for b in bits], seg, t0, edge, la['la_low_v'], la['la_high_v'])})",
             f"Rd_p d_src_p la_p {R_D_SRC:g}", f"Rd_n d_src_n la_n {R_D_SRC:g}"]
    xpd = lane_instance("xpd")
    ports = {"la_p": "la_p", "la_n": "la_n", "i_p": "ck_p", "i_n": "ck_n"}
    lines.append(_top_level([ports.get(x, x) for x in xpd]))
    lines += ["* de/do into the deser's Ae/Ao data pairs, lumped (10 fins a side, 12-fin tail)"]
    for nm, (p_, n_) in (("de", ("de_p", "de_n")), ("do", ("do_p", "do_n"))):
        lines += [f"Nl{nm}_p l{nm}_n {p_} l{nm}_t 0 nmos_lvt l=20n nfin=10",
                  f"Nl{nm}_n l{nm}_p {n_} l{nm}_t 0 nmos_lvt l=20n nfin=10",
                  f"Nl{nm}_t l{nm}_t vbn 0 0 nmos_lvt l=20n nfin=12",
                  f"Rl{nm}_p vddl l{nm}_p {{3400*rscale}}", f"Rl{nm}_n vddl l{nm}_n {{3400*rscale}}"]
    lines += ["* the PLL pump as the lane has it, enabled, into the filter held at vctrl",
              _top_level(lane_instance("xcp_pll")), f"Rc_pll_en chi pll_en {R_CODE:g}",
              _top_level(lane_instance("xlpf")),
              f"Vhold hold_p hold_n dc {vctrl:.6g}",
              f"Rh_p vc_p hold_p {R_HOLD:g}", f"Rh_n hold_n vc_n {R_HOLD:g}",
              "* start the loop nodes at vdd/2 -+ vctrl/2 (their common mode is the pump's own;",
              "* the operating point at slow did not solve from nothing with KLU)",
              f".ic v(vc_p)={vdd / 2 + vctrl / 2:.6g} v(vc_n)={vdd / 2 - vctrl / 2:.6g}"]
    return lines


def pd_reduce(t, ck, d, i_hold, seg, t0_s: float, idle_a: float
              ) -> tuple[list[float], list[float]]:
    """Each segment's data phase (data crossings at the detector's pins
    against the clock's rising crossings there over its window, modulo
    1 UI, circular mean) and the PRBS7 period's mean pump current from its
    window's (benches/pdwindow.py period_mean, with IDLE_A, the idle
    current). Returns (phase_ui, current_a) in segment order. Raises when a
    window holds fewer than 8 clock edges or not its copy's data edges."""
    out = pw.window_means(t, ck, d, i_hold, seg, t0_s, idle_a, "pd segment")
    return [p for p, _ in out], [m for _, m in out]


def pd_record(c: dict, folder: Path, snap: dict, vctrl: float, la: dict,
              draw: dict | None, phases_ui=PD_PHASES_UI) -> tuple[dict, dict]:
    """pd_record_wires with the whole deck at the corner's wire loads."""
    return pd_record_wires(c, folder, snap, vctrl, la, draw, phases_ui, 1.0)


def pd_record_wires(c: dict, folder: Path, snap: dict, vctrl: float, la: dict,
                    draw: dict | None, phases_ui=PD_PHASES_UI,
                    phbuf_wire_factor: float = 1.0) -> tuple[dict, dict]:
    """pll.pd_phase_ui, pd_current_a (the pump's mean current with the
    detector running, less its idle current at the held loop voltage,
    measured in the same run with the data held), pd_zero_ui (the zero of
    that pulse part); and, for the lane's start, pd_zero_total_ui (the zero
    of the whole current, idle included: where the lane's PLL settles at
    this loop voltage), the gain at the zero and the draw's sigma read back.
    PHBUF_WIRE_FACTOR: the clock's I buffer at that many times the corner's
    wire loads (pd_deck), the rest of the deck at the corner's."""
    deck, bits, seg, idle, t0 = pd_deck(c, snap, vctrl, la, phases_ui, draw, phbuf_wire_factor)
    sub = folder / "pd"
    log = cm.run_ngspice(deck, sub, "pd")
    sigma = None
    if draw is not None:
        _, g, _ = detector_deck_draw(draw)
        sigma = mm.drawn_sigma_v(mm.read_back(log, g))
    rec, x = pd_from_wave(sub / "pd.txt", seg, idle, t0)
    x["pd_sigma_v"] = sigma
    return rec, x


def pd_wave(path: Path) -> np.ndarray:
    """The detector bench's waveform (wrdata, wr_singlescale: t, ck_p,
    ck_n, la_p, la_n, i(vhold)). Raises when it is missing or garbled."""
    try:
        w = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise cm.BenchError(f"{path}: {e}") from None
    if w.shape[1] != 6 or len(w) < 1000 or not np.all(np.isfinite(w)):
        raise cm.BenchError(f"{path}: shape {w.shape}, 6 finite columns expected")
    return w


def pd_from_wave(path: Path, seg, idle, t0: float) -> tuple[dict, dict]:
    """pd_record_wires's figures from its waveform PATH (pd_stream's SEG and
    IDLE, the data from T0): the idle current over IDLE, each window's
    phase and period mean (pd_reduce), then pd_figures."""
    w = pd_wave(path)
    t = w[:, 0]
    i_idle = mean_between(t, w[:, 5], t0 + idle[0] * UI, t0 + idle[1] * UI)
    ph, total = pd_reduce(t, w[:, 1] - w[:, 2], w[:, 3] - w[:, 4], w[:, 5], seg, t0, i_idle)
    return pd_figures(ph, total, i_idle)


def pd_figures(ph, total, i_idle: float) -> tuple[dict, dict]:
    """The detector's record from its measured points: PH (phases, UI, any
    order), TOTAL (the period's mean current at each, idle included) and
    I_IDLE (the idle current, the data held). pd_current_a = total - idle
    (the pulse part) at the phases sorted; pd_zero_ui its falling zero,
    pd_zero_total_ui the whole current's, pd_gain_a_per_ui the pulse
    part's slope over the interval holding the zero. Raises on a garbled or
    missing input, two points at one phase or a current that does not fall
    through zero."""
    if len(ph) != len(total) or len(ph) < 2:
        raise cm.BenchError(f"pd: {len(ph)} phases, {len(total)} currents (two or more each)")
    vals = [*ph, *total, i_idle]
    if any(isinstance(v, bool) or not isinstance(v, (int, float, np.floating))
           or not math.isfinite(v) for v in vals):
        raise cm.BenchError(f"pd: a phase or current is not a finite number: {vals}")
    order = np.argsort(ph)
    ph = [float(ph[k]) for k in order]
    total = [float(total[k]) for k in order]
    if any(b <= a for a, b in zip(ph, ph[1:])):
        raise cm.BenchError(f"pd phases do not rise: {ph}")
    pulse = [x - float(i_idle) for x in total]
    z = falling_zero(ph, pulse)
    z_total = falling_zero(ph, total)
    j = max(k for k in range(len(ph) - 1) if ph[k] <= z)
    gain = (pulse[j + 1] - pulse[j]) / (ph[j + 1] - ph[j])
    return ({"pd_phase_ui": ph, "pd_current_a": pulse, "pd_zero_ui": z},
            {"pd_gain_a_per_ui": gain, "pd_sigma_v": None, "pd_idle_a": float(i_idle),
             "pd_zero_total_ui": z_total, "pd_total_a": total})


# the earlier form of the detector bench (before docs/notes/pd-record-window.md):
# after each phase step 2 bits, then one PRBS7 period (127 bits) averaged; then
# 20 bits held, the idle current from the 8th
OLD_PD_SETTLE_BITS, OLD_PD_IDLE_BITS, OLD_PD_IDLE_FROM_BIT = 2, 20, 8


def old_pd_stream(phases_ui):
    """The earlier form's (bits, segments (k0, first averaged bit, phase),
    idle window (first, stop bit))."""
    seg, k = [], 0
    for ph in phases_ui:
        seg.append((k, k + OLD_PD_SETTLE_BITS, float(ph)))
        k += OLD_PD_SETTLE_BITS + PRBS7_PERIOD
    bits = list(prbs7(k + 1, SEED_PRBS))
    bits += [bits[-1]] * OLD_PD_IDLE_BITS
    return bits, seg, (k + 1 + OLD_PD_IDLE_FROM_BIT, k + 1 + OLD_PD_IDLE_BITS)


def pd_rereduce_points(w: np.ndarray, phases_ui=PD_PHASES_UI, t0: float | None = None):
    """Both reductions on one waveform W (pd_wave) of the earlier form
    (old_pd_stream): {'idle_a', 'old': (phases, 127-bit means), 'new':
    (phases, window estimates)}, the window estimates from the block's
    stretch inside each 127-bit period (pdwindow.block_window_in, period_mean
    with the same idle current). Raises when a period holds no such window."""
    t0 = PD_START_PERIODS * 2 * UI if t0 is None else t0
    bits, seg, idle = old_pd_stream(phases_ui)
    t, ck, d, i = w[:, 0], w[:, 1] - w[:, 2], w[:, 3] - w[:, 4], w[:, 5]
    i_idle = mean_between(t, i, t0 + idle[0] * UI, t0 + idle[1] * UI)
    tr, td = crossings(t, ck, 0.0, +1), crossings(t, d)
    trans = [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    blk = pw.scan_block()
    old, new = ([], []), ([], [])
    for k0, ka, ph in seg:
        a, b = t0 + ka * UI, t0 + (ka + PRBS7_PERIOD) * UI
        n = sum(1 for k in trans if a < t0 + (k + ph) * UI < b)
        p, m = pw.window_reading(t, tr, td, i, a, b, n, f"pd period at bit {ka}")
        old[0].append(p)
        old[1].append(m)
        x1, x2, nb = pw.block_window_in(trans, ka, ph, blk, "pd_rereduce")
        p, m = pw.window_reading(t, tr, td, i, t0 + x1 * UI, t0 + x2 * UI, nb,
                                 f"pd window at bit {ka}")
        new[0].append(p)
        new[1].append(pw.period_mean(m, i_idle, x2 - x1, nb))
    return {"idle_a": i_idle, "old": old, "new": new}


def pd_rereduce(folder: Path) -> None:
    """Prints both reductions' figures (pd_figures) on the detector bench's
    waveform FOLDER/pd.txt of the earlier form at PD_PHASES_UI, or this
    form's figures on one of this form (told apart by the waveform's end)
    (designing: docs/notes/pd-record-window.md)."""
    w = pd_wave(Path(folder) / "pd.txt")
    t0 = PD_START_PERIODS * 2 * UI
    _, _, idle_old = old_pd_stream(PD_PHASES_UI)
    _, seg, idle = pd_stream(PD_PHASES_UI)
    t_end = float(w[-1, 0])
    if abs(t_end - (t0 + idle_old[1] * UI)) < 0.5 * UI:
        r = pd_rereduce_points(w)
        runs = [("127-bit means", r["old"], r["idle_a"]), ("block windows", r["new"], r["idle_a"])]
    elif abs(t_end - (t0 + (idle[1] + 1) * UI)) < 0.5 * UI:
        i_idle = mean_between(w[:, 0], w[:, 5], t0 + idle[0] * UI, t0 + idle[1] * UI)
        runs = [("block windows (this form)",
                 pd_reduce(w[:, 0], w[:, 1] - w[:, 2], w[:, 3] - w[:, 4], w[:, 5], seg, t0,
                           i_idle), i_idle)]
    else:
        raise cm.BenchError(f"{folder}/pd.txt ends at {t_end:.4g} s: neither form's stream "
                            f"at phases {PD_PHASES_UI}")
    for what, pts, i_idle in runs:
        rec, x = pd_figures(*pts, i_idle)
        print(f"{what}: phases " + " ".join(f"{p:.4f}" for p in rec["pd_phase_ui"])
              + " UI; pd_current_a " + " ".join(f"{v * 1e6:+.4f}" for v in rec["pd_current_a"])
              + f" uA; pd_zero_ui {rec['pd_zero_ui']:.4f}; pd_zero_total_ui "
              f"{x['pd_zero_total_ui']:.4f}; pd_gain_a_per_ui {x['pd_gain_a_per_ui'] * 1e6:.4f} u;"
              f" pd_idle_a {x['pd_idle_a'] * 1e9:+.3f} n", flush=True)


# ----------------------------------------------------------------- [filter]
def lpf_values(text: str | None = None) -> dict:
    """Rz, Cz, C2, Ccm_p, Ccm_n, Cw_vc_p of circuits/lpf.sp as written
    ({value*rscale} / {value*cscale} / {cwire*wscale} or {cwvc*wscale}): {name: (value,
    scale)}."""
    text = text if text is not None else (cm.ROOT / "circuits" / "lpf.sp").read_text()
    subs = mm.subckts(text)
    if "lpf" not in subs:
        raise cm.BenchError("circuits/lpf.sp has no .subckt lpf")
    out = {}
    for ln in subs["lpf"][1]:
        tok = ln.split()
        if len(tok) != 4 or tok[0][0].lower() not in "rc":
            continue
        m = re.fullmatch(r"\{\s*([0-9.eE+-]+[a-zA-Z]*)\s*\*\s*(rscale|cscale)\s*\}", tok[3])
        if m:
            out[tok[0].lower()] = (spice_number(m.group(1)), m.group(2))
        elif (mw := re.fullmatch(r"\{\s*(cwire|cwvc)\s*\*\s*wscale\s*\}", tok[3])):
            out[tok[0].lower()] = (None, mw.group(1))
        else:
            raise cm.BenchError(f"circuits/lpf.sp: {tok[0]} value {tok[3]!r} is not value*scale")
    for need in ("rz", "cz", "c2", "ccm_p", "ccm_n"):
        if need not in out:
            raise cm.BenchError(f"circuits/lpf.sp: no {need}")
    return out


def _ring_port_lines(c: dict, vctrl: float, band: int) -> list[str]:
    vdd = c["vdd"]
    return (["Vdd vdd 0 {vdd}", f"Iref vdd iref {IREF:g}", f"Rref vdd iref {R_REF:g}",
             _top_level(lane_instance("xbias")), "Vlo clo 0 0", "Vhi chi 0 {vdd}",
             f"Vcp vcp_src 0 dc {vdd / 2 + vctrl / 2:.6g} ac 1",
             f"Vcn vcn_src 0 dc {vdd / 2 - vctrl / 2:.6g} ac 1",
             "Rcp vcp_src vc_p 1k", "Rcn vcn_src vc_n 1k"]
            + [f"Rb{k} {'chi' if (band >> k) & 1 else 'clo'} band{k} 1k" for k in range(4)])


CCM_F_HZ = 10e6
_CCM_BODY = (f"ac lin 1 {CCM_F_HZ:g} {CCM_F_HZ:g}\n"
             "let yp = (v(vcp_src) - v(vc_p)) / 1e3 / v(vc_p)\n"
             "let yn = (v(vcn_src) - v(vc_n)) / 1e3 / v(vc_n)\n"
             f"let ccp = imag(yp) / {2 * math.pi * CCM_F_HZ:.8g}\n"
             f"let ccn = imag(yn) / {2 * math.pi * CCM_F_HZ:.8g}\n"
             "print ccp ccn")


def ring_op_facts(c: dict, folder: Path, band: int, vctrl: float,
                  draw: dict | None = None) -> dict:
    """The ring alone (its bias cell, band code BAND, vc_p/vc_n from bench
    sources through 1 kohm at VCTRL, common mode vdd/2), at rest (the
    operating point): the tail current of one stage (its base and band
    tails), its load resistance (vdd less the output's rest level, over the
    current of its load resistors, the band's PMOS switches included), the
    rest level and tail node; and by `.ac` at 10 MHz with the common mode
    of both nodes driven, the capacitance it hangs on each loop node
    (Im(Y)/omega). The ring does not oscillate at the operating point: the
    varactors are taken at the rest level."""
    tails = ["ntail"] + [f"ntail{k}" for k in range(4)]
    loads = ["rl_p"] + [f"rl{k}_p" for k in range(4)]
    prints = ([f"@n.xring.xs0.{n}[ids]" for n in tails] + [f"@r.xring.xs0.{r}[i]" for r in loads]
              + ["v(xring.s0_p)", "v(xring.xs0.tail)"])
    body = (alter_for(draw, BIAS_ONLY) + "op\n" + "".join(f"print {x}\n" for x in prints)
            + _CCM_BODY)
    deck = (cm.deck_head("ring at rest: stage operating point, loop-node capacitance", c, ["ring"])
            + "\n".join(_ring_port_lines(c, vctrl, band)) + "\n"
            + _top_level(lane_instance("xring")) + "\n.control\n" + body
            + "\necho USLOCK_DONE\n.endc\n.end\n")
    log = cm.run_ngspice(deck, folder / "ccm", "ring_op")
    tail = sum(cm.meas(log, f"@n.xring.xs0.{n}[ids]") for n in tails)
    iload = sum(abs(cm.meas(log, f"@r.xring.xs0.{r}[i]")) for r in loads)
    rest = cm.meas(log, "v(xring.s0_p)")
    cp, cn = cm.meas(log, "ccp"), cm.meas(log, "ccn")
    if not (tail > 0 and iload > 0 and cp > 0 and cn > 0):
        raise cm.BenchError(f"ring at rest: tail {tail!r} A, load {iload!r} A, ccm {cp!r}/{cn!r} F")
    return {"stage_tail_a": float(tail), "load_ohm": float((c["vdd"] - rest) / iload),
            "rest_v": float(rest), "tail_node_v": float(cm.meas(log, "v(xring.xs0.tail)")),
            "ccm_f": float(0.5 * (cp + cn))}


def pumps_ccm_f(c: dict, folder: Path, vctrl: float, draw: dict | None = None) -> float:
    """The capacitance both pumps (disabled: the hold case) and the cpdac
    (code 32) hang on each loop node: `.ac` at 10 MHz with the common mode
    of vc_p/vc_n driven from bench sources through 1 kohm, Im(Y)/omega."""
    lines = (_ring_port_lines(c, vctrl, 0)[:10]
             + [f"Rc_cs{k} {'chi' if k == 5 else 'clo'} cs{k} 1k" for k in range(6)]
             + ["Rc_pll clo pll_en 1k", "Rc_fll clo fll_en 1k", "Vz0 zero_p 0 0"])
    for inst, ins in (("xcp_pll", ("err_p", "err_n", "ref_p", "ref_n")),
                      ("xcp_fll", ("fup_p", "fup_n", "fdn_p", "fdn_n"))):
        lines.append(_top_level(["zero_p" if x in ins else x for x in lane_instance(inst)]))
    lines.append(_top_level(lane_instance("xcpdac")))
    deck = (cm.deck_head("loop-node capacitance of the pumps and the cpdac", c) + "\n".join(lines)
            + "\n.control\n" + alter_for(draw, ("xbias.", "xcp_pll.", "xcp_fll.", "xcpdac."))
            + _CCM_BODY + "\necho USLOCK_DONE\n.endc\n.end\n")
    log = cm.run_ngspice(deck, folder / "ccm", "ccm_pumps")
    cp, cn = cm.meas(log, "ccp"), cm.meas(log, "ccn")
    if not (cp > 0 and cn > 0):
        raise cm.BenchError(f"loop-node capacitance of the pumps: {cp!r} / {cn!r} F")
    return float(0.5 * (cp + cn))


def filter_record(c: dict, folder: Path, vctrl: float, ccm_ring_f: float,
                  draw: dict | None = None) -> tuple[dict, dict]:
    """[filter]: Rz, Cz, C2 of circuits/lpf.sp times rscale/cscale; ccm_f the
    filter's Ccm (and its node wire) plus what the ring (CCM_RING_F,
    ring_op_facts), the pumps and the cpdac (pumps_ccm_f) hang on each loop
    node."""
    v = lpf_values()
    scale = {"rscale": c["rscale"], "cscale": c["cscale"]}

    def val(name):
        x, s = v[name]
        return x * scale[s]
    extra = {"ring_f": float(ccm_ring_f), "pumps_f": pumps_ccm_f(c, folder, vctrl, draw)}
    # the loop node's wire: the lane's route load (xlpf cwvc) or a local net
    cw = 0.0
    if "cw_vc_p" in v:
        cw = (ringb.spice_farads(ringb.lane_loop_wire_load()) if v["cw_vc_p"][1] == "cwvc"
              else c["cwire"]) * c["wscale"]
    ccm = 0.5 * (val("ccm_p") + val("ccm_n")) + cw + extra["ring_f"] + extra["pumps_f"]
    return ({"rz_ohm": val("rz"), "cz_f": val("cz"), "c2_f": val("c2"), "ccm_f": ccm},
            {"ccm_filter_f": 0.5 * (val("ccm_p") + val("ccm_n")) + cw, **extra})


# ----------------------------------------------------------------- wire scale
@contextlib.contextmanager
def at_wire_scale(c: dict, wscale: float, folder: Path):
    """Within it, decks written for the corner dict it yields (C with its
    wscale set to WSCALE) carry that wire scale: under signoff, whose
    header (SIGNOFF_HEADER) sets the run's own wscale, the dict's
    'header_file' names a copy of it in FOLDER with its `.param wscale`
    line set to WSCALE (benches/common.py header_text reads it; the
    process's environment is left as it is, so that parts at other wire
    scales can run beside it); otherwise the header is written from the
    corner dict. Raises when signoff's header has no single `.param
    wscale` line."""
    w = float(wscale)
    if not (math.isfinite(w) and w > 0):
        raise cm.BenchError(f"at_wire_scale: wscale {wscale!r}")
    cw = {**c, "wscale": w}
    hdr = os.environ.get("SIGNOFF_HEADER")
    if not (hdr and os.environ.get("SIGNOFF_CORNER") == c["name"]):
        yield cw
        return
    text = Path(hdr).read_text()
    new, n = re.subn(r"^\.param\s+wscale\s*=\s*\S+[ \t]*$", f".param wscale={w:g}", text,
                     flags=re.M | re.I)
    if n != 1:
        raise cm.BenchError(f"{hdr}: {n} '.param wscale' lines, one expected")
    new = re.sub(r"^(\*.*?)\bwscale=\S+", rf"\g<1>wscale={w:g}", new, count=1)
    Path(folder).mkdir(parents=True, exist_ok=True)
    path = Path(folder) / f"header_wscale{w:g}.spice"
    path.write_text(new)
    cw["header_file"] = str(path)
    yield cw


# ----------------------------------------------------------------- the record
def fll_start_pct(band_hz, f_bit_hz: float = F_BIT_HZ) -> tuple[float, float]:
    """The FLL's start offsets (model.acquire.fd_offset_pct: the data rate
    above twice the ring's frequency, in %) in the two bands that bracket
    f_bit / 2 in the band table BAND_HZ (at the power-up loop voltage, where
    the band search counts and the FLL starts): (x of the fastest band at
    or below f_bit / 2, > 0 or 0; x of the slowest band above it, < 0). The
    band search may end in either (at tt it chose the farther one). Raises
    on a garbled table or when f_bit / 2 is outside it."""
    try:
        f = np.asarray(band_hz, float)
    except (TypeError, ValueError) as exc:
        raise cm.BenchError(f"fll_start_pct: band table {band_hz!r} is not numbers") from exc
    if f.ndim != 1 or f.size < 2 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise cm.BenchError(f"fll_start_pct: garbled band table {band_hz!r}")
    target = f_bit_hz / 2.0
    below, above = f[f <= target], f[f > target]
    if not below.size or not above.size:
        raise cm.BenchError(f"fll_start_pct: {target:.6g} Hz is outside the band table "
                            f"{f.min():.6g}..{f.max():.6g} Hz")
    x = [(f_bit_hz / (2.0 * fb) - 1.0) * 100.0 for fb in (below.max(), above.min())]
    return float(x[0]), float(x[1])


def fd_curve_offsets(band_hz) -> tuple[float, ...]:
    """The nominal offsets (%) of the fd curve the model's FLL reads
    (model.acquire interpolates the current linearly between them and
    stops outside them): +-FD_CURVE_INNER_PCT, and on each side whose
    FLL start offset (fll_start_pct: the band search may end in either
    band) times FD_START_MARGIN lies beyond it, that side's reach rounded
    up to FD_CURVE_STEP_PCT as well (the inner pair keeps the near-linear
    part when the ends bend). A side whose start lies inside the inner pair
    gets no outer point: the FLL moves from its start towards zero."""
    x_pos, x_neg = fll_start_pct(band_hz)
    xs = [-FD_CURVE_INNER_PCT, FD_CURVE_INNER_PCT]
    for sign, x in ((1.0, x_pos), (-1.0, x_neg)):
        reach = math.ceil(FD_START_MARGIN * abs(x) / FD_CURVE_STEP_PCT - 1e-9) * FD_CURVE_STEP_PCT
        if reach > FD_CURVE_INNER_PCT:
            xs.append(sign * reach)
    return tuple(sorted(xs))


def fd_start_of(ring_rec: dict, ring_x: dict) -> dict:
    """The fd curve's ring start from the record's ring work: the tune
    band at the bisected lock loop voltage, its snapshot and frequency."""
    for k in ("tune_band", "lock_vctrl_v"):
        if k not in ring_rec:
            raise cm.BenchError(f"the ring record has no {k}")
    for k in ("snap", "f_lock_hz"):
        if k not in ring_x:
            raise cm.BenchError(f"the ring record's extras have no {k}")
    return {"band": int(ring_rec["tune_band"]), "vctrl": float(ring_rec["lock_vctrl_v"]),
            "snap": ring_x["snap"], "f_hz": float(ring_x["f_lock_hz"])}


def check_curve_reach(offsets_pct, band_hz) -> list[float]:
    """OFFSETS_PCT (the curve's measured offsets) as floats, after checking
    that they rise and reach both of the FLL's start offsets
    (fll_start_pct of BAND_HZ): the model stops outside its table. Raises
    otherwise."""
    try:
        got = [float(x) for x in offsets_pct]
    except (TypeError, ValueError) as exc:
        raise cm.BenchError(f"fd curve: offsets {offsets_pct!r} are not numbers") from exc
    if len(got) < 2 or not all(math.isfinite(x) for x in got) \
            or any(b <= a for a, b in zip(got, got[1:])):
        raise cm.BenchError(f"fd curve: measured offsets {got} do not rise")
    x_pos, x_neg = fll_start_pct(band_hz)
    if not (got[0] <= x_neg and got[-1] >= x_pos):
        raise cm.BenchError(f"fd curve: offsets {got[0]:+.3f}..{got[-1]:+.3f} % do not reach "
                            f"the FLL's start offsets {x_neg:+.3f} and {x_pos:+.3f} %")
    return got


FD_DRAW_PREFIXES = ("xbias.", "xcp_fll.")


def pulse_cm_of(pump: dict) -> tuple[float, float]:
    """(cm_up, cm_dn): the FLL pump's common mode in the pump bench's up and
    dn states at vctrl = 0 (benches.pump.curves' fll_detail), where its
    pulses leave the filter's common mode where it is. Raises when missing."""
    try:
        det = pump["fll_detail"]
        out = []
        for state in ("up", "dn"):
            # each state's own loop voltages (benches.pump reduce_pump), else the curves'
            vs = [float(v) for v in det.get(f"vctrl_{state}_v", pump["idle_vctrl_v"])]
            cmv = det[f"cm_{state}_v"]
            if len(cmv) != len(vs):
                raise ValueError(f"{len(cmv)} common modes for {len(vs)} loop voltages")
            out.append(float(cmv[vs.index(0.0)]))
        out = tuple(out)
    except (KeyError, ValueError, IndexError, TypeError) as exc:
        raise cm.BenchError(f"benches.pump.curves gave no FLL common mode at vctrl 0: {exc!r}") from exc
    if not all(math.isfinite(v) and v > 0 for v in out):
        raise cm.BenchError(f"FLL pump common modes {out!r}")
    return out


def fd_record(c: dict, folder: Path, ring_rec: dict, ring_x: dict,
              draw: dict | None = None, pulse_cm_v: tuple | None = None) -> dict:
    """fll.fd_offset_pct and fd_current_a: benches.fd.current_curve at
    fd_curve_offsets of the record's band table, its ring started from the
    record's bisected ring (fd_start_of), the draw's bias mirror and FLL
    pump applied (so that the ring runs as in the record's decks), the
    pump's filter started at PULSE_CM_V (pulse_cm_of: where its pulses
    leave the common mode). The offsets are those measured in each point's
    run. Raises on a curve whose
    measured offsets do not rise or do not reach the FLL's start offsets."""
    xs = fd_curve_offsets(ring_rec["band_hz"])
    fd_curve = _find("current_curve", ("benches.fd",))
    sub = draw_subset(draw, FD_DRAW_PREFIXES) if draw is not None else None
    r = fd_curve(c, folder / "fd", list(xs), start=fd_start_of(ring_rec, ring_x), draw=sub,
                 pulse_cm_v=pulse_cm_v)
    for k in ("offset_pct", "current_a", "duty"):
        if k not in r or len(r[k]) != len(xs):
            raise cm.BenchError(f"benches.fd.current_curve gave {k} "
                                f"{r.get(k)!r} for {len(xs)} offsets")
    got = check_curve_reach(r["offset_pct"], ring_rec["band_hz"])
    return {"offset_pct": got, "offset_nominal_pct": list(xs), "duty": list(r["duty"]),
            "current_a": [float(x) for x in r["current_a"]], "beats": list(r["beats"]),
            "sigma_v": r.get("sigma_v"), "pulse_cm_v": pulse_cm_v}


def pump_part(c: dict, folder: Path, seed: int, draw: dict | None = None) -> dict:
    """The pump curves of the record (benches.pump.curves, RECORD_PLAN) with
    the lane's DRAW; a section or key missing raises, naming it."""
    pump = _find("curves", ("benches.pump",))
    pump_mod = importlib.import_module("benches.pump")
    p = pump(c, folder / "pump", seed, draws=draw["draws"] if draw is not None else None,
             plan=pump_mod.RECORD_PLAN)
    for sec in ("pll", "fll"):
        for key in ("up_a", "dn_a", "idle_a", "hold_a"):
            if sec not in p or key not in p[sec]:
                raise cm.BenchError(f"benches.pump.curves gave no {sec}.{key}")
    return p


def offset_table_part(c: dict, folder: Path, seed: int) -> list[float]:
    """The front end's offset per os code (benches.offset_cal.offset_table,
    its own draw at SEED: the lane_draw's values); not 64 codes raises."""
    offset_table = _find("offset_table", ("benches.offset_cal", "benches.offdac"))
    table = offset_table(c, folder / "offdac", seed)
    if len(table) != 64:
        raise cm.BenchError(f"offset_table gave {len(table)} codes, not 64")
    return [float(x) for x in table]


def pump_magnitudes(sec: dict, name: str) -> tuple[float, float]:
    """(up_a, dn_a) as the model reads them: the magnitudes of the pump's
    current with up on (it raises vctrl) and with dn on (it lowers it).
    benches.pump.curves gives them signed (up_a > 0, dn_a < 0); a pump whose
    up does not raise, or whose dn does not lower, vctrl raises here."""
    up, dn = float(sec["up_a"]), float(sec["dn_a"])
    if not (math.isfinite(up) and math.isfinite(dn)) or up <= 0 or dn >= 0:
        raise cm.BenchError(f"{name} pump: up {up!r} A, dn {dn!r} A; up must raise vctrl "
                            "(> 0) and dn lower it (< 0)")
    return up, -dn


def record_for(c: dict, folder: Path, seed: int, run: str, cost: dict | None = None,
               draw: dict | None = None, seeds: bool = False) -> tuple[dict, dict]:
    """The whole block record at corner C and SEED (validated), and the
    extras the lane bench needs ('ring', 'frontend', 'pd', 'filter', 'fd',
    'pump'; with SEEDS also 'seeds': benches.pump.lock_offsets over the
    fixed seeds, from pulse trains, for the timing budget). Its parts run side by side
    (in_parallel) in two steps: what needs nothing else (the ring, the
    front end, the pump curves, the offset table), then what needs the
    ring's lock point or the pump's curves (the detector, the filter, the
    hold drift at the lock point, the fd curve, which also takes the pump's
    pulse common mode, and the seeds' lock points from pulse trains)."""
    from model import params
    dd = draw["draws"] if draw is not None else None
    s1 = in_parallel({
        "ring": lambda: ring_record(c, folder, draw),
        "frontend": lambda: frontend_record(c, folder, draw),
        "pump curves": lambda: pump_part(c, folder, seed, draw),
        "offset table": lambda: offset_table_part(c, folder, seed)}, cost)
    (ring_rec, ring_x), (fe_rec, fe_x) = s1["ring"], s1["frontend"]
    p = s1["pump curves"]
    drift = _find("drift", ("benches.hold",))
    s2 = in_parallel({
        "fd current curve": lambda: fd_record(c, folder, ring_rec, ring_x, draw, pulse_cm_of(p)),
        "pd": lambda: pd_record(c, folder, ring_x["snap"], ring_rec["lock_vctrl_v"], fe_x, draw),
        "hold drift": lambda: drift(c, folder / "hold", seed, vctrl_v=ring_rec["lock_vctrl_v"],
                                    draws=dd),
        "filter": lambda: filter_record(c, folder, ring_rec["lock_vctrl_v"], ring_x["ccm_ring_f"],
                                        draw)}
        | ({"static offset over seeds": lambda: seed_offsets(c, folder, draw, p)} if seeds else {}),
        cost)
    pd_rec, pd_x = s2["pd"]
    filt, filt_x = s2["filter"]
    o = {"pump": p, "hold": s2["hold drift"], "fd": s2["fd current curve"],
         "offset_code_v": s1["offset table"]}
    pll_up, pll_dn = pump_magnitudes(p["pll"], "PLL")
    fll_up, fll_dn = pump_magnitudes(p["fll"], "FLL")
    rec = {
        "meta": {"corner": c["name"], "source": "schematic", "run": run, "seed": int(seed),
                 "temp_c": float(c["temp"])},
        "ring": ring_rec,
        "filter": filt,
        "pll": {"up_a": pll_up, "dn_a": pll_dn,
                "idle_vctrl_v": [float(x) for x in p["idle_vctrl_v"]],
                "idle_a": [float(x) for x in p["pll"]["idle_a"]],
                "hold_a": [float(x) for x in p["pll"]["hold_a"]], **pd_rec},
        "fll": {"up_a": fll_up, "dn_a": fll_dn,
                "idle_a": [float(x) for x in p["fll"]["idle_a"]],
                "hold_a": [float(x) for x in p["fll"]["hold_a"]],
                "fd_offset_pct": o["fd"]["offset_pct"], "fd_current_a": o["fd"]["current_a"]},
        "hold": {"dvctrl_v_per_s": float(o["hold"]["dvctrl_v_per_s"]),
                 "dvcm_v_per_s": float(o["hold"]["dvcm_v_per_s"])},
        "frontend": {**fe_rec, "offset_code_v": o["offset_code_v"]},
    }
    ex = {"ring": ring_x, "frontend": fe_x, "pd": pd_x, "filter": filt_x, "fd": o["fd"], "pump": p}
    if seeds:
        ex["seeds"] = s2["static offset over seeds"]
    return params.validate(rec), ex


def seed_offsets(c: dict, folder: Path, draw: dict, p: dict) -> dict:
    """benches.pump.lock_offsets over its fixed seeds: each seed's lock point
    and the lane's own (DRAW) from pulse trains, one copy of the PLL pump
    each; the lane's copy's offsets are checked against those that the
    record's PLL pump curves P read back (the same draw in both)."""
    pump = importlib.import_module("benches.pump")
    try:
        drawn = p["pll_detail"]["drawn"]
    except (KeyError, TypeError) as exc:
        raise cm.BenchError("seed_offsets: the PLL pump curves carry no read-back draw") from exc
    return pump.lock_offsets(c, folder / "pump_seeds", range(pump.SEEDS), draw["draws"],
                             lane_pll_drawn=drawn)


RECORD_HEADER = """block record of corner {corner}, mismatch seed {seed}, written by {run}
(schematic: every value from a transistor simulation of that run).
The seed's draw (the lane's: benches/characterize.py lane_draw) is on the
bias mirror in every deck that holds it (ring, front end, detector, fd),
on the detector's latches and the pumps in the detector bench, on the FLL
pump in the fd decks, and on the pumps, hold and offset table in their
benches. [frontend] pulse_v, la_vin_v/
la_vout_v and the noise: the front end's own devices nominal, os code 32
(their offset is offset_code_v's). [pll] pd_current_a: the pump's mean
current with the detector running at vctrl = ring.lock_vctrl_v less its
idle current there, measured in the same run. [pll]/[fll] up_a, dn_a: the
magnitudes of the pump's currents with up on and with dn on (the pump
bench gives dn signed, < 0: it lowers vctrl). [pll] pd_phase_ui: two
phases, the table's ends (the model extends it linearly). [fll]
fd_offset_pct: the data rate above twice the ring's frequency as measured
in each point's own fd deck (ring from [ring]'s bisected snapshot, tune
band at lock_vctrl_v; nominal offsets from the band table's FLL start
offsets); fd_current_a: the FLL pump's mean current into its held filter
over whole beats there, its idle current in it, the filter started at the
common mode of the pump bench's up (x > 0) or dn (x < 0) state."""


# ----------------------------------------------------------------- designing
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--only", default="ring,frontend,pd,filter")
    ap.add_argument("--seed", type=int, default=None,
                    help="the lane's mismatch draw at this seed (default: nominal)")
    ap.add_argument("--pd-rereduce", metavar="DIR", default=None,
                    help="print both reductions' detector figures on DIR/pd.txt of the "
                         "earlier 127-bit form, or this form's on one of this form (no run)")
    a = ap.parse_args(argv)
    if a.pd_rereduce is not None:
        pd_rereduce(Path(a.pd_rereduce))
        return 0
    c = cm.corner(a.corner)
    folder = cm.run_dir(f"characterize/{c['name']}")
    parts = {p.strip() for p in a.only.split(",") if p.strip()}
    cost: dict = {}
    ring_rec = ring_x = fe_x = None
    draw = lane_draw(c, a.seed) if a.seed is not None else None
    if parts & {"ring", "pd", "filter"}:
        with Part("ring", cost):
            ring_rec, ring_x = ring_record(c, folder, draw)
        for k, v in ring_rec.items():
            if not isinstance(v, list):
                cm.figure(f"ring_{k}", float(v))
        cm.figure("ring_f_lock_hz", ring_x["f_lock_hz"])
        cm.figure("ring_iq_phase_deg", ring_x["iq_phase_deg"], "{:.2f}")
        cm.figure("ring_kcm2_hz_per_v2", ring_x["kcm2_hz_per_v2"])
    if parts & {"frontend", "pd"}:
        with Part("frontend", cost):
            fe_rec, fe_x = frontend_record(c, folder, draw)
        cm.figure("pulse_peak_v", max(fe_rec["pulse_v"]))
        cm.figure("pulse_samples", len(fe_rec["pulse_v"]), "{:d}")
        cm.figure("noise_vrms", fe_rec["noise_vrms"])
        for k, v in fe_x.items():
            cm.figure(k, float(v))
    if "pd" in parts:
        with Part("pd", cost):
            pd_rec, pd_x = pd_record(c, folder, ring_x["snap"], ring_rec["lock_vctrl_v"], fe_x, draw)
        for ph, i in zip(pd_rec["pd_phase_ui"], pd_rec["pd_current_a"]):
            print(f"# pd phase {ph:.4f} UI: {i * 1e6:+.4f} uA", flush=True)
        cm.figure("pd_zero_ui", pd_rec["pd_zero_ui"], "{:.4f}")
        cm.figure("pd_zero_total_ui", pd_x["pd_zero_total_ui"], "{:.4f}")
        cm.figure("pd_idle_a", pd_x["pd_idle_a"])
        cm.figure("pd_gain_a_per_ui", pd_x["pd_gain_a_per_ui"])
    if "filter" in parts:
        with Part("filter", cost):
            filt, fx = filter_record(c, folder, ring_rec["lock_vctrl_v"], ring_x["ccm_ring_f"], draw)
        for k, v in {**filt, **fx}.items():
            cm.figure(f"filter_{k}", float(v))
    for k, v in cost.items():
        cm.figure(f"cpu_{k}_s", v, "{:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # every failure exits non-zero with its reason
        print(f"characterize: FAILED: {exc}", file=sys.stderr)
        sys.exit(2)

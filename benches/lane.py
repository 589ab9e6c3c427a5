"""Command bench `lane`: PRBS7 through the channel into the whole lane.

Run: python3 -m benches.lane [--corner tt] [--standins ring,cp] [--os-code N]
Under signoff the corner comes from SIGNOFF_* and the leaf cells from
$SIGNOFF_NETLIST (benches/common.py); the composites are .included from
circuits/. Stand-ins (benches/standins/NAME.sp, behavioural, bench only) are
used for the blocks named in --standins or $USLOCK_STANDINS; the sign-off
run names none, and then every block is the transistor circuit.

At the corner the bench finds its own start:
- band and loop voltage: the ring bench's band choice and vctrl bisection
  (benches/ring.py) to within 0.02 % of 4 GHz;
- lock phase: the first loop model (benches/lock.py): the la output's data
  phase from a short run of this lane with the loop held, and the zero of
  the Hogge detector's characteristic (benches/cml.py); the ring's state is
  set (.ic) at that phase and vc_p/vc_n at the bisected vctrl;
- offset code: the search on the limiting amplifier
  (benches/offset_cal.py: find_offset_code).
Then one transient of the whole lane: the bench transmitter (50 ohm legs,
30 ps edges), the channel, the pads and the lane; code inputs from CMOS
levels through 1 kohm; iref 100 uA from vdd by a bench current source with 1 Mohm
output resistance;
pll_en = 1, fll_en = 0, cs = 32, cal = 0. 40 bits of settle, then 254 bits
compared at d0..d3 (sampled on the ck2g edge that the deser names), with
the word alignment found by correlation.

Prints bit_errors, bits_compared, settle_bits, la_eye_height_mv,
la_eye_width_ui, energy_pj_per_bit and, for information, alignment_bits,
band, os_code, vctrl_v, lock_phase_ui, cpu_s_per_bit. Every figure comes
from the schematic (transistors) when no stand-in is named. Exits non-zero
on any failure.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from benches import common as cm
from benches import lock
from benches.measure import align, energy, eye
from benches.tx import transmitter

SYS = cm.system()
UI = float(SYS["link"]["ui_s"])
SETTLE = int(SYS["lane"]["settle_bits"])
COMPARED = int(SYS["lane"]["compared_bits"])
IREF = float(SYS["bias"]["iref_a"])
R_REF = 1e6        # the bench reference's output resistance
STANDIN_DIR = cm.ROOT / "benches" / "standins"
BLOCKS = ["bias", "term", "ctle", "la", "hogge_pd", "fd", "cp", "cpdac", "lpf", "ring",
          "div", "deser", "channel"]
LEAF_BLOCKS = {"bias", "term", "ctle", "cp", "cpdac", "lpf"}
COMPOSITE_BLOCKS = ["la", "hogge_pd", "fd", "ring", "div", "deser"]
R_CODE = 1000.0          # series resistance of each CMOS code driver
C_OUT = 1e-15            # RTL load on d0..d3, ck2g
CS_CODE = 32             # cpdac: no current


def jobs() -> int:
    """ngspice processes at once for the start's sweeps: $USLOCK_JOBS, at most 2."""
    return max(1, min(2, int(os.environ.get("USLOCK_JOBS", "2"))))


# ----------------------------------------------------------------- netlist
def _strip_subckt(text: str, name: str) -> str:
    pat = re.compile(rf"^\.subckt\s+{re.escape(name)}\b.*?^\.ends\b[^\n]*\n?",
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    return pat.sub("", text)


def check_cp_weights(lane_text: str, standins: set) -> None:
    """The lane's two pumps must use the weight parameters that cp (the
    circuit or its stand-in) declares, the PLL's up twice its dn and the
    FLL's even."""
    src = STANDIN_DIR / "cp.sp" if "cp" in standins else cm.ROOT / "circuits" / "cp.sp"
    if not src.exists():
        raise cm.BenchError(f"missing {src}")
    head = re.search(r"^\.subckt\s+cp\b(.*)$", src.read_text(), re.M | re.I)
    if not head:
        raise cm.BenchError(f"{src}: no .subckt cp")
    declared = set(re.findall(r"(\w+)\s*=", head.group(1)))
    for inst, ratio in (("xcp_pll", 2.0), ("xcp_fll", 1.0)):
        m = re.search(rf"^{inst}\b.*\bcp\b(.*)$", lane_text, re.M | re.I)
        if not m:
            raise cm.BenchError(f"circuits/lane.sp: no {inst} cp instance")
        given = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", m.group(1)))
        if set(given) != declared or len(given) != 2:
            raise cm.BenchError(f"{inst} sets {sorted(given)}, cp declares {sorted(declared)}")
        up, dn = sorted(given, key=lambda k: ("dn" in k, k))
        if abs(float(given[up]) / float(given[dn]) - ratio) > 1e-9:
            raise cm.BenchError(f"{inst}: {up}/{dn} = {given[up]}/{given[dn]}, want {ratio:g}")


def netlist(c: dict, standins: set) -> str:
    """Title-less deck head: corner header, leaf cells (less the leaves that
    stand-ins replace), composites or stand-ins, the channel and the lane."""
    leaves = cm.leaf_netlist_text()
    for name in standins & LEAF_BLOCKS:
        leaves = _strip_subckt(leaves, name)
    parts = [cm.header_text(c), leaves]
    if standins:
        parts.append(f".include {STANDIN_DIR / 'sl_lib.sp'}")
    for name in sorted(standins & LEAF_BLOCKS):
        parts.append(f".include {STANDIN_DIR / (name + '.sp')}")
    for name in COMPOSITE_BLOCKS:
        p = (STANDIN_DIR if name in standins else cm.ROOT / "circuits") / f"{name}.sp"
        if not p.exists():
            raise cm.BenchError(f"missing {p} (name it in --standins to use its stand-in)")
        parts.append(f".include {p}")
    ch = STANDIN_DIR / "channel.sp" if "channel" in standins else cm.ROOT / "benches" / "channel_ladder.sp"
    if not ch.exists():
        raise cm.BenchError(f"missing {ch}")
    parts.append(f".include {ch}")
    lane = (cm.ROOT / "circuits" / "lane.sp").read_text()
    check_cp_weights(lane, standins)
    parts.append(f".include {cm.ROOT / 'circuits' / 'lane.sp'}")
    for name in standins & LEAF_BLOCKS:
        if f".subckt {name} " in leaves:
            raise cm.BenchError(f"leaf {name} still in the netlist beside its stand-in")
    return "\n".join(parts) + "\n"


def code_bits(value: int, width: int) -> list[int]:
    if not 0 <= value < 2 ** width:
        raise cm.BenchError(f"code {value} does not fit {width} bits")
    return [(value >> k) & 1 for k in range(width - 1, -1, -1)]


def bench_sources(band: int, os_code: int, pll_en: int, fll_en: int = 0, cal: int = 0) -> str:
    """Supply, reference current, code drivers (CMOS level through 1 kohm)."""
    # Rref: the reference's Norton output resistance (1 Mohm); iref is a node
    # of current sources and gates only, and ngspice's op at the fast corner
    # failed on it without a conductance (docs/notes/lane-iref-node.md)
    lines = ["Vdd vdd 0 {vdd}", f"Iref vdd iref {IREF:g}", f"Rref vdd iref {R_REF:g}",
             "Vhi chi 0 {vdd}", "Vlo clo 0 0"]
    codes = {}
    for k, b in zip((3, 2, 1, 0), code_bits(band, 4)):
        codes[f"band{k}"] = b
    for k, b in zip((5, 4, 3, 2, 1, 0), code_bits(os_code, 6)):
        codes[f"os{k}"] = b
    for k, b in zip((5, 4, 3, 2, 1, 0), code_bits(CS_CODE, 6)):
        codes[f"cs{k}"] = b
    codes.update(cal=cal, fll_en=fll_en, pll_en=pll_en)
    for net, b in codes.items():
        lines.append(f"Rc_{net} {'chi' if b else 'clo'} {net} {R_CODE:g}")
    lines.append("Xlane pad_p pad_n iref band3 band2 band1 band0 os5 os4 os3 os2 os1 os0 cal "
                 "cs5 cs4 cs3 cs2 cs1 cs0 fll_en pll_en d0 d1 d2 d3 ck2g vdd 0 lane")
    for net in ("d0", "d1", "d2", "d3", "ck2g"):
        lines.append(f"Cl_{net} {net} 0 {C_OUT:g}")
    lines.append("Xch tx_p tx_n pad_p pad_n 0 channel")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------- the start
def standin_ring_start(band_target_hz: float) -> tuple[int, float]:
    """Band and vctrl of the ring stand-in (its header's law):
    f = (3.4 GHz + 0.1 GHz * band) * (1 + 0.25/V * vctrl)."""
    best = min(range(16), key=lambda b: abs(3.4e9 + 0.1e9 * b - band_target_hz))
    f0 = 3.4e9 + 0.1e9 * best
    return best, (band_target_hz / f0 - 1) / 0.25


def ring_start(c: dict, folder: Path, standins: set, band=None, vctrl=None) -> dict:
    """Band, vctrl and a function giving the ring's .ic at a wanted phase."""
    f_target = float(SYS["link"]["clock_hz"])
    if "ring" in standins:
        band, vctrl = standin_ring_start(f_target)
        return {"band": band, "vctrl": vctrl, "f_hz": f_target, "kind": "standin"}
    try:
        from benches import ring as ringb
    except ImportError as exc:
        raise cm.BenchError("benches/ring.py is missing: the band and vctrl of the real ring "
                            "come from the ring bench (or name ring in --standins)") from exc
    return ringb_start(ringb, c, folder, f_target, band, vctrl)


def band_search(ringb, c, folder, f_target) -> int:
    """The band search as the logic holds it: the loop voltage held at the
    middle of its range (vctrl = 0), bands tried from the MSB (successive
    approximation on whether the ring runs at or below 4 GHz; frequency
    rises with the band code), then the nearer of the final band and the
    one above it."""
    sub = folder / "ring"
    f_of = {}

    def f(band):
        if band not in f_of:
            f_of[band] = ringb.frequency_at(c, band, 0.0, sub, f"search_b{band:02d}")
        return f_of[band]

    code = 0
    for bit in (8, 4, 2, 1):
        if f(code | bit) <= f_target:
            code |= bit
    cands = [b for b in (code, code + 1) if b < int(SYS["link"]["bands"])]
    best = min(cands, key=lambda b: abs(f(b) - f_target))
    print("# band search at vctrl 0: " + ", ".join(f"{b}: {f_of[b] / 1e9:.4f} GHz"
                                                 for b in sorted(f_of)), flush=True)
    return best


def ringb_start(ringb, c, folder, f_target, band=None, vctrl=None):
    """The band by band_search (the logic's search at a held loop voltage),
    then vctrl by the ring bench's bisection to within 0.02 % of 4 GHz, and
    one steady period (ring_snapshot) for the .ic at the lock phase. BAND
    and VCTRL, when given by hand, skip the searches (designing only)."""
    for fn in ("frequency_at", "bisect_vctrl", "ring_snapshot", "ring_ic"):
        if not hasattr(ringb, fn):
            raise cm.BenchError(f"benches/ring.py has no {fn}()")
    sub = folder / "ring"
    if band is None:
        band = band_search(ringb, c, folder, f_target)
    if vctrl is None:
        vctrl = ringb.bisect_vctrl(c, band, sub, tol=2e-4)
    snap = ringb.ring_snapshot(c, int(band), float(vctrl), sub)
    f = float(snap["f_hz"])
    if abs(f / f_target - 1) > 2e-4:
        raise cm.BenchError(f"ring at band {band}, vctrl {vctrl:.5f} V runs at {f:.6g} Hz, "
                            "not within 0.02 % of 4 GHz")
    return {"band": int(band), "vctrl": float(vctrl), "f_hz": f, "kind": "real",
            "snap": snap, "ringb": ringb, "c": c, "folder": sub}


def ring_ic(rs: dict, t_rise_s: float) -> dict:
    """Node voltages (.ic, names inside xlane.xring) that make the ring's I
    output rise through zero at T_RISE_S (modulo a period)."""
    period = 1.0 / rs["f_hz"]
    if rs["kind"] == "standin":
        # I = tanh(3 cos(theta)) rises through zero at theta = -pi/2; its
        # output R-C adds ~3 ps
        w = 2 * math.pi * rs["f_hz"]
        theta0 = -math.pi / 2 - w * (t_rise_s - 3e-12)
        return {"x": math.cos(theta0), "y": math.sin(theta0)}
    # at t = 0 the ring is p cycles past an I rising crossing, the next one
    # (1 - p) periods later: p = 1 - t_rise / T (mod 1)
    p = (1.0 - t_rise_s / period) % 1.0
    return rs["ringb"].ring_ic(rs["c"], rs["band"], rs["vctrl"], rs["folder"], phase=p,
                               snapshot=rs["snap"])


RING_OUTPUTS = ("i_p", "i_n", "q_p", "q_n")


def ring_ic_nodes(ic: dict) -> dict:
    """Ring .ic keys as lane node names, inside xlane.xring. The ring's
    outputs (i, q: phbuf outputs under the latches' load) are left to the
    operating point, which sets them from the stage nodes: forcing them as
    well made the lane's op fail at the fast corner
    (docs/notes/lane-ring-ic.md)."""
    out = {}
    for k, v in ic.items():
        if k in RING_OUTPUTS:
            continue
        out["xlane." + k if k in ("vc_p", "vc_n") else "xlane.xring." + k] = v
    return out


def find_os_code(c, folder, standins, given):
    if given is not None:
        return int(given), "given"
    if "la" in standins:
        return 32, "standin"
    try:
        from benches import offset_cal
    except ImportError as exc:
        raise cm.BenchError("benches/offset_cal.py is missing: the offset code comes from the "
                            "search on the limiting amplifier (or give --os-code)") from exc
    code, resid_mv = offset_cal.find_offset_code(c, folder / "offset")
    return int(code), f"search, residual {resid_mv:.2f} mV"


def pd_zero(c, folder, standins) -> float:
    if "hogge_pd" in standins:
        return 0.5   # the stand-in's latches close at the ck edge with ~4 ps of lag
    from benches import cml
    phases = [0.3, 0.4, 0.5, 0.6, 0.7]
    char = cml.pd_characteristic(c, folder / "pd", phases, jobs=jobs())
    return lock.pd_zero_ui(char)


# ----------------------------------------------------------------- runs
def control(tstop: float, vecs: list[str], wfile: str, ic: dict) -> str:
    ics = " ".join(f"v({k})={v:.6g}" for k, v in ic.items())
    tstep = float(SYS["sim"]["tstep_s"])
    return (f".ic {ics}\n" if ics else "") + f"""
.options method=gear maxord=2
.control
save {' '.join(vecs)}
tran {tstep:g} {tstop:.6g} 0 {tstep:g}
set wr_singlescale
wrdata {wfile} {' '.join(vecs)}
echo USLOCK_DONE
.endc
.end
"""


VECS = ["v(xlane.la_p)", "v(xlane.la_n)", "v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(ck2g)",
        "i(vdd)", "v(xlane.vc_p)", "v(xlane.vc_n)", "v(xlane.i_p)", "v(xlane.i_n)"]


def run_lane(c, folder, standins, name, n_bits, tstop, band, os_code, pll_en, ic):
    tx = transmitter(n_bits)
    deck = (f"* uslock lane bench: {name}, corner {c['name']}, standins "
            f"{','.join(sorted(standins)) or 'none'}\n" + netlist(c, standins) + tx.deck
            + bench_sources(band, os_code, pll_en) + control(tstop, VECS, f"{name}.txt", ic))
    before = os.times()
    t_wall = time.time()
    cm.run_ngspice(deck, folder, name, timeout_s=4 * 3600)
    after = os.times()
    cpu = (after.children_user + after.children_system
           - before.children_user - before.children_system)
    path = folder / f"{name}.txt"
    if not path.exists():
        raise cm.BenchError(f"missing waveform file {path}")
    data = np.loadtxt(path, ndmin=2)      # wr_singlescale: t, then each vector
    if data.shape[1] != 1 + len(VECS) or len(data) < 100:
        raise cm.BenchError(f"{path}: shape {data.shape}, expected {1 + len(VECS)} columns")
    return tx, data, cpu, time.time() - t_wall


# ---- the latches' start state. With the ring forced by its .ic, every
# cml_latch of the lane (detector, fd, divider, deserialiser) is a
# bistable whose clock is near a rail, and the t = 0 op of the fast corner
# converged or gave NaN from starts that differ in the 7th digit
# (docs/notes/lane-ring-ic.md). The .ic also sets each latch's output to a
# logic state, q_p high (vdd) and q_n low (vdd - LATCH_SWING_V): a known
# power-up state that the lane leaves within a few clock periods (no output
# is compared before the settle bits), like the divider's random start.
LATCH_HOSTS = (("xpd", "hogge_pd"), ("xfd", "fd"), ("xdiv", "div"), ("xdeser", "deser"))
LATCH_SWING_V = 0.35


def _subckt_lines(path: Path, name: str) -> list[list[str]]:
    """Token lists of the .subckt NAME block in PATH (header first)."""
    out, inside = [], False
    for line in path.read_text().splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == name:
            inside = True
        if inside:
            out.append(tok)
            if tok[0].lower() == ".ends":
                return out
    raise cm.BenchError(f"{path}: no .subckt {name}")


def latch_start_ic(vdd: float, standins: set = frozenset(),
                   circuits: Path | None = None) -> dict:
    """.ic of every cml_latch output in the lane (names under xlane); the
    blocks in STANDINS are skipped."""
    d = circuits or (cm.ROOT / "circuits")
    lane = _subckt_lines(d / "lane.sp", "lane")
    ic = {}
    for inst, cell in LATCH_HOSTS:
        if cell in standins:
            continue
        inst_line = [t for t in lane if t[0].lower() == inst]
        if len(inst_line) != 1 or inst_line[0][-1].lower() != cell:
            raise cm.BenchError(f"lane.sp: no single instance {inst} of {cell}")
        body = _subckt_lines(d / f"{cell}.sp", cell)
        ports = body[0][2:]
        actual = inst_line[0][1:-1]
        if len(actual) != len(ports):
            raise cm.BenchError(f"lane.sp: {inst} has {len(actual)} nets, {cell} {len(ports)} ports")
        where = dict(zip(ports, actual))
        latches = [t for t in body[1:] if t[-1].lower() == "cml_latch"]
        if not latches:
            raise cm.BenchError(f"{cell}.sp: no cml_latch instance")
        for t in latches:
            if len(t) != 11:
                raise cm.BenchError(f"{cell}.sp: {t[0]} has {len(t) - 2} nets, cml_latch 9")
            for net, v in ((t[5], vdd), (t[6], vdd - LATCH_SWING_V)):
                node = f"xlane.{where[net]}" if net in where else f"xlane.{inst}.{net}"
                ic[node.lower()] = v
    return ic


# the op with the ring's .ic is ill-conditioned at the fast corner: states
# that differ in the 7th digit solve or give NaN (docs/notes/lane-ring-ic.md);
# a failed op is retried with the ring's start moved by these few tenths of a
# picosecond (< 0.005 UI), in this fixed order
OP_RETRY_SHIFTS_S = (0.0, 0.25e-12, -0.25e-12, 0.5e-12)
OP_FAILED = ("operating point could not be simulated", "initial timepoint")


def op_failed(exc: Exception) -> bool:
    """True when a BenchError from ngspice is the t = 0 operating point's."""
    return isinstance(exc, cm.BenchError) and any(m in str(exc) for m in OP_FAILED)


def run_lane_started(c, folder, standins, name, n_bits, tstop, band, os_code, pll_en,
                     ic_vc: dict, ic_ring):
    """run_lane with the latches' start state (latch_start_ic) and the
    ring's .ic from IC_RING(shift_s), retried over
    OP_RETRY_SHIFTS_S while only the t = 0 operating point fails. Returns
    run_lane's tuple and the shift used."""
    last = None
    for shift in OP_RETRY_SHIFTS_S:
        try:
            ic = {**ic_vc, **latch_start_ic(c["vdd"], standins), **ring_ic_nodes(ic_ring(shift))}
            out = run_lane(c, folder, standins, name, n_bits, tstop, band, os_code, pll_en, ic)
            return out, shift
        except cm.BenchError as exc:
            if not op_failed(exc):
                raise
            last = exc
            print(f"# {name}: the t = 0 operating point failed with the ring started "
                  f"{shift * 1e12:+.2f} ps; retrying", flush=True)
    raise cm.BenchError(f"{name}: the operating point failed at every ring start "
                        f"{[f'{x * 1e12:+.2f} ps' for x in OP_RETRY_SHIFTS_S]}: {last}")


def channel_delay_s(standins: set) -> float:
    """The channel's T-line delay from its header (the ladder adds ~10 ps)."""
    if "channel" in standins:
        return 100e-12
    txt = (cm.ROOT / "benches" / "channel_ladder.sp").read_text()
    m = re.search(r"T line ([0-9.]+) ps", txt)
    if not m:
        raise cm.BenchError("channel_ladder.sp: no T line delay in its header")
    return float(m.group(1)) * 1e-12


def deser_edge(standins: set) -> int:
    """+1 or -1: the ck2g edge on which d0..d3 are taken, from the header of
    the deser in use ('sample(s|d) ... on the rising/falling ck2g')."""
    p = (STANDIN_DIR if "deser" in standins else cm.ROOT / "circuits") / "deser.sp"
    txt = p.read_text().lower()
    m = re.search(r"(rising|falling) (?:edge of )?ck2g", txt)
    if not m:
        raise cm.BenchError(f"{p}: the header names no rising/falling ck2g edge for sampling")
    return +1 if m.group(1) == "rising" else -1


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--standins", default=os.environ.get("USLOCK_STANDINS", ""))
    ap.add_argument("--os-code", type=int, default=None)
    ap.add_argument("--tag", default="")
    ap.add_argument("--band", type=int, default=None, help="designing only: skip the band search")
    ap.add_argument("--vctrl", type=float, default=None, help="designing only: skip the bisection")
    args = ap.parse_args(argv)
    standins = {s.strip() for s in args.standins.split(",") if s.strip()}
    bad = standins - set(BLOCKS)
    if bad:
        raise cm.BenchError(f"no stand-in for {sorted(bad)}")
    if os.environ.get("SIGNOFF_CORNER") and standins:
        raise cm.BenchError("stand-ins are for designing only; the sign-off run names none")
    c = cm.corner(args.corner)
    folder = cm.run_dir("lane")
    tag = f"{c['name']}{args.tag}"
    print(f"# lane at {c['name']}, stand-ins: {','.join(sorted(standins)) or 'none'}", flush=True)

    # ---- the start: band, vctrl, offset code
    if os.environ.get("SIGNOFF_CORNER") and (args.band is not None or args.os_code is not None):
        raise cm.BenchError("codes given by hand are for designing only")
    rs = ring_start(c, folder, standins, args.band, args.vctrl)
    os_code, os_how = find_os_code(c, folder, standins, args.os_code)
    print(f"# band {rs['band']} vctrl {rs['vctrl']:.6g} V ({rs['kind']}), os code {os_code} "
          f"({os_how})", flush=True)
    vcm_c = 0.5 * c["vdd"]
    ic_vc = {"xlane.vc_p": vcm_c + rs["vctrl"] / 2, "xlane.vc_n": vcm_c - rs["vctrl"] / 2}
    t_ch = channel_delay_s(standins)
    lat_ch_bits = int(math.ceil(t_ch / UI))

    # ---- lock phase: the la output's data phase with the loop held
    n_short = lat_ch_bits + 30
    (tx_s, d_s, cpu_s, _), _ = run_lane_started(
        c, folder, standins, f"lane_front_{tag}", n_short, (n_short + 2) * UI, rs["band"],
        os_code, 0, ic_vc, lambda sh: ring_ic(rs, sh))
    t, vla = d_s[:, 0], d_s[:, 1] - d_s[:, 2]
    data_ui = lock.data_delay_ui(t, vla, tx_s.t0_s, UI, tx_s.t0_s + t_ch + 12 * UI)
    zero_ui = pd_zero(c, folder, standins)
    t_rise = lock.ck_rise_time(tx_s.t0_s, UI, data_ui, zero_ui)
    lock_phase_ui = (t_rise - tx_s.t0_s) / UI % 2.0
    print(f"# la data phase {data_ui:.4f} UI, detector zero {zero_ui:.4f} UI, ck rises at "
          f"{lock_phase_ui:.4f} UI after t0 (mod 2)", flush=True)

    # ---- the lane run
    lat_max = lat_ch_bits + 24
    n_bits = SETTLE + COMPARED + lat_max
    tstop = tx_s.t0_s + n_bits * UI
    (tx, d, cpu, wall), shift = run_lane_started(
        c, folder, standins, f"lane_{tag}", n_bits, tstop, rs["band"], os_code, 1, ic_vc,
        lambda sh: ring_ic(rs, t_rise + sh))
    lock_phase_ui = (t_rise + shift - tx_s.t0_s) / UI % 2.0
    t = d[:, 0]
    vla = d[:, 1] - d[:, 2]
    dv = d[:, 3:7]
    ck2g = d[:, 7]
    i_vdd = -d[:, 8]
    vdd = c["vdd"]
    edge = deser_edge(standins)
    t_first = tx.t0_s + t_ch + 4 * UI
    te = lock.crossings(t, ck2g, vdd / 2, edge)
    te = te[(te > t_first) & (te < t[-1] - UI)]
    rx = []
    for tk in te:
        rx.extend(int(np.interp(tk, t, dv[:, j]) > vdd / 2) for j in range(4))
    want = tx.bits[SETTLE:SETTLE + COMPARED]
    if len(rx) < COMPARED:
        raise cm.BenchError(f"only {len(rx)} bits received at d0..d3")
    rx = rx[:COMPARED + 120]
    # the sent segment is found inside the received stream: offset = latency
    a = align(want, rx)
    if a.errors and a.inverted_errors < a.errors:
        print(f"# polarity: the inverted stream matches with {a.inverted_errors} errors",
              flush=True)
    cm.figure("alignment_bits", a.offset, "{:d}")
    # the la eye and the energy over the compared bits' time at the la output
    t_la0 = tx.t0_s + (SETTLE + data_ui) * UI + math.floor(t_ch / UI) * UI
    while t_la0 + COMPARED * UI > t[-1]:
        t_la0 -= UI
    e = eye(t, vla, UI, t_la0, t_stop=t_la0 + COMPARED * UI)
    epb = energy(t, i_vdd, vdd, t_la0, t_la0 + COMPARED * UI, COMPARED)
    np.savez(folder / f"lane_{tag}_eye.npz", t=t, vla=vla, t0=t_la0, ui=UI, bits=COMPARED,
             corner=c["name"], standins=",".join(sorted(standins)))
    cm.figure("bit_errors", a.errors, "{:d}")
    cm.figure("bits_compared", len(want), "{:d}")
    cm.figure("settle_bits", SETTLE, "{:d}")
    cm.figure("la_eye_height_mv", e.height_v * 1e3, "{:.1f}")
    cm.figure("la_eye_width_ui", e.width_ui, "{:.3f}")
    cm.figure("energy_pj_per_bit", epb, "{:.3f}")
    cm.figure("band", rs["band"], "{:d}")
    cm.figure("os_code", os_code, "{:d}")
    cm.figure("vctrl_v", rs["vctrl"], "{:.5f}")
    cm.figure("lock_phase_ui", lock_phase_ui, "{:.4f}")
    cm.figure("cpu_s_per_bit", cpu / n_bits, "{:.3f}")
    vc = d[:, 9] - d[:, 10]
    print(f"# vctrl at the end {vc[-1]:.5f} V (start {rs['vctrl']:.5f}); run {wall:.0f} s wall, "
          f"{cpu:.0f} s cpu for {n_bits} bits", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # every failure exits non-zero with its reason
        print(f"lane: FAILED: {exc}", file=sys.stderr)
        sys.exit(2)

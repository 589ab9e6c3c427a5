"""Command benches `model` and `lane`: one script, every block in `cell`.

Run: python3 -m benches.lane --bench model|lane [--corner tt|slow|fast]
Under signoff the corner comes from SIGNOFF_* and the leaf cells from
$SIGNOFF_NETLIST (benches/common.py); the composites are .included from
circuits/. Each ngspice run has one thread; a bench's parts that need nothing of
each other run side by side, in the machine's simulator slots (benches/slots.py).

model: the blocks measured at the corner (benches/characterize.py:
  record_for; the pumps, hold, fd and offset table through the other
  benches' functions), the block record written into the run folder
  (model/params.py), the logic (the RTL in Icarus) closed around the model
  on that record (model.acquire.closed_loop) for the band and offset codes,
  the model's eye (model.pda.eye), timing margin (model.budget) and jitter
  tolerance (model.jtol). Prints relock_ns, cold_acquisition_us,
  timing_margin_ui, jtol_1mhz_uipp and, for information, the codes, the
  relock after each idle, the lock criterion and every assumed jitter.
model at a wire scale other than 1 (signoff's timing_margin_2x row,
  SIGNOFF_WSCALE=2; USLOCK_WSCALE=2 by hand): the timing margin alone
  (margin_part). At the run's wire scale: the ring record (every ring deck:
  the ring, its four phase buffers, the bias cell) and the detector deck's
  clock phase buffer; at wire scale 1, in the same run: the rest of the
  detector deck, the front end, the filter, the pump currents the margin
  reads, the offset table and the seeds' static offsets. The offset code
  is the offset calibration's rule on the measured table
  (model.acquire.expected_offset_code); no fd curve, hold drift, closed
  loop or jitter tolerance. Prints timing_margin_ui, os_code_by_rule, its
  terms and a line naming each part's wire scale.
lane: the same without the seeds' static offsets, the timing margin and the
  jitter tolerance (the model bench's; the lane reads none of them), then the
  whole transistor lane with those codes. Its start:
  the loop voltage bisected on the ring bench to within 0.02 % of 4 GHz in
  the band the logic chose (the record's bisection when that is the
  record's tune_band; benches/characterize.py bisect_in_band otherwise);
  the ring's state (.ic) at the lock phase from the lock model
  (benches/lock.py: the la output's data phase from the front-end transient
  and the zero of the detector's total pump current, from the detector
  bench); every latch set to a logic state (latch_start_ic). The lane's
  mismatch is the record's draw (the same seed, benches/mismatch.py) on the
  front end, the deciding latches, the bias, both pumps and the cpdac.
  One transient (KLU, 1 ps maximum step) of the bench transmitter (50 ohm
  legs, 30 ps edges), the channel, the pads and the lane; code inputs from
  CMOS levels through 1 kohm; iref 100 uA from vdd with 1 Mohm; pll_en = 1,
  fll_en = 0, cs = 32, cal = 0. The bits at d0..d3 (on the ck2g edge that
  the deser names) are compared with those sent (benches/measure.py
  compare_bits): bits compared from output bit 40 to the end, bit errors
  among them, settle measured; the eye at the la output over the compared
  bits labelled by the bits sent (la_alignment, eye); the energy per bit
  over the same time; the I/Q phase of the ring's outputs in the lane;
  eye_height_error_pct against the model's eye of the same record.
  Prints bit_errors, bits_compared, settle_bits, la_eye_height_mv,
  la_eye_width_ui, energy_pj_per_bit, eye_height_error_pct and, for
  information, the latency, band, os_code, vctrl_v, lock_phase_ui,
  iq_phase_deg, the mismatch sigma read back, cpu_s_per_bit.

Designing only (refused under signoff): --no-model [--band B] [--os-code N]
runs the lane with codes given by hand (default: the record's tune band
and the untrimmed code 32), its start from the ring, front-end and detector
measurements alone. Every failure exits non-zero.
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

from benches import characterize as ch
from benches import common as cm
from benches import lock
from benches import mismatch as mm
from benches import slots
from benches.measure import compare_bits, energy, eye, iq_phase_deg, la_alignment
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
PIPE_UI = 14             # UIs from the la to d0..d3 (detector, 1:4, c2c) the run allows for
MAX_LATENCY_BITS = 100   # latencies tried by the comparison (< PRBS7's 127: no ambiguity)
RX_FROM_S = 0.5e-9       # d0..d3 are read from the first ck2g edge after this
LA_MAX_DELAY_UI = 40     # whole UIs tried for the la output's alignment
IQ_FROM_S = 2e-9         # the I/Q phase is read after this
MISMATCH_SEED = 1        # the lane's fixed seed, the same at every corner (one die)
MODEL_JTOL_F_HZ = 1e6


# Simulator slot priorities (benches/slots.py: higher first): the flow 50
# (benches/flow.py, its two slots for about ten minutes); the ring and logic
# benches 45 (short, with the sign-off's 15-minute time-outs: first, so the
# long benches do not hold every slot past them); the lane's transient 40
# and its other runs 30 (its chain is the longest of the ngspice runs: the
# record's longest part, the closed loop, then a transient of about 600 CPU
# s); the offdac bench 25 (20 seeds; at 0 it waited past its 40-minute time-out);
# the fd bench 20 (twelve points one after another, about 600 CPU s);
# every other run 0, served in the order asked.
LANE_PRIORITY = 30
LANE_TRAN_PRIORITY = 40


def lane_seed(c: dict) -> int:
    """The mismatch seed of the lane and of its record: signoff's SEED when
    it gives one, else MISMATCH_SEED."""
    return int(c["seed"]) if c.get("seed") is not None else MISMATCH_SEED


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
    chan = STANDIN_DIR / "channel.sp" if "channel" in standins else cm.ROOT / "benches" / "channel_ladder.sp"
    if not chan.exists():
        raise cm.BenchError(f"missing {chan}")
    parts.append(f".include {chan}")
    lane = (cm.ROOT / "circuits" / "lane.sp").read_text()
    check_cp_weights(lane, standins)
    parts.append(f".include {cm.ROOT / 'circuits' / 'lane.sp'}")
    for name in standins & LEAF_BLOCKS:
        if f".subckt {name} " in leaves:
            raise cm.BenchError(f"leaf {name} still in the netlist beside its stand-in")
    return "\n".join(parts) + "\n"


def code_bits(value: int, width: int) -> list[int]:
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < 2 ** width:
        raise cm.BenchError(f"code {value!r} does not fit {width} bits")
    return [(int(value) >> k) & 1 for k in range(width - 1, -1, -1)]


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
    from benches import ring as ringb
    p = (1.0 - t_rise_s / period) % 1.0
    return ringb.ring_ic(rs["c"], rs["band"], rs["vctrl"], rs["folder"], phase=p,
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


# ----------------------------------------------------------------- runs
VECS = ["v(xlane.la_p)", "v(xlane.la_n)", "v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(ck2g)",
        "i(vdd)", "v(xlane.vc_p)", "v(xlane.vc_n)", "v(xlane.i_p)", "v(xlane.i_n)",
        "v(xlane.q_p)", "v(xlane.q_n)"]


def control(tstop: float, vecs: list[str], wfile: str, ic: dict, pre: str = "",
            klu: bool = True) -> str:
    """The lane run's .ic and .control: PRE (mismatch alter and read-back
    lines) before one transient at the project's time step; KLU for the
    long transient."""
    ics = " ".join(f"v({k})={v:.6g}" for k, v in ic.items())
    tstep = float(SYS["sim"]["tstep_s"])
    return (f".ic {ics}\n" if ics else "") + f"""
.options method=gear maxord=2{' klu' if klu else ''}
.control
{pre}save {' '.join(vecs)}
tran {tstep:g} {tstop:.6g} 0 {tstep:g}
set wr_singlescale
wrdata {wfile} {' '.join(vecs)}
echo USLOCK_DONE
.endc
.end
"""


def run_lane(c, folder, standins, name, n_bits, tstop, band, os_code, pll_en, ic, pre=""):
    tx = transmitter(n_bits)
    deck = (f"* uslock lane bench: {name}, corner {c['name']}, standins "
            f"{','.join(sorted(standins)) or 'none'}\n" + netlist(c, standins) + tx.deck
            + bench_sources(band, os_code, pll_en) + control(tstop, VECS, f"{name}.txt", ic, pre))
    t_wall = time.time()
    with cm.priority(LANE_TRAN_PRIORITY):
        log, cpu = cm.run_ngspice_cpu(deck, folder, name, timeout_s=4 * 3600)
    path = folder / f"{name}.txt"
    if not path.exists():
        raise cm.BenchError(f"missing waveform file {path}")
    data = np.loadtxt(path, ndmin=2)      # wr_singlescale: t, then each vector
    if data.shape[1] != 1 + len(VECS) or len(data) < 100 or not np.all(np.isfinite(data)):
        raise cm.BenchError(f"{path}: shape {data.shape}, expected {1 + len(VECS)} finite columns")
    return tx, data, cpu, time.time() - t_wall, log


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
                     ic_vc: dict, ic_ring, pre=""):
    """run_lane with the latches' start state (latch_start_ic) and the
    ring's .ic from IC_RING(shift_s), retried over OP_RETRY_SHIFTS_S while
    only the t = 0 operating point fails. Returns run_lane's tuple and the
    shift used."""
    last = None
    for shift in OP_RETRY_SHIFTS_S:
        try:
            ic = {**ic_vc, **latch_start_ic(c["vdd"], standins), **ring_ic_nodes(ic_ring(shift))}
            out = run_lane(c, folder, standins, name, n_bits, tstop, band, os_code, pll_en, ic, pre)
            return out, shift
        except cm.BenchError as exc:
            if not op_failed(exc):
                raise
            last = exc
            print(f"# {name}: the t = 0 operating point failed with the ring started "
                  f"{shift * 1e12:+.2f} ps; retrying", flush=True)
    raise cm.BenchError(f"{name}: the operating point failed at every ring start "
                        f"{[f'{x * 1e12:+.2f} ps' for x in OP_RETRY_SHIFTS_S]}: {last}")


def deser_edge(standins: set) -> int:
    """+1 or -1: the ck2g edge on which d0..d3 are taken, from the header of
    the deser in use ('sample(s|d) ... on the rising/falling ck2g')."""
    p = (STANDIN_DIR if "deser" in standins else cm.ROOT / "circuits") / "deser.sp"
    txt = p.read_text().lower()
    m = re.search(r"(rising|falling) (?:edge of )?ck2g", txt)
    if not m:
        raise cm.BenchError(f"{p}: the header names no rising/falling ck2g edge for sampling")
    return +1 if m.group(1) == "rising" else -1


def run_bits(n_sent_needed: int, t_ch_s: float) -> int:
    """Bits the transmitter sends and the run lasts for: the bits to compare
    plus the channel and PIPE_UI of the lane's own latency."""
    return n_sent_needed + int(math.ceil(t_ch_s / UI)) + PIPE_UI


# ----------------------------------------------------------------- reduction
def received_bits(t, dv, ck2g, vdd: float, edge: int, t_from_s: float = RX_FROM_S) -> list[int]:
    """d0..d3 (columns of DV) read at each ck2g edge (EDGE +1 rising, -1
    falling) after T_FROM_S and a UI before the end, in the order d0 d1 d2
    d3 (d0 the earliest bit)."""
    te = lock.crossings(t, ck2g, vdd / 2, edge)
    te = te[(te > t_from_s) & (te < t[-1] - UI)]
    if te.size < 4:
        raise cm.BenchError(f"only {te.size} ck2g edges in the run")
    out = []
    for tk in te:
        out.extend(int(np.interp(tk, t, dv[:, j]) > vdd / 2) for j in range(dv.shape[1]))
    return out


def lane_figures(t, cols: dict, sent, t0_s: float, vdd: float, edge: int,
                 model_eye_v: float | None = None) -> dict:
    """Every figure of a lane run from its waveforms COLS (la_p, la_n, d0..d3,
    ck2g, i_vdd (out of the supply), i_p, i_n, q_p, q_n), the bits SENT
    from T0_S: the comparison (bits compared from output bit SETTLE, errors,
    settle, latency), the eye at the la over the compared bits labelled by
    the bits sent at the alignment found, the energy per bit over their
    time, the I/Q phase, and eye_height_error_pct against MODEL_EYE_V."""
    dv = np.column_stack([cols[k] for k in ("d0", "d1", "d2", "d3")])
    rx = received_bits(t, dv, cols["ck2g"], vdd, edge)
    cmp = compare_bits(rx, sent, SETTLE, min(MAX_LATENCY_BITS, len(rx) - SETTLE - 1))
    vla = cols["la_p"] - cols["la_n"]
    al = la_alignment(t, vla, t0_s, UI, sent, SETTLE, cmp.output_bits, LA_MAX_DELAY_UI)
    t_la0 = t0_s + (SETTLE + al.delay_ui) * UI
    n_eye = cmp.output_bits - SETTLE
    e = eye(t, vla, UI, t_la0, sent[SETTLE:cmp.output_bits], t_stop=t_la0 + n_eye * UI)
    epb = energy(t, cols["i_vdd"], vdd, t_la0, t_la0 + n_eye * UI, n_eye)
    iq = iq_phase_deg(t, cols["i_p"] - cols["i_n"], cols["q_p"] - cols["q_n"], IQ_FROM_S)
    f_start = ring_frequency_between(t, cols["i_p"] - cols["i_n"], 0.0, IQ_FROM_S)
    f_end = ring_frequency_between(t, cols["i_p"] - cols["i_n"], t[-1] / 2, t[-1])
    out = {"bit_errors": cmp.bit_errors, "bits_compared": cmp.bits_compared,
           "settle_bits": cmp.settle_bits, "latency_bits": cmp.latency_bits,
           "inverted_errors": cmp.inverted_errors, "error_bits": cmp.error_bits,
           "la_eye_height_mv": e.height_v * 1e3, "la_eye_width_ui": e.width_ui,
           "la_delay_ui": al.delay_ui, "la_mismatched_uis": al.mismatches,
           "energy_pj_per_bit": epb, "iq_phase_deg": iq, "eye": e, "t_la0": t_la0,
           "ring_f_start_hz": f_start, "ring_f_end_hz": f_end,
           "eye_bits": list(sent[SETTLE:cmp.output_bits])}
    if model_eye_v is not None:
        if not e.height_v > 0:
            raise cm.BenchError("the transistor eye is closed: no agreement can be measured")
        out["eye_height_error_pct"] = abs(model_eye_v - e.height_v) / e.height_v * 100.0
    return out


def ring_frequency_between(t, v, a: float, b: float) -> float:
    """Mean frequency of the differential clock V from its rising crossings
    in [A, B] ((n - 1) / (last - first)); raises with fewer than 3."""
    tc = lock.crossings(t, v, 0.0, +1)
    tc = tc[(tc >= a) & (tc <= b)]
    if tc.size < 3:
        raise cm.BenchError(f"only {tc.size} rising clock crossings in {a:g}..{b:g} s")
    return float((tc.size - 1) / (tc[-1] - tc[0]))


def lane_columns(d: np.ndarray) -> dict:
    """The lane run's wrdata columns by name (VECS order)."""
    names = ["la_p", "la_n", "d0", "d1", "d2", "d3", "ck2g", "i_vdd_raw", "vc_p", "vc_n",
             "i_p", "i_n", "q_p", "q_n"]
    if d.shape[1] != 1 + len(names):
        raise cm.BenchError(f"lane waves: {d.shape[1]} columns, {1 + len(names)} expected")
    cols = {k: d[:, j + 1] for j, k in enumerate(names)}
    cols["i_vdd"] = -cols.pop("i_vdd_raw")     # ngspice: current into the source's + node
    return d[:, 0], cols


# ----------------------------------------------------------------- the model part
def _call(fn_name, modules, *args):
    fn = ch._find(fn_name, modules)
    return fn(*args)


def model_part(c: dict, folder: Path, seed: int, run: str, cost: dict,
               for_lane: bool = False) -> dict:
    """The record, the logic closed around the model, and the model's
    figures. Returns {'record', 'extras', 'loop', 'eye', 'margin', 'jtol', 'draw'}.
    FOR_LANE (the lane bench): without the seeds' static offsets, the timing
    margin and the jitter tolerance ('margin' and 'jtol' None): the lane
    reads the record, the logic's codes and the model's eye, and the model
    bench prints those figures."""
    from model import params
    with ch.Part("mismatch draw", cost):
        draw = ch.lane_draw(c, seed)
    rec, extras = ch.record_for(c, folder, seed, run, cost, draw, seeds=not for_lane)
    seeds = extras.get("seeds")
    path = folder / f"record_{c['name']}.toml"
    params.dump(rec, path, header=ch.RECORD_HEADER.format(corner=c["name"], seed=seed, run=run))
    print(f"# block record: {path}", flush=True)
    with ch.Part("logic", cost):
        loop = _call("closed_loop", ("model.acquire", "benches.logic"), rec, folder / "logic")
    for key in ("band", "os_code", "cold_acquisition_us", "relock_ns"):
        if key not in loop:
            raise cm.BenchError(f"closed_loop gave no {key}")
    with ch.Part("model", cost):
        from model import budget, jtol, pda
        e = pda.eye(rec)
        m = j = None
        if not for_lane:
            m = budget.timing_margin(rec, e, int(loop["os_code"]), seeds)
            j = jtol.jtol_uipp(rec, float(m["margin_ui"]), MODEL_JTOL_F_HZ)
    return {"record": rec, "extras": extras, "loop": loop, "eye": e, "margin": m, "jtol": j,
            "draw": draw}


def margin_part(c: dict, folder: Path, seed: int, run: str, cost: dict) -> dict:
    """The timing margin with the ring and its phase buffers at the run's
    wire scale (C['wscale'], not 1) and the rest at wire scale 1, measured
    in this run: at C's wire scale the ring record (benches/characterize.py
    ring_record: every ring deck, the ring, its four phase buffers and the
    bias cell) and, in the detector deck, the clock's I phase buffer
    (pd_record_wires); at wire scale 1 (at_wire_scale) the rest of the
    detector deck (detector, pump, loads), the front end, the filter, the
    pumps' curves that the margin reads (benches/pump.py MARGIN_PLAN), the
    offset table and the static offsets over the seeds. No closed loop: the
    offset code is the rule of rtl/offset_cal.sv on the measured table
    (model.acquire.expected_offset_code: the code it settles on without
    noise). The record holds what the eye and the margin read
    (model/params.py MARGIN_KEYS). Returns {'record', 'eye', 'margin',
    'os_code', 'scales' (part: wire scale)}."""
    from benches import pump
    from model import acquire, budget, params, pda
    w = float(c["wscale"])
    scales = {}
    with ch.Part("mismatch draw", cost):
        draw = ch.lane_draw(c, seed)
    with ch.at_wire_scale(c, 1.0, folder) as c1:
        f1 = folder / "wscale1"
        offset_table = ch._find("offset_table", ("benches.offset_cal", "benches.offdac"))
        # first what needs nothing else, side by side: the ring at the run's
        # wire scale, the rest at 1
        s1 = ch.in_parallel({
            "ring": lambda: ch.ring_record(c, folder, draw),
            "frontend": lambda: ch.frontend_record(c1, f1, draw),
            "pump curves": lambda: pump.curves(c1, f1 / "pump", seed, draws=draw["draws"],
                                               plan=pump.MARGIN_PLAN),
            "offset table": lambda: offset_table(c1, f1 / "offdac", seed)}, cost)
        (ring_rec, ring_x), (fe_rec, fe_x) = s1["ring"], s1["frontend"]
        p, table = s1["pump curves"], s1["offset table"]
        if len(table) != 64:
            raise cm.BenchError(f"offset_table gave {len(table)} codes, not 64")
        # then what needs the ring's lock point or the pump's curves
        s2 = ch.in_parallel({
            "pd": lambda: ch.pd_record_wires(c1, folder, ring_x["snap"], ring_rec["lock_vctrl_v"],
                                             fe_x, draw, phbuf_wire_factor=w),
            "filter": lambda: ch.filter_record(c1, f1, ring_rec["lock_vctrl_v"],
                                               ring_x["ccm_ring_f"], draw),
            "static offset over seeds": lambda: ch.seed_offsets(c1, f1, draw, p)}, cost)
        pd_rec, pd_x = s2["pd"]
        filt, _ = s2["filter"]
        seeds = s2["static offset over seeds"]
    scales["ring (ring, phase buffers, bias cell)"] = w
    scales["frontend"] = 1.0
    scales["pd: its clock's I phase buffer"] = w
    scales["pd: detector, pump, loads"] = 1.0
    scales["filter (the ring's loop-node capacitance from the ring record)"] = 1.0
    scales["pump curves"] = 1.0
    scales["offset table"] = 1.0
    scales["static offset over seeds"] = 1.0
    os_code = acquire.expected_offset_code(offset_code_v=[float(x) for x in table])
    if os_code is None:
        raise cm.BenchError("the measured offset table has no code where the offset changes "
                            "sign: the offset calibration's rule gives no code")
    pll_up, pll_dn = ch.pump_magnitudes(p["pll"], "PLL")
    rec = {"meta": {"corner": c["name"], "source": "schematic", "run": run, "seed": int(seed),
                    "temp_c": float(c["temp"])},
           "ring": ring_rec, "filter": filt,
           "pll": {"up_a": pll_up, "dn_a": pll_dn,
                   "idle_vctrl_v": [float(x) for x in p["idle_vctrl_v"]],
                   "idle_a": [float(x) for x in p["pll"]["idle_a"]], **pd_rec},
           "fll": {"hold_a": [float(x) for x in p["fll"]["hold_a"]]},
           "frontend": {**fe_rec, "offset_code_v": [float(x) for x in table]}}
    rec = params.validate_part(rec, params.MARGIN_KEYS)
    with ch.Part("model", cost):
        e = pda.eye(rec)
        m = budget.timing_margin(rec, e, int(os_code), seeds)
    return {"record": rec, "eye": e, "margin": m, "os_code": int(os_code), "scales": scales,
            "pd": pd_x}


def print_margin(mp: dict) -> None:
    for part, w in mp["scales"].items():
        print(f"# wire scale {w:g}: {part}", flush=True)
    print("# not run here: the fd curve, the hold drift, the logic's closed loop (relock, cold "
          "acquisition) and the jitter tolerance (the margin reads none of them)", flush=True)
    m = mp["margin"]
    cm.figure("timing_margin_ui", float(m["margin_ui"]), "{:.4f}")
    cm.figure("os_code_by_rule", mp["os_code"], "{:d}")
    cm.figure("model_eye_height_mv", float(mp["eye"]["height_v"]) * 1e3, "{:.1f}")
    r = mp["record"]["ring"]
    cm.figure("ring_lock_vctrl_v", float(r["lock_vctrl_v"]), "{:.5f}")
    cm.figure("ring_kvco_hz_per_v", float(r["kvco_hz_per_v"]))
    cm.figure("pd_zero_ui", float(mp["record"]["pll"]["pd_zero_ui"]), "{:.4f}")
    for k, v in sorted(m.items()):
        if k != "margin_ui" and isinstance(v, (int, float)) and not isinstance(v, bool) \
                and math.isfinite(float(v)):
            cm.figure(f"timing_{k}", float(v))


def pump_hold_figures(rec: dict) -> dict:
    """For information, from the record the model ran on (the pump curves
    and the hold drift that this run measured at its corner, the lane's
    seed): each pump's largest idle and hold current over the measured
    loop voltages (nA, signed: the value of largest magnitude), and the held
    loop's drift (mV/us, differential and common mode). Raises on a missing
    or empty curve."""
    out = {}
    for pump in ("pll", "fll"):
        for kind in ("idle", "hold"):
            try:
                vals = [float(x) for x in rec[pump][f"{kind}_a"]]
            except (KeyError, TypeError, ValueError) as exc:
                raise cm.BenchError(f"record [{pump}] {kind}_a missing or garbled") from exc
            if not vals or not all(math.isfinite(v) for v in vals):
                raise cm.BenchError(f"record [{pump}] {kind}_a is empty or not finite")
            out[f"{pump}_{kind}_worst_na"] = max(vals, key=abs) * 1e9
    for key, name in (("dvctrl_v_per_s", "hold_dvctrl_mv_per_us"),
                      ("dvcm_v_per_s", "hold_dvcm_mv_per_us")):
        try:
            out[name] = float(rec["hold"][key]) * 1e-3      # V/s -> mV/us
        except (KeyError, TypeError, ValueError) as exc:
            raise cm.BenchError(f"record [hold] {key} missing or garbled") from exc
    return out


def window_figure(loop: dict, key: str, window_key: str,
                  min_key: str | None = None) -> tuple[float, bool]:
    """(value, lower_bound) of a closed-loop time: the measured value, or,
    when it did not come (inf), what the run showed it to be at least: the
    loop's MIN_KEY when it gives one (a run that stopped inside its window),
    else the window itself. Raises on a missing, negative or garbled value,
    window or bound."""
    try:
        v = float(loop[key])
        w = float(loop[window_key])
        m = None if min_key is None or loop.get(min_key) is None else float(loop[min_key])
    except (KeyError, TypeError, ValueError) as exc:
        raise cm.BenchError(f"closed loop: {key}, {window_key} or {min_key} missing or garbled") from exc
    if math.isnan(v) or v < 0 or not math.isfinite(w) or w <= 0:
        raise cm.BenchError(f"closed loop: {key} {v!r}, window {w!r}")
    if m is not None and (not math.isfinite(m) or m <= 0 or not math.isinf(v)):
        raise cm.BenchError(f"closed loop: {min_key} {m!r} with {key} {v!r}")
    if math.isinf(v):
        return (w if m is None else m), True
    return v, False


def print_model(mp: dict) -> None:
    loop, m, j, e = mp["loop"], mp["margin"], mp["jtol"], mp["eye"]
    for name, key, window, lower, unit, fmt in (
            ("relock_ns", "relock_ns", "relock_window_ns", "relock_min_ns", "ns", "{:.1f}"),
            ("cold_acquisition_us", "cold_acquisition_us", "cold_window_us", None, "us", "{:.3f}")):
        v, lo = window_figure(loop, key, window, lower)
        if lo:
            why = (loop.get("no_lock")
                   or (loop.get("cold_not_settled") if name == "cold_acquisition_us" else None)
                   or (loop.get("stopped") if name == "relock_ns" else None)
                   or "no relock from idle at some data phase")
            if v == float(loop[window]):
                print(f"# {name}: not within the closed loop's window of {v:g} {unit} ({why}); "
                      "printed as that window, a lower bound", flush=True)
            else:
                print(f"# {name}: not within the closed loop's window of {float(loop[window]):g} "
                      f"{unit}, and at least {v:.1f} {unit} ({why}); printed as that lower bound",
                      flush=True)
        cm.figure(name, v, fmt)
    if loop.get("stopped"):
        print(f"# closed loop: the idles stopped {loop['stopped']}; the idles after it not run",
              flush=True)
    if m is not None:
        cm.figure("timing_margin_ui", float(m["margin_ui"]), "{:.4f}")
        cm.figure("jtol_1mhz_uipp", float(j["jtol_uipp"]), "{:.4f}")
    else:
        print("# not run here: the seeds' static offsets, the timing margin and the jitter "
              "tolerance (the model bench's figures; the lane reads none of them)", flush=True)
    cm.figure("band", int(loop["band"]), "{:d}")
    cm.figure("os_code", int(loop["os_code"]), "{:d}")
    for idle, ns in sorted((loop.get("relock_ns_by_idle") or {}).items(), key=lambda kv: float(kv[0])):
        tag = f"{float(idle):g}".replace(".", "p")
        if math.isfinite(float(ns)):
            cm.figure(f"relock_{tag}us_ns", float(ns), "{:.1f}")
        else:
            print(f"# relock after {idle} us: did not relock within its window", flush=True)
    if "lock_criterion" in loop:
        print(f"# lock criterion: {loop['lock_criterion']}", flush=True)
    cm.figure("model_eye_height_mv", float(e["height_v"]) * 1e3, "{:.1f}")
    for k, v in pump_hold_figures(mp["record"]).items():
        cm.figure(k, v, "{:.4g}")
    for k, v in sorted((m or {}).items()):
        if k != "margin_ui" and isinstance(v, (int, float)) and not isinstance(v, bool) \
                and math.isfinite(float(v)):
            cm.figure(f"timing_{k}", float(v))


# ----------------------------------------------------------------- the lane part
def lane_start(c, folder, mp_or_parts, band: int, draw: dict | None = None):
    """Band, vctrl, snapshot and the lock phase inputs for the lane run."""
    rec_ring, ring_x, fe_x, pd_x, pd_rec = mp_or_parts
    from benches import ring as ringb
    if band == rec_ring["tune_band"]:
        vctrl, snap = rec_ring["lock_vctrl_v"], ring_x["snap"]
        how = "the record's bisection"
    else:
        vctrl, snap = ch.bisect_in_band(c, folder, band, rec_ring, ring_x["band_state"], draw)
        how = f"bisected in band {band}"
    f = float(snap["f_hz"])
    if abs(f / float(SYS["link"]["clock_hz"]) - 1) > 2e-4:
        raise cm.BenchError(f"ring at band {band}, vctrl {vctrl:.5f} V runs at {f:.6g} Hz, "
                            "not within 0.02 % of 4 GHz")
    rs = {"band": int(band), "vctrl": float(vctrl), "f_hz": f, "kind": "real", "snap": snap,
          "c": c, "folder": folder / "ring"}
    return rs, how, float(fe_x["la_phase_ui"]), float(pd_x["pd_zero_total_ui"])


def check_draw_matches_lane(draw: dict) -> None:
    """Raise unless DRAW's devices are exactly the lane's devices under its
    prefixes, in the circuits as they are now."""
    now = ch.lane_groups(draw["prefixes"])
    if now != draw["groups"]:
        extra = sorted(set(draw["groups"]) ^ set(now))
        raise cm.BenchError("the lane's devices under the drawn prefixes differ from the draw's "
                            f"(circuits changed since?): {extra[:6]}")


def run_lane_bench(c, folder, seed, band, os_code, start_parts, draw, model_eye_v,
                   tag: str) -> dict:
    standins: set = set()
    rs, how, data_ui, zero_ui = lane_start(c, folder, start_parts, band, draw)
    vcm_c = 0.5 * c["vdd"]
    ic_vc = {"xlane.vc_p": vcm_c + rs["vctrl"] / 2, "xlane.vc_n": vcm_c - rs["vctrl"] / 2}
    t0 = UI                                        # the transmitter's first bit (tx.transmitter)
    t_rise = lock.ck_rise_time(t0, UI, data_ui, zero_ui)
    print(f"# lane start: band {band}, vctrl {rs['vctrl']:.6g} V ({how}), os code {os_code}; "
          f"la data phase {data_ui:.4f} UI, detector zero {zero_ui:.4f} UI", flush=True)
    # the lane's mismatch: the record's draw, applied under xlane; the
    # circuits must still be those the draw was made on (a device renamed
    # since would only show as ngspice errors after the whole run)
    check_draw_matches_lane(draw)
    pre = mm.alter_lines(draw["draws"], draw["groups"], prefix="xlane.") + \
        mm.readback_lines(draw["groups"], prefix="xlane.")
    t_ch = ch.channel_delay_s()
    n_bits = run_bits(SETTLE + COMPARED, t_ch)
    tstop = t0 + n_bits * UI
    (tx, d, cpu, wall, log), shift = run_lane_started(
        c, folder, standins, f"lane_{tag}", n_bits, tstop, band, os_code, 1, ic_vc,
        lambda sh: ring_ic(rs, t_rise + sh), pre)
    back = mm.check_applied(mm.read_back(log, draw["groups"], prefix="xlane."), draw["draws"])
    sigma = mm.drawn_sigma_v(back)
    lock_phase_ui = (t_rise + shift - t0) / UI % 2.0
    t, cols = lane_columns(d)
    fig = lane_figures(t, cols, tx.bits, tx.t0_s, c["vdd"], deser_edge(standins), model_eye_v)
    np.savez(folder / f"lane_{c['name']}_eye.npz", t=t, vla=cols["la_p"] - cols["la_n"],
             t0=fig["t_la0"], ui=UI, bits=np.array(fig["eye_bits"], dtype=np.int8),
             n_bits=len(fig["eye_bits"]), corner=c["name"], standins="",
             run=" ".join(["python3 -m benches.lane"] + sys.argv[1:]))
    fig.update(band=band, os_code=os_code, vctrl_v=rs["vctrl"], lock_phase_ui=lock_phase_ui,
               cpu_s=cpu, wall_s=wall, n_bits=n_bits, vt_sigma_v=sigma,
               mismatch_devices=len(draw["groups"]),
               vc_end_v=float(cols["vc_p"][-1] - cols["vc_n"][-1]))
    return fig


def print_lane(fig: dict) -> None:
    if fig["error_bits"]:
        print(f"# wrong output bits (index from the lane's first output bit): "
              f"{fig['error_bits'][:40]}", flush=True)
    if fig["bit_errors"] and fig["inverted_errors"] < fig["bit_errors"]:
        print(f"# polarity: the inverted stream matches with {fig['inverted_errors']} errors",
              flush=True)
    cm.figure("bit_errors", fig["bit_errors"], "{:d}")
    cm.figure("bits_compared", fig["bits_compared"], "{:d}")
    cm.figure("settle_bits", fig["settle_bits"], "{:d}")
    cm.figure("la_eye_height_mv", fig["la_eye_height_mv"], "{:.1f}")
    cm.figure("la_eye_width_ui", fig["la_eye_width_ui"], "{:.3f}")
    cm.figure("energy_pj_per_bit", fig["energy_pj_per_bit"], "{:.3f}")
    if "eye_height_error_pct" in fig:
        cm.figure("eye_height_error_pct", fig["eye_height_error_pct"], "{:.2f}")
    cm.figure("latency_bits", fig["latency_bits"], "{:d}")
    cm.figure("la_delay_ui", fig["la_delay_ui"], "{:.4f}")
    cm.figure("lane_band", fig["band"], "{:d}")
    cm.figure("lane_os_code", fig["os_code"], "{:d}")
    cm.figure("vctrl_v", fig["vctrl_v"], "{:.5f}")
    cm.figure("lock_phase_ui", fig["lock_phase_ui"], "{:.4f}")
    cm.figure("iq_phase_deg", fig["iq_phase_deg"], "{:.2f}")
    cm.figure("ring_f_first_2ns_hz", fig["ring_f_start_hz"], "{:.6e}")
    cm.figure("ring_f_last_half_hz", fig["ring_f_end_hz"], "{:.6e}")
    cm.figure("lane_vt_sigma_mv", fig["vt_sigma_v"] * 1e3, "{:.2f}")
    cm.figure("lane_mismatch_devices", fig["mismatch_devices"], "{:d}")
    cm.figure("lane_bits_simulated", fig["n_bits"], "{:d}")
    cm.figure("lane_cpu_s", fig["cpu_s"], "{:.0f}")
    cm.figure("cpu_s_per_bit", fig["cpu_s"] / fig["n_bits"], "{:.3f}")
    print(f"# vctrl at the end {fig['vc_end_v']:.5f} V (start {fig['vctrl_v']:.5f}); "
          f"run {fig['wall_s']:.0f} s wall, {fig['cpu_s']:.0f} s cpu for {fig['n_bits']} bits",
          flush=True)


def designing_parts(c, folder, seed, cost):
    """The lane's start without the model part (designing only): the ring,
    front-end and detector measurements of the record, the draw."""
    draw = ch.lane_draw(c, seed)
    with ch.Part("ring", cost):
        rec_ring, ring_x = ch.ring_record(c, folder, draw)
    with ch.Part("frontend", cost):
        _, fe_x = ch.frontend_record(c, folder, draw)
    with ch.Part("pd", cost):
        pd_rec, pd_x = ch.pd_record(c, folder, ring_x["snap"], rec_ring["lock_vctrl_v"], fe_x, draw)
    return (rec_ring, ring_x, fe_x, pd_x, pd_rec), draw


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--bench", choices=["model", "lane"], default="lane")
    ap.add_argument("--corner", default=None)
    ap.add_argument("--tag", default="")
    ap.add_argument("--band", type=int, default=None, help="designing only: the band code")
    ap.add_argument("--os-code", type=int, default=None, help="designing only: the offset code")
    ap.add_argument("--no-model", action="store_true",
                    help="designing only: skip the model part (needs --band and --os-code)")
    args = ap.parse_args(argv)
    designing = args.no_model or args.band is not None or args.os_code is not None
    if os.environ.get("SIGNOFF_CORNER") and designing:
        raise cm.BenchError("codes given by hand and --no-model are for designing only")
    if args.no_model and args.bench != "lane":
        raise cm.BenchError("--no-model runs the lane only")
    c = cm.corner(args.corner)
    if args.bench == "lane":
        cm.BENCH_PRIORITY = LANE_PRIORITY
    seed = lane_seed(c)
    folder = cm.run_dir(f"{args.bench}/{c['name']}{args.tag}")
    run = f"python3 -m benches.lane --bench {args.bench} --corner {c['name']}"
    cost: dict = {}
    print(f"# {args.bench} bench at {c['name']}, mismatch seed {seed}, one ngspice thread a "
          f"run, parts side by side in up to {slots.size()} simulator slots", flush=True)
    if args.no_model:
        parts, draw = designing_parts(c, folder, seed, cost)
        band = int(args.band) if args.band is not None else int(parts[0]["tune_band"])
        os_code = int(args.os_code) if args.os_code is not None else 32
        print(f"# designing: band {band} ({'given' if args.band is not None else 'the tune band'}), "
              f"os code {os_code} ({'given' if args.os_code is not None else 'untrimmed 32'}), "
              "no model", flush=True)
        model_eye_v = None
    elif args.bench == "model" and float(c["wscale"]) != 1.0:
        print(f"# wire scale {float(c['wscale']):g}: the timing margin only, the ring and its "
              "phase buffers at this wire scale, the rest at wire scale 1", flush=True)
        mp = margin_part(c, folder, seed, run, cost)
        print_margin(mp)
        for k, v in cost.items():
            cm.figure(f"cpu_{k.replace(' ', '_')}_s", v, "{:.1f}")
        return 0
    else:
        mp = model_part(c, folder, seed, run, cost, for_lane=args.bench == "lane")
        print_model(mp)
        if args.bench == "model":
            for k, v in cost.items():
                cm.figure(f"cpu_{k.replace(' ', '_')}_s", v, "{:.1f}")
            return 0
        rec = mp["record"]
        ex = mp["extras"]
        parts = (rec["ring"], ex["ring"], ex["frontend"], ex["pd"], rec["pll"])
        draw = mp["draw"]
        band = int(args.band) if args.band is not None else int(mp["loop"]["band"])
        os_code = int(args.os_code) if args.os_code is not None else int(mp["loop"]["os_code"])
        model_eye_v = float(mp["eye"]["height_v"])
    with ch.Part("lane", cost):
        fig = run_lane_bench(c, folder, seed, band, os_code, parts, draw, model_eye_v,
                             f"{c['name']}{args.tag}")
    print_lane(fig)
    for k, v in cost.items():
        cm.figure(f"cpu_{k.replace(' ', '_')}_s", v, "{:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # every failure exits non-zero with its reason
        print(f"lane: FAILED: {exc}", file=sys.stderr)
        sys.exit(2)

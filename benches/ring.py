"""Ring bench: band coverage of the uslock ring (circuits/ring.sp) at one corner.

Measures, against the specification's row "4 GHz inside one band with 8 %
headroom either side, every corner (transistors, ring bench)":
  every band's frequency (band3..band0 as CMOS levels, 0/vdd) at both ends
  of the loop voltage's range, vctrl = v(vc_p) - v(vc_n) = -0.2 and +0.2 V
  (common mode vdd/2), from two transients that step the band code 0..15
  on band_schedule (stepped_band_table: one transient a vctrl, both in one
  ngspice process);
  the band that holds 4 GHz best on that table (largest min(headroom below,
  headroom above)), and every band within TIE_PCT of it, then measured on its
  own tuning curve: TUNE_VCTRL_V (-0.2 .. +0.2 V in 0.1 V steps), each point
  started from the running ring of the stepped transient (points_from_state);
  the headroom figures are the chosen band's lowest and highest frequency
  over those points. The tuning curve's ends must agree with the stepped
  table within AGREE_PCT (else the bench fails: the band choice would not be
  sure). Then the loop voltage bisected in that band to within 0.02 % of
  4 GHz from the tuning curve's bracket, every try started from the running
  ring, Kvco there, and from the last try's waveform the ring's supply
  current and the phase buffers' swing, common mode and I/Q phase. When
  4 GHz lies outside even the chosen band's tuning curve, the headroom
  figures are printed as measured (negative on that side: how far 4 GHz
  lies outside), the bench says so and ends there (exit 0): there is no
  loop voltage at which to measure the rest.

Prints (figure = value): band, headroom_below_pct, headroom_above_pct,
vctrl_4ghz_v, f_bisected_hz, kvco_hz_per_v, kvco_mean_hz_per_v,
ring_current_ua, i_swing_v, i_cm_v, q_swing_v, ring_swing_v, iq_phase_deg,
the CPU seconds of each part (cpu_s_table, cpu_s_tune, cpu_s_bisect), a band
table and the chosen band's tuning curve.

Bench circuit: the plain ngspice deck benches/decks/ring.sp (its header
says what it holds, how to run it by hand at tt, its parameters and what
it prints): the ring with its own supply, the bias cell fed 100 uA, vc_p/
vc_n from bench sources through 1 kohm with the loop filter's capacitance,
the band code through 1 kohm (DC, or stepped 0..15 in time), I and Q each
loaded with about ten latch clock pairs (lumped), the lane's long-net wire
loads (circuits/lane.sp's xring cwi/cwq and xbias cwvbn, lane_wire_loads),
the start-up kick or a running ring's state as .ic. This module only sets
the deck's parameters (set_deck: band, points, start state, time step and
length, the bias mirror's draw), writes the corner and the cells beside it
(ring_corner.inc, ring_cells.inc) and reads the waves it writes.

Run: python3 -m benches.ring [--corner tt|slow|fast] (USLOCK_WSCALE=2 for
doubled wire loads). One ngspice process at a time, Sparse 1.3 (KLU cost
27 % more on the band-stepped transient: docs/notes/ring-bench-cost.md).
Under signoff the corner comes from SIGNOFF_* and the leaf cells from
$SIGNOFF_NETLIST (benches/common.py).

Reusable pieces (the lane, model and fd benches import them):
  sweep_bands(c, folder, jobs=None) -> table: every band from its own
      kicked runs at VCTRL_POINTS_V (16 processes; the command no longer
      uses it)
  stepped_band_table(c, folder, vctrls) -> table of every band at VCTRLS
      from band-stepping transients, with each band's running state
  tuning_row(c, band, folder, row) -> the band's tuning curve from its state
  choose_band(table) -> (band, below_pct, above_pct)
  band_step_table(c, folder, vctrl) -> dict: every band's frequency from one
      transient that steps the band code, and the ring's state in each band
  points_from_state(c, band, points, folder, name, state) -> list of point
      figures: (vctrl, common mode) points, each started from a running state
  bisect_vctrl(c, band, folder, tol=2e-4, table=None, bracket=None,
      state=None) -> vctrl
  ring_snapshot(c, band, vctrl, folder) -> dict
  snapshot_from_wave(path, t_from) -> dict (the snapshot of a run already made)
  ring_ic(c, band, vctrl, folder, phase=0.0) -> dict node -> voltage
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from benches.common import (ROOT, BenchError, Pool, composite_includes, corner, cpu_seconds, figure,
                            header_text, leaf_netlist_text, meas, run_dir, run_ngspice,
                            system)
from benches.common import jobs as cm_jobs

F_TARGET_HZ = system()["link"]["clock_hz"]
BANDS = int(system()["link"]["bands"])
VCTRL_POINTS_V = (-0.2, 0.0, 0.2)
VCTRL_MIN_V, VCTRL_MAX_V = -0.2, 0.2
TSTEP_S = system()["sim"]["tstep_s"]
TSTOP_S = 2.4e-9          # one transient per vctrl point
TSETTLE_S = 0.75e-9       # start-up left out of the frequency measurement
TSTOP_LONG_S = 4.5e-9     # bisection and snapshot runs: longer settle, more periods
TSETTLE_LONG_S = 2.0e-9

STAGE_NODES = [f"s{k}_{s}" for k in range(4) for s in "pn"]
OUT_NODES = ["i_p", "i_n", "q_p", "q_n"]
# the AC-coupled varactor nodes inside each stage (slow: their DC settles
# through 20 kohm); the lane should start them from the snapshot too
VAR_NODES = [f"xs{k}.{n}_{s}" for k in range(4) for n in ("va", "vb") for s in "pn"]
WAVE_VECS = ([f"v(xring.{n})" for n in STAGE_NODES] + [f"v({n})" for n in OUT_NODES]
             + [f"v(xring.{n})" for n in VAR_NODES] + ["i(vsup)"])
WAVE_KEYS = STAGE_NODES + OUT_NODES + VAR_NODES + ["i_vdd"]


WIRE_PARAMS = {"xring": ("cwi", "cwq"), "xbias": ("cwvbn",)}
_SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def spice_farads(text: str) -> float:
    """A capacitance as circuits/lane.sp writes it (e.g. '5.7f', '1.2e-14'):
    farads. Raises on anything else (an expression, a unit letter other
    than f/p/n/u/m, a value not finite and positive)."""
    m = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", str(text).strip())
    if not m:
        raise BenchError(f"not a plain capacitance: {text!r}")
    v = float(m.group(1)) * _SPICE_SCALE[m.group(2)]
    if not (np.isfinite(v) and v > 0):
        raise BenchError(f"capacitance {text!r} is not positive")
    return v


def lane_wire_loads(text: str | None = None) -> dict:
    """The long nets' wire loads as circuits/lane.sp gives them, from the
    instance parameters of xring (cwi, cwq: the I and Q routes, phbuf's
    output load) and xbias (cwvbn: the tail-bias route): {name: text as
    written}. Every bench that holds the ring or the bias cell sets the same
    (docs/floorplan.md). Raises when an instance or a parameter is missing
    or its value is not a plain capacitance."""
    return _lane_instance_loads(WIRE_PARAMS, text)


def lane_loop_wire_load(text: str | None = None) -> str:
    """The loop nodes' route load as circuits/lane.sp gives it: xlpf's
    instance parameter cwvc (each of vc_p, vc_n; the filter is the leaf that
    holds them), as written. Every bench that holds the filter sets the
    same. Raises as lane_wire_loads does."""
    return _lane_instance_loads({"xlpf": ("cwvc",)}, text)["cwvc"]


def _lane_instance_loads(params: dict, text: str | None) -> dict:
    """{name: value as written} of PARAMS {instance: (name, ...)} on
    circuits/lane.sp's instances; each must be a plain capacitance."""
    from benches import mismatch as mm
    text = text if text is not None else (ROOT / "circuits" / "lane.sp").read_text()
    subs = mm.subckts(text)
    if "lane" not in subs:
        raise BenchError("circuits/lane.sp has no .subckt lane")
    out = {}
    for inst, names in params.items():
        hits = [ln.split() for ln in subs["lane"][1] if ln.split()[0].lower() == inst]
        if len(hits) != 1:
            raise BenchError(f"circuits/lane.sp: {len(hits)} instances named {inst}")
        given = dict(tok.split("=", 1) for tok in hits[0] if "=" in tok)
        given = {k.lower(): v for k, v in given.items()}
        for n in names:
            if n not in given:
                raise BenchError(f"circuits/lane.sp: {inst} sets no {n}")
            spice_farads(given[n])
            out[n] = given[n]
    return out


def band_bits(band: int) -> list[int]:
    """band3..band0 of BAND (0..15), MSB first."""
    if not 0 <= band < BANDS:
        raise BenchError(f"band {band} outside 0..{BANDS - 1}")
    return [(band >> k) & 1 for k in (3, 2, 1, 0)]


DECK_PATH = ROOT / "benches" / "decks" / "ring.sp"
DECK_POINTS = 6           # the deck's point slots (vctrl0..5, vcm0..5)
_PARAM_BLOCK = re.compile(r"^\* ---- parameters\n(.*?)^\* ---- end of parameters\n", re.M | re.S)
_PARAM_LINE = re.compile(r"^\.param (\w+)=(\S+)$")
_BIAS_ALTER = re.compile(r"^alter n\.xbias\.(\w+) delvtrand=(\S+)$", re.M)


def bias_devices() -> list:
    """The bias cell's transistors (lower case, as ngspice names them below
    xbias.), from the leaf cells the ring deck holds (leaf_netlist_text:
    $SIGNOFF_NETLIST under signoff): the devices its alter lines must cover,
    one each. Raises when the cell is missing or holds none."""
    from benches import mismatch as mm
    subs = mm.subckts(leaf_netlist_text())
    if "bias" not in subs:
        raise BenchError("the leaf cells hold no .subckt bias")
    devs = [ln.split()[0].lower() for ln in subs["bias"][1] if ln[:1] in "Nn"]
    if not devs:
        raise BenchError("the bias cell holds no transistor")
    return devs


def deck_params(text: str | None = None) -> dict:
    """{name: value as written} of the deck's parameter block (benches/decks/
    ring.sp, one `.param name=value` a line between '* ---- parameters' and
    '* ---- end of parameters'). Raises when the block is missing, holds
    another kind of line or names a parameter twice."""
    text = DECK_PATH.read_text() if text is None else text
    m = _PARAM_BLOCK.search(text)
    if not m:
        raise BenchError(f"{DECK_PATH}: no parameter block")
    out = {}
    for ln in m.group(1).splitlines():
        pm = _PARAM_LINE.match(ln.strip())
        if not pm:
            raise BenchError(f"ring deck: not a '.param name=value' line in its block: {ln!r}")
        if pm.group(1) in out:
            raise BenchError(f"ring deck: parameter {pm.group(1)} set twice")
        out[pm.group(1)] = pm.group(2)
    return out


def _num(name: str, text: str) -> float:
    """A deck parameter's plain number (a SPICE scale letter allowed)."""
    m = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumk]?)", text, re.I)
    if not m:
        raise BenchError(f"ring deck: {name}={text!r} is not a plain number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
    return float(m.group(1)) * scale[m.group(2).lower()]


def set_deck(values: dict, text: str | None = None, bias_dvt: dict | None = None) -> str:
    """The deck with the parameters in VALUES (name -> number or text) set
    in its block and the bias mirror's threshold offsets BIAS_DVT ({device
    below xbias.: V}, each of the bias cell's devices 0 when not given) in
    its alter lines; every other line as written. Raises on a name the block
    does not hold, a number that is not finite, a device the bias cell does
    not hold, or alter lines that are not one for each of its devices."""
    text = DECK_PATH.read_text() if text is None else text
    have = deck_params(text)
    unknown = sorted(set(values) - set(have))
    if unknown:
        raise BenchError(f"ring deck has no parameter {unknown}")
    lines = []
    m = _PARAM_BLOCK.search(text)
    for ln in m.group(1).splitlines():
        name = _PARAM_LINE.match(ln.strip()).group(1)
        if name in values:
            v = values[name]
            if not isinstance(v, str):
                if not np.isfinite(float(v)):
                    raise BenchError(f"ring deck: {name} = {v!r}")
                v = f"{float(v):.10g}"
            ln = f".param {name}={v}"
        lines.append(ln)
    text = text[:m.start(1)] + "\n".join(lines) + "\n" + text[m.end(1):]
    devs = bias_devices()
    found = [m.group(1).lower() for m in _BIAS_ALTER.finditer(text)]
    if sorted(found) != sorted(devs):
        raise BenchError(f"ring deck: its bias alter lines {found} are not one for each of "
                         f"the bias cell's devices {devs}")
    dvt = {} if bias_dvt is None else {str(k).lower(): float(v) for k, v in bias_dvt.items()}
    unknown = sorted(set(dvt) - set(devs))
    if unknown:
        raise BenchError(f"ring deck: the bias cell has no device {unknown}")
    if not all(np.isfinite(v) for v in dvt.values()):
        raise BenchError("ring deck: a bias offset that is not finite")
    return _BIAS_ALTER.sub(lambda m: f"alter n.xbias.{m.group(1)} delvtrand="
                           f"{dvt.get(m.group(1).lower(), 0.0):.6g}", text)


def bias_offset_of(alter: str) -> dict:
    """The bias mirror's threshold offsets ({device below xbias.: V}) from
    ALTER, a draw's .control lines as characterize.alter_for gives them for
    the bias cell ({} when empty). The ring deck holds the bias cell's
    devices as its only drawn ones: a line for any other device, a device
    given twice, or anything but an alter line raises."""
    out = {}
    devs = set(bias_devices())
    for ln in alter.splitlines():
        s = ln.strip()
        if not s:
            continue
        m = _BIAS_ALTER.match(s)
        if not m or m.group(1).lower() not in devs:
            raise BenchError(f"the ring deck takes the bias cell's draw only, not {s!r}")
        d = m.group(1).lower()
        if d in out:
            raise BenchError(f"the bias cell's draw gives {d} twice")
        out[d] = _num("delvtrand", m.group(2))
    return out


_ = deck_params()                               # the deck is there and well formed
R_SRC_OHM = _num("rsrc", _["rsrc"])             # source impedance of the vc drivers and band bits
C_LF_F = _num("clf", _["clf"])                  # loop filter capacitance, floating vc_p - vc_n
C_VC_F = _num("cvc", _["cvc"])                  # charge-pump output capacitance, each vc node to vss


def _deck(c: dict, band: int, vctrls, tstop: float, title: str,
          vm: float | None = None, state: dict | None = None, vcms=None,
          bandstep: bool = False, alter: str = "") -> str:
    """The ring bench deck (benches/decks/ring.sp) with its parameters set:
    BAND, the points VCTRLS (with common modes VCMS, default vdd/2), TSTOP,
    the kick's rest level VM (None: an operating-point deck), or STATE (ring
    node -> V, names inside the ring, as ring_ic gives them: every point
    started from a running ring instead of the kick), BANDSTEP (the band
    code stepped 0..15 on band_schedule instead of BAND), ALTER (a block
    record's mismatch draw on the bias cell's diode cells, the lane's path),
    the lane's long-net wire loads (lane_wire_loads) and the time step.
    TITLE goes on its first line."""
    vdd = c["vdd"]
    vs = [float(v) for v in vctrls]
    vcms = [vdd / 2] * len(vs) if vcms is None else [float(x) for x in vcms]
    if len(vcms) != len(vs):
        raise BenchError("one common mode a vctrl point")
    if not 1 <= len(vs) <= DECK_POINTS:
        raise BenchError(f"the ring deck takes 1..{DECK_POINTS} points, not {len(vs)}")
    band_bits(band)
    if bandstep and band != 0:
        raise BenchError("a band-stepped deck starts at band 0")
    values = {"band": band, "bandstep": int(bandstep), "npts": len(vs), "tstep": TSTEP_S,
              "tstop": tstop, "oponly": int(vm is None),
              "tband0": BAND_START_S, "tbandstep": BAND_STEP_S, "tbedge": EDGE_BAND_S}
    values.update(lane_wire_loads())
    for k, (v, cm_v) in enumerate(zip(vs, vcms)):
        values[f"vctrl{k}"], values[f"vcm{k}"] = v, cm_v
    if vm is not None:
        values["vm"] = vm
    if state is not None:
        missing = [k for k in STAGE_NODES + VAR_NODES if k not in state]
        if missing:
            raise BenchError(f"ring start state lacks {missing[:4]}")
        for k in STAGE_NODES + VAR_NODES:
            values["ic_" + k.replace(".", "_")] = float(state[k])
    text = set_deck(values, bias_dvt=bias_offset_of(alter))
    return f"* ring bench: {title}\n" + text


def _run(c: dict, deck: str, folder: Path, name: str) -> str:
    """Run a ring deck in FOLDER with its two includes written beside it:
    ring_corner.inc (the corner: signoff's header or the same lines) and
    ring_cells.inc (the leaf cells, $SIGNOFF_NETLIST under signoff, and the
    composite ring)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ring_corner.inc").write_text(header_text(c))
    (folder / "ring_cells.inc").write_text(leaf_netlist_text() + "\n"
                                           + composite_includes(["ring"]))
    return run_ngspice(deck, folder, name)


def _waves(path: Path) -> dict:
    """One wrdata file (wr_singlescale, wr_vecnames) as a dict of arrays."""
    if not path.exists():
        raise BenchError(f"missing waveform file {path}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 1 + len(WAVE_KEYS):
        raise BenchError(f"{path}: {data.shape[1]} columns, expected {1 + len(WAVE_KEYS)}")
    out = {"t": data[:, 0]}
    out.update({k: data[:, j + 1] for j, k in enumerate(WAVE_KEYS)})
    return out


def rising_crossings(t, v) -> np.ndarray:
    """Times where V rises through zero, linearly interpolated. Raises on a
    garbled input (lengths differ, NaN, time not increasing)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise BenchError("rising_crossings: t and v must be equal 1-D arrays of 3+ samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise BenchError("rising_crossings: NaN or non-increasing time")
    k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def frequency_hz(t, v, t_from: float, min_periods: int = 2) -> float:
    """Mean frequency of V (a differential clock) from its rising zero
    crossings after T_FROM: (n - 1) / (last - first). Raises when fewer than
    MIN_PERIODS periods are seen (the ring did not start) or when the period
    drifts by more than 1 % between the first and last third."""
    tc = rising_crossings(t, v)
    tc = tc[tc >= t_from]
    if tc.size < min_periods + 1:
        raise BenchError(f"only {max(tc.size - 1, 0)} periods after {t_from:g} s: "
                         "the ring did not oscillate")
    per = np.diff(tc)
    n3 = max(per.size // 3, 1)
    if abs(per[:n3].mean() - per[-n3:].mean()) > 0.01 * per.mean():
        raise BenchError("ring period still drifting: "
                         f"{per[:n3].mean():.4g} s then {per[-n3:].mean():.4g} s")
    return (tc.size - 1) / (tc[-1] - tc[0])


def _point(w: dict, t_from: float, f_hz: float | None = None) -> dict:
    """Figures of one transient: frequency (F_HZ when the caller measured
    it, else frequency_hz), current, output swing/CM, I/Q phase."""
    t = w["t"]
    f = frequency_hz(t, w["i_p"] - w["i_n"], t_from) if f_hz is None else float(f_hz)
    sel = t >= t_from
    tc_i = rising_crossings(t, w["i_p"] - w["i_n"])
    tc_q = rising_crossings(t, w["q_p"] - w["q_n"])
    tc_i = tc_i[tc_i >= t_from]
    lag = []
    for ti in tc_i[:-1]:
        after = tc_q[tc_q > ti]
        if after.size:
            lag.append(((after[0] - ti) * f) % 1.0)
    if not lag:
        raise BenchError("no Q crossing after an I crossing")
    ts = t[sel]
    iv = w["i_vdd"][sel]
    cur = -float(np.sum(0.5 * (iv[1:] + iv[:-1]) * np.diff(ts))) / (ts[-1] - ts[0])
    ip, qp = w["i_p"][sel], w["q_p"][sel]
    return {"f_hz": f, "current_a": cur,
            "i_swing_v": ip.max() - ip.min(), "i_cm_v": 0.5 * (ip.max() + ip.min()),
            "q_swing_v": qp.max() - qp.min(),
            "ring_swing_v": w["s0_p"][sel].max() - w["s0_p"][sel].min(),
            "iq_phase_deg": 360.0 * float(np.median(lag))}


_VM_CACHE: dict = {}


def rest_level(c: dict, folder: Path, alter: str = "") -> float:
    """The ring's stage outputs at rest (operating point, band 8, vctrl 0):
    the level the start-up kick holds them at. One short ngspice run a
    corner (kept for this process only)."""
    key = (c["name"], c["wscale"], c["rscale"], c["vdd"], alter)
    if key not in _VM_CACHE:
        log = _run(c, _deck(c, 8, [0.0], TSTOP_S, "rest level", alter=alter), folder / "rest",
                   "rest")
        vp, vn = meas(log, "v(xring.s0_p)"), meas(log, "v(xring.s0_n)")
        if abs(vp - vn) > 0.02:
            raise BenchError(f"ring at rest is not balanced: {vp:.3f} / {vn:.3f} V")
        _VM_CACHE[key] = 0.5 * (vp + vn)
    return _VM_CACHE[key]


def _run_points(c: dict, band: int, vctrls, folder: Path, name: str,
                tstop: float, tsettle: float) -> list[dict]:
    sub = folder / name
    vm = rest_level(c, folder)
    _run(c, _deck(c, band, list(vctrls), tstop, f"band {band} {name}", vm), sub, name)
    return [_point(_waves(sub / f"wave{j}.txt"), tsettle) for j in range(len(vctrls))]


def frequency_at(c: dict, band: int, vctrl: float, folder: Path, name: str) -> float:
    """The ring's frequency (Hz) in BAND at VCTRL: one short transient
    (the sweep's length), for a search that holds the loop voltage, as the
    logic's band search does."""
    return _run_points(c, band, [vctrl], folder, name, TSTOP_S, TSETTLE_S)[0]["f_hz"]


# ---- the band table in one transient, and points started from a running ring
BAND_START_S = _num("tband0", _["tband0"])       # start-up from the kick in the first band
BAND_STEP_S = _num("tbandstep", _["tbandstep"])  # each band held this long ...
BAND_SETTLE_S = 0.1e-9    # ... and measured after this (a period or more at 2.0-6 GHz;
                          # the ring settles within a period of a band step)
STATE_SETTLE_S = 0.2e-9   # a point started from a running ring: settle ...
STATE_MEASURE_S = 0.8e-9  # ... then measure (two whole periods down to 3.2 GHz)
EDGE_BAND_S = _num("tbedge", _["tbedge"])        # band code edges (the deck's PULSE ramps)


def band_schedule(n_bands: int = BANDS):
    """(start, stop) of each band's hold in the band-stepping transient,
    band 0 first."""
    return [(BAND_START_S * (k > 0) + k * BAND_STEP_S, BAND_START_S + (k + 1) * BAND_STEP_S)
            for k in range(n_bands)]


def band_pwl(vdd: float, n_bands: int = BANDS) -> list[str]:
    """PWL texts of band3..band0 that step the code 0, 1, .. N_BANDS-1 on
    band_schedule, CMOS levels, EDGE_BAND_S edges."""
    sched = band_schedule(n_bands)
    out = []
    for bit in (3, 2, 1, 0):
        pts = [(0.0, vdd * ((0 >> bit) & 1))]
        for k in range(1, n_bands):
            a, b = (k - 1 >> bit) & 1, (k >> bit) & 1
            if a != b:
                t = sched[k][0]
                pts += [(t - EDGE_BAND_S / 2, vdd * a), (t + EDGE_BAND_S / 2, vdd * b)]
        pts.append((sched[-1][1], vdd * (((n_bands - 1) >> bit) & 1)))
        out.append(" ".join(f"{t:.6g} {v:.6g}" for t, v in pts))
    return out


def segment_frequency_hz(t, v, t_from: float, t_to: float, min_periods: int = 2) -> float:
    """Mean frequency of V from its zero crossings (both ways) inside
    [T_FROM, T_TO], over the largest even number m of half periods (whole
    periods, so the duty cycle does not bias it): (m / 2) / (last - first).
    Raises when fewer than MIN_PERIODS periods are inside (the ring did not
    run) or the first and the last whole period differ by more than 1 %
    (still settling)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    up = rising_crossings(t, v)
    dn = rising_crossings(t, -v)
    tc = np.sort(np.concatenate([up, dn]))
    tc = tc[(tc >= t_from) & (tc <= t_to)]
    m = (tc.size - 1) // 2 * 2
    if m < 2 * min_periods:
        raise BenchError(f"only {m / 2:g} periods in {t_from:g}..{t_to:g} s")
    tc = tc[:m + 1]
    first, last = tc[2] - tc[0], tc[m] - tc[m - 2]
    if abs(last - first) > 0.01 * (tc[m] - tc[0]) / (m / 2):
        raise BenchError(f"ring period still moving in {t_from:g}..{t_to:g} s: "
                         f"{first:.4g} s then {last:.4g} s")
    return (m / 2) / (tc[m] - tc[0])


def state_at(w: dict, t_s: float) -> dict:
    """The ring's node voltages (STAGE_NODES, OUT_NODES, VAR_NODES) at T_S
    in the waves W: a start state for points_from_state."""
    return {k: float(np.interp(t_s, w["t"], w[k])) for k in STAGE_NODES + OUT_NODES + VAR_NODES}


def stepped_segments(w: dict, sched=None) -> tuple[list, list]:
    """Every band's frequency and end state from the waves W of a transient
    that steps the band code on SCHED (band_schedule()): band 0 measured from
    BAND_START_S after the kick, every later band from BAND_SETTLE_S after
    its step, to the end of its hold (whole periods, one at least); the state
    is the ring EDGE_BAND_S before the next step. Returns (f_hz, states).
    Raises, naming the band, when a hold holds no whole period."""
    sched = band_schedule() if sched is None else sched
    if w["t"][-1] < sched[-1][1] - EDGE_BAND_S:
        raise BenchError(f"band-stepped waves end at {w['t'][-1]:g} s, before the last "
                         f"band's hold ends at {sched[-1][1]:g} s")
    f, states = [], []
    for k, (a, b) in enumerate(sched):
        try:
            t_from = a + BAND_SETTLE_S if k else BAND_START_S
            f.append(segment_frequency_hz(w["t"], w["i_p"] - w["i_n"], t_from, b, min_periods=1))
        except BenchError as exc:
            raise BenchError(f"band {k}: {exc}") from exc
        states.append(state_at(w, b - EDGE_BAND_S))
    return f, states


def band_step_table(c: dict, folder: Path, vctrl: float = 0.0, alter: str = "") -> dict:
    """Every band's frequency at VCTRL (common mode vdd/2) from one transient
    that steps the band code 0..15 (band_schedule), the ring started once
    from the kick. Returns {'vctrl_v', 'f_hz': [16], 'state': [16 start
    states, each band's ring at the end of its hold]}."""
    sub = folder / "bandstep"
    vm = rest_level(c, folder, alter)
    sched = band_schedule()
    deck = _deck(c, 0, [vctrl], sched[-1][1], "band code stepped 0..15", vm,
                 bandstep=True, alter=alter)
    _run(c, deck, sub, "bandstep")
    f, states = stepped_segments(_waves(sub / "wave0.txt"), sched)
    return {"vctrl_v": float(vctrl), "f_hz": f, "state": states}


def points_from_state(c: dict, band: int, points, folder: Path, name: str, state: dict,
                      settle_s: float = STATE_SETTLE_S, measure_s: float = STATE_MEASURE_S,
                      alter: str = "") -> list[dict]:
    """The ring in BAND at each (vctrl, common mode) of POINTS, one ngspice
    process, each point's transient started from STATE (a running ring:
    band_step_table's or a snapshot's) and measured after SETTLE_S for
    MEASURE_S. Returns _point's figures for each point, plus 'wave' (the
    waveform file)."""
    pts = [(float(v), float(m)) for v, m in points]
    if not pts:
        raise BenchError("points_from_state: no points")
    sub = folder / name
    tstop = settle_s + measure_s
    deck = _deck(c, band, [p[0] for p in pts], tstop, f"band {band} {name}", vm=0.0,
                 state=state, vcms=[p[1] for p in pts], alter=alter)
    _run(c, deck, sub, name)
    out = []
    for j in range(len(pts)):
        w = _waves(sub / f"wave{j}.txt")
        try:
            f = segment_frequency_hz(w["t"], w["i_p"] - w["i_n"], settle_s, tstop,
                                     min_periods=2)
        except BenchError as exc:
            raise BenchError(f"band {band} point {pts[j]}: {exc}") from exc
        pt = _point(w, settle_s, f_hz=f)
        pt["wave"] = sub / f"wave{j}.txt"
        pt["vctrl_v"], pt["vcm_v"] = pts[j]
        out.append(pt)
    return out


def sweep_bands(c: dict, folder: Path, jobs: int | None = None) -> list[dict]:
    """Frequency against vctrl for every band at corner C, each band from
    its own kicked runs (the command uses stepped_band_table instead: at tt
    these runs cost 485 CPU s, the two stepped transients 106, and their
    +0.2 V points read up to 0.4 % high from the start-up;
    docs/notes/ring-bench-cost.md, docs/notes/ring-headroom-start-up.md).

    One ngspice process a band (its .control loop steps vctrl over
    VCTRL_POINTS_V), JOBS at once (default env USLOCK_JOBS or 1). Returns a
    list indexed by band of {'band', 'vctrl_v': [...], 'f_hz': [...],
    'points': [per-point dicts], 'fmin_hz', 'fmax_hz'}. Raises BenchError
    when any simulation or measurement fails."""
    jobs = jobs or cm_jobs(1)
    rest_level(c, folder)

    def one(band):
        pts = _run_points(c, band, VCTRL_POINTS_V, folder, f"band{band:02d}",
                          TSTOP_S, TSETTLE_S)
        f = [p["f_hz"] for p in pts]
        return {"band": band, "vctrl_v": list(VCTRL_POINTS_V), "f_hz": f, "points": pts,
                "fmin_hz": min(f), "fmax_hz": max(f)}

    with Pool(jobs) as ex:
        futs = [ex.submit(one, b) for b in range(BANDS)]
        rows, errors = [], []
        for fu in futs:
            try:
                rows.append(fu.result())
            except BenchError as exc:
                errors.append(str(exc))
    if errors:
        raise BenchError(f"{len(errors)} band(s) failed: " + " | ".join(errors[:4]))
    return rows


def headroom_pct(fmin_hz: float, fmax_hz: float, f_hz: float = F_TARGET_HZ):
    """(below, above) in % of F_HZ: how far FMIN lies below and FMAX above."""
    return (f_hz - fmin_hz) / f_hz * 100.0, (fmax_hz - f_hz) / f_hz * 100.0


def choose_band(table: list[dict]) -> tuple[int, float, float]:
    """The band that holds 4 GHz best: largest min(below, above) headroom
    over the vctrl range. Returns (band, below_pct, above_pct). Raises on
    an empty table."""
    if not table:
        raise BenchError("choose_band: empty band table")
    best = None
    for row in table:
        below, above = headroom_pct(row["fmin_hz"], row["fmax_hz"])
        score = min(below, above)
        if best is None or score > best[0]:
            best = (score, row["band"], below, above)
    return best[1], best[2], best[3]


# ---- the command's table: band-stepping transients at the range's ends, then
# the chosen band's own tuning curve
TABLE_VCTRL_V = (VCTRL_MIN_V, VCTRL_MAX_V)    # the loop voltage's range, its two ends
TUNE_VCTRL_V = (-0.2, -0.1, 0.0, 0.1, 0.2)    # the chosen band's tuning points (V)
TIE_PCT = 0.5     # every band whose stepped-table score lies this near the best is tuned
AGREE_PCT = 0.5   # largest |tuning curve / stepped table - 1| at the range's ends (%)


def table_from_columns(vctrls, cols) -> list[dict]:
    """The band table from one (f_hz, states) column a vctrl of VCTRLS (as
    stepped_segments gives them): a list indexed by band of {'band',
    'vctrl_v', 'f_hz', 'state' (one start state a vctrl), 'fmin_hz',
    'fmax_hz'}. Raises on a column of another length than BANDS, a
    frequency that is not finite and positive, or a count of columns other
    than that of VCTRLS."""
    vs = [float(v) for v in vctrls]
    if not vs or len(cols) != len(vs):
        raise BenchError(f"band table: {len(cols)} columns for {len(vs)} vctrl points")
    for v, (f, st) in zip(vs, cols):
        f = np.asarray(f, float)
        if f.shape != (BANDS,) or len(st) != BANDS:
            raise BenchError(f"band table at vctrl {v:+.3f} V: {f.size} bands, not {BANDS}")
        if not (np.all(np.isfinite(f)) and np.all(f > 0)):
            raise BenchError(f"band table at vctrl {v:+.3f} V: garbled frequencies {f.tolist()}")
    rows = []
    for b in range(BANDS):
        f = [float(col[0][b]) for col in cols]
        rows.append({"band": b, "vctrl_v": list(vs), "f_hz": f,
                     "state": [col[1][b] for col in cols],
                     "fmin_hz": min(f), "fmax_hz": max(f)})
    return rows


def stepped_band_table(c: dict, folder: Path, vctrls=TABLE_VCTRL_V) -> list[dict]:
    """Every band at each vctrl of VCTRLS (common mode vdd/2): one transient
    a vctrl that steps the band code 0..15 (band_schedule, the ring started
    once from the kick), all in one ngspice process. Returns
    table_from_columns' table (each band's state: its running ring at the end
    of its hold, a vctrl)."""
    vs = [float(v) for v in vctrls]
    if not vs:
        raise BenchError("stepped_band_table: no vctrl points")
    sub = folder / "bandtable"
    vm = rest_level(c, folder)
    sched = band_schedule()
    deck = _deck(c, 0, vs, sched[-1][1], "band code stepped 0..15 at each vctrl", vm,
                 bandstep=True)
    _run(c, deck, sub, "bandtable")
    cols = []
    for j, v in enumerate(vs):
        try:
            cols.append(stepped_segments(_waves(sub / f"wave{j}.txt"), sched))
        except BenchError as exc:
            raise BenchError(f"band table at vctrl {v:+.3f} V: {exc}") from exc
    return table_from_columns(vs, cols)


def nearest_state_index(row_vctrls, v: float) -> int:
    """Index of the vctrl in ROW_VCTRLS nearest V (the first on a tie)."""
    vs = np.asarray(row_vctrls, float)
    if vs.size == 0:
        raise BenchError("nearest_state_index: no vctrl points")
    return int(np.argmin(np.abs(vs - float(v))))


def tuning_row(c: dict, band: int, folder: Path, row: dict,
               vctrls=TUNE_VCTRL_V) -> dict:
    """BAND's tuning curve at VCTRLS (common mode vdd/2), each point started
    from the band's running ring in ROW (a stepped_band_table row) at the
    vctrl nearest it (points_from_state: STATE_SETTLE_S, then
    STATE_MEASURE_S measured), one ngspice process a start state. Returns
    {'band', 'vctrl_v', 'f_hz', 'points', 'fmin_hz', 'fmax_hz'}, the points
    in the order of VCTRLS."""
    vs = [float(v) for v in vctrls]
    if len(vs) < 2:
        raise BenchError("tuning_row: fewer than two vctrl points")
    groups: dict = {}
    for j, v in enumerate(vs):
        groups.setdefault(nearest_state_index(row["vctrl_v"], v), []).append(j)
    pts: list = [None] * len(vs)
    for k, js in sorted(groups.items()):
        got = points_from_state(c, band, [(vs[j], c["vdd"] / 2) for j in js], folder,
                                f"tune{band:02d}_{k}", row["state"][k])
        for j, p in zip(js, got):
            pts[j] = p
    f = [float(p["f_hz"]) for p in pts]
    return {"band": band, "vctrl_v": vs, "f_hz": f, "points": pts,
            "fmin_hz": min(f), "fmax_hz": max(f)}


def agreement_pct(table_row: dict, tune_row: dict, tol_pct: float = AGREE_PCT) -> float:
    """The largest |f_tune / f_table - 1| (%) over the vctrl points that the
    stepped table's row and the tuning curve share (to 1 uV). Raises when
    they share none or it exceeds TOL_PCT (the stepped table would not be
    a sure guide to the band)."""
    worst, seen = 0.0, 0
    for v, ft in zip(table_row["vctrl_v"], table_row["f_hz"]):
        for vt, fu in zip(tune_row["vctrl_v"], tune_row["f_hz"]):
            if abs(v - vt) < 1e-6:
                worst = max(worst, abs(fu / ft - 1) * 100.0)
                seen += 1
    if not seen:
        raise BenchError("agreement_pct: the table and the tuning curve share no vctrl point")
    if worst > tol_pct:
        raise BenchError(f"band {tune_row['band']}: the tuning curve and the band-stepped "
                         f"table differ by {worst:.3f} % (> {tol_pct:g} %)")
    return worst


def candidate_bands(table: list[dict], tie_pct: float = TIE_PCT) -> list[int]:
    """The band that holds 4 GHz best on TABLE (choose_band's score,
    min(below, above) headroom) and every band whose score lies within
    TIE_PCT of it, best first. Raises on an empty table."""
    if not table:
        raise BenchError("candidate_bands: empty band table")
    scored = []
    for row in table:
        below, above = headroom_pct(row["fmin_hz"], row["fmax_hz"])
        scored.append((min(below, above), row["band"]))
    best = max(s for s, _ in scored)
    return [b for s, b in sorted(scored, key=lambda x: -x[0]) if s >= best - tie_pct]


def target_inside(fs, f_target: float = F_TARGET_HZ) -> bool:
    """True when F_TARGET lies between the lowest and the highest frequency
    of the tuning curve FS (Hz; ends included). Raises on an empty or
    non-finite curve."""
    fs = np.asarray(fs, float)
    if fs.ndim != 1 or fs.size < 2 or not np.all(np.isfinite(fs)) or np.any(fs <= 0):
        raise BenchError("target_inside: fs must be a finite 1-D array of 2+ positive frequencies")
    return bool(fs.min() <= f_target <= fs.max())


def tuning_bracket(vs, fs, f_target: float = F_TARGET_HZ):
    """((v_a, f_a), (v_b, f_b), guess): the first two neighbouring tuning
    points around F_TARGET and a quadratic estimate of its vctrl through the
    three points nearest the bracket's middle (the bracket's midpoint when
    the estimate falls outside). Raises when F_TARGET is outside the curve
    or the input is garbled."""
    vs = np.asarray(vs, float)
    fs = np.asarray(fs, float)
    if vs.ndim != 1 or vs.shape != fs.shape or vs.size < 2 or not (
            np.all(np.isfinite(vs)) and np.all(np.isfinite(fs))):
        raise BenchError("tuning_bracket: vs and fs must be equal finite 1-D arrays of 2+ points")
    for j in range(vs.size - 1):
        if (fs[j] - f_target) * (fs[j + 1] - f_target) <= 0 and fs[j] != fs[j + 1]:
            mid = 0.5 * (vs[j] + vs[j + 1])
            guess = mid
            near = np.argsort(np.abs(vs - mid), kind="stable")[:3]
            if near.size == 3:
                g = float(np.polyval(np.polyfit(fs[near], vs[near], 2), f_target))
                if min(vs[j], vs[j + 1]) < g < max(vs[j], vs[j + 1]):
                    guess = g
            return (float(vs[j]), float(fs[j])), (float(vs[j + 1]), float(fs[j + 1])), guess
    raise BenchError(f"{f_target:g} Hz is outside the tuning curve {fs.tolist()}")


BISECT_POINTS: list = []   # (vctrl_v, f_hz) of the last bisect_vctrl, in order


def kvco_local(points=None) -> float:
    """Kvco (Hz/V) at 4 GHz from the two bisection points nearest 4 GHz
    (BISECT_POINTS by default)."""
    pts = sorted(points if points is not None else BISECT_POINTS,
                 key=lambda p: abs(p[1] - F_TARGET_HZ))
    if len(pts) < 2 or pts[0][0] == pts[1][0]:
        raise BenchError("kvco_local: fewer than two distinct points")
    (v0, f0), (v1, f1) = pts[0], pts[1]
    return (f1 - f0) / (v1 - v0)


BISECT_SETTLE_S = 0.5e-9   # bisection from a running state: settle, then ...
BISECT_MEASURE_S = 1.0e-9  # ... measure four periods
BISECT_LAST: dict = {}     # the last bisection point: 'wave' (its waveform file), 'f_hz', 'vctrl_v'


def bisect_vctrl(c: dict, band: int, folder: Path, tol: float = 2e-4,
                 table: list[dict] | None = None, max_steps: int = 12,
                 bracket: tuple | None = None, state: dict | None = None,
                 guess: float | None = None, alter: str = "") -> float:
    """The vctrl (V) in BAND at which the ring runs at 4 GHz within TOL
    (relative), by regula falsi (Illinois) on longer transients.

    BRACKET ((v_a, f_a), (v_b, f_b)), when given, is a bracket already
    measured (the tuning curve's two points around 4 GHz): no run repeats
    them, and the first try is its interpolation. Else it starts from the
    band's sweep in TABLE when given, or from the ends of the vctrl range.
    STATE (a running ring, e.g. the tuning curve's) starts every try from
    that state (BISECT_SETTLE_S, then BISECT_MEASURE_S measured) instead of
    the kick (TSETTLE_LONG_S of TSTOP_LONG_S; ALTER only with STATE: the
    state-started decks carry it). The last try's waveform is
    kept in BISECT_LAST for snapshot_from_wave. GUESS (inside the bracket,
    e.g. from a fit of the tuning curve) is the first try instead of the
    chord. Raises when 4 GHz is outside the bracket or it does not
    converge."""
    BISECT_POINTS.clear()
    BISECT_LAST.clear()
    if alter and state is None:
        raise BenchError("bisect_vctrl: mismatch lines need a state start")

    def f_at(v, k):
        if state is None:
            sub = folder / f"bisect{k:02d}"
            pt = _run_points(c, band, [v], folder, f"bisect{k:02d}", TSTOP_LONG_S,
                             TSETTLE_LONG_S)[0]
            wave, t_from = sub / "wave0.txt", TSETTLE_LONG_S
        else:
            pt = points_from_state(c, band, [(v, c["vdd"] / 2)], folder, f"bisect{k:02d}",
                                   state, BISECT_SETTLE_S, BISECT_MEASURE_S, alter)[0]
            wave, t_from = pt["wave"], BISECT_SETTLE_S
        BISECT_POINTS.append((v, pt["f_hz"]))
        BISECT_LAST.update(wave=wave, t_from=t_from, f_hz=pt["f_hz"], vctrl_v=v)
        return pt["f_hz"]

    if bracket is not None:
        (a, fa), (b, fb) = bracket
        fa, fb = fa - F_TARGET_HZ, fb - F_TARGET_HZ
        if fa * fb > 0:
            raise BenchError(f"4 GHz not between vctrl {a} and {b} V in band {band}")
        BISECT_POINTS.extend([(a, fa + F_TARGET_HZ), (b, fb + F_TARGET_HZ)])
        return _regula_falsi(f_at, a, fa, b, fb, tol, max_steps, band, guess=guess)
    if table is not None:
        row = table[band]
        vs, fs = row["vctrl_v"], row["f_hz"]
        lo = hi = None
        for j in range(len(vs) - 1):
            if (fs[j] - F_TARGET_HZ) * (fs[j + 1] - F_TARGET_HZ) <= 0:
                lo, hi = j, j + 1
                break
        if lo is None:
            raise BenchError(f"4 GHz not inside band {band} on the sweep")
        a, b = vs[lo], vs[hi]
    else:
        a, b = VCTRL_MIN_V, VCTRL_MAX_V
    fa, fb = f_at(a, 0) - F_TARGET_HZ, f_at(b, 1) - F_TARGET_HZ
    if fa * fb > 0:
        raise BenchError(f"4 GHz not between vctrl {a} and {b} V in band {band}")
    return _regula_falsi(f_at, a, fa, b, fb, tol, max_steps, band, first=2)


def _regula_falsi(f_at, a, fa, b, fb, tol, max_steps, band, first=0, guess=None):
    """Illinois regula falsi on F_AT(v, k) - 4 GHz from the bracket (a, b);
    GUESS, when inside it, is the first try."""
    side = 0
    for k in range(first, first + max_steps):
        v = (a * fb - b * fa) / (fb - fa)
        if k == first and guess is not None and min(a, b) < guess < max(a, b):
            v = float(guess)
        fv = f_at(v, k) - F_TARGET_HZ
        if abs(fv) <= tol * F_TARGET_HZ:
            return v
        if fv * fb > 0:
            b, fb = v, fv
            if side == 1:
                fa /= 2
            side = 1
        else:
            a, fa = v, fv
            if side == -1:
                fb /= 2
            side = -1
    raise BenchError(f"vctrl bisection in band {band} did not converge in {max_steps} steps")


def ring_snapshot(c: dict, band: int, vctrl: float, folder: Path) -> dict:
    """One steady period of the ring at (BAND, VCTRL): runs a long transient
    and returns {'f_hz', 'period_s', 'phase': array 0..1 (0 = rising zero
    crossing of v(i_p) - v(i_n)), and for each node of STAGE_NODES,
    OUT_NODES and VAR_NODES (names inside the ring, e.g. 's0_p',
    'xs0.va_p', or 'i_p') its voltage over that phase}, plus 'point' (the
    figures of _point). Use ring_ic for .ic values at one phase."""
    sub = folder / "snapshot"
    vm = rest_level(c, folder)
    _run(c, _deck(c, band, [vctrl], TSTOP_LONG_S, "snapshot", vm), sub, "snapshot")
    w = _waves(sub / "wave0.txt")
    pt = _point(w, TSETTLE_LONG_S)
    tc = rising_crossings(w["t"], w["i_p"] - w["i_n"])
    t0, t1 = tc[-2], tc[-1]
    ph = np.linspace(0.0, 1.0, 201)
    out = {"f_hz": pt["f_hz"], "period_s": t1 - t0, "phase": ph, "point": pt}
    for k in STAGE_NODES + OUT_NODES + VAR_NODES:
        out[k] = np.interp(t0 + ph * (t1 - t0), w["t"], w[k])
    return out


def snapshot_from_wave(path: Path, t_from: float) -> dict:
    """ring_snapshot's dict from the waveform of a run already made (for
    instance BISECT_LAST['wave']): its last steady period, no new run."""
    w = _waves(Path(path))
    pt = _point(w, t_from)
    tc = rising_crossings(w["t"], w["i_p"] - w["i_n"])
    tc = tc[tc >= t_from]
    if tc.size < 2:
        raise BenchError(f"{path}: fewer than two I crossings after {t_from:g} s")
    t0, t1 = tc[-2], tc[-1]
    ph = np.linspace(0.0, 1.0, 201)
    out = {"f_hz": pt["f_hz"], "period_s": t1 - t0, "phase": ph, "point": pt}
    for k in STAGE_NODES + OUT_NODES + VAR_NODES:
        out[k] = np.interp(t0 + ph * (t1 - t0), w["t"], w[k])
    return out


def ring_ic(c: dict, band: int, vctrl: float, folder: Path, phase: float = 0.0,
            snapshot: dict | None = None) -> dict:
    """Node voltages of the running ring at PHASE (cycles after the rising
    zero crossing of the I output), for .ic lines of a lane deck: keys are
    the ring's internal names ('s0_p' .. 's3_n', 'xs0.va_p' ..) and 'i_p'..;
    a lane writes .ic v(xring.<key>)=value. Pass SNAPSHOT (from
    ring_snapshot) to avoid a new simulation."""
    snap = snapshot or ring_snapshot(c, band, vctrl, folder)
    p = phase % 1.0
    return {k: float(np.interp(p, snap["phase"], snap[k]))
            for k in STAGE_NODES + OUT_NODES + VAR_NODES}


# Simulator slot priority (benches/slots.py; benches/lane.py has the scale):
# the ring bench is short (about 100 CPU s) and the sign-off gives it 15
# minutes, so its runs go before the long benches' (lane, fd), which would
# otherwise hold every slot for its first quarter of an hour.
RING_PRIORITY = 45


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None, help="tt, slow or fast (default: SIGNOFF_* env, else tt)")
    args = ap.parse_args(argv)
    t_start = time.time()
    import benches.common as cm
    cm.BENCH_PRIORITY = RING_PRIORITY
    try:
        c = corner(args.corner)
        tag = f"{c['name']}_w{c['wscale']:g}"
        folder = run_dir(f"ring/{tag}")
        print(f"corner = {c['name']} process {c['process']} vdd {c['vdd']:g} temp {c['temp']:g} "
              f"rscale {c['rscale']:g} cscale {c['cscale']:g} wscale {c['wscale']:g}", flush=True)
        cpu0 = cpu_seconds()
        table = stepped_band_table(c, folder)
        cpu1 = cpu_seconds()
        print("band table (schematic, band code stepped): band, f at vctrl " +
              " ".join(f"{v:+.1f}" for v in TABLE_VCTRL_V) + " V in GHz; headroom below/above %")
        for row in table:
            below, above = headroom_pct(row["fmin_hz"], row["fmax_hz"])
            print(f"  band {row['band']:2d}: " + " ".join(f"{f / 1e9:6.3f}" for f in row["f_hz"])
                  + f"   {below:+6.1f} {above:+6.1f}")
        tuned = []
        for b in candidate_bands(table):
            trow = tuning_row(c, b, folder, table[b])
            dev = agreement_pct(table[b], trow)
            below, above = headroom_pct(trow["fmin_hz"], trow["fmax_hz"])
            print(f"tuning curve band {b} (schematic, from the running ring): " + ", ".join(
                f"{v:+.2f} V {f / 1e9:.4f} GHz" for v, f in zip(trow["vctrl_v"], trow["f_hz"]))
                + f"; headroom {below:.2f} / {above:.2f} %; ends {dev:.3f} % from the table",
                flush=True)
            tuned.append(trow)
        cpu2 = cpu_seconds()
        band, below, above = choose_band(tuned)
        trow = next(r for r in tuned if r["band"] == band)
        figure("band", band, "{:d}")
        figure("headroom_below_pct", below, "{:.3f}")
        figure("headroom_above_pct", above, "{:.3f}")
        if not target_inside(trow["f_hz"]):
            # no loop voltage gives 4 GHz: the headroom figures above say by
            # how much (negative on that side); nothing at 4 GHz can be measured
            print(f"# 4 GHz lies outside band {band}'s tuning curve "
                  f"({min(trow['f_hz']) / 1e9:.4f} .. {max(trow['f_hz']) / 1e9:.4f} GHz), the "
                  "best band of the table: no loop voltage gives it, so vctrl_4ghz_v, Kvco and "
                  "the ring's and phase buffers' figures at 4 GHz are not measured", flush=True)
            figure("cpu_s_table", cpu1 - cpu0, "{:.1f}")
            figure("cpu_s_tune", cpu2 - cpu1, "{:.1f}")
            figure("bench_time_s", time.time() - t_start, "{:.0f}")
            return 0
        a, b, guess = tuning_bracket(trow["vctrl_v"], trow["f_hz"])
        j = int(np.argmin(np.abs(np.asarray(trow["vctrl_v"]) - guess)))
        start = state_at(_waves(trow["points"][j]["wave"]),
                         STATE_SETTLE_S + STATE_MEASURE_S - 2e-12)
        vc = bisect_vctrl(c, band, folder, bracket=(a, b), state=start, guess=guess)
        snap = snapshot_from_wave(BISECT_LAST["wave"], BISECT_LAST["t_from"])
        pt = snap["point"]
        if abs(pt["f_hz"] / F_TARGET_HZ - 1) > 2e-4:
            raise BenchError(f"bisected ring at {pt['f_hz']:.6g} Hz over its last run, "
                             "not within 0.02 % of 4 GHz")
        cpu3 = cpu_seconds()
        figure("vctrl_4ghz_v", vc, "{:.5f}")
        figure("f_bisected_hz", pt["f_hz"], "{:.6e}")
        figure("kvco_hz_per_v", kvco_local(), "{:.4e}")
        figure("kvco_mean_hz_per_v", (trow["f_hz"][-1] - trow["f_hz"][0])
               / (trow["vctrl_v"][-1] - trow["vctrl_v"][0]), "{:.4e}")
        figure("ring_current_ua", pt["current_a"] * 1e6, "{:.1f}")
        figure("i_swing_v", pt["i_swing_v"], "{:.4f}")
        figure("i_cm_v", pt["i_cm_v"], "{:.4f}")
        figure("q_swing_v", pt["q_swing_v"], "{:.4f}")
        figure("ring_swing_v", pt["ring_swing_v"], "{:.4f}")
        figure("iq_phase_deg", pt["iq_phase_deg"], "{:.2f}")
        figure("bisect_tries", len(BISECT_POINTS) - 2, "{:d}")
        figure("cpu_s_table", cpu1 - cpu0, "{:.1f}")
        figure("cpu_s_tune", cpu2 - cpu1, "{:.1f}")
        figure("cpu_s_bisect", cpu3 - cpu2, "{:.1f}")
        figure("bench_time_s", time.time() - t_start, "{:.0f}")
    except BenchError as exc:
        print(f"ring bench failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Block bench `pump`: the two charge pumps of the lane (circuits/cp.sp as
circuits/lane.sp instances them: xcp_pll, xcp_fll) into the loop filter.

  python3 -m benches.pump --corner tt        (also slow, fast; --seeds N)

What is measured, for each pump (transistors, schematic):
- the output current with no pulse, enabled (idle_a) and disabled
  (en = 0, hold_a), at vctrl = v(vc_p) - v(vc_n) in VCTRL_POINTS_V;
- the current with up held on (up_a) and with dn held on (dn_a), at the
  same points (the record takes the value at vctrl = 0);
- the current is i = (i(vc_p) - i(vc_n))/2 into the filter, the sign of
  the design conventions: up raises vctrl (up_a > 0), dn lowers it
  (dn_a < 0), and an idle current > 0 raises vctrl.
Each point is one operating point (.control loop of `op`s) of one deck a
pump: the pump (its lane instance name, so benches/mismatch.py draws the
lane's offsets on it), its inputs held at their idle or pulsed level through
500 ohm (PLL: CML, vdd and vdd - 0.35 V, the Hogge detector's levels; FLL:
CMOS, vdd and 0, fd_logic's), its next stage (the filter, circuits/lpf.sp),
the bias cell fed 100 uA (1 Mohm Norton resistance), and a bench servo: two
voltage-controlled sources that hold vctrl at the point through 1 Mohm on
each loop node, referred to a floating node so that they carry a
differential current only. The servo's current is the pump's current; the
common mode is left to the circuit (its keeper window and CMFB), and
printed.

Mismatch: seed None is the nominal circuit; a seed draws one threshold
offset per logical device of the loop set (both pumps, the offset-current
DAC, the bias cell, the Hogge detector but its deciding latches and the
phbuf that clocks it, the lane's paths: loop_groups; benches/mismatch.py,
sigma = the corner's vtsigma); a pump's deck applies its pump's and the bias cell's
offsets with `alter` and reads them back from ngspice.

Prints (figure = value, for information; no row of the locked limits reads
this bench): for the nominal circuit and each seed the curves, then the worst
over the seeds: idle and hold currents (largest magnitude), the smallest
and largest up and dn currents, the common mode range; the static phase
offset that the PLL pump's currents alone give at the Hogge lock point
(lock_offset_est_ui, see lock_offset_est_ui(): it leaves out the P sources'
share, which the CMFB sets in pulse trains only); the drawn sigma; the
nominal PLL pump's lock-point residual from a pulsed transient (err 0.5 UI
+ e and ref 1 UI every 2 UI, e = -0.25, 0, +0.25 UI), lock_residual_ui, and
the detector gain; and each seed's lock point from pulse trains
(lock_points: one copy of the PLL pump a seed beside a nominal copy in the
same decks, e = -0.25 and +0.25 UI), their spread against the nominal copy
(lock_seeds_dev_min_ui / _max_ui / _worst_ui / _rms_ui) and its CPU.
Exits non-zero on any failure.

  --sensitivity [--cp-params 'kp=4 ncm=2'] [--devices a,b]: only the lock
      point's shift for +vtsigma on each PLL pump and bias device (one copy a
      device), by device and by group (sensitivity_groups).
  --source-op [--cp-params ...]: only the PLL pump's operating point with up
      on: the P sources' Vsd, BSIM-CMG's vdssat and gm/gds (source_op).

Functions for the model bench:
  curves(c, folder, seed, draws=None) -> {"idle_vctrl_v": [...],
      "pll": {"up_a", "dn_a", "idle_a": [...], "hold_a": [...]},
      "fll": {"up_a", "dn_a", "idle_a": [...], "hold_a": [...]}}
  (amperes; the keys and units of model/params.py [pll], [fll]).
  lock_offsets(c, folder, seeds, lane_draws) -> {"lane_ui", "seeds_ui":
      {seed: UI}}: each seed's and the lane's lock point from pulse trains
      (model/budget.py timing_margin's seed_offsets).
"""
from __future__ import annotations

import argparse
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from benches import common as cm
from benches import ring as ringb
from benches import mismatch as mm

VCTRL_POINTS_V = (-0.2, -0.1, 0.0, 0.1, 0.2)
STATES = ("idle", "hold", "up", "dn")
PUMPS = ("pll", "fll")
INSTANCE = {"pll": "xcp_pll", "fll": "xcp_fll"}
CML_SWING_V = 0.35          # the Hogge detector's CML swing (design conventions)
R_IN_OHM = 500.0            # source resistance of the input drivers
R_SERVO_OHM = 1e6           # the servo's resistance on each loop node
R_ANCHOR_OHM = 1e9          # weak common-mode anchor: each loop node to vdd/2
SERVO_GAIN = 1e6           # servo error: 30 uA through 1 Mohm -> 30 uV
SEEDS = 20
UI = float(cm.system()["link"]["ui_s"])
DENSITY = 0.5               # transitions per UI (PRBS), the Hogge lock point


# ----------------------------------------------------------------- lane
def lane_weights(lane_text: str) -> dict:
    """{"pll": (nup, ndn), "fll": (nup, ndn)} from circuits/lane.sp's xcp_pll
    and xcp_fll lines. Raises when a line or a weight is missing or garbled."""
    out = {}
    for pump in PUMPS:
        inst = INSTANCE[pump]
        m = re.search(rf"^{inst}\s.*?\bcp\b(.*)$", lane_text, re.M | re.I)
        if not m:
            raise cm.BenchError(f"circuits/lane.sp: no {inst} cp instance")
        kv = dict(re.findall(r"(\w+)\s*=\s*([^\s]+)", m.group(1)))
        try:
            nup, ndn = int(kv["nup"]), int(kv["ndn"])
        except (KeyError, ValueError) as exc:
            raise cm.BenchError(f"{inst}: weights nup/ndn missing or not integers: {kv}") from exc
        if nup < 1 or ndn < 1:
            raise cm.BenchError(f"{inst}: weights must be >= 1, got {nup}, {ndn}")
        out[pump] = (nup, ndn)
    return out


def read_lane_weights() -> dict:
    p = cm.ROOT / "circuits" / "lane.sp"
    if not p.exists():
        raise cm.BenchError(f"missing {p}")
    return lane_weights(p.read_text())


def input_levels(pump: str, vdd: float) -> tuple[float, float]:
    """(high, low) of a pump's inputs: CML for the PLL pump, CMOS for the FLL."""
    if pump == "pll":
        return vdd, vdd - CML_SWING_V
    if pump == "fll":
        return vdd, 0.0
    raise cm.BenchError(f"unknown pump {pump!r}")


def state_inputs(state: str, hi: float, lo: float) -> dict:
    """Levels of up_p, up_n, dn_p, dn_n and en for STATE."""
    idle = {"up_p": lo, "up_n": hi, "dn_p": lo, "dn_n": hi}
    if state == "idle":
        return {**idle, "en": 1}
    if state == "hold":
        return {**idle, "en": 0}
    if state == "up":
        return {**idle, "up_p": hi, "up_n": lo, "en": 1}
    if state == "dn":
        return {**idle, "dn_p": hi, "dn_n": lo, "en": 1}
    raise cm.BenchError(f"unknown state {state!r}")


# ----------------------------------------------------------------- mismatch
LOOP_PREFIXES = ("xcp_pll.", "xcp_fll.", "xcpdac.", "xbias.", "xpd.")
# ... and the phbuf that clocks the detector (characterize.detector_clock_buffer); the
# detector's deciding latches are the front end's set's (offset_cal), left out here


def loop_groups(leaf_text: str, weights: dict) -> dict:
    """{logical device: [instance paths]} of the loop's devices that carry
    mismatch, paths as below the lane ("xcp_pll.ntail_up_c0", "xbias.ndio_c00",
    "xpd.xerr.nloa_p", "xring.xbuf_i.ntail", ...): both pumps, the
    offset-current DAC, the bias cell, the Hogge detector but its deciding
    latches (the front end's set holds them: offset_cal's
    frontend_mismatch_prefixes) and the phbuf that clocks it
    (characterize.detector_clock_buffer), from the lane's own flattening on
    the leaf cells LEAF_TEXT (one device a set of parallel instances: a unit
    cell with its own degeneration resistor is a device of its own). The
    pump, hold, scan and lane benches draw over this one set, so a device
    gets the same offset in each. WEIGHTS must be the lane's pump weights
    (the devices are the lane's). Raises otherwise."""
    from benches import characterize as ch
    from benches import offset_cal as oc
    try:
        lane_w = lane_weights((cm.ROOT / "circuits" / "lane.sp").read_text())
    except OSError as exc:
        raise cm.BenchError(f"loop devices: {exc}") from exc
    if {k: tuple(v) for k, v in dict(weights).items()} != lane_w:
        raise cm.BenchError(f"loop devices: weights {weights} are not the lane's {lane_w}")
    nets = ch.lane_nets(leaf_text)
    prefixes = LOOP_PREFIXES + (ch.detector_clock_buffer(nets),)
    front = tuple(p.lower() for p in oc.frontend_mismatch_prefixes()
                  if any(p.lower().startswith(q) and p.lower() != q for q in LOOP_PREFIXES))
    try:
        g = mm.group_parallel(nets, within=list(prefixes))
    except mm.MismatchError as exc:
        raise cm.BenchError(f"loop devices: {exc}") from exc
    return {k: v for k, v in g.items() if not k.startswith(front)}


def loop_draws(c: dict, seed: int, groups: dict) -> dict:
    """One offset per logical device of the loop set at SEED, sigma vtsigma."""
    try:
        return mm.draw(list(groups), seed, float(c["vtsigma"]))
    except mm.MismatchError as exc:
        raise cm.BenchError(f"mismatch draw: {exc}") from exc


def subset(d: dict, prefixes) -> dict:
    """The entries of D whose device path starts with one of PREFIXES."""
    return {k: v for k, v in d.items() if any(k.startswith(p) for p in prefixes)}


# ----------------------------------------------------------------- deck
def servo_lines(node_p: str, node_n: str, target_node: str | None, tag: str = "") -> str:
    """The bench servo: holds v(node_p) - v(node_n) at v(target_node) (at 0
    when TARGET_NODE is None) through R_SERVO_OHM on each node; its two
    sources are referred to the floating node srv_cm<TAG>, so the servo
    carries a differential current only. Its current into node_p is
    -i(e_srv_p<TAG>), read as e_srv_p<TAG>#branch (the current out of node_p
    through the servo). TAG (e.g. "_k03") names one copy's servo in a deck
    that holds several."""
    tgt = f"v({target_node})" if target_node is not None else "0"
    err = f"({tgt} - (v({node_p}) - v({node_n})))"
    t = tag
    return (f"E_srv_p{t} srv_sp{t} srv_cm{t} VOL = '{SERVO_GAIN:g}*{err}/2'\n"
            f"E_srv_n{t} srv_sn{t} srv_cm{t} VOL = '-{SERVO_GAIN:g}*{err}/2'\n"
            f"R_srv_p{t} srv_sp{t} {node_p} {R_SERVO_OHM:g}\n"
            f"R_srv_n{t} srv_sn{t} {node_n} {R_SERVO_OHM:g}\n"
            f"R_srv_cm{t} srv_cm{t} 0 1e12\n")


def anchor_lines(node_p: str, node_n: str, vdd: float) -> str:
    """The bench's weak common-mode anchor: R_ANCHOR_OHM from each loop node
    to a vdd/2 source. Inside the keeper's window nothing else defines the
    common mode at DC (pA leakage only), and ngspice's operating point fails
    there; the anchor gives it a value (vdd/2 when the leakage is nil) and
    is overridden by the keeper (100 nA caps) at the window's edges. Its
    differential current, vctrl / (2 R_ANCHOR_OHM), is taken out of every
    reading (anchor_current_a)."""
    return (f"V_anc anc 0 {vdd / 2:g}\nR_anc_p {node_p} anc {R_ANCHOR_OHM:g}\n"
            f"R_anc_n {node_n} anc {R_ANCHOR_OHM:g}\n")


def anchor_current_a(vp_v: float, vn_v: float) -> float:
    """Differential current (i(p) - i(n))/2 that the anchor draws out of
    the loop nodes at v(p) = VP_V, v(n) = VN_V (it adds to the servo's)."""
    return (vp_v - vn_v) / (2 * R_ANCHOR_OHM)


def cp_variant(text: str, cp_params: str) -> str:
    """TEXT with the cp subcircuit's own .param values (its first .param
    line, e.g. kp, ncm) set as CP_PARAMS ("kp=4 ncm=2") gives them; the
    lane's instances set only the weights, so a bench that measures another
    density rewrites them in its own deck. "" leaves TEXT as it is. Raises
    on a garbled CP_PARAMS, no cp subcircuit, or a name cp's .param line
    does not hold, or a kp that is not an even whole number of fins (the P
    sources are four up and two dn unit cells of kp*n/4 and kp*n/2 fins) or
    an ncm that is not a whole one."""
    if not cp_params or not cp_params.strip():
        return text
    if not re.fullmatch(r"\s*(\w+=[\w.+-]+\s*)+", cp_params):
        raise cm.BenchError(f"cp params {cp_params!r}: name=value pairs expected")
    want = dict(re.findall(r"(\w+)=([\w.+-]+)", cp_params))
    m = re.search(r"^\.subckt\s+cp\b.*?^\.ends\b", text, re.M | re.I | re.S)
    if not m:
        raise cm.BenchError("cp params: no .subckt cp in the deck")
    block = m.group(0)
    pm = re.search(r"^\.param\b.*$", block, re.M | re.I)
    if not pm:
        raise cm.BenchError("cp params: the cp subcircuit has no .param line")
    line = pm.group(0)
    for k, v in want.items():
        line, n = re.subn(rf"\b{re.escape(k)}\s*=\s*[^\s]+", f"{k}={v}", line)
        if n != 1:
            raise cm.BenchError(f"cp params: {k!r} is not on cp's .param line {pm.group(0)!r}")
    vals = dict(re.findall(r"(\w+)=([^\s]+)", line))
    for k, low, step in (("kp", 2, 2), ("ncm", 1, 1)):
        v = vals.get(k)
        try:
            ok = v is not None and float(v) == int(float(v)) and int(float(v)) >= low \
                and int(float(v)) % step == 0
        except ValueError:
            ok = False
        if not ok:
            raise cm.BenchError(f"cp params: {k}={v!r}: the unit cells need a whole "
                                f"{'even ' if step == 2 else ''}number of fins, at least {low}")
    block = block[:pm.start()] + line + block[pm.end():]
    return text[:m.start()] + block + text[m.end():]


def pump_deck(c: dict, pump: str, weights: tuple, vctrls=VCTRL_POINTS_V, states=STATES,
              draws: dict | None = None, groups: dict | None = None,
              fresh: bool = True, cp_params: str = "") -> str:
    """One deck for PUMP: an `op` for every (state, vctrl), each preceded by
    `echo STATE <state> <k>` and followed by the servo current and the loop
    nodes. DRAWS (offsets of this pump's logical devices) are applied with
    alter and read back. FRESH: every point starts afresh (reset, offsets
    applied again); else each op starts from the previous point's solution
    (a continuation). CP_PARAMS: cp's own parameters set otherwise in this
    deck (cp_variant, e.g. "kp=4 ncm=2")."""
    vdd = c["vdd"]
    hi, lo = input_levels(pump, vdd)
    inst = INSTANCE[pump]
    nup, ndn = weights
    lines = [cm.deck_head(f"pump bench: {pump} pump ({inst}, nup={nup} ndn={ndn}), "
                          f"corner {c['name']}", c),
             f"Vsup vdd 0 {vdd:g}", f"Vsupb vddb 0 {vdd:g}",
             "Iref vddb iref 100u", "Rref vddb iref 1e6",
             f"xbias iref vbn vddb 0 bias cwvbn={ringb.lane_wire_loads()['cwvbn']}",
             f"Ven en_s 0 {vdd:g}", "Ren en_s en 1k"]
    for pin in ("up_p", "up_n", "dn_p", "dn_n"):
        lines += [f"V{pin} {pin}_s 0 {lo:g}", f"R{pin} {pin}_s {pin} {R_IN_OHM:g}"]
    lines += [f"{inst} up_p up_n dn_p dn_n en vc_p vc_n vbt vbn vdd 0 cp nup={nup} ndn={ndn}",
              f"Xlpf vc_p vc_n 0 lpf cwvc={ringb.lane_loop_wire_load()}", "Vtgt tgt 0 0",
              servo_lines("vc_p", "vc_n", "tgt"),
              anchor_lines("vc_p", "vc_n", vdd),
              "* gmin stepping from the start: the direct Newton from a reset failed (NaN) at",
              "* some held states (docs/notes/hold-floating-op.md)",
              ".options noopiter", ".control"]
    alters = ""
    if draws:
        if groups is None:
            raise cm.BenchError("pump_deck: draws given without their device groups")
        g = {k: v for k, v in groups.items() if k in draws}
        alters = mm.alter_lines(draws, g).rstrip()
        lines += [alters, mm.readback_lines(g).rstrip()]
    # every point starts afresh: an op started from the previous point's
    # solution failed (NaN) on some paths (docs/notes/hold-floating-op.md);
    # reset also undoes every alter, so the offsets are applied again
    for state in states:
        lv = state_inputs(state, hi, lo)
        for k, v in enumerate(vctrls):
            if fresh:
                lines.append("reset")
                if alters:
                    lines.append(alters)
            lines += [f"alter vtgt dc = {v:.6g}", f"alter ven dc = {lv['en'] * vdd:g}"]
            lines += [f"alter v{pin} dc = {lv[pin]:g}" for pin in ("up_p", "up_n", "dn_p", "dn_n")]
            lines += ["op", f"echo STATE {state} {k}",
                      "print e_srv_p#branch v(vc_p) v(vc_n)"]
    lines += ["echo USLOCK_DONE", ".endc", ".end", ""]
    return cp_variant("\n".join(lines), cp_params)


_NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def parse_states(log: str, states, n_points: int) -> dict:
    """{(state, k): {"i_a", "vp_v", "vn_v"}} from a pump deck's log. Every
    (state, k) must appear once with its three values; anything else raises."""
    out = {}
    blocks = re.split(r"^STATE\s+", log, flags=re.M)
    for blk in blocks[1:]:
        head = blk.split("\n", 1)
        m = re.match(r"(\w+)\s+(\d+)\s*$", head[0].strip())
        if not m:
            raise cm.BenchError(f"pump log: garbled state marker {head[0]!r}")
        key = (m.group(1), int(m.group(2)))
        if key in out:
            raise cm.BenchError(f"pump log: state {key} printed twice")
        body = head[1] if len(head) > 1 else ""
        vals = {}
        for name, tag in (("i_a", r"e_srv_p#branch"), ("vp_v", r"v\(vc_p\)"), ("vn_v", r"v\(vc_n\)")):
            mm_ = re.search(rf"^\s*{tag}\s*=\s*{_NUM}\s*$", body, re.M)
            if not mm_:
                raise cm.BenchError(f"pump log: state {key} has no {name}")
            vals[name] = float(mm_.group(1))
            if not math.isfinite(vals[name]):
                raise cm.BenchError(f"pump log: state {key} {name} is not finite")
        out[key] = vals
    want = {(s, k) for s in states for k in range(n_points)}
    missing = want - set(out)
    if missing:
        raise cm.BenchError(f"pump log: states missing: {sorted(missing)[:4]}")
    extra = set(out) - want
    if extra:
        raise cm.BenchError(f"pump log: unexpected states {sorted(extra)[:4]}")
    return out


def full_plan(vctrls=VCTRL_POINTS_V) -> dict:
    """Every state at every loop voltage of VCTRLS: {state: vctrls}."""
    return {state: tuple(float(v) for v in vctrls) for state in STATES}


def check_plan(plan: dict, vctrls) -> dict:
    """PLAN ({state: loop voltages}) as floats, after checking that each
    state is known, has one point or more, each among VCTRLS, rising, and
    that up and dn (when planned) hold vctrl = 0 (up_a and dn_a are read
    there). Raises otherwise."""
    vs = [float(v) for v in vctrls]
    if not isinstance(plan, dict) or not plan:
        raise cm.BenchError(f"pump plan {plan!r}: one state or more expected")
    out = {}
    for state, pts in plan.items():
        if state not in STATES:
            raise cm.BenchError(f"pump plan: unknown state {state!r}")
        try:
            p = tuple(float(v) for v in pts)
        except (TypeError, ValueError) as exc:
            raise cm.BenchError(f"pump plan: {state} points {pts!r} are not numbers") from exc
        if not p or any(v not in vs for v in p) or any(b <= a for a, b in zip(p, p[1:])):
            raise cm.BenchError(f"pump plan: {state} at {p}, not rising points of {vs}")
        if state in ("up", "dn") and 0.0 not in p:
            raise cm.BenchError(f"pump plan: {state} must hold vctrl = 0 (its current is read there)")
        out[state] = p
    return out


def reduce_pump(points: dict, vctrls, plan: dict | None = None) -> dict:
    """One pump's curves from parse_states(): idle_a, hold_a, up_a_curve,
    dn_a_curve (lists over each state's loop voltages of PLAN, default
    every state at every one of VCTRLS; points keyed (state, index in its
    list)), up_a and dn_a (at vctrl = 0), the loop voltages actually held
    (vctrl_held_v), each state's loop voltages (vctrl_<state>_v) and common
    mode (cm_<state>_v); a state left out of PLAN has no keys. Raises when
    the servo did not hold a point within 5 mV, vctrl = 0 is not among
    VCTRLS, or on a wrong sign of up_a or dn_a."""
    vctrls = [float(v) for v in vctrls]
    if 0.0 not in vctrls:
        raise cm.BenchError("reduce_pump: vctrl = 0 must be one of the points")
    plan = check_plan(full_plan(vctrls) if plan is None else plan, vctrls)
    out = {}
    for state in STATES:
        if state not in plan:
            continue
        cur, cmv = [], []
        for k, v in enumerate(plan[state]):
            p = points[(state, k)]
            held = p["vp_v"] - p["vn_v"]
            if abs(held - v) > 5e-3:
                raise cm.BenchError(f"reduce_pump: {state} at {v:+.2f} V held {held:+.4f} V")
            cur.append(p["i_a"] + anchor_current_a(p["vp_v"], p["vn_v"]))
            cmv.append(0.5 * (p["vp_v"] + p["vn_v"]))
        key = {"idle": "idle_a", "hold": "hold_a", "up": "up_a_curve", "dn": "dn_a_curve"}[state]
        out[key] = cur
        out[f"cm_{state}_v"] = cmv
        out[f"vctrl_{state}_v"] = list(plan[state])
    for state in ("up", "dn"):
        if state in plan:
            out[f"{state}_a"] = out[f"{state}_a_curve"][plan[state].index(0.0)]
    if "up_a" in out and not out["up_a"] > 0:
        raise cm.BenchError(f"reduce_pump: wrong sign, up {out['up_a']:.3g} A")
    if "dn_a" in out and not out["dn_a"] < 0:
        raise cm.BenchError(f"reduce_pump: wrong sign, dn {out['dn_a']:.3g} A")
    return out


def lock_offset_est_ui(up_a: float, dn_a: float, idle_a: float, density: float = DENSITY) -> float:
    """Static phase offset (UI; > 0: the err pulse wider than half a UI, so
    the data edge comes e earlier against the sampling edge, which samples
    e later in the bit) that a pump with these currents gives at the
    half-rate Hogge detector's lock point: err is 0.5 UI + e wide and ref 1 UI at each of DENSITY
    transitions a UI, so i = density (up (0.5 + e) + dn) + idle = 0 with
    dn < 0, e = -dn/up - 0.5 - idle/(density up). Raises unless up > 0 > dn
    and density > 0."""
    vals = [float(x) for x in (up_a, dn_a, idle_a, density)]
    if not all(math.isfinite(x) for x in vals):
        raise cm.BenchError("lock_offset_est_ui: non-finite input")
    up, dn, idle, dens = vals
    if not (up > 0 > dn) or dens <= 0:
        raise cm.BenchError(f"lock_offset_est_ui: need up > 0 > dn and density > 0, got {vals}")
    return -dn / up - 0.5 - idle / (dens * up)


def worst_abs(values) -> float:
    """The value of largest magnitude (sign kept) among VALUES; raises on an
    empty or non-finite list."""
    a = [float(x) for x in values]
    if not a or not all(math.isfinite(x) for x in a):
        raise cm.BenchError("worst_abs: empty or non-finite values")
    return max(a, key=abs)


def worst_over_seeds(per_seed: dict) -> dict:
    """For each pump, the worst over the seeds of {seed: curves}: idle and
    hold (largest magnitude over seeds and vctrl points, with the seed),
    up_a and dn_a (smallest and largest magnitude), the lock-point offset
    estimate of the PLL pump (largest magnitude, with the seed). Raises on
    an empty table."""
    if not per_seed:
        raise cm.BenchError("worst_over_seeds: no seeds")
    out = {}
    for pump in PUMPS:
        w = {}
        for key in ("idle_a", "hold_a"):
            best = None
            for s, cv in per_seed.items():
                v = worst_abs(cv[pump][key])
                if best is None or abs(v) > abs(best[0]):
                    best = (v, s)
            w[key] = best
        for key in ("up_a", "dn_a"):
            mags = {s: abs(cv[pump][key]) for s, cv in per_seed.items()}
            smin = min(mags, key=mags.get)
            smax = max(mags, key=mags.get)
            w[key + "_min"] = (per_seed[smin][pump][key], smin)
            w[key + "_max"] = (per_seed[smax][pump][key], smax)
        out[pump] = w
    best = None
    for s, cv in per_seed.items():
        p = cv["pll"]
        k0 = cv["idle_vctrl_v"].index(0.0)
        e = lock_offset_est_ui(p["up_a"], p["dn_a"], p["idle_a"][k0])
        if best is None or abs(e) > abs(best[0]):
            best = (e, s)
    out["pll"]["lock_offset_est_ui"] = best
    return out


# ----------------------------------------------------------------- runs
RSHUNT_OHM = 1e13           # the hold bench's shunt, and the pump bench's first retry
RETRY_SHUNTS_OHM = (1e13, 1e11)   # the retries' shunts from every node to ground
CONT_STEPS = 5              # the last resort's vctrl steps from 0 to the point


def run_with_retry(deck: str, folder: Path, name: str,
                   shunts=RETRY_SHUNTS_OHM) -> tuple[str, float | None]:
    """Run DECK; when ngspice fails (an operating point that does not
    converge), run it again with a shunt from every node to ground
    (.options rshunt) of each of SHUNTS in turn (1e13 ohm: at most 0.07 pA
    at 0.7 V; 1e11 ohm: 7 pA, against the nA and uA that these benches
    read). Returns (log, the shunt used or None). The last failure raises."""
    try:
        return cm.run_ngspice(deck, folder, name), None
    except cm.BenchError as first:
        if ".control" not in deck:
            raise
        errors = [str(first)]
        for r in shunts:
            deck2 = deck.replace(".control", f".options rshunt={r:g}\n.control", 1)
            try:
                return cm.run_ngspice(deck2, folder, f"{name}_rshunt{r:.0e}"), r
            except cm.BenchError as exc:
                errors.append(f"rshunt {r:g}: {exc}")
        raise cm.BenchError(f"{name}: " + " | ".join(errors))


def run_pump(c: dict, pump: str, weights: tuple, folder: Path, seed: int | None,
             draws: dict | None, groups: dict | None, vctrls=VCTRL_POINTS_V,
             name: str | None = None, plan: dict | None = None) -> dict:
    """Every (state, vctrl) of one pump in PLAN ({state: loop voltages},
    each among VCTRLS; default every state at every one of VCTRLS) as its
    own deck (a fresh operating point each); one that does not converge is
    run again with shunts (run_with_retry) and, last, as a continuation
    from vctrl = 0. The retries are listed in the result ("retried") and
    printed. NAME (its folder and printed tag) defaults to the pump and the
    seed. A deck's folder is named by its state and its loop voltage's
    index in VCTRLS."""
    if name is None:
        name = f"{pump}_nominal" if seed is None else f"{pump}_seed{seed:02d}"
    vctrls = [float(v) for v in vctrls]
    plan = check_plan(full_plan(vctrls) if plan is None else plan, vctrls)
    sub_draws = subset(draws, (INSTANCE[pump] + ".", "xbias.")) if draws else None
    points, retried, logs = {}, [], []
    for state in STATES:
        for k, v in enumerate(plan.get(state, ())):
            kf = vctrls.index(v)
            deck = pump_deck(c, pump, weights, (v,), (state,), sub_draws, groups)
            try:
                log, shunt = run_with_retry(deck, folder / name / f"{state}{kf}", "pump")
                points[(state, k)] = parse_states(log, (state,), 1)[(state, 0)]
                if shunt is not None:
                    retried.append(f"{state}@{v:+.2f}(rshunt {shunt:g})")
            except cm.BenchError as exc:
                # last resort: walk vctrl from 0 to the point, each op from the last
                steps = tuple(float(x) for x in np.linspace(0.0, v, CONT_STEPS)) if v else (0.0,)
                cdeck = pump_deck(c, pump, weights, steps, (state,), sub_draws, groups, fresh=False)
                try:
                    log = cm.run_ngspice(cdeck, folder / name / f"{state}{kf}_cont", "pump")
                except cm.BenchError as exc2:
                    raise cm.BenchError(f"{name} {state} at {v:+.2f} V: {exc}; continuation: "
                                        f"{exc2}") from exc2
                got = parse_states(log, (state,), len(steps))
                points[(state, k)] = got[(state, len(steps) - 1)]
                retried.append(f"{state}@{v:+.2f}(continuation)")
            logs.append(log)
    log = logs[0]
    res = reduce_pump(points, vctrls, plan)
    res["retried"] = retried
    if retried:
        print(f"# {name}: points retried: {', '.join(retried)}", flush=True)
    if sub_draws:
        g = {k: v for k, v in groups.items() if k in sub_draws}
        try:
            back = mm.read_back(log, g)
        except mm.MismatchError as exc:
            raise cm.BenchError(f"{name}: {exc}") from exc
        for k, v in sub_draws.items():
            if abs(back[k] - v) > 1e-6:
                raise cm.BenchError(f"{name}: {k} read back {back[k]:.6g} V, drawn {v:.6g} V")
        res["drawn"] = back
    return res


# What the block record reads of the pump curves (benches/characterize.py
# record_for): each pump's idle and hold currents over the loop voltages
# (the model interpolates them), its up and dn currents at vctrl = 0 only
# (up_a, dn_a), and the FLL pump's common mode in its up and dn states at
# vctrl = 0 (pulse_cm_of). The up and dn curves over the other loop voltages
# are this bench's own figures: the record does not read them.
RECORD_PLAN = {p: {"idle": VCTRL_POINTS_V, "hold": VCTRL_POINTS_V, "up": (0.0,), "dn": (0.0,)}
               for p in PUMPS}
# What the timing margin reads (model.budget.timing_margin): the PLL pump's
# up and dn at vctrl = 0 and its idle current, and the FLL pump's hold
# current, over the loop voltages (the static current at each).
MARGIN_PLAN = {"pll": {"idle": VCTRL_POINTS_V, "up": (0.0,), "dn": (0.0,)},
               "fll": {"hold": VCTRL_POINTS_V}}


def curves(c: dict, folder: Path, seed: int | None, draws: dict | None = None,
           plan: dict | None = None) -> dict:
    """Both pumps' curves at corner C for the model bench (units of
    model/params.py): idle_vctrl_v and, for "pll" and "fll", up_a, dn_a
    (at vctrl = 0, dn_a < 0), idle_a and hold_a (at idle_vctrl_v). SEED
    None: no mismatch; else one draw per logical device of both pumps at
    SEED (benches/mismatch.py), unless DRAWS (the lane's own draw, keys
    "xcp_pll.<device>", "xcp_fll.<device>") is given, whose pump devices are
    used as they are. PLAN ({pump: {state: loop voltages}}, e.g.
    RECORD_PLAN or MARGIN_PLAN; default every state of both pumps at every
    loop voltage): only those points are run, and a pump or a state left
    out has no keys. Raises on any failure."""
    folder = Path(folder)
    weights = read_lane_weights()
    groups = loop_groups(cm.leaf_netlist_text(), weights)
    if draws is not None:
        draws = {k: float(v) for k, v in draws.items() if k in groups}
        if not subset(draws, ("xcp_pll.", "xcp_fll.")):
            raise cm.BenchError("curves: the draws hold no pump device")
    elif seed is not None:
        draws = loop_draws(c, int(seed), groups)
    if plan is not None and (not isinstance(plan, dict) or not plan or set(plan) - set(PUMPS)):
        raise cm.BenchError(f"curves: plan {plan!r} is not {{pump: {{state: vctrls}}}}")
    out = {"idle_vctrl_v": [float(v) for v in VCTRL_POINTS_V]}
    for pump in PUMPS:
        if plan is not None and pump not in plan:
            continue
        r = run_pump(c, pump, weights[pump], folder, seed, draws, groups,
                     plan=None if plan is None else plan[pump])
        out[pump] = {k: r[k] for k in ("up_a", "dn_a", "idle_a", "hold_a") if k in r}
        out[pump + "_detail"] = r
    return out


# ----------------------------------------------------------------- lock points from pulse trains
LOCK_E_UI = (-0.25, 0.25)   # the copies' err widths, 0.5 UI + e: the two ends of lock_residual's
COPIES_PER_DECK = 7         # copies of the PLL pump in one deck (a deck is one ngspice run)
# the copies' window: the mean over the whole periods (2 UI each, 250 ps) between 3 and 3.5
# ns, two. Measured (tt and slow, the nominal copy and one with +12 mV on Nsrc_up, the
# per-period mean current over 14 ns): every period's mean within 2 nA of its end value
# (0.0003 UI) from 3 ns at both, the replica node vx settling last at slow; the pulse train is
# periodic, so two settled periods' mean is eight's
LOCK_T_FROM_S = 3e-9
LOCK_T_STOP_S = 3.5e-9
# the copies' largest time step: four times the project's 1 ps. Measured (a copies deck of seven
# copies at tt, e = +0.25 UI): the mean currents moved +1.1 to +1.7 nA from 1 to 2 ps and +1.8 to
# +10.8 nA at 4 ps (at most 0.0014 UI at ~8 uA/UI; between copies, which the seeds' deviations
# from the lane's copy see, within 9 nA, 0.0011 UI); the run's CPU 49.8 / 33.6 / 25.4 s at 1 /
# 2 / 4 ps
LOCK_MAX_STEP_S = 4e-12


def whole_periods(t_from_s: float, t_stop_s: float, per_s: float) -> int:
    """The count of whole periods PER_S between T_FROM_S and T_STOP_S, a
    period that ends on T_STOP_S counted (0.5 ns over 250 ps is 1.99999...
    in floating point, and a plain floor would drop it)."""
    return math.floor((t_stop_s - t_from_s) / per_s + 1e-9)


def copy_tag(k: int) -> str:
    """The name of copy K in a copies deck: its subcircuit instance is
    x<tag> (the pump below it x<tag>.xcp_pll, the bias cell x<tag>.xbias)."""
    if not isinstance(k, int) or isinstance(k, bool) or k < 0:
        raise cm.BenchError(f"copy index {k!r}: a non-negative int expected")
    return f"k{k:02d}"


def copy_subckt(c: dict, weights: tuple) -> str:
    """.subckt lockcopy: what one copy of the lock deck holds of its own: the
    bias cell fed 100 uA (1 Mohm Norton resistance), the PLL pump under its
    lane name xcp_pll (so the lane's and the pump bench's draws apply to it
    below the copy's prefix) and the 500 ohm input resistors from the shared
    pulse sources. The filter and the servo are per copy at the top level."""
    nup, ndn = weights
    pins = "".join(f"R{p} {p}_s {p} {R_IN_OHM:g}\n" for p in ("up_p", "up_n", "dn_p", "dn_n"))
    return (".subckt lockcopy up_p_s up_n_s dn_p_s dn_n_s en vc_p vc_n vdd vddb\n"
            "Iref vddb iref 100u\nRref vddb iref 1e6\n"
            f"xbias iref vbn vddb 0 bias cwvbn={ringb.lane_wire_loads()['cwvbn']}\n" + pins
            + f"xcp_pll up_p up_n dn_p dn_n en vc_p vc_n vbt vbn vdd 0 cp nup={nup} ndn={ndn}"
            + "\n.ends lockcopy\n")


def copies_deck(c: dict, weights: tuple, copies: list, e_ui: float, groups: dict,
                cp_params: str = "", t_stop_s: float = LOCK_T_STOP_S,
                t_from_s: float = LOCK_T_FROM_S) -> tuple[str, float, float]:
    """One pulsed transient holding a copy of the PLL pump for each entry of
    COPIES (a list of draws, {device: V} of the loop set or None for the
    nominal circuit), each with its own bias cell, filter and servo (vctrl
    held at 0), all driven by the same err (up) pulse 0.5 UI + E_UI and ref
    (dn) pulse 1 UI wide every 2 UI (lock_deck's sources, CML through 500 ohm
    with 15 ps edges). Each copy's draw (its PLL pump and bias devices) is
    applied with alter below its prefix x<tag>. and read back. Prints per
    copy iavg_<tag> (its mean current over whole periods) and cmavg_<tag>
    (its mean common mode). Returns (deck, t_from, t_to)."""
    if not copies:
        raise cm.BenchError("copies_deck: no copy")
    vdd = c["vdd"]
    hi, lo = input_levels("pll", vdd)
    per = 2 * UI
    edge = 15e-12
    n = whole_periods(t_from_s, t_stop_s, per)
    if n < 1:
        raise cm.BenchError("copies_deck: the window holds no whole period")
    t_to = t_from_s + n * per

    def src(name, width):
        w = max(width - edge, 1e-12)
        return (f"V{name}_p {name}_p_s 0 PULSE({lo:g} {hi:g} 50p {edge:g} {edge:g} {w:g} {per:g})\n"
                f"V{name}_n {name}_n_s 0 PULSE({hi:g} {lo:g} 50p {edge:g} {edge:g} {w:g} {per:g})\n")
    vcm = vdd / 2
    cwvc = ringb.lane_loop_wire_load()
    d = (cm.deck_head(f"pump bench: {len(copies)} copies of the PLL pump, pulse trains, "
                      f"e = {e_ui:+.3f} UI", c)
         + copy_subckt(c, weights)
         + f"Vsup vdd 0 {vdd:g}\nVsupb vddb 0 {vdd:g}\nVen en 0 {vdd:g}\n"
         + src("up", (0.5 + e_ui) * UI) + src("dn", UI))
    ics, ctl = [], []
    for k, dr in enumerate(copies):
        t = copy_tag(k)
        d += (f"x{t} up_p_s up_n_s dn_p_s dn_n_s en vc_p_{t} vc_n_{t} vdd vddb lockcopy\n"
              f"Xlpf_{t} vc_p_{t} vc_n_{t} 0 lpf cwvc={cwvc}\n"
              + servo_lines(f"vc_p_{t}", f"vc_n_{t}", None, tag=f"_{t}"))
        ics += [f"v(vc_p_{t})={vcm:g}", f"v(vc_n_{t})={vcm:g}", f"v(xlpf_{t}.zc)={vcm:g}"]
        if dr:
            sub = subset(dr, (INSTANCE["pll"] + ".", "xbias."))
            if not sub:
                raise cm.BenchError(f"copies_deck: copy {k}'s draw holds no PLL pump or bias device")
            g = {kk: v for kk, v in groups.items() if kk in sub}
            try:
                ctl.append(mm.alter_lines(sub, g, prefix=f"x{t}."))
                ctl.append(mm.readback_lines(g, prefix=f"x{t}."))
            except mm.MismatchError as exc:
                raise cm.BenchError(f"copies_deck: copy {k}: {exc}") from exc
    d += ".ic " + " ".join(ics) + "\n.control\n" + "".join(ctl)
    d += f"tran {float(cm.system()['sim']['tstep_s']):g} {t_stop_s:g} 0 {LOCK_MAX_STEP_S:g}\n"
    for k in range(len(copies)):
        t = copy_tag(k)
        d += (f"let isrv_{t} = e_srv_p_{t}#branch\n"
              f"let vcm_{t} = (v(vc_p_{t}) + v(vc_n_{t}))/2\n"
              f"meas tran iavg_{t} avg isrv_{t} from={t_from_s:g} to={t_to:g}\n"
              f"meas tran cmavg_{t} avg vcm_{t} from={t_from_s:g} to={t_to:g}\n")
    d += "echo USLOCK_DONE\n.endc\n.end\n"
    return cp_variant(d, cp_params), t_from_s, t_to


def lock_point_ui(i_by_e: dict) -> tuple[float, float]:
    """(e0, slope): the err width over half a UI at which the mean current
    of a copy's pulse trains is zero, from its mean currents I_BY_E {e: A}
    at two err widths or more (a straight line through the two ends; the
    current is linear in the err width, lock_residual), and the slope
    (A/UI, the detector's gain). Raises on fewer than two widths, a
    non-finite value or a slope that is not positive (more up must raise
    the current)."""
    if not isinstance(i_by_e, dict) or len(i_by_e) < 2:
        raise cm.BenchError(f"lock_point_ui: two err widths or more expected, got {i_by_e!r}")
    try:
        pts = sorted((float(e), float(i)) for e, i in i_by_e.items())
    except (TypeError, ValueError) as exc:
        raise cm.BenchError(f"lock_point_ui: garbled point in {i_by_e!r}") from exc
    if not all(math.isfinite(e) and math.isfinite(i) for e, i in pts):
        raise cm.BenchError("lock_point_ui: non-finite point")
    (e1, i1), (e2, i2) = pts[0], pts[-1]
    if e2 - e1 <= 0:
        raise cm.BenchError("lock_point_ui: the err widths are not distinct")
    slope = (i2 - i1) / (e2 - e1)
    if not slope > 0:
        raise cm.BenchError(f"lock_point_ui: slope {slope:.3g} A/UI is not positive")
    return e1 - i1 / slope, slope


def parse_copies(log: str, n: int) -> dict:
    """{k: (iavg_a, cmavg_v)} of the N copies of a copies deck's log; every
    copy's two values must be there and finite, else it raises."""
    out = {}
    for k in range(n):
        t = copy_tag(k)
        i, v = cm.meas(log, f"iavg_{t}"), cm.meas(log, f"cmavg_{t}")
        if not (math.isfinite(i) and math.isfinite(v)):
            raise cm.BenchError(f"copies log: copy {k} has a non-finite value")
        out[k] = (i, v)
    return out


def lock_points(c: dict, folder: Path, copies: dict, cp_params: str = "",
                e_ui=LOCK_E_UI, per_deck: int = COPIES_PER_DECK) -> dict:
    """Each copy's lock point from pulse trains: COPIES {name: draws or None}
    (draws: offsets of the loop set, {device: V}; only the PLL pump's and the
    bias cell's are applied) go PER_DECK to a copies deck, each deck run at
    every err width of E_UI (one ngspice run each, up to cm.jobs() side by
    side). Every copy's draw is read back and checked. Returns {"points":
    {name: {"lock_ui", "kpd_a_per_ui", "cm_v", "i_by_e"}}, "cpu_s": the
    ngspice CPU of its runs, "runs": their count}. Raises on any failure."""
    if not isinstance(copies, dict) or not copies:
        raise cm.BenchError("lock_points: no copy")
    if per_deck < 1:
        raise cm.BenchError(f"lock_points: {per_deck} copies a deck")
    es = [float(e) for e in e_ui]
    if len(set(es)) < 2:
        raise cm.BenchError(f"lock_points: two err widths or more expected, got {e_ui!r}")
    folder = Path(folder)
    weights = read_lane_weights()
    groups = loop_groups(cm.leaf_netlist_text(), weights)
    names = list(copies)
    draws = {}
    for nm in names:
        dr = copies[nm]
        draws[nm] = None if not dr else {k: float(v) for k, v in dr.items()}
        if draws[nm] is not None:
            unknown = set(draws[nm]) - set(groups)
            if unknown:
                raise cm.BenchError(f"lock_points: {nm}: devices not in the loop set "
                                    f"{sorted(unknown)[:4]}")
    chunks = [names[i:i + per_deck] for i in range(0, len(names), per_deck)]
    jobs = [(j, e) for j in range(len(chunks)) for e in es]

    def run(job):
        j, e = job
        ch = chunks[j]
        deck, _, _ = copies_deck(c, weights["pll"], [draws[nm] for nm in ch], e, groups, cp_params)
        log, cpu = cm.run_ngspice_cpu(deck, folder / f"copies{j:02d}_e{e:+.3f}", "copies")
        got = parse_copies(log, len(ch))
        for k, nm in enumerate(ch):
            if not draws[nm]:
                continue
            sub = subset(draws[nm], (INSTANCE["pll"] + ".", "xbias."))
            g = {kk: v for kk, v in groups.items() if kk in sub}
            try:
                mm.check_applied(mm.read_back(log, g, prefix=f"x{copy_tag(k)}."), sub)
            except mm.MismatchError as exc:
                raise cm.BenchError(f"lock_points: {nm} (deck {j}, e {e:+.3f}): {exc}") from exc
        return job, got, cpu

    with cm.Pool(min(cm.jobs(), len(jobs))) as pool:
        results = list(pool.map(run, jobs))
    raw = {nm: {} for nm in names}
    cms = {nm: {} for nm in names}
    cpu = 0.0
    for (j, e), got, c_s in results:
        cpu += c_s
        for k, nm in enumerate(chunks[j]):
            raw[nm][e], cms[nm][e] = got[k]
    pts = {}
    for nm in names:
        e0, slope = lock_point_ui(raw[nm])
        pts[nm] = {"lock_ui": e0, "kpd_a_per_ui": slope,
                   "cm_v": float(np.mean(list(cms[nm].values()))), "i_by_e": raw[nm]}
    return {"points": pts, "cpu_s": cpu, "runs": len(jobs)}


def seed_spread(lock_ui: dict, ref_ui: float) -> dict:
    """The seeds' lock points LOCK_UI {seed: UI} against REF_UI (the
    nominal's or the lane's): the most negative and the most positive
    deviation (each with its seed), the largest magnitude (sign kept, with
    its seed) and the rms deviation. Raises on no seed or a non-finite
    value."""
    if not isinstance(lock_ui, dict) or not lock_ui:
        raise cm.BenchError("seed_spread: no seed")
    ref = float(ref_ui)
    dev = {}
    for s, v in lock_ui.items():
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise cm.BenchError(f"seed_spread: seed {s!r}: {v!r} is not a finite number")
        dev[s] = float(v) - ref
    if not math.isfinite(ref):
        raise cm.BenchError("seed_spread: the reference is not finite")
    lo, hi = min(dev, key=dev.get), max(dev, key=dev.get)
    wst = max(dev, key=lambda s: abs(dev[s]))
    return {"dev_min_ui": dev[lo], "dev_min_seed": lo, "dev_max_ui": dev[hi],
            "dev_max_seed": hi, "worst_ui": dev[wst], "worst_seed": wst,
            "rms_ui": float(np.sqrt(np.mean(np.square(list(dev.values())))))}


def lock_offsets(c: dict, folder: Path, seeds, lane_draws: dict,
                 lane_pll_drawn: dict | None = None) -> dict:
    """For the model bench's timing budget: each seed's lock point from pulse
    trains (lock_points: one copy of the PLL pump a seed, each with its
    seed's draw, loop_draws, and the lane's own draw LANE_DRAWS, keys
    "xcp_pll.<device>", as benches.characterize lane_draw gives, as one more
    copy; err 0.5 UI + e and ref 1 UI every 2 UI, vctrl held at 0; the lock
    point is the e where a copy's mean current is zero). LANE_PLL_DRAWN,
    when given, is the lane's PLL pump and bias offsets as another deck
    read them back (the record's pump curves, run_pump's "drawn"): they must
    equal LANE_DRAWS' there. Returns {"lane_ui": ..., "seeds_ui": {seed:
    ...}} (the form of model.budget timing_margin's seed_offsets; the
    runs' CPU is printed). Raises on any failure, an empty SEEDS or a lane
    draw with no PLL pump device."""
    folder = Path(folder)
    seeds = [int(s) for s in seeds]
    if not seeds:
        raise cm.BenchError("lock_offsets: no seeds")
    weights = read_lane_weights()
    groups = loop_groups(cm.leaf_netlist_text(), weights)
    lane = {k: float(v) for k, v in lane_draws.items() if k in groups}
    if not subset(lane, ("xcp_pll.",)):
        raise cm.BenchError("lock_offsets: the lane's draw holds no PLL pump device")
    if lane_pll_drawn is not None:
        want = subset(lane, (INSTANCE["pll"] + ".", "xbias."))
        if not isinstance(lane_pll_drawn, dict) or set(lane_pll_drawn) != set(want) \
                or any(abs(float(lane_pll_drawn[k]) - want[k]) > 1e-6 for k in want):
            raise cm.BenchError("lock_offsets: the PLL pump's offsets read back elsewhere are "
                                "not the lane's draw")
    copies = {"lane": lane}
    for s in seeds:
        copies[s] = loop_draws(c, s, groups)
    r = lock_points(c, folder, copies)
    print(f"# lock offsets from pulse trains: {len(copies)} copies, {r['runs']} ngspice runs, "
          f"{r['cpu_s']:.1f} CPU s", flush=True)
    return reduce_lock_offsets(r["points"], seeds)


def reduce_lock_offsets(points: dict, seeds) -> dict:
    """{"lane_ui", "seeds_ui": {seed: UI}} from lock_points' POINTS (keys
    "lane" and every one of SEEDS, each with a finite lock_ui). A missing
    key or a garbled value raises."""
    out = {"seeds_ui": {}}
    for key in ["lane"] + list(seeds):
        p = points.get(key) if isinstance(points, dict) else None
        v = p.get("lock_ui") if isinstance(p, dict) else None
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise cm.BenchError(f"lock offsets: copy {key!r} has no finite lock point ({p!r})")
        if key == "lane":
            out["lane_ui"] = float(v)
        else:
            out["seeds_ui"][key] = float(v)
    return out


# the PLL pump's devices whose operating point source_op prints (the pulse path of up; of a
# unit-cell array its first cell)
SOURCE_OP_DEVICES = ("nsrc_up_c0", "nsrc_dn_c0", "nsup_on", "ntail_up_c0", "nsnk_upon")
SOURCE_OP_PARAMS = ("ids", "vdssat", "gm", "gds")


def source_op(c: dict, folder: Path, cp_params: str = "") -> dict:
    """The PLL pump's operating point with up held on at vctrl = 0 (the
    pump bench's deck, nominal; CP_PARAMS as pump_deck's): for each of
    SOURCE_OP_DEVICES its current, BSIM-CMG's vdssat, gm, gds and its
    |Vds| from the node voltages; the P sources' Vsd = vdd - v(pup) (up:
    conducting into vc_p) and vdd - v(pdn) (dn: dumping into vx), less
    their cells' source resistors' drops (v(psu_c0), v(psd_c0)). Returns
    {device: {"ids", "vdssat", "gm", "gds", "vds"}} and "vcmg_v", "cm_v".
    Raises on a missing or non-finite value."""
    weights = read_lane_weights()["pll"]
    deck = pump_deck(c, "pll", weights, (0.0,), ("up",), cp_params=cp_params)
    inst = INSTANCE["pll"]
    nodes = ("vcmg", "pup", "pdn", "sup", "sup_s_c0", "psu_c0", "psd_c0")
    pr = "".join(f"print @n.{inst}.{d}[{p}]\n" for d in SOURCE_OP_DEVICES for p in SOURCE_OP_PARAMS)
    pr += "".join(f"print v({inst}.{n})\n" for n in nodes)
    deck = deck.replace("echo USLOCK_DONE", pr + "echo USLOCK_DONE")
    log, _ = run_with_retry(deck, Path(folder), "source_op")
    p = parse_states(log, ("up",), 1)[("up", 0)]
    v = {}
    for n in nodes:
        m = re.search(rf"^v\({inst}\.{n}\)\s*=\s*{_NUM}\s*$", log, re.M)
        if not m:
            raise cm.BenchError(f"source_op: no v({inst}.{n}) in the log")
        v[n] = float(m.group(1))
    vdd = c["vdd"]
    vds = {"nsrc_up_c0": v["psu_c0"] - v["pup"], "nsrc_dn_c0": v["psd_c0"] - v["pdn"],
           "nsup_on": v["pup"] - p["vp_v"], "ntail_up_c0": v["sup"] - v["sup_s_c0"],
           "nsnk_upon": p["vn_v"] - v["sup"]}
    out = {"vcmg_v": v["vcmg"], "cm_v": 0.5 * (p["vp_v"] + p["vn_v"])}
    for d in SOURCE_OP_DEVICES:
        r = {"vds": vds[d]}
        for q in SOURCE_OP_PARAMS:
            m = re.search(rf"^@n\.{inst}\.{d}\[{q}\]\s*=\s*{_NUM}\s*$", log, re.M)
            if not m or not math.isfinite(float(m.group(1))):
                raise cm.BenchError(f"source_op: no {q} of {d} in the log")
            r[q] = abs(float(m.group(1)))
        out[d] = r
    return out


# the device groups of the lock point's sensitivity (sensitivity_groups): the
# PLL pump's devices by the start of their names, then the bias cell
SENS_GROUPS = (("P sources", ("nsrc_",)), ("NMOS tails", ("ntail_",)),
               ("tail bias replica", ("nrep_",)),
               ("switches", ("nsup_", "nsdn_", "nsnk_")),
               ("CMFB and CM sense", ("ncm", "nfol_")),
               ("keeper", ("nk",)), ("enable", ("nen_", "nvbt_")))


def sensitivity_group(device: str) -> str:
    """The group (SENS_GROUPS, or "bias cell") of a loop-set DEVICE of the
    PLL pump ("xcp_pll.<name>") or the bias cell ("xbias.<name>"); raises
    for any other or an unknown name."""
    if not isinstance(device, str):
        raise cm.BenchError(f"sensitivity_group: {device!r} is not a device path")
    if device.startswith("xbias."):
        return "bias cell"
    head = INSTANCE["pll"] + "."
    if not device.startswith(head):
        raise cm.BenchError(f"sensitivity_group: {device!r} is not a PLL pump device")
    name = device[len(head):]
    for grp, starts in SENS_GROUPS:
        if name.startswith(starts):
            return grp
    raise cm.BenchError(f"sensitivity_group: no group for {device!r}")


def sensitivity_groups(shift_ui: dict) -> dict:
    """{group: (rss, [(device, shift), ...] largest first)} of the lock
    point's shift per sigma of each device SHIFT_UI {device: UI}: the
    devices' draws are independent, so a group's shift per sigma of its
    devices is the root sum of squares. Raises on an empty or garbled
    table."""
    if not isinstance(shift_ui, dict) or not shift_ui:
        raise cm.BenchError("sensitivity_groups: no device")
    out: dict = {}
    for dev, v in shift_ui.items():
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise cm.BenchError(f"sensitivity_groups: {dev!r}: {v!r} is not a finite number")
        out.setdefault(sensitivity_group(dev), []).append((dev, float(v)))
    return {g: (math.sqrt(sum(x * x for _, x in lst)),
                sorted(lst, key=lambda t: -abs(t[1]))) for g, lst in out.items()}


def lock_sensitivity(c: dict, folder: Path, cp_params: str = "", devices=None) -> dict:
    """The lock point's shift per sigma of each device of the PLL pump and
    the bias cell (DEVICES, default all of the loop set's there): one copy
    with +vtsigma on that device alone, beside a nominal copy, in pulse
    trains (lock_points; CP_PARAMS as there). Returns {"nominal": lock
    point UI, "shift_ui": {device: UI}, "kpd_a_per_ui", "cm_v", "cpu_s",
    "runs"}."""
    weights = read_lane_weights()
    groups = loop_groups(cm.leaf_netlist_text(), weights)
    devs = list(devices) if devices is not None else \
        [k for k in groups if k.startswith((INSTANCE["pll"] + ".", "xbias."))]
    for d in devs:
        if d not in groups:
            raise cm.BenchError(f"lock_sensitivity: {d!r} is not in the loop set")
    sig = float(c["vtsigma"])
    copies = {"nominal": None} | {d: {d: sig} for d in devs}
    r = lock_points(c, folder, copies, cp_params)
    nom = r["points"]["nominal"]
    return {"nominal": nom["lock_ui"], "kpd_a_per_ui": nom["kpd_a_per_ui"], "cm_v": nom["cm_v"],
            "shift_ui": {d: r["points"][d]["lock_ui"] - nom["lock_ui"] for d in devs},
            "cm_by_device_v": {d: r["points"][d]["cm_v"] for d in devs},
            "cpu_s": r["cpu_s"], "runs": r["runs"]}


def lock_deck(c: dict, weights: tuple, e_ui: float, t_stop_s: float = 14e-9,
              t_from_s: float = 6e-9, draws: dict | None = None,
              groups: dict | None = None) -> tuple[str, float, float]:
    """Pulsed transient of the PLL pump at vctrl = 0: err (up) 0.5 UI + E_UI
    and ref (dn) 1 UI wide every 2 UI, CML through 500 ohm with 15 ps edges,
    into the filter, vctrl held by the servo. Returns (deck, t_from, t_to)
    with the average taken over whole periods."""
    vdd = c["vdd"]
    hi, lo = input_levels("pll", vdd)
    per = 2 * UI
    edge = 15e-12
    n = whole_periods(t_from_s, t_stop_s, per)
    t_to = t_from_s + n * per

    def src(name, width):
        w = max(width - edge, 1e-12)
        return (f"V{name}_p {name}_ps 0 PULSE({lo:g} {hi:g} 50p {edge:g} {edge:g} {w:g} {per:g})\n"
                f"V{name}_n {name}_ns 0 PULSE({hi:g} {lo:g} 50p {edge:g} {edge:g} {w:g} {per:g})\n"
                f"R{name}_p {name}_ps {name}_p {R_IN_OHM:g}\nR{name}_n {name}_ns {name}_n {R_IN_OHM:g}\n")
    vcm = vdd / 2
    d = (cm.deck_head(f"pump bench: PLL pump lock-point residual, e = {e_ui:+.2f} UI", c)
         + f"Vsup vdd 0 {vdd:g}\nVsupb vddb 0 {vdd:g}\nIref vddb iref 100u\nRref vddb iref 1e6\n"
         + f"xbias iref vbn vddb 0 bias cwvbn={ringb.lane_wire_loads()['cwvbn']}\n" + f"Ven en 0 {vdd:g}\n"
         + src("up", (0.5 + e_ui) * UI) + src("dn", UI)
         + f"xcp_pll up_p up_n dn_p dn_n en vc_p vc_n vbt vbn vdd 0 cp nup={weights[0]} ndn={weights[1]}\n"
         + f"Xlpf vc_p vc_n 0 lpf cwvc={ringb.lane_loop_wire_load()}\nVtgt tgt 0 0\n" + servo_lines("vc_p", "vc_n", "tgt")
         + f".ic v(vc_p)={vcm:g} v(vc_n)={vcm:g} v(xlpf.zc)={vcm:g}\n"
         + ".control\n")
    if draws:
        g = {k: v for k, v in groups.items() if k in draws}
        d += mm.alter_lines(draws, g)
    d += (f"tran {float(cm.system()['sim']['tstep_s']):g} {t_stop_s:g}\n"
         + "let isrv = e_srv_p#branch\nlet vcm = (v(vc_p) + v(vc_n))/2\n"
         + f"meas tran iavg avg isrv from={t_from_s:g} to={t_to:g}\n"
         + f"meas tran cmavg avg vcm from={t_from_s:g} to={t_to:g}\n"
         + "echo USLOCK_DONE\n.endc\n.end\n")
    return d, t_from_s, t_to


def lock_residual(i_by_e: dict) -> tuple[float, float]:
    """(residual_ui, kpd_a_per_ui) from the average currents at e = -0.25,
    0, +0.25 UI: the slope between the ends and the zero crossing that the
    current at e = 0 implies. Raises on missing points or a slope that is
    not positive (more up must raise the current)."""
    try:
        im, i0, ip = (float(i_by_e[e]) for e in (-0.25, 0.0, 0.25))
    except KeyError as exc:
        raise cm.BenchError(f"lock_residual: missing point {exc}") from exc
    if not all(math.isfinite(x) for x in (im, i0, ip)):
        raise cm.BenchError("lock_residual: non-finite current")
    slope = (ip - im) / 0.5
    if slope <= 0:
        raise cm.BenchError(f"lock_residual: slope {slope:.3g} A/UI is not positive")
    return -i0 / slope, slope


# ----------------------------------------------------------------- main
def _print_curves(tag: str, cv: dict) -> None:
    vs = cv["idle_vctrl_v"]
    print(f"curves {tag} (schematic), vctrl V: " + " ".join(f"{v:+.2f}" for v in vs))
    for pump in PUMPS:
        d = cv[pump + "_detail"]
        for key, unit, sc in (("idle_a", "nA", 1e9), ("hold_a", "nA", 1e9),
                              ("up_a_curve", "uA", 1e6), ("dn_a_curve", "uA", 1e6)):
            print(f"  {pump} {key:10s} {unit}: " + " ".join(f"{x * sc:+9.3f}" for x in d[key]))
        for st in STATES:
            print(f"  {pump} cm_{st:4s} V:    " + " ".join(f"{x:9.4f}" for x in d[f"cm_{st}_v"]))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--seeds", type=int, default=SEEDS)
    ap.add_argument("--no-lock", action="store_true", help="skip the pulsed lock-point transients")
    ap.add_argument("--sensitivity", action="store_true",
                    help="only the lock point's shift per sigma of each PLL pump and bias device "
                         "(pulse trains, one copy a device)")
    ap.add_argument("--cp-params", default="",
                    help="with --sensitivity or --source-op: cp's own parameters set otherwise "
                         "in the bench's decks (cp_variant), e.g. 'kp=4 ncm=2'")
    ap.add_argument("--source-op", action="store_true",
                    help="only the PLL pump's operating point with up on (the P sources' Vsd, "
                         "vdssat, gm/gds), nominal")
    ap.add_argument("--devices", default="",
                    help="with --sensitivity: only these devices (comma-separated loop-set paths, "
                         "e.g. xcp_pll.nsrc_up_c0,xcp_pll.nsrc_dn_c0)")
    args = ap.parse_args(argv)
    t0 = time.time()
    try:
        c = cm.corner(args.corner)
        folder = cm.run_dir(f"pump/{c['name']}")
        weights = read_lane_weights()
        print(f"corner = {c['name']} process {c['process']} vdd {c['vdd']:g} temp {c['temp']:g}; "
              f"pll nup={weights['pll'][0]} ndn={weights['pll'][1]}, "
              f"fll nup={weights['fll'][0]} ndn={weights['fll'][1]}", flush=True)
        if args.devices and not args.sensitivity:
            raise cm.BenchError("--devices is for --sensitivity only")
        if args.cp_params and not (args.sensitivity or args.source_op):
            raise cm.BenchError("--cp-params is for --sensitivity and --source-op only")
        if args.cp_params and not re.fullmatch(r"\s*(\w+=[\w.+-]+\s*)+", args.cp_params):
            raise cm.BenchError(f"--cp-params {args.cp_params!r}: name=value pairs expected")
        if args.source_op:
            r = source_op(c, folder / "source_op", args.cp_params.strip())
            print(f"PLL pump, up held on, vctrl 0 (schematic, nominal), pump params "
                  f"{args.cp_params or 'as drawn'}: device, |Ids| uA, |Vds| V, vdssat V, gm/gds")
            for d in SOURCE_OP_DEVICES:
                q = r[d]
                print(f"  {d:10s} {q['ids'] * 1e6:8.3f} {q['vds']:.4f} {q['vdssat']:.4f} "
                      f"{q['gm'] / q['gds']:.2f}")
            for d, f in (("nsrc_up_c0", "nsrc_up"), ("nsrc_dn_c0", "nsrc_dn")):
                cm.figure(f"{f}_vsd_v", r[d]["vds"], "{:.4f}")
                cm.figure(f"{f}_vdssat_v", r[d]["vdssat"], "{:.4f}")
                cm.figure(f"{f}_vsd_over_vdssat", r[d]["vds"] / r[d]["vdssat"], "{:.3f}")
                cm.figure(f"{f}_gm_over_gds", r[d]["gm"] / r[d]["gds"], "{:.2f}")
            cm.figure("vcmg_v", r["vcmg_v"], "{:.4f}")
            cm.figure("cm_up_v", r["cm_v"], "{:.4f}")
            return 0
        if args.sensitivity:
            devs = [d.strip() for d in args.devices.split(",") if d.strip()] or None
            r = lock_sensitivity(c, folder / "sensitivity", args.cp_params.strip(), devs)
            print(f"lock point's shift per sigma ({c['vtsigma'] * 1e3:g} mV, +delvtrand) of each "
                  f"device, pulse trains (schematic), pump params {args.cp_params or 'as drawn'}:")
            for d, v in sorted(r["shift_ui"].items(), key=lambda t: -abs(t[1])):
                print(f"  {d:22s} {v:+.5f} UI  CM {r['cm_by_device_v'][d]:.4f} V")
            for grp, (rss, lst) in sensitivity_groups(r["shift_ui"]).items():
                key = re.sub(r"\W+", "_", grp.lower()).strip("_")
                cm.figure(f"sens_{key}_ui", rss, "{:.5f}")
                print(f"  {grp}: " + ", ".join(f"{d.split('.')[-1]} {v:+.4f}" for d, v in lst[:4]))
            cm.figure("sens_all_ui", math.sqrt(sum(v * v for v in r["shift_ui"].values())), "{:.5f}")
            cm.figure("lock_copy_nominal_ui", r["nominal"], "{:+.5f}")
            cm.figure("pll_kpd_copy_ua_per_ui", r["kpd_a_per_ui"] * 1e6, "{:.4f}")
            cm.figure("lock_cm_copy_v", r["cm_v"], "{:.4f}")
            cm.figure("lock_copies_cpu_s", r["cpu_s"], "{:.1f}")
            cm.figure("bench_time_s", time.time() - t0, "{:.0f}")
            return 0
        nom = curves(c, folder, None)
        _print_curves("nominal", nom)
        k0 = VCTRL_POINTS_V.index(0.0)
        for pump in PUMPS:
            p = nom[pump]
            cm.figure(f"{pump}_up_ua", p["up_a"] * 1e6, "{:.4f}")
            cm.figure(f"{pump}_dn_ua", p["dn_a"] * 1e6, "{:.4f}")
            cm.figure(f"{pump}_idle_max_na", abs(worst_abs(p["idle_a"])) * 1e9, "{:.4f}")
            cm.figure(f"{pump}_hold_max_na", abs(worst_abs(p["hold_a"])) * 1e9, "{:.4f}")
        cm.figure("pll_lock_offset_est_nominal_ui",
                  lock_offset_est_ui(nom["pll"]["up_a"], nom["pll"]["dn_a"], nom["pll"]["idle_a"][k0]),
                  "{:+.5f}")
        per_seed = {}
        groups = loop_groups(cm.leaf_netlist_text(), weights)
        drawn = {}
        for s in range(args.seeds):
            cv = curves(c, folder, s)
            per_seed[s] = cv
            for pump in PUMPS:
                drawn.update(cv[pump + "_detail"].get("drawn", {}))
            _print_curves(f"seed {s}", cv)
            e = lock_offset_est_ui(cv["pll"]["up_a"], cv["pll"]["dn_a"], cv["pll"]["idle_a"][k0])
            print(f"  seed {s}: pll lock_offset_est_ui {e:+.5f}", flush=True)
        if per_seed:
            want = set(subset(groups, ("xcp_pll.", "xcp_fll.", "xbias.")))
            if set(drawn) != want:
                raise cm.BenchError(f"read back {len(drawn)} of {len(want)} pump and bias devices")
            w = worst_over_seeds(per_seed)
            for pump in PUMPS:
                ww = w[pump]
                for key in ("idle_a", "hold_a"):
                    v, s = ww[key]
                    cm.figure(f"{pump}_{key[:-2]}_worst_na", v * 1e9, "{:+.4f}")
                    cm.figure(f"{pump}_{key[:-2]}_worst_seed", s, "{:d}")
                for key in ("up_a_min", "up_a_max", "dn_a_min", "dn_a_max"):
                    v, s = ww[key]
                    cm.figure(f"{pump}_{key}_ua", v * 1e6, "{:+.4f}")
            v, s = w["pll"]["lock_offset_est_ui"]
            cm.figure("pll_lock_offset_est_worst_ui", v, "{:+.5f}")
            cm.figure("pll_lock_offset_est_worst_seed", s, "{:d}")
            sig = mm.drawn_sigma_v(drawn)
            cm.figure("seeds", len(per_seed), "{:d}")
            cm.figure("vt_sigma_mv", sig * 1e3, "{:.3f}")
        if not args.no_lock:
            i_by_e, cms = {}, {}
            for e in (-0.25, 0.0, 0.25):
                deck, _, _ = lock_deck(c, weights["pll"], e)
                log = cm.run_ngspice(deck, folder / f"lock_nominal_{e:+.2f}", "lock")
                i_by_e[e] = cm.meas(log, "iavg")
                cms[e] = cm.meas(log, "cmavg")
            res, kpd = lock_residual(i_by_e)
            cm.figure("pll_kpd_nominal_ua_per_ui", kpd * 1e6, "{:.4f}")
            cm.figure("lock_residual_nominal_ui", res, "{:+.5f}")
            cm.figure("lock_cm_nominal_v", cms[0.0], "{:.4f}")
            if per_seed:
                copies = {"nominal": None}
                copies.update({s: subset(loop_draws(c, s, groups), ("xcp_pll.", "xbias."))
                               for s in per_seed})
                r = lock_points(c, folder / "lock_copies", copies)
                pts = r["points"]
                print("lock points from pulse trains (schematic; copies of the PLL pump, err "
                      "0.5 UI + e and ref 1 UI every 2 UI, vctrl 0): copy, lock UI, gain uA/UI, "
                      "CM V")
                for nm, q in pts.items():
                    print(f"  {nm!s:8s} {q['lock_ui']:+.5f} {q['kpd_a_per_ui'] * 1e6:8.4f} "
                          f"{q['cm_v']:.4f}")
                sp = seed_spread({s: pts[s]["lock_ui"] for s in per_seed},
                                 pts["nominal"]["lock_ui"])
                cm.figure("lock_copy_nominal_ui", pts["nominal"]["lock_ui"], "{:+.5f}")
                cm.figure("lock_seeds_dev_min_ui", sp["dev_min_ui"], "{:+.5f}")
                cm.figure("lock_seeds_dev_min_seed", sp["dev_min_seed"], "{:d}")
                cm.figure("lock_seeds_dev_max_ui", sp["dev_max_ui"], "{:+.5f}")
                cm.figure("lock_seeds_dev_max_seed", sp["dev_max_seed"], "{:d}")
                cm.figure("lock_seeds_worst_ui", sp["worst_ui"], "{:+.5f}")
                cm.figure("lock_seeds_worst_seed", sp["worst_seed"], "{:d}")
                cm.figure("lock_seeds_rms_ui", sp["rms_ui"], "{:.5f}")
                cm.figure("lock_copies_cpu_s", r["cpu_s"], "{:.1f}")
        cm.figure("bench_time_s", time.time() - t0, "{:.0f}")
    except (cm.BenchError, mm.MismatchError, ValueError, OSError) as exc:
        print(f"pump bench failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

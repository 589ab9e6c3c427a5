"""Block bench `hold`: how well the lane's loop nodes hold the loop voltage
and its common mode while both pumps are disabled (idle, relock), and how
they come up at power-up.

  python3 -m benches.hold --corner tt        (also slow, fast; --seeds N)

The circuit (every deck): the loop nodes vc_p/vc_n with everything the lane
hangs on them: the filter (circuits/lpf.sp), both pumps (circuits/cp.sp,
named and weighted as circuits/lane.sp instances them, en = 0 through
1 kohm, the PLL pump's inputs at the Hogge detector's idle CML levels and
the FLL pump's at fd_logic's idle CMOS levels, through 500 ohm), the
offset-current DAC at code 32 (circuits/cpdac.sp, code bits through
1 kohm), the ring's four vco_cells (band 8 through 1 kohm; chained s0 ->
s3 as in the ring, the first cell's input held by a bench source at the
ring's rest level -+75 mV through 1 kohm, so the cells stand still: their
varactors' leakage depends on vc_p/vc_n and the cells' DC bias, not on the
band or on the signal), and the bias cell fed 100 uA (1 Mohm Norton
resistance).

What is measured:
1. Leakage at the hold state (operating point): two bench servos hold
   v(vc_p) and v(vc_n) at vcm +- vctrl/2 through 1 Gohm each; the
   currents they supply are what the circuit draws there. vcm is the hold
   state's common mode: among vdd/2 + 0, +-10, +-20, +-30 mV, the middle of
   those at which the circuit's common-mode current is below 20 nA at
   vctrl = 0 (the keeper off, inside its window, whose centre is where the
   CMFB leaves the common mode; mismatch moves it off vdd/2; hold_cm). The ops run with
   gmin stepping and a 1e13 ohm shunt from every node to ground (at most
   0.07 pA at 0.7 V). An AC analysis of
   the same deck at 100 kHz (the servos frozen by 1 F on their source
   side, so the loop nodes see 1 Gohm) gives the capacitances: C_dm from a
   differential test current (vctrl per i_dm), C_cm from a common one (the
   common mode per the total current). Drifts: dvctrl/dt = i_dm / C_dm,
   dvcm/dt = i_cm / C_cm, with i_dm = (i_p - i_n)/2 and i_cm = i_p + i_n the
   currents the circuit delivers into the nodes.
2. A transient check: the same circuit with nothing holding the loop
   nodes, started (.ic) at the hold state, 1 us; vctrl and the common mode
   at 0.1 us and 1 us give the drifts. Its step limit is HOLD_TMAX_S, not
   the project's 1 ps (config [sim] tstep_s): nothing switches in hold, a
   1 us run at 1 ps costs about 8 ms a step (about two CPU-hours a corner),
   and a 20 ns window at 1 ps and at HOLD_TMAX_S agreed as the note "hold:
   the time step of the hold transients" records.
3. Power-up (nominal circuit): vdd and iref ramp from 0 in RAMP_S with
   every node at 0, both pumps disabled; vctrl and the common mode at the
   end (POWERUP_S), the time the common mode takes to reach 95 % of its
   final value, and the largest |vctrl| after the ramp. The same step limit.

Mismatch: seed None is the nominal circuit; a seed draws one threshold
offset per logical device of the pumps, the DAC and the bias cell
(benches/pump.py loop_groups: the lane's paths xcp_pll., xcp_fll.,
xcpdac., xbias.), applied with alter and read back.

Prints (figure = value, for information): per vctrl point and seed the
currents, capacitances and drifts; the worst over seeds and points of
|dvctrl/dt| and |dvcm/dt| (mV/us); the keepers' window (the held common
mode swept about vdd/2 at vctrl = 0, nominal: the common-mode current and
the edges where it passes +-20 nA, window_lo_mv / window_hi_mv against
vdd/2); the transient's drifts and the op's at the same point; the
power-up figures; cpu_s. Exits non-zero on any failure.

Function for the model bench:
  drift(c, folder, seed, vctrl_v=None, draws=None, transient=False) ->
      {"dvctrl_v_per_s", "dvcm_v_per_s", "points": [...], ...}
  at VCTRL_V when given, else the point of largest magnitude (each figure
  separately, sign kept) over VCTRL_POINTS_V.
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
from benches import mismatch as mm
from benches import pump as pb
from benches import ring as ringb

VCTRL_POINTS_V = (-0.2, -0.1, 0.0, 0.1, 0.2)
R_HOLD_SERVO_OHM = 1e9
F_AC_HZ = 1e5
HOLD_TMAX_S = 100e-12      # step limit of the hold and power-up transients (see above)
T_HOLD_S = 1e-6
T_HOLD_FROM_S = 0.1e-6
RAMP_S = 100e-9
POWERUP_S = 2e-6
BAND = 8
VCO_STAGES = 4
IN_SWING_V = 0.075         # the first cell's static input: rest level -+ this
SEEDS = 20


# ----------------------------------------------------------------- circuit
def hold_circuit(c: dict, weights: dict, rest_v: float, vdd_node: str = "vdd",
                 ramp: bool = False) -> list[str]:
    """Netlist lines of the held loop (see the module docstring). With RAMP,
    the supply, iref and the input levels ramp from 0 in RAMP_S."""
    vdd = c["vdd"]
    hi, lo = vdd, vdd - pb.CML_SWING_V

    def src(name, node, level):
        if ramp:
            return f"V{name} {node} 0 PWL(0 0 {RAMP_S:g} {level:g})"
        return f"V{name} {node} 0 {level:g}"
    lines = [src("sup", vdd_node, vdd), src("supb", "vddb", vdd)]
    if ramp:
        lines.append(f"Iref vddb iref PWL(0 0 {RAMP_S:g} 100u)")
    else:
        lines.append("Iref vddb iref 100u")
    lines += ["Rref vddb iref 1e6",
              f"xbias iref vbn vddb 0 bias cwvbn={ringb.lane_wire_loads()['cwvbn']}",
              src("en", "en_s", 0.0), "Ren en_s en 1k",
              src("hi", "lv_hi", hi), src("lo", "lv_lo", lo), "Vzero lv_z 0 0",
              f"Rpe_p lv_lo e_p {pb.R_IN_OHM:g}", f"Rpe_n lv_hi e_n {pb.R_IN_OHM:g}",
              f"Rpr_p lv_lo r_p {pb.R_IN_OHM:g}", f"Rpr_n lv_hi r_n {pb.R_IN_OHM:g}",
              f"Rfu_p lv_z fu_p {pb.R_IN_OHM:g}", f"Rfu_n lv_hi fu_n {pb.R_IN_OHM:g}",
              f"Rfd_p lv_z fd_p {pb.R_IN_OHM:g}", f"Rfd_n lv_hi fd_n {pb.R_IN_OHM:g}",
              f"xcp_pll e_p e_n r_p r_n en vc_p vc_n vbt_pll vbn {vdd_node} 0 cp "
              f"nup={weights['pll'][0]} ndn={weights['pll'][1]}",
              f"xcp_fll fu_p fu_n fd_p fd_n en vc_p vc_n vbt_fll vbn {vdd_node} 0 cp "
              f"nup={weights['fll'][0]} ndn={weights['fll'][1]}"]
    # the DAC at code 32 (cs5 = 1, cs4..cs0 = 0)
    for k in range(6):
        lines.append(f"Rcs{k} {'lv_hi' if k == 5 else 'lv_z'} cs{k} 1k")
    lines += [f"xcpdac cs5 cs4 cs3 cs2 cs1 cs0 vc_p vc_n vbt_pll {vdd_node} 0 cpdac",
              f"xlpf vc_p vc_n 0 lpf cwvc={ringb.lane_loop_wire_load()}"]
    for k, bit in zip((3, 2, 1, 0), ringb.band_bits(BAND)):
        lines.append(f"Rb{k} {'lv_hi' if bit else 'lv_z'} band{k} 1k")
    lines += [src("inp", "sin_p", rest_v + IN_SWING_V), src("inn", "sin_n", rest_v - IN_SWING_V),
              "Rin_p sin_p s_in_p 1k", "Rin_n sin_n s_in_n 1k"]
    prev = "s_in"
    for k in range(VCO_STAGES):
        lines.append(f"xs{k} {prev}_p {prev}_n s{k}_p s{k}_n vc_p vc_n band3 band2 band1 band0 "
                     f"vbn {vdd_node} 0 vco_cell")
        prev = f"s{k}"
    return lines


def applied_draws(draws: dict | None, groups: dict, prefixes) -> tuple[dict, dict]:
    """(draws, groups) of the devices under PREFIXES, for alter lines."""
    if not draws:
        return {}, {}
    d = {k: v for k, v in draws.items() if any(k.startswith(p) for p in prefixes)}
    return d, {k: groups[k] for k in d}


def op_deck(c: dict, weights: dict, rest_v: float, points, draws: dict | None,
            groups: dict | None, ac: bool = True, fresh: bool = True) -> str:
    """Leakage (and with AC the capacitances) at each (vctrl, vcm) of
    POINTS: for every point an op (servo currents from the voltages across
    the servo resistors) and two AC runs (differential, then common test
    current)."""
    vdd = c["vdd"]
    lines = [cm.deck_head(f"hold bench: leakage and capacitance, corner {c['name']}", c)]
    lines += hold_circuit(c, weights, rest_v)
    vcm = vdd / 2
    lines += ["* servos: E source -> 1 ohm -> h_x (1 F, frozen at AC) -> 1 Gohm -> loop node",
              f"Vtp tgt_p 0 {vcm:g}", f"Vtn tgt_n 0 {vcm:g}"]
    for s in ("p", "n"):
        lines += [f"E_h{s} hs_{s} 0 VOL = 'v(tgt_{s}) + 1e6*(v(tgt_{s}) - v(vc_{s}))'",
                  f"R_h{s} hs_{s} h_{s} 1", f"C_h{s} h_{s} 0 1",
                  f"R_s{s} h_{s} vc_{s} {R_HOLD_SERVO_OHM:g}"]
    lines += ["Iac_dm vc_n vc_p dc 0 ac 0", "Iac_cp 0 vc_p dc 0 ac 0", "Iac_cn 0 vc_n dc 0 ac 0",
              "* gmin stepping from the start, and 1e13 ohm from every node to ground",
              "* (at most 0.07 pA at 0.7 V): the held loop's op did not converge on some",
              "* seeds without it (docs/notes/hold-floating-op.md)",
              f".options noopiter rshunt={pb.RSHUNT_OHM:g}", ".control"]
    alters = ""
    if draws:
        d, g = applied_draws(draws, groups, ("xcp_pll.", "xcp_fll.", "xcpdac.", "xbias."))
        alters = mm.alter_lines(d, g).rstrip()
        lines += [alters, mm.readback_lines(g).rstrip()]
    for k, (v, vm) in enumerate(points):
        # each point starts afresh (reset undoes the alters: applied again),
        # unless a continuation (FRESH false) walks to it from the last
        if fresh:
            lines.append("reset")
            if alters:
                lines.append(alters)
        lines += [f"alter vtp dc = {vm + v / 2:.6g}", f"alter vtn dc = {vm - v / 2:.6g}",
                  "alter @iac_dm[acmag] = 0", "alter @iac_cp[acmag] = 0", "alter @iac_cn[acmag] = 0",
                  "option noopiter=1", "op", f"echo POINT {k}",
                  "print v(vc_p) v(vc_n) v(h_p) v(h_n)"]
        if not ac:
            continue
        # each ac runs its own operating point first: from the op just
        # solved, Newton's first try (noopiter off) lands on the same point
        # (the capacitances agreed to 7 digits at tt, seed 1) at a third of
        # the cost of gmin stepping again (docs/notes/model-record-cost.md)
        lines += ["option noopiter=0", "alter @iac_dm[acmag] = 1",
                  f"ac lin 1 {F_AC_HZ:g} {F_AC_HZ:g}",
                  "let ydm = 1/(v(vc_p) - v(vc_n))", "let cdm = imag(ydm)/(2*pi*frequency)",
                  f"echo POINT {k}", "print cdm",
                  "alter @iac_dm[acmag] = 0", "alter @iac_cp[acmag] = 0.5",
                  "alter @iac_cn[acmag] = 0.5",
                  f"ac lin 1 {F_AC_HZ:g} {F_AC_HZ:g}",
                  "let ycm = 1/((v(vc_p) + v(vc_n))/2)", "let ccm = imag(ycm)/(2*pi*frequency)",
                  f"echo POINT {k}", "print ccm"]
    lines += ["echo USLOCK_DONE", ".endc", ".end", ""]
    return "\n".join(lines)


_NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


CONT_STEPS = 5


def run_points(c: dict, weights: dict, rest_v: float, points, draws: dict | None,
               groups: dict | None, ac: bool, folder: Path, name: str) -> dict:
    """parse_points() of every (vctrl, vcm) of POINTS, each its own deck;
    one that does not converge is run again with a 1e11 ohm shunt
    (benches/pump.py run_with_retry) and, last, as a continuation from
    (0, vdd/2) in CONT_STEPS steps. Retries are printed."""
    out = {}
    vmid = c["vdd"] / 2
    for k, p in enumerate(points):
        deck = op_deck(c, weights, rest_v, [p], draws, groups, ac=ac)
        sub = folder / f"{name}_{k:02d}"
        try:
            log, shunt = pb.run_with_retry(deck, sub, name, shunts=(pb.RETRY_SHUNTS_OHM[-1],))
            out[k] = parse_points(log, 1, ac=ac)[0]
            if shunt is not None:
                print(f"# {name} point {k} {p}: retried with rshunt {shunt:g}", flush=True)
            elif suspect_point(out[k]) or not held_point(out[k], p):
                # an op that needs about the keeper's cap or more at a node, or one
                # that does not hold the point (ngspice's transient op, after gmin and
                # source stepping failed, left the 1 F servo nodes unsettled): at some
                # seeds the 1e13 ohm shunt left a node nearly floating and the op's
                # servo current followed gmin (docs/notes/cp-hold-op-shunt.md); the
                # point is solved again with the retry's 1e11 ohm shunt, whatever it gives
                i0 = node_currents(out[k])
                r = pb.RETRY_SHUNTS_OHM[-1]
                deck2 = deck.replace(f"rshunt={pb.RSHUNT_OHM:g}", f"rshunt={r:g}", 1)
                if deck2 == deck:
                    raise cm.BenchError(f"{name} point {k}: no rshunt option to replace")
                log = cm.run_ngspice(deck2, sub, f"{name}_rshunt{r:.0e}")
                out[k] = parse_points(log, 1, ac=ac)[0]
                i1 = node_currents(out[k])
                print(f"# {name} point {k} {p}: servo currents {i0[0] * 1e9:+.1f} / "
                      f"{i0[1] * 1e9:+.1f} nA with rshunt {pb.RSHUNT_OHM:g}, solved again with "
                      f"rshunt {r:g}: {i1[0] * 1e9:+.1f} / {i1[1] * 1e9:+.1f} nA", flush=True)
            if ac and abs(out[k]["vp"] - out[k]["vn"] - p[0]) > HELD_TOL_V:
                # an operating point (ac: the drift's point, whose vctrl drift() checks to
                # HELD_TOL_V) that the retries did not hold (fast seed 2 at vctrl -0.2 V:
                # the first op's ac failed at iref, and the 1e11 ohm solve held -0.1727 V):
                # the continuation from (0, vdd/2) below. The common-mode search's points
                # (no ac) read only the servo current's sign, as before
                raise cm.BenchError(f"{name} point {k}: the retries held "
                                    f"({out[k]['vp']:.4f}, {out[k]['vn']:.4f}) V")
        except cm.BenchError as exc:
            steps = [(p[0] * f, vmid + (p[1] - vmid) * f)
                     for f in np.linspace(0.0, 1.0, CONT_STEPS)]
            cdeck = op_deck(c, weights, rest_v, steps, draws, groups, ac=ac, fresh=False)
            try:
                log = cm.run_ngspice(cdeck, folder / f"{name}_{k:02d}_cont", name)
            except cm.BenchError as exc2:
                raise cm.BenchError(f"{name} point {k} {p}: {exc}; continuation: {exc2}") from exc2
            out[k] = parse_points(log, CONT_STEPS, ac=ac)[CONT_STEPS - 1]
            print(f"# {name} point {k} {p}: by continuation", flush=True)
    return out


def parse_points(log: str, n_points: int, ac: bool = True) -> dict:
    """{k: {"vp", "vn", "hp", "hn", "cdm", "ccm"}} from op_deck's log (ngspice
    prints an AC vector as 'cdm = real,imag'); without AC only the voltages.
    Every point must carry every value once; anything else raises."""
    want = {"v(vc_p)": "vp", "v(vc_n)": "vn", "v(h_p)": "hp", "v(h_n)": "hn"}
    if ac:
        want.update({"cdm": "cdm", "ccm": "ccm"})
    out: dict = {}
    for blk in re.split(r"^POINT\s+", log, flags=re.M)[1:]:
        head, _, body = blk.partition("\n")
        if not re.fullmatch(r"\d+", head.strip()):
            raise cm.BenchError(f"hold log: garbled point marker {head!r}")
        k = int(head)
        rec = out.setdefault(k, {})
        for line in body.splitlines():
            m = re.match(rf"^\s*([\w()]+)\s*=\s*{_NUM}\s*(?:,\s*{_NUM})?\s*$", line)
            if m and m.group(1) in want:
                key = want[m.group(1)]
                if key in rec:
                    raise cm.BenchError(f"hold log: point {k} prints {key} twice")
                rec[key] = float(m.group(2))
    if set(out) != set(range(n_points)):
        raise cm.BenchError(f"hold log: points {sorted(out)}, expected 0..{n_points - 1}")
    for k, rec in out.items():
        missing = set(want.values()) - set(rec)
        if missing:
            raise cm.BenchError(f"hold log: point {k} lacks {sorted(missing)}")
        if not all(math.isfinite(x) for x in rec.values()):
            raise cm.BenchError(f"hold log: point {k} has a non-finite value")
    return out


def drift_rates(vp: float, vn: float, hp: float, hn: float, cdm: float, ccm: float,
                r_servo_ohm: float = R_HOLD_SERVO_OHM) -> dict:
    """Currents the circuit delivers into the loop nodes and the drifts they
    cause. The servo on node x supplies (h_x - v_x)/R into it, so the
    circuit delivers i_x = -(h_x - v_x)/R; i_dm = (i_p - i_n)/2,
    i_cm = i_p + i_n; dvctrl/dt = i_dm/C_dm, dvcm/dt = i_cm/C_cm. Raises
    on a capacitance that is not positive or a non-finite input."""
    vals = [float(x) for x in (vp, vn, hp, hn, cdm, ccm, r_servo_ohm)]
    if not all(math.isfinite(x) for x in vals):
        raise cm.BenchError("drift_rates: non-finite input")
    if cdm <= 0 or ccm <= 0 or r_servo_ohm <= 0:
        raise cm.BenchError(f"drift_rates: capacitances {cdm:.3g}, {ccm:.3g} F and the servo "
                            "resistance must be positive")
    idm, icm = servo_currents(vp, vn, hp, hn, r_servo_ohm)
    return {"i_dm_a": idm, "i_cm_a": icm, "c_dm_f": cdm, "c_cm_f": ccm,
            "dvctrl_v_per_s": idm / cdm, "dvcm_v_per_s": icm / ccm,
            "vctrl_v": vp - vn, "vcm_v": (vp + vn) / 2}


# a held node's current at or above the keeper's cap (~157 nA at tt: a point at the cap
# is solved twice and gives the same currents; one that followed gmin gave 0.34-6.5 uA)
SUSPECT_A = 150e-9


def node_currents(point: dict) -> tuple[float, float]:
    """(i_p, i_n): the currents the circuit draws from the servos at each
    loop node of a parse_points point."""
    vals = [float(point[k]) for k in ("vp", "vn", "hp", "hn")]
    if not all(math.isfinite(x) for x in vals):
        raise cm.BenchError("node_currents: non-finite point")
    vp, vn, hp, hn = vals
    return (hp - vp) / R_HOLD_SERVO_OHM, (hn - vn) / R_HOLD_SERVO_OHM


def suspect_point(point: dict, limit_a: float = SUSPECT_A) -> bool:
    """True when a held point's servo current at either loop node exceeds
    LIMIT_A: about what the keeper (capped at ~157 nA a node at tt) and
    leakage can draw."""
    return max(abs(x) for x in node_currents(point)) > limit_a


HELD_TOL_V = 1e-3            # a held node within this of its target (the drift check's)


def held_point(point: dict, target, tol_v: float = HELD_TOL_V) -> bool:
    """True when a parse_points point holds TARGET (vctrl, vcm): v(vc_p)
    within TOL_V of vcm + vctrl/2 and v(vc_n) of vcm - vctrl/2."""
    try:
        vctrl, vcm = (float(x) for x in target)
        vp, vn = float(point["vp"]), float(point["vn"])
    except (TypeError, ValueError, KeyError) as exc:
        raise cm.BenchError(f"held_point: garbled point or target {target!r}") from exc
    if not all(math.isfinite(x) for x in (vctrl, vcm, vp, vn)):
        raise cm.BenchError("held_point: non-finite point or target")
    return abs(vp - (vcm + vctrl / 2)) <= tol_v and abs(vn - (vcm - vctrl / 2)) <= tol_v


def servo_currents(vp: float, vn: float, hp: float, hn: float,
                   r_servo_ohm: float = R_HOLD_SERVO_OHM) -> tuple[float, float]:
    """(i_dm, i_cm): the currents the circuit delivers into the loop nodes,
    i_x = -(h_x - v_x)/R, i_dm = (i_p - i_n)/2, i_cm = i_p + i_n."""
    vals = [float(x) for x in (vp, vn, hp, hn, r_servo_ohm)]
    if not all(math.isfinite(x) for x in vals) or r_servo_ohm <= 0:
        raise cm.BenchError("servo_currents: non-finite input or resistance")
    ip = -(hp - vp) / r_servo_ohm
    i_n = -(hn - vn) / r_servo_ohm
    return (ip - i_n) / 2, ip + i_n


def window_edges(vcm_v, icm_a, thr_a: float) -> tuple[float, float]:
    """The keeper's window from a sweep of the held common mode VCM_V (rising)
    and the common-mode current ICM_A the circuit delivers there (> 0 pushes
    up): the lower edge is where the current, coming down from below, falls
    to +THR_A; the upper where it passes -THR_A (linear interpolation).
    Raises when the sweep is not rising, does not start above +THR_A and
    end below -THR_A, or is garbled."""
    x, y = np.asarray(vcm_v, float), np.asarray(icm_a, float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3 or not np.all(np.isfinite(x) & np.isfinite(y)):
        raise cm.BenchError("window_edges: garbled sweep")
    if np.any(np.diff(x) <= 0) or not thr_a > 0:
        raise cm.BenchError("window_edges: the sweep must rise and the threshold be positive")
    if not (y[0] > thr_a and y[-1] < -thr_a):
        raise cm.BenchError(f"window_edges: the sweep does not reach the keeper on both sides "
                            f"({y[0]:.3g} A at the bottom, {y[-1]:.3g} A at the top)")

    def cross(level):
        k = int(np.flatnonzero((y[:-1] - level) * (y[1:] - level) <= 0)[0])
        return float(x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))
    return cross(thr_a), cross(-thr_a)


def pick(points: list, key: str, vctrl_v: float | None) -> dict:
    """The point at VCTRL_V (within 1 mV) or, when None, the one whose KEY
    has the largest magnitude. Raises on an empty list or no such point."""
    if not points:
        raise cm.BenchError("pick: no points")
    if vctrl_v is None:
        return max(points, key=lambda p: abs(p[key]))
    near = [p for p in points if abs(p["vctrl_v"] - vctrl_v) <= 1e-3]
    if not near:
        raise cm.BenchError(f"pick: no point at vctrl {vctrl_v:+.4f} V")
    return near[0]


# ----------------------------------------------------------------- transients
def tran_deck(c: dict, weights: dict, rest_v: float, vctrl_v: float, draws: dict | None,
              groups: dict | None, vcm_v: float | None = None) -> str:
    """Nothing holds the loop nodes: .ic at the hold state (VCTRL_V and the
    common mode VCM_V, vdd/2 when None), T_HOLD_S."""
    vdd = c["vdd"]
    vcm = vdd / 2 if vcm_v is None else float(vcm_v)
    lines = [cm.deck_head(f"hold bench: floating hold transient at vctrl {vctrl_v:+.3f} V, "
                          f"corner {c['name']}", c)]
    lines += hold_circuit(c, weights, rest_v)
    lines += [f".ic v(vc_p)={vcm + vctrl_v / 2:.6g} v(vc_n)={vcm - vctrl_v / 2:.6g} "
              f"v(xlpf.zc)={vcm + vctrl_v / 2:.6g}", ".options klu", ".control"]
    if draws:
        d, g = applied_draws(draws, groups, ("xcp_pll.", "xcp_fll.", "xcpdac.", "xbias."))
        lines += [mm.alter_lines(d, g).rstrip()]
    lines += [f"tran {HOLD_TMAX_S:g} {T_HOLD_S:g} 0 {HOLD_TMAX_S:g}",
              "let vct = v(vc_p) - v(vc_n)", "let vcm = (v(vc_p) + v(vc_n))/2",
              f"meas tran vct_a find vct at={T_HOLD_FROM_S:g}",
              f"meas tran vct_b find vct at={T_HOLD_S:g}",
              f"meas tran vcm_a find vcm at={T_HOLD_FROM_S:g}",
              f"meas tran vcm_b find vcm at={T_HOLD_S:g}",
              "meas tran vct_0 find vct at=1e-12", "meas tran vcm_0 find vcm at=1e-12",
              "echo USLOCK_DONE", ".endc", ".end", ""]
    return "\n".join(lines)


def tran_drift(log: str) -> dict:
    """Drifts (V/s) between T_HOLD_FROM_S and T_HOLD_S from tran_deck's log."""
    v = {k: cm.meas(log, k) for k in ("vct_a", "vct_b", "vcm_a", "vcm_b", "vct_0", "vcm_0")}
    dt = T_HOLD_S - T_HOLD_FROM_S
    return {"dvctrl_v_per_s": (v["vct_b"] - v["vct_a"]) / dt,
            "dvcm_v_per_s": (v["vcm_b"] - v["vcm_a"]) / dt, **v}


def powerup_deck(c: dict, weights: dict, rest_v: float) -> str:
    """vdd, iref and every input level ramp from 0 in RAMP_S; every node
    starts at 0 (uic); both pumps disabled; POWERUP_S."""
    lines = [cm.deck_head(f"hold bench: power-up, corner {c['name']}", c)]
    lines += hold_circuit(c, weights, rest_v, ramp=True)
    lines += [".options klu", ".control",
              f"tran {HOLD_TMAX_S:g} {POWERUP_S:g} 0 {HOLD_TMAX_S:g} uic",
              "let vct = v(vc_p) - v(vc_n)", "let vcm = (v(vc_p) + v(vc_n))/2",
              "set wr_singlescale", "wrdata powerup.txt vct vcm",
              "echo USLOCK_DONE", ".endc", ".end", ""]
    return "\n".join(lines)


def read_single_scale(path: Path, nvec: int) -> np.ndarray:
    """An ngspice wrdata file written with wr_singlescale: time and NVEC
    vectors. Raises on a missing file, a wrong width or fewer than 10 rows."""
    if not Path(path).exists():
        raise cm.BenchError(f"missing waveform file {path}")
    d = np.loadtxt(path, ndmin=2)
    if d.shape[1] != 1 + nvec or d.shape[0] < 10:
        raise cm.BenchError(f"{path}: shape {d.shape}, expected {1 + nvec} columns")
    return d


def powerup_figures(t, vct, vcm, t_ramp_s: float = RAMP_S) -> dict:
    """From the power-up waveforms: the final vctrl and common mode (mean
    over the last 5 % of the run), the time at which the common mode last
    entered 95 % of its final value (settle_s, measured from t = 0), and
    the largest |vctrl| after the ramp. Raises on garbled input or a run
    that ends inside the ramp or whose common mode never leaves 0."""
    t, vct, vcm = (np.asarray(a, float) for a in (t, vct, vcm))
    if t.ndim != 1 or t.shape != vct.shape or t.shape != vcm.shape or t.size < 10:
        raise cm.BenchError("powerup_figures: t, vctrl and vcm must be equal 1-D arrays")
    if not np.all(np.isfinite(t) & np.isfinite(vct) & np.isfinite(vcm)) or np.any(np.diff(t) <= 0):
        raise cm.BenchError("powerup_figures: NaN or non-increasing time")
    if t[-1] <= 2 * t_ramp_s:
        raise cm.BenchError("powerup_figures: the run ends within twice the ramp")
    tail = t >= t[0] + 0.95 * (t[-1] - t[0])
    cm_end, vct_end = float(np.mean(vcm[tail])), float(np.mean(vct[tail]))
    if cm_end <= 0.05:
        raise cm.BenchError(f"powerup_figures: the common mode ends at {cm_end:.3f} V")
    out = np.flatnonzero(np.abs(vcm - cm_end) > 0.05 * cm_end)
    settle = float(t[out[-1] + 1]) if out.size and out[-1] + 1 < t.size else float(t[0])
    after = t >= t_ramp_s
    return {"vctrl_end_v": vct_end, "vcm_end_v": cm_end, "settle_s": settle,
            "vctrl_max_abs_v": float(np.max(np.abs(vct[after])))}


WINDOW_DV = tuple(0.01 * k for k in range(-7, 8))   # held CM - vdd/2, V
WINDOW_THR_A = 20e-9
CM_CANDIDATES_V = (0.0, 0.01, -0.01, 0.02, -0.02, 0.03, -0.03)   # hold state CM - vdd/2


def hold_cm(vmid: float, offsets, icm_a, thr_a: float) -> float:
    """The hold state's common mode: VMID + the middle of the OFFSETS at
    which the circuit's common-mode current ICM_A is below THR_A in
    magnitude (the keeper off: inside its window, whose centre is where the
    CMFB leaves the common mode); the quiet offsets must be contiguous once
    sorted. Raises when none is quiet, they are not contiguous, or on
    garbled input."""
    offs = [float(o) for o in offsets]
    cur = [float(i) for i in icm_a]
    if len(offs) != len(cur) or not offs or not all(math.isfinite(x) for x in offs + cur):
        raise cm.BenchError("hold_cm: offsets and currents must be equal, finite lists")
    order = sorted(range(len(offs)), key=lambda k: offs[k])
    quiet = [k for k in order if abs(cur[k]) < thr_a]
    if not quiet:
        raise cm.BenchError(f"hold_cm: the keeper acts at every common mode tried "
                            f"({min(cur):.3g}..{max(cur):.3g} A)")
    pos = [order.index(k) for k in quiet]
    if pos != list(range(pos[0], pos[0] + len(pos))):
        raise cm.BenchError("hold_cm: the quiet common modes are not one range")
    lo, hi = offs[quiet[0]], offs[quiet[-1]]
    mids = [offs[k] for k in quiet]
    return vmid + min(mids, key=lambda o: abs(o - 0.5 * (lo + hi)))


def keeper_window(c: dict, folder: Path) -> dict:
    """The held common mode swept by WINDOW_DV about vdd/2 at vctrl = 0
    (nominal circuit, ops only): the common-mode current the circuit
    delivers at each, and the keeper's window edges (window_edges at
    WINDOW_THR_A)."""
    weights = pb.read_lane_weights()
    rest = ringb.rest_level(c, folder / "ring")
    pts = [(0.0, c["vdd"] / 2 + d) for d in WINDOW_DV]
    got = run_points(c, weights, rest, pts, None, None, False, folder / "window", "w")
    vcm, icm = [], []
    for k in range(len(pts)):
        p = got[k]
        vcm.append(0.5 * (p["vp"] + p["vn"]))
        icm.append(servo_currents(p["vp"], p["vn"], p["hp"], p["hn"])[1])
    lo, hi = window_edges(vcm, icm, WINDOW_THR_A)
    return {"vcm_v": vcm, "icm_a": icm, "lo_v": lo, "hi_v": hi}


# ----------------------------------------------------------------- API
def drift(c: dict, folder: Path, seed: int | None, vctrl_v: float | None = None,
          draws: dict | None = None, transient: bool = False) -> dict:
    """Hold drifts at corner C (see the module docstring). Returns
    {"dvctrl_v_per_s", "dvcm_v_per_s"} at VCTRL_V (else each figure's
    largest magnitude over VCTRL_POINTS_V), "points" (every point's currents,
    capacitances and drifts), and with TRANSIENT "transient" (the floating
    run's drifts at the same vctrl as dvctrl_v_per_s). SEED None: nominal;
    DRAWS overrides the seed's draw with the lane's own offsets."""
    folder = Path(folder)
    weights = pb.read_lane_weights()
    groups = pb.loop_groups(cm.leaf_netlist_text(), weights)
    if draws is not None:
        draws = {k: float(v) for k, v in draws.items() if k in groups}
        if not draws:
            raise cm.BenchError("drift: the draws hold no loop device")
    elif seed is not None:
        draws = pb.loop_draws(c, int(seed), groups)
    rest = ringb.rest_level(c, folder / "ring")
    vctrls = list(VCTRL_POINTS_V) if vctrl_v is None else [float(vctrl_v)]
    tag = "nominal" if seed is None else f"seed{seed:02d}"
    # the hold state's common mode: nearest vdd/2 where the keepers are off
    # (the CMFB leaves it inside their window; a seed's window may sit off
    # vdd/2, and where a keeper acts the common mode is held, not drifting)
    # found once at vctrl = 0: the window is a common-mode threshold (the
    # follower-averaged sense), the same at every vctrl
    cands = [(0.0, c["vdd"] / 2 + d) for d in CM_CANDIDATES_V]
    got = run_points(c, weights, rest, cands, draws, groups, False, folder / tag, "cm")
    icm = [servo_currents(got[k]["vp"], got[k]["vn"], got[k]["hp"], got[k]["hn"])[1]
           for k in range(len(cands))]
    vm = hold_cm(c["vdd"] / 2, CM_CANDIDATES_V, icm, WINDOW_THR_A)
    pts = run_points(c, weights, rest, [(v, vm) for v in vctrls], draws, groups, True,
                     folder / tag, "op")
    # the window moves a few mV with vctrl (the follower on the higher node
    # nears its source's triode edge): a point where the keeper acts gets its
    # own hold common mode, searched at its vctrl
    for k, v in enumerate(vctrls):
        p = pts[k]
        if abs(servo_currents(p["vp"], p["vn"], p["hp"], p["hn"])[1]) < WINDOW_THR_A:
            continue
        cands = [(v, c["vdd"] / 2 + d) for d in CM_CANDIDATES_V]
        got = run_points(c, weights, rest, cands, draws, groups, False, folder / tag, f"cm{k}")
        icm = [servo_currents(got[j]["vp"], got[j]["vn"], got[j]["hp"], got[j]["hn"])[1]
               for j in range(len(cands))]
        vmk = hold_cm(c["vdd"] / 2, CM_CANDIDATES_V, icm, WINDOW_THR_A)
        pts[k] = run_points(c, weights, rest, [(v, vmk)], draws, groups, True,
                            folder / tag, f"op{k}")[0]
        print(f"# hold {tag}: at vctrl {v:+.2f} V the keeper acted at {vm:.4f} V; held at "
              f"{vmk:.4f} V", flush=True)
    if draws:
        d, g = applied_draws(draws, groups, ("xcp_pll.", "xcp_fll.", "xcpdac.", "xbias."))
        logs = sorted((folder / tag).glob("op_00*/op.log")) + sorted((folder / tag).glob("op_00*/op_*.log"))
        if not logs:
            raise cm.BenchError(f"hold {tag}: no log of the first point to read the offsets back")
        try:
            back = mm.read_back(logs[0].read_text(), g)
        except mm.MismatchError as exc:
            raise cm.BenchError(f"hold {tag}: {exc}") from exc
        if any(abs(back[k] - d[k]) > 1e-6 for k in d):
            raise cm.BenchError(f"hold {tag}: offsets read back differ from those drawn")
    points = []
    for k, v in enumerate(vctrls):
        p = pts[k]
        r = drift_rates(p["vp"], p["vn"], p["hp"], p["hn"], p["cdm"], p["ccm"])
        if abs(r["vctrl_v"] - v) > 1e-3:
            raise cm.BenchError(f"hold {tag}: the servo held {r['vctrl_v']:+.4f} V for {v:+.4f} V")
        points.append(r)
    dm = pick(points, "dvctrl_v_per_s", vctrl_v)
    cmp_ = pick(points, "dvcm_v_per_s", vctrl_v)
    out = {"dvctrl_v_per_s": dm["dvctrl_v_per_s"], "dvcm_v_per_s": cmp_["dvcm_v_per_s"],
           "vctrl_dm_v": dm["vctrl_v"], "vctrl_cm_v": cmp_["vctrl_v"], "points": points}
    if transient:
        vt = dm["vctrl_v"]
        tl = cm.run_ngspice(tran_deck(c, weights, rest, vt, draws, groups, dm["vcm_v"]),
                            folder / f"tran_{tag}", "hold_tran", timeout_s=4 * 3600)
        out["transient"] = {"vctrl_v": vt, "vcm_v": dm["vcm_v"], **tran_drift(tl)}
    return out


# ----------------------------------------------------------------- main
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--seeds", type=int, default=SEEDS)
    ap.add_argument("--no-transient", action="store_true", help="skip the hold and power-up transients")
    args = ap.parse_args(argv)
    t0 = time.time()
    try:
        c = cm.corner(args.corner)
        folder = cm.run_dir(f"hold/{c['name']}")
        print(f"corner = {c['name']} process {c['process']} vdd {c['vdd']:g} temp {c['temp']:g}",
              flush=True)
        results = {None: drift(c, folder, None, transient=not args.no_transient)}
        for s in range(args.seeds):
            results[s] = drift(c, folder, s)
        print("points (schematic): seed, vctrl V, vcm V, i_dm nA, i_cm nA, C_dm pF, C_cm pF, "
              "dvctrl mV/us, dvcm mV/us")
        worst_dm, worst_cm = None, None
        for s, r in results.items():
            for p in r["points"]:
                print(f"  {'nom' if s is None else s:>4} {p['vctrl_v']:+.3f} {p['vcm_v']:.4f} "
                      f"{p['i_dm_a'] * 1e9:+9.4f} {p['i_cm_a'] * 1e9:+9.4f} {p['c_dm_f'] * 1e12:7.3f} "
                      f"{p['c_cm_f'] * 1e12:7.4f} {p['dvctrl_v_per_s'] * 1e-3:+9.5f} "
                      f"{p['dvcm_v_per_s'] * 1e-3:+9.5f}")
                if worst_dm is None or abs(p["dvctrl_v_per_s"]) > abs(worst_dm[0]):
                    worst_dm = (p["dvctrl_v_per_s"], s, p["vctrl_v"])
                if worst_cm is None or abs(p["dvcm_v_per_s"]) > abs(worst_cm[0]):
                    worst_cm = (p["dvcm_v_per_s"], s, p["vctrl_v"])
        nom = results[None]
        cm.figure("dvctrl_nominal_mv_per_us", nom["dvctrl_v_per_s"] * 1e-3, "{:+.5f}")
        cm.figure("dvcm_nominal_mv_per_us", nom["dvcm_v_per_s"] * 1e-3, "{:+.5f}")
        cm.figure("dvctrl_worst_mv_per_us", worst_dm[0] * 1e-3, "{:+.5f}")
        cm.figure("dvctrl_worst_seed", -1 if worst_dm[1] is None else worst_dm[1], "{:d}")
        cm.figure("dvctrl_worst_vctrl_v", worst_dm[2], "{:+.3f}")
        cm.figure("dvcm_worst_mv_per_us", worst_cm[0] * 1e-3, "{:+.5f}")
        cm.figure("dvcm_worst_seed", -1 if worst_cm[1] is None else worst_cm[1], "{:d}")
        cm.figure("dvcm_worst_vctrl_v", worst_cm[2], "{:+.3f}")
        cm.figure("c_dm_pf", nom["points"][0]["c_dm_f"] * 1e12, "{:.4f}")
        cm.figure("c_cm_pf", nom["points"][0]["c_cm_f"] * 1e12, "{:.4f}")
        if args.seeds:
            cm.figure("seeds", args.seeds, "{:d}")
        win = keeper_window(c, folder)
        print("keeper window (schematic, nominal, vctrl = 0): held CM V, CM current nA")
        for a, b in zip(win["vcm_v"], win["icm_a"]):
            print(f"  {a:.4f} {b * 1e9:+10.3f}")
        cm.figure("window_lo_mv", (win["lo_v"] - c["vdd"] / 2) * 1e3, "{:+.2f}")
        cm.figure("window_hi_mv", (win["hi_v"] - c["vdd"] / 2) * 1e3, "{:+.2f}")
        if not args.no_transient:
            tr = nom["transient"]
            cm.figure("tran_vctrl_v", tr["vctrl_v"], "{:+.3f}")
            cm.figure("tran_vcm_v", tr["vcm_v"], "{:.4f}")
            op_dm = pick(nom["points"], "dvctrl_v_per_s", tr["vctrl_v"])
            cm.figure("op_dvctrl_at_tran_mv_per_us", op_dm["dvctrl_v_per_s"] * 1e-3, "{:+.5f}")
            cm.figure("op_dvcm_at_tran_mv_per_us", op_dm["dvcm_v_per_s"] * 1e-3, "{:+.5f}")
            cm.figure("tran_dvctrl_mv_per_us", tr["dvctrl_v_per_s"] * 1e-3, "{:+.5f}")
            cm.figure("tran_dvcm_mv_per_us", tr["dvcm_v_per_s"] * 1e-3, "{:+.5f}")
            weights = pb.read_lane_weights()
            rest = ringb.rest_level(c, folder / "ring")
            cm.run_ngspice(powerup_deck(c, weights, rest), folder / "powerup", "powerup",
                           timeout_s=4 * 3600)
            w = read_single_scale(folder / "powerup" / "powerup.txt", 2)
            pu = powerup_figures(w[:, 0], w[:, 1], w[:, 2])
            cm.figure("powerup_vctrl_end_mv", pu["vctrl_end_v"] * 1e3, "{:+.3f}")
            cm.figure("powerup_vctrl_max_mv", pu["vctrl_max_abs_v"] * 1e3, "{:.3f}")
            cm.figure("powerup_vcm_end_v", pu["vcm_end_v"], "{:.4f}")
            cm.figure("powerup_settle_us", pu["settle_s"] * 1e6, "{:.3f}")
        cm.figure("bench_time_s", time.time() - t0, "{:.0f}")
    except (cm.BenchError, mm.MismatchError, ValueError, OSError) as exc:
        print(f"hold bench failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Offset calibration of the limiting amplifier, as the logic performs it.

With cal = 1 the first la_stage shorts its inputs; the sign of the la output
(the bit a latch would sample) drives a successive-approximation search of
os5..os0 from the MSB, starting at code 32; the code with the smallest
|output| among the search's last code and its neighbours is kept. The
residual offset, input-referred, is the output offset at that code divided
by the la's small-signal gain (measured at that code with cal = 0 and a
+-2 mV differential step at the pads, through term and ctle).

The la sits in its lane context: bias cell, term and ctle before it (pads
held at config [tx] vcm_v), its output loaded by the next-stage dummy of
benches/frontend.py. All 64 codes are solved in one ngspice process (a
transient that steps the code as the logic's register would, read at the end
of each code's hold), the search reads that table; a second short process
measures the gain at the chosen code (DC operating points).

Mismatch: DELVT maps device paths below the la instance (e.g.
"xs1.nin_p", "xs2.ntail", "xdac.ncs_t3_b5") to BSIM-CMG delvtrand values in
volts (positive lowers |Vth|); each is applied with ngspice's `alter` to the
flattened instance n.xla.<path>. The circuits need no parameters for it.

Usage: python3 -m benches.offset_cal --corner tt
"""
from __future__ import annotations

import argparse
import re

import numpy as np

from benches import common as cm
from benches import frontend as fe

DELTA_V = 2e-3  # differential pad step for the gain measurement


def la_devices() -> list[str]:
    """Paths (below the la instance) of every transistor of la: la_stage x 2
    (xs1, xs2) and the offdac (xdac), read from the leaf netlist."""
    text = cm.leaf_netlist_text()
    out = []
    for sub, inst in (("la_stage", ("xs1", "xs2")), ("offdac", ("xdac",))):
        m = text.lower().split(f".subckt {sub} ", 1)
        if len(m) < 2:
            raise cm.BenchError(f"no subckt {sub} in the leaf netlist")
        body = m[1].split(".ends", 1)[0]
        names = [ln.split()[0] for ln in body.splitlines()
                 if ln.strip() and ln.strip()[0] in "nN" and not ln.startswith("*")]
        for i in inst:
            out += [f"{i}.{n}" for n in names]
    return out


def _alter_lines(delvt) -> str:
    if not delvt:
        return ""
    return "".join(f"alter n.xla.{k.lower()} delvtrand={v:.6g}\n" for k, v in delvt.items())


def _pads(vcm, vd):
    return (f"Vpad_p padsrc_p 0 {vcm + vd / 2:.6g}\nVpad_n padsrc_n 0 {vcm - vd / 2:.6g}\n"
            "Rpad_p padsrc_p pad_p 50\nRpad_n padsrc_n pad_n 50\n")


def _code_alters(code, vdd) -> str:
    return "".join(f"alter vos{b} dc={vdd if (code >> b) & 1 else 0:g}\n" for b in range(6))


T_TABLE_FIRST_S = 1.0e-9    # code 0 (from the operating point) settles over this
T_TABLE_CODE_S = 0.3e-9     # each further code is held this long
T_TABLE_EDGE_S = 20e-12     # code edges, as a register's
T_TABLE_CHECK_S = 50e-12    # the output must be still over this window


def _steps_pwl(levels, t0s, edge_s) -> str:
    """PWL text: LEVELS[k] from t0s[k] on, each change taken with a real edge."""
    pts = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            pts += [(t0s[k], levels[k - 1]), (t0s[k] + edge_s, levels[k])]
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in pts)


def table_schedule() -> tuple[list[float], list[float]]:
    """(start, read) times of codes 0..63 in code_table's transient."""
    t0, tr = [], []
    t = 0.0
    for k in range(64):
        t0.append(t)
        t += T_TABLE_FIRST_S if k == 0 else T_TABLE_CODE_S
        tr.append(t)
    return t0, tr


def code_table(c, folder, delvt=None, tag="cal") -> np.ndarray:
    """v(la_p) - v(la_n) with cal = 1 for codes 0..63 (volts).

    One transient steps the code 0..63 (all bits at once, 20 ps edges, as the
    logic's register would) and reads the output at the end of each code's
    hold. An `op` from scratch per code failed to converge on this kit at
    some codes (docs/notes/offdac-convergence.md); the transient moves from
    one solved state to the next. Raises if an output is still moving at its
    read time."""
    sysc = cm.system()
    vdd = c["vdd"]
    t0, tr = table_schedule()
    front = fe.lane_front(c, sysc, code=0, cal=1)
    for b in range(6):
        levels = [vdd * ((k >> b) & 1) for k in range(64)]
        line = f"Vos{b} os{b} 0 PWL({_steps_pwl(levels, t0, T_TABLE_EDGE_S)})"
        front, n = re.subn(rf"^Vos{b} os{b} 0 .*$", line, front, flags=re.M)
        if n != 1:
            raise cm.BenchError(f"code_table: no Vos{b} source in the front end")
    out_name = f"offset_table_{tag}.txt"
    (folder / out_name).unlink(missing_ok=True)
    deck = "".join([
        cm.deck_head("la offset vs code, cal = 1 (transient through the codes)", c, ["la"]),
        front, _pads(sysc["tx"]["vcm_v"], 0.0), ".control\n", _alter_lines(delvt),
        f"tran 1p {tr[-1] + T_TABLE_EDGE_S:.6e} 0 10p\n",
        "let o = v(la_p) - v(la_n)\nset wr_singlescale\n",
        f"wrdata {out_name} o\necho USLOCK_DONE\n.endc\n.end\n"])
    cm.run_ngspice(deck, folder, f"offset_table_{tag}")
    d = np.loadtxt(folder / out_name, ndmin=2)
    if d.ndim != 2 or d.shape[1] != 2 or len(d) < 64 * 10:
        raise cm.BenchError(f"{out_name}: shape {d.shape}, expected (many, 2)")
    t, o = d[:, 0], d[:, 1]
    if t[-1] < tr[-1] * (1 - 1e-6):
        raise cm.BenchError(f"{out_name}: transient stopped at {t[-1]:.3g} s")
    vals = np.interp(tr, t, o)
    early = np.interp(np.array(tr) - T_TABLE_CHECK_S, t, o)
    moving = np.abs(vals - early) > 0.05 * np.abs(vals) + 50e-6
    if np.any(moving):
        raise cm.BenchError(f"code_table: output still moving at codes "
                            f"{list(np.nonzero(moving)[0])}")
    return vals


def sar_search(table) -> tuple[int, list[int]]:
    """Successive approximation from the MSB on the sign of the output: a
    positive output means the code is too high (offset binary), so the trial
    bit is cleared. Then the smallest |output| of the final code and its
    neighbours."""
    table = np.asarray(table, dtype=float)
    if table.shape != (64,) or not np.all(np.isfinite(table)):
        raise cm.BenchError("sar_search: the code table must hold 64 finite outputs")
    code = 0
    tried = []
    for b in range(5, -1, -1):
        trial = code | (1 << b)
        tried.append(trial)
        if table[trial] <= 0:
            code = trial
    cands = [k for k in (code - 1, code, code + 1) if 0 <= k < 64]
    best = min(cands, key=lambda k: abs(table[k]))
    return best, tried


def gain_at(c, folder, code, delvt=None, tag="cal") -> tuple[float, float]:
    """la small-signal gain (la out / ctle out, differential) at CODE with
    cal = 0, from +-DELTA_V at the pads; and the cal = 1 output at CODE."""
    sysc = cm.system()
    vcm = sysc["tx"]["vcm_v"]
    deck = (cm.deck_head("la gain at the trimmed code", c, ["la"])
            + fe.lane_front(c, sysc, code=code, cal=0) + _pads(vcm, 0.0) + ".control\n"
            + _alter_lines(delvt)
            + f"alter vpad_p dc={vcm + DELTA_V / 2:.6g}\nalter vpad_n dc={vcm - DELTA_V / 2:.6g}\nop\n"
            + "let op1 = v(la_p) - v(la_n)\nlet ip1 = v(ctle_p) - v(ctle_n)\nprint op1 ip1\n"
            + f"alter vpad_p dc={vcm - DELTA_V / 2:.6g}\nalter vpad_n dc={vcm + DELTA_V / 2:.6g}\nop\n"
            + "let op2 = v(la_p) - v(la_n)\nlet ip2 = v(ctle_p) - v(ctle_n)\nprint op2 ip2\n"
            + f"alter vpad_p dc={vcm:.6g}\nalter vpad_n dc={vcm:.6g}\nalter vcal dc={c['vdd']:g}\nop\n"
            + "let ocal = v(la_p) - v(la_n)\nprint ocal\necho USLOCK_DONE\n.endc\n.end\n")
    log = cm.run_ngspice(deck, folder, f"offset_gain_{tag}")
    g = ((cm.meas(log, "op1") - cm.meas(log, "op2"))
         / (cm.meas(log, "ip1") - cm.meas(log, "ip2")))
    if not (g > 1.0):
        raise cm.BenchError(f"la gain {g} is not above 1: the bench or the la is broken")
    return g, cm.meas(log, "ocal")


def find_offset_code(c, folder, delvt=None, tag="cal"):
    """(code, residual_mv): the SAR code and its input-referred residual."""
    table = code_table(c, folder, delvt, tag)
    code, _ = sar_search(table)
    g, ocal = gain_at(c, folder, code, delvt, tag)
    return code, ocal / g * 1e3


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    a = ap.parse_args(argv)
    c = cm.corner(a.corner)
    folder = cm.run_dir(f"offset_cal/{c['name']}")
    table = code_table(c, folder)
    code, tried = sar_search(table)
    g, ocal = gain_at(c, folder, code)
    print(f"corner = {c['name']}")
    print("sar_trials = " + " ".join(str(t) for t in tried))
    cm.figure("la_out_code0_mv", table[0] * 1e3, "{:.2f}")
    cm.figure("la_out_code32_mv", table[32] * 1e3, "{:.2f}")
    cm.figure("la_out_code63_mv", table[63] * 1e3, "{:.2f}")
    cm.figure("la_gain", g, "{:.3f}")
    cm.figure("code", code, "{:d}")
    cm.figure("residual_mv", ocal / g * 1e3, "{:.3f}")


if __name__ == "__main__":
    main()

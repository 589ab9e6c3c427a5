"""Offset calibration of the front end through the lane's own deciding
latch: the machinery of the offdac bench, of the model bench's offset table
and of the lane bench's offset code (block bench `offset_cal`).

The benches hold what the lane holds from the pads to the deciding latch,
under the lane's instance names, so that a seed draws the same offsets here
as in the lane (benches/mismatch.py, one draw per logical device):

  bench TX: two 50 ohm legs (config [tx]), each EMF = the data (PRBS7) plus
    half the servo EMF vz, in series: the only instrument at the pads
    -> xterm (term, its centre tap pad_cm) -> xctle (ctle, with the
       calibration switches) <- xdac (offdac, into the ctle's sources)
    -> xla (la) -> xpd (hogge_pd: the deciding latch xpd.xl1, and xl2, xl3,
       xl4, the XORs, as in the lane) and an fd input dummy (three cml_latch
       cells wired as fd wires its d inputs: two clock pairs, one data pair)
  xbias (bias) from iref (100 uA with 1 Mohm, as the lane bench's);
  the clock: a bench source (4 GHz, the ring tap's 0.28 V swing near vdd,
  25 ps edges, 200 ohm a leg) into a phbuf (xckbuf), so that the latches
  see the lane's clock swing and common mode at every corner; code and cal
  bits from CMOS levels through 1 kohm into 20 fF (~20 ps edges).

Mismatch (the corner's vtsigma, fixed seeds) is drawn on every device under
frontend_mismatch_prefixes(): the bias mirror, the ctle with its switches,
the offdac, the la, and the two sampling latches xpd.xl1 and xpd.xl2; the
set is drawn as one (mismatch.draw: rms = sigma) and read back from
ngspice. The phbuf, the other hogge_pd cells and the fd dummy get none
(they only load and clock).

Two plain decks a seed, each with its procedure in its own control script
(no Python in the loop):

  latch deck (transient, 1 ps steps):
    search (cal = 1, PRBS7 from the TX legs on the pads, as in cold
      acquisition): the logic's search as rtl/offset_cal.sv does it:
      successive approximation from the MSB (trial = code | bit, the bit
      kept when fewer than half of the sampled bits are ones), then code and
      code + 1 measured again; the bits split when code gives fewer than
      half ones and code + 1 at least half; the code whose count is nearer
      half is chosen, code on a tie; no split is a failure. A measurement:
      the code is set just after a decision was read, and the latch's held
      output is read DECISIONS times, the first three clock periods later
      (the decision latched 0.65 ns after the change); a bit is one when
      v(xpd.l1_p) > v(xpd.l1_n) in the second half of xl1's hold phase.
    threshold (cal = 0, the TX idle at its common mode): at a code, the pad
      input at which the deciding latch's decisions split: bisection of the
      servo EMF on xl1's decisions (one decision a step, two clock periods
      a step), the bracket checked at both ends and widened when needed;
      the threshold is the mean of the pad differentials v(pad_p) -
      v(pad_n) read at the last two points, which bracket it.
  table (DC operating points; run_table_copies, with this deck as its
  fallback and as the nominal table that starts it): the la null at every
  code 0..63: the
    pad differential at which v(la_p) - v(la_n) = 0 (cal = 0, TX idle, the
    servo EMF swept). Code 32 first over the whole range, then every code
    over a window around the null predicted from the last two; the null is
    interpolated between the two window points that bracket it (the la
    output is linear there, +-20 mV). The latch side (hogge_pd, fd dummy,
    clock) is left out of this deck: it takes no DC current from the la
    output, and its latches are bistable at DC.
  The copies: code 32's sweep at the seed, then 4 copies of this circuit
  to a deck, one a code, each with the seed's draw, its bits, its servo EMF
  at the nominal null moved by the seed's shift at code 32, and the
  nominal operating point of its code (no mismatch, once a corner) as its
  .nodeset for the offdac's nodes: `op` converges by Newton alone (an op
  from scratch needs gmin stepping, ~370 iterations); a copy whose la
  output is beyond 2 mV is solved again at the corrected EMF
  (docs/notes/offdac-table-copies.md).
The pad-referred offset at code k through the latch is
  off(k) = -(null(k) + s),  s = threshold(k_t) - null(k_t)
with k_t the code where the latch's threshold was measured (the trimmed
code in the offdac bench): s is the latch's own part (its offset and the
clocked latches' kickback), referred to the pads through ctle and la.
off(k) rises with the code; a positive off means the latch decides ones
with the pads at their common mode.

Usage: python3 -m benches.offset_cal --corner tt --seed 0 [--validate]
(--validate also measures the latch's threshold at codes 0 and 63, to check
that s is the same at every code). Exits non-zero on any failure.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benches import common as cm
from benches import ring as ringb
from benches import mismatch as mm
from benches import tx as txm

N_CODES = 64

# ---- the bench's blocks under the lane's instance names, and the draw
BLOCKS = (("xbias", "bias"), ("xctle", "ctle"), ("xdac", "offdac"), ("xla", "la"),
          ("xpd", "hogge_pd"))
DRAW_PREFIXES = ("xbias.", "xctle.", "xdac.", "xla.", "xpd.xl1.", "xpd.xl2.")
COMPOSITES = ("la", "hogge_pd")
NEEDED_LEAVES = ("term", "ctle", "offdac", "la_stage", "bias", "cml_latch", "cml_xor", "phbuf")
LEFT_OUT = ()               # hogge_pd's cells the latch deck leaves out (hogge_pd_text): none.
                           # Without the ref XOR (no terminal on a net of xl1, the la output
                           # or the clock) seed 17 at slow decided its trial of code 40 (off
                           # -0.33 mV, reached from 48) the other way and found no split
                           # (docs/notes/offdac-table-copies.md)
TABLE_PREFIXES = ("xbias.", "xctle.", "xdac.", "xla.")     # what the table deck holds
NODESET_PREFIXES = ("",)   # copies: every node started from the nominal solution (with the
                           # offdac's nodes alone, seed 2 at tt needed gmin stepping at some
                           # codes; with all, 5 Newton iterations)
NODESET_NODES = ()
COPIES_PER_DECK = 4        # copies in one deck (ngspice's nodesets cost grows with the square
                           # of the circuit: 4 copies 0.12 s, 16 copies 0.8 s, tt)
COPIES_LA_LIMIT_V = 2e-3   # copies: a code whose la output is beyond this is solved again at
                           # the corrected EMF (null = pad - la / gain then holds to ~1 uV)

# ---- instruments
CK_SWING_V = 0.28          # the ring tap's single-ended swing (phbuf's input), high at vdd
CK_EDGE_S = 25e-12         # clock source edges, 0-100 %
CK_R_OHM = 200.0           # clock source resistance a leg
CODE_R_OHM = 1000.0        # code and cal drivers: CMOS levels through 1 kohm ...
CODE_C_F = 20e-15          # ... into 20 fF: ~20 ps edges, as a register's
R_REF_OHM = 1e6            # the reference current source's output resistance
LATCH_SWING_V = 0.35       # a cml_latch's output swing (its header), for the start state
LATCH_OUTPUTS = ("xpd.l1", "xpd.l2", "de", "do", "fdm", "fds", "fdd")

# ---- procedure (the clock period is config [link] clock_hz)
DECISIONS = 1              # decisions read per search measurement
T_START_PERIODS = 2        # clock periods before the first change
READ_PHASE = 0.9           # reads at this fraction of a period after a clock rise (xl1 holds)
HIGH_PHASE = 0.24          # (an instant where the clock source is high)
RAMP_SETTLE_PERIODS = 2    # band ramps: periods from a (small) step to the read of its decision
SEARCH_SETTLE_PERIODS = (1, 5, 5, 4, 4, 3, 3, 3)  # search: the same for each of its eight
                           # measurements, longer for its large first steps (the first is the
                           # start's own code, settled by the operating point; a code step settles
                           # with the ctle's source network, ~90 ps at tt, ~130 ps at slow:
                           # docs/notes/offdac-search-settle.md)
# the same settling error at every corner: a code step's error at the pads decays by ~5.5
# a clock period at slow, ~14 at tt, ~55 at fast (schematic, no mismatch, cal = 1, steps of
# 16, 8, 4, 2, 1 codes: docs/notes/offdac-table-copies.md); SEARCH_SETTLE_PERIODS leave at
# most 0.07 mV at slow, these at most 0.024 mV at tt, 0.044 mV at fast. Any other corner:
# the slow's.
SEARCH_SETTLE_BY_CORNER = {"tt": (1, 4, 4, 3, 3, 3, 3, 3), "fast": (1, 3, 3, 2, 2, 2, 2, 2)}
BIS_SETTLE_PERIODS = (4, 3, 3, 2, 2)  # threshold: the same for each halving (the pad
                           # step's overshoot through the ctle's peaking settles likewise); five
                           # halvings of the searched code's bracket leave ~0.2 mV at the pads,
                           # within the latch's own hysteresis (docs/notes/offdac-latch-hysteresis.md)
CAL_SETTLE_PERIODS = 2     # after cal falls, before the first threshold step
BIS_STEPS = len(BIS_SETTLE_PERIODS)   # halvings (after the end checks, where they are made)
BIS_WIDEN = 3              # bracket widenings allowed at each end
BIS_MAX_WIDTH_EMF_V = 0.4e-3  # a widened bracket is halved until this narrow (EMF)
META_V = 0.1               # a held latch output below this is counted metastable
SEARCH_BRACKET_EMF_V = (-1.5e-3, 10e-3)  # threshold bracket at the searched code (EMF)
NULL_BRACKET_EMF_V = 8e-3  # half-width of a threshold bracket around a la null (EMF)
RAMP_HALF_EMF_V = 2.4e-3   # band edges: ramps from this far (EMF) beyond the threshold ...
RAMP_STEP_EMF_V = 0.12e-3  # ... in steps of this (EMF; ~0.06 mV at the pads)
RAMP_START_PERIODS = 4     # settling at a ramp's start
# table deck
COARSE_EMF_V = (-0.36, 0.36, 4e-3)     # code 32: sweep of the servo EMF (from, to, step)
LIN_LIMIT_V = 20e-3        # |la output| at a predicted null within which pad - la/gain holds
MAX_NEWTON = 3             # further operating points at a code beyond that


class CalError(cm.BenchError):
    """The calibration's search, threshold or table failed or is garbled."""


# ------------------------------------------------------------- mismatch
def frontend_mismatch_prefixes() -> list[str]:
    """Instance prefixes (paths inside the lane, as circuits/lane.sp names
    them) of every device these benches draw: the bias mirror, the ctle with
    its calibration switches, the offset DAC, the la, and the sampling
    latches xpd.xl1 and xpd.xl2 of hogge_pd. To draw the same offsets the
    lane draws these as one set (mismatch.draw over exactly these devices,
    so that the rms scaling is the same)."""
    return list(DRAW_PREFIXES)


def netlist_for_draw() -> str:
    """Leaf cells and the composites these benches hold (for mismatch.flatten)."""
    return mm.netlist_text(cm.leaf_netlist_text(), cm.ROOT / "circuits", COMPOSITES)


def mismatch_groups(text: str | None = None) -> dict:
    """{logical device: [instance paths]} of the devices drawn, paths as in
    the lane (e.g. "xctle.nin_p", "xpd.xl1.ntrk_p")."""
    text = netlist_for_draw() if text is None else text
    paths = []
    for inst, cell in BLOCKS:
        paths += [f"{inst}.{p}" for p in mm.flatten(cell, text)]
    return mm.group(paths, within=DRAW_PREFIXES)


def draw(seed: int, sigma_v: float, groups: dict) -> dict:
    """One seed's draw over GROUPS (mismatch.draw: one set, rms = sigma)."""
    return mm.draw(list(groups), seed, sigma_v)


def seed_draws(c: dict, seed: int | None, groups: dict) -> dict | None:
    """The draw a bench applies at SEED: the corner's vtsigma over GROUPS
    (None: no mismatch)."""
    if seed is None:
        return None
    return draw(seed, c["vtsigma"], groups)


def _held(groups: dict, prefixes) -> dict:
    return {k: v for k, v in groups.items() if any(k.startswith(p) for p in prefixes)}


# ------------------------------------------------------------- plans
@dataclass
class Plan:
    """What one latch transient does, in order: the search (or not), then a
    threshold at each entry of THRESHOLDS: (code or None for the searched
    code, bracket centre in EMF volts or None for the search's bracket)."""
    search: bool = True
    thresholds: tuple = ((None, None),)
    decisions: int = DECISIONS
    prbs_in_cal: bool = True
    band: bool = False                 # also the hysteresis band's edges at the first threshold
    search_settle: tuple = SEARCH_SETTLE_PERIODS   # periods before each search measurement's read

    def check(self):
        if not self.search and not self.thresholds:
            raise CalError("a plan does at least the search or one threshold")
        for k, centre in self.thresholds:
            if k is None and not self.search:
                raise CalError("a threshold at the searched code needs the search")
            if k is not None and not 0 <= int(k) < N_CODES:
                raise CalError(f"threshold code {k} outside 0..63")
            if k is not None and centre is None:
                raise CalError(f"threshold at code {k} needs its bracket centre")
        if self.decisions < 1:
            raise CalError("a measurement needs at least one decision")

    def first_code(self) -> int:
        return 32 if self.search else int(self.thresholds[0][0])


def search_settle(c: dict) -> tuple:
    """The search's settling periods at corner C (SEARCH_SETTLE_BY_CORNER,
    else the slow corner's SEARCH_SETTLE_PERIODS)."""
    return tuple(SEARCH_SETTLE_BY_CORNER.get(c["name"], SEARCH_SETTLE_PERIODS))


def clock_period_s(sysc: dict) -> float:
    return 1.0 / float(sysc["link"]["clock_hz"])


def schedule(sysc: dict, plan: Plan) -> dict:
    """Fixed instants of the latch transient (s)."""
    per = clock_period_s(sysc)
    if len(plan.search_settle) != 8 or any(int(n) != n or n < 1 for n in plan.search_settle):
        raise CalError("the search makes eight measurements: eight settling times of whole "
                       f"periods, at least one each (got {plan.search_settle!r})")
    t_first_change = T_START_PERIODS * per + READ_PHASE * per
    t_search = sum(n + plan.decisions - 1 for n in plan.search_settle) * per
    t_search_end = t_first_change + (t_search if plan.search else 0.0)
    return {"period": per, "t_first_change": t_first_change, "t_search_end": t_search_end}


# ------------------------------------------------------------- circuits
def _prbs_pwl(sysc: dict, t_end: float) -> tuple[str, str]:
    """PWL text of the two TX legs' data EMF (around 0: the common mode is
    added in the leg): PRBS7 from t = 1 UI until T_END, then both legs at
    the common mode after one edge."""
    tx, link = sysc["tx"], sysc["link"]
    ui, edge = float(link["ui_s"]), float(tx["edge_s"])
    half = float(tx["launch_vppd"]) / 2.0
    n_bits = max(1, int(math.ceil((t_end - ui) / ui)) + 1)
    bits = txm.prbs7(n_bits, int(tx["prbs_seed"]))
    out = []
    for sgn in (1.0, -1.0):
        pts = txm.pwl_points(bits, ui, ui, edge, -sgn * half, sgn * half)
        t_last = ui + n_bits * ui
        pts = [p for p in pts if p[0] < t_last - edge / 2]
        pts += [(t_last - edge / 2, pts[-1][1]), (t_last + edge / 2, 0.0)]
        if pts[0][0] > 0.0:
            pts.insert(0, (0.0, pts[0][1]))
        out.append(" ".join(f"{t:.6e} {v:.6g}" for t, v in pts))
    return out[0], out[1]


def _front(sysc: dict, code0: int, cal0: int, dp: str, dn: str) -> str:
    """Supply, reference, TX legs, code/cal drivers and the front end
    (term, ctle, offdac, la), shared by both decks."""
    tx = sysc["tx"]
    vcm, leg = float(tx["vcm_v"]), float(tx["leg_ohm"])
    cpad = float(sysc["channel"]["c_pad_f"])
    bits = "".join(
        f"Vos{b}b os{b}b 0 {(code0 >> b) & 1}\n"
        f"Bos{b} os{b}d 0 V = vdd*v(os{b}b)\nRos{b} os{b}d os{b} {CODE_R_OHM:g}\n"
        f"Cos{b} os{b} 0 {CODE_C_F:g}\n" for b in range(5, -1, -1))
    return f"""
* ---- supply and reference (iref: a current source with {R_REF_OHM:g} ohm)
Vdd vdd 0 {{vdd}}
Iref vdd iref {float(sysc['bias']['iref_a']):g}
Rref vdd iref {R_REF_OHM:g}
xbias iref vbn vdd 0 bias cwvbn={ringb.lane_wire_loads()['cwvbn']}
* ---- bench transmitter: data EMF + half the servo EMF in series with each leg
vtxe_p txd_p 0 {dp}
vtxe_n txd_n 0 {dn}
Btxs_p txs_p txd_p V = {vcm:g} + 0.5*v(vset)
Btxs_n txs_n txd_n V = {vcm:g} - 0.5*v(vset)
rtx_p txs_p pad_p {leg:g}
rtx_n txs_n pad_n {leg:g}
* the servo EMF (differential), set by the control script
Vset vset 0 0
* ---- code and cal drivers (0/1 sources set by the script, CMOS levels)
{bits}Vcalb calb 0 {cal0}
Bcal cald 0 V = vdd*v(calb)
Rcal cald cal {CODE_R_OHM:g}
Ccal cal 0 {CODE_C_F:g}
* ---- the front end, named as in the lane
xterm pad_p pad_n pad_cm 0 term cpad={cpad:g}
xctle pad_p pad_n cal ctle_p ctle_n ctle_sp ctle_sn vbn vdd 0 ctle
xdac os5 os4 os3 os2 os1 os0 ctle_sp ctle_sn pad_cm vdd 0 offdac
xla ctle_p ctle_n la_p la_n vbn vdd 0 la
.nodeset v(ctle_sp)=0.27 v(ctle_sn)=0.27 v(xctle.tail)=0.16 v(vbn)=0.4 v(iref)=0.4
"""


def latch_circuit(c: dict, sysc: dict, plan: Plan) -> str:
    """The latch deck's netlist body (after the corner header and the cells)."""
    sch = schedule(sysc, plan)
    per = sch["period"]
    if plan.search and plan.prbs_in_cal:
        dp, dn = _prbs_pwl(sysc, sch["t_search_end"])
        dp, dn = f"PWL({dp})", f"PWL({dn})"
    else:
        dp = dn = "0"
    return _front(sysc, plan.first_code(), 1 if plan.search else 0, dp, dn) + f"""\
xpd la_p la_n ck_p ck_n err_p err_n ref_p ref_n de_p de_n do_p do_n vbn vdd 0 hogge_pd
* fd's load on the la output (its xm0 and xs0 clock pairs, xdl1's data pair)
xfdm0 ck_p ck_n la_n la_p fdm_p fdm_n vbn vdd 0 cml_latch
xfds0 fdm_p fdm_n la_p la_n fds_p fds_n vbn vdd 0 cml_latch
xfddl la_p la_n vdd 0 fdd_p fdd_n vbn vdd 0 cml_latch
* ---- clock: 4 GHz, rising at n*T, falling at n*T + T/2, into a phbuf (an
* expression of time: a PULSE source's breakpoints stop ngspice's
* `stop when time =` from holding)
Bckw ckw 0 V = max(0, min(1, (0.25 - abs(time/{per:.6e} + 0.25 - floor(time/{per:.6e} + 0.25) - 0.5))/{CK_EDGE_S / per:.6g} + 0.5))
Bckin_p ckin_p 0 V = vdd - {CK_SWING_V:g} + {CK_SWING_V:g}*v(ckw)
Bckin_n ckin_n 0 V = vdd - {CK_SWING_V:g}*v(ckw)
Rck_p ckin_p cki_p {CK_R_OHM:g}
Rck_n ckin_n cki_n {CK_R_OHM:g}
xckbuf cki_p cki_n ck_p ck_n vbn vdd 0 phbuf cwout={ringb.lane_wire_loads()['cwi']}
* start state of every latch (held for the t = 0 operating point only): the
* latches are bistable, and with the clock at mid-swing at t = 0 the
* operating point failed at some seeds ("trouble with node iref", seed 9, tt)
.ic {" ".join(f"v({q}_p)={{vdd}} v({q}_n)={{vdd-{LATCH_SWING_V:g}}}" for q in LATCH_OUTPUTS)}
"""


def table_circuit(c: dict, sysc: dict) -> str:
    """The table deck's netlist body: the front end only, cal = 0, TX idle."""
    return _front(sysc, 32, 0, "0", "0")


# ------------------------------------------------------------- latch script
_ARRIVE = ("stop when time = $&tcur\nresume\nlet n = length(time)\n"
           "let tfail = tfail + (abs(time[n-1] - tcur) gt 1e-13)\n")


def _adv(dt_expr: str) -> str:
    """Advance the transient by DT_EXPR (a control-language expression);
    tfail counts arrivals at another instant than the one asked for."""
    return f"let tcur = tcur + {dt_expr}\n" + _ARRIVE


def _read() -> str:
    return ("let rq1 = v(xpd.l1_p)[n-1] - v(xpd.l1_n)[n-1]\n"
            "let rpad = v(pad_p)[n-1] - v(pad_n)[n-1]\n")


def _set_code(var: str) -> str:
    out = ""
    for b in range(5, -1, -1):
        out += (f"let cb = floor({var}/{2 ** b}) - 2*floor({var}/{2 ** (b + 1)})\n"
                f"alter vos{b}b dc = $&cb\n")
    return out


def _threshold(tag: str, lo_expr: str, hi_expr: str, check_ends) -> str:
    """Bisection of the servo EMF on xl1's decisions between LO and HI (EMF
    volts). With CHECK_ENDS (True, or a control-language condition) each end
    is tested first (and widened by the bracket's width, up to BIS_WIDEN
    times); without, the bracket is the search's guarantee. Either way both
    decisions must have been seen, at the two points kept. Sets thr_TAG
    (pad V: the mean of those two points, which bracket the split), thw_TAG
    (their pad distance), thf_TAG (1: the split was not bracketed), thm_TAG
    (metastable reads)."""
    def test(var, dec, pad, settle):
        return (f"  alter vset dc = $&{var}\n{_adv(settle)}{_read()}  let {dec} = rq1 gt 0\n"
                f"  let thm_{tag} = thm_{tag} + (abs(rq1) lt {META_V:g})\n  let {pad} = rpad\n")
    first = f"{BIS_SETTLE_PERIODS[0]}*tper"
    s = f"""* ---- threshold {tag}
let bs_settle = vector({BIS_STEPS})
""" + "".join(f"let bs_settle[{i}] = {n}\n" for i, n in enumerate(BIS_SETTLE_PERIODS)) + f"""let blo = {lo_expr}
let bhi = {hi_expr}
let bw = bhi - blo
let thf_{tag} = 0
let thm_{tag} = 0
let seen0 = 0
let seen1 = 0
let plo = 0
let phi = 0
"""
    if check_ends:
        cond = "1" if check_ends is True else check_ends
        s += f"""if {cond}
let nwid = 0
let dlo = 1
while (dlo eq 1) and (nwid le {BIS_WIDEN})
{test('blo', 'dlo', 'plo', first)}  if dlo eq 1
    let blo = blo - bw
  end
  let nwid = nwid + 1
end
let seen0 = dlo eq 0
let nwid = 0
let dhi = 0
while (dhi eq 0) and (nwid le {BIS_WIDEN})
{test('bhi', 'dhi', 'phi', first)}  if dhi eq 0
    let bhi = bhi + bw
  end
  let nwid = nwid + 1
end
let seen1 = dhi eq 1
end
"""
    s += f"""let ib = 0
let ibs = 0
while (ib lt {BIS_STEPS}) or ((bhi - blo) gt {BIS_MAX_WIDTH_EMF_V:.6g})
  let bmid = (blo + bhi)/2
  let ibs = ib
  if ibs gt {BIS_STEPS - 1}
    let ibs = {BIS_STEPS - 1}
  end
{test('bmid', 'dmid', 'pmid', 'bs_settle[ibs]*tper')}  if dmid eq 1
    let bhi = bmid
    let phi = pmid
    let seen1 = 1
  else
    let blo = bmid
    let plo = pmid
    let seen0 = 1
  end
  let ib = ib + 1
end
if (seen0 eq 0) or (seen1 eq 0)
  let thf_{tag} = 1
end
let thr_{tag} = (plo + phi)/2
let thw_{tag} = phi - plo
let the_{tag} = (blo + bhi)/2
"""
    return s


def _ramp_edge(tag: str, centre: str, rising: bool) -> str:
    """One edge of the latch's hysteresis band around CENTRE (EMF volts, a
    control-language expression): a ramp of small steps (RAMP_STEP_EMF_V,
    RAMP_SETTLE_PERIODS each: the step settles to ~1e-2 of itself) from
    RAMP_HALF_EMF_V below CENTRE (the bisection's EMF) upwards (RISING) or above it downwards,
    stopped at the first decision that differs from the ramp's start. The
    start is reached with RAMP_START_PERIODS of settling. Sets edg_TAG (pad
    V, the mean of the two points around the flip) and edf_TAG (1: no flip
    within the ramp, or the start already flipped)."""
    sign = "+" if rising else "-"
    start = f"{centre} {'-' if rising else '+'} {RAMP_HALF_EMF_V:.6g}"
    want = 0 if rising else 1
    nmax = int(round(2 * RAMP_HALF_EMF_V / RAMP_STEP_EMF_V))
    return f"""* ---- hysteresis edge {tag}
let ex = {start}
alter vset dc = $&ex
{_adv(f'{RAMP_START_PERIODS}*tper')}{_read()}let edf_{tag} = (rq1 gt 0) ne {want}
let pprev = rpad
let edg_{tag} = 0
let ir = 0
let flip = 0
while (flip eq 0) and (ir lt {nmax})
  let ex = ex {sign} {RAMP_STEP_EMF_V:.6g}
  alter vset dc = $&ex
{_adv('sper')}{_read()}  if (rq1 gt 0) ne {want}
    let flip = 1
    let edg_{tag} = (pprev + rpad)/2
  end
  let pprev = rpad
  let ir = ir + 1
end
if flip eq 0
  let edf_{tag} = 1
end
"""


def _search(plan: Plan) -> str:
    """The logic's search (rtl/offset_cal.sv) on xl1's decisions, cal = 1."""
    half = plan.decisions / 2.0
    reads = "".join(f"""{_adv('tper') if j else _adv('sr_settle[ms]*tper')}{_read()}  let ones = ones + (rq1 gt 0)
  let srm = srm + (abs(rq1) lt {META_V:g})
""" for j in range(plan.decisions))
    return f"""* ---- search: successive approximation, then code and code + 1
let code = 0
let bitw = 32
let ms = 0
let sr_trial = vector(8)
let sr_ones = vector(8)
let sr_settle = vector(8)
{"".join(f"let sr_settle[{i}] = {int(n)}" + chr(10) for i, n in enumerate(plan.search_settle))}
let srm = 0
let lo = 0
let hi = 0
while ms lt 8
  if ms lt 6
    let trial = code + bitw
  else
    if ms eq 6
      let trial = code
    else
      let trial = code + 1
    end
  end
  if trial gt 63
    let trial = 63
  end
{_set_code('trial')}  let ones = 0
{reads}  let sr_trial[ms] = trial
  let sr_ones[ms] = ones
  if ms lt 6
    if ones lt {half:g}
      let code = trial
    end
    let bitw = bitw/2
  end
  if ms eq 6
    let lo = ones
  end
  if ms eq 7
    let hi = ones
  end
  let ms = ms + 1
end
let chosen = code
let sfail = 1
if (code lt 63) and (lo lt {half:g}) and (hi ge {half:g})
  let sfail = 0
  if abs(hi - {half:g}) lt abs(lo - {half:g})
    let chosen = code + 1
  end
end
echo "OFFCAL_SEARCH chosen $&chosen fail $&sfail meta $&srm"
print sr_trial sr_ones
"""


def _phase(name: str) -> str:
    """The simulated time and ngspice's CPU time so far, after a phase."""
    return f'echo "OFFCAL_PHASE {name}"\nlet tph = time[n-1]\nprint tph\nrusage time\n'


def latch_script(sysc: dict, plan: Plan, alters: str, readback: str) -> str:
    plan.check()
    sch = schedule(sysc, plan)
    per = sch["period"]
    n_thr = len(plan.thresholds)
    t_thr = (CAL_SETTLE_PERIODS + 2 * (1 + BIS_WIDEN) * BIS_SETTLE_PERIODS[0]
             + sum(BIS_SETTLE_PERIODS) + 4 * BIS_SETTLE_PERIODS[-1]) * per
    t_band = (2 * (RAMP_START_PERIODS + RAMP_SETTLE_PERIODS * 2 * RAMP_HALF_EMF_V / RAMP_STEP_EMF_V)
              * per if plan.band else 0.0)
    tstop = sch["t_search_end"] + n_thr * t_thr + t_band + 2 * per
    tstep = float(sysc["sim"]["tstep_s"])
    s = [".control", "set numdgt=12", "set height=100000", "set width=200",
         "save v(pad_p) v(pad_n) v(xpd.l1_p) v(xpd.l1_n)",
         alters, readback, "let tfail = 0",
         f"let tper = {per:.6e}", f"let sper = {RAMP_SETTLE_PERIODS}*tper",
         f"let tcur = {sch['t_first_change']:.6e}",
         "stop when time = $&tcur", f"tran {tstep:g} {tstop:.6e} 0 {tstep:g}",
         "let n = length(time)"]
    if plan.search:
        s += [_search(plan), _phase("search"),
              "alter vcalb dc = 0", _set_code("chosen") + _adv(f"{CAL_SETTLE_PERIODS}*tper")]
    for j, (k, centre) in enumerate(plan.thresholds):
        tag = f"t{j}"
        if k is None:
            s.append("let kt = chosen")
            lo, hi = (f"{SEARCH_BRACKET_EMF_V[0]:.6g}", f"{SEARCH_BRACKET_EMF_V[1]:.6g}")
        else:
            s.append(f"let kt = {int(k)}")
            lo = f"{float(centre) - NULL_BRACKET_EMF_V:.6g}"
            hi = f"{float(centre) + NULL_BRACKET_EMF_V:.6g}"
        if j and k is not None:
            s.append(_set_code("kt") + _adv(f"{CAL_SETTLE_PERIODS}*tper"))
        # at the searched code the search's split guarantees the bracket of a
        # monotonic DAC; when it found none (the logic's failure), the ends
        # are checked
        s.append(_threshold(tag, lo, hi, check_ends=True if k is not None else "sfail eq 1"))
        if k is None:
            # a DAC that is not monotonic about the chosen code can leave the
            # split outside the search's bracket: then the bisection runs
            # again with both ends checked and widened (a monotonic DAC never
            # comes here, so its figures are the first bisection's)
            s.append(f"if thf_{tag} eq 1\n" + _threshold(f"{tag}r", lo, hi, check_ends=True)
                     + f"let thr_{tag} = thr_{tag}r\nlet thw_{tag} = thw_{tag}r\n"
                     f"let thf_{tag} = thf_{tag}r\nlet thm_{tag} = thm_{tag} + thm_{tag}r\nend")
        s.append(f'echo "OFFCAL_THRESHOLD index {j} code $&kt fail $&thf_{tag} meta $&thm_{tag}"\n'
                 f"print thr_{tag} thw_{tag}")
        s.append(_phase(f"threshold_{tag}"))
        if plan.band and j == 0:
            centre = f"the_{tag}"
            s.append(_ramp_edge("up", centre, True))
            s.append(_ramp_edge("dn", centre, False))
            s.append('echo "OFFCAL_BAND fail $&edf_up"\necho "OFFCAL_BAND fail $&edf_dn"\n'
                     "print edg_up edg_dn")
            s.append(_phase("band"))
    s += ["let tend = time[n-1]", "print tend", 'echo "OFFCAL_TIME fail $&tfail"',
          "echo USLOCK_DONE", ".endc", ".end", ""]
    return "\n".join(s)


def hogge_pd_text() -> str:
    """circuits/hogge_pd.sp as the latch deck holds it: every cell but
    LEFT_OUT (the ref XOR: its inputs are xl3's and xl4's outputs, its
    outputs go nowhere here; no terminal of it is on a net of the deciding
    latch xl1, of the la output or of the clock). The rest, and the
    instance names, are the lane's."""
    p = cm.ROOT / "circuits" / "hogge_pd.sp"
    if not p.exists():
        raise CalError("missing composite circuits/hogge_pd.sp")
    lines = p.read_text().splitlines()
    out, dropped = [], []
    for ln in lines:
        f = ln.split()
        if f and f[0].lower() in LEFT_OUT:
            dropped.append(f[0].lower())
            continue
        out.append(ln)
    if sorted(dropped) != sorted(LEFT_OUT):
        raise CalError(f"hogge_pd: expected to leave out {LEFT_OUT}, found {dropped}")
    return "\n".join(out) + "\n"


def latch_deck(c: dict, sysc: dict, plan: Plan, draws: dict | None, groups: dict) -> str:
    """The latch deck: corner header, cells, bench circuit, control script."""
    _check_cells()
    alters = mm.alter_lines(draws, groups) if draws else ""
    readback = mm.readback_lines(groups) if draws else ""
    return (cm.deck_head("offset calibration: search and threshold through the deciding "
                         "latch (offset_cal)", c, ["la"])
            + f"* hogge_pd as in the lane, less {list(LEFT_OUT)} (offset_cal.hogge_pd_text)\n"
            + hogge_pd_text() + latch_circuit(c, sysc, plan) + ".options klu\n"
            + latch_script(sysc, plan, alters, readback))


# ------------------------------------------------------------- table script
def table_script(alters: str, readback: str, dump: bool = False) -> str:
    """Code 32 swept over COARSE_EMF_V: its null (the rising zero of
    v(la_p) - v(la_n), interpolated between the two points that bracket it),
    the la's gain there (la volts per pad volt) and the pads' volts per EMF
    volt. Then 33..63 and 31..0, each an operating point at the EMF of the
    null extrapolated from the last two (the first of each run: the last
    one and the design's step): null = pad - la / gain. A code whose la
    output is beyond LIN_LIMIT_V gets a further operating point at the
    corrected EMF (up to MAX_NEWTON; tb_newton counts them, tb_miss the
    codes still beyond). tb_null (pad V) and tb_emf (EMF V) per code. With
    DUMP every operating point also prints all node voltages after an
    OFFCAL_NODES line (nominal_table: the copies deck's starting points)."""
    lo, hi, st = COARSE_EMF_V
    dump_text = ('    echo "OFFCAL_NODES $&kc"\n    print all\n' if dump else "")
    dump32 = ('alter vset dc = $&e32\nop\necho "OFFCAL_NODES 32"\nprint all\nsetplot const\n'
              if dump else "")

    def op_block() -> str:
        # one code kc at EMF pe; sets const.fz_* from the operating point
        return f"""  let nnw = 0
  let okc = 0
  while (okc eq 0) and (nnw le {MAX_NEWTON})
    alter vset dc = $&pe
    op
{dump_text}    let const.fz_la = v(la_p) - v(la_n)
    let const.fz_pad = v(pad_p) - v(pad_n)
    setplot const
    let fz_null = fz_pad - fz_la/tb_gain
    let fz_emf = pe - (fz_la/tb_gain)/tb_ratio
    if abs(fz_la) lt {LIN_LIMIT_V:g}
      let okc = 1
    else
      let pe = fz_emf
      let nnw = nnw + 1
      let tb_newton = tb_newton + 1
    end
  end
  if okc eq 0
    let tb_miss = tb_miss + 1
  end
  let tb_null[kc] = fz_null
  let tb_emf[kc] = fz_emf
  let em2 = em1
  let em1 = fz_emf
"""
    lsb_emf = 2 * lsb_estimate_v()
    return f"""* ---- table: the la null at every code (DC)
.control
set numdgt=12
set height=100000
set width=200
{alters}{readback}setplot const
let tb_null = vector(64)*0
let tb_emf = vector(64)*0
let tb_newton = 0
let tb_miss = 0
let fz_ok = 0
let fz_la = 0
let fz_pad = 0
let tb_gain = 0
let tb_ratio = 0
let kc = 32
{_set_code('kc')}dc vset {lo:g} {hi:g} {st:g}
let yla = v(la_p) - v(la_n)
let ypd = v(pad_p) - v(pad_n)
let yem = v(vset)
let nn = length(yla)
let jj = 0
while (jj lt nn - 1) and (const.fz_ok eq 0)
  if (yla[jj] le 0) and (yla[jj+1] gt 0)
    let fr = (0 - yla[jj])/(yla[jj+1] - yla[jj])
    let const.fz_pad = ypd[jj] + fr*(ypd[jj+1] - ypd[jj])
    let const.fz_la = yem[jj] + fr*(yem[jj+1] - yem[jj])
    let const.tb_gain = (yla[jj+1] - yla[jj])/(ypd[jj+1] - ypd[jj])
    let const.tb_ratio = (ypd[jj+1] - ypd[jj])/(yem[jj+1] - yem[jj])
    let const.fz_ok = 1
  end
  let jj = jj + 1
end
setplot const
if fz_ok eq 0
  let tb_miss = tb_miss + 64
  let tb_gain = 1
  let tb_ratio = 1
end
let tb_null[32] = fz_pad
let tb_emf[32] = fz_la
let e32 = fz_la
{dump32}* codes 33..63: the null falls by a step a code
let em2 = e32 + {lsb_emf:.6g}
let em1 = e32
let kc = 33
while kc lt 64
  let pe = 2*em1 - em2
{_set_code('kc')}{op_block()}  let kc = kc + 1
end
* codes 31..0
let em2 = e32 - {lsb_emf:.6g}
let em1 = e32
let kc = 31
while kc ge 0
  let pe = 2*em1 - em2
{_set_code('kc')}{op_block()}  let kc = kc - 1
end
echo "OFFCAL_TABLE newton $&tb_newton miss $&tb_miss"
print tb_gain tb_ratio
print tb_null tb_emf
rusage time
echo USLOCK_DONE
.endc
.end
"""


def table_deck(c: dict, sysc: dict, draws: dict | None, groups: dict,
               noopiter: bool = True, dump: bool = False) -> str:
    """The table deck (DC): the front end only."""
    _check_cells()
    held = _held(groups, TABLE_PREFIXES)
    d = {k: v for k, v in draws.items() if k in held} if draws else None
    alters = mm.alter_lines(d, held) if d else ""
    readback = mm.readback_lines(held) if d else ""
    # a short first Newton attempt (itl1) before ngspice's gmin stepping: the
    # operating point from scratch needs the stepping at most codes anyway
    opts = ".options itl1=20\n" if noopiter else ""
    return (cm.deck_head("offset calibration: la null at every code, DC (offset_cal)", c,
                         ["la"])
            + table_circuit(c, sysc) + opts + table_script(alters, readback, dump))


def _subckt_default(text: str, cell: str, param: str) -> float:
    m = re.search(rf"^\.subckt\s+{cell}\b.*?(?:\n\+.*?)*$", text, re.M | re.I)
    if not m:
        raise CalError(f"no .subckt {cell} in the leaf netlist")
    v = re.search(rf"\b{param}=(\S+)", m.group(0))
    if not v:
        raise CalError(f".subckt {cell} has no default for {param}")
    txt = v.group(1).lower()
    for suf, mul in (("meg", 1e6), ("k", 1e3), ("f", 1e-15), ("p", 1e-12)):
        if txt.endswith(suf):
            return float(txt[:-len(suf)]) * mul
    return float(txt)


def lsb_estimate_v() -> float:
    """The DAC's step by its header's formula, from ctle's rs and offdac's
    ru defaults and the pads' common mode (config [tx] vcm_v): only the
    first prediction of each run of the table uses it."""
    text = cm.leaf_netlist_text()
    k = _subckt_default(text, "ctle", "rs") / _subckt_default(text, "offdac", "ru")
    vcm = float(cm.system()["tx"]["vcm_v"])
    return 2 * vcm * k / (1 + 63 * k)


def _check_cells() -> None:
    text = cm.leaf_netlist_text().lower()
    missing = [cell for cell in NEEDED_LEAVES if f".subckt {cell} " not in text]
    if missing:
        raise CalError(f"the leaf netlist lacks {missing}: the offset benches need "
                       f"{list(NEEDED_LEAVES)} (the bench's cell list)")


# ------------------------------------------------------------- reductions
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _tag_fields(log: str, tag: str) -> list[dict]:
    out = []
    for m in re.finditer(rf"^{tag}\b(.*)$", log, re.M):
        f = m.group(1).split()
        if len(f) % 2:
            raise CalError(f"garbled line {tag}{m.group(1)!r}")
        d = {}
        for k, v in zip(f[::2], f[1::2]):
            if not re.fullmatch(_NUM, v):
                raise CalError(f"{tag}: field {k} = {v!r} is not a number")
            d[k] = float(v)
        out.append(d)
    return out


def _scalar(log: str, name: str) -> float:
    m = re.findall(rf"^{re.escape(name)}\s*=\s*({_NUM})\s*$", log, re.M)
    if not m:
        raise CalError(f"no value for {name} in the log")
    return float(m[-1])


def _columns(log: str, names: list[str], length: int) -> dict:
    """Columns of a `print a b c` table: an index, in a transient's plot its
    scale (time, meaningless here), then one value a name."""
    hdr = re.search(r"^Index\s+(time\s+)?" + r"\s+".join(re.escape(n) for n in names) + r"\s*$",
                    log, re.M)
    if not hdr:
        raise CalError(f"no printed table of {names} in the log")
    ncol = len(names) + (1 if hdr.group(1) else 0)
    pat = re.compile(rf"^(\d+)\s+((?:{_NUM}\s+){{{ncol - 1}}}{_NUM})\s*$", re.M)
    rows = {}
    for m in pat.finditer(log, hdr.end()):
        i = int(m.group(1))
        if i in rows:
            break
        vals = [float(x) for x in m.group(2).split()]
        rows[i] = vals[ncol - len(names):]
        if len(rows) == length:
            break
    if sorted(rows) != list(range(length)):
        raise CalError(f"table of {names}: rows {sorted(rows)[:5]}.. of {length}")
    return {nm: np.array([rows[i][j] for i in range(length)]) for j, nm in enumerate(names)}


def check_search(trials, ones, code, failed, decisions) -> None:
    """The search as rtl/offset_cal.sv runs it, replayed on the counts the
    deck printed: the trial codes, the kept bits and the chosen code must
    follow. Raises CalError when they do not (a broken script)."""
    if len(trials) != 8 or len(ones) != 8:
        raise CalError("the search has eight measurements")
    half = decisions / 2.0
    c = 0
    for m in range(6):
        t = c | (1 << (5 - m))
        if trials[m] != t:
            raise CalError(f"search step {m}: trial {trials[m]}, expected {t}")
        if ones[m] < half:
            c = t
    if trials[6] != c or trials[7] != min(c + 1, 63):
        raise CalError(f"search: code {c} and code + 1 not measured ({trials[6:]})")
    split = c < 63 and ones[6] < half <= ones[7]
    exp = c
    if split and abs(ones[7] - half) < abs(ones[6] - half):
        exp = c + 1
    if bool(failed) == split or code != exp:
        raise CalError(f"search: chose {code} (fail {failed}), the logic's rule gives {exp} "
                       f"(split {split})")


def expected_code(off_v) -> tuple[int, bool]:
    """The code the logic's search picks on a noiseless table of offsets
    (a decision is one when off > 0), and whether it failed: successive
    approximation on off <= 0, then code and code + 1 must split; with one
    decision a measurement the counts tie and code is kept."""
    off = np.asarray(off_v, dtype=float)
    if off.shape != (N_CODES,) or not np.all(np.isfinite(off)):
        raise CalError("expected_code: need 64 finite offsets")
    c = 0
    for b in (32, 16, 8, 4, 2, 1):
        if off[c | b] <= 0:
            c |= b
    ok = c < 63 and off[c] <= 0 < off[c + 1]
    return c, not ok


@dataclass
class LatchResult:
    code: int | None = None            # the search's choice
    search_failed: bool = False
    trials: list = field(default_factory=list)
    ones: list = field(default_factory=list)
    thresholds: dict = field(default_factory=dict)   # code -> pad V where xl1 splits
    metastable: int = 0
    ngspice_cpu_s: float = float("nan")
    band: tuple | None = None          # (falling, rising) edge of the hysteresis band (pad V)
    phase_cpu_s: dict = field(default_factory=dict)  # phase -> ngspice CPU s (phase_cpu_seconds)


def reduce_latch_log(log: str, plan: Plan) -> LatchResult:
    """The latch deck's results from its log; anything missing, failed or
    garbled raises CalError."""
    r = LatchResult()
    if plan.search:
        f = _tag_fields(log, "OFFCAL_SEARCH")
        if len(f) != 1:
            raise CalError(f"{len(f)} search lines in the log, expected 1")
        r.code, r.search_failed = int(f[0]["chosen"]), bool(f[0]["fail"])
        r.metastable += int(f[0]["meta"])
        cols = _columns(log, ["sr_trial", "sr_ones"], 8)
        r.trials = [int(x) for x in cols["sr_trial"]]
        r.ones = [int(x) for x in cols["sr_ones"]]
        check_search(r.trials, r.ones, r.code, r.search_failed, plan.decisions)
    lines = _tag_fields(log, "OFFCAL_THRESHOLD")
    if len(lines) != len(plan.thresholds):
        raise CalError(f"{len(lines)} threshold lines, expected {len(plan.thresholds)}")
    for j, ((k, _), fl) in enumerate(zip(plan.thresholds, lines)):
        want = r.code if k is None else int(k)
        if int(fl["code"]) != want:
            raise CalError(f"threshold {j} at code {int(fl['code'])}, expected {want}")
        if fl["fail"]:
            raise CalError(f"threshold at code {want}: the bracket did not hold the split")
        r.metastable += int(fl["meta"])
        thr, thw = _scalar(log, f"thr_t{j}"), _scalar(log, f"thw_t{j}")
        if not 0 < thw < 0.5e-3:
            raise CalError(f"threshold at code {want}: final bracket {thw:.3g} V wide")
        r.thresholds[want] = thr
    if plan.band:
        fb = _tag_fields(log, "OFFCAL_BAND")
        if len(fb) != 2 or any(x["fail"] for x in fb):
            raise CalError("band: a ramp did not flip, or its start had flipped already")
        up, dn = _scalar(log, "edg_up"), _scalar(log, "edg_dn")
        if not dn <= up:
            raise CalError(f"band: falling edge {dn:.4g} V above the rising one {up:.4g} V")
        r.band = (dn, up)
    f = _tag_fields(log, "OFFCAL_TIME")
    if len(f) != 1 or f[0]["fail"]:
        raise CalError("the transient did not stop at the instants the procedure set")
    r.ngspice_cpu_s = cpu_seconds(log)
    # the phases' CPU seconds are a cost, not a figure: a log without them
    # (a stand-in) gives none, and the offdac bench raises on a seed without
    r.phase_cpu_s = phase_cpu_seconds(log) if "OFFCAL_PHASE" in log else {}
    return r


def reduce_table_log(log: str) -> tuple[np.ndarray, np.ndarray, int]:
    """(null pad V, null EMF V, further operating points) of the table
    deck; a code whose null was not found raises."""
    f = _tag_fields(log, "OFFCAL_TABLE")
    if len(f) != 1:
        raise CalError("no table line in the log")
    if f[0]["miss"]:
        raise CalError(f"table: the la null was not found at {int(f[0]['miss'])} codes")
    cols = _columns(log, ["tb_null", "tb_emf"], N_CODES)
    null, emf = cols["tb_null"], cols["tb_emf"]
    if np.any(np.diff(null) == 0) or not np.all(np.isfinite(null)):
        raise CalError("table: repeated or non-finite nulls (a code not measured)")
    gain, ratio = _scalar(log, "tb_gain"), _scalar(log, "tb_ratio")
    if not (gain > 1.0 and 0.2 < ratio < 0.8):
        raise CalError(f"table: la gain {gain:.4g} or pad/EMF {ratio:.4g} outside what the "
                       "circuit can give")
    return null, emf, int(f[0]["newton"])


def phase_cpu_seconds(log: str) -> dict:
    """{phase: ngspice CPU seconds spent in it} of a latch deck's log: each
    OFFCAL_PHASE line is followed by the simulated time and ngspice's
    cumulative analysis time; a phase's part is the difference to the one
    before (the first phase includes the transient's operating point)."""
    pat = re.compile(rf"^OFFCAL_PHASE (\S+)\s*\n(?:.*\n){{0,3}}?"
                     rf"Total analysis time \(seconds\) = ({_NUM})", re.M)
    out, last = {}, 0.0
    for m in pat.finditer(log):
        name, t = m.group(1), float(m.group(2))
        if name in out or t < last:
            raise CalError(f"phase {name}: repeated, or its CPU time {t} below the last {last}")
        out[name] = t - last
        last = t
    if not out:
        raise CalError("no OFFCAL_PHASE lines with CPU times in the log")
    return out


def cpu_seconds(log: str) -> float:
    """ngspice's own last 'Total analysis time' in LOG (s)."""
    m = re.findall(rf"Total analysis time \(seconds\) = ({_NUM})", log)
    if not m:
        raise CalError("no analysis time in the log")
    return float(m[-1])


def offsets_v(null_v, thr_code: int, thr_v: float) -> np.ndarray:
    """off(k) through the latch (pad V): -(null(k) + threshold - null(thr_code))."""
    null = np.asarray(null_v, dtype=float)
    if null.shape != (N_CODES,) or not np.all(np.isfinite(null)):
        raise CalError("offsets_v: need 64 finite nulls")
    if not 0 <= int(thr_code) < N_CODES or not np.isfinite(thr_v):
        raise CalError(f"offsets_v: threshold {thr_v!r} at code {thr_code!r}")
    return -(null + (float(thr_v) - null[int(thr_code)]))


# ------------------------------------------------------------- runs
def is_pause_line(lines, k: int) -> bool:
    """True when LINES[K] is ngspice's report of a pause (stop ... resume):
    a 'doAnalyses: ' line whose next non-blank line is '(tran) simulation
    interrupted'."""
    if not lines[k].startswith("doAnalyses: "):
        return False
    nxt = [x for x in lines[k + 1:k + 3] if x.strip()][:1]
    return bool(nxt) and nxt[0].strip() in ("tran simulation interrupted",
                                            "simulation interrupted")


def run_deck(deck: str, folder: Path, name: str) -> str:
    """benches.common.run_ngspice for a deck that pauses (stop ... resume):
    ngspice reports each pause as a doAnalyses line followed by "simulation
    interrupted", which run_ngspice counts as an error. Those lines alone
    are allowed here (is_pause_line); every other check of run_ngspice
    still holds, and the deck itself checks that each pause came at the
    instant it asked for (OFFCAL_TIME)."""
    return cm.run_ngspice(deck, folder, name, allowed=is_pause_line)


def _read_back(log: str, draws: dict, groups: dict) -> float:
    """Check that ngspice holds what was drawn; the drawn sigma (V)."""
    back = mm.check_applied(mm.read_back(log, groups), {k: draws[k] for k in groups})
    return mm.drawn_sigma_v(back)


@dataclass
class SeedResult:
    seed: int | None
    latch: LatchResult
    null_v: np.ndarray
    null_emf_v: np.ndarray
    widened: int
    sigma_v: float | None              # drawn sigma, read back (whole set)
    cpu_s: float                       # ngspice's own CPU seconds, both decks
    table_cpu_s: float = float("nan")  # ... of them the table deck's

    @property
    def code(self) -> int:
        return self.latch.code

    def shift_v(self, code: int | None = None) -> float:
        """The latch's part: threshold minus la null, at a measured code."""
        k = self.latch.code if code is None else code
        if k not in self.latch.thresholds:
            raise CalError(f"no threshold measured at code {k}")
        return self.latch.thresholds[k] - float(self.null_v[k])

    def offsets_v(self, code: int | None = None) -> np.ndarray:
        k = self.latch.code if code is None else code
        if k not in self.latch.thresholds:
            raise CalError(f"no threshold measured at code {k}")
        return offsets_v(self.null_v, k, self.latch.thresholds[k])


def run_table(c: dict, folder: Path, seed: int | None, groups: dict, tag: str):
    """The la nulls at SEED; (null, emf, widened, cpu_s, read-back log):
    through copies (run_table_copies); when that fails in any way, the
    table deck (an operating point from scratch at each code)."""
    try:
        return run_table_copies(c, folder, seed, groups, tag)
    except cm.BenchError as exc:
        print(f"# table {tag}: the copies failed ({str(exc)[:160]}); the table deck instead",
              flush=True)
        return run_table_ops(c, folder, seed, groups, tag)


def run_table_ops(c: dict, folder: Path, seed: int | None, groups: dict, tag: str):
    """The table deck for SEED; (null, emf, widened, cpu_s, read-back log)."""
    sysc = cm.system()
    draws = seed_draws(c, seed, groups)
    try:
        log = run_deck(table_deck(c, sysc, draws, groups, noopiter=True), folder,
                       f"offcal_table_{tag}")
    except cm.BenchError as exc:
        # ngspice's op without its first plain Newton attempt failed: the
        # same deck with the default op (slower, more robust)
        print(f"# table {tag}: retried with ngspice's default operating point "
              f"({str(exc)[:120]})", flush=True)
        log = run_deck(table_deck(c, sysc, draws, groups, noopiter=False), folder,
                       f"offcal_table_{tag}_retry")
    null, emf, wide = reduce_table_log(log)
    return null, emf, wide, cpu_seconds(log), log


# ------------------------------------------------------------- table from copies
_NOMINAL: dict = {}
_NOMINAL_LOCK = threading.Lock()


def reduce_node_dumps(log: str) -> dict:
    """{code: {node: V}} from a dump table deck's log (the last operating
    point at each code); a code missing or a garbled value raises."""
    out = {}
    parts = re.split(r"^OFFCAL_NODES\s+", log, flags=re.M)
    for part in parts[1:]:
        head, _, rest = part.partition("\n")
        try:
            k = int(float(head.split()[0]))
        except (ValueError, IndexError) as exc:
            raise CalError(f"garbled OFFCAL_NODES line {head!r}") from exc
        nodes = {}
        for m in re.finditer(rf"^([\w.]+) = ({_NUM})\s*$", rest, re.M):
            nodes[m.group(1).lower()] = float(m.group(2))
        nodes = {n: v for n, v in nodes.items() if n not in ("vdd",) and "#" not in n}
        if not nodes:
            raise CalError(f"OFFCAL_NODES {k}: no node voltages")
        out[k] = nodes
    if sorted(out) != list(range(N_CODES)):
        raise CalError(f"node dumps for codes {sorted(out)[:6]}.., need all {N_CODES}")
    return out


def nominal_table(c: dict, folder: Path) -> dict:
    """The front end without mismatch at this corner, once a process: the
    table deck (an operating point from scratch at each code) with every
    node's voltage dumped. {'emf': 64 EMF nulls, 'nodes': {code: {node: V}},
    'cpu_s': its ngspice CPU s}. Its node voltages are the starting points
    (.nodeset) of the copies deck at every seed, where each code's operating
    point then converges in a few Newton iterations without gmin stepping."""
    key = (c["name"], cm.leaf_netlist_text(), cm.header_text(c))
    with _NOMINAL_LOCK:
        if key in _NOMINAL:
            return _NOMINAL[key]
        sysc = cm.system()
        folder = Path(folder)
        log = run_deck(table_deck(c, sysc, None, {}, noopiter=True, dump=True), folder,
                       f"offcal_nominal_{c['name']}")
        null, emf, _ = reduce_table_log(log)
        rec = {"emf": emf, "null": null, "nodes": reduce_node_dumps(log),
               "cpu_s": cpu_seconds(log)}
        _NOMINAL[key] = rec
        return rec


def nominal_cpu_s() -> float:
    """ngspice CPU seconds of the nominal tables run in this process."""
    return float(sum(r["cpu_s"] for r in _NOMINAL.values()))


def _nodesets(nodes: dict, prefix: str = "") -> str:
    """.nodeset lines for the nodes of NODES that start a copy's operating
    point (NODESET_PREFIXES, NODESET_NODES: every node). The offdac's nodes
    must be among them (its decoder's stacked gates and its switches: without
    them `op` needs gmin stepping at every code). ngspice loads each nodeset
    at a cost that grows with the circuit's size (COPIES_PER_DECK)."""
    keep = {n: v for n, v in nodes.items() if n.startswith(NODESET_PREFIXES) or n in NODESET_NODES}
    if not any(n.startswith("xdac.") for n in keep):
        raise CalError("copies: the nominal solution holds no node of the offdac")
    items = [f"v({prefix}{n})={v:.9g}" for n, v in sorted(keep.items())]
    return "".join(".nodeset " + " ".join(items[i:i + 8]) + "\n" for i in range(0, len(items), 8))


def sweep32_deck(c: dict, sysc: dict, draws: dict | None, groups: dict) -> str:
    """Code 32 alone, the servo EMF swept over COARSE_EMF_V (`dc`): its null,
    the la's gain (la V per pad V) and the pads' V per EMF V there, as the
    table deck's first part (the sweep is started from scratch: nominal
    .nodesets cost a sweep more iterations than they save)."""
    _check_cells()
    held = _held(groups, TABLE_PREFIXES)
    d = {k: v for k, v in draws.items() if k in held} if draws else None
    alters = mm.alter_lines(d, held) if d else ""
    readback = mm.readback_lines(held) if d else ""
    body = table_circuit(c, sysc)
    lo, hi, st = COARSE_EMF_V
    return (cm.deck_head("offset calibration: code 32's la null, DC sweep (offset_cal)", c,
                         ["la"]) + body + "\n" + ".options itl1=20\n"
            + f"""* ---- code 32: the servo EMF swept
.control
set numdgt=12
set height=100000
set width=200
{alters}{readback}{_set_code_const(32)}dc vset {lo:g} {hi:g} {st:g}
let yla = v(la_p) - v(la_n)
let ypd = v(pad_p) - v(pad_n)
let yem = v(vset)
let nn = length(yla)
let jj = 0
let sw_ok = 0
let sw_pad = 0
let sw_emf = 0
let sw_gain = 0
let sw_ratio = 0
while (jj lt nn - 1) and (sw_ok eq 0)
  if (yla[jj] le 0) and (yla[jj+1] gt 0)
    let fr = (0 - yla[jj])/(yla[jj+1] - yla[jj])
    let sw_pad = ypd[jj] + fr*(ypd[jj+1] - ypd[jj])
    let sw_emf = yem[jj] + fr*(yem[jj+1] - yem[jj])
    let sw_gain = (yla[jj+1] - yla[jj])/(ypd[jj+1] - ypd[jj])
    let sw_ratio = (ypd[jj+1] - ypd[jj])/(yem[jj+1] - yem[jj])
    let sw_ok = 1
  end
  let jj = jj + 1
end
echo "OFFCAL_SWEEP ok $&sw_ok"
print sw_pad sw_emf sw_gain sw_ratio
rusage time
echo USLOCK_DONE
.endc
.end
""")


def _set_code_const(k: int) -> str:
    return "".join(f"alter vos{b}b dc = {(k >> b) & 1}\n" for b in range(5, -1, -1))


def copies_deck(c: dict, sysc: dict, draws: dict | None, groups: dict, emf_by_code: dict,
                nodes: dict) -> str:
    """One copy of the table deck's circuit (front end and instruments, each
    copy its own supply source, reference and TX) for each code of
    EMF_BY_CODE, its bits fixed, its servo EMF at the given value, every
    copy drawn the seed's mismatch (the same devices, the same offsets),
    each started from the nominal operating point at its code (NODES,
    .nodeset); one `op` solves them all (they share only the ground). The
    la output and the pad differential of each copy are printed (cla, cpd)."""
    _check_cells()
    held = _held(groups, TABLE_PREFIXES)
    d = {k: v for k, v in draws.items() if k in held} if draws else None
    body = "\n".join(ln for ln in table_circuit(c, sysc).splitlines()
                     if not ln.startswith(".nodeset"))
    for b in range(6):
        body, n = re.subn(rf"^Vos{b}b os{b}b 0 \S+$", f"Vos{b}b os{b}b 0 {{b{b}}}", body,
                          flags=re.M)
        if n != 1:
            raise CalError(f"copies deck: bit source vos{b}b not found once in the circuit")
    codes = sorted(int(k) for k in emf_by_code)
    sub = (".subckt fecopy " + " ".join(f"b{b}=0" for b in range(5, -1, -1)) + "\n" + body
           + "\n.ends fecopy\n")
    inst = "".join(f"xk{k} fecopy " + " ".join(f"b{b}={(k >> b) & 1}" for b in range(5, -1, -1))
                   + "\n" for k in codes)
    ns = "".join(_nodesets(nodes[k], f"xk{k}.") for k in codes)
    ctl = [".control", "set numdgt=12", "set height=100000", "set width=200"]
    for k in codes:
        if d:
            ctl.append(mm.alter_lines(d, held, prefix=f"xk{k}.").rstrip())
            ctl.append(mm.readback_lines(held, prefix=f"xk{k}.").rstrip())
        ctl.append(f"alter v.xk{k}.vset dc = {float(emf_by_code[k]):.12g}")
    ctl += ["op", f"let cla = vector({len(codes)})*0", f"let cpd = vector({len(codes)})*0"]
    for i, k in enumerate(codes):
        ctl.append(f"let cla[{i}] = v(xk{k}.la_p) - v(xk{k}.la_n)")
        ctl.append(f"let cpd[{i}] = v(xk{k}.pad_p) - v(xk{k}.pad_n)")
    ctl += [f'echo "OFFCAL_COPIES n {len(codes)}"', "print cla cpd", "rusage time",
            "echo USLOCK_DONE", ".endc", ".end", ""]
    return (cm.deck_head("offset calibration: la nulls, one copy a code, DC (offset_cal)", c,
                         ["la"]) + sub + inst + ns + ".options itl1=20\n" + "\n".join(ctl))


def run_table_copies(c: dict, folder: Path, seed: int | None, groups: dict, tag: str):
    """The table through copies: the nominal table (once a process), code
    32's sweep at SEED (its null's EMF, the la gain, the pads' V per EMF V),
    then the copies deck with every code's EMF at the nominal null moved by
    the seed's shift at code 32; a code whose la output lies beyond
    LIN_LIMIT_V gets the corrected EMF in a further copies deck of those
    codes (up to MAX_NEWTON). null = pad - la / gain per code. Returns (null,
    emf, further operating points, cpu_s, the sweep's log)."""
    sysc = cm.system()
    folder = Path(folder)
    draws = seed_draws(c, seed, groups)
    nom = nominal_table(c, folder)
    slog = run_deck(sweep32_deck(c, sysc, draws, groups), folder,
                    f"offcal_sweep_{tag}")
    f = _tag_fields(slog, "OFFCAL_SWEEP")
    if len(f) != 1 or not f[0]["ok"]:
        raise CalError("sweep at code 32: the la output did not cross zero")
    e32, gain, ratio = (_scalar(slog, "sw_emf"), _scalar(slog, "sw_gain"),
                        _scalar(slog, "sw_ratio"))
    if not (gain > 1.0 and 0.2 < ratio < 0.8):
        raise CalError(f"sweep: la gain {gain:.4g} or pad/EMF {ratio:.4g} outside what the "
                       "circuit can give")
    cpu = cpu_seconds(slog)
    emf = {k: float(nom["emf"][k] - nom["emf"][32] + e32) for k in range(N_CODES)}
    null_out, emf_out = np.full(N_CODES, np.nan), np.full(N_CODES, np.nan)
    todo, further, first = list(range(N_CODES)), 0, True
    held = _held(groups, TABLE_PREFIXES)
    for rnd in range(MAX_NEWTON + 1):
        again = []
        for j in range(0, len(todo), COPIES_PER_DECK):
            batch = todo[j:j + COPIES_PER_DECK]
            name = f"offcal_copies_{tag}_r{rnd}_{batch[0]:02d}"
            log = run_deck(copies_deck(c, sysc, draws, groups, {k: emf[k] for k in batch},
                                       nom["nodes"]), folder, name)
            cpu += cpu_seconds(log)
            if draws is not None and first:
                for k in batch:
                    mm.check_applied(mm.read_back(log, held, prefix=f"xk{k}."),
                                     {n: draws[n] for n in held})
            nf = _tag_fields(log, "OFFCAL_COPIES")
            if len(nf) != 1 or int(nf[0]["n"]) != len(batch):
                raise CalError(f"copies deck {name}: {nf} copies, expected {len(batch)}")
            if len(batch) == 1:            # ngspice prints a one-point vector as a scalar
                cols = {"cla": [_scalar(log, "cla")], "cpd": [_scalar(log, "cpd")]}
            else:
                cols = _columns(log, ["cla", "cpd"], len(batch))
            for i, k in enumerate(batch):
                la, pad = float(cols["cla"][i]), float(cols["cpd"][i])
                if not (np.isfinite(la) and np.isfinite(pad)):
                    raise CalError(f"copies deck {name}: code {k} la {la!r} pad {pad!r}")
                null_out[k] = pad - la / gain
                emf_out[k] = emf[k] - (la / gain) / ratio
                if abs(la) >= COPIES_LA_LIMIT_V:
                    emf[k] = emf_out[k]
                    again.append(k)
        first = False
        todo = again
        if not todo:
            break
        further += len(todo)
    if todo:
        raise CalError(f"table: the la null was not found at {len(todo)} codes ({todo[:5]})")
    if np.any(np.diff(null_out) == 0) or not np.all(np.isfinite(null_out)):
        raise CalError("table: repeated or non-finite nulls (a code not measured)")
    return null_out, emf_out, further, cpu, slog


def run_latch(c: dict, folder: Path, seed: int | None, groups: dict, plan: Plan, tag: str):
    sysc = cm.system()
    draws = seed_draws(c, seed, groups)
    log = run_deck(latch_deck(c, sysc, plan, draws, groups), folder, f"offcal_latch_{tag}")
    return reduce_latch_log(log, plan), log


def run_seed(c: dict, folder: Path, seed: int | None, validate: bool = False,
             groups: dict | None = None) -> SeedResult:
    """The offdac bench's work for one seed (None: no mismatch): the table
    deck, and the latch deck (search, then the threshold at the chosen code;
    with VALIDATE also at codes 0 and 63, around the table's nulls)."""
    folder = Path(folder)
    groups = mismatch_groups() if groups is None else groups
    tag = f"s{seed:02d}" if seed is not None else "nomm"
    null, emf, wide, cpu_t, tlog = run_table(c, folder, seed, groups, tag)
    thr = [(None, None)]
    if validate:
        thr += [(0, float(emf[0])), (63, float(emf[63]))]
    latch, llog = run_latch(c, folder, seed, groups,
                            Plan(search=True, thresholds=tuple(thr), band=validate,
                                 search_settle=search_settle(c)), tag)
    sigma = None
    if seed is not None:
        draws = seed_draws(c, seed, groups)
        _read_back(tlog, draws, _held(groups, TABLE_PREFIXES))
        sigma = _read_back(llog, draws, groups)
    return SeedResult(seed=seed, latch=latch, null_v=null, null_emf_v=emf, widened=wide,
                      sigma_v=sigma, cpu_s=cpu_t + latch.ngspice_cpu_s, table_cpu_s=cpu_t)


def offset_table(c: dict, folder: Path, seed: int) -> list[float]:
    """The pad-referred offset (V) at each of the 64 codes at SEED, through
    the deciding latch: the table deck's la nulls, with the latch's part
    from its threshold at code 32 (a short latch transient). Rises with the
    code."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise CalError(f"offset_table: seed must be a non-negative int, got {seed!r}")
    folder = Path(folder)
    groups = mismatch_groups()
    tag = f"s{seed:02d}"
    null, emf, _, _, _ = run_table(c, folder, seed, groups, tag)
    plan = Plan(search=False, thresholds=((32, float(emf[32])),), prbs_in_cal=False)
    latch, _ = run_latch(c, folder, seed, groups, plan, f"t32_{tag}")
    return [float(x) for x in offsets_v(null, 32, latch.thresholds[32])]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--seed", type=int, default=0)
    ap.add_argument("--validate", action="store_true",
                    help="also measure the latch's threshold at codes 0 and 63")
    a = ap.parse_args(argv)
    c = cm.corner(a.corner)
    folder = cm.run_dir(f"offset_cal/{c['name']}")
    r = run_seed(c, folder, a.seed, validate=a.validate)
    off = r.offsets_v()
    print(f"corner = {c['name']}, seed {a.seed}")
    print("search trials = " + " ".join(f"{t}:{o}" for t, o in zip(r.latch.trials, r.latch.ones)))
    cm.figure("code", r.code, "{:d}")
    cm.figure("search_failed", int(r.latch.search_failed), "{:d}")
    cm.figure("residual_mv", -off[r.code] * 1e3, "{:.4f}")
    cm.figure("latch_shift_mv", r.shift_v() * 1e3, "{:.4f}")
    for k in (0, 32, 63):
        cm.figure(f"off_code{k}_mv", off[k] * 1e3, "{:.3f}")
    steps = np.diff(off) * 1e3
    cm.figure("step_min_mv", float(steps.min()), "{:.4f}")
    cm.figure("step_max_mv", float(steps.max()), "{:.4f}")
    if a.validate:
        for k in (0, 63):
            cm.figure(f"latch_shift_code{k}_mv", r.shift_v(k) * 1e3, "{:.4f}")
        cm.figure("band_falling_mv", r.latch.band[0] * 1e3, "{:.4f}")
        cm.figure("band_rising_mv", r.latch.band[1] * 1e3, "{:.4f}")
    cm.figure("vt_sigma_mv", r.sigma_v * 1e3, "{:.4f}")
    cm.figure("metastable_reads", r.latch.metastable, "{:d}")
    cm.figure("table_newton_steps", r.widened, "{:d}")
    cm.figure("ngspice_cpu_s", r.cpu_s, "{:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except cm.BenchError as exc:
        print(f"offset_cal: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)

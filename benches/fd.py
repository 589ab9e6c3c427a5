"""Command bench `fd`: the referenceless quadrature frequency detector
(circuits/fd.sp, detecting on the doubled ring phase) with the half-rate ring
(circuits/ring.sp) on PRBS7 data.

Measures, against the specification's row "Frequency-detector output of
correct sign from +-0.2 % to +-8 % offset (transistors, detector and ring
bench)":
  the ring bisected to 4 GHz at this corner; its frequency f_cal measured
  again in the fd deck itself (fd load, data at 2 f_cal, a short run), since
  the fd's XOR input loads the taps otherwise than the ring bench's dummies
  (the ring 0.13 % slower at tt, 0.12 % at slow); the fd's data input
  driven with PRBS7 at 2 f_cal (1 + x) for x in +-{0.2, 0.5, 1, 2, 4, 8} %
  (a positive x is data faster than twice the ring, whose right answer is
  up); for each point the average of v(up_p) - v(dn_p) over the run (at
  least 1.05 beat periods of the doubled phase, 1 / (8 GHz * |x|), up to
  three, and never under 8 ns).

Prints (figure = value): wrong_sign_points (points whose average has the
wrong sign or is zero), points, min_offset_pct (the larger of the two
sides' smallest |x|), max_offset_pct (the smaller of the two sides' largest
|x|); for information band, vctrl_v, f_cal_hz, each point's average
(updn_mv_<tag>), up/dn pulse counts, the ring frequency measured in the fd run
(f_ring_<tag>_hz) and the offset against it (offset_meas_pct_<tag>), the
FLL pump's charge on its own filter's Cz as a voltage (dvctrl_mv_<tag>),
the fd's internal data delay (d to the delayed clock dd of its second
sampling flip-flop, rising crossings: data_delay_ps, the mean over the
points, and data_delay_min_ps / data_delay_max_ps over the points) and
bench_time_s. Every figure comes from the schematic (transistors).

Bench circuit (every point):
- ring: band and vctrl from the ring bench's functions (benches/ring.py): a
  short sweep (bands 4 and 11, then the three bands nearest the balance
  those predict, each over the ring bench's vctrl points), choose_band
  among those, bisect_vctrl to within 0.02 % of 4 GHz, ring_snapshot / ring_ic for the .ic at the start (the
  ring starts running, not from rest). vc_p/vc_n from bench sources through
  1 kohm with the loop filter's capacitance (as the ring bench); band bits
  CMOS levels through 1 kohm; bias cell fed 100 uA.
- ring loads: I and Q each carry the fd's own load (its cml_xor input, 14
  fins a side) plus a lumped dummy pair (nmos_lvt gates at vbn-biased tails)
  that brings it to the load of 10 latch clock pairs (80 fins a side), the
  ring bench's, so I and Q stay 90 degrees apart.
- data: PRBS7 (benches/tx.py prbs7, the project's seed), CML levels 0.695 /
  0.345 V (0.35 V single-ended, CM 0.52 V, the limiting amplifier's output),
  25 ps edges, through 1.5 kohm a leg; d also loaded with the Hogge
  detector's two latch data pairs (20 fins a side, lumped).
- outputs: the FLL charge pump (cp nup=2 ndn=2, en = 1) into its own lpf.

Run: python3 -m benches.fd [--corner tt|slow|fast]
  USLOCK_JOBS: ngspice processes at once (default 2).
Under signoff the corner comes from SIGNOFF_* and the leaf cells from
$SIGNOFF_NETLIST (benches/common.py). Exits non-zero on any failure.
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import common as cm
from benches import ring as ringb
from benches.tx import prbs7, pwl_points

SYS = cm.system()
F_BIT_HZ = float(SYS["link"]["bit_rate_hz"])
F_RING_HZ = float(SYS["link"]["clock_hz"])
# the fd transient runs at 1 ps (the tool notes: 1 ps or less on ASAP7); at
# 0.5 ps (config sim.tstep_s) the +2 % point gave +8.351 mV against +8.356 mV
# at 1 ps and the ring 4.0005 against 3.9997 GHz, for twice the CPU time
TSTEP_S = 1e-12
PRBS_SEED = int(SYS["tx"]["prbs_seed"])
OFFSETS_PCT = (0.2, 0.5, 1.0, 2.0, 4.0, 8.0)      # each side
D_HI_V, D_LO_V = 0.695, 0.345                       # CML data levels (CM 0.52 V)
D_EDGE_S = 25e-12
R_DATA_OHM = 1.5e3
T_SETTLE_S = 1.0e-9        # left out of the average (latches, fd_logic delay chain)
T_CAP_S = 30e-9            # more than 1.05 beats only up to this
T_MIN_S = 8e-9             # at least this much averaged
T_CAL_S = 4e-9             # the calibration run's measured span, after T_SETTLE_S
FLL_NUP = FLL_NDN = 2      # the lane's FLL pump (circuits/lane.sp xcp_fll)
LOAD_FINS = 80             # a tap's load: 10 latch clock pairs of nfin=8
XOR_IN_FINS = 14           # cml_xor input: lower pair 4 + upper quad 2 x 5
VECS = ["v(up_p)", "v(dn_p)", "v(i_p)", "v(i_n)", "v(xlf.zc)", "v(vcf_n)",
        "v(d_p)", "v(d_n)", "v(xfd.dd_p)", "v(xfd.dd_n)"]


# ----------------------------------------------------------------- figures
def point_tag(x_pct: float) -> str:
    """A name for an offset: +0.2 -> 'p0p2', -8 -> 'm8p0'."""
    return ("p" if x_pct > 0 else "m") + f"{abs(x_pct):.1f}".replace(".", "p")


def wrong_sign_count(points) -> int:
    """Count of (x_pct, average) pairs whose average has the wrong sign: a
    positive offset (data faster than twice the ring) must give a positive
    average (up), a negative one a negative average; zero is wrong. Raises
    on an empty list, a zero offset or a non-finite value."""
    pts = list(points)
    if not pts:
        raise cm.BenchError("wrong_sign_count: no points")
    wrong = 0
    for p in pts:
        try:
            x, avg = float(p[0]), float(p[1])
        except (TypeError, ValueError, IndexError) as exc:
            raise cm.BenchError(f"wrong_sign_count: garbled point {p!r}") from exc
        if not (np.isfinite(x) and np.isfinite(avg)):
            raise cm.BenchError(f"wrong_sign_count: non-finite point {p!r}")
        if x == 0:
            raise cm.BenchError("wrong_sign_count: an offset of zero has no right sign")
        if avg == 0 or (avg > 0) != (x > 0):
            wrong += 1
    return wrong


def offset_span(offsets_pct) -> tuple[float, float]:
    """(min_offset_pct, max_offset_pct) over both sides: the smallest offset
    tried on each side is the larger of the two sides' smallest |x|, the
    largest the smaller of the two sides' largest |x|. Raises when a side is
    empty, on a zero or a non-finite offset."""
    xs = []
    for x in offsets_pct:
        try:
            xv = float(x)
        except (TypeError, ValueError) as exc:
            raise cm.BenchError(f"offset_span: garbled offset {x!r}") from exc
        if not np.isfinite(xv) or xv == 0:
            raise cm.BenchError(f"offset_span: offset {x!r} is zero or not finite")
        xs.append(xv)
    pos = [x for x in xs if x > 0]
    neg = [-x for x in xs if x < 0]
    if not pos or not neg:
        raise cm.BenchError("offset_span: offsets on both sides are needed")
    return max(min(pos), min(neg)), min(max(pos), max(neg))


def average_updn(t, up, dn, t_from: float, t_to: float) -> float:
    """Time average of UP - DN (V) over [T_FROM, T_TO] (trapezoids). Raises
    on garbled input or a window that the waveform does not cover."""
    t, up, dn = (np.asarray(a, float) for a in (t, up, dn))
    if t.ndim != 1 or t.shape != up.shape or t.shape != dn.shape or t.size < 3:
        raise cm.BenchError("average_updn: t, up and dn must be equal 1-D arrays")
    if not np.all(np.isfinite(t) & np.isfinite(up) & np.isfinite(dn)) or np.any(np.diff(t) <= 0):
        raise cm.BenchError("average_updn: NaN or non-increasing time")
    if not t[0] <= t_from < t_to <= t[-1] * (1 + 1e-9):
        raise cm.BenchError(f"average_updn: window {t_from:g}..{t_to:g} s outside the run "
                            f"{t[0]:g}..{t[-1]:g} s")
    m = (t >= t_from) & (t <= t_to)
    tt, y = t[m], (up - dn)[m]
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(tt)) / (tt[-1] - tt[0]))


def pulse_count(t, y, thr: float) -> int:
    """Number of rising crossings of THR by Y (pulses started)."""
    hi = np.asarray(y) > thr
    return int(np.count_nonzero(hi[1:] & ~hi[:-1]))


def rising_times(t, y) -> np.ndarray:
    """Times (s) at which Y crosses zero upwards, by linear interpolation."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    k = np.nonzero((y[:-1] <= 0) & (y[1:] > 0))[0]
    return t[k] - y[k] * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def edge_delay_s(t, a, b, t_from: float) -> float:
    """Mean delay (s) from each rising zero crossing of A after T_FROM to the
    next rising crossing of B: the fd's data delay with A = v(d_p) - v(d_n)
    and B = v(xfd.dd_p) - v(xfd.dd_n). Raises on garbled input, on fewer
    than 4 edges, or when a B edge is missing (more than half of A's
    smallest spacing late)."""
    t, a, b = (np.asarray(v, float) for v in (t, a, b))
    if t.ndim != 1 or t.shape != a.shape or t.shape != b.shape or t.size < 3:
        raise cm.BenchError("edge_delay_s: t, a and b must be equal 1-D arrays")
    if not np.all(np.isfinite(t) & np.isfinite(a) & np.isfinite(b)) or np.any(np.diff(t) <= 0):
        raise cm.BenchError("edge_delay_s: NaN or non-increasing time")
    ta = rising_times(t, a)
    tb = rising_times(t, b)
    ta = ta[(ta >= t_from) & (ta < (tb[-1] if tb.size else -np.inf))]
    if ta.size < 4:
        raise cm.BenchError(f"edge_delay_s: {ta.size} rising edges of a after {t_from:g} s "
                            "with a following edge of b (4 needed)")
    nxt = tb[np.searchsorted(tb, ta, side="right")]
    dl = nxt - ta
    gap = np.min(np.diff(ta))
    if np.max(dl) > 0.5 * gap:
        raise cm.BenchError(f"edge_delay_s: a delay of {np.max(dl):.3g} s against edges "
                            f"{gap:.3g} s apart: an edge of b is missing")
    return float(np.mean(dl))


def t_average_s(x_pct: float) -> float:
    """Averaging time at offset X_PCT: 1.05 beat periods of the doubled
    phase (1 / (f_bit |x|)) at least, three at most, and no more than T_CAP_S
    beyond 1.05 beats; never under T_MIN_S."""
    beat = 1.0 / (F_BIT_HZ * abs(x_pct) / 100.0)
    return max(1.05 * beat, min(3.0 * beat, T_CAP_S), T_MIN_S)


# ----------------------------------------------------------------- ring start
def ring_start(c: dict, folder: Path, jobs: int) -> dict:
    """Band and vctrl by a short sweep and the ring bench's bisection, and
    one steady period of the ring (ring_snapshot) for the .ic."""
    sub = folder / "ring"
    ringb.rest_level(c, sub)
    probe = (4, 11)

    def sweep(band):
        pts = ringb._run_points(c, band, ringb.VCTRL_POINTS_V, sub, f"band{band:02d}",
                                ringb.TSTOP_S, ringb.TSETTLE_S)
        f = [p["f_hz"] for p in pts]
        return {"band": band, "vctrl_v": list(ringb.VCTRL_POINTS_V), "f_hz": f,
                "points": pts, "fmin_hz": min(f), "fmax_hz": max(f)}

    with ThreadPoolExecutor(max_workers=min(jobs, 2)) as ex:
        rows = list(ex.map(sweep, probe))
    # f at vctrl 0 (f0) is near linear in the band code, and each band's
    # fine range is near the same ratio of its f0 (vco_cell.sp: bands step
    # a conductance); the headroom is balanced where 4 GHz = f0 (r_lo + r_hi)/2
    # with r = f(vctrl end) / f0; sweep that band and one either side
    f0 = [r["f_hz"][ringb.VCTRL_POINTS_V.index(0.0)] for r in rows]
    slope = (f0[1] - f0[0]) / (probe[1] - probe[0])
    if slope <= 0:
        raise cm.BenchError(f"ring: f at vctrl 0 does not rise with the band ({f0})")
    ratio = float(np.mean([(r["fmin_hz"] + r["fmax_hz"]) / 2 / f for r, f in zip(rows, f0)]))
    b_est = int(round(probe[0] + (F_RING_HZ / ratio - f0[0]) / slope))
    cands = sorted({min(max(b, 0), ringb.BANDS - 1) for b in (b_est - 1, b_est, b_est + 1)}
                   - set(probe))
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        rows += list(ex.map(sweep, cands))
    band, below, above = ringb.choose_band(rows)
    print(f"# ring: f0 band {probe[0]} {f0[0] / 1e9:.3f} GHz, band {probe[1]} "
          f"{f0[1] / 1e9:.3f} GHz, range/f0 {ratio:.3f}; swept bands "
          f"{sorted(r['band'] for r in rows)}; band {band}, headroom "
          f"{below:.1f} % below, {above:.1f} % above", flush=True)
    vctrl = ringb.bisect_vctrl(c, band, sub, tol=2e-4, table={r["band"]: r for r in rows})
    snap = ringb.ring_snapshot(c, band, vctrl, sub)
    if abs(snap["f_hz"] / F_RING_HZ - 1) > 2e-4:
        raise cm.BenchError(f"ring snapshot at band {band}, vctrl {vctrl:.5f} V runs at "
                            f"{snap['f_hz']:.6g} Hz, not within 0.02 % of 4 GHz")
    return {"band": band, "vctrl": vctrl, "snap": snap, "f_hz": snap["f_hz"]}


# ----------------------------------------------------------------- deck
def data_pwl(x_pct: float, t_stop: float, f_base_hz: float) -> tuple[str, str]:
    """PWL bodies of d_p and d_n: PRBS7 at F_BASE_HZ (1 + x), CML levels."""
    ui = 1.0 / (f_base_hz * (1 + x_pct / 100.0))
    n = int(np.ceil(t_stop / ui)) + 2
    bits = prbs7(n, PRBS_SEED)
    t0 = 0.1e-9
    pp = pwl_points(bits, t0, ui, D_EDGE_S, D_LO_V, D_HI_V)
    pn = pwl_points(bits, t0, ui, D_EDGE_S, D_HI_V, D_LO_V)

    def body(pts):
        return " ".join(f"{t:.7g} {v:.5g}" for t, v in pts)
    return body(pp), body(pn)


def tap_load(name: str, node_p: str, node_n: str, fins: int) -> list[str]:
    """A lumped dummy pair: gates of FINS a side on the tap, tail at vbn,
    drains through 360 ohm to the bench's load supply (benches/ring.py)."""
    return [f"NL{name}_p ld{name}_p {node_p} lt{name} 0 nmos_lvt l=20n nfin={fins}",
            f"NL{name}_n ld{name}_n {node_n} lt{name} 0 nmos_lvt l=20n nfin={fins}",
            f"NLt{name} lt{name} vbn 0 0 nmos_lvt l=20n nfin={int(round(fins * 1.5))}",
            f"RL{name}_p vddl ld{name}_p 360", f"RL{name}_n vddl ld{name}_n 360"]


def fd_deck(c: dict, start: dict, x_pct: float, t_stop: float, wfile: str,
            f_base_hz: float) -> str:
    vdd = c["vdd"]
    vcm = vdd / 2
    vc = start["vctrl"]
    lines = [f"* fd bench: PRBS7 at {x_pct:+.2f} % from {f_base_hz / 1e9:.6f} Gb/s, "
             f"ring band {start['band']} "
             f"vctrl {vc:.5f} V, corner {c['name']}",
             cm.header_text(c), cm.leaf_netlist_text(), cm.composite_includes(["ring", "fd"])]
    lines += [
        f"Vsup vdd 0 {vdd:g}", f"Vsupb vddb 0 {vdd:g}", f"Vsupl vddl 0 {vdd:g}",
        "Ibias vddb iref 100u", "Xbias iref vbn vddb 0 bias",
        "* loop voltage through 1 kohm with the loop filter's capacitance",
        f"Vcp vcp_src 0 {vcm + vc / 2:.6g}", f"Vcn vcn_src 0 {vcm - vc / 2:.6g}",
        f"Rcp vcp_src vc_p {ringb.R_SRC_OHM:g}", f"Rcn vcn_src vc_n {ringb.R_SRC_OHM:g}",
        f"Clf vc_p vc_n {ringb.C_LF_F:g}", f"Ccp vc_p 0 {ringb.C_VC_F:g}",
        f"Ccn vc_n 0 {ringb.C_VC_F:g}",
        "* band code (CMOS levels) through 1 kohm"]
    for k, bit in zip((3, 2, 1, 0), ringb.band_bits(start["band"])):
        lines += [f"Vb{k} b{k}_src 0 {bit * vdd:g}", f"Rb{k} b{k}_src band{k} 1k"]
    lines += ["Xring vc_p vc_n band3 band2 band1 band0 i_p i_n q_p q_n vbn vdd 0 ring",
              "* each tap: the fd's XOR input plus a lumped dummy up to 10 latch clock pairs"]
    for tap in ("i", "q"):
        lines += tap_load(tap, f"{tap}_p", f"{tap}_n", LOAD_FINS - XOR_IN_FINS)
    for n in ("i_p", "i_n", "q_p", "q_n"):
        lines.append(f"Cw_{n} {n} 0 {{cwire*wscale}}")
    pp, pn = data_pwl(x_pct, t_stop, f_base_hz)
    lines += [f"* data: PRBS7 seed {PRBS_SEED:#x}, {D_LO_V:g}/{D_HI_V:g} V, "
              f"{D_EDGE_S * 1e12:g} ps edges, {R_DATA_OHM:g} ohm a leg",
              f"Vdat_p dsrc_p 0 PWL({pp})", f"Vdat_n dsrc_n 0 PWL({pn})",
              f"Rdat_p dsrc_p d_p {R_DATA_OHM:g}", f"Rdat_n dsrc_n d_n {R_DATA_OHM:g}",
              "Cw_d_p d_p 0 {cwire*wscale}", "Cw_d_n d_n 0 {cwire*wscale}",
              "* the Hogge detector's two latch data pairs on d (lumped, 20 fins a side)"]
    lines += tap_load("d", "d_p", "d_n", 20)
    lines += ["Xfd d_p d_n i_p i_n q_p q_n up_p up_n dn_p dn_n vbn vdd 0 fd",
              "* the FLL pump into its own filter (the fd's load in the lane)",
              f"Ven en 0 {vdd:g}",
              f"Xcp up_p up_n dn_p dn_n en vcf_p vcf_n vbn vdd 0 cp nup={FLL_NUP} ndn={FLL_NDN}",
              "Xlf vcf_p vcf_n 0 lpf"]
    ic = ringb.ring_ic(c, start["band"], vc, Path("."), phase=0.0, snapshot=start["snap"])
    ics = []
    for k, v in ic.items():
        node = k if k in ("i_p", "i_n", "q_p", "q_n") else f"xring.{k}"
        ics.append(f"v({node})={v:.6g}")
    ics += [f"v(vc_p)={vcm + vc / 2:.6g}", f"v(vc_n)={vcm - vc / 2:.6g}",
            f"v(vcf_p)={vcm:.6g}", f"v(vcf_n)={vcm:.6g}"]
    lines += [".ic " + " ".join(ics), ".options method=gear maxord=2", ".control",
              f"save {' '.join(VECS)}",
              f"tran {TSTEP_S:g} {t_stop:.6g} 0 {TSTEP_S:g}",
              "set wr_singlescale",
              f"wrdata {wfile} {' '.join(VECS)}",
              "echo USLOCK_DONE", ".endc", ".end", ""]
    return "\n".join(lines)


def ring_in_fd_hz(c: dict, start: dict, folder: Path) -> float:
    """The ring's frequency (Hz) in the fd deck (its taps carrying the fd and
    the dummies), data at twice the bisected frequency: the base of the
    points' data rates."""
    sub = folder / "cal"
    t_stop = T_SETTLE_S + T_CAL_S
    cm.run_ngspice(fd_deck(c, start, 0.0, t_stop, "fd.txt", 2 * start["f_hz"]), sub, "fd")
    d = np.loadtxt(sub / "fd.txt", ndmin=2)
    if d.shape[1] != 1 + len(VECS) or len(d) < 100:
        raise cm.BenchError(f"{sub / 'fd.txt'}: shape {d.shape}, expected {1 + len(VECS)} columns")
    f = ringb.frequency_hz(d[:, 0], d[:, 3] - d[:, 4], T_SETTLE_S)
    if abs(f / F_RING_HZ - 1) > 0.01:
        raise cm.BenchError(f"the ring runs at {f:.6g} Hz in the fd deck, over 1 % from 4 GHz")
    return f


def run_point(c: dict, start: dict, x_pct: float, folder: Path, f_base_hz: float) -> dict:
    tag = point_tag(x_pct)
    t_avg = t_average_s(x_pct)
    t_stop = T_SETTLE_S + t_avg
    sub = folder / tag
    t0 = time.time()
    cm.run_ngspice(fd_deck(c, start, x_pct, t_stop, "fd.txt", f_base_hz), sub, "fd",
                   timeout_s=4 * 3600)
    path = sub / "fd.txt"
    if not path.exists():
        raise cm.BenchError(f"missing waveform file {path}")
    d = np.loadtxt(path, ndmin=2)
    if d.shape[1] != 1 + len(VECS) or len(d) < 100:
        raise cm.BenchError(f"{path}: shape {d.shape}, expected {1 + len(VECS)} columns")
    t, up, dn, ip, inn, vzc, vfn, dp, dnn, ddp, ddn = (d[:, k] for k in range(11))
    avg = average_updn(t, up, dn, T_SETTLE_S, t_stop)
    f_ring = ringb.frequency_hz(t, ip - inn, T_SETTLE_S)
    sel = t >= T_SETTLE_S
    vct = vzc - vfn          # the voltage on the filter's Cz: the pumped charge / Cz
    return {"x_pct": x_pct, "tag": tag, "avg_v": avg, "f_ring_hz": f_ring,
            "x_meas_pct": (f_base_hz * (1 + x_pct / 100) / (2 * f_ring) - 1) * 100,
            "n_up": pulse_count(t[sel], up[sel], c["vdd"] / 2),
            "n_dn": pulse_count(t[sel], dn[sel], c["vdd"] / 2),
            "dvctrl_v": float(vct[-1] - vct[sel][0]), "t_avg_s": t_avg,
            "delay_s": edge_delay_s(t, dp - dnn, ddp - ddn, T_SETTLE_S),
            "wall_s": time.time() - t0}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None, help="tt, slow or fast (default: SIGNOFF_* env, else tt)")
    ap.add_argument("--band", type=int, default=None, help="designing only: skip the band search")
    ap.add_argument("--vctrl", type=float, default=None, help="designing only: skip the bisection")
    ap.add_argument("--offsets", default=None,
                    help="designing only: comma-separated offsets in %% instead of the 12 points")
    args = ap.parse_args(argv)
    t_start = time.time()
    try:
        jobs = max(1, int(os.environ.get("USLOCK_JOBS", "2")))
        c = cm.corner(args.corner)
        folder = cm.run_dir(f"fd/{c['name']}_w{c['wscale']:g}")
        print(f"corner = {c['name']} process {c['process']} vdd {c['vdd']:g} temp {c['temp']:g} "
              f"rscale {c['rscale']:g} cscale {c['cscale']:g} wscale {c['wscale']:g}",
              flush=True)
        if args.band is not None and args.vctrl is not None:
            sub = folder / "ring"
            snap = ringb.ring_snapshot(c, args.band, args.vctrl, sub)
            start = {"band": args.band, "vctrl": args.vctrl, "snap": snap, "f_hz": snap["f_hz"]}
        else:
            start = ring_start(c, folder, jobs)
        print(f"# ring start after {time.time() - t_start:.0f} s: band {start['band']}, "
              f"vctrl {start['vctrl']:.5f} V, {start['f_hz']:.6e} Hz", flush=True)
        f_cal = ring_in_fd_hz(c, start, folder)
        print(f"# ring in the fd deck: {f_cal:.6e} Hz ({(f_cal / start['f_hz'] - 1) * 100:+.3f} % "
              f"against the ring bench's load); data at {2 * f_cal:.6e} b/s (1 + x)", flush=True)
        if args.offsets:
            xs = [float(s) for s in args.offsets.split(",")]
        else:
            xs = [s * x for x in OFFSETS_PCT for s in (1, -1)]
        # longest runs first, so the slowest points do not queue last
        order = sorted(xs, key=lambda x: -t_average_s(x))
        with ThreadPoolExecutor(max_workers=jobs) as ex:
            futs = {x: ex.submit(run_point, c, start, x, folder, 2 * f_cal) for x in order}
            res, errors = {}, []
            for x in order:
                try:
                    res[x] = futs[x].result()
                except cm.BenchError as exc:
                    errors.append(f"{x:+g} %: {exc}")
        if errors:
            raise cm.BenchError(f"{len(errors)} point(s) failed: " + " | ".join(errors[:4]))
        print("points (schematic): offset %, average v(up_p)-v(dn_p) mV, up/dn pulses, "
              "ring GHz in the run, offset against it %, FLL dvctrl mV, averaged ns, wall s, "
              "data delay ps")
        for x in sorted(xs):
            r = res[x]
            print(f"  {x:+5.1f}: {r['avg_v'] * 1e3:+9.4f}  {r['n_up']:4d}/{r['n_dn']:<4d} "
                  f"{r['f_ring_hz'] / 1e9:.5f}  {r['x_meas_pct']:+7.3f}  "
                  f"{r['dvctrl_v'] * 1e3:+8.2f}  {r['t_avg_s'] * 1e9:5.1f}  {r['wall_s']:5.0f}  "
                  f"{r['delay_s'] * 1e12:5.2f}")
        for x in sorted(xs):
            r = res[x]
            cm.figure(f"updn_mv_{r['tag']}", r["avg_v"] * 1e3, "{:.5f}")
            cm.figure(f"up_pulses_{r['tag']}", r["n_up"], "{:d}")
            cm.figure(f"dn_pulses_{r['tag']}", r["n_dn"], "{:d}")
            cm.figure(f"f_ring_{r['tag']}_hz", r["f_ring_hz"], "{:.6e}")
            cm.figure(f"offset_meas_pct_{r['tag']}", r["x_meas_pct"], "{:.4f}")
            cm.figure(f"dvctrl_mv_{r['tag']}", r["dvctrl_v"] * 1e3, "{:.3f}")
        delays = [res[x]["delay_s"] * 1e12 for x in xs]
        cm.figure("data_delay_ps", float(np.mean(delays)), "{:.2f}")
        cm.figure("data_delay_min_ps", min(delays), "{:.2f}")
        cm.figure("data_delay_max_ps", max(delays), "{:.2f}")
        cm.figure("band", start["band"], "{:d}")
        cm.figure("vctrl_v", start["vctrl"], "{:.5f}")
        cm.figure("f_cal_hz", f_cal, "{:.6e}")
        lo, hi = offset_span(xs)
        cm.figure("wrong_sign_points", wrong_sign_count([(x, res[x]["avg_v"]) for x in xs]), "{:d}")
        cm.figure("points", len(xs), "{:d}")
        cm.figure("min_offset_pct", lo, "{:.3f}")
        cm.figure("max_offset_pct", hi, "{:.3f}")
        cm.figure("bench_time_s", time.time() - t_start, "{:.0f}")
    except (cm.BenchError, ValueError, OSError) as exc:
        print(f"fd bench failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

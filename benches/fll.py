"""Bench `fll`: the frequency-locked loop closed on transistors: the ring
(circuits/ring.sp), the frequency detector (circuits/fd.sp), the FLL pump
and the filter, pulling the ring in from a start a few percent off.

  python3 -m benches.fll --corner tt [--start-pct -2] [--periods 600]
  make fll

Circuit (one transient): the ring in the band that holds 4 GHz at this
corner, its I and Q taps each loaded with the fd's XOR input plus a lumped
dummy up to 10 latch clock pairs (the fd bench's load); PRBS7 at 8 Gb/s
(the project's generator and seed) from a bench source at the limiting
amplifier's CML levels with 25 ps edges through 50 ohm a leg into the fd's
data input, which also carries the Hogge detector's two latch data pairs
(lumped); the fd's up/dn into the FLL pump (cp as circuits/lane.sp's
xcp_fll, en = 1); on the same loop nodes the PLL pump (as xcp_pll, en = 0,
inputs at the Hogge detector's idle CML levels through 500 ohm), the
offset-current DAC at code 32 and the filter (circuits/lpf.sp), as the lane
has them; the bias cell fed 100 uA. Nothing holds the loop nodes: the
loop voltage is what the pumps and the filter make of it.

Start: the band and the 4 GHz loop voltage from the fd bench's ring start
(benches/fd.py ring_start: two probe bands, the balanced band, Newton steps
on the ring bench's deck), one more ring run below that voltage for the
local slope, and the loop voltage that puts the ring START_PCT off (x =
data rate / (2 f_ring) - 1; x > 0: the ring is slow, the fd must pump up);
the ring starts running (.ic from the ring bench's snapshot at that
voltage), the filter's Cz charged to the start's vctrl, the fd's latches
in a consistent state (benches/fd.py latch_start_ic).

Measures (schematic): the ring's frequency in windows of WINDOW_S from the
rising zero crossings of v(i_p) - v(i_n), the offset x against time, vctrl
against time, the fd's up and dn pulse counts; prints the start and end
offsets, the largest and smallest |x|, the rate at which |x| falls (a
straight line through |x| over the run) and the time the FLL would need at
that rate to reach within 0.5 % (pull_in_to_0p5_est_us, an estimate), the
loop voltage's start and end, cpu_s. The run is a count of ring periods
(--periods), not a time. Writes the frequency track to the run folder
(fll_track.txt: t_s, f_hz, x_pct, vctrl_v). Exits non-zero on any failure.
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

from benches import common as cm
from benches import fd as fdb
from benches import pump as pb
from benches import ring as ringb

SYS = cm.system()
F_BIT_HZ = float(SYS["link"]["bit_rate_hz"])
F_RING_HZ = float(SYS["link"]["clock_hz"])
TSTEP_S = float(SYS["sim"]["tstep_s"])
R_DATA_OHM = 50.0            # the data source's leg resistance
WINDOW_S = 4e-9              # frequency windows
T_SETTLE_S = 1e-9            # left out: the latches and the pumps settle
START_PCT = -2.0             # default start: the ring 2 % fast (data slower)
PERIODS = 600                # default run: ring periods (150 ns at 4 GHz)
SLOPE_DV = 0.02              # the step below the 4 GHz vctrl for the local slope
NEAR_PCT = 0.5               # "within the PLL's lock-in range" for the estimate
VECS = ["v(i_p)", "v(i_n)", "v(vc_p)", "v(vc_n)", "v(up_p)", "v(dn_p)"]
FD_API = ("ring_start", "latch_start_ic", "data_pwl", "data_levels", "tap_load",
          "data_bits", "LOAD_FINS", "XOR_IN_FINS", "D_EDGE_S")


# ----------------------------------------------------------------- measures
def offset_pct(f_ring_hz, f_bit_hz: float = F_BIT_HZ):
    """x in %: data rate above twice the ring's frequency (x > 0: ring slow)."""
    f = np.asarray(f_ring_hz, float)
    if np.any(~np.isfinite(f)) or np.any(f <= 0) or not (math.isfinite(f_bit_hz) and f_bit_hz > 0):
        raise cm.BenchError("offset_pct: frequencies must be finite and positive")
    return 100.0 * (f_bit_hz / (2.0 * f) - 1.0)


def freq_track(t, v, window_s: float, t_from: float) -> tuple[np.ndarray, np.ndarray]:
    """(t_mid, f) of V (a differential clock) in consecutive windows of
    WINDOW_S from T_FROM: each window's frequency from the rising zero
    crossings inside it, (n - 1) / (last - first). Raises on garbled input
    or a window with fewer than 3 crossings (the ring stopped)."""
    if not (math.isfinite(window_s) and window_s > 0):
        raise cm.BenchError("freq_track: window must be positive")
    tc = ringb.rising_crossings(t, v)
    t = np.asarray(t, float)
    # a window is whole when it ends within one sample of the run's end
    n = int(math.floor((t[-1] - t_from + 1.5 * float(np.median(np.diff(t)))) / window_s))
    edges = t_from + window_s * np.arange(max(n, 0))
    if edges.size < 1:
        raise cm.BenchError("freq_track: the run is shorter than one window")
    tm, f = [], []
    for a in edges:
        sel = tc[(tc >= a) & (tc < a + window_s)]
        if sel.size < 3:
            raise cm.BenchError(f"freq_track: {sel.size} crossings in the window at {a:.3g} s")
        tm.append(0.5 * (sel[0] + sel[-1]))
        f.append((sel.size - 1) / (sel[-1] - sel[0]))
    return np.asarray(tm), np.asarray(f)


def pull_in_summary(t_s, x_pct, near_pct: float = NEAR_PCT) -> dict:
    """Start and end offsets (first and last window), the largest and
    smallest |x|, the rate of fall of |x| (a least-squares line through |x|
    against time, %/s; > 0 when the loop pulls in) and, when it falls, the
    time from the end to reach NEAR_PCT at that rate (0 when already there;
    inf when |x| does not fall). Raises on fewer than 2 windows or
    non-finite values."""
    t, x = np.asarray(t_s, float), np.asarray(x_pct, float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 2:
        raise cm.BenchError("pull_in_summary: two or more windows needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))) or np.any(np.diff(t) <= 0):
        raise cm.BenchError("pull_in_summary: NaN or non-increasing time")
    ax = np.abs(x)
    slope = float(np.polyfit(t, ax, 1)[0])
    rate = -slope
    if ax[-1] <= near_pct:
        t_near = 0.0
    elif rate > 0:
        t_near = (ax[-1] - near_pct) / rate
    else:
        t_near = math.inf
    return {"x_start_pct": float(x[0]), "x_end_pct": float(x[-1]),
            "x_max_abs_pct": float(ax.max()), "x_min_abs_pct": float(ax.min()),
            "fall_rate_pct_per_s": rate, "t_to_near_s": t_near}


def count_pulses(t, y, thr: float) -> int:
    """Rising crossings of THR by Y. Raises on garbled input."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.shape != y.shape or t.ndim != 1 or not np.all(np.isfinite(y)):
        raise cm.BenchError("count_pulses: garbled input")
    hi = y > thr
    return int(np.count_nonzero(hi[1:] & ~hi[:-1]))


def read_track_file(path: Path, nvec: int) -> np.ndarray:
    """An ngspice wrdata file written with wr_singlescale: one time column
    and NVEC vectors. Raises on a missing file, a wrong width or too few
    rows."""
    if not Path(path).exists():
        raise cm.BenchError(f"missing waveform file {path}")
    d = np.loadtxt(path, ndmin=2)
    if d.shape[1] != 1 + nvec or d.shape[0] < 100:
        raise cm.BenchError(f"{path}: shape {d.shape}, expected {1 + nvec} columns")
    return d


# ----------------------------------------------------------------- start
def check_fd_api() -> None:
    missing = [n for n in FD_API if not hasattr(fdb, n)]
    if missing:
        raise cm.BenchError(f"benches/fd.py lacks {missing} (the FLL bench's start uses them)")


def start_point(c: dict, folder: Path, start_pct: float, jobs: int) -> dict:
    """Band, the start's vctrl (ring START_PCT off) and the ring's snapshot
    there."""
    check_fd_api()
    r4 = fdb.ring_start(c, folder, jobs)
    band, v4, f4 = r4["band"], r4["vctrl"], r4["f_hz"]
    sub = folder / "ring"
    v1 = v4 - SLOPE_DV
    f1 = ringb._run_points(c, band, [v1], sub, "slope", ringb.TSTOP_LONG_S,
                           ringb.TSETTLE_LONG_S)[0]["f_hz"]
    k = (f4 - f1) / SLOPE_DV
    if not k > 0:
        raise cm.BenchError(f"ring: frequency does not rise with vctrl ({f1:.6g} -> {f4:.6g} Hz)")
    f_start = F_BIT_HZ / (2.0 * (1.0 + start_pct / 100.0))
    vs = float(np.clip(v4 + (f_start - f4) / k, ringb.VCTRL_MIN_V, ringb.VCTRL_MAX_V))
    snap = ringb.ring_snapshot(c, band, vs, sub)
    return {"band": band, "vctrl_4ghz": v4, "kvco_hz_per_v": k, "vctrl": vs, "snap": snap,
            "f_hz": snap["f_hz"], "x_pct": float(offset_pct(snap["f_hz"]))}


# ----------------------------------------------------------------- deck
def fll_deck(c: dict, start: dict, t_stop: float, wfile: str) -> str:
    vdd = c["vdd"]
    vcm = vdd / 2
    vs = start["vctrl"]
    w = pb.read_lane_weights()
    hi_c, lo_c = pb.input_levels("pll", vdd)
    lines = [f"* fll bench: closed FLL, ring band {start['band']} start vctrl {vs:+.5f} V "
             f"({start['x_pct']:+.3f} %), corner {c['name']}",
             cm.header_text(c), cm.leaf_netlist_text(), cm.composite_includes(["ring", "fd"]),
             f"Vsup vdd 0 {vdd:g}", f"Vsupb vddb 0 {vdd:g}", f"Vsupl vddl 0 {vdd:g}",
             "Iref vddb iref 100u", "Rref vddb iref 1e6",
             f"xbias iref vbn vddb 0 bias cwvbn={ringb.lane_wire_loads()['cwvbn']}",
             "* band code (CMOS levels) through 1 kohm"]
    for k, bit in zip((3, 2, 1, 0), ringb.band_bits(start["band"])):
        lines += [f"Vb{k} b{k}_src 0 {bit * vdd:g}", f"Rb{k} b{k}_src band{k} 1k"]
    lines += ["xring vc_p vc_n band3 band2 band1 band0 i_p i_n q_p q_n vbn vdd 0 ring "
              f"cwi={ringb.lane_wire_loads()['cwi']} cwq={ringb.lane_wire_loads()['cwq']}",
              "* each tap: the fd's XOR input plus a lumped dummy up to 10 latch clock pairs"]
    for tap in ("i", "q"):
        lines += fdb.tap_load(tap, f"{tap}_p", f"{tap}_n", fdb.LOAD_FINS - fdb.XOR_IN_FINS)
    for n in ("i_p", "i_n", "q_p", "q_n"):
        lines.append(f"Cw_{n} {n} 0 {{cwire*wscale}}")
    pp, pn = fdb.data_pwl(0.0, t_stop, F_BIT_HZ, vdd)
    dh, dl = fdb.data_levels(vdd)
    lines += [f"* data: PRBS7 at {F_BIT_HZ / 1e9:g} Gb/s, {dl:.4g}/{dh:.4g} V, "
              f"{fdb.D_EDGE_S * 1e12:g} ps edges, {R_DATA_OHM:g} ohm a leg",
              f"Vdat_p dsrc_p 0 PWL({pp})", f"Vdat_n dsrc_n 0 PWL({pn})",
              f"Rdat_p dsrc_p d_p {R_DATA_OHM:g}", f"Rdat_n dsrc_n d_n {R_DATA_OHM:g}",
              "Cw_d_p d_p 0 {cwire*wscale}", "Cw_d_n d_n 0 {cwire*wscale}",
              "* the Hogge detector's two latch data pairs on d (lumped, 20 fins a side)"]
    lines += fdb.tap_load("d", "d_p", "d_n", 20)
    lines += ["xfd d_p d_n i_p i_n q_p q_n up_p up_n dn_p dn_n vbn vdd 0 fd",
              f"Vfen fen_s 0 {vdd:g}", "Rfen fen_s fll_en 1k",
              f"xcp_fll up_p up_n dn_p dn_n fll_en vc_p vc_n vbt_fll vbn vdd 0 cp "
              f"nup={w['fll'][0]} ndn={w['fll'][1]}",
              "Vpen pen_s 0 0", "Rpen pen_s pll_en 1k",
              f"Vphi lv_hi 0 {hi_c:g}", f"Vplo lv_lo 0 {lo_c:g}",
              f"Rpe_p lv_lo e_p {pb.R_IN_OHM:g}", f"Rpe_n lv_hi e_n {pb.R_IN_OHM:g}",
              f"Rpr_p lv_lo r_p {pb.R_IN_OHM:g}", f"Rpr_n lv_hi r_n {pb.R_IN_OHM:g}",
              f"xcp_pll e_p e_n r_p r_n pll_en vc_p vc_n vbt_pll vbn vdd 0 cp "
              f"nup={w['pll'][0]} ndn={w['pll'][1]}",
              "Vz lv_z 0 0"]
    for k in range(6):
        lines.append(f"Rcs{k} {'lv_hi' if k == 5 else 'lv_z'} cs{k} 1k")
    lines += ["xcpdac cs5 cs4 cs3 cs2 cs1 cs0 vc_p vc_n vbt_pll vdd 0 cpdac",
              f"xlpf vc_p vc_n 0 lpf cwvc={ringb.lane_loop_wire_load()}"]
    ic = ringb.ring_ic(c, start["band"], vs, Path("."), phase=0.0, snapshot=start["snap"])
    ics = [f"v({k if k in ('i_p', 'i_n', 'q_p', 'q_n') else 'xring.' + k})={v:.6g}"
           for k, v in ic.items()]
    ics += [f"v(vc_p)={vcm + vs / 2:.6g}", f"v(vc_n)={vcm - vs / 2:.6g}",
            f"v(xlpf.zc)={vcm + vs / 2:.6g}"]
    d_high = fdb.data_bits(1)[0] == 1
    fd_text = (cm.ROOT / "circuits" / "fd.sp").read_text()
    ics += [f"v({k})={v:.6g}" for k, v in fdb.latch_start_ic(fd_text, vdd, d_high).items()]
    lines += [".ic " + " ".join(ics), ".options klu method=gear maxord=2", ".control",
              f"save {' '.join(VECS)}",
              f"tran {TSTEP_S:g} {t_stop:.6g} 0 {TSTEP_S:g}",
              "set wr_singlescale",
              f"wrdata {wfile} {' '.join(VECS)}",
              "echo USLOCK_DONE", ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------- main
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--start-pct", type=float, default=START_PCT,
                    help="the start's offset x in %% (x > 0: ring slow)")
    ap.add_argument("--periods", type=int, default=PERIODS, help="ring periods to simulate")
    ap.add_argument("--band", type=int, default=None, help="designing only, with --vctrl")
    ap.add_argument("--vctrl", type=float, default=None, help="designing only: start vctrl")
    args = ap.parse_args(argv)
    t0 = time.time()
    try:
        if args.periods < 40:
            raise cm.BenchError("--periods: at least 40 ring periods")
        c = cm.corner(args.corner)
        folder = cm.run_dir(f"fll/{c['name']}")
        print(f"corner = {c['name']} process {c['process']} vdd {c['vdd']:g} temp {c['temp']:g}",
              flush=True)
        if args.band is not None and args.vctrl is not None:
            snap = ringb.ring_snapshot(c, args.band, args.vctrl, folder / "ring")
            start = {"band": args.band, "vctrl": args.vctrl, "snap": snap, "f_hz": snap["f_hz"],
                     "x_pct": float(offset_pct(snap["f_hz"])), "vctrl_4ghz": math.nan,
                     "kvco_hz_per_v": math.nan}
        else:
            start = start_point(c, folder, args.start_pct, jobs=1)
        print(f"# start: band {start['band']} vctrl {start['vctrl']:+.5f} V, ring "
              f"{start['f_hz'] / 1e9:.6f} GHz on the ring bench, x {start['x_pct']:+.3f} %",
              flush=True)
        t_stop = T_SETTLE_S + args.periods / F_RING_HZ
        t_run = time.time()
        cm.run_ngspice(fll_deck(c, start, t_stop, "fll.txt"), folder / "closed", "fll",
                       timeout_s=24 * 3600)
        run_s = time.time() - t_run
        d = read_track_file(folder / "closed" / "fll.txt", len(VECS))
        t, ip, inn, vp, vn, up, dn = (d[:, k] for k in range(7))
        tm, f = freq_track(t, ip - inn, WINDOW_S, T_SETTLE_S)
        x = offset_pct(f)
        vct = np.interp(tm, t, vp - vn)
        s = pull_in_summary(tm, x)
        np.savetxt(folder / "fll_track.txt", np.column_stack([tm, f, x, vct]),
                   header="t_s f_hz x_pct vctrl_v (schematic, benches/fll.py)")
        print("track (schematic): t ns, ring GHz, x %, vctrl V")
        for a, b, e, g in zip(tm, f, x, vct):
            print(f"  {a * 1e9:7.2f} {b / 1e9:.6f} {e:+8.4f} {g:+.5f}")
        sel = t >= T_SETTLE_S
        cm.figure("band", start["band"], "{:d}")
        cm.figure("start_vctrl_v", start["vctrl"], "{:+.5f}")
        cm.figure("start_bench_x_pct", start["x_pct"], "{:+.4f}")
        cm.figure("x_start_pct", s["x_start_pct"], "{:+.4f}")
        cm.figure("x_end_pct", s["x_end_pct"], "{:+.4f}")
        cm.figure("x_max_abs_pct", s["x_max_abs_pct"], "{:.4f}")
        cm.figure("x_min_abs_pct", s["x_min_abs_pct"], "{:.4f}")
        cm.figure("fall_rate_pct_per_us", s["fall_rate_pct_per_s"] * 1e-6, "{:+.4f}")
        if math.isfinite(s["t_to_near_s"]):
            cm.figure("pull_in_to_0p5_est_us", s["t_to_near_s"] * 1e6, "{:.3f}")
        else:
            print("pull_in_to_0p5_est_us: none (|x| does not fall over the run)")
        cm.figure("vctrl_start_v", float(vct[0]), "{:+.5f}")
        cm.figure("vctrl_end_v", float(vct[-1]), "{:+.5f}")
        cm.figure("up_pulses", count_pulses(t[sel], up[sel], c["vdd"] / 2), "{:d}")
        cm.figure("dn_pulses", count_pulses(t[sel], dn[sel], c["vdd"] / 2), "{:d}")
        cm.figure("ring_periods", args.periods, "{:d}")
        cm.figure("sim_ns", t_stop * 1e9, "{:.2f}")
        cm.figure("closed_run_s", run_s, "{:.0f}")
        cm.figure("bench_time_s", time.time() - t0, "{:.0f}")
    except (cm.BenchError, ValueError, OSError) as exc:
        print(f"fll bench failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

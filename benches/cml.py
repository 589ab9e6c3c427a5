"""Block bench of the CML logic: cml_latch, cml_xor, hogge_pd, div, deser (c2c).

Checks (each one transient deck, transistors, the corner from
benches/common.py):
  current  supply current of one cml_latch, cml_xor and c2c in operation.
  latch  cml_latch at a 4 GHz clock with 8 Gb/s PRBS7 data; loaded by a
         second cml_latch's data pair. Prints swing, common mode, bit errors
         of the held value, clock-to-q.
  xor    cml_xor with two PRBS7 streams offset by 0.5 UI (62.5 ps pulses),
         loaded by a cml_xor input; prints pulse width error and swing.
  pd     hogge_pd at 4 GHz clock, 8 Gb/s PRBS7; the clock phase swept over
         one UI; prints the characteristic's zero crossing and gain and the
         clock-to-de/do delay.
  div    div from 4 GHz; prints the ck2 frequency, swing and the ck2 edge
         time against the ck rising edge.
  deser  hogge_pd + div + deser with PRBS7 in; the CMOS d0..d3 sampled on
         the ck2g rising edge and compared with the bits sent (aligned by
         correlation); prints bit errors.

Sources: clocks are ideal trapezoids (25 ps edges) through 50 ohm per leg,
data is 0.35 V CML (vdd / vdd-0.35 V) through 150 ohm per leg with 25 ps
edges. The tail bias is circuits/bias.sp fed 100 uA into iref (--bias cell),
or, while that cell is not ready, the convention's diode nmos_lvt nfin=10 at
100 uA written in the deck (--bias diode); every deck prints vbn.

Run: python benches/cml.py --corner tt [--check latch,xor,pd,div,deser]

This is a design-time block bench; sign-off does not run it, and no figure
of the model comes from it. Its pd check clocks the detector with ideal
trapezoids (50 ohm, 0.35 V): the detector characteristic that the model and
the lane's start read is measured by benches/characterize.py (pd_record),
with the clock from a phbuf under the lane's I load, driving the PLL pump
into a held filter. Figures quoted from this bench in circuit headers name
the run that made them.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.common import (BenchError, corner, deck_head, figure, meas,  # noqa: E402
                            read_wrdata, run_dir, run_ngspice, system)
from benches.prbs import prbs7 as _prbs7  # noqa: E402

SYS = system()
UI = SYS["link"]["ui_s"]                  # 125 ps
TCK = 2 * UI                              # 4 GHz clock period
TSTEP = SYS["sim"]["tstep_s"]
EDGE = 25e-12                             # source edges (0-100 %)
R_CK = 50.0                               # clock source impedance per leg
R_D = 150.0                               # data source impedance per leg
SWING = 0.35                              # CML single-ended swing of the sources
BIAS_MODE = {"mode": "cell"}


# ----------------------------------------------------------------- stimulus
def prbs7(n: int, seed: int = SYS["tx"]["prbs_seed"]) -> np.ndarray:
    """PRBS7 (x^7 + x^6 + 1) from the project's one generator
    (benches/prbs.py), as an array."""
    return np.asarray(_prbs7(n, int(seed)), dtype=int)


def pwl_bits(bits, t0_s: float, ui_s: float, edge_s: float, vhi: float, vlo: float) -> str:
    """PWL text of an NRZ stream: bit k holds from t0 + k*ui, edges centred
    on the bit boundaries."""
    pts = [(0.0, vhi if bits[0] else vlo)]
    prev = bits[0]
    for k in range(1, len(bits)):
        if bits[k] != prev:
            tb = t0_s + k * ui_s
            pts.append((tb - edge_s / 2, vhi if prev else vlo))
            pts.append((tb + edge_s / 2, vhi if bits[k] else vlo))
            prev = bits[k]
    return " ".join(f"{t:.4e} {v:.4f}" for t, v in pts)


def diff_data(name: str, p: str, n: str, bits, t0_s: float, vdd: float,
              ui_s: float = UI, r_ohm: float = R_D, swing: float = SWING) -> str:
    """A CML data source: two PWL legs (vdd / vdd-swing) each behind R_OHM."""
    vhi, vlo = vdd, vdd - swing
    inv = [1 - b for b in bits]
    return (f"V{name}_p {name}_sp 0 PWL({pwl_bits(bits, t0_s, ui_s, EDGE, vhi, vlo)})\n"
            f"V{name}_n {name}_sn 0 PWL({pwl_bits(inv, t0_s, ui_s, EDGE, vhi, vlo)})\n"
            f"R{name}_p {name}_sp {p} {r_ohm:g}\nR{name}_n {name}_sn {n} {r_ohm:g}\n")


def diff_clock(name: str, p: str, n: str, vdd: float, delay_s: float,
               period_s: float = TCK, r_ohm: float = R_CK, swing: float = SWING) -> str:
    """A CML clock source: trapezoid legs in antiphase behind R_OHM; p rises
    (its 50 % point) at delay_s + k*period."""
    vhi, vlo = vdd, vdd - swing
    half = period_s / 2
    t_p = delay_s - EDGE / 2
    while t_p < 0:
        t_p += period_s
    t_n = t_p + half
    while t_n >= period_s:
        t_n -= period_s
    pw = half - EDGE
    return (f"V{name}_p {name}_sp 0 PULSE({vlo:.4f} {vhi:.4f} {t_p:.4e} {EDGE:.3e} {EDGE:.3e} "
            f"{pw:.4e} {period_s:.4e})\n"
            f"V{name}_n {name}_sn 0 PULSE({vlo:.4f} {vhi:.4f} {t_n:.4e} {EDGE:.3e} {EDGE:.3e} "
            f"{pw:.4e} {period_s:.4e})\n"
            f"R{name}_p {name}_sp {p} {r_ohm:g}\nR{name}_n {name}_sn {n} {r_ohm:g}\n")


def supply_and_bias() -> str:
    """vdd, and vbn from 100 uA of reference current."""
    iref = SYS["bias"]["iref_a"]
    s = "Vdd vdd 0 {vdd}\n"
    if BIAS_MODE["mode"] == "cell":
        s += f"Iref vdd iref {iref:g}\nXbias iref vbn vdd 0 bias\n"
    else:
        nfin = SYS["bias"]["diode_nfin"]
        s += f"Iref vdd vbn {iref:g}\nNbias_dio vbn vbn 0 0 nmos_lvt l=20n nfin={nfin}\n"
    return s


def control(tstop_s: float, vecs, wfile: str, tstart_s: float = 0.0) -> str:
    return (".control\n"
            f"tran {TSTEP:.3e} {tstop_s:.4e} {tstart_s:.4e}\n"
            f"wrdata {wfile} " + " ".join(vecs) + "\n"
            "meas tran vbn_avg avg v(vbn)\n"
            "echo USLOCK_DONE\n.endc\n.end\n")


def check_vbn(log: str) -> float:
    vbn = meas(log, "vbn_avg")
    if not 0.3 < vbn < 0.5:
        raise BenchError(f"vbn = {vbn:.3f} V is not a tail bias (0.3-0.5 V expected); "
                         "is circuits/bias.sp ready? (--bias diode writes the diode in the deck)")
    return vbn


# ----------------------------------------------------------------- analysis
def crossings(t, v, level=0.0, direction=0):
    """Times where v crosses level (linear interpolation); direction +1
    rising, -1 falling, 0 both."""
    s = v - level
    idx = np.nonzero(np.sign(s[:-1]) != np.sign(s[1:]))[0]
    idx = idx[s[idx] != s[idx + 1]]
    out = []
    for i in idx:
        up = s[i + 1] > s[i]
        if direction and (up != (direction > 0)):
            continue
        out.append(t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i]))
    return np.array(out)


def at(t, v, ts):
    return np.interp(ts, t, v)


def load_waves(path: Path, names):
    w = read_wrdata(path, len(names))
    return w[:, 0], {n: w[:, k + 1] for k, n in enumerate(names)}


def bit_at(bits, t0_s, ts, ui_s=UI):
    k = np.floor((np.asarray(ts) - t0_s) / ui_s).astype(int)
    k = np.clip(k, 0, len(bits) - 1)
    return np.asarray(bits)[k]


# ------------------------------------------------------------------ latch
def check_latch(c: dict, folder: Path, nbits: int = 127) -> dict:
    """cml_latch at 4 GHz clock, 8 Gb/s PRBS7 data (ck falls in mid-bit).
    The held value just before each ck rise must equal the bit at the
    previous ck fall; the tracked value just before each ck fall the bit
    there."""
    vdd = c["vdd"]
    bits = list(prbs7(nbits))
    t0 = 200e-12
    dly = t0 + 1.5 * UI                     # ck rises in mid-bit of odd bits
    tstop = t0 + nbits * UI
    deck = deck_head("cml_latch at 4 GHz clock, 8 Gb/s data", c) + supply_and_bias()
    deck += diff_data("din", "d_p", "d_n", bits, t0, vdd)
    deck += diff_clock("ck", "ck_p", "ck_n", vdd, dly)
    deck += "Xdut d_p d_n ck_p ck_n q_p q_n vbn vdd 0 cml_latch\n"
    deck += "Xload q_p q_n ck_p ck_n l_p l_n vbn vdd 0 cml_latch\n"
    deck += control(tstop, ["v(d_p)", "v(d_n)", "v(ck_p)", "v(ck_n)", "v(q_p)", "v(q_n)"],
                    "latch.txt")
    log = run_ngspice(deck, folder, "latch")
    vbn = check_vbn(log)
    t, w = load_waves(folder / "latch.txt", ["dp", "dn", "cp", "cn", "qp", "qn"])
    qd = w["qp"] - w["qn"]
    ckd = w["cp"] - w["cn"]
    dd = w["dp"] - w["dn"]
    settle = t0 + 8 * UI
    rises = crossings(t, ckd, 0, +1)
    falls = crossings(t, ckd, 0, -1)
    rises = rises[rises > settle]
    falls = falls[falls > settle]
    errs, n = 0, 0
    margins = []
    for tr in rises:
        prev_f = falls[falls < tr]
        if not len(prev_f):
            continue
        want = bit_at(bits, t0, prev_f[-1])
        v = at(t, qd, tr - EDGE / 2 - 3e-12)
        margins.append(v if want else -v)
        errs += int((v > 0) != bool(want)); n += 1
    for tf in falls:
        want = bit_at(bits, t0, tf)
        v = at(t, qd, tf - EDGE / 2 - 3e-12)
        margins.append(v if want else -v)
        errs += int((v > 0) != bool(want)); n += 1
    # clock-to-q: ck rises where the bit there differs from the held one
    qx = crossings(t, qd, 0, 0)
    c2q = []
    for tr in rises:
        prev_f = falls[falls < tr]
        if not len(prev_f):
            continue
        if bit_at(bits, t0, tr) != bit_at(bits, t0, prev_f[-1]):
            near = qx[np.abs(qx - tr) < UI / 2]
            if len(near):
                c2q.append(near[np.argmin(np.abs(near - tr))] - tr)
    dx = crossings(t, dd, 0, 0)
    d2q = []
    for td in dx:
        if td < settle:
            continue
        # a data edge inside the transparent phase (ck high)
        if at(t, ckd, td) > 0:
            after = qx[(qx > td) & (qx < td + UI)]
            if len(after):
                d2q.append(after[0] - td)
    sel = t > settle
    qp = w["qp"][sel]
    res = {
        "latch_vbn_v": vbn,
        "latch_bit_errors": errs, "latch_bits_checked": n,
        "latch_min_margin_mv": 1e3 * min(margins),
        "latch_q_high_v": np.percentile(qp, 99.5), "latch_q_low_v": np.percentile(qp, 0.5),
        "latch_cm_v": float(np.mean((w["qp"][sel] + w["qn"][sel]) / 2)),
        "latch_ck_to_q_ps": 1e12 * float(np.mean(c2q)) if c2q else np.nan,
        "latch_d_to_q_ps": 1e12 * float(np.mean(d2q)) if d2q else np.nan,
        "latch_ck_swing_v": float(np.percentile(w["cp"][sel], 99.5) - np.percentile(w["cp"][sel], 0.5)),
    }
    res["latch_swing_v"] = res["latch_q_high_v"] - res["latch_q_low_v"]
    return res


def pulses(t, v, t_from, t_to):
    """Widths of the intervals where v > 0 that start and end in [t_from, t_to]."""
    up = crossings(t, v, 0, +1)
    dn = crossings(t, v, 0, -1)
    w = []
    for tu in up[(up > t_from) & (up < t_to)]:
        nd = dn[dn > tu]
        if len(nd) and nd[0] < t_to:
            w.append(nd[0] - tu)
    return np.array(w)


# -------------------------------------------------------------------- xor
def check_xor(c: dict, folder: Path, nbits: int = 127) -> dict:
    """cml_xor with a = PRBS7 and b = the same stream 0.5 UI later (b through
    its own source): y is a 0.5 UI pulse at every transition. A second run
    has b leading a by 0.5 UI (a and b swapped in time). Loaded by a second
    cml_xor's a inputs. Prints the mean output pulse width against the
    width at the inputs, and the output swing."""
    vdd = c["vdd"]
    bits = list(prbs7(nbits))
    t0 = 200e-12
    res = {}
    for tag, ta, tb in (("ab", t0, t0 + UI / 2), ("ba", t0 + UI / 2, t0)):
        deck = deck_head("cml_xor, 0.5 UI pulses", c) + supply_and_bias()
        deck += diff_data("da", "a_p", "a_n", bits, ta, vdd)
        deck += diff_data("db", "b_p", "b_n", bits, tb, vdd)
        deck += "Xdut a_p a_n b_p b_n y_p y_n vbn vdd 0 cml_xor\n"
        deck += "Xload y_p y_n b_p b_n l_p l_n vbn vdd 0 cml_xor\n"
        deck += control(t0 + (nbits + 1) * UI, ["v(a_p)", "v(a_n)", "v(b_p)", "v(b_n)",
                                                "v(y_p)", "v(y_n)"], f"xor_{tag}.txt")
        log = run_ngspice(deck, folder, f"xor_{tag}")
        res["xor_vbn_v"] = check_vbn(log)
        t, w = load_waves(folder / f"xor_{tag}.txt", ["ap", "an", "bp", "bn", "yp", "yn"])
        a = w["ap"] - w["an"]
        b = w["bp"] - w["bn"]
        y = w["yp"] - w["yn"]
        ideal = np.where((a > 0) != (b > 0), 1.0, -1.0)
        t1, t2 = t0 + 8 * UI, t0 + nbits * UI
        w_in = pulses(t, ideal, t1, t2)
        w_out = pulses(t, y, t1, t2)
        if len(w_out) != len(w_in) or not len(w_in):
            raise BenchError(f"xor {tag}: {len(w_out)} output pulses for {len(w_in)} input pulses")
        sel = (t > t1) & (t < t2)
        res[f"xor_{tag}_pulse_in_ps"] = 1e12 * w_in.mean()
        res[f"xor_{tag}_pulse_out_ps"] = 1e12 * w_out.mean()
        res[f"xor_{tag}_pulse_min_ps"] = 1e12 * w_out.min()
        res[f"xor_{tag}_pulse_error_ps"] = 1e12 * (w_out.mean() - w_in.mean())
        res["xor_swing_v"] = float(np.percentile(w["yp"][sel], 99.5) - np.percentile(w["yp"][sel], 0.5))
        res["xor_cm_v"] = float(np.mean((w["yp"][sel] + w["yn"][sel]) / 2))
    return res


# --------------------------------------------------------------- hogge_pd
PD_SETTLE_BITS = 12


def _tavg(t, v, t1, t2):
    sel = (t >= t1) & (t <= t2)
    return float(np.trapezoid(v[sel], t[sel]) / (t[sel][-1] - t[sel][0]))


def _levels(v):
    hi, lo = np.percentile(v, 99.0), np.percentile(v, 1.0)
    return (hi + lo) / 2, (hi - lo) / 2


def pd_deck(c: dict, phase_ui: float, nbits: int, wfile: str, loads: str = "") -> tuple[str, float]:
    """hogge_pd with a 4 GHz clock whose rising edges sit PHASE_UI before the
    data edges (data edge - ck rise = phase_ui * UI); returns (deck, t0).
    err/ref are loaded by a cml_latch data pair each (as a cp input pair),
    de/do by the deser's first latches (LOADS may replace these)."""
    vdd = c["vdd"]
    bits = list(prbs7(127)) * (nbits // 127 + 1)
    bits = bits[:nbits]
    t0 = 200e-12
    dly = t0 - phase_ui * UI + 2 * TCK
    deck = deck_head("hogge_pd characteristic", c, ["hogge_pd"]) + supply_and_bias()
    deck += diff_data("din", "d_p", "d_n", bits, t0, vdd)
    deck += diff_clock("ck", "ck_p", "ck_n", vdd, dly)
    deck += "Xpd d_p d_n ck_p ck_n err_p err_n ref_p ref_n de_p de_n do_p do_n vbn vdd 0 hogge_pd\n"
    deck += loads or ("Xld_err err_p err_n ck_p ck_n lerr_p lerr_n vbn vdd 0 cml_latch\n"
                      "Xld_ref ref_p ref_n ck_p ck_n lref_p lref_n vbn vdd 0 cml_latch\n"
                      "Xld_de de_p de_n ck_n ck_p lde_p lde_n vbn vdd 0 cml_latch\n"
                      "Xld_do do_p do_n ck_n ck_p ldo_p ldo_n vbn vdd 0 cml_latch\n")
    deck += control(t0 + nbits * UI, ["v(ck_p)", "v(ck_n)", "v(err_p)", "v(err_n)",
                                      "v(ref_p)", "v(ref_n)", "v(de_p)", "v(de_n)",
                                      "v(do_p)", "v(do_n)"], wfile)
    return deck, t0


def _pd_point(c, folder, phase_ui, k):
    nbits = PD_SETTLE_BITS + 127 + 2
    name = f"pd_{k:02d}"
    deck, t0 = pd_deck(c, phase_ui, nbits, f"{name}.txt")
    log = run_ngspice(deck, folder, name)
    check_vbn(log)
    t, w = load_waves(folder / f"{name}.txt", ["cp", "cn", "ep", "en", "rp", "rn",
                                               "dep", "den", "dop", "don"])
    t1 = t0 + PD_SETTLE_BITS * UI
    t2 = t1 + 127 * UI                     # one whole PRBS7 period
    err = w["ep"] - w["en"]
    ref = w["rp"] - w["rn"]
    sel = (t >= t1) & (t <= t2)
    me, ae = _levels(err[sel])
    mr, ar = _levels(ref[sel])
    d_e = (_tavg(t, err, t1, t2) - me) / (2 * ae) + 0.5
    d_r = (_tavg(t, ref, t1, t2) - mr) / (2 * ar) + 0.5
    v = _tavg(t, err, t1, t2) - 0.5 * _tavg(t, ref, t1, t2)
    ckd = w["cp"] - w["cn"]
    rises = crossings(t, ckd, 0, +1)
    falls = crossings(t, ckd, 0, -1)
    de_x = crossings(t, w["dep"] - w["den"], 0, 0)
    do_x = crossings(t, w["dop"] - w["don"], 0, 0)

    def delay(edges, xs):
        out = []
        for te in edges[(edges > t1) & (edges < t2)]:
            nx = xs[(xs > te - 0.3 * UI) & (xs < te + 0.7 * UI)]
            if len(nx):
                out.append(nx[0] - te)
        return 1e12 * float(np.mean(out)) if out else np.nan
    return {"d_e": d_e, "d_r": d_r, "v": v, "a_err": ae, "a_ref": ar,
            "de_delay_ps": delay(falls, de_x), "do_delay_ps": delay(rises, do_x)}


def pd_characteristic(c: dict, folder: Path, phases_ui, jobs: int = 1) -> dict:
    """The hogge_pd characteristic at corner C: for each clock phase
    (data edge - ck rising edge, in UI; lock is expected near 0.5) one
    transient over a whole PRBS7 period. Returns arrays (one entry a phase):
      phase_ui   the phases given
      net        2*d_err - d_ref: the pump's net duty when err weighs twice
                 ref (d = duty of the differential output, its own levels);
                 positive means up. Multiply by the ref-side pump current
                 for the average current.
      v_avg      time average of v(err) - v(ref)/2, differential volts
      d_err, d_ref, de_delay_ps, do_delay_ps (ck fall to de, ck rise to do).
    Runs up to JOBS ngspice at once (at most 2 in this project)."""
    from benches.common import Pool
    phases = [float(p) for p in phases_ui]
    if not phases:
        raise BenchError("pd_characteristic: no phases")
    with Pool(max(1, min(jobs, 2))) as ex:
        pts = list(ex.map(lambda a: _pd_point(c, folder, a[1], a[0]), enumerate(phases)))
    out = {"phase_ui": np.array(phases)}
    out["d_err"] = np.array([p["d_e"] for p in pts])
    out["d_ref"] = np.array([p["d_r"] for p in pts])
    out["net"] = 2 * out["d_err"] - out["d_ref"]
    out["v_avg"] = np.array([p["v"] for p in pts])
    out["de_delay_ps"] = np.array([p["de_delay_ps"] for p in pts])
    out["do_delay_ps"] = np.array([p["do_delay_ps"] for p in pts])
    return out


def zero_crossing(x, y):
    """The first falling zero crossing of y(x) (linear interpolation)."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2 or not (
            np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise BenchError("zero_crossing: x and y must be equal 1-D finite arrays")
    for k in range(len(x) - 1):
        if y[k] > 0 >= y[k + 1]:
            return float(x[k] + y[k] * (x[k + 1] - x[k]) / (y[k] - y[k + 1]))
    raise BenchError("the PD characteristic has no falling zero crossing")


PD_JOBS = {"jobs": 1}


def check_pd(c: dict, folder: Path) -> dict:
    """The characteristic at ten phases 0.05..0.95 UI; zero crossing, gain
    (fit over 0.2..0.8 UI), err/ref duty at lock and clock-to-de/do."""
    phases = np.round(np.arange(0.05, 1.0, 0.1), 3)
    ch = pd_characteristic(c, folder, phases, jobs=PD_JOBS["jobs"])
    for k, p in enumerate(phases):
        print(f"pd point phase={p:.2f} UI  d_err={ch['d_err'][k]:.4f}  d_ref={ch['d_ref'][k]:.4f}"
              f"  net={ch['net'][k]:+.4f}  v_avg={1e3 * ch['v_avg'][k]:+.2f} mV", flush=True)
    z = zero_crossing(ch["phase_ui"], ch["net"])
    mid = (ch["phase_ui"] > 0.2) & (ch["phase_ui"] < 0.8)
    g = np.polyfit(ch["phase_ui"][mid], ch["net"][mid], 1)[0]
    gv = np.polyfit(ch["phase_ui"][mid], ch["v_avg"][mid], 1)[0]
    rho = sum(np.diff(prbs7(128)) != 0) / 127.0
    return {"pd_zero_crossing_ui": z, "pd_gain_net_per_ui": g, "pd_gain_ideal_net_per_ui": -2 * rho,
            "pd_gain_mv_per_ui": 1e3 * gv,
            "pd_d_err_at_lock": float(np.interp(z, ch["phase_ui"], ch["d_err"])),
            "pd_d_ref_at_lock": float(np.interp(z, ch["phase_ui"], ch["d_ref"])),
            "pd_ck_to_de_ps": float(np.nanmean(ch["de_delay_ps"])),
            "pd_ck_to_do_ps": float(np.nanmean(ch["do_delay_ps"]))}


# -------------------------------------------------------------------- div
def ck2_loads(ck2_p: str = "ck2_p", ck2_n: str = "ck2_n") -> str:
    """What deser hangs on ck2: two ck2 buffers (cml_latch data pairs) and
    one c2c input."""
    s = ""
    for k in range(2):
        s += (f"Xld2_{k} {ck2_p} {ck2_n} vdd 0 ld2q{k}_p ld2q{k}_n vbn vdd 0 cml_latch\n")
    s += f"Xld2_c2c {ck2_n} {ck2_p} ld2g vdd 0 c2c\n"
    s += "Rdum_p vdd dum_p 1k\nRdum_n dum_n 0 1k\nRdum_m dum_n vdd 1k\nRdum_q dum_p 0 1k\n"
    return s


def check_div(c: dict, folder: Path, ncyc: int = 40) -> dict:
    """div from a 4 GHz source (50 ohm a leg, 25 ps edges), ck2 loaded as in
    deser. Prints ck2 frequency, swing, duty and the delay from the ck rise
    to each ck2 edge."""
    vdd = c["vdd"]
    deck = deck_head("div 4 -> 2 GHz", c, ["div"]) + supply_and_bias()
    deck += diff_clock("ck", "ck_p", "ck_n", vdd, 300e-12)
    deck += "Xdiv ck_p ck_n ck2_p ck2_n vbn vdd 0 div\n" + ck2_loads()
    # the dividers' own clock load in the lane: hogge_pd (4) + deser (2) latches
    for k in range(6):
        deck += f"Xldc_{k} dum_p dum_n ck_p ck_n ldc{k}_p ldc{k}_n vbn vdd 0 cml_latch\n"
    tstop = ncyc * TCK
    deck += control(tstop, ["v(ck_p)", "v(ck_n)", "v(ck2_p)", "v(ck2_n)"], "div.txt")
    log = run_ngspice(deck, folder, "div")
    res = {"div_vbn_v": check_vbn(log)}
    t, w = load_waves(folder / "div.txt", ["cp", "cn", "c2p", "c2n"])
    settle = 8 * TCK
    ckd = w["cp"] - w["cn"]
    c2 = w["c2p"] - w["c2n"]
    rises = crossings(t, ckd, 0, +1)
    e2 = crossings(t, c2, 0, 0)
    e2 = e2[e2 > settle]
    r2 = crossings(t, c2, 0, +1)
    r2 = r2[r2 > settle]
    if len(r2) < 4:
        raise BenchError(f"div: ck2 toggles {len(r2)} times after settling: no division")
    per = np.diff(r2)
    res["div_ck2_freq_ghz"] = 1e-9 / per.mean()
    f2 = crossings(t, c2, 0, -1)
    f2 = f2[f2 > r2[0]]
    n = min(len(f2), len(r2) - 1)
    res["div_ck2_duty_pct"] = 100 * float(np.mean((f2[:n] - r2[:n]) / per[:n]))
    dl = []
    for te in e2:
        prev = rises[rises < te]
        dl.append(te - prev[-1])
    dl = np.array(dl)
    res["div_ck_rise_to_ck2_ps"] = 1e12 * dl.mean()
    res["div_ck_rise_to_ck2_max_ps"] = 1e12 * dl.max()
    sel = t > settle
    res["div_swing_v"] = float(np.percentile(w["c2p"][sel], 99.5) - np.percentile(w["c2p"][sel], 0.5))
    res["div_cm_v"] = float(np.mean((w["c2p"][sel] + w["c2n"][sel]) / 2))
    return res


# ------------------------------------------------------------------ deser
def cmos_load(node: str) -> str:
    """The RTL's load on a CMOS output: 1 fF of wire and a flip-flop input
    (an inverter, nfin 2/2, ~0.5 fF)."""
    return (f"Cl_{node} {node} 0 1f\n"
            f"Nff_{node}_p ff_{node} {node} vdd vdd pmos_lvt l=20n nfin=2\n"
            f"Nff_{node}_n ff_{node} {node} 0 0 nmos_lvt l=20n nfin=2\n")


def check_deser(c: dict, folder: Path, nbits: int = 300, phase_ui: float = 0.5) -> dict:
    """PRBS7 -> hogge_pd (clock phase PHASE_UI, near lock) -> deser, with div
    making ck2 from the same 4 GHz clock. d0..d3 are read at each ck2g rising
    edge, joined in the order d0 d1 d2 d3, aligned by correlation with the
    bits sent; prints errors, setup and hold at ck2g's rising edge and
    ck2g's duty cycle and levels."""
    vdd = c["vdd"]
    bits = list(prbs7(127)) * (nbits // 127 + 1)
    bits = bits[:nbits]
    t0 = 200e-12
    dly = t0 - phase_ui * UI + 2 * TCK
    deck = deck_head("hogge_pd + div + deser, PRBS7", c, ["hogge_pd", "div", "deser"])
    deck += supply_and_bias()
    deck += diff_data("din", "d_p", "d_n", bits, t0, vdd)
    deck += diff_clock("ck", "ck_p", "ck_n", vdd, dly)
    deck += "Xpd d_p d_n ck_p ck_n err_p err_n ref_p ref_n de_p de_n do_p do_n vbn vdd 0 hogge_pd\n"
    deck += "Xld_err err_p err_n ck_p ck_n lerr_p lerr_n vbn vdd 0 cml_latch\n"
    deck += "Xld_ref ref_p ref_n ck_p ck_n lref_p lref_n vbn vdd 0 cml_latch\n"
    deck += "Xdiv ck_p ck_n ck2_p ck2_n vbn vdd 0 div\n"
    deck += "Xdes de_p de_n do_p do_n ck_p ck_n ck2_p ck2_n d0 d1 d2 d3 ck2g vbn vdd 0 deser\n"
    for nd in ("d0", "d1", "d2", "d3", "ck2g"):
        deck += cmos_load(nd)
    tstop = t0 + nbits * UI
    deck += control(tstop, ["v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(ck2g)", "v(ck2_p)", "v(ck2_n)"],
                    "deser.txt")
    deck = deck.replace("echo USLOCK_DONE", "meas tran idd_avg avg i(Vdd)\necho USLOCK_DONE")
    log = run_ngspice(deck, folder, "deser")
    res = {"deser_vbn_v": check_vbn(log)}
    t, w = load_waves(folder / "deser.txt", ["d0", "d1", "d2", "d3", "g", "c2p", "c2n"])
    half = vdd / 2
    settle = t0 + 24 * UI
    g_r = crossings(t, w["g"], half, +1)
    g_r = g_r[(g_r > settle) & (g_r < tstop - 2 * UI)]
    if len(g_r) < 10:
        raise BenchError(f"deser: only {len(g_r)} ck2g rising edges")
    rx = []
    for tg in g_r:
        rx += [int(at(t, w[k], tg) > half) for k in ("d0", "d1", "d2", "d3")]
    rx = np.array(rx)
    ref = np.array(list(prbs7(127)) * ((len(rx) // 127) + 3))
    best = None
    for inv in (0, 1):
        for off in range(127):
            e = int(np.sum((ref[off:off + len(rx)] ^ inv) != rx))
            if best is None or e < best[0]:
                best = (e, off, inv)
    res["deser_bit_errors"] = best[0]
    res["deser_bits_compared"] = len(rx)
    res["deser_inverted"] = best[2]
    # setup/hold of d0..d3 against ck2g's rising edge
    setup, hold = [], []
    for k in ("d0", "d1", "d2", "d3"):
        xs = crossings(t, w[k], half, 0)
        for tg in g_r:
            b = xs[xs < tg]
            a = xs[xs > tg]
            if len(b) and tg - b[-1] < 4 * UI:
                setup.append(tg - b[-1])
            if len(a) and a[0] - tg < 4 * UI:
                hold.append(a[0] - tg)
    res["deser_setup_min_ps"] = 1e12 * min(setup)
    res["deser_hold_min_ps"] = 1e12 * min(hold)
    g_f = crossings(t, w["g"], half, -1)
    g_f = g_f[g_f > g_r[0]]
    n = min(len(g_f), len(g_r) - 1)
    res["deser_ck2g_duty_pct"] = 100 * float(np.mean((g_f[:n] - g_r[:n]) / np.diff(g_r)[:n]))
    sel = t > settle
    res["deser_ck2g_high_v"] = float(np.max(w["g"][sel]))
    res["deser_ck2g_low_v"] = float(np.min(w["g"][sel]))
    res["chain_idd_ma"] = -1e3 * meas(log, "idd_avg")
    return res


# ---------------------------------------------------------------- current
def check_current(c: dict, folder: Path) -> dict:
    """Supply current of one cml_latch, one cml_xor and one c2c, each on its
    own vdd source, at 4 GHz clock / 8 Gb/s data (c2c at 2 GHz into the RTL
    load), averaged over 4 ns after 2 ns of settling."""
    vdd = c["vdd"]
    bits = list(prbs7(64))
    t0 = 200e-12
    deck = deck_head("cell supply currents", c) + supply_and_bias()
    deck += "Vdd_l vdd_l 0 {vdd}\nVdd_x vdd_x 0 {vdd}\nVdd_c vdd_c 0 {vdd}\n"
    deck += diff_data("da", "a_p", "a_n", bits, t0, vdd)
    deck += diff_data("db", "b_p", "b_n", bits, t0 + UI / 2, vdd)
    deck += diff_clock("ck", "ck_p", "ck_n", vdd, t0 + 1.5 * UI)
    deck += diff_clock("c2", "c2_p", "c2_n", vdd, t0, period_s=2 * TCK, r_ohm=R_D)
    deck += "Xl a_p a_n ck_p ck_n q_p q_n vbn vdd_l 0 cml_latch\n"
    deck += "Xx a_p a_n b_p b_n y_p y_n vbn vdd_x 0 cml_xor\n"
    deck += "Xc c2_p c2_n cout vdd_c 0 c2c\n" + cmos_load("cout")
    deck += (".control\n"
             f"tran {TSTEP:.3e} 6n\n"
             "meas tran vbn_avg avg v(vbn)\n"
             "meas tran i_latch avg i(Vdd_l) from=2n to=6n\n"
             "meas tran i_xor avg i(Vdd_x) from=2n to=6n\n"
             "meas tran i_c2c avg i(Vdd_c) from=2n to=6n\n"
             "echo USLOCK_DONE\n.endc\n.end\n")
    log = run_ngspice(deck, folder, "current")
    return {"current_vbn_v": check_vbn(log),
            "cml_latch_ua": -1e6 * meas(log, "i_latch"),
            "cml_xor_ua": -1e6 * meas(log, "i_xor"),
            "c2c_ua": -1e6 * meas(log, "i_c2c")}


# ------------------------------------------------------------------- main
CHECKS = {"current": check_current, "latch": check_latch, "xor": check_xor, "pd": check_pd, "div": check_div,
          "deser": check_deser}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None, help="tt, slow or fast (default: signoff's, else tt)")
    ap.add_argument("--check", default="current,latch,xor,pd,div,deser")
    ap.add_argument("--bias", choices=["cell", "diode"], default="cell",
                    help="vbn from circuits/bias.sp (cell) or from the convention's diode in the deck")
    ap.add_argument("--jobs", type=int, default=1, help="ngspice runs at once in the pd sweep (1 or 2)")
    args = ap.parse_args(argv)
    BIAS_MODE["mode"] = args.bias
    PD_JOBS["jobs"] = args.jobs
    c = corner(args.corner)
    folder = run_dir(f"cml/{c['name']}")
    print(f"corner = {c['name']}  vdd = {c['vdd']:g} V  temp = {c['temp']:g} C  bias = {args.bias}")
    failed = []
    for name in args.check.split(","):
        name = name.strip()
        if name not in CHECKS:
            raise BenchError(f"unknown check {name!r}; choose from {', '.join(CHECKS)}")
        res = CHECKS[name](c, folder)
        for k, v in res.items():
            figure(k, float(v))
        if name == "latch" and res["latch_bit_errors"]:
            failed.append(name)
        if name == "deser" and res["deser_bit_errors"]:
            failed.append(name)
        if name == "div" and abs(res["div_ck2_freq_ghz"] - 2.0) > 0.01:
            failed.append(name)
    if failed:
        print("failed checks: " + ", ".join(failed))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Block bench of the CDR's loop blocks: cp, cpdac, lpf and fd_logic.

  python benches/loop.py --corner tt        (also slow, fast)

(a) cp (PLL weights nup=2 ndn=1) into lpf, with its own CMFB: average
    differential current i = (i(out_p) - i(out_n))/2 against the up (err)
    pulse width at one transition per 2 UI (ref 1 UI wide), the residual at
    the Hogge lock point (err 0.5 UI) as a phase offset, the common mode; the
    FLL pump (nup=ndn=4) with CMOS pulses; the leakage with en = 0; the CMFB's
    settling and the vctrl step after an en step.
(b) cpdac: current per code (64 operating points), monotonic, full scale.
(c) fd_logic: sampled I/Q (the ring's quadrature at 4 GHz sampled at the
    rising edges of a 1010 data word at +-2 % frequency offset), CML levels
    through the cml_latch's 3.4k load resistance with 20 ps edges, outputs
    loaded with the FLL cp and the lpf: averaged up-minus-dn.
Figures are printed as `name = number` (schematic, this corner).
"""
from __future__ import annotations

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import common as C  # noqa: E402

UI = 125e-12
T2 = 2 * UI                  # one transition per 2 UI (density 0.5)
CML_HI, CML_LO = None, None  # set from vdd: high = vdd, low = vdd - 0.35
EDGE = 15e-12
NUP, NDN = 2, 1              # PLL pump weights (lane: err twice ref)
FLL_W = 4                    # FLL pump weights (even)
CZ = 5e-12                   # circuits/lpf.sp Cz (nominal)


def bias_lines(c):
    return (f"Vdd vdd 0 {c['vdd']:g}\nIref vdd iref 100u\nXbias iref vbn vdd 0 bias\n")


def cml_pulse(name, node_p, node_n, c, width_s, period_s, delay_s, rs=500):
    hi, lo = c["vdd"], c["vdd"] - 0.35
    w = max(width_s - EDGE, 1e-12)
    return (f"V{name}_p {name}_sp 0 PULSE({lo:g} {hi:g} {delay_s:g} {EDGE:g} {EDGE:g} {w:g} {period_s:g})\n"
            f"V{name}_n {name}_sn 0 PULSE({hi:g} {lo:g} {delay_s:g} {EDGE:g} {EDGE:g} {w:g} {period_s:g})\n"
            f"R{name}_p {name}_sp {node_p} {rs}\nR{name}_n {name}_sn {node_n} {rs}\n")


def cml_static(name, node_p, node_n, c, on):
    hi, lo = c["vdd"], c["vdd"] - 0.35
    a, b = (hi, lo) if on else (lo, hi)
    return (f"V{name}_p {name}_sp 0 {a:g}\nV{name}_n {name}_sn 0 {b:g}\n"
            f"R{name}_p {name}_sp {node_p} 500\nR{name}_n {name}_sn {node_n} 500\n")


def cmos_pulse(name, node_p, node_n, c, width_s, period_s, delay_s):
    v = c["vdd"]
    w = max(width_s - EDGE, 1e-12)
    if width_s <= 0:
        return (f"V{name}_p {name}_sp 0 0\nV{name}_n {name}_sn 0 {v:g}\n"
                f"R{name}_p {name}_sp {node_p} 500\nR{name}_n {name}_sn {node_n} 500\n")
    return (f"V{name}_p {name}_sp 0 PULSE(0 {v:g} {delay_s:g} {EDGE:g} {EDGE:g} {w:g} {period_s:g})\n"
            f"V{name}_n {name}_sn 0 PULSE({v:g} 0 {delay_s:g} {EDGE:g} {EDGE:g} {w:g} {period_s:g})\n"
            f"R{name}_p {name}_sp {node_p} 500\nR{name}_n {name}_sn {node_n} 500\n")


def cp_duty_deck(c, up_w, dn_w, period, cmos=False, weights=(NUP, NDN), t_stop=14e-9,
                 t_from=4e-9):
    t_to = t_from + period * math.floor((t_stop - t_from) / period)
    src = cmos_pulse if cmos else cml_pulse
    d = C.deck_head("loop bench: cp average current against duty", c)
    d += bias_lines(c)
    d += src("up", "up_p", "up_n", c, up_w, period, 50e-12)
    d += src("dn", "dn_p", "dn_n", c, dn_w, period, 50e-12)
    d += (f"Ven en 0 {c['vdd']:g}\n"
          f"Xcp up_p up_n dn_p dn_n en op on vbn vdd 0 cp nup={weights[0]} ndn={weights[1]}\n"
          "Vmp op vc_p 0\nVmn on vc_n 0\nXf vc_p vc_n 0 lpf\n"
          ".control\n"
          f"tran 0.5p {t_stop:g}\n"
          "let idiff = (i(vmp) - i(vmn))/2\nlet vcm = (v(vc_p) + v(vc_n))/2\n"
          f"meas tran iavg avg idiff from={t_from:g} to={t_to:g}\n"
          f"meas tran cmavg avg vcm from={t_from:g} to={t_to:g}\n"
          f"meas tran cmmax max vcm from={t_from:g} to={t_to:g}\n"
          f"meas tran cmmin min vcm from={t_from:g} to={t_to:g}\n"
          "echo USLOCK_DONE\n.endc\n.end\n")
    return d


def cp_leak_deck(c, cmos):
    d = C.deck_head("loop bench: cp leakage with en = 0", c)
    d += bias_lines(c)
    if cmos:
        d += cmos_pulse("up", "up_p", "up_n", c, 0, 1, 0) + cmos_pulse("dn", "dn_p", "dn_n", c, 0, 1, 0)
    else:
        d += cml_static("up", "up_p", "up_n", c, False) + cml_static("dn", "dn_p", "dn_n", c, False)
    vm = c["vdd"] / 2
    d += ("Ven en 0 0\n"
          f"Xcp up_p up_n dn_p dn_n en op on vbn vdd 0 cp nup={NUP} ndn={NDN}\n"
          f"Vmp op 0 {vm + 0.1:g}\nVmn on 0 {vm - 0.1:g}\n"
          ".control\nop\n"
          "let ileak = (i(vmp) - i(vmn))/2\nprint ileak\nlet vbn_v = v(vbn)\nprint vbn_v\n"
          "echo USLOCK_DONE\n.endc\n.end\n")
    return d


def cp_en_deck(c):
    """en steps 0 -> 1 at 2 ns from the held state; CM and vctrl follow."""
    v = c["vdd"]
    d = C.deck_head("loop bench: CMFB settling after en rises", c)
    d += bias_lines(c)
    d += cml_static("up", "up_p", "up_n", c, False) + cml_static("dn", "dn_p", "dn_n", c, False)
    d += (f"Ven en 0 PULSE(0 {v:g} 2n 20p 20p 1 2)\n"
          f"Xcp up_p up_n dn_p dn_n en vc_p vc_n vbn vdd 0 cp nup={NUP} ndn={NDN}\n"
          "Xf vc_p vc_n 0 lpf\n"
          ".ic v(vc_p)=0.2 v(vc_n)=0.2\n"
          ".control\ntran 1p 12n\n"
          "let vcm = (v(vc_p) + v(vc_n))/2\nlet vct = v(vc_p) - v(vc_n)\n"
          "meas tran cmfinal avg vcm from=10n to=12n\n"
          "meas tran vct0 avg vct from=1.5n to=1.95n\n"
          "meas tran vct1 avg vct from=10n to=12n\n"
          "wrdata cmfb.txt vcm\n"
          "echo USLOCK_DONE\n.endc\n.end\n")
    return d


def cpdac_deck(c):
    v = c["vdd"]
    vm = v / 2
    d = C.deck_head("loop bench: cpdac current per code", c)
    d += bias_lines(c)
    for k in range(6):
        d += f"Vcs{k} cs{k} 0 0\n"
    d += ("Xdac cs5 cs4 cs3 cs2 cs1 cs0 op on vbn vdd 0 cpdac\n"
          f"Vmp op 0 {vm:g}\nVmn on 0 {vm:g}\n.control\n")
    for code in range(64):
        for k in range(6):
            d += f"alter vcs{k} dc = {v if (code >> k) & 1 else 0:g}\n"
        # op alone found a spurious solution at one code (docs/notes/loop-cpdac-op.md):
        # a short transient from it relaxes to the circuit's state
        d += (f"tran 1p 400p\nlet nlast = length(vmp#branch) - 1\n"
              f"let i{code} = (vmp#branch[nlast] - vmn#branch[nlast])/2\nprint i{code}\n")
    d += "echo USLOCK_DONE\n.endc\n.end\n"
    return d


def fd_samples(offset, t_stop, f_ring=4e9, t0=0.3e-9, tcq=20e-12):
    """Sampled I/Q (signs) at the rising edges of a 1010 word at bit rate
    8 Gb/s*(1+offset): edges every 2 UI. I = cos(theta), Q = sin(theta)
    (Q lags I by 90 degrees). Returns PWL points for i and q."""
    f_edge = 4e9 * (1 + offset)
    k = np.arange(int((t_stop - t0) * f_edge))
    tk = t0 + k / f_edge
    th = 2 * np.pi * f_ring * tk + 0.3
    return tk + tcq, np.cos(th) > 0, np.sin(th) > 0


def pwl_text(t, bits, hi, lo, edge=20e-12):
    pts = [(0.0, hi if bits[0] else lo)]
    cur = bits[0]
    for tt, b in zip(t[1:], bits[1:]):
        if b != cur:
            a, z = (lo, hi) if b else (hi, lo)
            pts.append((tt, a))
            pts.append((tt + edge, z))
            cur = b
    return " ".join(f"{p[0]:.4e} {p[1]:.4g}" for p in pts)


def fd_logic_deck(c, offset, t_stop=32e-9):
    v = c["vdd"]
    hi, lo = v, v - 0.35
    t, ib, qb = fd_samples(offset, t_stop)
    d = C.deck_head(f"loop bench: fd_logic at {offset*100:+.1f} % data offset", c)
    d += bias_lines(c)
    d += (f"Vi_p si_p 0 PWL({pwl_text(t, ib, hi, lo)})\n"
          f"Vi_n si_n 0 PWL({pwl_text(t, ~ib, hi, lo)})\n"
          f"Vq_p sq_p 0 PWL({pwl_text(t, qb, hi, lo)})\n"
          f"Vq_n sq_n 0 PWL({pwl_text(t, ~qb, hi, lo)})\n"
          "Ri_p si_p i_p {3.4k*rscale}\nRi_n si_n i_n {3.4k*rscale}\n"
          "Rq_p sq_p q_p {3.4k*rscale}\nRq_n sq_n q_n {3.4k*rscale}\n"
          "Xfd i_p i_n q_p q_n up_p up_n dn_p dn_n vdd 0 fd_logic\n"
          f"Ven en 0 {v:g}\n"
          f"Xcp up_p up_n dn_p dn_n en vc_p vc_n vbn vdd 0 cp nup={FLL_W} ndn={FLL_W}\n"
          "Xf vc_p vc_n 0 lpf\n"
          ".control\n"
          f"tran 0.5p {t_stop:g}\n"
          "wrdata fdl.txt v(up_p) v(dn_p) v(vc_p)-v(vc_n)\n"
          "echo USLOCK_DONE\n.endc\n.end\n")
    return d


def pulses(t, y, thr):
    """Rising and falling crossings of thr: list of (t_rise, t_fall)."""
    hi = y > thr
    idx = np.flatnonzero(hi[1:] != hi[:-1])
    out, start = [], None
    for i in idx:
        if hi[i + 1]:
            start = t[i + 1]
        elif start is not None:
            out.append((start, t[i + 1]))
            start = None
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    args = ap.parse_args(argv)
    c = C.corner(args.corner)
    rd = C.run_dir(f"loop/{c['name']}")
    fig = C.figure

    jobs = {}
    for e in (-0.25, 0.0, 0.25):
        jobs[f"duty_{e:+.2f}"] = cp_duty_deck(c, (0.5 + e) * UI, UI, T2)
    # FLL pump, CMOS pulses: up alone (80 ps every 1 ns), dn alone
    jobs["fll_up"] = cp_duty_deck(c, 80e-12, 0, 1e-9, cmos=True, weights=(FLL_W, FLL_W))
    jobs["fll_dn"] = cp_duty_deck(c, 0, 80e-12, 1e-9, cmos=True, weights=(FLL_W, FLL_W))
    jobs["leak_cml"] = cp_leak_deck(c, cmos=False)
    jobs["leak_cmos"] = cp_leak_deck(c, cmos=True)
    jobs["en_step"] = cp_en_deck(c)
    jobs["cpdac"] = cpdac_deck(c)
    for off in (0.02, -0.02):
        jobs[f"fdl_{off:+.2f}"] = fd_logic_deck(c, off)

    def run(item):
        name, deck = item
        return name, C.run_ngspice(deck, rd / name, name)

    with ThreadPoolExecutor(max_workers=2) as ex:
        logs = dict(ex.map(run, jobs.items()))

    # (a) cp
    i_e = {e: C.meas(logs[f"duty_{e:+.2f}"], "iavg") for e in (-0.25, 0.0, 0.25)}
    slope = (i_e[0.25] - i_e[-0.25]) / 0.5           # A per UI
    fig("vbn_v", C.meas(logs["leak_cml"], "vbn_v"))
    fig("cp_kpd_ua_per_ui", slope * 1e6)
    fig("cp_iup_eff_ua", slope / 0.5 * 1e6)            # i = Iup*D*e, D = 0.5
    fig("cp_i_lock_na", i_e[0.0] * 1e9)
    fig("cp_offset_ui", i_e[0.0] / slope)
    for e in (-0.25, 0.25):
        fig(f"cp_i_e{'m' if e < 0 else 'p'}025_na", i_e[e] * 1e9)
    lk = logs["duty_+0.00"]
    fig("cp_cm_v", C.meas(lk, "cmavg"))
    fig("cp_cm_ripple_mv", (C.meas(lk, "cmmax") - C.meas(lk, "cmmin")) * 1e3)
    i_fu = C.meas(logs["fll_up"], "iavg")
    i_fd = C.meas(logs["fll_dn"], "iavg")
    fig("cp_fll_iup_ua", i_fu / 0.08 * 1e6)
    fig("cp_fll_idn_ua", -i_fd / 0.08 * 1e6)
    for kind in ("cml", "cmos"):
        il = C.meas(logs[f"leak_{kind}"], "ileak")
        fig(f"cp_leak_{kind}_pa", il * 1e12)
        fig(f"cp_droop_{kind}_mv_per_us", il / CZ * 1e-6 * 1e3)
    le = logs["en_step"]
    cmf = C.meas(le, "cmfinal")
    fig("cp_cmfb_final_v", cmf)
    data = C.read_wrdata(rd / "en_step" / "cmfb.txt", 1)
    t, vcm = data[:, 0], data[:, 1]
    bad = np.flatnonzero(np.abs(vcm - cmf) > 0.005)
    if bad.size == 0 or t[bad[-1]] < 2e-9:
        raise C.BenchError("CMFB settling: the common mode never left its final band")
    fig("cp_cmfb_settle_ns", (t[bad[-1]] - 2e-9) * 1e9)
    fig("cp_en_step_dvctrl_mv", (C.meas(le, "vct1") - C.meas(le, "vct0")) * 1e3)

    # (b) cpdac
    lg = logs["cpdac"]
    ic = np.array([C.meas(lg, f"i{k}") for k in range(64)])
    steps = np.diff(ic)
    lsb = (ic[63] - ic[0]) / 63
    fig("cpdac_lsb_na", lsb * 1e9)
    fig("cpdac_fs_pos_ua", ic[63] * 1e6)
    fig("cpdac_fs_neg_ua", ic[0] * 1e6)
    fig("cpdac_zero_pa", ic[32] * 1e12)
    fig("cpdac_nonmonotonic_steps", float(np.sum(steps <= 0)))
    fig("cpdac_max_step_lsb", float(steps.max() / lsb))
    fig("cpdac_min_step_lsb", float(steps.min() / lsb))
    # phase shift that the PLL settles to: the pump cancels the DAC current
    fig("cpdac_phase_pos_ui", -ic[63] / slope)
    fig("cpdac_phase_neg_ui", -ic[0] / slope)

    # (c) fd_logic
    wrong = 0
    for off in (0.02, -0.02):
        name = f"fdl_{off:+.2f}"
        dd = C.read_wrdata(rd / name / "fdl.txt", 3)
        t, up, dn, vct = dd[:, 0], dd[:, 1], dd[:, 2], dd[:, 3]
        m = t > 2e-9
        tt = t[m]
        net = np.trapezoid((up[m] - dn[m]) / c["vdd"], tt) / (tt[-1] - tt[0])
        pu = pulses(t, up, c["vdd"] / 2)
        pd = pulses(t, dn, c["vdd"] / 2)
        tag = "pos2" if off > 0 else "neg2"
        fig(f"fd_logic_updn_{tag}", net)
        fig(f"fd_logic_up_pulses_{tag}", float(len(pu)))
        fig(f"fd_logic_dn_pulses_{tag}", float(len(pd)))
        fig(f"fd_logic_dvctrl_{tag}_mv", (vct[-1] - vct[m][0]) * 1e3)
        widths = [b - a for a, b in pu + pd]
        if widths:
            fig(f"fd_pulse_ps_{tag}", float(np.median(widths)) * 1e12)
        # data faster than the ring (off > 0): ring slow, expect up
        if (net > 0) != (off > 0) or net == 0:
            wrong += 1
    fig("fd_logic_wrong_sign", float(wrong))
    return 0


if __name__ == "__main__":
    sys.exit(main())

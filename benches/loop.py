"""Block bench of two loop blocks: cpdac and fd_logic.

  python3 -m benches.loop --corner tt        (also slow, fast)

(a) The charge pump's checks that this bench used to run (average current
    against duty, the Hogge lock point, the FLL pump's pulses, the leakage
    with en = 0, the CMFB's settling) are retired: benches/pump.py measures
    both pumps (idle, hold and pulsed currents over vctrl and mismatch seeds,
    the lock-point residual from pulse trains) and benches/hold.py the held
    loop (leakage, drift, power-up), with the common mode as the circuit
    sets it, which this bench's decks pinned or did not model.
(b) cpdac: current per code (64 operating points, each relaxed by a short
    transient: docs/notes/loop-cpdac-op.md), monotonic, full scale, the DNL
    at the 31 -> 32 carry and the worst (benches/cpdac.py transfer; that
    bench also runs the mismatch seeds); the
    sampling-phase shift of its end codes against the PLL pump's detector
    gain, density x up current (the PLL pump's up current from
    benches/pump.py at vctrl = 0, nominal).
(c) fd_logic: sampled I/Q (the ring's quadrature at 4 GHz sampled at the
    rising edges of a 1010 data word at +-2 % frequency offset), CML levels
    through the cml_latch's 3.4k load resistance with 20 ps edges, outputs
    loaded with the lane's FLL pump (its weights read from circuits/lane.sp)
    and the lpf: averaged up-minus-dn.
Figures are printed as `name = number` (schematic, this corner).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import common as C  # noqa: E402
from benches import pump as P  # noqa: E402
from benches import cpdac as D  # noqa: E402

EDGE = 15e-12


def bias_lines(c):
    return (f"Vdd vdd 0 {c['vdd']:g}\nIref vdd iref 100u\nRiref vdd iref 1e6\n"
            "Xbias iref vbn vdd 0 bias\n")


def cpdac_deck(c):
    """The cpdac's current at every code, its outputs held at vdd/2: the scan
    bench's DAC deck (benches/scan.py dac_deck: the lane's cpdac on the lane's
    PLL pump's vbt, the pump enabled with idle inputs, the holds through
    10 ohm, each code's op relaxed by a short transient,
    docs/notes/loop-cpdac-op.md), over all 64 codes."""
    from benches import scan
    vm = c["vdd"] / 2
    return scan.dac_deck(c, vm, vm, None, codes=range(64))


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


def fd_logic_deck(c, offset, fll_w, t_stop=32e-9):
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
          f"Xcp up_p up_n dn_p dn_n en vc_p vc_n vbt vbn vdd 0 cp nup={fll_w[0]} ndn={fll_w[1]}\n"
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

    fll_w = P.read_lane_weights()["fll"]
    jobs = {}
    jobs["cpdac"] = cpdac_deck(c)
    for off in (0.02, -0.02):
        jobs[f"fdl_{off:+.2f}"] = fd_logic_deck(c, off, fll_w)

    def run(item):
        name, deck = item
        return name, C.run_ngspice(deck, rd / name, name)

    with C.Pool(2) as ex:
        logs = dict(ex.map(run, jobs.items()))

    # the PLL pump's detector gain (A per UI): density x up current (pump bench)
    pll = P.run_pump(c, "pll", P.read_lane_weights()["pll"], rd / "pump", None, None, None,
                     vctrls=(0.0,))
    slope = P.DENSITY * pll["up_a"]
    fig("pll_kpd_est_ua_per_ui", slope * 1e6)

    # (b) cpdac
    lg = logs["cpdac"]
    ic = np.array(D.currents_from_log(lg))
    tr = D.transfer(ic)
    steps = np.diff(ic)
    lsb = tr["lsb"]
    fig("cpdac_lsb_na", lsb * 1e9)
    fig("cpdac_fs_pos_ua", ic[63] * 1e6)
    fig("cpdac_fs_neg_ua", ic[0] * 1e6)
    fig("cpdac_zero_pa", ic[32] * 1e12)
    fig("cpdac_nonmonotonic_steps", float(tr["nonmonotonic"]))
    fig("cpdac_max_step_lsb", float(steps.max() / lsb))
    fig("cpdac_min_step_lsb", float(steps.min() / lsb))
    fig("cpdac_carry_dnl_lsb", tr["carry_dnl"])
    fig("cpdac_worst_dnl_lsb", tr["worst_dnl"])
    fig("cpdac_worst_dnl_step", float(tr["worst_step"]))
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

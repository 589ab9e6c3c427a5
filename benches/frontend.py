"""Front-end block bench: term -> ctle -> la (with its offdac), transistors.

Measures at one corner (--corner tt|slow|fast):
  op   : bias, tail currents, common modes (device ids from the OSDI model).
  ac   : CTLE gain (pad -> ctle out) and la gain (ctle out -> la out) against
         frequency: DC gain, peak, peak frequency; the channel stand-in's loss.
  tran : PRBS7 (x^7 + x^6 + 1) at 8 Gb/s from 50 ohm legs (EMF 1.2 Vppd,
         0.6 Vppd into a matched load) with 30 ps edges through this bench's
         channel stand-in into term -> ctle -> la, the la output loaded by a
         dummy of its next stage (two cml-latch data pairs and two clock
         pairs: nmos_lvt nfin=8 pairs with their own tails and loads).
         Prints the differential eye height (mV) and width (UI) at the la
         output, and the supply current of each block.

The channel here is a stand-in (an 8-section RL(R||L)C ladder per leg with
~8 dB loss at 4 GHz), not the project's channel model: figures from it are
the front end's own check, schematic level.

Usage: python3 -m benches.frontend --corner tt [--only op,ac,tran] [--bits N]
"""
from __future__ import annotations

import argparse

import numpy as np

from benches import common as cm

# ---- channel stand-in (bench only): per leg N sections of series L, Rdc and
# a skin-like R1 || L1 branch, shunt C; Z0 = sqrt(L/C) = 50 ohm.
CH = {"n": 8, "l_h": 1.0e-9, "c_f": 0.4e-12, "rdc_ohm": 1.0, "r1_ohm": 16.0, "l1_h": 1.0e-9}


def channel_s21(f_hz, z0_ohm=50.0):
    """S21 of one leg of the stand-in between 50 ohm ends (ABCD cascade)."""
    out = []
    for f in np.atleast_1d(f_hz):
        w = 2 * np.pi * f
        zs = 1j * w * CH["l_h"] + CH["rdc_ohm"] + (CH["r1_ohm"] * 1j * w * CH["l1_h"]) / (
            CH["r1_ohm"] + 1j * w * CH["l1_h"])
        y = 1j * w * CH["c_f"]
        sec = np.array([[1, zs], [0, 1]]) @ np.array([[1, 0], [y, 1]])
        a = np.linalg.matrix_power(sec, CH["n"])
        out.append(2 / (a[0, 0] + a[0, 1] / z0_ohm + a[1, 0] * z0_ohm + a[1, 1]))
    return np.array(out)


def channel_deck(node_in: str, node_out: str, tag: str) -> str:
    lines = []
    prev = node_in
    for k in range(CH["n"]):
        a, b, nxt = f"ch{tag}_{k}a", f"ch{tag}_{k}b", (node_out if k == CH["n"] - 1 else f"ch{tag}_{k}")
        lines += [f"Lch{tag}_{k} {prev} {a} {CH['l_h']:g}",
                  f"Rch{tag}_{k} {a} {b} {CH['rdc_ohm']:g}",
                  f"R1ch{tag}_{k} {b} {nxt} {CH['r1_ohm']:g}",
                  f"L1ch{tag}_{k} {b} {nxt} {CH['l1_h']:g}",
                  f"Cch{tag}_{k} {nxt} 0 {CH['c_f']:g}"]
        prev = nxt
    return "\n".join(lines) + "\n"


def prbs7(n_bits: int, seed: int) -> np.ndarray:
    """PRBS7, x^7 + x^6 + 1, Fibonacci register started at SEED (non-zero)."""
    state = seed & 0x7F
    if state == 0:
        raise cm.BenchError("PRBS7 seed must be non-zero")
    out = np.empty(n_bits, dtype=int)
    for i in range(n_bits):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        out[i] = (state >> 6) & 1
        state = ((state << 1) | bit) & 0x7F
    return out


def pwl_nrz(bits, ui_s, edge_s, v_hi, v_lo, t0_s=0.0) -> str:
    """PWL text of an NRZ waveform, 0-100 % edges of EDGE_S centred on bit edges."""
    pts = [(0.0, v_hi if bits[0] else v_lo)]
    for i in range(1, len(bits)):
        if bits[i] != bits[i - 1]:
            t = t0_s + i * ui_s
            pts.append((t - edge_s / 2, v_hi if bits[i - 1] else v_lo))
            pts.append((t + edge_s / 2, v_hi if bits[i] else v_lo))
    return " ".join(f"{t:.4e} {v:.4f}" for t, v in pts)


def eye_known_bits(t, v, bits, ui_s, t_first_s, settle_bits, max_lat_bits=24, step_s=1e-12):
    """Eye of waveform v(t) against the bits sent. For every delay d, the
    height is min(v at bit-ones) - max(v at bit-zeros) with bit n sampled at
    t_first_s + n*ui + d, over bits from settle_bits on. Returns (height,
    width_ui, best delay): the best height and the contiguous span of delays
    around it where the height is positive."""
    bits = np.asarray(bits)
    n = np.arange(settle_bits, len(bits))
    delays = np.arange(0.0, max_lat_bits * ui_s, step_s)
    h = np.full(len(delays), -np.inf)
    for j, d in enumerate(delays):
        ts = t_first_s + n * ui_s + d
        ok = ts <= t[-1]
        if ok.sum() < 20:
            break
        vs = np.interp(ts[ok], t, v)
        b = bits[n[ok]]
        if b.min() == b.max():
            continue
        h[j] = vs[b == 1].min() - vs[b == 0].max()
    j0 = int(np.argmax(h))
    if not np.isfinite(h[j0]):
        raise cm.BenchError("eye: no delay with both bit values sampled")
    if h[j0] <= 0:
        return float(h[j0]), 0.0, float(delays[j0])
    lo = j0
    while lo > 0 and h[lo - 1] > 0:
        lo -= 1
    hi = j0
    while hi < len(h) - 1 and h[hi + 1] > 0:
        hi += 1
    return float(h[j0]), (hi - lo + 1) * step_s / ui_s, float(delays[j0])


def lane_front(c, sysc, code=32, cal=0) -> str:
    """term -> ctle -> la with its supplies split by block, bias and dummy load."""
    bits = [(code >> k) & 1 for k in (5, 4, 3, 2, 1, 0)]
    osv = "\n".join(f"Vos{5 - i} os{5 - i} 0 {{{'vdd' if b else '0'}}}" for i, b in enumerate(bits))
    return f"""
Vdd_ctle vdd_ctle 0 {{vdd}}
Vdd_la vdd_la 0 {{vdd}}
Vdd_load vdd_load 0 {{vdd}}
Vdd_bias vdd_bias 0 {{vdd}}
Iref vdd_bias iref {sysc['bias']['iref_a']:g}
Xbias iref vbn vdd_bias 0 bias
Xterm pad_p pad_n 0 term
Xctle pad_p pad_n ctle_p ctle_n vbn vdd_ctle 0 ctle
Vcal cal 0 {{{'vdd' if cal else '0'}}}
{osv}
Xla ctle_p ctle_n la_p la_n os5 os4 os3 os2 os1 os0 cal vbn vdd_la 0 la
* next-stage dummy: 2 data pairs + 2 clock pairs of cml latches (nfin=8,
* own tail nfin=16 at vbn, 1.1k loads)
""" + "".join(f"""Nld{k}_p ld{k}_n la_p ld{k}_t 0 nmos_lvt l=20n nfin=8
Nld{k}_n ld{k}_p la_n ld{k}_t 0 nmos_lvt l=20n nfin=8
Nld{k}_tail ld{k}_t vbn 0 0 nmos_lvt l=20n nfin=16
Rld{k}_p vdd_load ld{k}_p {{1100*rscale}}
Rld{k}_n vdd_load ld{k}_n {{1100*rscale}}
Cwld{k}_p ld{k}_p 0 {{cwire*wscale}}
Cwld{k}_n ld{k}_n 0 {{cwire*wscale}}
""" for k in range(4)) + """Cw_la_p la_p 0 {cwire*wscale}
Cw_la_n la_n 0 {cwire*wscale}
Cw_ctle_in_p pad_p 0 {cwire*wscale}
Cw_ctle_in_n pad_n 0 {cwire*wscale}
"""


def tx_and_channel(vcm, ac=False, pwl_p=None, pwl_n=None) -> str:
    if ac:
        src = f"Vtx_p txe_p 0 dc {vcm:g} ac 1\nVtx_n txe_n 0 dc {vcm:g} ac 1 180\n"
    else:
        src = f"Vtx_p txe_p 0 PWL({pwl_p})\nVtx_n txe_n 0 PWL({pwl_n})\n"
    return (src + "Rtx_p txe_p tx_p 50\nRtx_n txe_n tx_n 50\n"
            + channel_deck("tx_p", "pad_p", "p") + channel_deck("tx_n", "pad_n", "n"))


OP_PRINT = ("v(vbn) v(pad_p) v(ctle_p) v(ctle_n) v(xctle.src_p) v(xla.mid_p) v(xla.mid_n) "
            "v(xla.xs1.src_p) v(xla.xs1.src_n) v(la_p) v(la_n) v(xla.xs2.src_p)")
LA_INSTANCES = 16  # parallel instances a side of each la_stage pair device and tail


def _sum(path, dev, field):
    return " + ".join(f"@n.{path}.{dev}_{k:02d}[{field}]" for k in range(LA_INSTANCES))


# la tails: both sides' instances; la gm: one side's pair instances
IDS = ["@n.xctle.ntail_p[ids]", "@n.xctle.ntail_n[ids]",
       _sum("xla.xs1", "ntail_p", "ids") + " + " + _sum("xla.xs1", "ntail_n", "ids"),
       _sum("xla.xs2", "ntail_p", "ids") + " + " + _sum("xla.xs2", "ntail_n", "ids"),
       "@n.xctle.nin_p[gm]", _sum("xla.xs1", "nin_p", "gm"), _sum("xla.xs2", "nin_p", "gm")]


def run_op_ac(c, folder, sysc):
    vcm = sysc["tx"]["vcm_v"]
    deck = (cm.deck_head("frontend op + ac", c, ["la"]) + lane_front(c, sysc)
            + tx_and_channel(vcm, ac=True) + f"""
.control
op
print {OP_PRINT}
""" + "".join(f"let q{k} = {e}\nprint q{k}\n" for k, e in enumerate(IDS)) + """
print i(vdd_ctle) i(vdd_la) i(vdd_load) i(vdd_bias)
ac dec 40 1e7 3e10
let g_ch = mag((v(pad_p)-v(pad_n))/(v(tx_p)-v(tx_n)))
let g_ctle = mag((v(ctle_p)-v(ctle_n))/(v(pad_p)-v(pad_n)))
let g_la = mag((v(la_p)-v(la_n))/(v(ctle_p)-v(ctle_n)))
let g_la1 = mag((v(xla.mid_p)-v(xla.mid_n))/(v(ctle_p)-v(ctle_n)))
set wr_singlescale
wrdata frontend_ac.txt g_ch g_ctle g_la g_la1
echo USLOCK_DONE
.endc
.end
""")
    log = cm.run_ngspice(deck, folder, f"frontend_opac_{c['name']}")
    for key in OP_PRINT.split():
        cm.figure(key, cm.meas(log, key))
    names = ["ctle_tail_p_a", "ctle_tail_n_a", "la1_tail_a", "la2_tail_a", "ctle_gm_s", "la1_gm_s", "la2_gm_s"]
    for k, nm in enumerate(names):
        cm.figure(nm, cm.meas(log, f"q{k}"))
    for s in ("vdd_ctle", "vdd_la", "vdd_load", "vdd_bias"):
        cm.figure(f"i_{s}_a", -cm.meas(log, f"i({s})"))
    d = np.loadtxt(folder / "frontend_ac.txt", ndmin=2)
    if d.shape[1] != 5 or len(d) < 10:
        raise cm.BenchError("frontend_ac.txt: wrong shape")
    f = d[:, 0]
    for col, nm in ((1, "channel_term"), (2, "ctle"), (3, "la"), (4, "la_stage1")):
        g = 20 * np.log10(d[:, col])
        j = int(np.argmax(g))
        cm.figure(f"{nm}_dc_db", g[0], "{:.2f}")
        cm.figure(f"{nm}_peak_db", g[j], "{:.2f}")
        cm.figure(f"{nm}_peak_hz", f[j], "{:.3e}")
        cm.figure(f"{nm}_at_4ghz_db", float(np.interp(np.log(4e9), np.log(f), g)), "{:.2f}")
        # -3 dB frequency above the peak
        above = np.where((np.arange(len(g)) > j) & (g < g[j] - 3))[0]
        if len(above):
            cm.figure(f"{nm}_f3db_hz", f[above[0]], "{:.3e}")
    cm.figure("standin_channel_loss_4ghz_db", -20 * np.log10(abs(channel_s21(4e9)[0])), "{:.2f}")


def run_tran(c, folder, sysc, n_bits):
    tx = sysc["tx"]
    ui = sysc["link"]["ui_s"]
    vcm = tx["vcm_v"]
    emf = tx["launch_vppd"]  # per-leg EMF peak-to-peak: 2 x launch_vppd / 2 (legs matched)
    bits = prbs7(n_bits, tx["prbs_seed"])
    t0 = 200e-12
    p = pwl_nrz(bits, ui, tx["edge_s"], vcm + emf / 2, vcm - emf / 2, t0)
    nb = pwl_nrz(1 - bits, ui, tx["edge_s"], vcm + emf / 2, vcm - emf / 2, t0)
    tstop = t0 + n_bits * ui + 0.3e-9
    tstep = sysc["sim"]["tstep_s"]
    settle = sysc["lane"]["settle_bits"]
    deck = (cm.deck_head("frontend tran PRBS7", c, ["la"]) + lane_front(c, sysc)
            + tx_and_channel(vcm, pwl_p=p, pwl_n=nb) + f"""
.options method=gear
.control
tran {tstep:g} {tstop:g} 0 {tstep:g}
let vla = v(la_p) - v(la_n)
let vct = v(ctle_p) - v(ctle_n)
let vpad = v(pad_p) - v(pad_n)
wrdata frontend_tran.txt vla vct vpad v(la_p) v(la_n)
meas tran iavg_ctle avg i(vdd_ctle) from={t0 + settle * ui:g} to={tstop:g}
meas tran iavg_la avg i(vdd_la) from={t0 + settle * ui:g} to={tstop:g}
meas tran iavg_load avg i(vdd_load) from={t0 + settle * ui:g} to={tstop:g}
meas tran iavg_bias avg i(vdd_bias) from={t0 + settle * ui:g} to={tstop:g}
echo USLOCK_DONE
.endc
.end
""")
    log = cm.run_ngspice(deck, folder, f"frontend_tran_{c['name']}")
    d = cm.read_wrdata(folder / "frontend_tran.txt", 5)
    t = d[:, 0]
    res = {}
    for nm, col in (("la", 1), ("ctle", 2), ("pad", 3)):
        h, w, dl = eye_known_bits(t, d[:, col], bits, ui, t0, settle)
        res[nm] = (h, w, dl)
    cm.figure("bits_simulated", n_bits, "{:d}")
    cm.figure("bits_in_eye", n_bits - settle, "{:d}")
    cm.figure("pad_eye_height_mv", res["pad"][0] * 1e3, "{:.1f}")
    cm.figure("pad_eye_width_ui", res["pad"][1], "{:.3f}")
    cm.figure("ctle_eye_height_mv", res["ctle"][0] * 1e3, "{:.1f}")
    cm.figure("ctle_eye_width_ui", res["ctle"][1], "{:.3f}")
    cm.figure("la_eye_height_mv", res["la"][0] * 1e3, "{:.1f}")
    cm.figure("la_eye_width_ui", res["la"][1], "{:.3f}")
    cm.figure("la_delay_ps", res["la"][2] * 1e12, "{:.1f}")
    sel = t > t0 + settle * ui
    for nm, col in (("la_p", 4), ("la_n", 5)):
        cm.figure(f"{nm}_high_v", np.percentile(d[sel, col], 99), "{:.4f}")
        cm.figure(f"{nm}_low_v", np.percentile(d[sel, col], 1), "{:.4f}")
    tot = 0.0
    for s in ("ctle", "la", "load", "bias"):
        i = -cm.meas(log, f"iavg_{s}")
        tot += i if s != "load" else 0.0
        cm.figure(f"iavg_{s}_a", i, "{:.4e}")
        cm.figure(f"p_{s}_w", i * c["vdd"], "{:.4e}")
    cm.figure("i_frontend_a", tot, "{:.4e}")
    cm.figure("p_frontend_w", tot * c["vdd"], "{:.4e}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--only", default="op,ac,tran")
    ap.add_argument("--bits", type=int, default=300)
    a = ap.parse_args(argv)
    c = cm.corner(a.corner)
    sysc = cm.system()
    folder = cm.run_dir(f"frontend/{c['name']}")
    what = a.only.split(",")
    print(f"corner = {c['name']} (vdd {c['vdd']:g} V, {c['temp']:g} C, process {c['process']})")
    if "op" in what or "ac" in what:
        run_op_ac(c, folder, sysc)
    if "tran" in what:
        run_tran(c, folder, sysc, a.bits)


if __name__ == "__main__":
    main()

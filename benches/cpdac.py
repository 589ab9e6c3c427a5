"""Block bench `cpdac`: the offset-current DAC's DC transfer, nominal and
over the mismatch seeds of the loop's draw; and the generator of the DAC's
netlist body (circuits/cpdac.sp below its header).

  python3 -m benches.cpdac --corner tt          (also slow, fast; --seeds N)
  python3 -m benches.cpdac --write-netlist      (rewrites circuits/cpdac.sp's body)

What is measured (transistors, schematic): the current at every code 0..63
into the held loop nodes, i = (i(out_p) - i(out_n))/2, in one deck a
circuit: the scan bench's DAC deck (benches/scan.py dac_deck; the lane's
cpdac on the lane's PLL pump's vbt, the pump enabled with idle inputs, the
outputs held at vdd/2 through 10 ohm, each code's operating point relaxed
by a short transient: docs/notes/loop-cpdac-op.md). From the 64 currents
(transfer()): the LSB (end to end over 63), the full scale at each end
against code 32 (fs_pos = i63 - i32, fs_neg = i0 - i32), the zero (i32),
the steps' DNL in LSB (the 31 -> 32 carry and the worst), the INL against
the end-point line, and the count of non-increasing steps.

Mismatch: seed None is the nominal circuit. A seed is the pump bench's loop
draw (benches/pump.py loop_groups, loop_draws: both pumps, the cpdac and
the bias cell, the lane's paths, scaled to the corner's vtsigma over that
set). Two draws a seed: "dac", the cpdac's own devices alone (the pump and
bias nominal: the DAC's own spread, which the ratio to the pump's current
carries), and "loop", the cpdac's, the PLL pump's and the bias cell's
devices as the scan bench's DAC deck applies them. Every drawn offset is
read back from ngspice and checked against the draw; the bench prints how
many cpdac devices the loop set draws. Over the seeds (spread()): each full
scale's deviation from the nominal, rms and worst (with its seed), and the
carry DNL's sigma and worst.

Figures are printed as `name = number` (schematic, this corner); no row of
the locked limits reads this bench. Exits non-zero on any failure.
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

import numpy as np

from benches import common as cm
from benches import mismatch as mm

NETLIST = cm.ROOT / "circuits" / "cpdac.sp"
BITS = 6
CODES = 64
MID = 32
CARRY = 31                 # the step 31 -> 32: bit 5's 32 cells against bits 0..4's 31
SEEDS = 20                 # the pump bench's seeds (benches/pump.py SEEDS)
DRAWS = {"dac": ("xcpdac.",), "loop": ("xcpdac.", "xcp_pll.", "xbias.")}

# ---- the netlist's sizes (circuits/cpdac.sp's header gives the reasons)
UNIT_R = "1.16meg"         # a unit cell's degeneration (1 fin)
REF_CELLS = 12             # cells of each reference diode and of the copy
REF_FINS = 8               # fins a reference cell
REF_R = "150k"             # a reference cell's degeneration: UNIT_R / REF_FINS
TAIL_R = "16k"             # the reference tail: one PLL-pump tail unit (cp's rdeg)
SWITCH_UNITS = 4           # unit cells' current a switch fin carries at most
SUBCKT = ".subckt cpdac cs5 cs4 cs3 cs2 cs1 cs0 out_p out_n vbt vdd vss"


def cell_name(side: str, bit: int, cell: int) -> str:
    """The unit cell's suffix: src/snk, bit k, cell j -> 'b{k}c{jj}' (never
    NAME_NN, which benches/mismatch.py reads as one device's instance)."""
    if side not in ("src", "snk") or not 0 <= bit < BITS or not 0 <= cell < 2 ** bit:
        raise cm.BenchError(f"no unit cell {side} bit {bit} cell {cell}")
    return f"b{bit}c{cell:02d}"


def switch_fins(bit: int) -> int:
    """Fins of each of bit BIT's four switches: SWITCH_UNITS unit cells' current a
    fin at most (bits 0..2 one fin)."""
    if not 0 <= bit < BITS:
        raise cm.BenchError(f"no bit {bit}")
    return max(1, 2 ** bit // SWITCH_UNITS)


def netlist_body() -> str:
    """The cpdac's .subckt ... .ends text (below the file's header)."""
    w = []
    a = w.append
    a(SUBCKT)
    a("* ---- reference: one PLL-pump tail unit on vbt (nmos_lvt 1 fin, 16k: the pump's")
    a(f"* rdeg) into the PMOS diode of {REF_CELLS} cells, copied by {REF_CELLS} PMOS cells into the")
    a(f"* NMOS diode of {REF_CELLS} cells; every cell {REF_FINS} fins with its own {REF_R} resistor")
    a("Ndac_t vgp vbt sdt vss nmos_lvt l=20n nfin=1")
    a(f"Rdac_t sdt vss {{{TAIL_R}*rscale}}")
    for j in range(REF_CELLS):
        a(f"Ndio_p_c{j:02d} vgp vgp sdp_c{j:02d} vdd pmos_lvt l=20n nfin={REF_FINS}")
        a(f"Rdio_p_c{j:02d} vdd sdp_c{j:02d} {{{REF_R}*rscale}}")
    for j in range(REF_CELLS):
        a(f"Ncpy_p_c{j:02d} vgn vgp scp_c{j:02d} vdd pmos_lvt l=20n nfin={REF_FINS}")
        a(f"Rcpy_p_c{j:02d} vdd scp_c{j:02d} {{{REF_R}*rscale}}")
    for j in range(REF_CELLS):
        a(f"Ndio_n_c{j:02d} vgn vgn sdn_c{j:02d} vss nmos_lvt l=20n nfin={REF_FINS}")
        a(f"Rdio_n_c{j:02d} sdn_c{j:02d} vss {{{REF_R}*rscale}}")
    a("* ---- complements of the code bits")
    for k in range(BITS):
        a(f"Ninvp_{k} csb{k} cs{k} vdd vdd pmos_lvt l=20n nfin=1")
        a(f"Ninvn_{k} csb{k} cs{k} vss vss nmos_lvt l=20n nfin=1")
    for k in range(BITS):
        if k < BITS - 1:
            a(f"* ---- bit {k}: +2^{k} u, {2 ** k} unit cell(s) a side (source into out_p, sink "
              f"from out_n while cs{k} = 1)")
            po, pd_, no, nd = (f"out_p csb{k}", f"vss cs{k}", f"out_n cs{k}", f"vdd csb{k}")
        else:
            a(f"* ---- bit {k}: -32 u, 32 unit cells a side (source into out_n, sink from out_p "
              f"while cs{k} = 0)")
            po, pd_, no, nd = (f"out_n cs{k}", f"vss csb{k}", f"out_p csb{k}", f"vdd cs{k}")
        for j in range(2 ** k):
            s = cell_name("src", k, j)
            a(f"Rsrc_{s} vdd sp_{s} {{{UNIT_R}*rscale}}")
            a(f"Nsrc_{s} xp{k} vgp sp_{s} vdd pmos_lvt l=20n nfin=1")
        f = switch_fins(k)
        a(f"Npo_{k} {po} xp{k} vdd pmos_lvt l=20n nfin={f}")
        a(f"Npd_{k} {pd_} xp{k} vdd pmos_lvt l=20n nfin={f}")
        a(f"Nno_{k} {no} xn{k} vss nmos_lvt l=20n nfin={f}")
        a(f"Nnd_{k} {nd} xn{k} vss nmos_lvt l=20n nfin={f}")
        for j in range(2 ** k):
            s = cell_name("snk", k, j)
            a(f"Nsnk_{s} xn{k} vgn sn_{s} vss nmos_lvt l=20n nfin=1")
            a(f"Rsnk_{s} sn_{s} vss {{{UNIT_R}*rscale}}")
    a("* ---- local wire loads (every net of the cell)")
    nets = ["vgp", "sdt", "vgn"]
    nets += [f"{p}_c{j:02d}" for p in ("sdp", "scp", "sdn") for j in range(REF_CELLS)]
    nets += ["out_p", "out_n"] + [f"csb{k}" for k in range(BITS)]
    for k in range(BITS):
        nets += [f"xp{k}", f"xn{k}"]
        nets += [f"sp_{cell_name('src', k, j)}" for j in range(2 ** k)]
        nets += [f"sn_{cell_name('snk', k, j)}" for j in range(2 ** k)]
    for n in nets:
        a(f"Cw_{n} {n} vss {{cwire*wscale}}")
    a(".ends cpdac")
    return "\n".join(w) + "\n"


def split_netlist(text: str) -> tuple[str, str]:
    """(header, body) of circuits/cpdac.sp's text: the body from the
    .subckt cpdac line on. Raises when there is none or more than one."""
    lines = text.splitlines(keepends=True)
    idx = [i for i, s in enumerate(lines) if s.lower().startswith(".subckt cpdac ")]
    if len(idx) != 1:
        raise cm.BenchError(f"circuits/cpdac.sp: {len(idx)} '.subckt cpdac' lines, want 1")
    return "".join(lines[:idx[0]]), "".join(lines[idx[0]:])


def write_netlist(path: Path = NETLIST) -> None:
    """Rewrite the body of PATH (its header kept) from netlist_body()."""
    head, _ = split_netlist(Path(path).read_text())
    Path(path).write_text(head + netlist_body())


# ----------------------------------------------------------------- measurement
def transfer(currents) -> dict:
    """The DAC's transfer from its 64 currents (A, code 0..63 in order):
    lsb (end to end / 63), fs_pos = i63 - i32, fs_neg = i0 - i32, zero = i32,
    dnl (63 steps, step/lsb - 1), carry_dnl (the 31 -> 32 step), worst_dnl
    (the largest |dnl|, signed) and worst_step (its lower code), inl (64,
    against the end-point line, LSB) and its worst, nonmonotonic (steps
    <= 0). Raises on a wrong count, a non-finite current or a transfer that
    does not rise end to end."""
    try:
        ic = np.asarray(currents, dtype=float)
    except (TypeError, ValueError) as exc:
        raise cm.BenchError(f"cpdac transfer: currents not numbers: {exc}") from exc
    if ic.shape != (CODES,):
        raise cm.BenchError(f"cpdac transfer: {ic.shape} currents, want {CODES}")
    if not np.all(np.isfinite(ic)):
        raise cm.BenchError("cpdac transfer: a non-finite current")
    lsb = (ic[-1] - ic[0]) / (CODES - 1)
    if not lsb > 0:
        raise cm.BenchError(f"cpdac transfer: end-to-end LSB {lsb:g} A, not rising")
    steps = np.diff(ic)
    dnl = steps / lsb - 1.0
    inl = (ic - (ic[0] + lsb * np.arange(CODES))) / lsb
    kw = int(np.argmax(np.abs(dnl)))
    ki = int(np.argmax(np.abs(inl)))
    return {"lsb": float(lsb), "fs_pos": float(ic[63] - ic[MID]), "fs_neg": float(ic[0] - ic[MID]),
            "zero": float(ic[MID]), "dnl": dnl, "carry_dnl": float(dnl[CARRY]),
            "worst_dnl": float(dnl[kw]), "worst_step": kw, "inl": inl,
            "worst_inl": float(inl[ki]), "worst_inl_code": ki,
            "nonmonotonic": int(np.sum(steps <= 0))}


def spread(per_seed: dict, nominal: float) -> dict:
    """{rms, worst, worst_seed} of the relative deviations per_seed[s] /
    nominal - 1 (rms about zero; worst the largest magnitude, signed).
    Raises on no seeds, a non-finite value or a zero nominal."""
    if not per_seed:
        raise cm.BenchError("spread: no seeds")
    if not np.isfinite(nominal) or nominal == 0:
        raise cm.BenchError(f"spread: nominal {nominal!r}")
    dev = {}
    for s, v in per_seed.items():
        if v is None or not np.isfinite(v):
            raise cm.BenchError(f"spread: seed {s} gives {v!r}")
        dev[s] = float(v) / nominal - 1.0
    s_w = max(dev, key=lambda s: abs(dev[s]))
    a = np.array(list(dev.values()))
    return {"rms": float(np.sqrt(np.mean(a ** 2))), "worst": dev[s_w], "worst_seed": s_w}


def sigma_worst(per_seed: dict) -> dict:
    """{sigma, mean, worst, worst_seed} of values per seed (sigma the
    population standard deviation; worst the largest magnitude, signed).
    Raises on fewer than two seeds or a non-finite value."""
    if len(per_seed) < 2:
        raise cm.BenchError("sigma: need two or more seeds")
    for s, v in per_seed.items():
        if v is None or not np.isfinite(v):
            raise cm.BenchError(f"sigma: seed {s} gives {v!r}")
    a = np.array([float(v) for v in per_seed.values()])
    s_w = max(per_seed, key=lambda s: abs(per_seed[s]))
    return {"sigma": float(np.std(a)), "mean": float(np.mean(a)),
            "worst": float(per_seed[s_w]), "worst_seed": s_w}


def currents_from_log(log: str) -> list:
    """The 64 currents i0..i63 the deck prints (A). Raises on a missing one."""
    return [cm.meas(log, f"i{k}") for k in range(CODES)]


def dac_groups() -> dict:
    """The loop set's groups (benches/pump.py loop_groups on the leaf
    netlist and the lane's pump weights)."""
    from benches import pump as pb
    return pb.loop_groups(cm.leaf_netlist_text(), pb.read_lane_weights())


def cpdac_devices(groups: dict) -> list:
    """The cpdac's logical devices in GROUPS (keys 'xcpdac.<device>')."""
    return sorted(k for k in groups if k.startswith("xcpdac."))


def seed_draw(c: dict, seed: int, groups: dict, kind: str) -> dict:
    """{'groups', 'draws'} of the loop draw at SEED restricted to DRAWS[KIND]
    (the form benches/scan.py dac_deck takes)."""
    from benches import pump as pb
    if kind not in DRAWS:
        raise cm.BenchError(f"cpdac: unknown draw {kind!r}")
    d = pb.subset(pb.loop_draws(c, int(seed), groups), DRAWS[kind])
    return {"groups": {k: groups[k] for k in d}, "draws": d}


def run_case(c: dict, folder: Path, name: str, draw: dict | None) -> tuple[dict, float, int]:
    """(transfer, CPU s, devices read back) of one DAC deck at the outputs
    vdd/2 (all 64 codes), DRAW None or seed_draw's. The read-back offsets
    must equal the draw."""
    from benches import scan
    vm = c["vdd"] / 2
    log, cpu = cm.run_ngspice_cpu(scan.dac_deck(c, vm, vm, draw, codes=range(CODES)),
                                  folder / name, name)
    n = 0
    if draw is not None:
        mm.check_applied(mm.read_back(log, draw["groups"]), draw["draws"])
        n = len(draw["draws"])
    return transfer(currents_from_log(log)), cpu, n


def _print_transfer(tag: str, t: dict) -> None:
    print(f"  {tag}: lsb {t['lsb'] * 1e9:.3f} nA, fs +{t['fs_pos'] * 1e6:.4f} / "
          f"{t['fs_neg'] * 1e6:+.4f} uA, zero {t['zero'] * 1e12:+.3f} pA, carry dnl "
          f"{t['carry_dnl']:+.3f}, worst dnl {t['worst_dnl']:+.3f} at {t['worst_step']}->"
          f"{t['worst_step'] + 1}, worst inl {t['worst_inl']:+.3f} at {t['worst_inl_code']}, "
          f"non-monotonic {t['nonmonotonic']}", flush=True)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--seeds", type=int, default=SEEDS)
    ap.add_argument("--draws", default="dac,loop", help="comma list of dac, loop")
    ap.add_argument("--write-netlist", action="store_true",
                    help="rewrite circuits/cpdac.sp's body from the generator, then exit")
    args = ap.parse_args(argv)
    if args.write_netlist:
        write_netlist()
        print(f"wrote {NETLIST}")
        return 0
    t0 = time.time()
    try:
        c = cm.corner(args.corner)
        kinds = [k for k in args.draws.split(",") if k]
        if not kinds or any(k not in DRAWS for k in kinds):
            raise cm.BenchError(f"--draws {args.draws!r}: want a comma list of {list(DRAWS)}")
        if args.seeds < 0:
            raise cm.BenchError("--seeds must be >= 0")
        folder = cm.run_dir(f"cpdac/{c['name']}")
        groups = dac_groups()
        devs = cpdac_devices(groups)
        cm.figure("cpdac_drawn_devices", len(devs), "{:d}")
        cases = [("nominal", None, None)]
        for kind in kinds:
            for s in range(args.seeds):
                cases.append((f"{kind}_seed{s:02d}", kind, s))

        def run(case):
            name, kind, s = case
            draw = None if kind is None else seed_draw(c, s, groups, kind)
            return name, run_case(c, folder, name, draw)

        with cm.Pool(cm.jobs(1)) as ex:
            res = dict(ex.map(run, cases))
        nom, cpu_nom, _ = res["nominal"]
        print(f"corner = {c['name']} process {c['process']} vdd {c['vdd']:g} temp {c['temp']:g}",
              flush=True)
        _print_transfer("nominal", nom)
        cm.figure("cpdac_lsb_na", nom["lsb"] * 1e9, "{:.4f}")
        cm.figure("cpdac_fs_pos_ua", nom["fs_pos"] * 1e6, "{:+.4f}")
        cm.figure("cpdac_fs_neg_ua", nom["fs_neg"] * 1e6, "{:+.4f}")
        cm.figure("cpdac_zero_pa", nom["zero"] * 1e12, "{:+.3f}")
        cm.figure("cpdac_nonmonotonic_steps", nom["nonmonotonic"], "{:d}")
        cm.figure("cpdac_carry_dnl_lsb", nom["carry_dnl"], "{:+.4f}")
        cm.figure("cpdac_worst_dnl_lsb", nom["worst_dnl"], "{:+.4f}")
        cm.figure("cpdac_worst_dnl_step", nom["worst_step"], "{:d}")
        cm.figure("cpdac_worst_inl_lsb", nom["worst_inl"], "{:+.4f}")
        cm.figure("cpdac_deck_cpu_s", cpu_nom, "{:.1f}")
        for kind in kinds:
            per = {s: res[f"{kind}_seed{s:02d}"] for s in range(args.seeds)}
            if not per:
                continue
            for s, (t, _, n) in per.items():
                _print_transfer(f"{kind} seed {s}", t)
            ns = {n for _, _, n in per.values()}
            if len(ns) != 1:
                raise cm.BenchError(f"{kind}: the seeds read back {sorted(ns)} devices")
            cm.figure(f"cpdac_{kind}_read_back_devices", ns.pop(), "{:d}")
            for end in ("fs_pos", "fs_neg"):
                sp = spread({s: t[end] for s, (t, _, _) in per.items()}, nom[end])
                cm.figure(f"cpdac_{kind}_{end}_rms_pct", sp["rms"] * 100, "{:.3f}")
                cm.figure(f"cpdac_{kind}_{end}_worst_pct", sp["worst"] * 100, "{:+.3f}")
                cm.figure(f"cpdac_{kind}_{end}_worst_seed", sp["worst_seed"], "{:d}")
            cd = sigma_worst({s: t["carry_dnl"] for s, (t, _, _) in per.items()})
            cm.figure(f"cpdac_{kind}_carry_dnl_sigma_lsb", cd["sigma"], "{:.4f}")
            cm.figure(f"cpdac_{kind}_carry_dnl_worst_lsb", cd["worst"], "{:+.4f}")
            cm.figure(f"cpdac_{kind}_carry_dnl_worst_seed", cd["worst_seed"], "{:d}")
            wd = sigma_worst({s: t["worst_dnl"] for s, (t, _, _) in per.items()})
            cm.figure(f"cpdac_{kind}_worst_dnl_lsb", wd["worst"], "{:+.4f}")
            cm.figure(f"cpdac_{kind}_worst_dnl_seed", wd["worst_seed"], "{:d}")
            cm.figure(f"cpdac_{kind}_nonmonotonic_seeds",
                      sum(1 for t, _, _ in per.values() if t["nonmonotonic"]), "{:d}")
            cm.figure(f"cpdac_{kind}_deck_cpu_s_mean",
                      float(np.mean([cpu for _, cpu, _ in per.values()])), "{:.1f}")
        cm.figure("bench_time_s", time.time() - t0, "{:.0f}")
    except (cm.BenchError, mm.MismatchError, ValueError, OSError) as exc:
        print(f"cpdac bench failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

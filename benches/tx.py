"""Bench transmitter: PRBS7 (x^7 + x^6 + 1) as PWL sources with 50 ohm legs.

The transmitter launches 0.6 Vppd into a matched 100 ohm load from two
50 ohm legs, so each leg's EMF swings +-0.3 V around the common mode
(EMF 1.2 Vppd differential), with linear edges of 30 ps (0-100 %) centred on
the bit boundaries, at 8 Gb/s. Every number comes from config/system.toml
([tx], [link]); nothing here is a default.

Bit k of the stream occupies [t0 + k*UI, t0 + (k+1)*UI) at the source (the
EMF), its edge ramp centred on t0 + k*UI; `bit_times` gives each bit's
centre, t0 + (k + 1/2)*UI.
"""
from __future__ import annotations

from dataclasses import dataclass

from benches.common import BenchError, system


def prbs7(n_bits: int, seed: int) -> list[int]:
    """N_BITS of PRBS7, polynomial x^7 + x^6 + 1, Fibonacci LFSR.

    The register holds the last seven bits, newest in bit 0 and oldest
    (7 bits ago) in bit 6; each new bit is a[n] = a[n-7] xor a[n-6]
    (register bits 6 and 5), shifted in at bit 0 and sent. SEED is the
    register's start state (1..127; zero would lock the register)."""
    if not isinstance(n_bits, int) or n_bits <= 0:
        raise ValueError(f"prbs7: n_bits must be a positive int, got {n_bits!r}")
    if not isinstance(seed, int) or not 0 < seed < 128:
        raise ValueError(f"prbs7: seed must be 1..127, got {seed!r}")
    reg = seed
    out = []
    for _ in range(n_bits):
        new = ((reg >> 6) ^ (reg >> 5)) & 1
        reg = ((reg << 1) | new) & 0x7F
        out.append(new)
    return out


@dataclass
class TxStream:
    """What the transmitter sent: the deck text, the bits and their times."""
    deck: str              # two PWL sources and their 50 ohm legs
    bits: list[int]        # bits sent, first first
    bit_times: list[float]  # centre of each bit at the source (s)
    t0_s: float            # start of bit 0's UI at the source
    ui_s: float
    t_end_s: float         # end of the last bit's UI


def pwl_points(bits, t0_s: float, ui_s: float, edge_s: float, lo: float, hi: float):
    """(t, v) corners of an NRZ waveform: level LO for 0 and HI for 1, linear
    edges of EDGE_S centred on each boundary t0 + k*UI, flat before t0."""
    if not bits:
        raise ValueError("pwl_points: no bits")
    if not 0 < edge_s < ui_s:
        raise ValueError(f"pwl_points: edge {edge_s} must be inside one UI {ui_s}")
    lvl = [hi if b else lo for b in bits]
    pts = [(0.0, lvl[0])]
    for k in range(1, len(bits)):
        if lvl[k] != lvl[k - 1]:
            tb = t0_s + k * ui_s
            pts.append((tb - edge_s / 2, lvl[k - 1]))
            pts.append((tb + edge_s / 2, lvl[k]))
    pts.append((t0_s + len(bits) * ui_s, lvl[-1]))
    return pts


def transmitter(n_bits: int, node_p: str = "tx_p", node_n: str = "tx_n",
                t0_s: float | None = None, invert: bool = False) -> TxStream:
    """The bench transmitter as deck text: EMF sources vtxe_p/vtxe_n (PWL) and
    50 ohm legs rtx_p/rtx_n into NODE_P/NODE_N. Returns a TxStream with the
    bits sent and their centre times at the source. INVERT swaps the legs
    (a bench's polarity check); T0_S defaults to one UI."""
    cfg = system()
    tx, link = cfg["tx"], cfg["link"]
    ui = float(link["ui_s"])
    edge = float(tx["edge_s"])
    vcm = float(tx["vcm_v"])
    leg = float(tx["leg_ohm"])
    # EMF per leg: twice the launched half-swing into a matched load
    emf_half = float(tx["launch_vppd"]) / 2.0  # 0.6 Vppd launched -> +-0.3 V EMF a leg
    t0 = ui if t0_s is None else float(t0_s)
    bits = prbs7(n_bits, int(tx["prbs_seed"]))
    sgn = -1.0 if invert else 1.0
    pp = pwl_points(bits, t0, ui, edge, vcm - sgn * emf_half, vcm + sgn * emf_half)
    pn = pwl_points(bits, t0, ui, edge, vcm + sgn * emf_half, vcm - sgn * emf_half)

    def pwl(name, node, pts):
        body = " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)
        return f"{name} {node}_emf 0 PWL({body})\n"

    deck = ("* bench transmitter: PRBS7, EMF +-%.3g V a leg around %.3g V, %g ohm legs, "
            "%g ps edges, UI %g ps\n" % (emf_half, vcm, leg, edge * 1e12, ui * 1e12))
    deck += pwl("vtxe_p", node_p, pp) + pwl("vtxe_n", node_n, pn)
    deck += f"rtx_p {node_p}_emf {node_p} {leg:g}\nrtx_n {node_n}_emf {node_n} {leg:g}\n"
    times = [t0 + (k + 0.5) * ui for k in range(n_bits)]
    if len(times) != len(bits):
        raise BenchError("transmitter: bit and time lists differ")
    return TxStream(deck=deck, bits=bits, bit_times=times, t0_s=t0, ui_s=ui,
                    t_end_s=t0 + n_bits * ui)

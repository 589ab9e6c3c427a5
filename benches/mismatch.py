"""Threshold mismatch as the specification notes read it: one draw per
logical device.

"Mismatch is a 12 mV-sigma threshold offset": every transistor as a
designer draws it (a pair side, a tail, a switch, a mirror device) gets one
threshold offset, whatever its fins. A device drawn as several parallel
instances is one device: the instances share one draw. In circuits/ such
instances are named NAME_00, NAME_01, ... (two-digit suffix); everything
else is a device of its own. Instances so named that are not in parallel
(a unit cell with its own degeneration resistor sits on its own source
net) are devices of their own too (group_parallel, from flatten_nets).

The draw of a logical device depends only on the seed and the device's path
below the block that the bench holds (for instance "xla.xs1.nin_p"), so the
offdac bench, the model bench and the lane draw the same offset for the same
device at the same seed. Each seed's draws are then scaled together so that
their rms over the drawn set equals the corner's sigma exactly: the
specification asks for a 12 mV-sigma offset, and an unscaled draw of a few
hundred devices falls short of it about half the time.

Offsets are applied with ngspice's `alter` to BSIM-CMG's instance parameter
delvtrand (a positive value lowers |Vth|) and read back with
`print @n.PATH[delvtrand]`, so a bench prints the sigma it actually drew.

Functions raise MismatchError on any missing or garbled input.
"""
from __future__ import annotations

import re
import zlib
from pathlib import Path

import numpy as np


class MismatchError(ValueError):
    """A device list, a draw or a read-back is missing or garbled."""


_SUFFIX = re.compile(r"^(?P<base>.+)_(?P<idx>\d{2})$")


def subckts(text: str) -> dict:
    """{name: (ports, body lines)} of every .subckt in TEXT (names lower
    case, continuation lines joined, comments dropped)."""
    lines, out, cur = [], {}, None
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    for s in lines:
        tok = s.split()
        key = tok[0].lower()
        if key == ".subckt":
            if len(tok) < 2:
                raise MismatchError(f"a .subckt line with no name: {s!r}")
            ports = [t.lower() for t in tok[2:] if "=" not in t]
            cur = (tok[1].lower(), ports, [])
        elif key == ".ends":
            if cur is None:
                raise MismatchError(".ends with no .subckt")
            out[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur is not None:
            cur[2].append(s)
    if cur is not None:
        raise MismatchError(f".subckt {cur[0]} has no .ends")
    return out


def flatten(top: str, text: str) -> list[str]:
    """Paths (lower case, dot-separated, below TOP) of every transistor
    (N element) inside .subckt TOP, composites expanded from TEXT."""
    subs = subckts(text)
    if top.lower() not in subs:
        raise MismatchError(f"no .subckt {top} in the netlist")
    out: list[str] = []

    def walk(name: str, prefix: str, depth: int) -> None:
        if depth > 20:
            raise MismatchError(f"subckt nesting too deep at {prefix!r}")
        for s in subs[name][1]:
            tok = s.split()
            kind = tok[0][0].lower()
            if kind == "n":
                out.append(prefix + tok[0].lower())
            elif kind == "x":
                cell = [t for t in tok[1:] if "=" not in t][-1].lower()
                if cell not in subs:
                    raise MismatchError(f"{prefix}{tok[0]}: no .subckt {cell}")
                walk(cell, prefix + tok[0].lower() + ".", depth + 1)

    walk(top.lower(), "", 0)
    if not out:
        raise MismatchError(f".subckt {top} holds no transistor")
    return out


def flatten_nets(top: str, text: str) -> dict:
    """{path: (drain, gate, source, bulk)} of every transistor inside
    .subckt TOP (paths as flatten() gives them, in its order), each net
    named as it is at TOP's level: TOP's own nets by their names, a net
    inside an instance by its path ("x1.tail"), ground as "0". Raises on
    a missing .subckt, an instance whose net count differs from its
    .subckt's ports or a transistor line with fewer than four nets."""
    subs = subckts(text)
    if top.lower() not in subs:
        raise MismatchError(f"no .subckt {top} in the netlist")
    out: dict = {}

    def walk(name: str, prefix: str, netmap: dict, depth: int) -> None:
        if depth > 20:
            raise MismatchError(f"subckt nesting too deep at {prefix!r}")

        def net(n: str) -> str:
            n = n.lower()
            if n in ("0", "gnd"):
                return "0"
            return netmap.get(n, prefix + n)
        for s in subs[name][1]:
            tok = s.split()
            kind = tok[0][0].lower()
            if kind == "n":
                if len(tok) < 6:
                    raise MismatchError(f"{prefix}{tok[0]}: fewer than four nets")
                out[prefix + tok[0].lower()] = tuple(net(t) for t in tok[1:5])
            elif kind == "x":
                pos = [t for t in tok[1:] if "=" not in t]
                cell = pos[-1].lower()
                if cell not in subs:
                    raise MismatchError(f"{prefix}{tok[0]}: no .subckt {cell}")
                ports = subs[cell][0]
                if len(pos) - 1 != len(ports):
                    raise MismatchError(f"{prefix}{tok[0]}: {len(pos) - 1} nets for the "
                                        f"{len(ports)} ports of {cell}")
                walk(cell, prefix + tok[0].lower() + ".",
                     {p: net(n) for p, n in zip(ports, pos[:-1])}, depth + 1)

    walk(top.lower(), "", {}, 0)
    if not out:
        raise MismatchError(f".subckt {top} holds no transistor")
    return out


def group_parallel(nets: dict, within=None) -> dict:
    """group() of the paths of NETS (flatten_nets' {path: nets}), where the
    instances NAME_NN of one name share a device only when they are in
    parallel (all four terminals on the same nets). Instances of one name
    on different nets (a unit cell with its own degeneration resistor, its
    own source net) are devices of their own: each set of parallel ones is
    named after its first instance's path. Devices of one instance, or
    whose instances are all in parallel, are named as group() names them."""
    g = group(list(nets), within)
    out: dict = {}
    for name, insts in g.items():
        sets: dict = {}
        for inst in insts:
            sets.setdefault(nets[inst], []).append(inst)
        if len(sets) == 1:
            out[name] = insts
        else:
            for members in sets.values():
                out[members[0]] = members
    return out


def logical(path: str) -> str:
    """The logical device of an instance path: NAME_NN -> NAME (last element)."""
    if not path or not isinstance(path, str):
        raise MismatchError(f"not a device path: {path!r}")
    head, _, leaf = path.rpartition(".")
    m = _SUFFIX.match(leaf)
    base = m.group("base") if m else leaf
    return f"{head}.{base}" if head else base


def group(paths, within=None) -> dict:
    """{logical device: [instance paths]} of PATHS; WITHIN, when given, keeps
    only paths that start with one of its prefixes (e.g. "xla.", "xpd.xl1.")."""
    out: dict = {}
    for p in paths:
        if within is not None and not any(p.startswith(w.lower()) for w in within):
            continue
        out.setdefault(logical(p), []).append(p)
    if not out:
        raise MismatchError(f"no device inside {within}")
    return out


def draw(logicals, seed: int, sigma_v: float) -> dict:
    """{logical device: delvtrand (V)}: a standard normal per device from its
    own generator (seeded by SEED and the device's path), the set scaled so
    that its rms is SIGMA_V."""
    names = sorted(set(logicals))
    if not names:
        raise MismatchError("no device to draw")
    if not isinstance(seed, (int, np.integer)) or seed < 0:
        raise MismatchError(f"seed must be a non-negative int, got {seed!r}")
    if not np.isfinite(sigma_v) or sigma_v <= 0:
        raise MismatchError(f"sigma must be positive, got {sigma_v!r}")
    z = np.array([np.random.default_rng([int(seed), zlib.crc32(n.encode())]).standard_normal()
                  for n in names])
    rms = float(np.sqrt(np.mean(z ** 2)))
    if rms == 0.0:
        raise MismatchError("degenerate draw")
    return dict(zip(names, z * (sigma_v / rms)))


def alter_lines(draws: dict, groups: dict, prefix: str = "") -> str:
    """ngspice `alter` lines (for a .control block, before the analysis) that
    set every instance of each drawn logical device."""
    if not draws:
        raise MismatchError("no draws")
    lines = []
    for name, v in sorted(draws.items()):
        if name not in groups:
            raise MismatchError(f"drawn device {name} is not in the netlist")
        if not np.isfinite(v):
            raise MismatchError(f"{name}: delvtrand {v!r}")
        for inst in groups[name]:
            lines.append(f"alter n.{prefix}{inst} delvtrand={v:.6g}")
    return "\n".join(lines) + "\n"


def readback_lines(groups: dict, prefix: str = "") -> str:
    """`print` lines that write every instance's delvtrand to the log."""
    return "".join(f"print @n.{prefix}{inst}[delvtrand]\n"
                   for name in sorted(groups) for inst in groups[name])


_RB = re.compile(r"^@n\.(?P<path>[\w.]+)\[delvtrand\]\s*=\s*(?P<v>\S+)\s*$", re.M | re.I)


def read_back(log: str, groups: dict, prefix: str = "") -> dict:
    """{logical device: delvtrand (V)} as ngspice printed it. Every instance
    of every device must be printed, and the instances of one device must
    agree; anything else raises."""
    seen = {}
    for m in _RB.finditer(log):
        try:
            seen[m.group("path").lower()] = float(m.group("v"))
        except ValueError as exc:
            raise MismatchError(f"unparsable delvtrand {m.group('v')!r}") from exc
    out = {}
    for name, insts in groups.items():
        vals = []
        for inst in insts:
            key = f"{prefix}{inst}".lower()
            if key not in seen:
                raise MismatchError(f"no delvtrand read back for n.{key}")
            vals.append(seen[key])
        if max(vals) - min(vals) > 1e-9:
            raise MismatchError(f"{name}: its instances carry different offsets {vals}")
        out[name] = vals[0]
    return out


def check_applied(back: dict, draws: dict) -> dict:
    """BACK (read_back's {device: V}) against DRAWS ({device: V}, what was
    drawn): every drawn device must be read back with its own value
    (within 1 uV or 1e-6 of it); a missing or different one raises.
    Returns BACK."""
    for name, want in draws.items():
        if name not in back:
            raise MismatchError(f"{name}: drawn but not read back")
        got = back[name]
        if abs(got - want) > 1e-6 * max(1.0, abs(want)) + 1e-9:
            raise MismatchError(f"{name}: drew {want:.6g} V, ngspice holds {got:.6g} V")
    return back


def drawn_sigma_v(values) -> float:
    """rms of the offsets read back (the population mean is zero by
    construction, so the rms is the sigma drawn)."""
    a = np.asarray(list(values.values()) if isinstance(values, dict) else values, dtype=float)
    if a.size < 2 or not np.all(np.isfinite(a)):
        raise MismatchError("need two or more finite offsets")
    return float(np.sqrt(np.mean(a ** 2)))


def netlist_text(leaf_text: str, composites_dir: Path, names) -> str:
    """The leaf cells' text and the composites NAMES from COMPOSITES_DIR, for
    flatten()."""
    parts = [leaf_text]
    for n in names:
        p = Path(composites_dir) / f"{n}.sp"
        if not p.exists():
            raise MismatchError(f"missing composite {p}")
        parts.append(p.read_text())
    return "\n".join(parts)

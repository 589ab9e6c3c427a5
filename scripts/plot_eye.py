"""Eye diagram at the limiting amplifier's output from the lane run.

Reads the waveform that `python3 -m benches.lane` keeps in its run folder
(build/runs/lane/lane_<corner>_eye.npz: v(la_p) - v(la_n) over the compared
bits) and writes docs/img/eye_la.png (two UIs wide, ~100 dpi).

Run: python3 scripts/plot_eye.py [--corner tt] [--run build/runs/lane/lane_tt_eye.npz]
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

os.environ.setdefault("MPLBACKEND", "Agg")
import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.measure import eye  # noqa: E402


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--run", default=None)
    ap.add_argument("--out", default=str(ROOT / "docs" / "img" / "eye_la.png"))
    a = ap.parse_args(argv)
    path = Path(a.run) if a.run else ROOT / "build" / "runs" / "lane" / f"lane_{a.corner}_eye.npz"
    if not path.exists():
        raise SystemExit(f"plot_eye: no lane waveform at {path}: run python3 -m benches.lane first")
    z = np.load(path)
    t, v = z["t"], z["vla"]
    t0, ui, nbits = float(z["t0"]), float(z["ui"]), int(z["bits"])
    standins = str(z["standins"])
    e = eye(t, v, ui, t0, t_stop=t0 + nbits * ui)
    # fold two UIs centred on the best phase
    # centre: the middle of the open span (the plateau of a limited eye is flat)
    open_ph = e.phase_ui[e.opening_v > 0]
    near = open_ph[np.abs(open_ph - e.phase_ui[np.argmax(e.opening_v)]) < 0.5]
    tc = t0 + 0.5 * (near.min() + near.max()) * ui
    sel = (t >= t0) & (t <= t0 + nbits * ui)
    ph = ((t[sel] - tc) / ui + 1.0) % 2.0 - 1.0
    vv = v[sel] * 1e3
    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    cut = np.nonzero(np.abs(np.diff(ph)) > 1.0)[0] + 1
    for seg_t, seg_v in zip(np.split(ph, cut), np.split(vv, cut)):
        ax.plot(seg_t, seg_v, color="tab:blue", lw=0.5, alpha=0.35)
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlim(-1, 1)
    ax.set_xlabel("time from the eye centre (UI, 125 ps)")
    ax.set_ylabel("v(la_p) - v(la_n) (mV)")
    kind = "schematic" if not standins else "schematic + stand-ins"
    extra = f"stand-ins: {standins}; " if standins else ""
    ax.set_title(f"python3 -m benches.lane --corner {z['corner']}, {kind}, {nbits} bits\n"
                 f"{extra}inner eye {e.height_v * 1e3:.0f} mV, {e.width_ui:.2f} UI", fontsize=8)
    fig.tight_layout()
    fig.savefig(a.out, dpi=100)
    print(f"wrote {a.out}: height {e.height_v * 1e3:.1f} mV, width {e.width_ui:.3f} UI")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The margin scan's bathtub and its map over both DACs (model).

Reads the scan bench's map (margin_scan_<corner>.csv in its run folder:
os_code, cs_code, shift_ui, ber, errors; benches/scan.py write_map) and
draws, left, the estimated error ratio against the sampling-phase shift of
each offset-current DAC code at the offset-DAC code OS_CODE (the bathtub,
with the level of one error in the scan's bits a code), and right, log10 of
the error ratio over both DACs' codes. Codes with no lock point (shift
nan: the DAC's current is not cancelled on the characteristic) are left
out of both panels. Writes docs/img/bathtub.png unless
--out names another file. The title names the run (--run) and says that the
error ratios are the model's estimates; the shifts come from the
transistor scan (schematic).

Run: python3 scripts/plot_bathtub.py --csv PATH.csv --os-code N --bits B --run TEXT [--out PNG]
"""
from __future__ import annotations

import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

os.environ.setdefault("MPLBACKEND", "Agg")
import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ["os_code", "cs_code", "shift_ui", "ber", "errors"]


def read_map(path: Path) -> dict:
    """{'os': [...], 'cs': [...], 'shift': {cs: UI}, 'ber': 2-D array [os, cs]}
    from the scan's CSV. Raises SystemExit on a missing file, a wrong header,
    a garbled row or an incomplete grid."""
    if not path.exists():
        raise SystemExit(f"plot_bathtub: missing {path}")
    with path.open() as fh:
        rows = list(csv.reader(fh))
    if not rows or rows[0] != COLUMNS:
        raise SystemExit(f"plot_bathtub: {path}: header {rows[:1]}, expected {COLUMNS}")
    data, seen = [], set()
    for k, r in enumerate(rows[1:], start=2):
        if len(r) != len(COLUMNS):
            raise SystemExit(f"plot_bathtub: {path}:{k}: {len(r)} fields, "
                             f"expected {len(COLUMNS)}: {r}")
        try:
            os_c, cs_c = int(r[0]), int(r[1])
            sh, ber, err = float(r[2]), float(r[3]), float(r[4])
        except ValueError as exc:
            raise SystemExit(f"plot_bathtub: {path}:{k}: garbled row {r}") from exc
        # a shift of nan: a code with no lock point (the scan's loop slips there)
        if not ((np.isfinite(sh) or np.isnan(sh)) and 0 <= ber <= 1 and np.isfinite(err)
                and err >= 0):
            raise SystemExit(f"plot_bathtub: {path}:{k}: value out of range {r}")
        if (os_c, cs_c) in seen:
            raise SystemExit(f"plot_bathtub: {path}:{k}: os code {os_c}, cs code {cs_c} twice")
        seen.add((os_c, cs_c))
        data.append((os_c, cs_c, sh, ber))
    oss = sorted({d[0] for d in data})
    css = sorted({d[1] for d in data})
    if len(data) != len(oss) * len(css):
        raise SystemExit(f"plot_bathtub: {path}: {len(data)} rows, not a full "
                         f"{len(oss)} x {len(css)} grid")
    ber = np.full((len(oss), len(css)), np.nan)
    shift = {}
    for o, c_, sh, b in data:
        ber[oss.index(o), css.index(c_)] = b
        if c_ in shift and not (shift[c_] == sh or (np.isnan(shift[c_]) and np.isnan(sh))):
            raise SystemExit(f"plot_bathtub: {path}: cs code {c_} has two shifts")
        shift[c_] = sh
    return {"os": oss, "cs": css, "shift": shift, "ber": ber}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--csv", required=True, type=Path)
    ap.add_argument("--os-code", required=True, type=int)
    ap.add_argument("--bits", required=True, type=float)
    ap.add_argument("--run", required=True)
    ap.add_argument("--out", type=Path, default=ROOT / "docs" / "img" / "bathtub.png")
    a = ap.parse_args(argv)
    m = read_map(a.csv)
    if a.os_code not in m["os"]:
        raise SystemExit(f"plot_bathtub: os code {a.os_code} not in the map")
    floor = 1e-30
    x_all = np.array([m["shift"][c] for c in m["cs"]])
    held = np.isfinite(x_all)              # codes with a lock point
    x = x_all[held]
    y = np.maximum(m["ber"][m["os"].index(a.os_code)][held], floor)
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(10, 4))
    ax1.semilogy(x, y, "o-", ms=3)
    ax1.axhline(1.0 / a.bits, color="k", ls="--", lw=0.8,
                label=f"one error in {a.bits:.3g} bits")
    ax1.set_xlabel("sampling-phase shift of the cs code (UI, schematic scan)")
    ax1.set_ylabel("error ratio (model estimate)")
    ax1.set_ylim(floor, 1)
    ax1.set_title(f"bathtub at os code {a.os_code}")
    ax1.legend(loc="lower center", fontsize=8)
    ax1.grid(True, which="major", alpha=0.3)
    im = ax2.pcolormesh(x, m["os"], np.log10(np.maximum(m["ber"][:, held], floor)),
                        shading="nearest",
                        cmap="viridis", vmin=np.log10(floor), vmax=0)
    ax2.set_xlabel("sampling-phase shift (UI)")
    ax2.set_ylabel("offset-DAC code")
    ax2.set_title("log10 error ratio over both DACs")
    fig.colorbar(im, ax=ax2)
    fig.suptitle(f"margin scan (model error ratios, schematic phase per code): {a.run}",
                 fontsize=9)
    fig.tight_layout()
    a.out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(a.out, dpi=80)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Plot SDD21 of the channel: the Python model and its SPICE ladder.

Runs the channel bench's ac deck (ngspice ac on benches/channel_ladder.sp
between 50 ohm legs, the same deck as `python3 -m benches.channel`) and
draws its SDD21 in dB against the model's, to 16 GHz, marked at 4 GHz.
Writes docs/img/channel_loss.png. Run: MPLBACKEND=Agg python scripts/plot_channel.py
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from benches import channel as bench  # noqa: E402
from benches.common import ROOT, run_dir, system  # noqa: E402
from model import channel as chm  # noqa: E402

OUT = ROOT / "docs" / "img" / "channel_loss.png"
F_STOP_HZ = 16e9


def main() -> int:
    leg_ohm = float(system()["tx"]["leg_ohm"])
    f, s = bench.run_ac(subckt_text=bench.LADDER.read_text(), folder=run_dir("channel/plot"),
                        leg_ohm=leg_ohm, f_start_hz=bench.AC_F_START_HZ, f_stop_hz=F_STOP_HZ,
                        points_per_decade=bench.AC_POINTS_PER_DECADE)
    fm = np.linspace(10e6, F_STOP_HZ, 800)
    model_db = -chm.loss_db(s21=chm.sdd21(f_hz=fm))
    ladder_db = -chm.loss_db(s21=s)
    m4 = -float(chm.loss_db(s21=chm.sdd21(f_hz=np.array([bench.LOSS_F_HZ])))[0])
    l4 = -bench.loss_db_at(f_hz=f, s21=s, at_hz=bench.LOSS_F_HZ)

    fig, ax = plt.subplots(figsize=(6, 4))
    ax.plot(fm / 1e9, model_db, lw=2.0, label="model (RLGC, Python)")
    ax.plot(f / 1e9, ladder_db, "--", lw=1.5, label="SPICE ladder (ngspice ac)")
    ax.axvline(bench.LOSS_F_HZ / 1e9, color="0.6", lw=0.8)
    ax.plot([bench.LOSS_F_HZ / 1e9], [l4], "o", color="C1")
    ax.annotate(f"SDD21 at 4 GHz: model {m4:.2f} dB, ladder {l4:.2f} dB", (bench.LOSS_F_HZ / 1e9, l4),
                xytext=(5.0, l4 + 3.0), fontsize=8, arrowprops={"arrowstyle": "->", "lw": 0.6})
    ax.set_xlim(0, F_STOP_HZ / 1e9)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("SDD21 (dB)")
    ax.set_title("uslock channel model and its SPICE ladder: SDD21, 100 ohm ends\n"
                 "(python3 -m benches.channel ac deck, ngspice ac)", fontsize=9)
    ax.grid(True, lw=0.4)
    ax.legend(fontsize=8)
    fig.tight_layout()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(OUT, dpi=100)
    print(f"wrote {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

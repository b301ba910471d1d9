"""Power-up plot of the whole loop: generator of docs/powerup.png.

Reads the waveforms that the loop bench writes (clk.txt: time, v(clk), i(vsup); vctl.txt: time,
v(xdut.vctl)) in a run folder of `signoff sim signoff/rhotick.toml loop --corner typical`, and draws the
clock's frequency period by period and the ring's control voltage from the start of the supply ramp.

    python3 scripts/plot_powerup.py [RUN_FOLDER] [--out docs/powerup.png] [--label TEXT]

Needs matplotlib (not needed by CI; `python3 -m pip install matplotlib`).
"""

from __future__ import annotations

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import clock  # noqa: E402

DEFAULT_RUN = os.path.join(ROOT, "build", "signoff", "rhotick.sim.loop", "spec", "loop", "typical")


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", default=DEFAULT_RUN)
    parser.add_argument("--out", default=os.path.join(ROOT, "docs", "powerup.png"))
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--label", default="loop bench, typical corner (tt, 1.2 V, 27 C), schematic")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    record = clock.read_record(os.path.join(args.run, "clk.txt"))
    pers = clock.periods(clock.crossings(record.time, record.column("v(clk)"), args.vdd / 2))
    final = clock.frequency(pers, 20)
    vctl = clock.read_record(os.path.join(args.run, "vctl.txt"))

    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5), dpi=100)
    top.plot([1e6 * t for t, _ in pers], [1e-6 / p for _, p in pers], ".-", ms=2, lw=0.6)
    top.axhline(1e-6 * final * 1.02, color="grey", lw=0.5, ls="--")
    top.axhline(1e-6 * final * 0.98, color="grey", lw=0.5, ls="--")
    top.set_ylabel("clk frequency (MHz)")
    top.set_title(f"rhotick power-up: {args.label}\nlocked at {1e-6 * final:.4f} MHz; dashed: final within 2%",
                  fontsize=9)
    top.grid(alpha=0.3)
    bottom.plot([1e6 * t for t in vctl.time], vctl.column(vctl.names[1]), lw=0.8)
    bottom.set_ylabel("vctl (V)")
    bottom.set_xlabel("time from the start of the supply ramp (us)")
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

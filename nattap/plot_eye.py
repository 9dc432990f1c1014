"""Plot the DFE-corrected eye at the slicer input from a lane run folder.

    python3 -m nattap.plot_eye RUN_DIR OUT.png

RUN_DIR holds lane.raw and lane_summary.json as the lane bench leaves them (for example
build/signoff/nattap.sim.lane/spec/lane/tt). Each unit interval k of the compared span is drawn
as y(t) - h1 * (2 d(k-1) - 1) over [-0.5, +0.5] UI about its sampling instant, with the
applied h1; the figure names its run (transistor schematic, corner, bits).
"""
import json
import sys
from pathlib import Path

import numpy as np

from .prbs import prbs7
from .raw import read_raw

UI = 500e-12


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    if len(argv) != 2:
        raise SystemExit(__doc__)
    run, out = Path(argv[0]), Path(argv[1])
    s = json.loads((run / "lane_summary.json").read_text())
    r = read_raw(run / "lane.raw")
    t = r.time
    y = r.get("v(xlane.yp)") - r.get("v(xlane.yn)")
    bits = prbs7(s["n_sent"])
    h1 = s["h1_applied_v"]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=80)
    tau = np.linspace(-UI / 2, UI / 2, 101)
    for k in range(s["k1"], s["k2"]):
        e = np.interp(s["t_main_s"] + k * UI + tau, t, y) - h1 * (2.0 * bits[k - 1] - 1.0)
        ax.plot(tau / UI, e * 1e3, color="C0" if bits[k] else "C3", lw=0.6, alpha=0.6)
    ax.axvline(0, color="k", lw=0.5)
    ax.set_xlabel("time from the sampling instant (UI)")
    ax.set_ylabel("y - h1 d(k-1) (mV)")
    ax.set_title(f"DFE-corrected eye at the slicer input, transistor schematic, {s['corner']}\n"
                 f"{s['bits']} PRBS7 bits, height {s['eye'][0] * 1e3:.0f} mV, "
                 f"width {s['eye'][1]:.2f} UI", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

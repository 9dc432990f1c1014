"""Plot the DFE-corrected eye at the slicer input from a lane run folder: the transistors' beside
the AMI model's for the same bits, FIR and codes.

    python3 -m nattap.plot_eye RUN_DIR OUT.png [RUN_NAME]

RUN_DIR holds lane.raw, lane_summary.json and ami_wave.npz as the lane bench leaves them (for
example build/signoff/nattap.sim.lane/spec/lane/tt). Left: each compared unit interval k of the
transistor run drawn as y(t) - h1 (2 b(k-1) - 1) over [-0.5, +0.5] UI about its nominal sampling
instant, with the h1 the slicers apply. Right: the wave the AMI model's GetWave returns (already
DFE-corrected) over the same bits. Each panel names its source (the lane's transistors hold the
drawn slicer pair's extraction and the other blocks' schematics); the title names the corner, the
channel and the bits, and the footer the run (RUN_NAME, by default the folder).
"""
import json
import sys
from pathlib import Path

import numpy as np

from .raw import read_raw

UI = 500e-12


def _draw(ax, t, y, t0, bits, h1, title):
    tau = np.linspace(-UI / 2, UI / 2, 101)
    for k in range(1, len(bits)):
        e = np.interp(t0 + k * UI + tau, t, y) - h1 * (2.0 * bits[k - 1] - 1.0)
        ax.plot(tau / UI, e * 1e3, color="C0" if bits[k] else "C3", lw=0.6, alpha=0.5)
    ax.axvline(0, color="k", lw=0.5)
    ax.set_xlabel("time from the sampling instant (UI)")
    ax.set_title(title, fontsize=8)
    ax.grid(alpha=0.3)


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    run, out = Path(argv[0]), Path(argv[1])
    run_name = argv[2] if len(argv) == 3 else str(run)
    s = json.loads((run / "lane_summary.json").read_text())
    r = read_raw(run / "lane.raw")
    m = np.load(run / "ami_wave.npz")
    bits = np.asarray(s["bits_sent"])
    k1, k2 = s["k1"], s["k2"]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.6), dpi=80, sharey=True)
    y = r.get("v(xlane.yp)") - r.get("v(xlane.yn)")
    _draw(a1, r.time, y, s["t_main_s"] + (k1 - 1) * UI, bits[k1 - 1:k2], s["h1_applied_v"],
          f"transistors (extracted pair): height {s['eye'][0] * 1e3:.0f} mV, width {s['eye'][1]:.2f} UI")
    _draw(a2, m["t"], m["y"], float(m["t0"]), m["bits"], 0.0,
          f"AMI model (GetWave): height {s['ami_eye'][0] * 1e3:.0f} mV, "
          f"width {s['ami_eye'][1]:.2f} UI")
    a1.set_ylabel("y - h1 d(k-1) (mV)")
    channel = Path(s.get("channel", "channel/channel.sp")).name
    fig.suptitle(f"DFE-corrected eye at the slicer input, {s['corner']}, {channel}, {s['bits']} PRBS7 bits, "
                 f"CTLE code {s['choice']['code']}, FIR {tuple(s['choice']['fir'])}", fontsize=9)
    fig.text(0.99, 0.01, f"run: {run_name}", ha="right", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

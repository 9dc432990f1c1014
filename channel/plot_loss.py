#!/usr/bin/env python3
"""Plot of the channel models' SDD21, 10 MHz to 5 GHz: writes doc/channel_loss.png.

    python3 channel/plot_loss.py

A model figure: SDD21 of both generated netlists (the specification's 16 dB channel,
channel/channel.sp, and the second, 20 dB one, channel/channel_20db.sp), each computed from its
own element values by channel/gen_channel.py (equal to ngspice's .ac of the netlist: benches
channel_ac.sp and channel20_ac.sp), and of the distributed RLGC equations that each realises,
with the 1 GHz points marked.
"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gen_channel as gen  # noqa: E402

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc", "channel_loss.png")


def main():
    f = np.logspace(7, np.log10(5e9), 600)
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    lengths = []
    for i, (loss, fname) in enumerate(sorted(gen.LOSSES.items())):
        parts = gen.default_parts(gen.solve_backplane(loss))
        lengths.append(parts[2].length_in)
        real = -gen.loss_db(gen.s21_realised(f, parts))
        ideal = -gen.loss_db(gen.s21_ideal(f, parts))
        at1g = -gen.loss_db(gen.s21_realised(gen.F_SPEC, parts))[0]
        ax.semilogx(f / 1e9, real, lw=1.6, color=f"C{i}",
                    label=f"channel/{fname} ({parts[2].length_in:g} in backplane)")
        ax.semilogx(f / 1e9, ideal, "--", lw=0.9, color=f"C{i}",
                    label="distributed RLGC equations" if i == 0 else None)
        ax.plot([1.0], [at1g], "o", color="C3")
        ax.annotate(f"{at1g:.2f} dB at 1 GHz", (1.0, at1g), xytext=(0.05, at1g - 5 - 7 * i),
                    arrowprops=dict(arrowstyle="->", color="C3"), color="C3")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("SDD21 (dB)")
    ax.set_xlim(0.01, 5)
    ax.set_ylim(-70, 0)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(loc="lower left", fontsize=8)
    ax.set_title("nattap channel models: 3 + backplane + 3 in stripline, two connectors",
                 fontsize=9)
    fig.text(0.99, 0.01, "model figure: python3 channel/plot_loss.py", ha="right",
             fontsize=7, color="0.4")
    fig.tight_layout()
    fig.savefig(OUT)
    print(f"wrote {os.path.normpath(OUT)}")


if __name__ == "__main__":
    main()

"""The bathtub of the budget's choice: the error-rate estimate against the sampling phase."""
import numpy as np

from . import BudgetError

FLOOR_LOG10 = -40.0          # the plot's lower edge; rates below are drawn at it


def bathtub_png(choice, path, run="python3 -m budget", source="the model"):
    """Write a small PNG of log10 BER against the phase (UI from the chosen phase) at the chosen
    code and FIR. `run` and `source` are printed on the figure (the command that made it, and
    whether the figures come from the model, the schematic or a layout)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    ph = np.asarray(choice.bathtub_phase_s, dtype=float)
    lb = np.asarray(choice.bathtub_log10_ber, dtype=float)
    if ph.ndim != 1 or ph.shape != lb.shape or ph.size < 3 or not np.all(np.isfinite(lb)):
        raise BudgetError("the bathtub needs phases and log10 BER of one length, finite")
    ui = choice.ui_s
    x = (ph - choice.phase_s) / ui
    keep = np.abs(x) <= 0.75
    x, lb = x[keep], lb[keep]
    fig, ax = plt.subplots(figsize=(4.6, 3.0), dpi=100)
    ax.plot(x, np.maximum(lb, FLOOR_LOG10), color="tab:blue", lw=1.5)
    ax.axhline(-12, color="tab:red", lw=0.8, ls="--")
    ax.axvline(0, color="0.5", lw=0.8, ls=":")
    ax.set_ylim(FLOOR_LOG10, 0)
    ax.set_xlabel("sampling phase from the chosen one (UI)", fontsize=8)
    ax.set_ylabel("log10 BER (estimate)", fontsize=8)
    ax.tick_params(labelsize=7)
    f = choice.fir
    ax.set_title(f"{choice.corner}: code {choice.code}, FIR ({f[0] + 0:+.2f}, {f[1]:.2f}, {f[2] + 0:+.2f}); "
                 f"width {choice.width_ui:.3f} UI at 1e-12", fontsize=8)
    t = choice.terms
    fig.text(0.01, 0.01, f"{source}, peak distortion; noise {t['noise_sigma_v'] * 1e3:.2f} mV rms, "
             f"RJ {t['rj_ui']:.2f} UI, DJ {t['dj_ui'] + t['eo_ui']:.3f} UI, offset "
             f"{t['offset_v'] * 1e3:.0f} mV\n{run}", fontsize=5.5)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    fig.savefig(path)
    plt.close(fig)
    return path

# ----------------------------------------------------------------------------
# plot.py  phase noise by source at the output
# ----------------------------------------------------------------------------
import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from .noise import JITTER_HIGH, JITTER_LOW

LABELS = {
    "reference":     "reference (crystal profile)",
    "dividers":      "dividers and detector (kT/C estimate)",
    "pump":          "pump (.noise)",
    "filter":        "filter R1 (.noise)",
    "varactor_feed": "varactor feed resistors (.noise)",
    "oscillator":    "oscillator (impulse sensitivity)",
}


def plot(frequency, parts, loop, jitter, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    for name, values in parts.items():
        axes.semilogx(frequency, 10 * np.log10(values), linewidth=1.0, label=LABELS[name])
    axes.semilogx(frequency, 10 * np.log10(sum(parts.values())), color="black", linewidth=1.6,
                  label="total")
    axes.axvspan(JITTER_LOW, JITTER_HIGH, color="0.93", zorder=0)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-180, -60)
    axes.set_xlabel("offset from 5 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"hullclock phase noise by source, {loop.corner}, model estimate, "
                   f"{jitter * 1e12:.3f} ps rms", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

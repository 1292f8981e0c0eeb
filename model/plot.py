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
    "oscillator":    "oscillator (impulse sensitivity and tail upconversion)",
}

DETAILS = {
    "pump_white":              ("pump white part (x duty)", "pump", "--"),
    "pump_flicker":            ("pump 1/f part (x duty squared)", "pump", ":"),
    "oscillator_upconversion": ("oscillator tail upconversion (pushing)", "oscillator", "--"),
}


def plot(frequency, parts, details, loop, jitter, path, run=""):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    colours = {}
    for name, values in parts.items():
        line, = axes.semilogx(frequency, 10 * np.log10(values), linewidth=1.0, label=LABELS[name])
        colours[name] = line.get_color()

    # parts of a source, in its colour
    for name, values in details.items():
        label, source, style = DETAILS[name]
        axes.semilogx(frequency, 10 * np.log10(values), linewidth=0.8, linestyle=style,
                      color=colours[source], label=label)
    axes.semilogx(frequency, 10 * np.log10(sum(parts.values())), color="black", linewidth=1.6,
                  label="total")
    axes.axvspan(JITTER_LOW, JITTER_HIGH, color="0.93", zorder=0)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-180, -60)
    axes.set_xlabel("offset from 5 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    title = f"hullclock phase noise by source, {loop.corner}, model estimate, {jitter * 1e12:.3f} ps rms"
    if run:
        title += f"\n{run}"
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

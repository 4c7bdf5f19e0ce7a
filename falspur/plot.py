"""Plots for the docs: python3 -m falspur.plot [train|startup] FILE.dat OUT.png."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import waves
from .errors import MeasureError
from .pulses import measure_pulse, rising_edges


def plot(source, target):
    data = waves.read(source, ["v(trigsrc)", "vdiff"])
    t = data["time"]
    trigger = data["v(trigsrc)"]
    edges = rising_edges(t, trigger, np.max(trigger) / 2)
    if edges.size < 2:
        raise MeasureError(f"{source}: needs at least two rising trigger edges")

    # last pulse of the train
    edge = edges[-1]
    pulse = measure_pulse(t, data["vdiff"], edge)
    window = (t >= edge - 0.5e-9) & (t <= edge + 2.0e-9)
    shown = (t[window] - edge) * 1e9

    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    axis.plot(shown, data["vdiff"][window] * 1e3, color="tab:blue", label="v(PADP) - v(PADN)")
    scale = 1e3 * pulse.peak_mv / 1e3 / np.max(trigger)
    axis.plot(shown, trigger[window] * scale, color="tab:gray", linestyle="--", label="trigger, scaled")
    axis.set_xlabel("time after trigger edge (ns)")
    axis.set_ylabel("mV")
    axis.set_title(f"width {pulse.width_ps:.0f} ps, peak {pulse.peak_mv:.0f} mV", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_startup(source, target):
    data = waves.read(source, ["v(vext)", "v(vdd)", "v(rep)", "v(xdut.vp)"])
    t = data["time"] * 1e6

    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    axis.plot(t, data["v(vdd)"], color="tab:gray", label="VDD")
    axis.plot(t, data["v(xdut.vp)"], color="tab:blue", label="VP")
    axis.plot(t, data["v(vdd)"] - data["v(rep)"], color="tab:orange", label="replica swing")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_codes(table, target):
    """Width against trim code, one colour a corner: lines the model, squares the transistors."""
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    for corner, widths in table.items():
        codes = sorted(widths)
        line, = axis.plot(codes, [widths[code][1] for code in codes], marker="o", markersize=3,
                          label=corner)
        axis.plot(codes, [widths[code][0] for code in codes], marker="s", linestyle="none",
                  markersize=5, markerfacecolor="none", color=line.get_color())
    axis.axhspan(220, 280, color="tab:green", alpha=0.08)
    axis.axhline(250, color="tab:gray", linewidth=0.8)
    axis.set_title("lines: model, squares: extracted transistors", fontsize=9)
    axis.set_xlabel("trim code")
    axis.set_ylabel("width (ps)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_rate_record(table, target):
    """Width against trigger rate at each corner, transistors as points beside the model."""
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for index, (corner, entry) in enumerate(table.items()):
        color = f"C{index}"
        rates = sorted(entry["rates"])
        axis.semilogx(rates, [entry["rates"][rate][1][0] for rate in rates], color=color,
                      linewidth=1, label=f"{corner}, code {entry['code']}, model")
        axis.semilogx(rates, [entry["rates"][rate][0][0] for rate in rates], color=color,
                      marker="s", markersize=4, linestyle="none")
    axis.set_xlabel("trigger rate (MHz)")
    axis.set_ylabel("width (ps)")
    axis.set_title("lines: model, squares: extracted transistors", fontsize=9)
    axis.grid(alpha=0.3, which="both")

    # beside the axes, because inside it hid the highest-rate points
    axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1))
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_spectrum(frequency, level, lower, upper, target):
    """Line spectrum of the model's pulse train in dB, with the -10 dB band marked."""
    shown = frequency <= 6e9
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    axis.plot(frequency[shown] / 1e9, level[shown], color="tab:blue", linewidth=0.8)
    axis.axhline(-10, color="tab:gray", linestyle="--", linewidth=0.8)
    for edge in (lower, upper):
        axis.axvline(edge / 1e9, color="tab:red", linewidth=0.8)
    axis.set_title(f"-10 dB from {lower / 1e9:.2f} to {upper / 1e9:.2f} GHz", fontsize=10)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_ylim(-40, 3)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


PLOTS = {"train": plot, "startup": plot_startup}


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) != 3 or args[0] not in PLOTS:
        print("error: usage: python3 -m falspur.plot [train|startup] FILE.dat OUT.png", file=sys.stderr)
        return 1
    try:
        PLOTS[args[0]](*args[1:])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

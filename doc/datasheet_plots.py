from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# ss_hot and ss_cold nearly coincide in gain, so one of them is dashed
STYLES = {
    "tt": {"color": "#1f77b4"},
    "ss_hot": {"color": "#d62728"},
    "ss_cold": {"color": "#2ca02c", "linestyle": "--"},
    "ff_cold": {"color": "#9467bd"},
}
NAMES = {"gain": "datasheet_gain.png", "s11": "datasheet_s11.png", "startup": "datasheet_startup.png",
         "wake": "datasheet_wake.png"}
WAKE_EDGE_S = 2e-6
SIZE = (6.4, 4.2)
DPI = 100


def axes(xlabel, ylabel):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, linewidth=0.4, alpha=0.6)
    return figure, axis


def save(figure, axis, path):
    axis.legend(fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def frequency_plot(curves, column, ylabel, title, path):
    figure, axis = axes("frequency (GHz)", ylabel)
    axis.axvspan(2.40, 2.48, color="#cccccc", alpha=0.5, linewidth=0)
    for corner, curve in curves.items():
        axis.plot([value / 1e9 for value in curve["frequency"]], curve[column],
                  linewidth=1.2, **STYLES.get(corner, {}), label=corner)
    axis.set_title(title, fontsize=10)
    save(figure, axis, path)


def startup_plot(curves, path):
    figure, axis = axes("time (us)", "cascode current (mA)")
    for corner, curve in curves.items():
        axis.plot([value * 1e6 for value in curve["time"]], curve["ibias_ma"],
                  linewidth=1.2, **STYLES.get(corner, {}), label=corner)
    axis.axvline(10, color="#555555", linewidth=0.8, linestyle=":")
    axis.set_title("Cascode current from a 10 us supply ramp (dotted: end of ramp)", fontsize=10)
    save(figure, axis, path)


def wake_plot(curves, path):
    figure, panels = plt.subplots(3, 1, figsize=(SIZE[0], 6.6), dpi=DPI, sharex=True)
    signals = [("m1_ma", "M1 current (mA)"), ("vcas_v", "vcas (V)"), ("vbuf_v", "vbuf (V)")]
    for axis, (column, label) in zip(panels, signals):
        for corner, curve in curves.items():
            axis.plot([(value - WAKE_EDGE_S) * 1e6 for value in curve["time"]], curve[column],
                      linewidth=1.2, **STYLES.get(corner, {}), label=corner)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.4, alpha=0.6)
    panels[0].set_title("Wake-up from en rising at time 0, supply settled", fontsize=10)
    panels[-1].set_xlabel("time from en's rising edge (us)")
    panels[0].legend(fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def draw(curves, folder):
    folder = Path(folder)
    frequency_plot(curves["gain_curve"], "gain_db", "gain (dB)",
                   "Gain into the 250 fF mixer load", folder / NAMES["gain"])
    frequency_plot(curves["sparam_curve"], "s11_db", "S11 (dB)",
                   "S11, both ports at 50 ohm", folder / NAMES["s11"])
    startup_plot(curves["startup_wave"], folder / NAMES["startup"])
    wake_plot(curves["wake_wave"], folder / NAMES["wake"])

"""Generator of doc/steer_ss_cold.png (make steer-png) from the steer_wave bench's wrdata file.

Usage: python3 doc/plot_steer.py WAVE LOG PNG, with WAVE the bench's steer_wave.txt and LOG its
run.log, which prints the times of the make and the break (make_us, break_us).
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SIZE = (6.4, 7.0)
DPI = 100
STRIDE = 41


def read(path):
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise SystemExit(f"{path}: no data, or rows that do not match the header")
    data = np.array(rows, dtype=float)[::STRIDE]
    return {name: data[:, index] for index, name in enumerate(names)}


def times(path):
    text = Path(path).read_text(errors="replace")
    found = {}
    for name in ["make_us", "break_us"]:
        match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if not match:
            raise SystemExit(f"{path}: no figure {name}")
        found[name] = float(match.group(1))
    return found["make_us"], found["break_us"]


def draw(wave, path, make_us, break_us):
    figure, panels = plt.subplots(4, 1, figsize=SIZE, dpi=DPI, sharex=True)
    time = wave["t_us"]
    panels[0].plot(time, wave["m1_ma"], linewidth=1.2)
    panels[0].set_ylabel("M1 current\nat Ls (mA)")
    panels[1].plot(time, wave["vcas_v"] * 1e3, linewidth=1.2)
    panels[1].set_ylabel("vcas (mV)")
    panels[2].plot(time, wave["gout1_v"], linewidth=1.2, label="gout1 (A into the load)")
    panels[2].plot(time, wave["gdump1_v"], linewidth=1.2, linestyle="--", label="gdump1 (A into vdd)")
    panels[2].set_ylabel("group A's\nlines (V)")
    panels[2].legend(fontsize=8, frameon=False)
    tone = time >= break_us - 0.09
    panels[3].plot(time[tone], wave["out_mv"][tone], linewidth=1.2)
    panels[3].set_ylabel("output\namplitude (mV)")
    panels[3].set_xlabel("time (us)")
    for axis in panels:
        axis.axvline(make_us, color="#555555", linewidth=0.8, linestyle=":")
        axis.axvline(break_us, color="#555555", linewidth=0.8, linestyle=":")
        axis.grid(True, linewidth=0.4, alpha=0.6)
    panels[0].set_title("Code 3 to code 0 at ss_cold, made at the first dotted line, broken at the second",
                        fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    draw(read(sys.argv[1]), sys.argv[3], *times(sys.argv[2]))

# ------------------------------------------------------------------
# plot_eye.py  Eye at the RX pad from a lane run
# ------------------------------------------------------------------
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

UI = 833.333e-12


def read_table(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle)
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise SystemExit(f"{path}: not a wrdata table")
    return {name: rows[:, k] for k, name in enumerate(names)}


def main(wave_path, png_path, start, title):
    table = read_table(wave_path)
    time = table["time"]
    pad = table["v(xlane.pad_rx_v)"]

    keep = time >= start
    time, pad = time[keep], pad[keep]
    if len(time) < 1000:
        raise SystemExit(f"{wave_path}: too few samples after {start:g} s")

    # two UI a trace
    phase = np.mod(time - start, 2 * UI)
    breaks = np.flatnonzero(np.diff(phase) < 0) + 1

    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=80)
    for segment_time, segment_pad in zip(np.split(phase, breaks), np.split(pad, breaks)):
        axes.plot(segment_time * 1e12, segment_pad, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.set_xlim(0, 2 * UI * 1e12)
    axes.set_xlabel("Time (ps)")
    axes.set_ylabel("RX pad (V)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: plot_eye.py WAVE PNG START_SECONDS TITLE")
    main(sys.argv[1], sys.argv[2], float(sys.argv[3]), sys.argv[4])

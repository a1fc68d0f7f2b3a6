# ------------------------------------------------------------------
# plot_margin.py  Strobe margin scan against the model's bathtub
# ------------------------------------------------------------------
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

FLOOR = 1e-18                    # model rates below this are drawn on it
CLEAN = 1e-15                    # level at which an error-free lane point is drawn


def read_rows(path, width, numeric=None):
    rows = []
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SystemExit(f"{path}: {error.strerror}")
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != width:
                raise ValueError
            rows.append([float(field) for field in fields[:numeric or width]])
        except ValueError:
            raise SystemExit(f"{path}: line {number} is garbled: {line}")
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return np.array(rows)


def read_scan(path):
    """code, delay in UI from the trained code, errors and bits."""
    rows = read_rows(path, 6, numeric=5)
    return rows[:, 0].astype(int), rows[:, 2], rows[:, 3].astype(int), rows[:, 4].astype(int)


def read_bathtub(path):
    """delay in UI from the trained code and the model's error rate."""
    rows = read_rows(path, 3)
    return rows[:, 1] * 1e-12 / 833.333e-12, rows[:, 2]


def panel(axes, corner, scan_path, bathtub_path):
    codes, shift, errors, bits = read_scan(scan_path)
    model_shift, rate = read_bathtub(bathtub_path)
    keep = np.abs(model_shift) <= 0.8
    axes.semilogy(model_shift[keep], np.maximum(rate[keep], FLOOR), color="tab:blue",
                  linewidth=1.2, label="model BER")
    axes.axhline(1e-12, color="tab:blue", linestyle=":", linewidth=0.8)

    clean = errors == 0
    ratio = np.where(clean, CLEAN, errors / np.maximum(bits, 1))
    axes.plot(shift[clean], ratio[clean], "o", color="tab:green", markersize=5,
              label=f"lane, 0 errors in {bits[0]} bits (drawn at {CLEAN:.0e})")
    axes.plot(shift[~clean], ratio[~clean], "x", color="tab:red", markersize=6,
              label="lane, errors / bits")
    if clean.any():
        axes.axvspan(shift[clean].min(), shift[clean].max(), color="tab:green", alpha=0.12)
    axes.axvline(0.0, color="black", linewidth=0.8, label="trained code")

    axes.set_xlim(-0.75, 0.75)
    axes.set_ylim(FLOOR / 3, 1.0)
    axes.set_xlabel("strobe delay from trained code (UI)")
    axes.set_title(corner, fontsize=9)
    axes.grid(True, which="major", linewidth=0.3)


def main(png_path, pairs):
    if not pairs or len(pairs) % 3:
        raise SystemExit("usage: plot_margin.py OUT.png CORNER SCAN BATHTUB [CORNER SCAN BATHTUB ...]")
    count = len(pairs) // 3
    figure, axes = plt.subplots(1, count, figsize=(3.6 * count, 3.0), dpi=80, sharey=True, squeeze=False)
    for k in range(count):
        panel(axes[0][k], *pairs[3 * k:3 * k + 3])
    axes[0][0].set_ylabel("bit error rate")
    axes[0][0].legend(fontsize=6, loc="center")
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])

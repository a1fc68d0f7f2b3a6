#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_loss.py  Victim insertion loss of the interposer model
# ------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "channel", "interposer.spice")
OUTPUT = os.path.join(ROOT, "doc", "channel_loss.png")
MARKER = 600e6

# Far pads carry the plate plus the ESD share (ch_esd) as a plain capacitor.
DECK = """\
interposer loss sweep
.include {model}
xchannel na nv nb fa fv fb interposer_dq
vnv nv 0 dc 0 ac 1
vna na 0 0
vnb nb 0 0
cfa fa 0 {{ch_esd}}
cfv fv 0 {{ch_esd}}
cfb fb 0 {{ch_esd}}
.control
set num_threads=1
set wr_singlescale
ac dec 100 10meg 10g
wrdata {workdir}/sweep.txt v(fv)
ac lin 1 {marker} {marker}
wrdata {workdir}/marker.txt v(fv)
.endc
.end
"""


def simulate(workdir):
    deck = os.path.join(workdir, "loss.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(model=MODEL, workdir=workdir, marker=MARKER))
    result = subprocess.run(["ngspice", "-b", "-n", deck], cwd=workdir,
                            capture_output=True, text=True)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        sys.exit("ngspice failed:\n" + (result.stdout + result.stderr)[-2000:])
    sweep = np.loadtxt(os.path.join(workdir, "sweep.txt"), ndmin=2)
    marker = np.loadtxt(os.path.join(workdir, "marker.txt"), ndmin=2)
    return sweep, marker


def to_db(table):
    return 20 * np.log10(np.hypot(table[:, 1], table[:, 2]))


def main():
    with tempfile.TemporaryDirectory(prefix="channel_plot_") as workdir:
        sweep, marker = simulate(workdir)
    loss = to_db(sweep)
    marker_db = to_db(marker)[0]

    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    axes.semilogx(sweep[:, 0], loss, color="tab:blue", linewidth=1.4)
    axes.plot(MARKER, marker_db, "o", color="tab:red")
    axes.annotate(f"{marker_db:.2f} dB at 600 MHz", (MARKER, marker_db),
                  xytext=(-150, -30), textcoords="offset points", color="tab:red")
    axes.set_xlim(10e6, 10e9)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title("Interposer victim, 3 mm, 150 fF far pad", fontsize=10)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.6)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {os.path.relpath(OUTPUT, ROOT)}, {marker_db:.3f} dB at 600 MHz")


if __name__ == "__main__":
    main()

# ------------------------------------------------------------------
# plots.py: datasheet plots from bench run folders
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from gomlock import ngspice


# ---------------------------------------------------------------- VCO tuning curves

def tuning(folder, out, label):
    data = np.loadtxt(Path(folder) / "curves.txt", ndmin=2)
    figure, axis = plt.subplots(figsize=(6, 4))
    for code in range(1, data.shape[1]):
        # bands other than the lock band are measured at the window's ends and mid-rail only
        read = np.isfinite(data[:, code])
        axis.plot(data[read, 0], data[read, code] / 1e9, marker="o", markersize=3, label=f"band {code - 1}")
    axis.axhspan(2.34, 2.46, color="0.9", zorder=0)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"VCO tuning, {label}")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


# ---------------------------------------------------------------- lock transient

RUNS = {"settling":   ("settle.txt", "settle_phase_error.txt"),
        "transistor": ("transistor.txt", "phase_error.txt")}


def lock(folder, out, label, run="settling"):
    folder = Path(folder)
    waveform, trajectory = RUNS[run]
    table = ngspice.read_table(folder / waveform)
    errors = np.loadtxt(folder / trajectory, ndmin=2)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    time, vctrl = table["time"], table["v(vctrl)"]
    upper.plot(time * 1e6, vctrl, linewidth=0.5, color="0.75", label="vctrl")
    grid = np.arange(time[0], time[-1], 10e-12)
    mean = np.convolve(np.interp(grid, time, vctrl), np.ones(200) / 200, mode="same")
    upper.plot(grid[100:-100] * 1e6, mean[100:-100], linewidth=0.9, label="mean over 2 ns")
    upper.legend(fontsize=7)
    upper.set_ylabel("vctrl (V)")
    upper.set_title(f"Lock transient, {run} run, {label}")
    upper.grid(alpha=0.3)
    lower.plot(errors[:, 0] * 1e6, errors[:, 1] * 1e12, marker=".", linewidth=0.8)
    lower.axhline(50, color="0.6", linestyle="--")
    lower.axhline(-50, color="0.6", linestyle="--")
    lower.set_xlabel("time (us)")
    lower.set_ylabel("fb - ref at the PFD (ps)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["tuning", "lock"])
    parser.add_argument("folder")
    parser.add_argument("out")
    parser.add_argument("--label", default="")
    parser.add_argument("--run", choices=sorted(RUNS), default="settling")
    options = parser.parse_args()
    if options.kind == "lock":
        lock(options.folder, options.out, options.label, options.run)
    else:
        tuning(options.folder, options.out, options.label)


if __name__ == "__main__":
    sys.exit(main())

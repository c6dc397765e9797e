#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_lock.py: lock-transient plot of the two loop runs
# ----------------------------------------------------------------------------
# Usage: plot_lock.py RUN_FOLDER OUTPUT.png [TITLE]. The loop bench writes
# phase_error.csv and vctl.csv for the settling run, and the same files with a
# transistor_ prefix for the transistor run, into its run folder.

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUNS = (("", "Settling run (fitted ring and divider)"),
        ("transistor_", "Transistor run (every block)"))


def column_pairs(path):
    with open(path) as table:
        rows = list(csv.reader(table))[1:]
    if not rows:
        raise SystemExit(f"{path} holds no data")
    return [float(row[0]) for row in rows], [float(row[1]) for row in rows]


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUTPUT.png [TITLE]")
    run, output = Path(sys.argv[1]), Path(sys.argv[2])
    title = sys.argv[3] if len(sys.argv) > 3 else "Loop transient at tt, 6.0 GHz from 375 MHz (schematic)"
    runs = [(prefix, label) for prefix, label in RUNS if (run / f"{prefix}phase_error.csv").is_file()]
    if not runs:
        raise SystemExit(f"{run} holds no phase_error.csv")

    figure, axes = plt.subplots(2, len(runs), figsize=(6.4 * len(runs), 4.2), dpi=100, squeeze=False)
    for column, (prefix, label) in enumerate(runs):
        upper, lower = axes[0][column], axes[1][column]
        time_phase, phase = column_pairs(run / f"{prefix}phase_error.csv")
        time_vctl, vctl = column_pairs(run / f"{prefix}vctl.csv")
        upper.plot(time_phase, phase, ".-", markersize=3, linewidth=0.8)
        upper.axhline(0, color="0.6", linewidth=0.5)
        upper.set_ylabel("phase error (ps)")
        upper.set_title(label, fontsize=9)
        lower.plot(time_vctl, vctl, linewidth=0.5)
        lower.set_ylabel("vctl (V)")
        lower.set_xlabel("time (ns)")
        lower.sharex(upper)
        for axis in (upper, lower):
            axis.grid(True, linewidth=0.3)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()

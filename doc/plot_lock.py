#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_lock.py: lock-transient plot from a loop run
# ----------------------------------------------------------------------------
# Generates doc/lock_transient.png from phase_error.csv and vctl.csv, which
# benches/loop.py writes into its run folder.

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def column_pairs(path):
    with open(path) as table:
        rows = list(csv.reader(table))[1:]
    if not rows:
        raise SystemExit(f"{path} holds no data")
    return [float(row[0]) for row in rows], [float(row[1]) for row in rows]


def main():
    run, output = Path(sys.argv[1]), Path(sys.argv[2])
    time_phase, phase = column_pairs(run / "phase_error.csv")
    time_vctl, vctl = column_pairs(run / "vctl.csv")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, dpi=100)
    upper.plot(time_phase, phase, ".-", markersize=3, linewidth=0.8)
    upper.axhline(0, color="0.6", linewidth=0.5)
    upper.set_ylabel("phase error (ps)")
    upper.set_title(sys.argv[3] if len(sys.argv) > 3 else "Loop transient at tt, 6.0 GHz from 375 MHz (schematic)", fontsize=9)
    lower.plot(time_vctl, vctl, linewidth=0.5)
    lower.set_ylabel("vctl (V)")
    lower.set_xlabel("time (ns)")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()

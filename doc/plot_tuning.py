#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_tuning.py: ring tuning curves from a ring-bench run
# ----------------------------------------------------------------------------
# Generates doc/tuning_curves.png from tuning.csv, which benches/ring.py
# writes into its run folder.

import csv
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    source, output = sys.argv[1], sys.argv[2]
    corner = sys.argv[3] if len(sys.argv) > 3 else "tt"
    curves = defaultdict(dict)
    with open(source) as table:
        for row in csv.DictReader(table):
            # the coarse code-8 points only locate the bands, so they are left out
            if row["drive"] == "off" and int(row["code"]) != 8:
                curves[int(row["band"])][int(row["code"])] = float(row["f_ghz"])
    if not curves:
        raise SystemExit(f"{source} holds no data")

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for band, points in sorted(curves.items()):
        codes = sorted(points)
        axis.plot(codes, [points[code] for code in codes], ".-", linewidth=0.7, markersize=3)
    axis.axhspan(4.0, 6.0, color="0.9", zorder=0)
    axis.set_xlabel("DAC code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Ring tuning, bands that reach 4 to 6 GHz and range ends, {corner} (schematic)", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_step_check.py: settling run's first cycles at 2 ps against its step
# ----------------------------------------------------------------------------

import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import loop  # noqa: E402
from model import measure, spice  # noqa: E402

FINE_STEP = "2p"
CYCLES = 8


def edges(folder, vdd):
    wave = measure.read_wrdata(folder / "loop.txt", loop.SETTLING_SAVED)
    return (measure.crossings(wave["time"], wave["v(ref_clk)"], vdd / 2, "rise"),
            measure.crossings(wave["time"], wave["v(fb_clk)"], vdd / 2, "rise"))


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: loop_step_check.py LOOP_RUN_FOLDER VDD")
    run, vdd = Path(sys.argv[1]), float(sys.argv[2])
    settled = run / "settling"
    include = (settled / "loop.inc").read_text()
    match = re.search(r"^\.tran (\S+) (\S+)n 0 \S+ uic$", include, re.M)
    if not match:
        raise SystemExit(f"{settled / 'loop.inc'} has no .tran line")
    ref_edges, fb_edges = edges(settled, vdd)
    if ref_edges.size < CYCLES + 2:
        raise SystemExit(f"the settling run has {ref_edges.size} reference edges, {CYCLES + 2} needed")
    stop = ref_edges[CYCLES + 1] + 0.1e-9

    fine = run / "settling_fine"
    shutil.rmtree(fine, ignore_errors=True)
    lines = include.replace(match.group(0), f".tran {FINE_STEP} {stop * 1e9:.4f}n 0 {FINE_STEP} uic").splitlines()
    spice.run_deck("settling_fine", loop.SETTLING_DECK, fine, run / "header.spice", run / "cells.spice",
                   {"loop.inc": lines}, expect=["run_done"])
    fine_ref, fine_fb = edges(fine, vdd)

    # edges of both runs up to the fine run's end, paired in order
    count = min(fine_fb[fine_fb < stop - 0.05e-9].size, fb_edges.size)
    difference = np.abs(fine_fb[:count] - fb_edges[:count])
    times, errors = measure.phase_errors(ref_edges[ref_edges < stop - 0.05e-9], fb_edges)
    _, fine_errors = measure.phase_errors(fine_ref[fine_ref < stop - 0.05e-9], fine_fb)
    size = min(errors.size, fine_errors.size)
    print(f"step_check_large_step = {float(match.group(1).rstrip('p'))}")
    print(f"step_check_fb_edges = {count}")
    print(f"step_check_fb_edge_ps = {1e12 * float(difference.max()):.4f}")
    print(f"step_check_phase_error_ps = {1e12 * float(np.max(np.abs(errors[:size] - fine_errors[:size]))):.4f}")


if __name__ == "__main__":
    main()

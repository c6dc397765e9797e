#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring_mismatch.py: band overlap and DAC steps over mismatch seeds
# ----------------------------------------------------------------------------

import argparse
import json
import os
import resource
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import dcmismatch, mismatch, spice, steps, tuning, zmodel  # noqa: E402

TARGET_LOW_HZ = 4.0e9
TARGET_HIGH_HZ = 6.0e9
FITS = ROOT / "tests" / "cases"
SUMMARY = "ring_mismatch.json"
CORNERS = ("tt", "ss", "ff")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Figures of one seed
# ----------------------------------------------------------------------------

def seed_figures(bands, codes, slope, offset, nominal_code_step):
    """Least overlap (%) over the bands that touch 4 to 6 GHz, and the DAC steps in LSB."""
    rate = {key: offset + slope * current for key, current in bands.items()}
    low = {band: value for (band, code), value in rate.items() if code == 0}
    high = {band: value for (band, code), value in rate.items() if code == 15}
    overlaps = tuning.band_overlaps(low, high, TARGET_LOW_HZ, TARGET_HIGH_HZ)
    relative = steps.relative_steps(codes, nominal_code_step)
    return {
        "overlap_pct": min(overlaps.values()),
        "overlap_band": min(overlaps, key=overlaps.get),
        "largest_step_lsb": float(relative.max()),
        "smallest_step_lsb": float(relative.min()),
        "carry_step_lsb": float(relative[7]),
    }


def corner_figures(per_seed):
    """Worst of each figure over the seeds, by the mismatch rule."""
    column = lambda name: [item[name] for item in per_seed]
    return {
        "overlap_worst_pct": steps.worst_of(column("overlap_pct"), "low"),
        "step_largest_lsb": steps.worst_of(column("largest_step_lsb"), "high"),
        "step_smallest_lsb": steps.worst_of(column("smallest_step_lsb"), "low"),
        "carry_largest_lsb": steps.worst_of(column("carry_step_lsb"), "high"),
        "carry_smallest_lsb": steps.worst_of(column("carry_step_lsb"), "low"),
    }


# ----------------------------------------------------------------------------
# One corner through signoff sim
# ----------------------------------------------------------------------------

def sweep_bands(fit):
    """Every band. A seed can move the control current by about 30 %, and at ff
    seed 7 left a sweep of the bands near 4 to 6 GHz on the fit with no pair
    in the range."""
    return list(range(zmodel.BANDS))


def run_corner():
    header, netlist, workdir = spice.environment()
    corner = os.environ.get("SIGNOFF_CORNER") or Path(header).read_text().split("\n", 1)[0].lstrip("* ").strip()
    started = clock.monotonic()
    fit = zmodel.RingFit.load(FITS / f"fit_{corner}.json")
    dac_band = fit.band_for(TARGET_HIGH_HZ)
    swept = sweep_bands(fit)

    # nominal currents and the line that turns them into Hz
    bands, codes = dcmismatch.ring_currents(netlist, workdir, header, None, swept, dac_band, "nominal")
    keys = sorted(bands)
    slope, offset = steps.current_to_hz([bands[key] for key in keys], [fit.frequency(*key) for key in keys])
    nominal_code_step = steps.nominal_step(codes)

    per_seed = []
    for seed in dcmismatch.SEEDS:
        seed_bands, seed_codes = dcmismatch.ring_currents(netlist, workdir, header, seed, swept, dac_band,
                                                          f"seed_{seed:02d}")
        per_seed.append({"seed": seed, **seed_figures(seed_bands, seed_codes, slope, offset, nominal_code_step)})

    result = corner_figures(per_seed)
    result.update({
        "dac_band": dac_band,
        "bands_swept": f"{swept[0]} to {swept[-1]}",
        "nominal_step_mhz": nominal_code_step * slope / 1e6,
        "nominal_overlap_pct": seed_figures(bands, codes, slope, offset, nominal_code_step)["overlap_pct"],
        "seeds": len(per_seed),
        "cpu_s": children_cpu(),
        "wall_s": clock.monotonic() - started,
    })
    summary = {"corner": corner, "sigma_vt_v": mismatch.SIGMA_VT, "figures": result, "per_seed": per_seed,
               "date": clock.strftime("%Y-%m-%d", clock.gmtime())}
    (Path(workdir) / SUMMARY).write_text(json.dumps(summary, indent=2) + "\n")
    print(f"mismatch sigma {mismatch.SIGMA_VT * 1e3:g} mV times sqrt(nfin), seeds {dcmismatch.SEEDS[0]} to "
          f"{dcmismatch.SEEDS[-1]}, DC operating points of the stopped ring turned into Hz by the nominal "
          f"line through the committed fit of {corner}")
    for name, value in result.items():
        if isinstance(value, str):
            print(f"{name}: {value}")
        else:
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


# ----------------------------------------------------------------------------
# The record in doc/
# ----------------------------------------------------------------------------

ROWS = (
    ("overlap_worst_pct", "Least band overlap over 4 to 6 GHz, worst of seeds (%)", "{:.1f}"),
    ("nominal_overlap_pct", "Least band overlap without mismatch, same method (%)", "{:.1f}"),
    ("carry_largest_lsb", "7-to-8 step, largest (LSB)", "{:.3f}"),
    ("carry_smallest_lsb", "7-to-8 step, smallest (LSB)", "{:.3f}"),
    ("step_largest_lsb", "Largest code step of the 15 (LSB)", "{:.3f}"),
    ("step_smallest_lsb", "Smallest code step of the 15 (LSB)", "{:.3f}"),
    ("nominal_step_mhz", "Nominal code step (MHz)", "{:.1f}"),
    ("dac_band", "Band of the code steps, nearest 6 GHz", "{}"),
    ("cpu_s", "CPU time of the run (s)", "{:.0f}"),
)


def report(folders, output):
    summaries = []
    for folder in folders:
        path = Path(folder) / SUMMARY
        if not path.is_file():
            raise SystemExit(f"no {SUMMARY} in {folder}: the corner did not run")
        summaries.append(json.loads(path.read_text()))
    corners = [item["corner"] for item in summaries]
    dates = sorted({item["date"] for item in summaries})
    lines = [
        ".. " + "-" * 75,
        ".. ring_mismatch.rst: band overlap and DAC steps over mismatch seeds",
        ".. " + "-" * 75,
        "",
        ".. Generated by benches/ring_mismatch.py through make ring-mismatch.",
        "",
        "=" * 33,
        "Ring and DAC mismatch",
        "=" * 33,
        "",
        "1. Method",
        "=" * 9,
        "",
        "Every device of the bias block, the DAC and the ring takes its own",
        f"threshold shift from a seeded normal draw of {summaries[0]['sigma_vt_v'] * 1e3:g} mV over the square",
        f"root of its fins, for seeds {dcmismatch.SEEDS[0]} to {dcmismatch.SEEDS[-1]}, the same seeds at every corner.",
        "The ring is stopped, and DC operating points give the current of its",
        "sum diode at codes 0 and 15 of the bands swept and at every code of the band",
        "nearest 6 GHz. The currents become rates through a line fitted to the",
        "nominal currents against the committed ring fit of the same corner, so",
        "the figures are schematic DC results turned into Hz by the measured",
        "nominal tuning, and no transient runs per seed. The starvers' own",
        "mismatch scales every band of a seed alike and is not seen here.",
        "",
        "A figure is the worse of the worst seed and the mean plus or minus",
        "three sigma over the seeds. Steps are in units of the nominal code step.",
        "",
        "2. Results",
        "=" * 10,
        "",
        "The figures below come from the ``ring_mismatch`` bench, run by",
        "``signoff sim signoff/ustrel.toml ring_mismatch --corner CORNER`` at",
        "each corner (``make ring-mismatch`` runs the three in turn), on the",
        f"schematic on {', '.join(dates)}. A negative overlap is a gap between",
        "bands, and a negative step a code step that reverses.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 52 16 16 16",
        "",
        "   * - Figure",
    ]
    lines += [f"     - {corner}" for corner in corners]
    for key, label, form in ROWS:
        lines.append(f"   * - {label}")
        lines += [f"     - {form.format(item['figures'][key])}" for item in summaries]
    # Runs before the bench swept every band read only those within 0.2 GHz of 4 to 6 GHz on the fit
    lines.append("   * - Bands swept")
    lines += [f"     - {item['figures'].get('bands_swept', 'near 4 to 6 GHz')}" for item in summaries]
    lines.append("")
    Path(output).write_text("\n".join(lines))


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", nargs="+", metavar="FOLDER", help="corner folders to record")
    parser.add_argument("--output", default=str(ROOT / "doc" / "ring_mismatch.rst"))
    options = parser.parse_args(arguments)
    if options.report:
        report(options.report, options.output)
    else:
        run_corner()


if __name__ == "__main__":
    main()

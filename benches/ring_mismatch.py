#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring_mismatch.py: band overlap and range ends over mismatch seeds
# ----------------------------------------------------------------------------

import argparse
import importlib.util
import json
import os
import resource
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import dcmismatch, mismatch, spice, steps, tuning  # noqa: E402
from model.measure import MeasureError  # noqa: E402

TARGET_LOW_HZ = 4.0e9
TARGET_HIGH_HZ = 6.0e9
BANDS = 32
SUMMARY = "ring_mismatch.json"
RANGE_LOW = (0, 1)
RANGE_HIGH = (31, 14)
# Rising bands and both code ends, so the quadratic spans the whole current range.
# At ff band 24 code 15 stopped with timestep too small in the bias block's bypass
# gate, so a run that stops is replaced by the spare.
CALIBRATION = ((0, 0), (8, 15), (16, 0), (24, 15), (31, 14))
SPARE = (20, 0)
RESIDUAL_LIMIT = 0.02


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def sweep_settings():
    """Every band at codes 0 and 15, then the two range ends."""
    return ([(band, tuning.CODE_LOW) for band in range(BANDS)] + [(band, tuning.CODE_HIGH) for band in range(BANDS)]
            + [RANGE_LOW, RANGE_HIGH])


# ----------------------------------------------------------------------------
# Current to rate
# ----------------------------------------------------------------------------

def rate_line(currents, rates):
    """Quadratic of rate (Hz) against control current (A) through the calibration points.

    Fails when a point lies more than RESIDUAL_LIMIT of its rate off the curve.
    """
    current = np.asarray(currents, dtype=float)
    rate = np.asarray(rates, dtype=float)
    if current.shape != rate.shape or current.size < 4:
        raise MeasureError("the rate line needs at least four calibration points")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(rate))) or np.any(rate <= 0):
        raise MeasureError("a calibration point is not a finite positive rate")
    if np.any(np.diff(current[np.argsort(rate)]) <= 0):
        raise MeasureError("the calibration rates do not rise with the control current")
    coefficients = np.polyfit(current, rate, 2)
    residual = float(np.max(np.abs(np.polyval(coefficients, current) / rate - 1)))
    if residual > RESIDUAL_LIMIT:
        raise MeasureError(f"the calibration points lie {100 * residual:.1f} % off their quadratic")
    return (lambda value: float(np.polyval(coefficients, value))), residual


# ----------------------------------------------------------------------------
# Figures of one seed and of the corner
# ----------------------------------------------------------------------------

def seed_figures(currents, to_hz, nominal, reach_band):
    """Least overlap (%), range ends (GHz), and reach and current at reach_band against nominal."""
    missing = [key for key in sweep_settings() if key not in currents]
    if missing:
        raise MeasureError(f"no current at band {missing[0][0]} code {missing[0][1]}")
    low = {band: to_hz(currents[band, tuning.CODE_LOW]) for band in range(BANDS)}
    high = {band: to_hz(currents[band, tuning.CODE_HIGH]) for band in range(BANDS)}
    overlaps = tuning.band_overlaps(low, high, TARGET_LOW_HZ, TARGET_HIGH_HZ)
    reach = lambda table: table[reach_band, tuning.CODE_HIGH] - table[reach_band, tuning.CODE_LOW]
    middle = lambda table: 0.5 * (table[reach_band, tuning.CODE_HIGH] + table[reach_band, tuning.CODE_LOW])
    return {
        "overlap_pct": min(overlaps.values()),
        "overlap_band": min(overlaps, key=overlaps.get),
        "f_low_ghz": to_hz(currents[RANGE_LOW]) / 1e9,
        "f_high_ghz": to_hz(currents[RANGE_HIGH]) / 1e9,
        "reach_ratio": reach(currents) / reach(nominal),
        "current_ratio": middle(currents) / middle(nominal),
    }


def corner_figures(per_seed):
    """Worst of each figure over the seeds: overlap and reach by the mismatch rule, range ends at every seed."""
    column = lambda name: [item[name] for item in per_seed]
    currents = np.asarray(column("current_ratio"), dtype=float)
    return {
        "overlap_pct": steps.worst_of(column("overlap_pct"), "low"),
        "overlap_worst_seed_pct": float(min(column("overlap_pct"))),
        "f_low_ghz": float(max(column("f_low_ghz"))),
        "f_high_ghz": float(min(column("f_high_ghz"))),
        "reach_low_ratio": steps.worst_of(column("reach_ratio"), "low"),
        "reach_high_ratio": steps.worst_of(column("reach_ratio"), "high"),
        "current_sigma_pct": 100 * float(np.std(currents, ddof=1)),
        "current_low_ratio": float(currents.min()),
        "current_high_ratio": float(currents.max()),
    }


def reach_band_of(nominal, to_hz):
    """The band whose mid-code rate lies nearest 6 GHz without mismatch."""
    middle = lambda band: 0.5 * (to_hz(nominal[band, tuning.CODE_LOW]) + to_hz(nominal[band, tuning.CODE_HIGH]))
    return min(range(BANDS), key=lambda band: abs(middle(band) - TARGET_HIGH_HZ))


# ----------------------------------------------------------------------------
# One corner through signoff sim
# ----------------------------------------------------------------------------

def ring_bench():
    spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def calibrate(header, netlist, workdir, vdd):
    """Settings and rates (Hz) of the nominal ring at the calibration settings, each run in transient."""
    ring = ring_bench()
    bench = ring.Bench(header, netlist, Path(workdir) / "calibration", vdd)
    settings, rates, spare = [], [], [SPARE]
    for band, code in CALIBRATION:
        try:
            rates.append(bench.rate(band, code) * 1e9)
            settings.append((band, code))
        except spice.SpiceError:
            if not spare or (band, code) in (CALIBRATION[0], CALIBRATION[-1]):
                raise
            # The run's own log stays in its folder. Its text is not echoed because
            # signoff reads a printed solver message as a failed bench.
            replaced = (band, code)
            band, code = spare.pop()
            print(f"calibration run {len(bench.runs) + 1} at band {replaced[0]} code {replaced[1]} replaced by "
                  f"band {band} code {code}", file=sys.stderr)
            rates.append(bench.rate(band, code) * 1e9)
            settings.append((band, code))
    order = np.argsort(rates)
    return [settings[index] for index in order], [rates[index] for index in order], bench.runs


def run_corner():
    header, netlist, workdir = spice.environment()
    corner = os.environ.get("SIGNOFF_CORNER") or Path(header).read_text().split("\n", 1)[0].lstrip("* ").strip()
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = clock.monotonic()
    settings = sweep_settings()

    # nominal currents and the quadratic that turns them into Hz
    nominal = dcmismatch.ring_currents(netlist, workdir, header, None, settings, "nominal")
    calibrated, rates, runs = calibrate(header, netlist, workdir, vdd)
    to_hz, residual = rate_line([nominal[key] for key in calibrated], rates)
    reach_band = reach_band_of(nominal, to_hz)

    per_seed = []
    for seed in dcmismatch.SEEDS:
        currents = dcmismatch.ring_currents(netlist, workdir, header, seed, settings, f"seed_{seed:02d}")
        per_seed.append({"seed": seed, **seed_figures(currents, to_hz, nominal, reach_band)})

    without = seed_figures(nominal, to_hz, nominal, reach_band)
    result = corner_figures(per_seed)
    result.update({
        "nominal_overlap_pct": without["overlap_pct"],
        "nominal_f_low_ghz": without["f_low_ghz"],
        "nominal_f_high_ghz": without["f_high_ghz"],
        "calibration_residual_pct": 100 * residual,
        "calibration_points": len(calibrated),
        "reach_band": reach_band,
        "seeds": len(per_seed),
        "cpu_s": children_cpu(),
        "wall_s": clock.monotonic() - started,
    })
    calibration = [{"band": item["band"], "code": item["code"], "f_ghz": item["f_ghz"],
                    "current_ua": 1e6 * nominal[item["band"], item["code"]]} for item in runs]
    summary = {"corner": corner, "sigma_vt_v": mismatch.SIGMA_VT, "seeds": list(dcmismatch.SEEDS),
               "figures": result, "per_seed": per_seed,
               "calibration": calibration, "date": clock.strftime("%Y-%m-%d", clock.gmtime())}
    (Path(workdir) / SUMMARY).write_text(json.dumps(summary, indent=2) + "\n")
    print(f"mismatch sigma {mismatch.SIGMA_VT * 1e3:g} mV over sqrt(nfin), seeds "
          f"{mismatch.describe(dcmismatch.SEEDS)}, DC operating points of the stopped ring turned into Hz by a quadratic "
          f"through {len(CALIBRATION)} nominal transient runs at {corner}")
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


# ----------------------------------------------------------------------------
# The record in doc/
# ----------------------------------------------------------------------------

ROWS = (
    ("overlap_pct", "Least band overlap over 4 to 6 GHz, worse of worst seed and mean less 3 sigma (%)", "{:.1f}"),
    ("overlap_worst_seed_pct", "Least band overlap, worst seed (%)", "{:.1f}"),
    ("nominal_overlap_pct", "Least band overlap without mismatch, same method (%)", "{:.1f}"),
    ("f_low_ghz", "Band 0 code 1, highest seed (GHz)", "{:.3f}"),
    ("nominal_f_low_ghz", "Band 0 code 1 without mismatch (GHz)", "{:.3f}"),
    ("f_high_ghz", "Band 31 code 14, lowest seed (GHz)", "{:.3f}"),
    ("nominal_f_high_ghz", "Band 31 code 14 without mismatch (GHz)", "{:.3f}"),
    ("reach_low_ratio", "DAC reach in control current, low side, of nominal", "{:.3f}"),
    ("reach_high_ratio", "DAC reach in control current, high side, of nominal", "{:.3f}"),
    ("current_sigma_pct", "Control current at mid-code, one sigma (%)", "{:.1f}"),
    ("current_low_ratio", "Control current, lowest seed, of nominal", "{:.3f}"),
    ("current_high_ratio", "Control current, highest seed, of nominal", "{:.3f}"),
    ("reach_band", "Band of the reach and current figures", "{}"),
    ("calibration_residual_pct", "Largest calibration point off the quadratic (%)", "{:.2f}"),
    ("cpu_s", "CPU time of the run (s)", "{:.0f}"),
)


def report(folders, output):
    summaries = []
    for folder in folders:
        path = Path(folder) / SUMMARY
        if not path.is_file():
            raise SystemExit(f"no {SUMMARY} in {folder}: the corner did not run")
        summaries.append(json.loads(path.read_text()))
    for item in summaries:
        missing = [key for key, _, _ in ROWS if key not in item.get("figures", {})]
        if missing:
            raise SystemExit(f"{item.get('corner', 'a corner')} has no figure {missing[0]}: rerun the bench")
    corners = [item["corner"] for item in summaries]
    dates = sorted({item["date"] for item in summaries})
    lines = [
        ".. " + "-" * 75,
        ".. ring_mismatch.rst: band overlap and range ends over mismatch seeds",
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
        f"root of its fins, for seeds {mismatch.describe(summaries[0]['seeds'])}, the same seeds at every corner.",
        "The ring is stopped, and DC operating points give the current of its",
        "sum diode at codes 0 and 15 of every band and at the two range ends",
        "(band 0 code 1, band 31 code 14). The currents become rates through a",
        f"quadratic fitted to {len(CALIBRATION)} transient runs of the nominal ring at the same",
        "corner, from band 0 to band 31, so the figures are schematic DC results",
        "turned into Hz by the measured nominal tuning. The starvers' own",
        "mismatch scales every band of a seed alike and is not seen here.",
        "",
        "The overlap and the reach are the worse of the worst seed and the mean",
        "less (or plus) three sigma over the seeds. The range ends are the worst",
        "seed. The reach and current ratios are taken at the band whose",
        "mid-code rate lies nearest 6 GHz without mismatch.",
        "",
        "2. Results",
        "=" * 10,
        "",
        "The figures below come from the ``ring_mismatch`` bench, run by",
        "``signoff sim signoff/ustrel.toml ring_mismatch --corner CORNER`` at",
        "each corner (``make ring-mismatch`` runs the three in turn), on the",
        f"schematic on {', '.join(dates)}. A negative overlap is a gap between bands.",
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

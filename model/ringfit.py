# ----------------------------------------------------------------------------
# ringfit.py: band curves and kicks fitted to ring tuning tables
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.zmodel import BANDS, GAIN_STEPS, ModelError, RingFit  # noqa: E402

COLUMNS = ("band", "code", "drive", "f_ghz", "creep_mhz_per_ns", "vctl_v")
DRIVES = ("off", "idle", "up", "down")
KV_TARGET_HZ = 6e9


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def read_table(path):
    """Rows of a ring tuning table as dicts with band, code, drive, f_hz and vctl_v."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if tuple(reader.fieldnames or ()) != COLUMNS:
                raise ModelError(f"{path}: columns {reader.fieldnames} are not {list(COLUMNS)}")
            rows = [_row(line, path, number) for number, line in enumerate(reader, start=2)]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    if not rows:
        raise ModelError(f"{path} holds no settings")
    return rows


def _row(line, path, number):
    try:
        row = {"band": int(line["band"]), "code": int(line["code"]), "drive": line["drive"],
               "f_hz": 1e9 * float(line["f_ghz"]), "vctl_v": float(line["vctl_v"])}
    except (TypeError, ValueError):
        raise ModelError(f"{path} line {number} is garbled: {line}") from None
    if not (0 <= row["band"] < BANDS and 0 <= row["code"] <= 15 and row["drive"] in DRIVES
            and math.isfinite(row["f_hz"]) and row["f_hz"] > 0 and math.isfinite(row["vctl_v"])):
        raise ModelError(f"{path} line {number} is out of range: {line}")
    return row


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def fit_rows(rows, corner, kick_gain, control_tau_s=0.0):
    """RingFit from measured settings.

    Bands measured at two codes or more get their own line (a parabola from three
    codes). The slope of the other bands follows a line through the measured slopes,
    and their base a polynomial in band through every measured setting.
    """
    if kick_gain not in GAIN_STEPS:
        raise ModelError(f"kick gain {kick_gain} is not one of {GAIN_STEPS}")
    plain = defaultdict(dict)
    for row in rows:
        if row["drive"] == "off":
            plain[row["band"]][row["code"]] = row
    lines = {}
    for band, points in plain.items():
        if len(points) >= 2:
            codes = np.array(sorted(points), dtype=float)
            rates = np.array([points[code]["f_hz"] for code in sorted(points)])
            degree = 2 if len(points) >= 3 else 1
            coefficients = np.polyfit(codes, rates, degree)[::-1]
            lines[band] = (coefficients[0], coefficients[1], coefficients[2] if degree == 2 else 0.0)
    if not lines:
        raise ModelError("no band is measured at two codes, so no slope")

    measured = sorted(lines)
    if len(measured) >= 2:
        slope_line = np.poly1d(np.polyfit(measured, [lines[band][1] for band in measured], 1))
    else:
        slope_line = np.poly1d([lines[measured[0]][1]])
    slope = [lines[band][1] if band in lines else float(slope_line(band)) for band in range(BANDS)]
    curve = [lines[band][2] if band in lines else 0.0 for band in range(BANDS)]

    # base of every band from every plain setting
    bands, bases = [], []
    for band, points in plain.items():
        for code, row in points.items():
            bands.append(band)
            bases.append(row["f_hz"] - slope[band] * code - curve[band] * code ** 2)
    distinct = len(set(bands))
    base_line = np.poly1d(np.polyfit(bands, bases, min(3, distinct - 1)))
    base = [lines[band][0] if band in lines else float(base_line(band)) for band in range(BANDS)]
    if any(later <= earlier for earlier, later in zip(base, base[1:])):
        raise ModelError("the fitted bands do not rise with the band code")

    return RingFit(corner=corner, base_hz=base, slope_hz=slope, curve_hz=curve,
                   kv_hz_per_v=kv_near(plain, lines, KV_TARGET_HZ),
                   kick_up_hz=kick(rows, "up") / kick_gain, kick_down_hz=kick(rows, "down") / kick_gain,
                   control_tau_s=control_tau_s)


def kv_near(plain, lines, target_hz):
    """Rate gained per volt of vctl between the lowest and highest codes of the band nearest target_hz."""
    band = min(lines, key=lambda item: abs(lines[item][0] + 7.5 * lines[item][1] - target_hz))
    points = plain[band]
    low, high = points[min(points)], points[max(points)]
    if high["vctl_v"] <= low["vctl_v"]:
        raise ModelError(f"band {band}: vctl does not rise with the code")
    return (high["f_hz"] - low["f_hz"]) / (high["vctl_v"] - low["vctl_v"])


def kick(rows, drive):
    """Mean rate change of the proportional drive against the idle path, positive when right."""
    idle = {(row["band"], row["code"]): row["f_hz"] for row in rows if row["drive"] == "idle"}
    moves = [row["f_hz"] - idle[row["band"], row["code"]] for row in rows
             if row["drive"] == drive and (row["band"], row["code"]) in idle]
    if not moves:
        raise ModelError(f"no {drive} setting with an idle twin")
    moves = [move if drive == "up" else -move for move in moves]
    if min(moves) <= 0:
        raise ModelError(f"the {drive} kick has the wrong sign")
    return float(np.mean(moves))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Fit the loop model's ring to a tuning table.")
    parser.add_argument("table")
    parser.add_argument("corner")
    parser.add_argument("output")
    parser.add_argument("--kick-gain", type=float, default=1.5,
                        help="proportional gain of the table's up and down settings")
    options = parser.parse_args(arguments)
    fit = fit_rows(read_table(options.table), options.corner, options.kick_gain)
    note = (f"generated by 'python3 -m model.ringfit' from the ring bench's tuning table at {options.corner} "
            f"({Path(options.table).name}); kicks measured at prop gain {options.kick_gain:g} and scaled to "
            "gain 1; control pole not measured by that bench, so 0")
    fit.save(options.output, note=note)


if __name__ == "__main__":
    main()

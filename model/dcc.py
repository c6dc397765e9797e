# ----------------------------------------------------------------------------
# dcc.py: duty, trim curve, detector offsets and seed statistics
# ----------------------------------------------------------------------------

import math

import numpy as np

from model import measure
from model.duty import CODE_MAX, NEUTRAL_CODE

# Codes of the trim chains. The duty between them is interpolated in code,
# because bit weights taken at the neutral code missed the duty at code 26 by
# 0.8 % of a period at 6 GHz. The trim is segmented (one unit a code from 16 to
# 47, five outside), so the chains sit at both ends of every segment, where the
# slope of the code law changes.
CURVE_CODES = (0, 15, 16, 32, 47, 48, 63)


class DccError(ValueError):
    """A measurement or plant that the corrector bench cannot use."""


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise DccError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise DccError(f"{name} = {value!r} is not finite")
    return number


def _code(value, name="code"):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= CODE_MAX:
        raise DccError(f"{name} = {value!r} must be an integer from 0 to {CODE_MAX}")
    return int(value)


# ----------------------------------------------------------------------------
# Duty from a waveform
# ----------------------------------------------------------------------------

# Whole periods that measure.duty_cycle needs in its window
DUTY_PERIODS = 2

def whole_periods(time, value, level, t_start, t_stop, minimum=2):
    """Rising crossings that bound the whole periods inside [t_start, t_stop]."""
    try:
        rises = measure.crossings(time, value, level, "rise")
    except measure.MeasureError as error:
        raise DccError(str(error)) from None
    rises = rises[(rises >= t_start) & (rises <= t_stop)]
    if rises.size < minimum + 1:
        raise DccError(f"{max(rises.size - 1, 0)} whole periods between {t_start:.4e} and "
                       f"{t_stop:.4e} s, {minimum} needed")
    return rises


def crossing_duty(time, value, vdd, t_start, t_stop, minimum=DUTY_PERIODS):
    """Duty cycle (fraction) at the half-supply crossings over whole periods."""
    vdd = _number(vdd, "vdd")
    whole_periods(time, value, 0.5 * vdd, t_start, t_stop, max(minimum, DUTY_PERIODS))
    try:
        return measure.duty_cycle(time, value, 0.5 * vdd, t_start, t_stop) / 100.0
    except measure.MeasureError as error:
        raise DccError(str(error)) from None


def area_duty(time, value, vdd, t_start, t_stop, minimum=DUTY_PERIODS):
    """Mean of the clock over whole periods as a fraction of the supply.

    This is what the duty detector's average sees, which differs from the
    crossing duty when the two edges differ in shape.
    """
    vdd = _number(vdd, "vdd")
    if vdd <= 0:
        raise DccError(f"vdd = {vdd} must be positive")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    rises = whole_periods(time, value, 0.5 * vdd, t_start, t_stop, minimum)
    first, last = rises[0], rises[-1]
    inside = (time > first) & (time < last)
    grid = np.concatenate(([first], time[inside], [last]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (last - first) / vdd)


def read_window(time, value, vdd, earliest, latest, count):
    """Window around the last count whole periods that end by latest, from the wave's own edges.

    Returns (start, stop, period), with period the mean of those periods. The
    window reaches a quarter period beyond its outer rising edges, so the
    crossings at its ends are not lost to the interpolation.
    """
    vdd = _number(vdd, "vdd")
    if isinstance(count, bool) or not isinstance(count, int) or count < DUTY_PERIODS:
        raise DccError(f"a read of {count!r} periods is too short, {DUTY_PERIODS} needed")
    earliest, latest = _number(earliest, "earliest"), _number(latest, "latest")
    rises = whole_periods(time, value, 0.5 * vdd, earliest, latest, count)[-count - 1:]
    period = float(rises[-1] - rises[0]) / count
    return float(rises[0] - 0.25 * period), float(min(rises[-1] + 0.25 * period, latest)), period


def duty_drift(time, value, vdd, t_start, t_stop):
    """Crossing duty of the last whole period minus that of the first."""
    vdd = _number(vdd, "vdd")
    rises = whole_periods(time, value, 0.5 * vdd, t_start, t_stop, 2)
    falls = measure.crossings(time, value, 0.5 * vdd, "fall")

    def period(start, end):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise DccError(f"{inside.size} falling crossings in the period from {start:.4e} s")
        return (inside[0] - start) / (end - start)
    return period(rises[-2], rises[-1]) - period(rises[0], rises[1])


# ----------------------------------------------------------------------------
# Trim curve
# ----------------------------------------------------------------------------

def _curve(duties):
    if not isinstance(duties, dict):
        raise DccError("the trim curve must map codes to duties")
    codes = sorted(_code(code) for code in duties)
    for needed in (0, NEUTRAL_CODE, CODE_MAX):
        if needed not in codes:
            raise DccError(f"the trim curve has no duty at code {needed}")
    return codes, [_number(duties[code], f"duty at code {code}") for code in codes]


def trim_duty(duties, code):
    """Duty the trim adds at code against the neutral code, linear between measured codes."""
    codes, values = _curve(duties)
    code = _code(code)
    return float(np.interp(code, codes, values) - values[codes.index(NEUTRAL_CODE)])


def reach(duties):
    """Duty the trim can add (code 63) and take away (code 0) from the neutral code."""
    return trim_duty(duties, CODE_MAX), -trim_duty(duties, 0)


def lsb(duties, code=NEUTRAL_CODE, span=8):
    """Mean duty a code step adds over span codes on either side of code."""
    low, high = max(0, code - span), min(CODE_MAX, code + span)
    return (trim_duty(duties, high) - trim_duty(duties, low)) / (high - low)


# ----------------------------------------------------------------------------
# Detector offsets
# ----------------------------------------------------------------------------

def sar_steps(first, count):
    """Step sizes of a bisection that starts with a step of first, halving each time."""
    first = _number(first, "first")
    if first <= 0 or isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise DccError(f"steps of {first} V, {count!r} of them, cannot be taken")
    return [first / 2 ** index for index in range(count)]


def threshold(levels, decisions):
    """Input level at which a comparator turns from 0 to 1, from its decisions.

    Returns the middle of the bracket between the highest level decided 0 and
    the lowest decided 1, and whether every 0 lies below every 1.
    """
    levels = [_number(level, "level") for level in levels]
    if len(levels) != len(decisions) or not levels:
        raise DccError(f"{len(levels)} levels against {len(decisions)} decisions")
    if any(decided not in (0, 1) or isinstance(decided, float) for decided in decisions):
        raise DccError(f"decisions {decisions} must each be 0 or 1")
    zeros = [level for level, decided in zip(levels, decisions) if decided == 0]
    ones = [level for level, decided in zip(levels, decisions) if decided == 1]
    if not zeros or not ones:
        raise DccError("the decisions do not fall on both sides of the threshold")
    low, high = max(zeros), min(ones)
    return 0.5 * (low + high), low < high


def decision(level, vdd):
    """Logic value of a settled comparator output, None while it sits near mid-rail."""
    level, vdd = _number(level, "level"), _number(vdd, "vdd")
    middle = 0.5 * vdd
    if abs(level - middle) < 0.8 * middle:
        return None
    return int(level > middle)


def offset_duty(threshold_v, vdd):
    """Detector threshold in volts (average minus half supply) as a duty fraction.

    The average of a clock that swings from 0 to vdd is its area duty times
    vdd, and the reference is vdd/2, so the detector's gain is vdd a unit of
    duty and a threshold of v volts sits at 0.5 + v/vdd.
    """
    vdd = _number(vdd, "vdd")
    if vdd <= 0:
        raise DccError(f"vdd = {vdd} must be positive")
    return _number(threshold_v, "threshold") / vdd


# ----------------------------------------------------------------------------
# Plant for the logic's search
# ----------------------------------------------------------------------------

class TrimPlant:
    """Duty of a seed's trim and the decisions of its detector.

    raw is the area duty at the neutral code, curve the trim chain's duty at
    each measured code, and thresholds the duty at which the detector turns to
    1 in each chopper state. All are fractions of a period.
    """

    def __init__(self, raw, curve, thresholds):
        self.raw = _number(raw, "raw")
        if not 0.0 < self.raw < 1.0:
            raise DccError(f"raw duty {self.raw} lies outside 0 to 1")
        codes, values = _curve(curve)
        self.curve = dict(zip(codes, values))
        if not isinstance(thresholds, (list, tuple)) or len(thresholds) != 2:
            raise DccError("thresholds must hold one duty for each chopper state")
        self.thresholds = [_number(value, f"thresholds[{state}]") for state, value in enumerate(thresholds)]

    def duty(self, code):
        return self.raw + trim_duty(self.curve, code)

    def decide(self, code, swap):
        if isinstance(swap, (bool, float)) or swap not in (0, 1):
            raise DccError(f"swap = {swap!r} must be 0 or 1")
        return int(self.duty(code) > self.thresholds[int(swap)])

    def as_dict(self):
        return {"raw": self.raw, "curve": {str(code): value for code, value in self.curve.items()},
                "thresholds": list(self.thresholds)}

    @classmethod
    def from_dict(cls, content):
        try:
            curve = {int(code): value for code, value in content["curve"].items()}
            return cls(content["raw"], curve, content["thresholds"])
        except (KeyError, TypeError, AttributeError, ValueError):
            raise DccError(f"plant {content!r} lacks raw, curve or thresholds") from None


# ----------------------------------------------------------------------------
# Statistics over seeds
# ----------------------------------------------------------------------------

def spread(values):
    """Mean and sample standard deviation of at least two values."""
    array = np.asarray([_number(value, "value") for value in values], dtype=float)
    if array.size < 2:
        raise DccError(f"{array.size} values, 2 needed for a spread")
    return float(array.mean()), float(array.std(ddof=1))


def mismatch_figure(errors):
    """Worst |error|, or |mean| + 3 sigma of the signed error or of its size, whichever is largest."""
    errors = np.asarray([_number(value, "error") for value in errors], dtype=float)
    mean, sigma = spread(errors)
    size_mean, size_sigma = spread(np.abs(errors))
    return max(float(np.max(np.abs(errors))), abs(mean) + 3 * sigma, size_mean + 3 * size_sigma)


def trim_margin(reaches, raw_errors, offsets):
    """Least one-sided reach over the seeds, what it must cover, and the margin.

    The need is the worst raw error plus |mean| + 3 sigma of the detector
    offsets of both chopper states, every value a duty fraction.
    """
    reach_values = [_number(value, "reach") for pair in reaches for value in pair]
    if not reach_values:
        raise DccError("no reach")
    worst_raw = max(abs(_number(value, "raw error")) for value in raw_errors)
    mean, sigma = spread(offsets)
    need = worst_raw + abs(mean) + 3 * sigma
    least = min(reach_values)
    return least, need, least - need


# ----------------------------------------------------------------------------
# Seeded copies
# ----------------------------------------------------------------------------

def instances(definitions, name):
    """Subcircuit of each instance in the copy NAME, {instance: subcircuit}."""
    body = None
    lines = definitions.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[:1] and inner.split()[0].lower() == ".ends":
                    break
                body.append(inner)
            break
    if body is None:
        raise DccError(f"no copy {name} in the definitions")
    result = {}
    for line in body:
        words = line.split()
        if words and words[0][0].lower() == "x":
            result[words[0]] = words[-1]
    return result

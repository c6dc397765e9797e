# ----------------------------------------------------------------------------
# steps.py: DAC code steps, band overlap and mismatch figures
# ----------------------------------------------------------------------------

import math

import numpy as np

from model.measure import MeasureError, _number

CODES = 16


# ----------------------------------------------------------------------------
# Mismatch figure over seeds
# ----------------------------------------------------------------------------

def _seed_values(values, name="values"):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.ndim != 1 or array.size < 2:
        raise MeasureError(f"{name} needs one value for each of at least two seeds")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a NaN or infinite value")
    return array


def worst_of(values, bad="high"):
    """The worse of the worst seed and the mean plus three sigma, toward the bad side.

    For a figure that must stay low this is max(worst seed, |mean| + 3 sigma), and for
    one that must stay high min(worst seed, mean - 3 sigma). Sigma is the sample
    deviation over the seeds.
    """
    array = _seed_values(values)
    sigma = float(np.std(array, ddof=1))
    mean = float(np.mean(array))
    if bad == "high":
        return max(float(array.max()), abs(mean) + 3 * sigma)
    if bad == "low":
        return min(float(array.min()), mean - 3 * sigma)
    raise MeasureError(f"bad side {bad!r} must be 'high' or 'low'")


# ----------------------------------------------------------------------------
# DAC steps
# ----------------------------------------------------------------------------

def code_levels(levels):
    """Levels of one seed at codes 0 to 15, as a finite array."""
    try:
        array = np.asarray(levels, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError("DAC levels are not numeric") from error
    if array.shape != (CODES,):
        raise MeasureError(f"DAC levels need one value at each of {CODES} codes, not shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError("DAC levels hold a NaN or infinite value")
    return array


def relative_steps(levels, nominal_step):
    """Steps from each code to the next, in units of nominal_step.

    A step below zero is a reversal and is kept as it is.
    """
    nominal_step = _number(nominal_step, "nominal step")
    if nominal_step == 0:
        raise MeasureError("the nominal step is zero")
    return np.diff(code_levels(levels)) / nominal_step


def nominal_step(levels):
    """Mean step over the whole code range of a seedless run."""
    array = code_levels(levels)
    step = (array[-1] - array[0]) / (CODES - 1)
    if step == 0:
        raise MeasureError("the nominal DAC levels do not move with the code")
    return float(step)


def used_steps(code):
    """Indices of the steps that the loop crosses around a fractional operating code.

    The modulator alternates between floor(code) and the code above, its one-LSB
    dither can take it one code lower, and the bang-bang path moves the accumulator
    by less than a code, so the steps from floor(code) - 1 to floor(code) + 2 count.
    Step i runs from code i to code i + 1.
    """
    code = _number(code, "operating code")
    if not 0 <= code <= CODES - 1:
        raise MeasureError(f"operating code {code} lies outside 0 to {CODES - 1}")
    base = int(math.floor(code))
    first = max(base - 1, 0)
    last = min(base + 1, CODES - 2)
    return list(range(first, last + 1))


def largest_step(steps, indices=None):
    """Largest of the given steps of one seed (all of them by default)."""
    array = np.asarray(steps, dtype=float)
    if array.shape != (CODES - 1,) or not np.all(np.isfinite(array)):
        raise MeasureError(f"a seed needs {CODES - 1} finite steps")
    if indices is None:
        return float(array.max())
    if not indices:
        raise MeasureError("no step selected")
    return float(array[list(indices)].max())


# ----------------------------------------------------------------------------
# Band overlap from currents
# ----------------------------------------------------------------------------

def current_to_hz(currents, rates):
    """Line through nominal (current, rate) pairs, as (Hz per A, Hz at zero current)."""
    currents = np.asarray(currents, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if currents.shape != rates.shape or currents.ndim != 1 or currents.size < 2:
        raise MeasureError("the tuning line needs matching currents and rates, two at least")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(rates))):
        raise MeasureError("the tuning line's points hold a NaN or infinite value")
    if np.ptp(currents) == 0:
        raise MeasureError("the tuning line's currents are all equal")
    slope, offset = np.polyfit(currents, rates, 1)
    if slope <= 0:
        raise MeasureError("the rate does not rise with the control current")
    return float(slope), float(offset)

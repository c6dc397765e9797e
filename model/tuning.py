# ----------------------------------------------------------------------------
# tuning.py: ring segment rate, creep, overlap and kick figures
# ----------------------------------------------------------------------------

import numpy as np

from model.measure import MeasureError, _increasing, _number


# ----------------------------------------------------------------------------
# One segment of a sweep
# ----------------------------------------------------------------------------

def segment_rate(edges, minimum=6):
    """Mean frequency (Hz) and creep (Hz per s) of a run of rising edges.

    The edge times are fitted with t = a + b*k + c*k^2, so the period drifts by
    2c per edge and the frequency by -2c/T^3 per second.
    """
    edges = _increasing(edges, "edges", minimum)
    index = np.arange(edges.size, dtype=float)
    c, b, _ = np.polyfit(index, edges, 2)
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    if b <= 0 or period <= 0:
        raise MeasureError("edges give no positive period")
    return 1.0 / period, -2.0 * c / period ** 3


def worst_creep(creeps):
    """The creep of largest magnitude, with its sign."""
    values = np.asarray(list(creeps), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite creep to judge")
    return float(values[np.argmax(np.abs(values))])


# ----------------------------------------------------------------------------
# Band figures
# ----------------------------------------------------------------------------

def band_overlaps(low, high, f_min, f_max):
    """Overlap of each adjacent band pair touching [f_min, f_max], in % of the band step.

    low and high map a band to its frequency at the lowest and highest code. A pair
    counts when the upper band's lowest point is at or below f_max and the lower
    band's highest point is at or above f_min.
    """
    f_min, f_max = _number(f_min, "f_min"), _number(f_max, "f_max")
    if f_max <= f_min:
        raise MeasureError("f_max must lie above f_min")
    result = {}
    for band in sorted(low):
        upper = band + 1
        if upper not in low or band not in high:
            continue
        if low[upper] > f_max or high[band] < f_min:
            continue
        step = low[upper] - low[band]
        if step <= 0:
            raise MeasureError(f"band {upper} is not above band {band}")
        result[band] = 100.0 * (high[band] - low[upper]) / step
    if not result:
        raise MeasureError("no adjacent measured pair touches the range")
    return result


def fit_band_line(bands, rates, degree=2):
    """Polynomial of rate against band through the coarse points, as a callable."""
    bands = _increasing(bands, "bands", degree + 1)
    rates = np.asarray(rates, dtype=float)
    if rates.shape != bands.shape or not np.all(np.isfinite(rates)):
        raise MeasureError("rates must be finite and match the bands")
    coefficients = np.polyfit(bands, rates, degree)
    return np.poly1d(coefficients)


def kick_ratio(f_idle, f_up, f_down):
    """Up kick, down kick (both positive when correct) and their ratio."""
    f_idle, f_up, f_down = (_number(value, name) for value, name in
                            ((f_idle, "f_idle"), (f_up, "f_up"), (f_down, "f_down")))
    up, down = f_up - f_idle, f_idle - f_down
    if up <= 0 or down <= 0:
        raise MeasureError(f"kick of the wrong sign: up {up:.4g}, down {down:.4g}")
    return up, down, up / down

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


# ----------------------------------------------------------------------------
# Walk over the bands
# ----------------------------------------------------------------------------

CODE_LOW = 0
CODE_HIGH = 15


def walk_bands(rate, start, f_min, f_max, last=31):
    """Rates at codes 0 and 15 of every band whose pair with a neighbour can touch [f_min, f_max].

    rate(band, code) measures one setting. The walk starts with both codes of band
    start, goes down while the next band's highest code reaches f_min and up while
    the next band's lowest code stays at or below f_max, and measures both codes of
    every band it enters. It ends at each side on one code of the first band outside
    the range. Each code must rise with the band, which the walk checks, so no pair
    beyond that band can count in band_overlaps. Returns {(band, code): GHz}.
    """
    if not 0 <= start <= last:
        raise MeasureError(f"start band {start} lies outside 0 to {last}")
    f_min, f_max = _number(f_min, "f_min"), _number(f_max, "f_max")
    if f_max <= f_min:
        raise MeasureError("f_max must lie above f_min")
    known = {}

    def get(band, code):
        if (band, code) not in known:
            known[band, code] = _number(rate(band, code), f"rate of band {band} code {code}", positive=True)
        return known[band, code]

    get(start, CODE_LOW)
    get(start, CODE_HIGH)
    band = start
    while band > 0 and get(band - 1, CODE_HIGH) >= f_min:
        band -= 1
        get(band, CODE_LOW)
    band = start
    while band < last and get(band + 1, CODE_LOW) <= f_max:
        band += 1
        get(band, CODE_HIGH)

    for code in (CODE_LOW, CODE_HIGH):
        bands = sorted(band for band, measured in known if measured == code)
        if any(known[upper, code] <= known[lower, code] for lower, upper in zip(bands, bands[1:])):
            raise MeasureError(f"code {code} does not rise with the band")
    for band, code in known:
        if code == CODE_LOW and (band, CODE_HIGH) in known and known[band, CODE_HIGH] <= known[band, CODE_LOW]:
            raise MeasureError(f"band {band} is not faster at code {CODE_HIGH} than at code {CODE_LOW}")
    return known


def predict_rate(known, band, code, slope=0.17, span=0.25):
    """Rate (GHz) expected at band and code from the settings measured so far, and its relative uncertainty.

    The rate is taken as linear in band and code. The slope per band comes from the
    two measured bands nearest the one asked for and the span from code 0 to 15 from
    the bands measured at both, each replaced by the default given until measured.
    The uncertainty grows with the distance to the nearest measured band.
    """
    if not known:
        raise MeasureError("no measured setting to predict from")
    points = {(int(b), float(c)): _number(f, f"rate of band {b} code {c}", positive=True) for (b, c), f in known.items()}
    spans = [points[b, CODE_HIGH] - points[b, CODE_LOW] for b, c in points
             if c == CODE_LOW and (b, CODE_HIGH) in points]
    span_known = bool(spans)
    span = float(np.mean(spans)) if spans else _number(span, "span")

    level = {}
    for (b, c), f in points.items():
        level.setdefault(b, []).append(f - span * (c - CODE_LOW) / (CODE_HIGH - CODE_LOW))
    level = {b: float(np.mean(values)) for b, values in level.items()}
    nearest = sorted(level, key=lambda b: (abs(b - band), b))
    slope_known = len(nearest) >= 2
    if slope_known:
        slope = (level[nearest[1]] - level[nearest[0]]) / (nearest[1] - nearest[0])
    slope = _number(slope, "slope")

    estimate = level[nearest[0]] + slope * (band - nearest[0]) + span * (code - CODE_LOW) / (CODE_HIGH - CODE_LOW)
    if estimate <= 0:
        raise MeasureError(f"band {band} code {code} extrapolates to {estimate:.3g} GHz")
    uncertainty = 0.04 + 0.01 * abs(band - nearest[0]) + 0.06 * (not slope_known) + 0.06 * (not span_known)
    return estimate, uncertainty

# ----------------------------------------------------------------------------
# measure.py: edge, phase, spur, power and duty measurements
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or edge list that cannot give the measurement asked for."""


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _samples(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, not {array.ndim}-D")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} points, {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a NaN or infinite value")
    return array


def _increasing(values, name, minimum=2):
    array = _samples(values, name, minimum)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return array


def _number(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number") from error
    if not math.isfinite(number) or (positive and number <= 0):
        raise MeasureError(f"{name} = {value} is out of range")
    return number


def _count(value, name, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < minimum:
        raise MeasureError(f"{name} = {value!r} must be an integer of at least {minimum}")
    return int(value)


def _same_length(*arrays):
    if len({array.size for array in arrays}) != 1:
        raise MeasureError("arrays differ in length: "
                           + ", ".join(str(array.size) for array in arrays))


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Read an ngspice wrdata file into {"time": t, name: values, ...}.

    Columns are a (time, value) pair for each name, or one time column then
    the values when wr_singlescale is set. A wr_vecnames header must match.
    """
    names = list(names)
    if not names or any(not isinstance(name, str) or not name for name in names):
        raise MeasureError(f"vector names {names!r} must be non-empty strings")
    if len(set(names)) != len(names) or "time" in names:
        raise MeasureError(f"vector names {names!r} repeat or use 'time'")

    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    rows = [line.split() for line in lines if line.strip()]
    if not rows:
        raise MeasureError(f"{path} is empty")

    paired = [token for name in names for token in ("time", name)]
    single = ["time"] + names
    layouts = {len(paired): paired, len(single): single}
    width = len(rows[0])
    if width not in layouts:
        raise MeasureError(f"{path} has {width} columns, expected {len(paired)} "
                           f"for {len(names)} vectors")

    # header from wr_vecnames
    if not _is_number(rows[0][0]):
        header = [token.lower() for token in rows[0]]
        if header != [token.lower() for token in layouts[width]]:
            raise MeasureError(f"{path} header {rows[0]} does not match {layouts[width]}")
        rows = rows[1:]

    if len(rows) < 2:
        raise MeasureError(f"{path} has {len(rows)} data rows, 2 needed")
    for number, row in enumerate(rows, start=1):
        if len(row) != width:
            raise MeasureError(f"{path} data row {number} has {len(row)} columns, not {width}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} holds a non-numeric field") from error
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a NaN or infinite value")

    time = table[:, 0]
    values = table[:, 1:]
    if width == len(paired) and len(names) > 1:
        for column in range(2, width, 2):
            if not np.array_equal(table[:, column], time):
                raise MeasureError(f"{path} time column {column + 1} differs from column 1")
        values = table[:, 1::2]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path} time is not strictly increasing")

    result = {"time": time}
    for index, name in enumerate(names):
        result[name] = values[:, index].copy()
    return result


def read_raw_last(path):
    """Node voltages {node: volts} at the last point of an ngspice ASCII raw file.

    Only voltages named v(node) are kept, and none of a device's internal nodes
    (names with '#'), so that the result can be given back as .nodeset lines.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    counts = {}
    for line in lines:
        for key in ("No. Variables", "No. Points"):
            if line.startswith(key + ":"):
                try:
                    counts[key] = int(line.split(":", 1)[1])
                except ValueError:
                    raise MeasureError(f"{path}: unreadable line {line!r}") from None
    if set(counts) != {"No. Variables", "No. Points"} or "Variables:" not in lines or "Values:" not in lines:
        raise MeasureError(f"{path} is not an ngspice ASCII raw file")
    variables, points = counts["No. Variables"], counts["No. Points"]
    if variables < 2 or points < 1:
        raise MeasureError(f"{path} holds {variables} variables and {points} points")
    first = lines.index("Variables:") + 1
    header = [line.split() for line in lines[first:first + variables]]
    if len(header) != variables or any(len(row) < 3 or row[0] != str(number) for number, row in enumerate(header)):
        raise MeasureError(f"{path}: the variable list does not hold {variables} numbered rows")
    tokens = [line.split() for line in lines[lines.index("Values:") + 1:] if line.strip()]
    if len(tokens) != variables * points:
        raise MeasureError(f"{path}: {len(tokens)} values for {variables} variables at {points} points")
    last = tokens[-variables:]
    if len(last[0]) != 2 or last[0][0] != str(points - 1):
        raise MeasureError(f"{path}: the last point does not start with its index {points - 1}")
    result = {}
    for row, value in zip(header, last):
        name, kind = row[1], row[2]
        if kind != "voltage" or not (name.startswith("v(") and name.endswith(")")) or "#" in name:
            continue
        number = value[-1]
        if len(value) != (2 if row is header[0] else 1) or not _is_number(number):
            raise MeasureError(f"{path}: value {value} of {name} is not a number")
        result[name[2:-1]] = float(number)
    if not result:
        raise MeasureError(f"{path} holds no node voltage")
    return result


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# ----------------------------------------------------------------------------
# Edges and frequency
# ----------------------------------------------------------------------------

def crossings(time, value, level, edge):
    """Times at which value crosses level on the given edge ("rise" or "fall").

    Each crossing is interpolated linearly between the two samples around it.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge {edge!r} must be 'rise' or 'fall'")
    time = _increasing(time, "time")
    value = _samples(value, "value", 2)
    _same_length(time, value)
    level = _number(level, "level")

    above = value > level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    if index.size == 0:
        raise MeasureError(f"no {edge} crossing of {level}")

    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges):
    """Mean frequency of a clock from its edge times, (n - 1)/(t[-1] - t[0])."""
    edges = _increasing(edges, "edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


# ----------------------------------------------------------------------------
# Phase and lock
# ----------------------------------------------------------------------------

def phase_errors(ref_edges, fb_edges):
    """Feedback minus reference edge time, positive when feedback is late.

    A reference edge counts only if a feedback edge lies within half a
    reference period of it. Returns (reference times, errors).
    """
    ref_edges = _increasing(ref_edges, "reference edges")
    fb_edges = _increasing(fb_edges, "feedback edges")
    half_period = 0.5 / frequency(ref_edges)

    after = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
    before = after - 1
    nearest = np.where(np.abs(fb_edges[after] - ref_edges)
                       < np.abs(fb_edges[before] - ref_edges), after, before)
    errors = fb_edges[nearest] - ref_edges

    paired = np.abs(errors) < half_period
    if np.count_nonzero(paired) < 2:
        raise MeasureError(f"{np.count_nonzero(paired)} reference edges have a "
                           "feedback edge within half a period, 2 needed")
    return ref_edges[paired], errors[paired]


def locked(ref_edges, fb_edges, out_edges, ratio=16, last=32,
           phase_tol=0.01, freq_tol=1e-3):
    """Lock over the last reference cycles, with its worst phase and frequency error.

    Returns (flag, details), the phase error in seconds and the frequency error
    as a fraction of ratio times the reference frequency.
    """
    ref_edges = _increasing(ref_edges, "reference edges")
    out_edges = _increasing(out_edges, "output edges")
    ratio = _number(ratio, "ratio", positive=True)
    last = _count(last, "last", 1)
    phase_tol = _number(phase_tol, "phase_tol", positive=True)
    freq_tol = _number(freq_tol, "freq_tol", positive=True)
    if ref_edges.size < last + 1:
        raise MeasureError(f"{ref_edges.size - 1} reference cycles, {last} needed")

    # window of the last reference cycles
    window = ref_edges[-(last + 1):]
    period = 1.0 / frequency(window)
    times, errors = phase_errors(window, fb_edges)
    unpaired = window.size - times.size
    worst = errors[np.argmax(np.abs(errors))]

    # output frequency over the same window
    inside = out_edges[(out_edges >= window[0]) & (out_edges <= window[-1])]
    if inside.size < 2:
        raise MeasureError(f"{inside.size} output edges in the lock window, 2 needed")
    frequency_error = frequency(inside) * period / ratio - 1.0

    flag = (unpaired == 0
            and abs(worst) <= phase_tol * period
            and abs(frequency_error) <= freq_tol)
    details = {
        "phase_error":      float(worst),
        "frequency_error":  float(frequency_error),
        "reference_period": float(period),
        "unpaired":         int(unpaired),
    }
    return bool(flag), details


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------

def spur_dbc(out_edges, f_ref, t_start, cycles, harmonic=1):
    """Reference spur of a clock in dBc per sideband, from its rising edges.

    The window holds exactly `cycles` reference cycles from t_start, and the
    record of edges must cover it.
    """
    out_edges = _increasing(out_edges, "output edges")
    f_ref = _number(f_ref, "f_ref", positive=True)
    t_start = _number(t_start, "t_start")
    cycles = _count(cycles, "cycles", 2)
    harmonic = _count(harmonic, "harmonic", 1)

    t_stop = t_start + cycles / f_ref
    if out_edges[0] > t_start or out_edges[-1] < t_stop:
        raise MeasureError(f"edges from {out_edges[0]:.4e} to {out_edges[-1]:.4e} s "
                           f"do not cover the window {t_start:.4e} to {t_stop:.4e} s")
    edges = out_edges[(out_edges >= t_start) & (out_edges < t_stop)]
    count = edges.size
    if count <= 2 * harmonic * cycles:
        raise MeasureError(f"{count} edges in {cycles} reference cycles are too few "
                           f"to resolve harmonic {harmonic}")

    # time interval error against the fitted line
    k = np.arange(count)
    slope, intercept = np.polyfit(k, edges, 1)
    tie = edges - (intercept + slope * k)
    phase = 2 * np.pi * tie / slope

    # phase modulation at the harmonic
    # Use a window of 8 cycles or more. The line fit absorbs part of a tone in
    # sine phase, which lowers beta by a fraction 6/(pi*cycles)**2.
    c = 2.0 / count * np.sum(phase * np.exp(-2j * np.pi * harmonic * f_ref * edges))
    beta = abs(c)
    if beta == 0:
        raise MeasureError("no phase modulation at all, spur is unbounded below")
    return 20 * math.log10(beta / 2)


# ----------------------------------------------------------------------------
# Power and duty cycle
# ----------------------------------------------------------------------------

def average_power(time, current, voltage, t_start, t_stop):
    """Time average of voltage*current over [t_start, t_stop], trapezoid rule.

    The current must be signed so that delivered power is positive.
    """
    time = _increasing(time, "time")
    current = _samples(current, "current", 2)
    voltage = _samples(voltage, "voltage", 2)
    _same_length(time, current, voltage)
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise MeasureError(f"window {t_start:.4e} to {t_stop:.4e} s is empty or "
                           f"outside the record {time[0]:.4e} to {time[-1]:.4e} s")

    power = voltage * current
    inside = (time > t_start) & (time < t_stop)
    t = np.concatenate(([t_start], time[inside], [t_stop]))
    p = np.concatenate(([np.interp(t_start, time, power)], power[inside],
                        [np.interp(t_stop, time, power)]))
    energy = np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(t))
    return energy / (t_stop - t_start)


def duty_cycle(time, value, level, t_start, t_stop):
    """Duty cycle in percent over the whole periods inside [t_start, t_stop].

    A period runs from one rising crossing to the next.
    """
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    if not t_start < t_stop:
        raise MeasureError(f"window {t_start:.4e} to {t_stop:.4e} s is empty")
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[(rises >= t_start) & (rises <= t_stop)]
    if rises.size < 3:
        raise MeasureError(f"{max(rises.size - 1, 0)} whole periods in the window, 2 needed")

    # Refuse periods more than 20 % off their median. A runt pulse splits a
    # period in two and would otherwise pass as a duty error.
    periods = np.diff(rises)
    median = np.median(periods)
    if np.any(np.abs(periods - median) > 0.2 * median):
        raise MeasureError(f"periods from {periods.min():.4e} to {periods.max():.4e} s "
                           "are too uneven for a duty cycle")

    high = falls[np.searchsorted(falls, rises[:-1])] - rises[:-1]
    return 100.0 * np.sum(high) / (rises[-1] - rises[0])


# ----------------------------------------------------------------------------
# Twin runs and step responses
# ----------------------------------------------------------------------------

def edge_advance(edges, twin_edges, t_start, t_stop):
    """How far each edge leads its twin, for the twin's edges inside [t_start, t_stop].

    Returns (twin edge times, advance), the advance positive when the edge comes
    earlier than the twin's. The twin's first edge in the window pairs with the
    nearest edge, which must lie within half of the twin's median period, and
    the later edges pair in order from there, so the advance may grow past a period.
    Twin edges beyond the last edge are left out.
    """
    edges = _increasing(edges, "edges")
    twin_edges = _increasing(twin_edges, "twin edges")
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    twin = twin_edges[(twin_edges >= t_start) & (twin_edges <= t_stop)]
    if twin.size == 0:
        raise MeasureError(f"no twin edge between {t_start:.4e} and {t_stop:.4e} s")

    first = int(np.argmin(np.abs(edges - twin[0])))
    if abs(edges[first] - twin[0]) >= 0.5 * np.median(np.diff(twin_edges)):
        raise MeasureError("the first edge lies half a period or more from its twin")
    twin = twin[:edges.size - first]
    return twin, twin - edges[first:first + twin.size]


def quadrature_advance(time, x, y, twin_time, twin_x, twin_y, frequency_hz, t_start, t_stop):
    """Mean time lead of a quadrature oscillator over its twin within [t_start, t_stop].

    The phase is the unwrapped angle of (x, y), compared on the twin's time
    points, and turned into time at the given oscillation frequency.
    """
    frequency_hz = _number(frequency_hz, "frequency_hz", positive=True)
    time, twin_time = _increasing(time, "time"), _increasing(twin_time, "twin time")
    x, y = _samples(x, "x", 2), _samples(y, "y", 2)
    twin_x, twin_y = _samples(twin_x, "twin x", 2), _samples(twin_y, "twin y", 2)
    _same_length(time, x, y)
    _same_length(twin_time, twin_x, twin_y)
    t_start, t_stop = _number(t_start, "t_start"), _number(t_stop, "t_stop")
    inside = (twin_time >= t_start) & (twin_time <= t_stop)
    if not inside.any() or t_start < time[0] or t_stop > time[-1]:
        raise MeasureError(f"window {t_start:.4e} to {t_stop:.4e} s is empty or outside the record")

    angle = np.interp(twin_time, time, np.unwrap(np.arctan2(y, x)))
    twin_angle = np.unwrap(np.arctan2(twin_y, twin_x))
    lead = (angle - twin_angle)[inside]
    return float(np.mean(lead)) / (2 * np.pi * frequency_hz)


def step_delay(times, advance, t_step):
    """Fractional rate change and delay of a rate step, from the advance it builds up.

    After a step of rate at t_step through a lag, the advance grows along the line
    slope*(t - t_step - delay). The line is fitted to all points given, which
    should lie well after the lag has settled.
    """
    times = _increasing(times, "times", 3)
    advance = _samples(advance, "advance", 3)
    _same_length(times, advance)
    t_step = _number(t_step, "t_step")
    slope, intercept = np.polyfit(times, advance, 1)
    if abs(slope) * (times[-1] - times[0]) <= 1e-9 * np.max(np.abs(advance)):
        raise MeasureError("the advance does not grow, so there is no rate step")
    return float(slope), float(-intercept / slope - t_step)


def _difference_in(time, value, baseline, start, stop, minimum):
    """Times and value less baseline from start to stop, at least `minimum` samples."""
    time = _increasing(time, "time")
    value, baseline = _samples(value, "value", 2), _samples(baseline, "baseline", 2)
    _same_length(time, value, baseline)
    start, stop = _number(start, "start"), _number(stop, "stop")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} s is empty or outside the record")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < minimum:
        raise MeasureError(f"{np.count_nonzero(inside)} samples in the window, {minimum} needed")
    return time[inside], (value - baseline)[inside]


def _trapezoid(t, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(t)))


def area_delay(time, value, baseline, t_step, t_stop):
    """Delay of a first-order settling step, from the area it lacks against an ideal step.

    value and baseline share the time points; their difference is taken as zero
    before t_step and as settled by t_stop, its final value the mean over the
    last tenth of the window.
    """
    t, delta = _difference_in(time, value, baseline, t_step, t_stop, 10)
    final = float(np.mean(delta[t >= t_stop - 0.1 * (t_stop - t_step)]))
    if final == 0:
        raise MeasureError("the step has no final value")
    return (t[-1] - t_step) - _trapezoid(t, delta) / final


def area_between(time, value, baseline, start, stop):
    """Area of value less baseline from start to stop (V s), trapezoidal on the shared time points."""
    return _trapezoid(*_difference_in(time, value, baseline, start, stop, 2))


def decay_rates(errors):
    """Fraction of the error removed in each cycle, 1 - e[k+1]/e[k]."""
    errors = _samples(errors, "errors", 2)
    if np.any(errors[:-1] == 0):
        raise MeasureError("a zero error has no decay rate")
    return 1.0 - errors[1:] / errors[:-1]


def step_settles(errors, expected, cycles=4, factor=2.0):
    """Whether a step's error shrinks toward zero at the expected rate over the next cycles.

    errors starts at the cycle of the step. The mean rate over `cycles` cycles,
    1 - (e[cycles]/e[0])**(1/cycles), must lie within a factor of the expected
    rate, and every error must keep the sign of the first, so a correction of the
    wrong sign and one that overshoots through zero both fail. A disturbance of a
    few ps (the modulator's codes) moves the rate of single cycles but hardly the
    mean. Returns (flag, mean rate, rates of single cycles).
    """
    errors = _samples(errors, "errors", 2)
    expected = _number(expected, "expected", positive=True)
    cycles = _count(cycles, "cycles", 1)
    factor = _number(factor, "factor", positive=True)
    if factor < 1:
        raise MeasureError(f"factor = {factor} must be at least 1")
    if errors.size < cycles + 1:
        raise MeasureError(f"{errors.size} errors, {cycles + 1} needed")
    window = errors[:cycles + 1]
    rates = decay_rates(window)
    if np.any(np.sign(window) != np.sign(window[0])):
        return False, float("nan"), rates
    mean = 1.0 - (window[-1] / window[0]) ** (1.0 / cycles)
    return bool(expected / factor <= mean <= expected * factor), float(mean), rates


def settled_window(errors, length, tolerance, first=0):
    """Index of the first run of `length` errors, from `first` on, whose mean lies within tolerance.

    Returns None when no such run exists.
    """
    errors = _samples(errors, "errors")
    length = _count(length, "length", 1)
    first = _count(first, "first", 0)
    tolerance = _number(tolerance, "tolerance", positive=True)
    for start in range(first, errors.size - length + 1):
        if abs(np.mean(errors[start:start + length])) < tolerance:
            return start
    return None


def drift(times, errors):
    """Change of the error over the window along its fitted line (same unit as errors)."""
    times = _increasing(times, "times", 2)
    errors = _samples(errors, "errors", 2)
    _same_length(times, errors)
    slope = np.polyfit(times, errors, 1)[0]
    return float(slope * (times[-1] - times[0]))


def rate_creep(edges, count):
    """Rate at the last of `count` edges and its creep in Hz a second.

    The cycle count over the window is fitted as a quadratic in time, so a rate
    that moves linearly is read at the window's end.
    """
    edges = _increasing(edges, "edges", 3)
    count = _count(count, "count", 3)
    if edges.size < count:
        raise MeasureError(f"{edges.size} edges, {count} needed")
    window = edges[-count:]
    span = window[-1] - window[0]
    scaled = (window - window[-1]) / span
    curve, slope, _ = np.polyfit(scaled, np.arange(count, dtype=float), 2)
    return float(slope / span), float(2 * curve / span ** 2)


def gap_per_cycle(errors, model):
    """Mean growth a cycle of the gap between a run's errors and the model's, in the errors' unit.

    The gap is taken from its value at entry 0, where both start, and its
    least-squares slope through that point against the cycle count is returned.
    """
    errors = _samples(errors, "errors", 2)
    model = _samples(model, "model", 2)
    _same_length(errors, model)
    gap = (errors - model) - (errors[0] - model[0])
    cycles = np.arange(gap.size, dtype=float)
    return float(np.dot(cycles, gap) / np.dot(cycles, cycles))


def edge_counts(fb_edges, out_edges, margin=0.25):
    """Output edges in each feedback cycle, counted between window edges that no output edge is near.

    Every window edge is placed at the same offset from its feedback edge, half
    an output period from the mean phase of the output edges there. Returns
    (counts, offset).
    """
    fb_edges = _increasing(fb_edges, "feedback edges")
    out_edges = _increasing(out_edges, "output edges")
    margin = _number(margin, "margin", positive=True)
    if margin >= 0.5:
        raise MeasureError(f"margin = {margin} must be under half a period")
    inside = out_edges[(out_edges >= fb_edges[0]) & (out_edges <= fb_edges[-1])]
    if inside.size < 2:
        raise MeasureError(f"{inside.size} output edges inside the feedback cycles, 2 needed")
    period = float(np.median(np.diff(inside)))

    # phase of the nearest output edge at each feedback edge, averaged on the circle
    index = np.clip(np.searchsorted(out_edges, fb_edges), 1, out_edges.size - 1)
    before, after = out_edges[index - 1] - fb_edges, out_edges[index] - fb_edges
    nearest = np.where(np.abs(before) < np.abs(after), before, after)
    phase = period / (2 * np.pi) * np.angle(np.mean(np.exp(2j * np.pi * nearest / period)))
    offset = float(phase - 0.5 * period)
    bounds = fb_edges + offset
    if out_edges[0] >= bounds[0] or out_edges[-1] <= bounds[-1]:
        raise MeasureError("output edges do not cover the feedback cycles")

    # An output edge near a window edge could fall in either cycle, so the
    # count is refused rather than guessed.
    near = out_edges[(out_edges > bounds[0] - period) & (out_edges < bounds[-1] + period)]
    index = np.clip(np.searchsorted(bounds, near), 1, bounds.size - 1)
    gap = np.minimum(np.abs(near - bounds[index - 1]), np.abs(bounds[index] - near))
    if gap.min() < margin * period:
        raise MeasureError(f"an output edge lies {gap.min():.3g} s from a window edge, "
                           f"under {margin:g} of the {period:.4g} s output period")
    return np.diff(np.searchsorted(out_edges, bounds, side="right")), offset


def high_time(time, value, level, points):
    """Time that value has spent above level from time[0] up to each of the points.

    Crossings are interpolated linearly between samples, as in crossings().
    """
    time = _increasing(time, "time")
    value = _samples(value, "value", 2)
    _same_length(time, value)
    level = _number(level, "level")
    points = _samples(points, "points")
    if points.min() < time[0] or points.max() > time[-1]:
        raise MeasureError("a point lies outside the record")

    above = value > level
    index = np.flatnonzero(above[:-1] != above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    grid = np.union1d(np.union1d(time, t0 + (level - v0) * (t1 - t0) / (v1 - v0)), points)
    state = np.interp(0.5 * (grid[1:] + grid[:-1]), time, value) > level
    total = np.concatenate(([0.0], np.cumsum(state * np.diff(grid))))
    return total[np.searchsorted(grid, points)]


def net_pulse(time, up, dn, level, cycle_edges):
    """Mean of up width minus dn width over the cycles between successive cycle_edges."""
    cycle_edges = _increasing(cycle_edges, "cycle edges")
    up_time = high_time(time, up, level, cycle_edges)
    dn_time = high_time(time, dn, level, cycle_edges)
    return float(np.mean(np.diff(up_time - dn_time)))

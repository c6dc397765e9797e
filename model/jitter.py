# ----------------------------------------------------------------------------
# jitter.py: timing-noise spectra, impulse sensitivity and integration
# ----------------------------------------------------------------------------

import math

import numpy as np

from model.measure import MeasureError, _increasing, _number, _samples


# ----------------------------------------------------------------------------
# Spectra and integration
# ----------------------------------------------------------------------------

def timing_psd(errors, ref_hz, segments=8):
    """One-sided spectrum (s^2/Hz) of a timing error sampled once a reference cycle.

    Welch average of Hann-windowed halves-overlapped segments, mean removed from each.
    """
    errors = _samples(errors, "errors", 64)
    ref_hz = _number(ref_hz, "ref_hz", positive=True)
    length = 2 * errors.size // (segments + 1)
    if length < 32:
        raise MeasureError(f"{errors.size} samples are too few for {segments} segments")
    window = np.hanning(length)
    power, count = np.zeros(length // 2 + 1), 0
    for start in range(0, errors.size - length + 1, length // 2):
        piece = errors[start:start + length]
        spectrum = np.fft.rfft((piece - piece.mean()) * window)
        power += np.abs(spectrum) ** 2
        count += 1
    psd = 2 * power / count / (ref_hz * np.sum(window ** 2))
    psd[0] /= 2
    if length % 2 == 0:
        psd[-1] /= 2
    return np.fft.rfftfreq(length, 1 / ref_hz), psd


def integrate(frequencies, psd, low, high):
    """rms value of a one-sided spectrum between low and high (trapezoids, ends interpolated)."""
    frequencies = _increasing(frequencies, "frequencies")
    psd = _samples(psd, "psd", frequencies.size)
    if psd.size != frequencies.size or np.any(psd < 0):
        raise MeasureError("psd must match the frequencies and be non-negative")
    low, high = _number(low, "low", positive=True), _number(high, "high", positive=True)
    if not frequencies[0] <= low < high <= frequencies[-1]:
        raise MeasureError(f"band {low:g} to {high:g} Hz lies outside {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    inside = (frequencies > low) & (frequencies < high)
    grid = np.concatenate(([low], frequencies[inside], [high]))
    values = np.interp(grid, frequencies, psd)
    return math.sqrt(float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))))


def offsets(low=1e6, high=100e6, points=200):
    return np.geomspace(low, high, points)


def free_running(frequencies, white, flicker):
    """Timing-error spectrum (s^2/Hz) of an oscillator whose rate error dx/dt has the
    one-sided spectrum white + flicker/f (1/Hz)."""
    frequencies = np.asarray(frequencies, dtype=float)
    return (white + flicker / frequencies) / (2 * np.pi * frequencies) ** 2


def control_noise(frequencies, vctl_psd, kv_hz_per_v, f_out_hz):
    """Timing-error spectrum (s^2/Hz) of vctl noise (V^2/Hz) through the ring's gain."""
    frequencies = np.asarray(frequencies, dtype=float)
    return np.asarray(vctl_psd) * (kv_hz_per_v / f_out_hz) ** 2 / (2 * np.pi * frequencies) ** 2


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------

def kick_shifts(edges, kicks, settle):
    """Delay of the edges caused by each kick (s, positive when later).

    The edges are fitted as one clock, a line with a slow quadratic creep, plus a
    step at each kick. Edges within settle after a kick are left out, and every kick
    needs an edge between its settling and the next kick.
    """
    edges = _increasing(edges, "edges", 4)
    kicks = _increasing(kicks, "kicks", 1)
    settle = _number(settle, "settle", positive=True)
    period = float(np.median(np.diff(edges)))
    following = np.append(kicks[1:], np.inf)
    keep = np.ones(edges.size, dtype=bool)
    for kick in kicks:
        keep &= ~((edges > kick) & (edges < kick + settle))
    times = edges[keep]
    if times[0] > kicks[0]:
        raise MeasureError("no edge before the first kick")
    for index, (kick, end) in enumerate(zip(kicks, following)):
        if not np.any((times > kick + settle) & (times < end)):
            raise MeasureError(f"kick {index} at {kick:.4e} s has no settled edge before the next kick")
    count = np.round((times - times[0]) / period)
    scale = max(count[-1], 1.0)
    steps = (times[:, None] > kicks[None, :] + settle).astype(float)
    design = np.column_stack((np.ones(times.size), count, (count / scale) ** 2, steps))
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise MeasureError("the edges do not resolve every kick")
    solution, *_ = np.linalg.lstsq(design, times, rcond=None)
    return solution[3:]


def cycle_phase(times, edges):
    """Phase (0 to 1) of each time within the cycle that starts at the last edge before it."""
    edges = _increasing(edges, "edges", 2)
    times = _samples(times, "times")
    index = np.searchsorted(edges, times, side="right") - 1
    if np.any(index < 0) or np.any(index >= edges.size - 1):
        raise MeasureError("a time lies outside the edges")
    return (times - edges[index]) / (edges[index + 1] - edges[index])


def periodic(phases, values, grid):
    """Values at phases (0 to 1) interpolated onto grid, wrapping round the cycle."""
    phases, values = _samples(phases, "phases", 2), _samples(values, "values", 2)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise MeasureError("two kicks share one phase")
    return np.interp(grid, phases, values, period=1.0)


def isf_rates(sensitivity, white, flicker):
    """White and flicker rate-noise coefficients of one node.

    sensitivity: edge delay per injected charge (s/C) at each bias point of a cycle
    evenly spaced in phase; white (A^2/Hz) and flicker (A^2, the coefficient of 1/f)
    hold one row per noise source and one column per bias point. The white part is
    the cycle mean of (sensitivity)^2 times the source, and each flicker source acts
    through the cycle mean of sensitivity times its own amplitude.
    """
    sensitivity = _samples(sensitivity, "sensitivity", 2)
    white, flicker = np.atleast_2d(white), np.atleast_2d(flicker)
    if white.shape[1] != sensitivity.size or flicker.shape[1] != sensitivity.size:
        raise MeasureError("noise tables must have one column per bias point")
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasureError("noise densities must not be negative")
    rate_white = float(np.sum(np.mean(sensitivity ** 2 * white, axis=1)))
    rate_flicker = float(np.sum(np.mean(sensitivity * np.sqrt(flicker), axis=1) ** 2))
    return rate_white, rate_flicker

# ----------------------------------------------------------------------------
# zmodel.py: sampled loop model, one reference cycle a step
# ----------------------------------------------------------------------------

import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

BANDS = 32
CODES = 16
GAIN_STEPS = (0.75, 1.0, 1.25, 1.5)

# integral path, as in the RTL
FRACTION_BITS = 10
ACC_MAX = 15 << FRACTION_BITS
ACC_RESET = 7680
KI_ACQUIRE = 64
KI_TRACK = 8
RUN_LIMIT = 24
SCHEDULE_STEPS = 3
LFSR_SEED = 0xACE1
CODE_RESET = 7

NEWTON_LIMIT = 60


class ModelError(ValueError):
    """A fit or a control input that the model cannot use."""


def _finite(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number) or (positive and number <= 0):
        raise ModelError(f"{name} = {value!r} is out of range")
    return number


def _integer(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
        raise ModelError(f"{name} = {value!r} must be an integer from {low} to {high}")
    return int(value)


# ----------------------------------------------------------------------------
# Ring fitted to the block benches
# ----------------------------------------------------------------------------

@dataclass
class RingFit:
    corner: str
    base_hz: list
    slope_hz: list
    curve_hz: list
    kv_hz_per_v: float
    kick_up_hz: float
    kick_down_hz: float
    control_tau_s: float = 0.0
    code_delay_s: float = 0.0

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ModelError(f"corner {self.corner!r} must be a name")
        for name in ("base_hz", "slope_hz", "curve_hz"):
            values = getattr(self, name)
            if not isinstance(values, (list, tuple)) or len(values) != BANDS:
                raise ModelError(f"{name} must hold {BANDS} entries")
            setattr(self, name, [_finite(value, f"{name}[{band}]") for band, value in enumerate(values)])
        self.kv_hz_per_v = _finite(self.kv_hz_per_v, "kv_hz_per_v", positive=True)
        self.kick_up_hz = _finite(self.kick_up_hz, "kick_up_hz", positive=True)
        self.kick_down_hz = _finite(self.kick_down_hz, "kick_down_hz", positive=True)
        for name in ("control_tau_s", "code_delay_s"):
            setattr(self, name, _finite(getattr(self, name), name))
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative")
        for band in range(BANDS):
            for code in (0.0, CODES - 1.0):
                if self.frequency(band, code) <= 0:
                    raise ModelError(f"band {band} has no positive rate at code {code:g}")

    def frequency(self, band, code):
        """Output frequency (Hz) of a band at a DAC code, which may be fractional."""
        band = _integer(band, "band", 0, BANDS - 1)
        code = _finite(code, "code")
        if not 0 <= code <= CODES - 1:
            raise ModelError(f"code {code} lies outside 0 to {CODES - 1}")
        return self.base_hz[band] + self.slope_hz[band] * code + self.curve_hz[band] * code ** 2

    def code_for(self, band, frequency_hz):
        """Fractional DAC code that puts a band at frequency_hz (may lie outside 0 to 15)."""
        band = _integer(band, "band", 0, BANDS - 1)
        target = _finite(frequency_hz, "frequency_hz", positive=True) - self.base_hz[band]
        slope, curve = self.slope_hz[band], self.curve_hz[band]
        if abs(curve) < 1e-12 * abs(slope):
            return target / slope
        root = math.sqrt(max(slope ** 2 + 4 * curve * target, 0.0))
        return (-slope + root) / (2 * curve)

    def band_for(self, frequency_hz):
        """Band whose mid-code rate lies nearest frequency_hz."""
        return min(range(BANDS), key=lambda band: abs(self.frequency(band, 7.5) - frequency_hz))

    def save(self, path, note=None):
        content = {"generated": note} if note else {}
        content.update(asdict(self))
        Path(path).write_text(json.dumps(content, indent=2) + "\n")

    @classmethod
    def load(cls, path):
        try:
            content = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ModelError(f"cannot read a fit from {path}: {error}") from None
        if not isinstance(content, dict):
            raise ModelError(f"{path} holds no fit")
        content.pop("generated", None)
        names = {item.name for item in fields(cls)}
        unknown, missing = set(content) - names, names - set(content) - {"control_tau_s", "code_delay_s"}
        if unknown or missing:
            raise ModelError(f"{path}: unknown keys {sorted(unknown)}, missing keys {sorted(missing)}")
        return cls(**content)


# ----------------------------------------------------------------------------
# One reference cycle
# ----------------------------------------------------------------------------

@dataclass
class Cycle:
    fb_edges: list
    bb: int
    phase_error_s: float
    f_out_hz: float


@dataclass
class _State:
    remaining: float = 0.5      # fb cycles to the next rising edge
    rate: float = 0.0           # ring output frequency now (Hz)
    code_rate: float = 0.0      # rate of the codes in force, before the pulses (Hz)
    pfd: int = 0                # +1 up, -1 down, 0 idle
    last_edge: float = -math.inf
    started: bool = False


class Loop:
    """One reference cycle a step.

    Time runs from the reference edge that opens the cycle. The PFD is a three-state
    machine on the reference and fb edges, and while it is up or down the ring runs
    faster or slower by the kick. A new code takes over from the last one
    code_delay_s after the edge, and the ring rate follows its control through one pole.
    """

    def __init__(self, fit, ref_hz, ratio=16, phase_error_s=0.0, bb_offset_s=0.0):
        if not isinstance(fit, RingFit):
            raise ModelError("fit must be a RingFit")
        self.fit = fit
        self.ref_hz = _finite(ref_hz, "ref_hz", positive=True)
        self.ratio = _integer(ratio, "ratio", 1, 1 << 16)
        self.start_error = _finite(phase_error_s, "phase_error_s")
        self.bb_offset = _finite(bb_offset_s, "bb_offset_s")
        self.period = 1.0 / self.ref_hz
        self.shift = 0.0
        self.state = _State()

    # ---------------------------------------------------------------- interface
    def step(self, band, dac_code, prop_en, prop_gain, ring_en=True):
        rate = self.fit.frequency(band, _integer(dac_code, "dac_code", 0, CODES - 1))
        return self.step_at(rate, prop_en, prop_gain, ring_en)

    def delay_reference(self, seconds):
        """Move the next reference edge, and every one after it, later by seconds."""
        self.shift += _finite(seconds, "seconds")
        if self.period + self.shift <= 0:
            raise ModelError("the reference step removes the whole cycle")

    def step_at(self, rate_hz, prop_en, prop_gain, ring_en=True):
        """As step(), with the ring's rate at the cycle's codes given directly (Hz)."""
        rate_hz = _finite(rate_hz, "rate_hz", positive=True)
        gain = GAIN_STEPS[_integer(prop_gain, "prop_gain", 0, len(GAIN_STEPS) - 1)]
        length = self.period + self.shift
        self.shift = 0.0
        state = self.state
        up = self.fit.kick_up_hz * gain if prop_en else 0.0
        down = self.fit.kick_down_hz * gain if prop_en else 0.0

        if not ring_en:
            # The divider rests in reset with fb low, so the detector calls it late
            state.remaining, state.rate, state.started = 0.5, rate_hz, False
            state.pfd, state.last_edge = 1, -math.inf
            half = 0.5 * self.ratio / rate_hz
            return Cycle(fb_edges=[], bb=int(half > self.bb_offset), phase_error_s=half, f_out_hz=0.0)

        if not state.started:
            self._start(rate_hz, up, down)
            state.code_rate = rate_hz

        # reference edge
        state.pfd = 0 if state.pfd < 0 else 1

        # The ring keeps the last cycle's codes until they reach the DAC
        switch = min(self.fit.code_delay_s, length)
        time, phase, edges = 0.0, 0.0, []
        while True:
            base = state.code_rate if time < switch else rate_hz
            until = switch if time < switch else length
            target = base + self._kick(up, down)
            crossing = self._reach(state.remaining, target, until - time)
            if crossing is None:
                moved = self._advance(target, until - time)
                phase += moved
                state.remaining -= moved
                time = until
                if time < length:
                    continue
                break
            phase += state.remaining
            time += crossing
            edges.append(time)
            state.last_edge = time
            state.remaining = 1.0
            state.pfd = -1 if state.pfd == 0 else 0

        state.last_edge -= length
        state.code_rate = rate_hz
        error = self._error(rate_hz, up)
        return Cycle(fb_edges=edges, bb=int(error > self.bb_offset), phase_error_s=error,
                     f_out_hz=phase * self.ratio / length)

    # ---------------------------------------------------------------- ring
    def _kick(self, up, down):
        return up if self.state.pfd > 0 else -down if self.state.pfd < 0 else 0.0

    def _start(self, rate_hz, up, down):
        """Place the first fb edge phase_error_s from the first reference edge."""
        state = self.state
        if self.start_error < 0:
            state.pfd = -1
            fb_rate = (rate_hz - down) / self.ratio
            state.remaining = (1.0 + self.start_error * fb_rate) % 1.0
            state.last_edge = self.start_error
        else:
            state.pfd = 0
            state.remaining = (self.start_error * rate_hz / self.ratio) % 1.0
        state.rate = rate_hz + self._kick(up, down)
        state.started = True

    def _phase(self, target, time):
        """fb cycles advanced over time with the rate relaxing toward target."""
        tau, start = self.fit.control_tau_s, self.state.rate
        if tau == 0:
            return target * time / self.ratio
        return (target * time + (start - target) * tau * -math.expm1(-time / tau)) / self.ratio

    def _advance(self, target, time):
        moved = self._phase(target, time)
        tau = self.fit.control_tau_s
        self.state.rate = target if tau == 0 else target + (self.state.rate - target) * math.exp(-time / tau)
        return moved

    def _reach(self, cycles, target, limit):
        """Time until the fb phase has advanced by cycles, or None beyond limit."""
        if self._phase(target, limit) < cycles:
            return None
        if cycles <= 0:
            self._advance(target, 0.0)
            return 0.0
        low, high = 0.0, limit
        time = min(limit, cycles * self.ratio / max(target, self.state.rate))
        tau = self.fit.control_tau_s
        for _ in range(NEWTON_LIMIT):
            excess = self._phase(target, time) - cycles
            if abs(excess) < 1e-13 or high - low < 1e-18:
                break
            if excess > 0:
                high = time
            else:
                low = time
            rate = target if tau == 0 else target + (self.state.rate - target) * math.exp(-time / tau)
            guess = time - excess * self.ratio / rate
            time = guess if low < guess < high else 0.5 * (low + high)
        else:
            raise ModelError("fb edge time did not converge")
        self._advance(target, time)
        return time

    def _error(self, rate_hz, up):
        """fb edge minus reference edge at the next comparison.

        When fb is late its edge is predicted with this cycle's codes and the PFD up,
        as the next reference edge will set it.
        """
        state = self.state
        if state.remaining > 0.5:
            if math.isfinite(state.last_edge):
                return state.last_edge
            return -(1.0 - state.remaining) * self.ratio / state.rate
        target = rate_hz + up
        if self.fit.control_tau_s == 0:
            return state.remaining * self.ratio / target
        saved = state.rate
        limit = 4 * state.remaining * self.ratio / min(target, state.rate) + 1e-15
        time = self._reach(state.remaining, target, limit)
        state.rate = saved
        if time is None:
            raise ModelError("fb edge beyond the prediction window")
        return time


# ----------------------------------------------------------------------------
# Integral path, a mirror of the RTL
# ----------------------------------------------------------------------------

class Accumulator:
    """14-bit accumulator of bang-bang decisions, clamped to 0 and 15 codes."""

    def __init__(self, ki_acquire=KI_ACQUIRE, ki_track=KI_TRACK):
        self.ki_acquire = _integer(ki_acquire, "ki_acquire", 0, 255)
        self.ki_track = _integer(ki_track, "ki_track", 0, 255)
        self.value = ACC_RESET

    def clock(self, bb, hold=False, track=False, load=False, load_value=0, ki=None):
        if ki is None:
            ki = self.ki_track if track else self.ki_acquire
        if load:
            self.value = min(_integer(load_value, "load_value", 0, (1 << 14) - 1), ACC_MAX)
        elif hold:
            pass
        elif bb:
            self.value = min(self.value + ki, ACC_MAX)
        else:
            self.value = max(self.value - ki, 0)
        return self.value

    @property
    def at_low(self):
        return self.value == 0

    @property
    def at_high(self):
        return self.value == ACC_MAX


class GainSchedule:
    """KI of each cycle: the tracking KI at every start of acquisition, raised to the
    acquisition KI once bb has held one sign for RUN_LIMIT cycles, and halved at each
    later change of bb until it is back at the tracking KI."""

    def __init__(self, ki_acquire=KI_ACQUIRE, ki_track=KI_TRACK, run_limit=RUN_LIMIT):
        self.ki_acquire = _integer(ki_acquire, "ki_acquire", 0, 255)
        self.ki_track = _integer(ki_track, "ki_track", 0, 255)
        self.run_limit = _integer(run_limit, "run_limit", 1, 31)
        self.step = 0
        self.run = 0
        self.bb_last = 0

    def ki(self, track=False):
        if track or self.step == 0:
            return self.ki_track
        return max(self.ki_acquire >> (self.step - 1), self.ki_track)

    def clock(self, bb, hold=False, track=False, load=False):
        bb = int(bool(bb))
        if load or track:
            self.step, self.run = 0, 0
        elif hold:
            return
        elif bb == self.bb_last:
            if self.run + 1 == self.run_limit:
                self.step = 1
            self.run = min(self.run + 1, self.run_limit)
        else:
            self.run = 0
            if self.step:
                self.step = 0 if self.step == SCHEDULE_STEPS else self.step + 1
        self.bb_last = bb


class Modulator:
    """First-order error-feedback requantiser from 14 to 4 bits with LFSR dither."""

    def __init__(self, dither=True):
        self.dither = bool(dither)
        self.lfsr = LFSR_SEED
        self.residue = 0
        self.code = CODE_RESET

    def clock(self, acc):
        acc = _integer(acc, "acc", 0, (1 << 14) - 1)
        lfsr = self.lfsr
        dither = ((lfsr & 1) - (lfsr >> 1 & 1)) if self.dither else 0
        total = acc + self.residue + dither
        feedback = (lfsr >> 15 ^ lfsr >> 13 ^ lfsr >> 12 ^ lfsr >> 10) & 1
        self.lfsr = (lfsr << 1 & 0xFFFF) | feedback
        if total < 0:
            self.code, self.residue = 0, 0
        elif total >= 1 << 14:
            self.code, self.residue = 15, (1 << FRACTION_BITS) - 1
        else:
            self.code, self.residue = total >> FRACTION_BITS, total & ((1 << FRACTION_BITS) - 1)
        return self.code


# ----------------------------------------------------------------------------
# Closed loop of the model
# ----------------------------------------------------------------------------

@dataclass
class Run:
    errors: np.ndarray          # phase error at each comparison (s)
    codes: np.ndarray           # DAC code applied in each cycle
    bb: np.ndarray
    acc: np.ndarray = field(default=None)


def run_locked(fit, ref_hz, band, cycles, acc_start, prop_gain=1, track=True, hold=False, quantise=True,
               dither=True, start_error_s=0.0, ratio=16, bb_offset_s=0.0, schedule=None):
    """The loop with its integral path: BBPD, accumulator and modulator as in the RTL.

    The decision taken at a reference edge reaches the accumulator at the next edge
    and the code register one edge later. With quantise false the DAC takes the
    accumulator as a fractional code, which leaves the bang-bang path alone. A
    GainSchedule, started as on a load, sets KI in place of the track flag.
    """
    cycles = _integer(cycles, "cycles", 1, 10 ** 7)
    loop = Loop(fit, ref_hz, ratio, start_error_s, bb_offset_s)
    accumulator, modulator = Accumulator(), Modulator(dither)
    if schedule is not None:
        schedule.clock(0, load=True)
    accumulator.value = _integer(acc_start, "acc_start", 0, ACC_MAX)
    for _ in range(3):
        modulator.clock(accumulator.value)
    errors, codes, decisions, values = (np.empty(cycles) for _ in range(4))
    held = 0
    for index in range(cycles):
        code = modulator.code if quantise else accumulator.value / (1 << FRACTION_BITS)
        cycle = loop.step_at(fit.frequency(band, code), True, prop_gain)
        errors[index], codes[index], decisions[index], values[index] = (
            cycle.phase_error_s, code, cycle.bb, accumulator.value)
        modulator.clock(accumulator.value)
        if schedule is None:
            accumulator.clock(held, hold=hold, track=track)
        else:
            accumulator.clock(held, hold=hold, ki=schedule.ki())
            schedule.clock(held, hold=hold)
        held = cycle.bb
    return Run(errors, codes, decisions, values)


def follow(fit, ref_hz, band, codes, shifts, prop_gain=1, start_error_s=0.0, ratio=16):
    """Phase error at each comparison of a loop whose DAC code is given cycle by cycle.

    codes[k] holds over the k-th cycle and may be fractional, and shifts[k] moves the
    reference edge that ends it, so entry k is the error at the (k+1)-th comparison.
    The integral path acts only through the codes.
    """
    if len(codes) != len(shifts):
        raise ModelError(f"{len(codes)} codes and {len(shifts)} shifts")
    loop = Loop(fit, ref_hz, ratio, start_error_s)
    trace, previous = [], 0.0
    for code, shift in zip(codes, shifts):
        loop.delay_reference(shift - previous)
        previous = shift
        trace.append(loop.step_at(fit.frequency(band, code), True, prop_gain).phase_error_s)
    return np.array(trace)


def response(fit, ref_hz, band, code, shifts, prop_gain=1, start_error_s=0.0, ratio=16):
    """Phase error at each comparison with the reference shifted by shifts[k] there,
    less that of an unshifted twin, with the integral path held at a fractional code."""
    codes = [code] * len(shifts)
    calm = follow(fit, ref_hz, band, codes, [0.0] * len(shifts), prop_gain, start_error_s, ratio)
    return follow(fit, ref_hz, band, codes, list(shifts), prop_gain, start_error_s, ratio) - calm


def phase_step(fit, ref_hz, band, code, step_s, cycles, prop_gain=1, start_error_s=0.0, settle=0, ratio=16):
    """Per-cycle phase error after a reference step of step_s (positive: reference later).

    Entry k is the error at the k-th comparison after the step, relative to the same
    loop without the step, so entry 0 is close to -step_s. The integral path is held.
    """
    settle = _integer(settle, "settle", 0, 10 ** 6)
    cycles = _integer(cycles, "cycles", 1, 10 ** 6)
    shifts = [0.0] * (settle + 1) + [_finite(step_s, "step_s")] * (cycles + 1)
    return response(fit, ref_hz, band, code, shifts[1:], prop_gain, start_error_s, ratio)[settle:]


class Transfer:
    """Reference-to-output phase transfer H(f) of the loop, from the model's step responses.

    Steps of both signs are averaged, so the up and down kicks count equally. The
    integral path is held, because the proportional path sets the bandwidth.
    """

    def __init__(self, fit, ref_hz, band, code, prop_gain=1, step_s=2e-12, cycles=512, ratio=16):
        self.ref_hz = _finite(ref_hz, "ref_hz", positive=True)
        followed = np.zeros(cycles + 1)
        for sign in (1.0, -1.0):
            errors = phase_step(fit, ref_hz, band, code, sign * step_s, cycles, prop_gain, ratio=ratio)
            followed += 0.5 * (1.0 + errors / (sign * step_s))
        if abs(followed[-1] - 1.0) > 0.01:
            raise ModelError(f"the step response ends at {followed[-1]:.3f} of the step, not settled")
        self.impulse = np.diff(np.concatenate(([0.0], followed)))

    def gain(self, frequencies):
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        delay = np.exp(-2j * np.pi * np.outer(frequencies, np.arange(self.impulse.size)) / self.ref_hz)
        return delay @ self.impulse

    def error_gain(self, frequencies):
        """|1 - H|, the shaping of noise that enters at the ring."""
        return np.abs(1.0 - self.gain(frequencies))

    def bandwidth(self):
        """Lowest frequency where |H| falls to -3 dB (Hz)."""
        level = math.sqrt(0.5)
        grid = np.geomspace(1e4, 0.5 * self.ref_hz, 400)
        below = np.flatnonzero(np.abs(self.gain(grid)) < level)
        if below.size == 0 or below[0] == 0:
            raise ModelError("the closed-loop response has no -3 dB point below half the reference")
        low, high = grid[below[0] - 1], grid[below[0]]
        for _ in range(60):
            middle = math.sqrt(low * high)
            if abs(self.gain(middle)[0]) >= level:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)


def bandwidth(fit, ref_hz, band, code, prop_gain=1, ratio=16):
    """Closed-loop -3 dB bandwidth (Hz) at a band and fractional code."""
    return Transfer(fit, ref_hz, band, code, prop_gain, ratio=ratio).bandwidth()

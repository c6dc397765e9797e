# ----------------------------------------------------------------------------
# duty.py: duty trim and chopped comparator for the duty search
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

CODE_BITS = 6
CODE_MAX = (1 << CODE_BITS) - 1
NEUTRAL_CODE = 32


class DutyError(ValueError):
    """A trim or comparator description that the plant cannot use."""


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise DutyError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise DutyError(f"{name} = {value!r} is not finite")
    return number


def _code(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= CODE_MAX:
        raise DutyError(f"{name} = {value!r} must be an integer from 0 to {CODE_MAX}")
    return value


@dataclass
class DutyPlant:
    """Trim and detector as fractions of a period (0.5 is 50 %).

    raw_duty is the duty at the neutral code. Bit k of the code adds weights[k]
    when set, so the duty is raw_duty plus the weights of the bits that differ
    from the neutral code, signed by the direction of the difference. The
    comparator offset adds to the duty with dcc_swap low and subtracts with it
    high, since the detector restores the polarity after the chopper.
    """

    raw_duty: float
    weights: list
    offset: float = 0.0
    neutral: int = NEUTRAL_CODE

    def __post_init__(self):
        self.raw_duty = _number(self.raw_duty, "raw_duty")
        if not 0.0 < self.raw_duty < 1.0:
            raise DutyError(f"raw_duty = {self.raw_duty} lies outside 0 to 1")
        if not isinstance(self.weights, (list, tuple)) or len(self.weights) != CODE_BITS:
            raise DutyError(f"weights must hold {CODE_BITS} entries, one a code bit")
        self.weights = [_number(weight, f"weights[{bit}]") for bit, weight in enumerate(self.weights)]
        if any(weight <= 0 for weight in self.weights):
            raise DutyError("every bit weight must be positive, so a higher code gives a higher duty")
        self.offset = _number(self.offset, "offset")
        self.neutral = _code(self.neutral, "neutral")

    def trim(self, code):
        """Duty added by the trim at a code, relative to the neutral code."""
        code = _code(code, "code")
        return sum(weight * (((code >> bit) & 1) - ((self.neutral >> bit) & 1))
                   for bit, weight in enumerate(self.weights))

    def duty(self, code):
        return self.raw_duty + self.trim(code)

    def decide(self, code, swap):
        """Comparator decision: 1 when the duty seen through the offset is above 50 %."""
        if swap not in (0, 1) or isinstance(swap, float):
            raise DutyError(f"swap = {swap!r} must be 0 or 1")
        sign = 1.0 if swap == 0 else -1.0
        return int(self.duty(code) + sign * self.offset > 0.5)

    def best_code(self):
        """Code whose duty lies nearest 50 %."""
        return min(range(CODE_MAX + 1), key=lambda code: abs(self.duty(code) - 0.5))

    def reachable(self):
        """True when 50 % lies between the duties at codes 0 and 63."""
        return self.duty(0) <= 0.5 <= self.duty(CODE_MAX)


def binary_search(plant, swap):
    """The RTL's search on its own: largest code whose decision is 0."""
    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        if not plant.decide(trial, swap):
            code = trial
    return code


def chopped_search(plant):
    """Both searches and the kept code (rounded mean), with the failure flag."""
    first, second = binary_search(plant, 0), binary_search(plant, 1)
    failed = any(code in (0, CODE_MAX) for code in (first, second))
    return first, second, (first + second + 1) // 2, failed

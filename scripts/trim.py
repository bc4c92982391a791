"""The one-point trim's procedures, on any converter that answers convert(vin, zero, offset_code, gain_code)."""

import math

from lux_model import GAIN_CODES, LSB, OFFSET_CODES, RunError

# one offset code moves the reading by half an LSB, one gain code moves C_IN by one of its 256 units
OFFSET_STEP_LSB = 0.5
GAIN_STEP = 1 / 256

# transition searches on the input, from 0 V to VREF, down to 1 uV
SEARCH_LOW_V = 0.0
SEARCH_HIGH_V = 1.2
SEARCH_STEPS = 21


def nearest_code(value):
    """The integer nearest to value, halves rounded up."""
    return math.floor(value + 0.5)


def first_code_reaching(convert, codes, target):
    """The first of codes (in order) at which convert(code) reads target or more, with the count of conversions."""
    count = 0
    for code in codes:
        count += 1
        if convert(code) >= target:
            return code, count
    return None, count


def step_back(found, transition, expected, step):
    """Codes to move from the first code past a transition so that the reading lands on its expected value.

    At the first code whose reading passes the transition, the analog reading lies between the transition and
    one step above it, so it is taken as half a step above, and the distance to the expected reading is
    rounded to whole steps.
    """
    return found + nearest_code((expected - (transition + step / 2)) / step)


def offset_code(converter):
    """TRIM_OS from a conversion of the internal zero: step up from -32 until the code leaves 0, then back.

    The ideal reading of the internal zero is 0 LSB and the first transition lies at +0.5 LSB, so the code
    found is one step below the first that reads 1. Returns the code and the count of conversions.
    """
    found, count = first_code_reaching(lambda code: converter.convert(0.0, True, code, 0), OFFSET_CODES, 1)
    if found is None:
        raise RunError("the internal zero never left code 0 over the offset trim's range")
    if found == OFFSET_CODES[0]:
        raise RunError("the internal zero read above 0 at the lowest offset code, beyond the trim's range")
    return step_back(found, 0.5, 0.0, OFFSET_STEP_LSB), count


def gain_code(converter, offset, vin, expected):
    """TRIM_G at a reference level whose ideal reading is expected (in LSB), with TRIM_OS at offset as found.

    The transition taken is the one just below the expected reading's next code, at most half an LSB away.
    Returns the code and the count of conversions.
    """
    target = math.floor(expected) + 1
    transition = target - 0.5
    step = expected * GAIN_STEP
    if step <= 0:
        raise RunError(f"the reference's reading {expected} LSB is not above zero")
    found, count = first_code_reaching(lambda code: converter.convert(vin, False, offset, code), GAIN_CODES,
                                       target)
    if found is None:
        raise RunError(f"the reference never reached code {target} over the gain trim's range")
    if found == GAIN_CODES[0]:
        raise RunError(f"the reference read {target} or more at the lowest gain code, beyond the trim's range")
    code = step_back(found, transition, expected, step)
    return min(max(code, GAIN_CODES[0]), GAIN_CODES[-1]), count


def transition_v(converter, target, zero=False, offset=0, gain=0, low=SEARCH_LOW_V, high=SEARCH_HIGH_V,
                 steps=SEARCH_STEPS):
    """The input at which the code first reaches target, by bisection between low and high."""
    if converter.convert(low, zero, offset, gain) >= target:
        raise RunError(f"code {target} is reached already at {low} V")
    if converter.convert(high, zero, offset, gain) < target:
        raise RunError(f"code {target} is not reached at {high} V")
    for _ in range(steps):
        middle = (low + high) / 2
        if converter.convert(middle, zero, offset, gain) >= target:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def offset_steps(converter, target=128):
    """Each offset code's step in LSB: the fall of the input's transition to target from one code to the next."""
    levels = [transition_v(converter, target, offset=code) for code in OFFSET_CODES]
    return [(before - after) / LSB for before, after in zip(levels, levels[1:])]


def gain_steps(converter, low_target=16, high_target=240):
    """Each gain code's step in percent: the rise of the slope between two transitions from one code to the next."""
    slopes = []
    for code in GAIN_CODES:
        span = transition_v(converter, high_target, gain=code) - transition_v(converter, low_target, gain=code)
        if span <= 0:
            raise RunError(f"the transitions to {low_target} and {high_target} are not in order at gain {code}")
        slopes.append((high_target - low_target) / span)
    return [100 * (after / before - 1) for before, after in zip(slopes, slopes[1:])]


def bracket(readings, target, expected, step):
    """The residual's interval from conversions at inputs moved by whole steps (LSB) from the trimmed level.

    readings maps each move k to its code. The smallest k whose code reaches target marks the transition at
    target - 0.5 LSB, so the trimmed reading r satisfies target - 0.5 - expected - k * step <= r, and the
    next k down, which must read below target, bounds it from above. Returns (low, high) in LSB.
    """
    reached = sorted(k for k, code in readings.items() if code >= target)
    below = sorted(k for k, code in readings.items() if code < target)
    if not reached or not below:
        raise RunError("the conversions do not lie on both sides of a transition")
    first = reached[0]
    if first - 1 not in below:
        raise RunError(f"the move {first - 1} next below the transition was not converted")
    if below[-1] > first:
        raise RunError("a reading below the transition lies above one that reached it")
    edge = target - 0.5 - expected
    return edge - first * step, edge - (first - 1) * step


def farthest(interval):
    """The end of an interval farthest from zero, with its sign."""
    low, high = interval
    return low if abs(low) > abs(high) else high

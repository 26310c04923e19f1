# ----------------------------------------------------------------------------
# linearity.py  trim, DNL and settling figures of the seam
# ----------------------------------------------------------------------------

import math

from ..studies.study import LSB

DNL_AIM      = 0.875      # LSB
SETTLE_BAND  = LSB / 2    # V
SETTLE_AIM   = 10e-9      # s
CODES        = 64


class LinearityError(ValueError):
    """Figures that cannot be formed from what a run gave."""


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LinearityError(f"{what} = {value!r} is not a number")
    return float(value)


# ----------------------------------------------------------------------------
# Trim code
# ----------------------------------------------------------------------------

def settled_code(decisions, threshold):
    """The code that the binary search ends on: the highest code whose replica output is low.

    decisions maps every code to the replica output in V. The output must
    rise once at most over the codes, or the search has no single answer.
    """
    missing = [code for code in range(CODES) if code not in decisions]
    if missing:
        raise LinearityError(f"no replica output at code {missing[0]}")
    high = [_number(decisions[code], f"replica at code {code}") > threshold for code in range(CODES)]
    changes = sum(1 for first, second in zip(high, high[1:]) if first != second)
    if changes > 1 or (changes == 1 and high[0]):
        raise LinearityError(f"the replica output changes {changes} times over the codes, "
                             f"not once from low to high")
    low = [code for code in range(CODES) if not high[code]]
    return low[-1] if low else 0


def steps(levels):
    """B from one code to the next, in V, refusing a code that does not move B up."""
    values = [_number(value, f"B at code {code}") for code, value in enumerate(levels)]
    if len(values) != CODES:
        raise LinearityError(f"{len(values)} B values for {CODES} codes")
    out = [second - first for first, second in zip(values, values[1:])]
    for code, step in enumerate(out):
        if step <= 0:
            raise LinearityError(f"B does not rise from code {code} to {code + 1} ({step * 1000:+.3f} mV)")
    return out


def largest(values):
    """(index, value) of the greatest; the lower index where two are equal."""
    if not values:
        raise LinearityError("nothing to pick the greatest from")
    index = max(range(len(values)), key=lambda position: (values[position], -position))
    return index, values[index]


def movement(values):
    """Greatest less least, refusing an empty or garbled list."""
    numbers = [_number(value, "a level") for value in values]
    if not numbers:
        raise LinearityError("no values to take the movement of")
    return max(numbers) - min(numbers)


# ----------------------------------------------------------------------------
# DNL
# ----------------------------------------------------------------------------

def transitions(gates, taps, top):
    """T1 to T31: the 21 gate levels, the nine taps T22 to T30 and A as T31."""
    if len(gates) != 21:
        raise LinearityError(f"{len(gates)} gate levels, not 21")
    if len(taps) != 9:
        raise LinearityError(f"{len(taps)} ladder taps, not the nine of T22 to T30")
    out = [_number(value, f"T{index}") for index, value in enumerate(list(gates) + list(taps) + [top], 1)]
    return out


def dnl(levels, lsb=LSB):
    """DNL of codes 1 to 30 in LSB, from T1 to T31."""
    if len(levels) != 31:
        raise LinearityError(f"{len(levels)} transitions, not T1 to T31")
    values = [_number(value, f"T{index}") for index, value in enumerate(levels, 1)]
    return [(values[code] - values[code - 1]) / lsb - 1 for code in range(1, 31)]


def _worst(values, what):
    if not values:
        raise LinearityError(f"no {what} to judge")
    numbers = [_number(value, f"{what} {index}") for index, value in enumerate(values, 1)]
    index = max(range(len(numbers)), key=lambda position: (abs(numbers[position]), -position))
    return index + 1, numbers[index]


def worst_dnl(values):
    """(code, DNL) of the largest magnitude; the lower code where two are equal."""
    return _worst(values, "DNL of code")


def inl(levels, lsb=LSB, first=0.625):
    """Each of T1 to T31 less its ideal place, in LSB."""
    if len(levels) != 31:
        raise LinearityError(f"{len(levels)} transitions, not T1 to T31")
    return [(_number(value, f"T{k}") - (first + k * lsb)) / lsb for k, value in enumerate(levels, 1)]


def worst_inl(values):
    """(k, INL) of the largest magnitude; the lower k where two are equal."""
    return _worst(values, "INL of T")


def dnl_misses(values, aim=DNL_AIM):
    """(code, DNL) of every code past the aim."""
    return [(code, value) for code, value in enumerate(values, 1) if abs(value) > aim + 1e-12]


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settle_time(times, values, final, start, band=SETTLE_BAND):
    """Time from start until the wave enters the band about final and stays in it, in s.

    A wave that is outside the band at its last sample has not settled,
    which raises rather than reading as the run's length.
    """
    if len(times) != len(values) or len(times) < 2:
        raise LinearityError(f"{len(times)} times for {len(values)} samples")
    final = _number(final, "the final value")
    previous = None
    last_outside = None
    for time, value in zip(times, values):
        time, value = _number(time, "a sample time"), _number(value, "a sample")
        if previous is not None and time < previous:
            raise LinearityError(f"sample time {time:.4g} s runs backwards")
        previous = time
        if abs(value - final) > band:
            last_outside = time
    if abs(_number(values[-1], "the last sample") - final) > band:
        raise LinearityError(f"still {abs(values[-1] - final) * 1000:.1f} mV from its final value at "
                             f"{times[-1] * 1e9:.1f} ns")
    if last_outside is None or last_outside <= start:
        return 0.0
    return last_outside - start


def slowest(settles):
    """(name, time) of the tap that settles last; the first named where two are equal."""
    if not settles:
        raise LinearityError("no taps to judge the settling of")
    names = list(settles)
    name = max(names, key=lambda item: (_number(settles[item], f"settling of {item}"), -names.index(item)))
    return name, settles[name]


def late(settles, aim=SETTLE_AIM):
    """(name, time) of every tap that settles past the aim."""
    return [(name, time) for name, time in settles.items() if _number(time, f"settling of {name}") > aim + 1e-15]

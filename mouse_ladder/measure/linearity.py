# ----------------------------------------------------------------------------
# linearity.py  trim, DNL, INL and settling figures of the seam
# ----------------------------------------------------------------------------

import math
import numbers
from collections.abc import Mapping

from . import encoder

LSB          = 0.025      # V, 0.8 V over 32 codes
DNL_AIM      = 0.875      # LSB
SETTLE_BAND  = LSB / 2    # V
SETTLE_AIM   = 10e-9      # s
CODES        = 64
BOTTOM       = 0.625      # V, input range
TOP          = 1.425      # V


class LinearityError(ValueError):
    """Figures that cannot be formed from what a run gave."""


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise LinearityError(f"{what} = {value!r} is not a number")
    return float(value)


def _list(values, what):
    if values is None or isinstance(values, (str, bytes, Mapping)):
        raise LinearityError(f"{what}: {values!r} is not a list")
    try:
        return list(values)
    except TypeError:
        raise LinearityError(f"{what}: {values!r} is not a list") from None


def _mapping(values, what):
    if not isinstance(values, Mapping):
        raise LinearityError(f"{what}: {values!r} is not a table")
    return values


def _levels(levels):
    values = _list(levels, "transitions")
    if len(values) != encoder.TRANSITIONS:
        raise LinearityError(f"{len(values)} transitions, not T1 to T31")
    return [_number(value, f"T{index}") for index, value in enumerate(values, 1)]


def _lsb(lsb):
    value = _number(lsb, "the LSB")
    if value <= 0:
        raise LinearityError(f"an LSB of {value:g} V")
    return value


# ----------------------------------------------------------------------------
# Trim code
# ----------------------------------------------------------------------------

def settled_code(decisions, threshold):
    """The code that the binary search ends on: the highest code whose replica output is low.

    decisions maps every code to the replica output in V. The output must
    rise once at most over the codes, or the search has no single answer.
    """
    decisions = _mapping(decisions, "replica outputs")
    threshold = _number(threshold, "the replica threshold")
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
    values = [_number(value, f"B at code {code}") for code, value in enumerate(_list(levels, "B values"))]
    if len(values) != CODES:
        raise LinearityError(f"{len(values)} B values for {CODES} codes")
    out = [second - first for first, second in zip(values, values[1:])]
    for code, step in enumerate(out):
        if step <= 0:
            raise LinearityError(f"B does not rise from code {code} to {code + 1} ({step * 1000:+.3f} mV)")
    return out


def largest(values):
    """(index, value) of the greatest; the lower index where two are equal."""
    found = [_number(value, f"value {index}") for index, value in enumerate(_list(values, "values"))]
    if not found:
        raise LinearityError("nothing to pick the greatest from")
    index = max(range(len(found)), key=lambda position: (found[position], -position))
    return index, found[index]


def movement(values):
    """Greatest less least, refusing an empty or garbled list."""
    found = [_number(value, "a level") for value in _list(values, "levels")]
    if not found:
        raise LinearityError("no values to take the movement of")
    return max(found) - min(found)


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def transitions(gates, taps, top):
    """T1 to T31: the 21 gate levels, the nine taps T22 to T30 and A as T31."""
    gates, taps = _list(gates, "gate levels"), _list(taps, "ladder taps")
    if len(gates) != 21:
        raise LinearityError(f"{len(gates)} gate levels, not 21")
    if len(taps) != 9:
        raise LinearityError(f"{len(taps)} ladder taps, not the nine of T22 to T30")
    return [_number(value, f"T{index}") for index, value in enumerate(gates + taps + [top], 1)]


def code_widths(levels):
    """Width in V of each code 0 to 31 that the encoder gives as VIN sweeps T1 to T31.

    The code can change only at a level, so it is read once in each span
    between neighbouring sorted levels. Codes 0 and 31 reach past the lowest
    and highest level and carry only what lies between them.
    """
    values = _levels(levels)
    edges = sorted(set(values))
    widths = [0.0] * encoder.CODES
    for low, high in zip(edges, edges[1:]):
        widths[encoder.code_at(values, low)] += high - low
    return widths


def missing_codes(levels, bottom=BOTTOM, top=TOP):
    """(count, codes) of the codes that the encoder never gives for VIN from bottom to top."""
    values = _levels(levels)
    bottom, top = _number(bottom, "the bottom of the range"), _number(top, "the top of the range")
    if top <= bottom:
        raise LinearityError(f"the range {bottom:g} V to {top:g} V is empty")
    edges = sorted({bottom, top} | {value for value in values if bottom < value < top})
    given = {encoder.code_at(values, low) for low in edges[:-1]}
    missing = [code for code in range(encoder.CODES) if code not in given]
    return len(missing), missing


# ----------------------------------------------------------------------------
# DNL
# ----------------------------------------------------------------------------

def dnl(levels, lsb=LSB):
    """DNL of codes 1 to 30 in LSB, from the widths that the encoder gives."""
    lsb = _lsb(lsb)
    widths = code_widths(levels)
    return [widths[code] / lsb - 1 for code in range(1, 31)]


def _worst(values, what):
    found = [_number(value, f"{what} {index}") for index, value in enumerate(_list(values, what), 1)]
    if not found:
        raise LinearityError(f"no {what} to judge")
    index = max(range(len(found)), key=lambda position: (abs(found[position]), -position))
    return index + 1, found[index]


def worst_dnl(values):
    """(code, DNL) of the largest magnitude; the lower code where two are equal."""
    return _worst(values, "DNL of code")


def dnl_misses(values, aim=DNL_AIM):
    """(code, DNL) of every code past the aim."""
    aim = _number(aim, "the DNL aim")
    found = [_number(value, f"DNL of code {code}") for code, value in enumerate(_list(values, "DNL"), 1)]
    return [(code, value) for code, value in enumerate(found, 1) if abs(value) > aim + 1e-12]


# ----------------------------------------------------------------------------
# INL
# ----------------------------------------------------------------------------

def density_transitions(levels):
    """T1 to T31 of the transfer function that the encoder gives, in V, from its code widths.

    The transitions are counted up from the lowest level, code 0 first, so
    two levels out of order that the vote sorts read as if they were in order.
    """
    values = _levels(levels)
    widths = code_widths(values)
    out = [min(values) + widths[0]]
    for code in range(1, encoder.TRANSITIONS):
        out.append(out[-1] + widths[code])
    return out


def inl_absolute(levels, lsb=LSB, bottom=BOTTOM):
    """Each transition that the encoder gives less its ideal place, bottom + k LSB, in LSB."""
    lsb, bottom = _lsb(lsb), _number(bottom, "the bottom of the range")
    return [(value - (bottom + k * lsb)) / lsb for k, value in enumerate(density_transitions(levels), 1)]


def inl_endpoint(levels):
    """Each transition that the encoder gives less the line through its T1 and T31, in LSB of that line."""
    values = density_transitions(levels)
    step = (values[-1] - values[0]) / (encoder.TRANSITIONS - 1)
    if step <= 0:
        raise LinearityError(f"T31 at {values[-1]:.4f} V is not above T1 at {values[0]:.4f} V "
                             f"on the transfer function that the encoder gives")
    return [(value - (values[0] + (k - 1) * step)) / step for k, value in enumerate(values, 1)]


def worst_inl(values):
    """(k, INL) of the largest magnitude; the lower k where two are equal."""
    return _worst(values, "INL of T")


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settle_time(times, values, final, start, band=SETTLE_BAND):
    """Time from start until the wave enters the band about final and stays in it, in s.

    A wave that is outside the band at its last sample has not settled,
    which raises rather than reading as the run's length.
    """
    times, values = _list(times, "sample times"), _list(values, "samples")
    if len(times) != len(values) or len(times) < 2:
        raise LinearityError(f"{len(times)} times for {len(values)} samples")
    final = _number(final, "the final value")
    start, band = _number(start, "the start"), _number(band, "the band")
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
    if not _mapping(settles, "settling times"):
        raise LinearityError("no taps to judge the settling of")
    names = list(settles)
    name = max(names, key=lambda item: (_number(settles[item], f"settling of {item}"), -names.index(item)))
    return name, settles[name]


def late(settles, aim=SETTLE_AIM):
    """(name, time) of every tap that settles past the aim."""
    aim = _number(aim, "the settling aim")
    return [(name, time) for name, time in _mapping(settles, "settling times").items()
            if _number(time, f"settling of {name}") > aim + 1e-15]

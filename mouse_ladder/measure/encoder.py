# ----------------------------------------------------------------------------
# encoder.py  the digital block's encoder, bit for bit
# ----------------------------------------------------------------------------

TRANSITIONS = 31
CODES       = 32


class EncoderError(ValueError):
    """A comparator word that the encoder cannot be given."""


def _bits(bits):
    if bits is None or isinstance(bits, (str, bytes)):
        raise EncoderError(f"{bits!r} is not a list of comparator bits")
    try:
        values = list(bits)
    except TypeError:
        raise EncoderError(f"{bits!r} is not a list of comparator bits") from None
    if len(values) != TRANSITIONS:
        raise EncoderError(f"{len(values)} comparator bits, not T1 to T{TRANSITIONS}")
    for index, value in enumerate(values, 1):
        if value not in (0, 1):
            raise EncoderError(f"T{index} = {value!r} is not a bit")
    return [int(value) for value in values]


def encode(bits):
    """The code D that the encoder gives for T1 to T31, each 0 or 1."""
    level = [1] + _bits(bits) + [0]

    # Three-input majority
    clean = [1] + [1 if level[k - 1] + level[k] + level[k + 1] >= 2 else 0 for k in range(1, TRANSITIONS + 1)]

    # One-hot transition
    edge_at = [clean[k] & (1 - (clean[k + 1] if k < TRANSITIONS else 0)) for k in range(CODES)]

    # OR of the marked positions
    code = 0
    for position, marked in enumerate(edge_at):
        if marked:
            code |= position
    return code


def word(levels, vin):
    """T1 to T31 for an input vin: 1 where vin is at or above the level."""
    return [1 if vin >= level else 0 for level in levels]


def code_at(levels, vin):
    """The code that the encoder gives for levels T1 to T31 and an input vin."""
    return encode(word(levels, vin))

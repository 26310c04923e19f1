# ----------------------------------------------------------------------------
# ladder_segment.py  res_high_po ladder segment generator
# ----------------------------------------------------------------------------

import dataclasses

from ..flow import rules, sizes
from ..flow.layout import Box, Canvas, nm
from ..flow.sizes import SizeError
from . import guard_ring

WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
MIN_LENGTH = 0.5      # um, the kit's shortest res_high_po
MAX_UNITS = 64


@dataclasses.dataclass(frozen=True)
class Params:
    width: float = 1.41        # um, one of the kit's res_high_po widths
    length: float = 2.0        # um, one unit as the kit's model counts it
    units: int = 16
    taps: tuple = ()           # inner taps brought out; both ends always are
    ring_width: float = 0.41
    contact_pitch: float = 0.5


def model(params):
    return f"res_high_po_{WIDTHS[params.width]}"


def tap_nets(params):
    return [f"T{index}" for index in range(params.units + 1)]


def ports(params):
    out = sorted({0, params.units, *params.taps})
    return [(f"T{index}", "inout") for index in out] + [("B", "inout")]


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def check(params):
    if params.width not in WIDTHS:
        raise SizeError("width", f"width: {params.width!r} um is not a res_high_po width of the kit "
                                 f"({', '.join(f'{width:g}' for width in WIDTHS)})")
    if not isinstance(params.length, (int, float)) or isinstance(params.length, bool):
        raise SizeError("length", f"length: {params.length!r} is not a length in um")
    if params.length < MIN_LENGTH:
        raise SizeError("length", f"length: {params.length} um is below the kit's {MIN_LENGTH} um")
    try:
        nm(params.length)
    except ValueError as error:
        raise SizeError("length", f"length: {error}") from None
    sizes.check_count("units", params.units, 1, MAX_UNITS)
    if not isinstance(params.taps, tuple):
        raise SizeError("taps", f"taps: {params.taps!r} is not a tuple of tap numbers")
    for tap in params.taps:
        if not isinstance(tap, int) or isinstance(tap, bool) or not 0 <= tap <= params.units:
            raise SizeError("taps", f"taps: {tap!r} is not a tap from 0 to {params.units}")
    guard_ring.check("ptap", params.ring_width, params.contact_pitch)


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# The strip runs up the y axis. Magic extracts a unit's length as its
# body plus 0.16 um, the part of the heads that the model counts, so the
# body is drawn that much shorter than the unit length.

HEAD            = 2160   # contact head, licon slot and its enclosure
HEAD_LENGTH     = 160    # of the unit length that lies in the heads
END_SPACE       = 520    # head to head between separate strips
SLOT_X          = 80     # mcon area inside the head
SLOT_Y          = 90
PAD_X           = 50     # m1 pad inside the head
PAD_Y           = 30
RESISTOR_TO_TAP = 500    # poly resistor to the ring diffusion, 480 in the rules


@dataclasses.dataclass
class Strip:
    heads: list     # every head box, bottom to top
    bodies: list


def strip(canvas, width, body, units, bottom):
    """One run of units on shared heads, from y = bottom upward."""
    heads, bodies, y = [], [], bottom
    for unit in range(units + 1):
        heads.append(canvas.paint("xpc", Box(0, y, width, y + HEAD)))
        y += HEAD
        if unit < units:
            bodies.append(canvas.paint("xhrpoly", Box(0, y, width, y + body)))
            y += body
    return Strip(heads, bodies)


def pad(canvas, head):
    canvas.paint("mcon", Box(head.left + SLOT_X, head.bottom + SLOT_Y, head.right - SLOT_X, head.top - SLOT_Y))
    return canvas.paint("m1", Box(head.left + PAD_X, head.bottom + PAD_Y, head.right - PAD_X, head.top - PAD_Y))


def layout(cell, params):
    check(params)
    canvas = Canvas(cell)
    width = nm(params.width)
    body = nm(params.length) - HEAD_LENGTH

    # Dummy, segment, dummy
    low = strip(canvas, width, body, 1, 0)
    start = low.heads[-1].top + END_SPACE
    chain = strip(canvas, width, body, params.units, start)
    high = strip(canvas, width, body, 1, chain.heads[-1].top + END_SPACE)

    # Tap pads
    brought = {name for name, _ in ports(params)}
    pads = [pad(canvas, head) for head in chain.heads]

    # Ring
    extent = canvas.extent()
    inner = extent.grow(RESISTOR_TO_TAP)
    ring = guard_ring.draw(canvas, "ptap", inner, "B", params.ring_width, params.contact_pitch)

    # Dummy heads tied to the ring in li, straight across to its left side
    left_li = ring.li[2]
    for head in low.heads + high.heads:
        middle = int(head.centre_y) - int(head.centre_y) % 5
        canvas.paint("li", Box(left_li.left, middle - rules.RING_LI // 2, head.left, middle + rules.RING_LI // 2))

    for index, box in enumerate(pads):
        name = f"T{index}"
        if name in brought:
            canvas.port(name, "m1", box)
    return canvas


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def schematic(params):
    """Ports and devices, written from the parameters alone."""
    from ..flow.xschem import Port, resistor

    check(params)
    nets = tap_nets(params)
    elements = [resistor(f"R{unit}", model(params), nets[unit - 1], nets[unit], "B", params.length)
                for unit in range(1, params.units + 1)]
    for end in (1, 2):
        elements.append(resistor(f"RDUMMY{end}", model(params), "B", "B", "B", params.length))
    return [Port(name, direction) for name, direction in ports(params)], elements

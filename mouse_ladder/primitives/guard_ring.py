# ----------------------------------------------------------------------------
# guard_ring.py  ptap or ntap ring with li and met1 strap
# ----------------------------------------------------------------------------

import dataclasses

from ..flow import rules
from ..flow.layout import Box, nm
from ..flow.sizes import SizeError


@dataclasses.dataclass(frozen=True)
class Ring:
    inner: Box
    outer: Box
    li: list
    metal: list


KINDS = {"ptap": ("psd", "psc"), "ntap": ("nsd", "nsc")}


def check(kind, width, pitch):
    """Reject a ring the kit cannot draw, in um."""
    if kind not in KINDS:
        raise SizeError("kind", f"kind: guard ring kind {kind!r} is not one of {', '.join(KINDS)}")
    if width < rules.TAP_WIDTH / 1000:
        raise SizeError("ring_width", f"ring_width: {width} um is below the {rules.TAP_WIDTH / 1000} um that a licon with its tap enclosure needs")
    if pitch < rules.MCON_PITCH / 1000:
        raise SizeError("contact_pitch", f"contact_pitch: {pitch} um is below the {rules.MCON_PITCH / 1000} um mcon pitch")
    for name, value in (("ring_width", width), ("contact_pitch", pitch)):
        try:
            nm(value)
        except ValueError as error:
            raise SizeError(name, f"{name}: {error}") from None


def contacts(start, end, pitch):
    """Left edges of contacts spread evenly over [start, end]."""
    span = end - start - rules.CONTACT
    if span < 0:
        return []
    count = span // pitch + 1
    first = start + (span - (count - 1) * pitch) // 2
    first -= first % 5
    return [first + index * pitch for index in range(count)]


def draw(canvas, kind, inner, net, width=0.41, pitch=0.5, well=None):
    """Close a tap ring around the inner box and label its metal as net."""
    check(kind, width, pitch)
    tap, contact = KINDS[kind]
    width, pitch = nm(width), nm(pitch)
    outer = inner.grow(width)
    sides = [Box(outer.left, outer.bottom, outer.right, inner.bottom),
             Box(outer.left, inner.top, outer.right, outer.top),
             Box(outer.left, inner.bottom, inner.left, inner.top),
             Box(inner.right, inner.bottom, outer.right, inner.top)]

    # Diffusion and cuts
    for side in sides:
        canvas.paint(tap, side)
    half = rules.CONTACT // 2
    middle = width // 2
    margin = 80
    cuts = []
    for side in sides[:2]:
        y = side.bottom + middle - half
        cuts += [Box(x, y, x + rules.CONTACT, y + rules.CONTACT)
                 for x in contacts(outer.left + middle - half, outer.right - middle + half, pitch)]
    for side in sides[2:]:
        x = side.left + middle - half
        cuts += [Box(x, y, x + rules.CONTACT, y + rules.CONTACT)
                 for y in contacts(inner.bottom + margin, inner.top - margin, pitch)]
    for cut in cuts:
        canvas.paint(contact, cut)

    # Straps
    li, metal = [], []
    for strap, strap_width, out in ((li, rules.RING_LI, "li"), (metal, rules.RING_M1, "m1")):
        inset = (width - strap_width) // 2
        centre = Box(outer.left + inset, outer.bottom + inset, outer.right - inset, outer.top - inset)
        hole = centre.grow(-strap_width)
        for box in (Box(centre.left, centre.bottom, centre.right, hole.bottom),
                    Box(centre.left, hole.top, centre.right, centre.top),
                    Box(centre.left, hole.bottom, hole.left, hole.top),
                    Box(hole.right, hole.bottom, centre.right, hole.top)):
            strap.append(canvas.paint(out, box))
    for cut in cuts:
        canvas.paint("mcon", cut)

    if well:
        canvas.paint(well, outer.grow(rules.WELL_ENCLOSURE))
    canvas.port(net, "m1", metal[0])
    return Ring(inner, outer, li, metal)


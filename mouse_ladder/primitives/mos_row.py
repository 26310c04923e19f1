# ----------------------------------------------------------------------------
# mos_row.py  one row of gate fingers on shared diffusion
# ----------------------------------------------------------------------------

import dataclasses

from ..flow import rules
from ..flow.layout import Box, Canvas, nm
from . import guard_ring

ROW_FINGERS = 32   # bound on a generator's finger count


@dataclasses.dataclass(frozen=True)
class Finger:
    net: str            # gate net
    side: str           # "top", "bottom" or "dummy"
    lvt: bool = False   # low-threshold device


@dataclasses.dataclass
class Row:
    """Where each part of a drawn row lies, for the ring and the ports."""

    columns: list
    gates: list
    buses: dict
    diffusion: Box
    ring: object = None
    sides: dict = None     # (net, side) to the drawn bus


POLARITY = {
    "n": {"diffusion": "ndiff", "contact": "ndc", "ring": "ptap", "well": None,    "lvt": "nfetlvt"},
    "p": {"diffusion": "pdiff", "contact": "pdc", "ring": "ntap", "well": "nwell", "lvt": "pfetlvt"},
}


def _five(value):
    return int(value) - int(value) % 5


def column_widths(fingers):
    """Width of each source and drain column, wide where an lvt finger meets one that is not."""
    widths = [rules.COLUMN] * (len(fingers) + 1)
    for index in range(1, len(fingers)):
        if fingers[index - 1].lvt != fingers[index].lvt:
            widths[index] = rules.LVT_COLUMN
    return widths


def draw(canvas, polarity, w, l, fingers, columns, top, bottom, rail,
         ring_width=0.41, contact_pitch=0.5, full_straps=False, rail_side="bottom", bare=()):
    """Draw fingers between columns, straps, buses and the ring.

    fingers and columns run left to right, one more column than fingers.
    top and bottom name the bus nets from the diffusion outward, and a net
    may have a bus on each side. A column reaches every bus of its net. A
    strap whose net is also a column net joins those columns where they
    cross it. Columns on the rail net and dummy gates are tied to the ring,
    the end columns in li and any inner rail column in met1 straight to the
    ring on rail_side. A column named None is bare diffusion between two
    fingers in series. With full_straps both straps span every device
    finger and every bus spans the same length, so that mirrored nets see
    the same wiring. An lvt finger gets the low-threshold type over its
    gate, and a column between an lvt finger and one that is not is drawn
    rules.LVT_COLUMN wide. A column whose net is in bare carries li alone
    over the diffusion and meets m1 at one mcon on the end facing its bus.
    """
    kind = POLARITY[polarity]
    if len(columns) != len(fingers) + 1:
        raise ValueError("a row needs one column more than it has fingers")
    if columns[0] != rail or columns[-1] != rail or fingers[0].side != "dummy" or fingers[-1].side != "dummy":
        raise ValueError("a row starts and ends with a dummy on a rail column")
    if rail_side not in ("top", "bottom"):
        raise ValueError(f"rail side {rail_side!r} is neither top nor bottom")
    gap = rules.GATE_EXTENSION + rules.BAR_GAP
    strap_low = w + gap
    strap_high = strap_low + rules.BAR
    under_high = -gap
    under_low = under_high - rules.BAR
    dummy_low = strap_high + rules.POLY_SPACE
    dummy_high = dummy_low + rules.BAR
    top_first = strap_high + 50
    bottom_first = under_low - 50

    # Columns and gates along x
    column_boxes, gate_boxes, x = [], [], 0
    for index, (net, width) in enumerate(zip(columns, column_widths(fingers))):
        column_boxes.append(Box(x, 0, x + width, w))
        x += width
        if index < len(fingers):
            gate_boxes.append(Box(x, 0, x + l, w))
            x += l
    diffusion = canvas.paint(kind["diffusion"], Box(0, 0, x, w))

    # Source and drain contacts
    inner_rail = [box for box, net in zip(column_boxes[1:-1], columns[1:-1]) if net == rail]
    for box, net in zip(column_boxes, columns):
        if net is None:
            continue
        cut = Box(_cut_left(box), rules.DIFF_ENCLOSURE, _cut_left(box) + rules.CONTACT, w - rules.DIFF_ENCLOSURE)
        canvas.paint(kind["contact"], cut)
        canvas.paint("li", Box(cut.left, -20, cut.right, w + 20))
        if net in bare:
            continue
        if net != rail or box in inner_rail:
            canvas.paint("mcon", cut)
            canvas.paint("m1", _column_metal(box, 0, w))

    # Buses
    buses = {}
    for order, net in enumerate(top):
        low = top_first + order * rules.BUS_PITCH
        buses[net, "top"] = (low, low + rules.BUS, [])
    for order, net in enumerate(bottom):
        high = bottom_first - order * rules.BUS_PITCH
        buses[net, "bottom"] = (high - rules.BUS, high, [])

    def sides(net):
        return [side for name, side in buses if name == net]

    def reach(net, side, box, start):
        """Run m1 from start to the bus of net on side, over box's column, and drop a via."""
        low, high, vias = buses[net, side]
        metal = _column_metal(box, 0, 0)
        if side == "top":
            canvas.paint("m1", Box(metal.left, start, metal.right, high))
        else:
            canvas.paint("m1", Box(metal.left, low, metal.right, start))
        via = Box(metal.left, low + rules.VIA1_EXTRA, metal.right, high - rules.VIA1_EXTRA)
        canvas.paint("via1", via)
        vias.append(via)

    for box, net in zip(column_boxes, columns):
        if net == rail or net is None:
            continue
        if not sides(net):
            raise ValueError(f"column net {net} has no bus")
        for side in sides(net):
            if net not in bare:
                reach(net, side, box, w if side == "top" else 0)
                continue
            left = _cut_left(box)
            low = w - rules.DIFF_ENCLOSURE - rules.CONTACT if side == "top" else rules.DIFF_ENCLOSURE
            mcon = canvas.paint("mcon", Box(left, low, left + rules.CONTACT, low + rules.CONTACT))
            start = mcon.bottom - rules.M1_MCON_END if side == "top" else mcon.top + rules.M1_MCON_END
            reach(net, side, box, start)

    # Gate fingers and straps
    devices = [index for index, finger in enumerate(fingers) if finger.side != "dummy"]
    for side in ("top", "bottom"):
        chosen = [index for index, finger in enumerate(fingers) if finger.side == side]
        if not chosen:
            continue
        net = fingers[chosen[0]].net
        if any(fingers[index].net != net for index in chosen):
            raise ValueError(f"the {side} strap joins gates of more than one net")
        if side == "top":
            low, high = strap_low, strap_high
        else:
            low, high = under_low, under_high
        cuts = []
        for index in chosen:
            gate = gate_boxes[index]
            left = _five(gate.centre_x - rules.CONTACT / 2)
            cuts.append(Box(left, low + rules.POLY_END, left + rules.CONTACT, high - rules.POLY_END))
        span = devices if full_straps else chosen
        poly_left = min(_five(gate_boxes[span[0]].centre_x - rules.CONTACT / 2) - rules.POLY_ENCLOSURE,
                        gate_boxes[span[0]].left)
        poly_right = max(_five(gate_boxes[span[-1]].centre_x - rules.CONTACT / 2) + rules.CONTACT
                         + rules.POLY_ENCLOSURE, gate_boxes[span[-1]].right)
        canvas.paint("poly", Box(poly_left, low, poly_right, high))
        for cut in cuts:
            canvas.paint("pc", cut)

        # Strap contacts sit over columns of its own net that pass through
        # it, or else over columns that leave on the far side
        within = [(box, column) for box, column in zip(column_boxes, columns)
                  if poly_left - box.width <= box.left and box.right <= poly_right + box.width]
        joined = side in sides(net) and any(column == net for _, column in within)
        if joined:
            free = [box for box, column in within if column == net]
        elif side in sides(net):
            free = [box for box, column in within
                    if (column != rail and side not in sides(column)) or (box in inner_rail and side != rail_side)]
        else:
            raise ValueError(f"the {side} strap net {net} has no bus on its side")
        if not free:
            raise ValueError(f"no column is free for the {side} gate strap")
        mcons = []
        for box in free:
            left = _cut_left(box)
            mcons.append(Box(left, low + rules.POLY_END, left + rules.CONTACT, high - rules.POLY_END))
        left, right = min(cuts[0].left, mcons[0].left), max(cuts[-1].right, mcons[-1].right)
        if full_straps:
            left, right = min(left, poly_left), max(right, poly_right)
        canvas.paint("li", Box(left, low, right, high))
        for mcon, box in zip(mcons, free):
            canvas.paint("mcon", mcon)
            canvas.paint("m1", _column_metal(box, low + 20, high - 20))
            if not joined:
                reach(net, side, box, high - 20 if side == "top" else low + 20)

    for index, finger in enumerate(fingers):
        gate = gate_boxes[index]
        if finger.side == "top":
            canvas.paint("poly", Box(gate.left, -rules.GATE_EXTENSION, gate.right, strap_low))
        elif finger.side == "bottom":
            canvas.paint("poly", Box(gate.left, under_high, gate.right, w + rules.GATE_EXTENSION))
        else:
            canvas.paint("poly", Box(gate.left, -rules.GATE_EXTENSION, gate.right, dummy_low))
            left = _five(gate.centre_x - rules.CONTACT / 2)
            cut = Box(left, dummy_low + rules.POLY_END, left + rules.CONTACT, dummy_high - rules.POLY_END)
            canvas.paint("poly", Box(min(cut.left - rules.POLY_ENCLOSURE, gate.left), dummy_low,
                                     max(cut.right + rules.POLY_ENCLOSURE, gate.right), dummy_high))
            canvas.paint("pc", cut)
            rail_column = column_boxes[index] if index == 0 else column_boxes[index + 1]
            rail_cut_left = _cut_left(rail_column)
            canvas.paint("li", Box(min(cut.left, rail_cut_left), dummy_low,
                                   max(cut.right, rail_cut_left + rules.CONTACT), dummy_high))

    # Low-threshold gates
    for finger, gate in zip(fingers, gate_boxes):
        if finger.lvt:
            canvas.paint(kind["lvt"], gate)

    # Buses in m2
    placed, drawn = {}, {}
    every = [via for _, _, vias in buses.values() for via in vias]
    for (net, side), (low, high, vias) in buses.items():
        if not vias:
            raise ValueError(f"bus {net} on the {side} reaches no column or strap")
        reached = every if full_straps else vias
        box = Box(min(via.left for via in reached) - rules.VIA1_EXTRA, low,
                  max(via.right for via in reached) + rules.VIA1_EXTRA, high)
        drawn[net, side] = canvas.paint("m2", box)
        placed.setdefault(net, box)

    # Ring, and the rail columns tied up to it
    inner = canvas.extent().grow(rules.RING_CLEARANCE)
    ring = guard_ring.draw(canvas, kind["ring"], inner, rail, ring_width, contact_pitch, kind["well"])
    reach_ring = ring.li[1].bottom + rules.CONTACT
    for box in (column_boxes[0], column_boxes[-1]):
        left = _cut_left(box)
        canvas.paint("li", Box(left, w, left + rules.CONTACT, reach_ring))
    for box in inner_rail:
        if rail_side == "top":
            canvas.paint("m1", _column_metal(box, w, ring.metal[1].top))
        else:
            canvas.paint("m1", _column_metal(box, ring.metal[0].bottom, 0))
    return Row(column_boxes, gate_boxes, placed, diffusion, ring, drawn)


def cell(name, params, fingers, columns, top, bottom, ports, rail="B", full_straps=False):
    """A whole row cell with its buses labelled; the ring already carries the rail."""
    canvas = Canvas(name)
    row = draw(canvas, params.polarity, nm(params.w), nm(params.l), fingers, columns, top, bottom,
               rail, params.ring_width, params.contact_pitch, full_straps)
    for port, direction in ports:
        if port in row.buses:
            canvas.port(port, "m2", row.buses[port], direction)
    return canvas


def _cut_left(box):
    """Left edge of a column's contacts, centred in the column on the grid."""
    return box.left + _five((box.width - rules.CONTACT) // 2)


def _column_metal(box, low, high):
    centre = _cut_left(box) + rules.CONTACT // 2
    return Box(centre - rules.M1_COLUMN // 2, low, centre + rules.M1_COLUMN // 2, high)

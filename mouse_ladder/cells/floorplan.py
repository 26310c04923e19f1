# ----------------------------------------------------------------------------
# floorplan.py  placement and wiring of a cell's blocks
# ----------------------------------------------------------------------------

import dataclasses

from ..flow.layout import GRID, Box, Canvas

# ----------------------------------------------------------------------------
# Dimensions
# ----------------------------------------------------------------------------
# All values in nm. As with via1, Magic draws via2 and via3 as areas and
# cuts them on output, so an area here is the cut with its border, and the
# metal enclosures are measured from the area.

VIA1_AREA        = 260   # 150 cut and 55 around it
VIA1_PAST        = 30    # m1 and m2 past the via1 area on one axis
VIA2_AREA        = 280   # 200 cut and 40 around it
VIA2_M2          = 45    # m2 past the via2 area on one axis (via2.5, 85 from the cut)
VIA2_M3          = 25    # m3 past the via2 area on every side (met3.4, 65 from the cut)
VIA3_AREA        = 320   # 200 cut and 60 around it
VIA3_M3          = 30    # m3 past the via3 area on one axis (via3.5, 90 from the cut)
RING_M1          = 290   # m1 strap of a guard ring

M2_SPACE         = 140
M3_SPACE         = 300
M4_SPACE         = 300
VIA2_SPACE       = 120   # between via2 areas
VIA3_SPACE       = 80    # between via3 areas
M3_AREA          = 240000  # nm2, met3.6

FEEDER           = 330   # m3 from a bus tap to its trunk
TRUNK            = 400   # m4 trunk width
LANE             = 400   # m3 over a ring strap, out to the rail
RAIL             = 2000  # m4 supply rail width, under the 3 um of wide-metal spacing
RAIL_INSET       = 40    # via3 area inside the rail's edges
STEP             = 50    # search step for trunks and taps
KEEP_AWAY        = 1400  # centre spacing kept by other trunks from a matched trunk, where there is room
PAIR_CHOICES     = 60    # mirrored trunk pairs compared for each matched pair
TOTAL_CHARGE     = 0.05  # weight of total length against length difference
LENGTH_WEIGHT    = {"m2": 1.0, "m3": 0.8, "m4": 0.6}   # rough wiring capacitance per length
CLOCK_CHARGE     = 1.0   # weight of length run beside a clock trunk
PROMOTIONS       = 12    # reorderings tried before the routing gives up

# ----------------------------------------------------------------------------
# Spacing between blocks
# ----------------------------------------------------------------------------
# Each block is reduced to the bounding box of a few layer groups. The rings
# are the outermost shapes of every primitive, so the boxes cost nothing in
# area. The n-well spacing of 340 is the row gap that the threshold gate
# already signs off with.

GROUPS = {
    "tap":     ("ndiff", "pdiff", "psd", "nsd"),
    "outside": ("ndiff", "psd"),
    "nwell":   ("nwell",),
    "poly":    ("poly",),
    "li":      ("li",),
    "m1":      ("m1",),
    "m2":      ("m2",),
}

WELL_SPACE       = 340   # diffusion or tap outside a well to another block's n-well
WELL_APART       = 1270  # n-wells closer than this are merged (nwell.2a)

APART = (
    ("tap",     "tap",     270),   # difftap.3
    ("outside", "nwell",   WELL_SPACE),
    ("nwell",   "outside", WELL_SPACE),
    ("poly",    "poly",    210),
    ("li",      "li",      170),
    ("m1",      "m1",      140),
    ("m2",      "m2",      140),
)

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------
# Rows run bottom to top in signal order, and blocks within a row left to
# right. In a row, blocks tied to VSS stand left of those tied to VDD, since
# each ring runs out along its own row to the rail on its side. A block that
# no row names gets a row of its own above the others. Of a matched pair of
# blocks side by side, the right one is drawn mirrored, so that their buses
# and the taps on them mirror about the centre line.
#
# The channel above the input pair carries the INP and INN leads in from
# the left edge. At the pair's own gate buses they would pass beside the FN
# and FP taps.

@dataclasses.dataclass(frozen=True)
class Channel:
    """Room between two rows for m3 leads that cross the column."""
    tracks: int = 2


ROWS = (
    ("tail",),
    ("pair",),
    Channel(2),
    ("neutral_p", "neutral_n"),
    ("precharge",),
    ("reset",),
    ("latch_n", "clock_n"),
    ("latch_p",),
    ("latch_tail", "clock_p"),
    ("buffer_p", "buffer_n"),
    ("hold_out", "hold_outb"),
)

SWAPPED = (("neutral_p", "neutral_n"), ("buffer_p", "buffer_n"), ("hold_out", "hold_outb"))   # rows also tried the other way round
RAILS = {"VSS": "left", "VDD": "right"}   # m4 rails at the cell's edges, full height
EDGES = {"in": "left", "out": "right"}
COLUMN_NETS = ("CLK",)   # run the full height, so that a column of cells shares them
MATCHED = (("INP", "INN"), ("FN", "FP"), ("DP", "DN"), ("SP", "SN"), ("OUT", "OUTB"))
ORDER = ("CLK", "FN", "INP", "DP", "CLKB", "TAIL1", "TAIL2", "OUT")
CLOCKS = ("CLK", "CLKB")   # trunks that matched pairs keep away from


class FloorplanError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Placed blocks
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Ring:
    net: str
    bottom: Box   # m1 strap of the lower side
    top: Box      # m1 strap of the upper side


@dataclasses.dataclass
class Pin:
    block: str
    net: str
    port: Box     # the labelled bus
    boxes: list   # every m2 box joined to it
    span: Box     # the block's ring, which an m2 extension of the bus stays within


class Placed:
    """One primitive drawn in its own coordinates, and where it goes."""

    def __init__(self, block, mirrored=False):
        self.block = block
        self.drawn = block.module.layout(block.name, block.params)
        if mirrored:
            self.drawn = _mirrored(self.drawn)
        self.dx = 0
        self.dy = 0
        self.local = {}
        for group, layers in GROUPS.items():
            boxes = [box for layer, box in self.drawn.shapes if layer in layers]
            if boxes:
                found = boxes[0]
                for box in boxes[1:]:
                    found = found.union(box)
                self.local[group] = found

    def moved(self, box):
        return box.moved(self.dx, self.dy)

    def bounds(self, group):
        box = self.local.get(group)
        return None if box is None else self.moved(box)

    def shapes(self):
        return [(layer, self.moved(box)) for layer, box in self.drawn.shapes]

    def extent(self):
        return self.moved(self.drawn.extent())

    def rings(self):
        found = []
        straps = [box for layer, box in self.drawn.shapes if layer == "m1"]
        for port in self.drawn.ports:
            if port.layer != "m1":
                continue
            upper = [box for box in straps if (box.left, box.right, box.height) == (port.box.left, port.box.right,
                                                                                   port.box.height)
                     and box.bottom > port.box.bottom]
            if not upper:
                raise FloorplanError(f"{self.block.name}: the ring of {port.name} has no upper strap")
            top = min(upper, key=lambda box: box.bottom)
            found.append(Ring(self.block.net(port.name), self.moved(port.box), self.moved(top)))
        return found

    def pins(self):
        """Bus ports with the m2 boxes that Magic will merge with them."""
        metal = [self.moved(box) for layer, box in self.drawn.shapes if layer == "m2"]
        found = []
        for port in self.drawn.ports:
            if port.layer != "m2":
                continue
            start = self.moved(port.box)
            joined, frontier = [], [start]
            rest = list(metal)
            while frontier:
                box = frontier.pop()
                touching = [other for other in rest if _gaps(box, other)[0] <= 0 and _gaps(box, other)[1] <= 0]
                for other in touching:
                    rest.remove(other)
                joined += touching
                frontier += touching
            found.append(Pin(self.block.name, self.block.net(port.name), start, joined or [start],
                             self.bounds("tap")))
        return found


# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------

def _gaps(first, second):
    """Gaps along x and y between two boxes, negative where they overlap."""
    return (max(first.left - second.right, second.left - first.right),
            max(first.bottom - second.top, second.bottom - first.top))


def _flipped(box):
    return Box(-box.right, box.bottom, -box.left, box.top)


def _mirrored(canvas):
    """The canvas reflected about x = 0."""
    found = Canvas(canvas.cell)
    for layer, box in canvas.shapes:
        found.paint(layer, _flipped(box))
    for port in canvas.ports:
        found.port(port.name, port.layer, _flipped(port.box), port.direction)
    return found


def _snap(value):
    return int(value) - int(value) % GRID


def _centred(x, y, half_x, half_y=None):
    half_y = half_x if half_y is None else half_y
    return Box(x - half_x, y - half_y, x + half_x, y + half_y)


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

def plan(blocks):
    """Rows of block names and channels for the blocks given, in the order of ROWS."""
    names = [block.name for block in blocks]
    rows = []
    for row in ROWS:
        if isinstance(row, Channel):
            rows.append(row)
        elif any(name in names for name in row):
            rows.append([name for name in row if name in names])
    planned = [name for row in rows if not isinstance(row, Channel) for name in row]
    rows += [[name] for name in names if name not in planned]
    return rows


def _clearance(lower, upper, axis):
    """Least shift of upper along the axis that keeps it apart from lower."""
    need = None
    for first, second, space in APART:
        for low in lower:
            a = low.bounds(first)
            if a is None:
                continue
            for high in upper:
                b = high.bounds(second)
                if b is None:
                    continue
                if axis == "x":
                    if b.bottom - space < a.top and a.bottom < b.top + space:
                        shift = a.right + space - b.left
                        need = shift if need is None else max(need, shift)
                else:
                    if b.left - space < a.right and a.left < b.right + space:
                        shift = a.top + space - b.bottom
                        need = shift if need is None else max(need, shift)
    return need


def _anchor(members):
    """The blocks a row is centred on: its widest block where one is widest, else the whole row."""
    widths = [block.local["tap"].width for block in members]
    widest = [block for block, width in zip(members, widths) if width == max(widths)]
    return widest if len(widest) == 1 else members


def _matched(row):
    return any(tuple(row) in (pair, pair[::-1]) for pair in SWAPPED)


def place(blocks, rows=None):
    """Blocks placed row by row, and the channels between rows.

    A row is centred on x = 0 by its widest block, so that the matched block
    of a row with smaller blocks beside it stays on the centre line.
    """
    rows = plan(blocks) if rows is None else rows
    by_name = {block.name: block for block in blocks}
    listed = [name for row in rows if not isinstance(row, Channel) for name in row]
    for name in listed:
        if name not in by_name:
            raise FloorplanError(f"the plan names {name}, which is no block of the cell")
        if listed.count(name) > 1:
            raise FloorplanError(f"the plan places {name} more than once")
    missing = [name for name in by_name if name not in listed]
    if missing:
        raise FloorplanError(f"the plan leaves out {', '.join(missing)}")

    placed, extra, channels = [], 0, []
    for row in rows:
        if isinstance(row, Channel):
            extra += row.tracks * (FEEDER + M3_SPACE)
            continue
        members = []
        for name in row:
            block = Placed(by_name[name], mirrored=bool(members) and _matched(row))
            block.dy = -block.local["tap"].bottom
            block.dx = -block.local["tap"].left
            if members:
                block.dx += _clearance(members, [block], "x") or 0
            members.append(block)
        anchor = _anchor(members)
        left = min(block.bounds("tap").left for block in anchor)
        right = max(block.bounds("tap").right for block in anchor)
        shift = -_snap((left + right) // 2)
        for block in members:
            block.dx += shift
        if placed:
            rise = (_clearance(placed, members, "y") or 0) + extra
            for block in members:
                block.dy += rise
            if extra:
                floor = max(block.bounds("tap").top for block in placed)
                ceiling = min(block.bounds("tap").bottom for block in members)
                channels.append(Box(-1, floor, 1, ceiling))
            extra = 0
        placed += members
    check_apart(placed)
    return placed, channels


def check_apart(placed):
    """Refuse blocks that overlap or stand closer than the spacing between blocks."""
    for index, first in enumerate(placed):
        for second in placed[index + 1:]:
            for one, other in ((first, second), (second, first)):
                for group_one, group_other, space in APART:
                    a, b = one.bounds(group_one), other.bounds(group_other)
                    if a is None or b is None:
                        continue
                    if max(_gaps(a, b)) < space:
                        raise FloorplanError(f"blocks {first.block.name} and {second.block.name} stand closer "
                                             f"than {space} nm in {group_one} to {group_other}")


def wells(placed):
    """N-well boxes that join wells of two blocks closer than the well spacing."""
    bridges = []
    for index, first in enumerate(placed):
        a = first.bounds("nwell")
        if a is None:
            continue
        for second in placed[index + 1:]:
            b = second.bounds("nwell")
            if b is None:
                continue
            gap_x, gap_y = _gaps(a, b)
            if max(gap_x, gap_y) <= 0 or max(gap_x, gap_y) >= WELL_APART:
                continue
            if gap_x < 0:
                low, high = (a, b) if a.top < b.bottom else (b, a)
                bridge = Box(max(a.left, b.left), low.top, min(a.right, b.right), high.bottom)
            elif gap_y < 0:
                left, right = (a, b) if a.right < b.left else (b, a)
                bridge = Box(left.right, max(a.bottom, b.bottom), right.left, min(a.top, b.top))
            else:
                raise FloorplanError(f"the n-wells of {first.block.name} and {second.block.name} meet "
                                     "only at a corner, closer than the well spacing")
            for other in placed:
                outside = other.bounds("outside")
                if outside is not None and max(_gaps(bridge, outside)) < WELL_SPACE:
                    raise FloorplanError(f"the n-well joining {first.block.name} and {second.block.name} "
                                         f"comes too close to {other.block.name}")
            bridges.append(bridge)
    return bridges


# ----------------------------------------------------------------------------
# Occupancy
# ----------------------------------------------------------------------------
# Every shape of the wiring is kept with its net. A new shape must overlap
# or abut shapes of its own net only, and keep the layer's spacing from
# everything else. A narrow gap to its own net is still a spacing error, so
# such a gap is filled where the two pieces face each other over at least
# the layer's width, and refused elsewhere.

SPACE = {"m2": M2_SPACE, "m3": M3_SPACE, "m4": M4_SPACE, "via2": VIA2_SPACE, "via3": VIA3_SPACE}
WIDTH = {"m2": 140, "m3": 300, "m4": 300}
BIN = 2000


def _bridge(first, second, width):
    """The box filling the gap between two boxes that face each other, or None."""
    gap_x, gap_y = _gaps(first, second)
    if gap_x > 0 and -gap_y >= width:
        left, right = (first, second) if first.right < second.left else (second, first)
        return Box(left.right, max(first.bottom, second.bottom), right.left, min(first.top, second.top))
    if gap_y > 0 and -gap_x >= width:
        low, high = (first, second) if first.top < second.bottom else (second, first)
        return Box(max(first.left, second.left), low.top, min(first.right, second.right), high.bottom)
    return None


class Occupancy:

    def __init__(self):
        self.bins = {}

    def _keys(self, layer, box):
        for column in range(box.left // BIN, box.right // BIN + 1):
            for row in range(box.bottom // BIN, box.top // BIN + 1):
                yield layer, column, row

    def add(self, layer, box, net):
        for key in self._keys(layer, box):
            self.bins.setdefault(key, []).append((box, net))

    def _near(self, layer, box, net, pending):
        found, seen = [], set()
        for key in self._keys(layer, box.grow(SPACE[layer])):
            for other, owner in self.bins.get(key, []):
                if id(other) not in seen:
                    seen.add(id(other))
                    found.append((other, owner))
        found += [(other, net) for other_layer, other in pending if other_layer == layer and id(other) not in seen]
        return found

    def fill(self, layer, box, net, pending=()):
        """Boxes that join the new shape to its own net's near pieces, or None where it collides."""
        space = SPACE[layer]
        fillers = []
        for other, owner in self._near(layer, box, net, pending):
            gap_x, gap_y = _gaps(box, other)
            if gap_x <= 0 and gap_y <= 0:
                if (gap_x == 0 and gap_y == 0) or owner != net:
                    return None
            elif max(gap_x, gap_y) < space:
                bridge = _bridge(box, other, WIDTH[layer]) if owner == net and layer in WIDTH else None
                if bridge is None:
                    return None
                fillers.append(bridge)
        for bridge in fillers:
            for other, owner in self._near(layer, bridge, net, pending):
                if owner != net and max(_gaps(bridge, other)) < space:
                    return None
        return fillers

    def clear(self, layer, box, net, pending=()):
        return self.fill(layer, box, net, pending) == []


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Tap:
    x: int
    y: int
    pad: Box = None   # m2 added where the bus is too short for the via2


def taps(pin):
    """Places for a via2 on a pin's m2, or on its bus drawn longer within the block."""
    found = []
    half = VIA2_AREA // 2
    reach = half + VIA2_M2
    for box in pin.boxes:
        if box.height >= VIA2_AREA + 2 * VIA2_M2 and box.width >= VIA2_AREA:
            x = _snap(box.centre_x)
            found += [Tap(x, y) for y in range(box.bottom + reach, box.top - reach + 1, STEP)]
    port = pin.port
    if port.height < VIA2_AREA:
        return found
    y = _snap(port.centre_y)
    first = pin.span.left + reach
    first += (port.left + reach - first) % STEP
    for x in range(first, pin.span.right - reach + 1, STEP):
        if port.left + reach <= x <= port.right - reach:
            found.append(Tap(x, y))
        else:
            found.append(Tap(x, y, Box(min(port.left, x - reach), port.bottom, max(port.right, x + reach), port.top)))
    centre = _snap(port.centre_x)
    if port.width < 2 * reach:
        found.append(Tap(centre, y, Box(centre - reach, port.bottom, centre + reach, port.top)))
    return found


def _extension(tap, pin):
    return 0 if tap.pad is None else tap.pad.width - pin.port.width


def tap_shapes(tap, trunk):
    """Via2 on the bus, m3 to the trunk and via3 onto it."""
    shapes = []
    if tap.pad is not None:
        shapes.append(("m2", tap.pad))
    shapes.append(("via2", _centred(tap.x, tap.y, VIA2_AREA // 2)))
    reach = VIA3_AREA // 2 + VIA3_M3
    left = min(tap.x - VIA2_AREA // 2 - VIA2_M3, trunk - reach)
    right = max(tap.x + VIA2_AREA // 2 + VIA2_M3, trunk + reach)
    shortfall = M3_AREA // FEEDER + GRID - (right - left)
    if shortfall > 0:
        left -= _snap(shortfall // 2 + GRID)
        right += _snap(shortfall // 2 + GRID)
    shapes.append(("m3", Box(left, tap.y - FEEDER // 2, right, tap.y + FEEDER // 2)))
    shapes.append(("via3", _centred(trunk, tap.y, VIA3_AREA // 2)))
    return shapes


class Router:

    def __init__(self, frame, rails, channels=()):
        self.frame = frame
        self.rails = rails
        self.channels = channels
        self.room = Occupancy()
        self.wiring = []   # (layer, box, net) in painting order
        self.labels = {}   # net to (layer, box)
        self.trunks = {}   # net to the x of its trunk
        self.matched = []  # (x, bottom, top) of every matched trunk
        self.spines = {}   # net to the m4 trunk of a net routed alone

    def add(self, layer, box, net):
        self.room.add(layer, box, net)
        self.wiring.append((layer, box, net))

    def snapshot(self):
        return ({key: list(entries) for key, entries in self.room.bins.items()}, list(self.wiring),
                dict(self.labels), dict(self.trunks), list(self.matched), dict(self.spines))

    def restore(self, saved):
        bins, wiring, labels, trunks, matched, spines = saved
        self.spines = dict(spines)
        self.matched = list(matched)
        self.room.bins = {key: list(entries) for key, entries in bins.items()}
        self.wiring = list(wiring)
        self.labels = dict(labels)
        self.trunks = dict(trunks)

    def fits(self, shapes, net, pending):
        """The shapes with the fillers they need, or None where any of them collides."""
        found = []
        for layer, box in shapes:
            fillers = self.room.fill(layer, box, net, pending + found)
            if fillers is None:
                return None
            found += [(layer, box)] + [(layer, filler) for filler in fillers]
        return found

    def tracks(self):
        low = max(self.rails[net].right for net, side in RAILS.items() if side == "left") + M4_SPACE + TRUNK // 2
        high = min(self.rails[net].left for net, side in RAILS.items() if side == "right") - M4_SPACE - TRUNK // 2
        first = -(-low // STEP) * STEP
        return list(range(first, high + 1, STEP))

    def attempt(self, net, pins, trunk, edge=None, column=False):
        """Shapes joining the pins on a trunk at x = trunk, or None where any of them collides."""
        pending, reached = [], []
        for pin in sorted(pins, key=lambda pin: pin.port.bottom):
            choices = sorted(taps(pin), key=lambda tap: (abs(tap.x - trunk), _extension(tap, pin),
                                                          abs(tap.y - pin.port.centre_y)))
            for tap in choices:
                shapes = self.fits(tap_shapes(tap, trunk), net, pending)
                if shapes is not None:
                    pending += shapes
                    reached.append(tap)
                    break
            else:
                return None
        ys = [tap.y for tap in reached]
        if column:
            spine = Box(trunk - TRUNK // 2, self.frame.bottom, trunk + TRUNK // 2, self.frame.top)
        else:
            low, high = min(ys) - TRUNK // 2, max(ys) + TRUNK // 2
            if high - low < M3_AREA // TRUNK + GRID:
                high = low + _snap(M3_AREA // TRUNK + 2 * GRID)
            spine = Box(trunk - TRUNK // 2, low, trunk + TRUNK // 2, high)
        shapes = self.fits([("m4", spine)], net, pending)
        if shapes is None:
            return None
        pending += shapes
        label = ("m4", spine)
        if edge:
            lead = self.lead(net, spine, trunk, edge, pending)
            if lead is None:
                return None
            pending += lead
            box = lead[0][1]
            end = box.left if edge == "left" else box.right - FEEDER
            label = ("m3", Box(end, box.bottom, end + FEEDER, box.top))
        return pending, label

    def lead(self, net, spine, trunk, edge, pending):
        """M3 from the trunk out to the cell's edge, in a channel where one is free."""
        reach = VIA3_AREA // 2 + VIA3_M3
        low, high = spine.bottom + FEEDER // 2, spine.top - FEEDER // 2
        middle = _snap(spine.centre_y)

        def preference(y):
            inside = [band for band in self.channels if band.bottom <= y <= band.top]
            return (not inside, abs(y - middle), y)

        for y in sorted(range(low + (middle - low) % STEP, high + 1, STEP), key=preference):
            if edge == "left":
                metal = Box(self.frame.left, y - FEEDER // 2, trunk + reach, y + FEEDER // 2)
            else:
                metal = Box(trunk - reach, y - FEEDER // 2, self.frame.right, y + FEEDER // 2)
            shapes = self.fits([("m3", metal), ("via3", _centred(trunk, y, VIA3_AREA // 2))], net, pending)
            if shapes is not None:
                return shapes
        return None

    def commit(self, net, found):
        shapes, label = found
        for layer, box in shapes:
            self.add(layer, box, net)
        self.labels[net] = label

    def crowds(self, trunk, pins):
        """Whether a trunk at x = trunk would run beside a matched trunk over the same rows."""
        low = min(pin.port.bottom for pin in pins)
        high = max(pin.port.top for pin in pins)
        return any(abs(trunk - x) < KEEP_AWAY and bottom < high and low < top for x, bottom, top in self.matched)

    def beside_clocks(self, offset, *found):
        """Length over which the pair's trunks would run within KEEP_AWAY of a clock trunk."""
        total = 0
        for shapes in found:
            spine = [box for layer, box in shapes if layer == "m4"][0]
            for net in CLOCKS:
                clock = self.spines.get(net)
                if clock is not None and abs(clock.centre_x - spine.centre_x) < KEEP_AWAY:
                    total += max(0, min(clock.top, spine.top) - max(clock.bottom, spine.bottom))
        return total

    def route(self, net, pins, preferred, edge=None, column=False):
        order = sorted(self.tracks(), key=lambda x: (not column and self.crowds(x, pins), abs(x - preferred), x))
        for trunk in order:
            found = self.attempt(net, pins, trunk, edge, column)
            if found:
                self.commit(net, found)
                self.trunks[net] = trunk
                self.spines[net] = [box for layer, box in found[0] if layer == "m4"][0]
                return trunk
        raise FloorplanError(f"net {net} finds no trunk that reaches all its pins")

    def route_pair(self, nets, pins, edge=None):
        """Two matched nets on trunks mirrored about x = 0, the pair whose wiring differs least."""
        tracks = set(self.tracks())
        offsets = sorted({abs(x) for x in tracks if -x in tracks and abs(x) >= (TRUNK + M4_SPACE) // 2})
        choices = []
        for first, second in (nets, nets[::-1]):
            for offset in offsets:
                cost = (sum(_reach(pin, -offset) for pin in pins[first])
                        + sum(_reach(pin, offset) for pin in pins[second]))
                choices.append((cost, offset, first, second))
        best = None
        for _, offset, first, second in sorted(choices)[:PAIR_CHOICES]:
            left = self.attempt(first, pins[first], -offset, edge)
            if not left:
                continue
            for layer, box in left[0]:
                self.room.add(layer, box, first)
            right = self.attempt(second, pins[second], offset, edge)
            self._forget(left[0], first)
            if right:
                score = _imbalance(left[0], right[0]) + CLOCK_CHARGE * self.beside_clocks(offset, left[0], right[0])
                if best is None or score < best[0]:
                    best = (score, offset, first, second, left, right)
        if best is None:
            raise FloorplanError(f"nets {nets[0]} and {nets[1]} find no mirrored pair of trunks")
        _, offset, first, second, left, right = best
        left, right = self._matched_spans(first, left, second, right)
        self.commit(first, left)
        self.commit(second, right)
        self.trunks.update({first: -offset, second: offset})
        for shapes in (left[0], right[0]):
            spine = [box for layer, box in shapes if layer == "m4"][0]
            self.matched.append((spine.centre_x, spine.bottom, spine.top))
        return offset

    def _matched_spans(self, first, left, second, right):
        """Both trunks of a pair drawn over the rows of either, where the longer ones fit."""
        spines = [[box for layer, box in found[0] if layer == "m4"][0] for found in (left, right)]
        bottom = min(spine.bottom for spine in spines)
        top = max(spine.top for spine in spines)
        longer = [Box(spine.left, bottom, spine.right, top) for spine in spines]
        trial = []
        for net, found, spine, long in zip((first, second), (left, right), spines, longer):
            rest = [(layer, box) for layer, box in found[0] if box is not spine]
            drawn = self.fits([("m4", long)], net, rest)
            if drawn is None:
                return left, right
            trial.append((rest + drawn, found[1] if found[1][1] is not spine else ("m4", long)))
        return trial[0], trial[1]

    def _forget(self, shapes, net):
        for layer, box in shapes:
            for key in self.room._keys(layer, box):
                entries = self.room.bins[key]
                for index, (other, owner) in enumerate(entries):
                    if other is box and owner == net:
                        del entries[index]
                        break


def _imbalance(first, second):
    """Weighted difference in wire length of two nets, with a small charge on their total."""
    score = 0
    for layer, weight in LENGTH_WEIGHT.items():
        lengths = [sum(max(box.width, box.height) for shape_layer, box in shapes if shape_layer == layer)
                   for shapes in (first, second)]
        score += weight * (abs(lengths[0] - lengths[1]) + TOTAL_CHARGE * sum(lengths))
    return score


def _reach(pin, x):
    """Distance along x from a trunk at x to the pin's bus."""
    return max(pin.port.left - x, x - pin.port.right, 0)


# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------

def lane(router, strap, rail, net):
    """Via stacks at both corners of a ring strap, and m3 along it out to the rail.

    A lane closer to another of its net than the m3 spacing is joined to it.

    The stacks stand at the corners, beyond the ends of every bus, so that
    the lowest bus of a block does not run beside rail m2 that its partner
    on the other side of the row would not see.
    """
    y = _snap(strap.centre_y)
    for left in (strap.left + VIA1_PAST, strap.right - VIA1_PAST - VIA2_AREA):
        right = left + VIA2_AREA
        pad = Box(left - VIA2_M2, y - VIA2_AREA // 2, right + VIA2_M2, y + VIA2_AREA // 2)
        if not router.room.clear("m2", pad, net):
            raise FloorplanError(f"the {net} ring strap at y = {y} nm has block m2 too close above it")
        router.add("m2", pad, net)
        router.add("via1", Box(left, y - VIA1_AREA // 2, right, y + VIA1_AREA // 2), net)
        router.add("via2", Box(left, y - VIA2_AREA // 2, right, y + VIA2_AREA // 2), net)
    left, right = strap.left, strap.right
    reach_left = min(left - VIA2_M3, rail.left)
    reach_right = max(right + VIA2_M3, rail.right)
    metal = Box(reach_left, y - LANE // 2, reach_right, y + LANE // 2)
    fillers = router.room.fill("m3", metal, net)
    if fillers is None:
        raise FloorplanError(f"the {net} lane of a ring at y = {y} nm collides with other wiring")
    for box in [metal] + fillers:
        router.add("m3", box, net)

    # A lane that overlaps another reaches the rail through that one's cuts where its own would stand too close.
    via = Box(rail.left + RAIL_INSET, y - VIA3_AREA // 2, rail.right - RAIL_INSET, y + VIA3_AREA // 2)
    near = [owner for other, owner in router.room._near("via3", via, net, ())
            if 0 < max(_gaps(via, other)) < VIA3_SPACE]
    if not near:
        router.add("via3", via, net)
    elif any(owner != net for owner in near):
        raise FloorplanError(f"the {net} lane of a ring at y = {y} nm finds no room for its cuts to the rail")


def tie(router, pin, ring):
    """An m2 run from a rail-net bus to both upright straps of its own ring.

    The bus is the pin's labelled one, unless that lies outside the ring and
    another bus joined to it lies inside, as the standby bus of a gate's
    nfet row does when the gate is tied off to VDD.
    """
    bus = pin.port
    if not ring.bottom.bottom <= bus.centre_y <= ring.top.top:
        inside = [box for box in pin.boxes if box.width > box.height
                  and ring.bottom.top <= box.bottom and box.top <= ring.top.bottom]
        if not inside:
            raise FloorplanError(f"block {pin.block}: no {pin.net} bus lies inside the ring of its net")
        bus = inside[0]
    y = _snap(bus.centre_y)
    half = bus.height // 2
    for upright in (Box(ring.bottom.left, ring.bottom.top, ring.bottom.left + RING_M1, ring.top.bottom),
                    Box(ring.bottom.right - RING_M1, ring.bottom.top, ring.bottom.right, ring.top.bottom)):
        inset = (RING_M1 - VIA1_AREA) // 2
        via = Box(upright.left + inset, y - VIA1_AREA // 2, upright.right - inset, y + VIA1_AREA // 2)
        if upright.left < bus.left:
            metal = Box(via.left - VIA1_PAST, y - half, bus.left, y + half)
        else:
            metal = Box(bus.right, y - half, via.right + VIA1_PAST, y + half)
        if not router.room.clear("m2", metal, pin.net):
            raise FloorplanError(f"block {pin.block}: the {pin.net} bus cannot reach its ring in m2")
        router.add("m2", metal, pin.net)
        router.add("via1", via, pin.net)


# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------

def check_nets(blocks, ports):
    """Every cell port reached by a block, and every inner net by two block ports."""
    uses = {}
    for block in blocks:
        for port, net in block.nets:
            uses.setdefault(net, []).append(f"{block.name}.{port}")
    for name, _ in ports:
        if name not in uses:
            raise FloorplanError(f"cell port {name} meets no block")
    for net, found in uses.items():
        if net not in dict(ports) and len(found) < 2:
            raise FloorplanError(f"inner net {net} meets only {found[0]}")



def groups(by_net):
    """Nets in routing order, each matched pair as one group."""
    partners = {net: pair for pair in MATCHED for net in pair if all(name in by_net for name in pair)}
    names = [net for net in ORDER if net in by_net] + sorted(net for net in by_net if net not in ORDER)
    found = []
    for net in names:
        group = partners.get(net, (net,))
        if group not in found:
            found.append(group)
    return found


def route_all(router, by_net, directions):
    """Route every group, moving a group that finds no way up front and starting again."""
    base = router.snapshot()
    order = groups(by_net)
    tried = []
    for _ in range(PROMOTIONS):
        router.restore(base)
        tried.append(list(order))
        failed = None
        for group in order:
            try:
                route_group(router, group, by_net, directions)
            except FloorplanError as error:
                failed = (group, error)
                break
        if failed is None:
            return order
        group, error = failed
        fixed = [other for other in order if set(other) & set(COLUMN_NETS)]
        order = fixed + [group] + [other for other in order if other != group and other not in fixed]
        if order in tried:
            break
    raise error


def route_group(router, group, by_net, directions):
    edge = EDGES.get(directions.get(group[0]))
    if len(group) == 2:
        router.route_pair(group, by_net, edge)
        return
    net = group[0]
    if net in COLUMN_NETS:
        # A column net takes the rightmost track, away from the input edge.
        router.route(net, by_net[net], router.tracks()[-1], None, column=True)
    else:
        preferred = sum(pin.port.centre_x for pin in by_net[net]) / len(by_net[net])
        router.route(net, by_net[net], preferred, edge)


def variants(rows):
    """The plan, then the plan with each matched row the other way round."""
    found = [rows]
    for pair in SWAPPED:
        turned = [[list(pair[::-1]) if not isinstance(row, Channel) and tuple(row) == pair else row for row in known]
                  for known in found]
        found += [known for known in turned if known not in found]
    return found


@dataclasses.dataclass
class Floorplan:
    canvas: Canvas
    placed: list
    trunks: dict   # net to the x of its trunk, nm
    wiring: list   # (layer, box, net) above the blocks


def assemble(cell, blocks, ports, rows=None):
    """Blocks placed in rows, rings tied to the rails and nets routed in m3 and m4."""
    return wire(cell, blocks, ports, rows).canvas


def wire(cell, blocks, ports, rows=None):
    """The assembled cell with its placement and trunks, from the first plan that routes."""
    check_nets(blocks, ports)
    if rows is not None:
        return build(cell, blocks, ports, rows)
    failures = []
    for rows in variants(plan(blocks)):
        try:
            return build(cell, blocks, ports, rows)
        except FloorplanError as error:
            failures.append(str(error))
    raise FloorplanError(f"{cell}: no plan routes; {failures[0]}")


def build(cell, blocks, ports, rows):
    placed, channels = place(blocks, rows)
    frame = extent(placed)
    canvas, router, pins = start(cell, placed, frame, channels)

    # Signal nets
    by_net = {}
    for pin in pins:
        if pin.net not in RAILS:
            by_net.setdefault(pin.net, []).append(pin)
    route_all(router, by_net, dict(ports))

    finish(canvas, router, ports)
    return Floorplan(canvas, placed, router.trunks, router.wiring)


def extent(placed):
    frame = placed[0].extent()
    for block in placed[1:]:
        frame = frame.union(block.extent())
    return frame


def start(cell, placed, frame, channels=()):
    """The placed blocks painted, rails at the frame's edges and every ring tied to its rail."""
    canvas = Canvas(cell)
    for block in placed:
        for layer, box in block.shapes():
            canvas.paint(layer, box)
    for bridge in wells(placed):
        canvas.paint("nwell", bridge)

    # Frame and rails
    rails = {net: Box(frame.left, frame.bottom, frame.left + RAIL, frame.top) if side == "left"
             else Box(frame.right - RAIL, frame.bottom, frame.right, frame.top) for net, side in RAILS.items()}
    router = Router(frame, rails, channels)
    for net, rail in rails.items():
        router.add("m4", rail, net)
        router.labels[net] = ("m4", rail)

    # Block m2 under its own nets
    pins = [pin for block in placed for pin in block.pins()]
    for block in placed:
        own = [pin for pin in pins if pin.block == block.block.name]
        joined = {box: pin.net for pin in own for box in pin.boxes}
        for layer, box in block.shapes():
            if layer == "m2":
                router.room.add("m2", box, joined.get(box, f"{block.block.name}:inner"))

    # Rings to the rails
    for block in placed:
        rings = block.rings()
        lowest = min(ring.bottom.bottom for ring in rings)
        for ring in rings:
            if ring.net not in RAILS:
                raise FloorplanError(f"block {block.block.name}: ring net {ring.net} is no rail")
            strap = ring.bottom if ring.bottom.bottom == lowest else ring.top
            lane(router, strap, rails[ring.net], ring.net)
        for pin in block.pins():
            if pin.net in RAILS:
                own = [ring for ring in rings if ring.net == pin.net]
                if not own:
                    raise FloorplanError(f"block {block.block.name}: the {pin.net} bus has no ring of its net")
                tie(router, pin, own[0])
    return canvas, router, pins


def finish(canvas, router, ports):
    """The wiring painted, metal before the vias that join it, and the ports in the cell's order."""
    for stage in (("m2", "m3", "m4"), ("via1",), ("via2",), ("via3",)):
        for layer, box, _ in router.wiring:
            if layer in stage:
                canvas.paint(layer, box)
    for name, direction in ports:
        if name not in router.labels:
            raise FloorplanError(f"cell port {name} was not brought out")
        layer, box = router.labels[name]
        canvas.port(name, layer, box, direction)

# ----------------------------------------------------------------------------
# column.py  floorplan of the threshold-gate cells in one column
# ----------------------------------------------------------------------------

from ..flow.layout import GRID, Box, Canvas
from ..primitives import guard_ring
from . import floorplan
from .floorplan import (FEEDER, M3_AREA, M3_SPACE, RAILS, VIA1_AREA, VIA1_PAST, VIA2_AREA, VIA2_M2, VIA2_M3,
                        VIA3_AREA, VIA3_M3, FloorplanError, _snap)

# ----------------------------------------------------------------------------
# Dimensions
# ----------------------------------------------------------------------------
# All values in nm. Every cell of the column is PITCH tall, so that the
# cells stack by abutment with their rails joined, and its signal ports
# leave the left edge at the same heights, one slot each, counted down from
# the top of the cell.

PITCH            = 25800   # the least pitch; a bank with a taller cell takes that cell's height
PITCH_STEP       = 100     # pitch rounded up to this
RING_WIDTH       = 0.41    # um, the cell's own ptap ring
RING_PITCH       = 0.5     # um
SLOT             = FEEDER + M3_SPACE
TAP_SPACE        = 270     # tap of a block to the cell's ring (difftap.3)
WELL_SPACE       = 340     # n-well of a block to the cell's ring
SLOT_GAP         = 400     # cell's ring to the first slot, and last slot to the blocks

# ----------------------------------------------------------------------------
# Outline
# ----------------------------------------------------------------------------

def inner_box(placed):
    """The inside of the cell's ring around the blocks, before the slots are added above them."""
    keep = [(block.bounds("tap"), TAP_SPACE) for block in placed]
    keep += [(block.bounds("nwell"), WELL_SPACE) for block in placed if block.bounds("nwell") is not None]
    found = None
    for box, space in keep:
        grown = box.grow(space)
        found = grown if found is None else found.union(grown)
    return found


def slots(top, count):
    """Centre heights of the port slots below the ring's inner top, first port highest."""
    first = top - SLOT_GAP - SLOT // 2
    return [first - index * SLOT for index in range(count)]


def tie(router, strap, rail, net):
    """A via stack from a ring's m1 strap up to the m4 rail, in the middle of the rail."""
    x, y = _snap(rail.centre_x), _snap(strap.centre_y)
    half = {"via1": VIA1_AREA // 2, "via2": VIA2_AREA // 2, "via3": VIA3_AREA // 2}
    m2 = max(half["via1"] + VIA1_PAST, half["via2"] + VIA2_M2)
    m3 = max(half["via2"] + VIA2_M3, half["via3"] + VIA3_M3)
    m3_wide = max(m3, -(-M3_AREA // (4 * m3)) + GRID)
    shapes = [("via1", Box(x - half["via1"], y - half["via1"], x + half["via1"], y + half["via1"])),
              ("m2", Box(x - m2, y - half["via2"], x + m2, y + half["via2"])),
              ("m3", Box(x - m3_wide, y - m3, x + m3_wide, y + m3))]
    shapes += [(layer, Box(x - half[layer], y - half[layer], x + half[layer], y + half[layer]))
               for layer in ("via2", "via3")]
    found = router.fits(shapes[1:], net, [])
    if found is None:
        raise FloorplanError(f"the {net} ring strap at y = {y} nm finds no room for its via stack")
    for layer, box in shapes[:1] + found:
        router.add(layer, box, net)


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# The blocks stand side by side with the bottoms of their n-wells level, so
# that every pair of neighbouring wells is bridged over the full height of
# the shorter one. A block without an n-well stands with the top of its
# ring level with those of the nfet rows beside it.

def place(blocks, mirrored=()):
    placed = []
    for block in blocks:
        item = floorplan.Placed(block, mirrored=block.name in mirrored)
        if "nwell" in item.local:
            item.dy = -item.local["nwell"].bottom
        else:
            item.dy = -WELL_SPACE - item.local["tap"].top
        item.dx = -item.local["tap"].left
        if placed:
            item.dx += floorplan._clearance(placed, [item], "x") or 0
        placed.append(item)
    floorplan.check_apart(placed)
    return placed


# ----------------------------------------------------------------------------
# Straight joins
# ----------------------------------------------------------------------------
# Where two blocks bring an inner net out on buses at the same height, the
# buses are joined by a straight run of m2 between them, and the net takes
# no trunk if that joins all of its pins. A gate's output meets its clamp
# and its first booster stage this way, so that it carries no m3 or m4.

def join(router, pins):
    """Groups of pins that straight m2 runs join, the runs added to the router."""
    groups = [[pin] for pin in pins]

    def group_of(pin):
        return next(group for group in groups if pin in group)

    for first in pins:
        for second in pins:
            if first.block >= second.block or group_of(first) is group_of(second):
                continue
            for one in first.boxes:
                for other in second.boxes:
                    if (one.bottom, one.top) != (other.bottom, other.top) or one.width < one.height:
                        continue
                    left, right = (one, other) if one.right < other.left else (other, one)
                    if left.right >= right.left:
                        continue
                    run = Box(left.right, one.bottom, right.left, one.top)
                    if router.fits([("m2", run)], first.net, []) is None:
                        continue
                    router.add("m2", run, first.net)
                    merged = group_of(first) + group_of(second)
                    groups[:] = [group for group in groups if group is not group_of(first)
                                 and group is not group_of(second)] + [merged]
                    break
                else:
                    continue
                break
    return groups


# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------

def height(blocks, ports, mirrored=()):
    """The least cell height in nm that holds these blocks, their port slots and the ring, at least PITCH."""
    placed = place(blocks, mirrored)
    width = round(RING_WIDTH * 1000)
    around = inner_box(placed)
    count = len([name for name, _ in ports if name not in RAILS])
    inner_top = floorplan.extent(placed).top + 2 * SLOT_GAP + SLOT + max(0, count - 1) * SLOT
    needed = max(inner_top, around.top) - around.bottom + 2 * width
    return max(PITCH, -(-needed // PITCH_STEP) * PITCH_STEP)


def assemble(cell, blocks, ports, mirrored=(), pitch=PITCH):
    """Blocks side by side in one row, their nets on m4 trunks, ports on the left edge."""
    floorplan.check_nets(blocks, ports)
    placed = place(blocks, mirrored)
    blocks_frame = floorplan.extent(placed)
    signals = [name for name, _ in ports if name not in RAILS]

    # Outline
    width = round(RING_WIDTH * 1000)
    around = inner_box(placed)
    bottom = around.bottom - width
    top = bottom + pitch
    inner = Box(around.left, around.bottom, around.right, top - width)
    heights = slots(inner.top, len(signals))
    needed = blocks_frame.top + SLOT_GAP + SLOT // 2
    if heights and heights[-1] < needed:
        raise FloorplanError(f"{cell}: the blocks reach {(needed - heights[-1]) / 1000:.2f} um into the port "
                             f"slots; the column pitch of {pitch / 1000:g} um is too small")
    outer = inner.grow(width)

    # Blocks, rails and rings
    frame = Box(blocks_frame.left, blocks_frame.bottom, blocks_frame.right, inner.top - SLOT_GAP)
    canvas, router, pins = floorplan.start(cell, placed, frame)

    # Nets, inner ones first and then the ports on trunks that run the full height
    by_net = {}
    for pin in pins:
        if pin.net not in RAILS:
            by_net.setdefault(pin.net, []).append(pin)
    inner_nets = sorted(net for net in by_net if net not in signals)
    for net in inner_nets:
        groups = join(router, by_net[net])
        if len(groups) > 1:
            by_net[net] = [group[0] for group in groups]
        else:
            by_net[net] = None
    for net in inner_nets + signals:
        if by_net[net] is None:
            continue
        preferred = sum(pin.port.centre_x for pin in by_net[net]) / len(by_net[net])
        router.route(net, by_net[net], preferred, column=net in signals)

    # Port leads in their slots, out to the left edge
    reach = VIA3_AREA // 2 + VIA3_M3
    for net, y in zip(signals, heights):
        x = router.trunks[net]
        lead = Box(outer.left, y - FEEDER // 2, x + reach, y + FEEDER // 2)
        via = Box(x - VIA3_AREA // 2, y - VIA3_AREA // 2, x + VIA3_AREA // 2, y + VIA3_AREA // 2)
        shapes = router.fits([("m3", lead), ("via3", via)], net, [])
        if shapes is None:
            raise FloorplanError(f"{cell}: the lead of {net} collides in its slot at y = {y} nm")
        for layer, box in shapes:
            router.add(layer, box, net)
        router.labels[net] = ("m3", Box(outer.left, lead.bottom, outer.left + FEEDER, lead.top))

    # Rails over the full height
    for net, rail in router.rails.items():
        full = Box(rail.left, outer.bottom, rail.right, outer.top)
        router.add("m4", full, net)
        router.labels[net] = ("m4", full)
        router.rails[net] = full

    # Cell ring, tied to VSS where the rail crosses its straps
    drawn = Canvas(cell)
    ring = guard_ring.draw(drawn, "ptap", inner, "VSS", RING_WIDTH, RING_PITCH)
    for layer, box in drawn.shapes:
        canvas.paint(layer, box)
    for strap in ring.metal[:2]:
        tie(router, strap, router.rails["VSS"], "VSS")

    floorplan.finish(canvas, router, ports)
    return canvas

# ----------------------------------------------------------------------------
# threshold_gate.py  NOR, NAND and inverter gates with standby
# ----------------------------------------------------------------------------

import dataclasses

from ..flow import rules, sizes
from ..flow.layout import GRID, Box, Canvas, nm
from ..flow.sizes import SizeError
from . import mos_row
from .mos_row import Finger

PORTS = [("VIN", "in"), ("STBY", "in"), ("OUT", "out"), ("VDD", "inout"), ("VSS", "inout")]
KINDS = ("nor", "nand")
SIDES = (None, "facing", "far")
MOST_INPUTS = 4
ROW_GAP = 340                                # nm, ptap ring to the pfet row's n-well
LINK_SPACE = rules.BUS_PITCH - rules.BUS     # nm, between m2 links and buses


@dataclasses.dataclass(frozen=True)
class Params:
    kind: str = "nor"
    k: int = 1                 # inputs, all on VIN
    wn: float = 0.42           # um, every nfet
    wp: float = 2.0            # um, every pfet
    ln: float = 1.0            # um, one drawn nfet
    lp: float = 0.35           # um, one drawn pfet
    stack: int = 1             # drawn devices in series for each device of the series stack
    ring_width: float = 0.41
    contact_pitch: float = 0.5
    lvt: bool = False          # VIN pfets as pfet_01v8_lvt
    folded: bool = False       # every device as two fingers of half its width, OUT between them
    clamp: bool = True         # the parallel standby device on OUT; a cell may clamp OUT with its own
    out_side: str = None       # "facing" or "far": OUT there and VIN on the other side, without a clamp
    standby: bool = True       # False draws no standby device at all, a plain inverter or gate


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def ports(params):
    """The ports of one gate; a gate without standby has no STBY."""
    return [(name, direction) for name, direction in PORTS if params.standby or name != "STBY"]


def series_fingers(params):
    """Drawn devices from the rail to OUT in the series stack, standby device included."""
    return (params.k + params.standby) * params.stack


def halves(params):
    """Fingers drawn for each device: two of half its width where the gate is folded."""
    return 2 if params.folded else 1


def finger_widths(params):
    """(nfet, pfet) width of one drawn finger, in um."""
    return params.wn / halves(params), params.wp / halves(params)


def check(params):
    if params.kind not in KINDS:
        raise SizeError("kind", f"kind: {params.kind!r} is neither 'nor' nor 'nand'")
    sizes.check_count("k", params.k, 1, MOST_INPUTS)
    sizes.check_count("stack", params.stack, 1)
    for name in ("lvt", "folded", "clamp", "standby"):
        if not isinstance(getattr(params, name), bool):
            raise SizeError(name, f"{name}: {getattr(params, name)!r} is neither True nor False")
    if params.out_side not in SIDES:
        raise SizeError("out_side", f"out_side: {params.out_side!r} is not one of {SIDES}")
    if params.out_side and params.clamp:
        raise SizeError("out_side", "out_side sets OUT apart from VIN only where the clamp is left to the cell")
    if not params.standby and params.clamp:
        raise SizeError("standby", "a gate without standby has no clamp either")
    drawn = series_fingers(params) * halves(params)
    if drawn > mos_row.ROW_FINGERS:
        raise SizeError("stack", f"stack: {params.stack} with k = {params.k} puts {drawn} "
                                 f"fingers in the series row, more than the {mos_row.ROW_FINGERS} that one row holds")

    # A folded finger is half the device, and the kit's limits apply to the finger.
    wn, wp = finger_widths(params)
    if params.folded and (round(wn * 1000) % 5 or round(wp * 1000) % 5):
        raise SizeError("wn", f"wn {params.wn:g} or wp {params.wp:g} um does not halve onto the 5 nm grid")

    # The drawing limit of the lvt pfet comes before any model run.
    if params.lvt:
        sizes.check_drawable("pfet_01v8_lvt", wp, params.lp, ("wp", "lp"))
    sizes.check_mos("nfet_01v8", wn, params.ln, ("wn", "ln"))
    sizes.check_mos("pfet_01v8", wp, params.lp, ("wp", "lp"))
    if params.lvt:
        sizes.check_mos("pfet_01v8_lvt", wp, params.lp, ("wp", "lp"))


def pull_up(params):
    """Model of the pfets whose gate is VIN; standby and dummy pfets stay pfet_01v8."""
    return "pfet_01v8_lvt" if params.lvt else "pfet_01v8"


def parallel_polarity(params):
    """The row whose devices stand side by side between OUT and the rail."""
    return "n" if params.kind == "nor" else "p"


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# The nfet row lies below the pfet row. Each row has its VIN strap and its
# OUT and VIN buses on the side that faces the other row, and its STBY strap
# and bus on the far side, where the inner rail columns also run to the
# ring. OUT and VIN are joined between the rows on the left and STBY round
# the right of the cell, all in met2.
#
# A gate without its clamp may set OUT and VIN on opposite sides, so that
# no VIN bus runs beside OUT. The net on the facing sides is joined between
# the rows on the left, and the one on the far sides round the right. The
# series row's STBY strap then shares OUT's side, with its bus nearest the
# diffusion, so that the OUT link reaches the outermost bus without passing
# it, and the outermost facing bus stands at the same height in every gate.
# Its OUT columns carry li alone over the diffusion, because m1 there
# couples to the m1 of the rail columns beside it along the whole finger.
# The drop in that li at the switching point reaches the level only through
# the devices' output conductance.

def sides(params):
    """{net: side} of VIN, OUT and STBY, sides named 'facing' and 'far'."""
    if params.out_side is None:
        return {"VIN": "facing", "OUT": "facing", "STBY": "far"}
    other = "far" if params.out_side == "facing" else "facing"
    return {"VIN": other, "OUT": params.out_side, "STBY": params.out_side}


def bus_order(params, fingers):
    """{side: [net]} of one row, from the diffusion outward."""
    where = sides(params)
    present = {finger.net for finger in fingers} | {"OUT"}
    order = ("OUT", "VIN", "STBY") if params.out_side is None else ("STBY", "OUT", "VIN")
    found = {"facing": [], "far": []}
    for net in order:
        if net in present:
            found[where[net]].append(net)
    return found


def row_plan(params, polarity):
    """Fingers, columns and rail of one row, with its facing and far sides.

    A folded parallel row draws each device as two fingers with OUT between
    them, and a folded series row draws the stack twice, mirrored about OUT,
    so that both dummies stand against rail columns and OUT is one column
    of half the width.
    """
    rail = "VSS" if polarity == "n" else "VDD"
    facing = "top" if polarity == "n" else "bottom"
    far = "bottom" if polarity == "n" else "top"
    dummy = Finger(rail, "dummy")
    side = {"facing": facing, "far": far}
    vin = Finger("VIN", side[sides(params)["VIN"]], lvt=polarity == "p" and params.lvt)
    standby = Finger("STBY", side[sides(params)["STBY"]])
    if polarity == parallel_polarity(params):
        devices = [vin] * params.k + ([standby] if params.clamp else [])
        devices = [finger for finger in devices for _ in range(halves(params))]
        if params.folded:
            inner = [(rail, "OUT")[index % 2] for index in range(len(devices) + 1)]
            columns = [rail] + inner + [rail]
        else:
            inner = [("OUT", rail)[index % 2] for index in range(len(devices))]
            columns = [rail, rail] + inner + [rail]
    else:
        chain = [standby] * (params.stack * params.standby) + [vin] * (params.k * params.stack)
        between = [None] * (len(chain) - 1)
        if params.folded:
            devices = chain + chain[::-1]
            columns = [rail, rail] + between + ["OUT"] + between + [rail, rail]
        else:
            devices = chain
            columns = [rail, rail] + between + ["OUT", rail]
    return [dummy] + devices + [dummy], columns, rail, facing, far


def _link(canvas, first, second, x):
    """Join two horizontal buses by a vertical met2 strip whose left edge is at x."""
    for bus in (first, second):
        canvas.paint("m2", Box(min(x, bus.left), bus.bottom, max(x + rules.BUS, bus.right), bus.top))
    canvas.paint("m2", Box(x, min(first.bottom, second.bottom), x + rules.BUS, max(first.top, second.top)))


def layout(cell, params):
    check(params)
    rows, buses = {}, {}
    wn, wp = finger_widths(params)
    for polarity, w, l in (("n", wn, params.ln), ("p", wp, params.lp)):
        fingers, columns, rail, facing, far = row_plan(params, polarity)
        order = bus_order(params, fingers)
        nets = {facing: order["facing"], far: order["far"]}
        rows[polarity] = Canvas(cell)
        drawn = mos_row.draw(rows[polarity], polarity, nm(w), nm(l), fingers, columns, nets["top"],
                             nets["bottom"], rail, params.ring_width, params.contact_pitch, rail_side=far,
                             bare=("OUT",) if params.out_side else ())
        buses[polarity] = drawn.sides

    # Rows, the pfet row centred over the nfet row
    below, above = rows["n"].extent(), rows["p"].extent()
    dx = round((below.centre_x - above.centre_x) / GRID) * GRID
    dy = below.top + ROW_GAP - above.bottom
    canvas = Canvas(cell)
    canvas.place(rows["n"], 0, 0)
    canvas.place(rows["p"], dx, dy)
    lower = buses["n"]
    upper = {key: box.moved(dx, dy) for key, box in buses["p"].items()}

    def bus(net, row):
        side = sides(params)[net]
        key = (net, ("top" if side == "facing" else "bottom") if row == "n" else
               ("bottom" if side == "facing" else "top"))
        return (lower if row == "n" else upper).get(key)

    # Links between the rows
    # The OUT strip passes the VIN buses, which lie between the OUT buses,
    # so it stands one spacing left of the VIN strip.
    if params.out_side is None:
        vin = min(bus("VIN", "n").left, bus("VIN", "p").left)
        _link(canvas, bus("VIN", "n"), bus("VIN", "p"), vin)
        _link(canvas, bus("OUT", "n"), bus("OUT", "p"), vin - LINK_SPACE - rules.BUS)
        standby = [found for found in (bus("STBY", "n"), bus("STBY", "p")) if found is not None]
        if len(standby) == 2:
            _link(canvas, *standby, canvas.extent(["m2"]).right + LINK_SPACE)
    else:
        inside, around = ("OUT", "VIN") if params.out_side == "facing" else ("VIN", "OUT")
        _link(canvas, bus(inside, "n"), bus(inside, "p"), min(bus(inside, "n").left, bus(inside, "p").left))
        _link(canvas, bus(around, "n"), bus(around, "p"), canvas.extent(["m2"]).right + LINK_SPACE)
        standby = [found for found in (bus("STBY", "n"), bus("STBY", "p")) if found is not None]

    # Ports, the rails already on the rings
    canvas.port("VIN", "m2", bus("VIN", "n"), "in")
    if params.standby:
        canvas.port("STBY", "m2", standby[0], "in")
    canvas.port("OUT", "m2", bus("OUT", "n"), "out")
    order = [port for port, _ in PORTS]
    canvas.ports.sort(key=lambda port: order.index(port.name))
    return canvas


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def schematic(params):
    """Ports and devices, written from the parameters alone."""
    from ..flow.xschem import Port

    check(params)
    return [Port(name, direction) for name, direction in ports(params)], elements(params)


def elements(params):
    """Devices of the schematic, without the size check that schematic makes first."""
    from ..flow.xschem import mos

    count = halves(params)
    devices = {"n": ("nfet_01v8", params.wn / count, params.ln, "VSS"),
               "p": ("pfet_01v8", params.wp / count, params.lp, "VDD")}
    parallel = parallel_polarity(params)
    series = "p" if parallel == "n" else "n"
    letters = ("A", "B") if params.folded else ("",)
    elements = []

    def model_of(polarity, gate):
        return pull_up(params) if polarity == "p" and gate == "VIN" else devices[polarity][0]

    # Parallel devices, OUT to the rail
    _, w, l, rail = devices[parallel]
    tag = parallel.upper()
    for index in range(1, params.k + 1):
        for letter in letters:
            elements.append(mos(f"M{tag}{index}{letter}", model_of(parallel, "VIN"), "OUT", "VIN", rail, rail, w, l))
    if params.clamp:
        for letter in letters:
            elements.append(mos(f"M{tag}STBY{letter}", model_of(parallel, "STBY"), "OUT", "STBY", rail, rail, w, l))

    # Series stack, the standby device on the rail, once for each half
    _, w, l, rail = devices[series]
    tag = series.upper()
    for letter in letters:
        chain = [(f"M{tag}STBY{segment}{letter}", "STBY") for segment in range(1, params.stack + 1)
                 if params.standby]
        chain += [(f"M{tag}{index}_{segment}{letter}", "VIN")
                  for index in range(1, params.k + 1) for segment in range(1, params.stack + 1)]
        node = rail
        for position, (name, gate) in enumerate(chain, 1):
            drain = "OUT" if position == len(chain) else f"{tag}{position}{letter}"
            elements.append(mos(name, model_of(series, gate), drain, gate, node, rail, w, l))
            node = drain

    # Dummies, the right one beside the last column of its row; a folded row ends on its rail
    parallel_count = params.k + params.clamp
    for polarity in ("n", "p"):
        model, w, l, rail = devices[polarity]
        if params.folded:
            right = rail
        elif polarity == series:
            right = "OUT"
        else:
            right = "OUT" if parallel_count % 2 else rail
        tag = polarity.upper()
        elements.append(mos(f"MDUMMY{tag}1", model, rail, rail, rail, rail, w, l))
        elements.append(mos(f"MDUMMY{tag}2", model, right, rail, rail, rail, w, l))
    return elements

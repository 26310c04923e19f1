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


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def series_fingers(params):
    """Drawn devices from the rail to OUT in the series stack, standby device included."""
    return (params.k + 1) * params.stack


def check(params):
    if params.kind not in KINDS:
        raise SizeError("kind", f"kind: {params.kind!r} is neither 'nor' nor 'nand'")
    sizes.check_count("k", params.k, 1, MOST_INPUTS)
    sizes.check_count("stack", params.stack, 1)
    if series_fingers(params) > mos_row.ROW_FINGERS:
        raise SizeError("stack", f"stack: {params.stack} with k = {params.k} puts {series_fingers(params)} "
                                 f"fingers in the series row, more than the {mos_row.ROW_FINGERS} that one row holds")
    if not isinstance(params.lvt, bool):
        raise SizeError("lvt", f"lvt: {params.lvt!r} is neither True nor False")

    # The drawing limit of the lvt pfet comes before any model run.
    if params.lvt:
        sizes.check_drawable("pfet_01v8_lvt", params.wp, params.lp, ("wp", "lp"))
    sizes.check_mos("nfet_01v8", params.wn, params.ln, ("wn", "ln"))
    sizes.check_mos("pfet_01v8", params.wp, params.lp, ("wp", "lp"))
    if params.lvt:
        sizes.check_mos("pfet_01v8_lvt", params.wp, params.lp, ("wp", "lp"))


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

def row_plan(params, polarity):
    """Fingers, columns and rail of one row, with its facing and far sides."""
    rail = "VSS" if polarity == "n" else "VDD"
    facing = "top" if polarity == "n" else "bottom"
    far = "bottom" if polarity == "n" else "top"
    dummy = Finger(rail, "dummy")
    vin = Finger("VIN", facing, lvt=polarity == "p" and params.lvt)
    if polarity == parallel_polarity(params):
        devices = [vin] * params.k + [Finger("STBY", far)]
        inner = [("OUT", rail)[index % 2] for index in range(params.k + 1)]
        columns = [rail, rail] + inner + [rail]
    else:
        devices = [Finger("STBY", far)] * params.stack + [vin] * (params.k * params.stack)
        columns = [rail, rail] + [None] * (series_fingers(params) - 1) + ["OUT", rail]
    return [dummy] + devices + [dummy], columns, rail, facing, far


def _link(canvas, first, second, x):
    """Join two horizontal buses by a vertical met2 strip whose left edge is at x."""
    for bus in (first, second):
        canvas.paint("m2", Box(min(x, bus.left), bus.bottom, max(x + rules.BUS, bus.right), bus.top))
    canvas.paint("m2", Box(x, min(first.bottom, second.bottom), x + rules.BUS, max(first.top, second.top)))


def layout(cell, params):
    check(params)
    rows, buses = {}, {}
    for polarity, w, l in (("n", params.wn, params.ln), ("p", params.wp, params.lp)):
        fingers, columns, rail, facing, far = row_plan(params, polarity)
        nets = {facing: ["OUT", "VIN"], far: ["STBY"]}
        rows[polarity] = Canvas(cell)
        drawn = mos_row.draw(rows[polarity], polarity, nm(w), nm(l), fingers, columns, nets["top"],
                             nets["bottom"], rail, params.ring_width, params.contact_pitch, rail_side=far)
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

    # Links between the rows
    # The OUT strip passes the VIN buses, which lie between the OUT buses,
    # so it stands one spacing left of the VIN strip.
    vin = min(lower["VIN", "top"].left, upper["VIN", "bottom"].left)
    _link(canvas, lower["VIN", "top"], upper["VIN", "bottom"], vin)
    _link(canvas, lower["OUT", "top"], upper["OUT", "bottom"], vin - LINK_SPACE - rules.BUS)
    stby = canvas.extent(["m2"]).right + LINK_SPACE
    _link(canvas, lower["STBY", "bottom"], upper["STBY", "top"], stby)

    # Ports, the rails already on the rings
    canvas.port("VIN", "m2", lower["VIN", "top"], "in")
    canvas.port("STBY", "m2", lower["STBY", "bottom"], "in")
    canvas.port("OUT", "m2", lower["OUT", "top"], "out")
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
    return [Port(name, direction) for name, direction in PORTS], elements(params)


def elements(params):
    """Devices of the schematic, without the size check that schematic makes first."""
    from ..flow.xschem import mos

    devices = {"n": ("nfet_01v8", params.wn, params.ln, "VSS"),
               "p": ("pfet_01v8", params.wp, params.lp, "VDD")}
    parallel = parallel_polarity(params)
    series = "p" if parallel == "n" else "n"
    elements = []

    def model_of(polarity, gate):
        return pull_up(params) if polarity == "p" and gate == "VIN" else devices[polarity][0]

    # Parallel devices, OUT to the rail
    _, w, l, rail = devices[parallel]
    tag = parallel.upper()
    for index in range(1, params.k + 1):
        elements.append(mos(f"M{tag}{index}", model_of(parallel, "VIN"), "OUT", "VIN", rail, rail, w, l))
    elements.append(mos(f"M{tag}STBY", model_of(parallel, "STBY"), "OUT", "STBY", rail, rail, w, l))

    # Series stack, the standby device on the rail
    _, w, l, rail = devices[series]
    tag = series.upper()
    chain = [(f"M{tag}STBY{segment}", "STBY") for segment in range(1, params.stack + 1)]
    chain += [(f"M{tag}{index}_{segment}", "VIN")
              for index in range(1, params.k + 1) for segment in range(1, params.stack + 1)]
    node = rail
    for position, (name, gate) in enumerate(chain, 1):
        drain = "OUT" if position == len(chain) else f"{tag}{position}"
        elements.append(mos(name, model_of(series, gate), drain, gate, node, rail, w, l))
        node = drain

    # Dummies, the right one beside the last column of its row
    for polarity in ("n", "p"):
        model, w, l, rail = devices[polarity]
        right = "OUT" if polarity == series or params.k % 2 == 0 else rail
        tag = polarity.upper()
        elements.append(mos(f"MDUMMY{tag}1", model, rail, rail, rail, rail, w, l))
        elements.append(mos(f"MDUMMY{tag}2", model, right, rail, rail, rail, w, l))
    return elements

# ----------------------------------------------------------------------------
# clocked_tail.py  fingered tail switch generator
# ----------------------------------------------------------------------------

import dataclasses

from ..flow import sizes
from . import mos_row
from .mos_row import Finger

PORTS = [("D", "inout"), ("G", "in"), ("S", "inout"), ("B", "inout")]


@dataclasses.dataclass(frozen=True)
class Params:
    polarity: str = "n"
    w: float = 2.0             # um, one finger
    l: float = 0.15            # um
    fingers: int = 4
    ring_width: float = 0.41
    contact_pitch: float = 0.5
    drain_side: str = None     # "top" or "bottom": the D bus alone on that side, G and S on the other


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def check(params):
    sizes.check_polarity(params.polarity)
    if params.drain_side not in (None, "top", "bottom"):
        raise sizes.SizeError("drain_side", f"drain_side: {params.drain_side!r} is neither 'top' nor 'bottom'")
    sizes.check_count("fingers", params.fingers, 1, mos_row.ROW_FINGERS)
    sizes.check_mos(f"{params.polarity}fet_01v8", params.w, params.l)


def end_drain(params):
    """Net of the column beside the right-hand dummy."""
    return "S" if params.fingers % 2 == 0 else "D"


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# A switch whose drain must meet a neighbour's bus at the row's edge draws
# D alone on that side, so that it is the outermost bus there.

def layout(cell, params):
    check(params)
    strap = "bottom" if params.drain_side == "top" else "top"
    fingers = [Finger("B", "dummy")] + [Finger("G", strap)] * params.fingers + [Finger("B", "dummy")]
    columns = ["B"] + [("S", "D")[index % 2] for index in range(params.fingers + 1)] + ["B"]
    if params.drain_side is None:
        top, bottom = ["D", "G"], ["S"]
    elif params.drain_side == "top":
        top, bottom = ["D"], ["G", "S"]
    else:
        top, bottom = ["G", "S"], ["D"]
    return mos_row.cell(cell, params, fingers, columns, top, bottom, PORTS)


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def schematic(params):
    """Ports and devices, written from the parameters alone."""
    from ..flow.xschem import Port, mos

    check(params)
    model = f"{params.polarity}fet_01v8"
    elements = [mos(f"M{finger}", model, "D", "G", "S", "B", params.w, params.l)
                for finger in range(1, params.fingers + 1)]
    elements.append(mos("MDUMMY1", model, "S", "B", "B", "B", params.w, params.l))
    elements.append(mos("MDUMMY2", model, end_drain(params), "B", "B", "B", params.w, params.l))
    return [Port(name, direction) for name, direction in PORTS], elements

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


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def check(params):
    sizes.check_polarity(params.polarity)
    sizes.check_count("fingers", params.fingers, 1, mos_row.ROW_FINGERS)
    sizes.check_mos(f"{params.polarity}fet_01v8", params.w, params.l)


def end_drain(params):
    """Net of the column beside the right-hand dummy."""
    return "S" if params.fingers % 2 == 0 else "D"


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def layout(cell, params):
    check(params)
    fingers = [Finger("B", "dummy")] + [Finger("G", "top")] * params.fingers + [Finger("B", "dummy")]
    columns = ["B"] + [("S", "D")[index % 2] for index in range(params.fingers + 1)] + ["B"]
    return mos_row.cell(cell, params, fingers, columns, ["D", "G"], ["S"], PORTS)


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

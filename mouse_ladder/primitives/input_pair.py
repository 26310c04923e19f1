# ----------------------------------------------------------------------------
# input_pair.py  common-centroid differential pair generator
# ----------------------------------------------------------------------------

import dataclasses

from ..flow import sizes
from ..flow.sizes import SizeError
from . import mos_row
from .mos_row import Finger

PORTS = [("D1", "inout"), ("D2", "inout"), ("G1", "in"), ("G2", "in"), ("S", "inout"), ("B", "inout")]


@dataclasses.dataclass(frozen=True)
class Params:
    polarity: str = "n"
    w: float = 2.0             # um, one finger
    l: float = 0.5             # um
    fingers: int = 4           # per device, two to each ABBA group
    ring_width: float = 0.41
    contact_pitch: float = 0.5


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def check(params):
    sizes.check_polarity(params.polarity)
    sizes.check_count("fingers", params.fingers, 2, mos_row.ROW_FINGERS)
    if params.fingers % 2:
        raise SizeError("fingers", f"fingers: {params.fingers} is odd, and an ABBA row needs two fingers of each device per group")
    sizes.check_mos(f"{params.polarity}fet_01v8", params.w, params.l)


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def layout(cell, params):
    check(params)
    groups = params.fingers // 2
    fingers = [Finger("B", "dummy")]
    columns = ["B", "D1"]
    for _ in range(groups):
        fingers += [Finger("G1", "top"), Finger("G2", "bottom"), Finger("G2", "bottom"), Finger("G1", "top")]
        columns += ["S", "D2", "S", "D1"]
    fingers.append(Finger("B", "dummy"))
    columns.append("B")
    return mos_row.cell(cell, params, fingers, columns, ["S", "D1", "G1"], ["D2", "G2"], PORTS)


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def schematic(params):
    """Ports and devices, written from the parameters alone."""
    from ..flow.xschem import Port, mos

    check(params)
    model = f"{params.polarity}fet_01v8"
    elements = []
    for device, (drain, gate) in enumerate((("D1", "G1"), ("D2", "G2")), 1):
        for finger in range(1, params.fingers + 1):
            elements.append(mos(f"M{device}_{finger}", model, drain, gate, "S", "B", params.w, params.l))
    for end in (1, 2):
        elements.append(mos(f"MDUMMY{end}", model, "D1", "B", "B", "B", params.w, params.l))
    return [Port(name, direction) for name, direction in PORTS], elements

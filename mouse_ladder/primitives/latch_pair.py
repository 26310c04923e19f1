# ----------------------------------------------------------------------------
# latch_pair.py  cross-coupled latch pair generator
# ----------------------------------------------------------------------------

import dataclasses

from ..flow import sizes
from ..flow.sizes import SizeError
from . import mos_row
from .mos_row import Finger

PORTS = [("D1", "inout"), ("D2", "inout"), ("S", "inout"), ("B", "inout")]


@dataclasses.dataclass(frozen=True)
class Params:
    polarity: str = "n"
    w: float = 1.0             # um, one finger
    l: float = 0.15            # um
    fingers: int = 4           # per device, four to each group
    ring_width: float = 0.41
    contact_pitch: float = 0.5


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def check(params):
    sizes.check_polarity(params.polarity)
    sizes.check_count("fingers", params.fingers, 4, mos_row.ROW_FINGERS)
    if params.fingers % 4:
        raise SizeError("fingers", f"fingers: {params.fingers} is no multiple of 4, and each group holds "
                                   "two drain-sharing finger pairs of each device in ABBA order")
    sizes.check_mos(f"{params.polarity}fet_01v8", params.w, params.l)


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# Device A drains into D1 and is gated by D2, device B the reverse. Each
# finger pair shares its drain column, so D1 and D2 have the same number
# of columns. D1 rises to its bus above the row and D2 falls to its bus
# below, the A gates are strapped below and the B gates above, and S has a
# bus on both sides, so that D1 and D2 meet the same wiring, one above the
# row and the other below it.

def layout(cell, params):
    check(params)
    fingers = [Finger("B", "dummy")]
    columns = ["B", "S"]
    for _ in range(params.fingers // 4):
        for device in ("A", "B", "B", "A"):
            gate, drain, side = ("D2", "D1", "bottom") if device == "A" else ("D1", "D2", "top")
            fingers += [Finger(gate, side), Finger(gate, side)]
            columns += [drain, "S"]
    fingers.append(Finger("B", "dummy"))
    columns.append("B")
    return mos_row.cell(cell, params, fingers, columns, ["S", "D1"], ["S", "D2"], PORTS,
                        full_straps=True)


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def schematic(params):
    """Ports and devices, written from the parameters alone."""
    from ..flow.xschem import Port, mos

    check(params)
    model = f"{params.polarity}fet_01v8"
    elements = []
    for device, (drain, gate) in enumerate((("D1", "D2"), ("D2", "D1")), 1):
        for finger in range(1, params.fingers + 1):
            elements.append(mos(f"M{device}_{finger}", model, drain, gate, "S", "B", params.w, params.l))
    for end in (1, 2):
        elements.append(mos(f"MDUMMY{end}", model, "S", "B", "B", "B", params.w, params.l))
    return [Port(name, direction) for name, direction in PORTS], elements

# ----------------------------------------------------------------------------
# ctlgate.py  control gate and standby driver of the bank
# ----------------------------------------------------------------------------

import dataclasses

from ..primitives import clocked_tail, threshold_gate
from . import column, compose
from .compose import Block
from .tgcomp import clamp, quiet

PORTS = [("VIN", "in"), ("PD", "in"), ("LOWER", "out"), ("UPPER", "out"), ("VDD", "inout"), ("VSS", "inout")]


@dataclasses.dataclass(frozen=True)
class Params:
    gate:    threshold_gate.Params
    booster: threshold_gate.Params
    drive:   threshold_gate.Params
    lower:   threshold_gate.Params   # each of the two halves
    upper:   threshold_gate.Params   # each of the two halves
    pitch:   int = column.PITCH      # nm, the column's cell height


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
# CTL is a NOR-type gate whose standby input is PD, so that PD forces
# CONTROL high as if VIN lay above it. The gate is folded and its clamp on
# GATE stands apart, as in the comparators. LOWER follows CONTROL and forces the
# NOR-type gates C1 to C10 into standby when high. UPPER is CONTROL gated
# off by PD, through the standby input of its last stage, and forces the
# NAND-type gates C11 to C21 into standby when low. The drive stage splits
# the load of the 42 standby devices between the two last stages. Each last
# stage is drawn as two equal halves side by side, since one whole stage
# would stand taller than the column pitch. The gate, its clamp and the
# first stage stand as in the comparators, so that GATE is joined in m2.

def blocks(params):
    if params.gate.kind != "nor":
        raise ValueError("gate: CTL must be NOR-type, so that PD on its standby input forces CONTROL high")
    if not params.gate.folded:
        raise ValueError("gate: the control gate is folded")
    if params.upper.kind != "nor" or params.upper.k != 1 or not params.upper.standby:
        raise ValueError("upper: the last stage of UPPER is a one-input NOR gate with PD on its standby input")
    for name in ("booster", "drive", "lower"):
        if getattr(params, name).k != 1 or getattr(params, name).standby:
            raise ValueError(f"{name}: the driver stages are plain inverters")
    found = [
        *[Block(f"upper_{half}", threshold_gate, params.upper,
                (("VIN", "CONTROLB"), ("STBY", "PD"), ("OUT", "UPPER"), ("VDD", "VDD"), ("VSS", "VSS")))
          for half in (1, 2)],
        *[Block(f"lower_{half}", threshold_gate, params.lower,
                (("VIN", "CONTROLB"), ("OUT", "LOWER"), ("VDD", "VDD"), ("VSS", "VSS"))) for half in (1, 2)],
        Block("drive", threshold_gate, params.drive,
              (("VIN", "CONTROL"), ("OUT", "CONTROLB"), ("VDD", "VDD"), ("VSS", "VSS"))),
        Block("booster", threshold_gate, quiet(params.booster, "far"),
              (("VIN", "GATE"), ("OUT", "CONTROL"), ("VDD", "VDD"), ("VSS", "VSS"))),
        Block("clamp", clocked_tail, clamp(params.gate), (("D", "GATE"), ("G", "PD"), ("S", "VSS"), ("B", "VSS"))),
        Block("gate", threshold_gate, quiet(params.gate, "facing"),
              (("VIN", "VIN"), ("STBY", "PD"), ("OUT", "GATE"), ("VDD", "VDD"), ("VSS", "VSS"))),
    ]
    compose.check_blocks(found)
    return found


MIRRORED = ("booster",)


def height(params):
    return column.height(blocks(params), PORTS, MIRRORED)


def layout(cell, params):
    return column.assemble(cell, blocks(params), PORTS, MIRRORED, params.pitch)


def schematic(params):
    return compose.schematic(PORTS, blocks(params))

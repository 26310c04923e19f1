# ----------------------------------------------------------------------------
# ctlgate.py  control gate and standby driver of the bank
# ----------------------------------------------------------------------------

import dataclasses

from ..primitives import threshold_gate
from . import column, compose
from .compose import Block
from .tgcomp import released

PORTS = [("VIN", "in"), ("PD", "in"), ("LOWER", "out"), ("UPPER", "out"), ("VDD", "inout"), ("VSS", "inout")]


@dataclasses.dataclass(frozen=True)
class Params:
    gate:    threshold_gate.Params
    booster: threshold_gate.Params
    drive:   threshold_gate.Params
    lower:   threshold_gate.Params   # each of the two halves
    upper:   threshold_gate.Params   # each of the two halves


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
# CTL is a NOR-type gate whose own standby input is PD, so that PD forces
# CONTROL high as if VIN lay above it. LOWER follows CONTROL and forces the
# NOR-type gates C1 to C10 into standby when high. UPPER is CONTROL gated
# off by PD, through the standby input of its last stage, and forces the
# NAND-type gates C11 to C21 into standby when low. The drive stage splits
# the load of the 42 standby devices between the two last stages. Each last
# stage is drawn as two equal halves side by side, since one whole stage
# would stand taller than the column pitch.

def blocks(params):
    if params.gate.kind != "nor":
        raise ValueError("gate: CTL must be NOR-type, so that PD on its standby input forces CONTROL high")
    if params.upper.kind != "nor" or params.upper.k != 1:
        raise ValueError("upper: the last stage of UPPER is a one-input NOR gate with PD on its standby input")
    for name in ("booster", "drive", "lower"):
        if getattr(params, name).k != 1:
            raise ValueError(f"{name}: the driver stages are one-input gates, k = 1")
    found = [
        Block("gate", threshold_gate, params.gate,
              (("VIN", "VIN"), ("STBY", "PD"), ("OUT", "GATE"), ("VDD", "VDD"), ("VSS", "VSS"))),
        Block("booster", threshold_gate, params.booster,
              (("VIN", "GATE"), ("STBY", released(params.booster.kind)), ("OUT", "CONTROL"), ("VDD", "VDD"),
               ("VSS", "VSS"))),
        Block("drive", threshold_gate, params.drive,
              (("VIN", "CONTROL"), ("STBY", released(params.drive.kind)), ("OUT", "CONTROLB"), ("VDD", "VDD"),
               ("VSS", "VSS"))),
        *[Block(f"lower_{half}", threshold_gate, params.lower,
                (("VIN", "CONTROLB"), ("STBY", released(params.lower.kind)), ("OUT", "LOWER"), ("VDD", "VDD"),
                 ("VSS", "VSS"))) for half in (1, 2)],
        *[Block(f"upper_{half}", threshold_gate, params.upper,
                (("VIN", "CONTROLB"), ("STBY", "PD"), ("OUT", "UPPER"), ("VDD", "VDD"), ("VSS", "VSS")))
          for half in (1, 2)],
    ]
    compose.check_blocks(found)
    return found


def layout(cell, params):
    return column.assemble(cell, blocks(params), PORTS)


def schematic(params):
    return compose.schematic(PORTS, blocks(params))

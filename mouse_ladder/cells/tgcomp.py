# ----------------------------------------------------------------------------
# tgcomp.py  threshold-gate comparator with its booster chain
# ----------------------------------------------------------------------------

import dataclasses

from ..flow.sizes import SizeError
from ..primitives import clocked_tail, threshold_gate
from . import column, compose
from .compose import Block

INPUTS = ("VIN", "B")   # the bank's gates read VIN, the replica reads node B


@dataclasses.dataclass(frozen=True)
class Params:
    gate:  threshold_gate.Params   # folded, its clamp drawn apart
    chain: tuple                   # booster stages from GATE to OUT, each a one-input gate
    input: str = "VIN"
    pitch: int = column.PITCH      # nm, the column's cell height


def ports(params):
    return [(params.input, "in"), ("STBY", "in"), ("OUT", "out"), ("VDD", "inout"), ("VSS", "inout")]


# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------
# The size table gives each booster and driver stage as a plain inverter,
# drawn as a one-input threshold gate without standby devices. The device
# that holds off a supply while the stage rests in PD, the pfet of an output
# resting low and the nfet of one resting high, is drawn at the plan's
# blocking length at least, wider by the same factor.

BLOCKING_LENGTH = 0.35   # um, devices that hold off a supply in standby (plan, section 4.7)
CLAMP           = clocked_tail.Params("n", 0.42, 0.15, 2)   # GATE's standby device, two fingers about GATE
STAGES          = 3      # booster stages from GATE to OUT


def released(kind):
    """The level that leaves a gate of this kind out of standby."""
    return "VSS" if kind == "nor" else "VDD"


def _longer(width, length):
    """A device drawn at the blocking length, wider by the same factor."""
    if length >= BLOCKING_LENGTH:
        return width, length
    return width * BLOCKING_LENGTH / length, BLOCKING_LENGTH


def stage(inverter, rests, kind=None):
    """A table inverter drawn for an output that rests high or low in standby.

    Without kind it is a plain inverter. With kind it is a one-input gate of
    that kind with its own standby device, in series with the input device,
    which is drawn twice as wide so that the stack keeps the table's drive.
    """
    wn, ln, wp, lp = (inverter[key] for key in ("wn", "ln", "wp", "lp"))
    if rests == "low":
        wp, lp = _longer(wp, lp)
    elif rests == "high":
        wn, ln = _longer(wn, ln)
    else:
        raise SizeError("rests", f"rests: {rests!r} is neither 'high' nor 'low'")
    if kind is None:
        return threshold_gate.Params("nor", 1, round(wn, 2), round(wp, 2), ln, lp, 1, clamp=False, standby=False)
    if kind == "nand":
        wn *= 2
    elif kind == "nor":
        wp *= 2
    else:
        raise SizeError("kind", f"kind: {kind!r} is neither 'nor' nor 'nand'")
    return threshold_gate.Params(kind, 1, round(wn, 2), round(wp, 2), ln, lp, 1)


def rests(gate_kind, count=STAGES):
    """How each stage's output rests in standby, from GATE's forced level on."""
    level = "low" if gate_kind == "nor" else "high"
    found = []
    for _ in range(count):
        level = "high" if level == "low" else "low"
        found.append(level)
    return found


def chain(inverters, gate_kind):
    """The booster stages of a gate of this kind from the table's inverters."""
    if len(inverters) != STAGES:
        raise SizeError("booster", f"{len(inverters)} booster stages, not {STAGES}")
    return tuple(stage(inverter, rest) for inverter, rest in zip(inverters, rests(gate_kind)))


def clamp(gate):
    """GATE's standby device, of the gate's parallel polarity, its drain alone on the side facing the other row."""
    polarity = threshold_gate.parallel_polarity(gate)
    return dataclasses.replace(CLAMP, polarity=polarity, drain_side="top" if polarity == "n" else "bottom")


def quiet(gate, out_side):
    """A gate or stage without its clamp, OUT and VIN on opposite sides of its rows."""
    return dataclasses.replace(gate, clamp=False, out_side=out_side)


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
# Standby forces the output of a NOR-type gate low and that of a NAND-type
# gate high, so the boosted output OUT rests high in the lower half of the
# bank and low in the upper half.
#
# GATE runs on the gate's facing buses and VIN on its far ones, and the
# first stage takes GATE on its facing buses and gives its output on the far
# ones. The first stage, drawn mirrored, and the clamp stand left of the
# gate, whose VIN link runs round its right, so that straight m2 joins GATE
# to the clamp's drain along the nfet rows and to the first stage along the
# pfet rows. Every later stage alternates its sides in the same way.

def stage_nets(count=STAGES):
    """Input and output net of each booster stage."""
    nets = ["GATE"] + [f"STAGE{index}" for index in range(1, count)] + ["OUT"]
    return list(zip(nets, nets[1:]))


def blocks(params):
    if params.input not in INPUTS:
        raise ValueError(f"input: {params.input!r} is not one of {', '.join(INPUTS)}")
    if not params.gate.folded:
        raise ValueError("gate: the comparator's gate is folded")
    if len(params.chain) != STAGES or any(booster.k != 1 or booster.standby for booster in params.chain):
        raise ValueError(f"chain: the booster is {STAGES} plain inverters")
    rail = "VSS" if threshold_gate.parallel_polarity(params.gate) == "n" else "VDD"
    found = []
    for index, (booster, (first, last)) in reversed(list(enumerate(zip(params.chain, stage_nets()), 1))):
        found.append(Block(f"stage{index}", threshold_gate, quiet(booster, ("far", "facing")[index % 2 == 0]),
                           (("VIN", first), ("OUT", last), ("VDD", "VDD"), ("VSS", "VSS"))))
    found += [
        Block("clamp", clocked_tail, clamp(params.gate),
              (("D", "GATE"), ("G", "STBY"), ("S", rail), ("B", rail))),
        Block("gate", threshold_gate, quiet(params.gate, "facing"),
              (("VIN", params.input), ("STBY", "STBY"), ("OUT", "GATE"), ("VDD", "VDD"), ("VSS", "VSS"))),
    ]
    compose.check_blocks(found)
    return found


MIRRORED = ("stage1", "stage3")


def height(params):
    return column.height(blocks(params), ports(params), MIRRORED)


def layout(cell, params):
    return column.assemble(cell, blocks(params), ports(params), MIRRORED, params.pitch)


def schematic(params):
    return compose.schematic(ports(params), blocks(params))

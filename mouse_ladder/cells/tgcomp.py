# ----------------------------------------------------------------------------
# tgcomp.py  threshold-gate comparator with its gain booster
# ----------------------------------------------------------------------------

import dataclasses

from ..flow.sizes import SizeError
from ..primitives import threshold_gate
from . import column, compose
from .compose import Block

INPUTS = ("VIN", "B")   # the bank's gates read VIN, the replica reads node B


@dataclasses.dataclass(frozen=True)
class Params:
    gate:    threshold_gate.Params
    booster: threshold_gate.Params
    input:   str = "VIN"


def ports(params):
    return [(params.input, "in"), ("STBY", "in"), ("OUT", "out"), ("VDD", "inout"), ("VSS", "inout")]


# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------
# The size table gives each booster and driver stage as a plain inverter at
# L = 0.15 um. It is drawn as a one-input threshold gate whose standby
# device is tied on, in series with the input device, and that device is
# drawn twice as wide so that the stack keeps the table's drive. Where the
# output rests low in standby, every pfet of the stage holds off VDD, and
# a pfet_01v8 at L = 0.15 um leaks about 40 nA a micron at ff 85 C against
# a few pA at 0.25 um or more. Those pfets are drawn at the plan's blocking
# length instead, wider by the same factor.

BLOCKING_LENGTH = 0.35   # um, devices that hold off a supply in standby (plan, section 4.7)


def released(kind):
    """The level that leaves a gate of this kind out of standby."""
    return "VSS" if kind == "nor" else "VDD"


def stage(inverter, rests, kind="nand"):
    """A table inverter as a one-input gate, for an output that rests high or low in standby."""
    wn, ln, wp, lp = (inverter[key] for key in ("wn", "ln", "wp", "lp"))
    if rests == "low" and lp < BLOCKING_LENGTH:
        wp, lp = wp * BLOCKING_LENGTH / lp, BLOCKING_LENGTH
    elif rests not in ("high", "low"):
        raise SizeError("rests", f"rests: {rests!r} is neither 'high' nor 'low'")
    if kind == "nand":
        wn *= 2
    elif kind == "nor":
        wp *= 2
    else:
        raise SizeError("kind", f"kind: {kind!r} is neither 'nor' nor 'nand'")
    return threshold_gate.Params(kind, 1, round(wn, 2), round(wp, 2), ln, lp, 1)


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
# Standby forces the output of a NOR-type gate low and that of a NAND-type
# gate high, so the boosted output OUT rests high in the lower half of the
# bank and low in the upper half.

def blocks(params):
    if params.input not in INPUTS:
        raise ValueError(f"input: {params.input!r} is not one of {', '.join(INPUTS)}")
    if params.booster.k != 1:
        raise ValueError("booster: the booster is a one-input gate, k = 1")
    found = [
        Block("gate", threshold_gate, params.gate,
              (("VIN", params.input), ("STBY", "STBY"), ("OUT", "GATE"), ("VDD", "VDD"), ("VSS", "VSS"))),
        Block("booster", threshold_gate, params.booster,
              (("VIN", "GATE"), ("STBY", released(params.booster.kind)), ("OUT", "OUT"), ("VDD", "VDD"),
               ("VSS", "VSS"))),
    ]
    compose.check_blocks(found)
    return found


def layout(cell, params):
    return column.assemble(cell, blocks(params), ports(params))


def schematic(params):
    return compose.schematic(ports(params), blocks(params))

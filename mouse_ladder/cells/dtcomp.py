# ----------------------------------------------------------------------------
# dtcomp.py  double-tail comparator from the primitives
# ----------------------------------------------------------------------------

import dataclasses

from ..primitives import clocked_tail, input_pair, latch_pair, threshold_gate
from . import compose, floorplan
from .compose import Block

PORTS = [("INP", "in"), ("INN", "in"), ("CLK", "in"), ("OUT", "out"), ("OUTB", "out"),
         ("VDD", "inout"), ("VSS", "inout")]


@dataclasses.dataclass(frozen=True)
class Params:
    pair:        input_pair.Params     = input_pair.Params("n", 1.0, 0.5, 10)
    tail:        clocked_tail.Params   = clocked_tail.Params("n", 1.5, 0.15, 1)
    precharge:   input_pair.Params     = input_pair.Params("p", 1.0, 0.15, 2)
    neutral:     clocked_tail.Params   = clocked_tail.Params("n", 1.0, 0.15, 4)
    reset:       input_pair.Params     = input_pair.Params("n", 0.5, 0.5, 16)
    latch_n:     latch_pair.Params     = latch_pair.Params("n", 0.5, 0.15, 4)
    latch_p:     latch_pair.Params     = latch_pair.Params("p", 1.0, 0.15, 4)
    latch_tail:  clocked_tail.Params   = clocked_tail.Params("p", 2.0, 0.15, 4)
    clock_n:     clocked_tail.Params   = clocked_tail.Params("n", 1.0, 0.15, 1)
    clock_p:     clocked_tail.Params   = clocked_tail.Params("p", 2.0, 0.15, 1)
    buffer:      threshold_gate.Params = threshold_gate.Params("nor", 1, 1.0, 1.0, 0.15, 0.15, 1)
    hold:        threshold_gate.Params = threshold_gate.Params("nand", 1, 2.0, 1.5, 0.15, 0.15, 1)
    neutralised: bool                  = True
    sampled:     bool                  = False
    switch:      clocked_tail.Params   = clocked_tail.Params("p", 2.0, 0.15, 1)
    capacitor:   clocked_tail.Params   = clocked_tail.Params("n", 5.0, 1.0, 5)
    enable:      clocked_tail.Params   = clocked_tail.Params("n", 3.0, 0.15, 1)
    delay:       threshold_gate.Params = threshold_gate.Params("nor", 1, 0.42, 0.84, 0.5, 0.5, 1, clamp=False,
                                                               standby=False)
    delays:      int                   = 2
    sample:      threshold_gate.Params = threshold_gate.Params("nand", 1, 1.0, 1.0, 0.15, 0.15, 1)


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
# The first stage discharges FN and FP from VDD at a rate set by the input
# pair, and the second stage turns their difference into DP and DN through
# the reset pair, which holds both low while FN and FP are high. The
# neutralisation devices are crossed over, gate on one input and source
# and drain on the other side's drain, to match the input devices'
# gate-drain overlap. DP and DN each drive an inverter, a NOR gate with its
# standby input held low, and the inverters drive the hold latch of two
# NAND gates, which keeps the decision while DP and DN are reset low.
#
# The hold latch gates load DP and DN differently in each of their two
# states, so driven straight from DP and DN they gave the comparator a
# hysteresis of some millivolts. An ABBA row has one more drain column on
# D1 than on D2, so the precharge pair drains D1 into FP to offset the
# input pair's extra column on FN.
#
# A sampled comparator takes INP and INN through a pfet switch each onto
# hold nodes HP and HN, each with an nfet capacitor to VSS, and the pair
# reads the hold nodes. SWG opens both switches one NAND after CLKB falls,
# and the tail stack conducts only once both CLK and SWG are high, so the
# decision's charge comes from the hold capacitors. SWG closes the switches
# again only after CLKDB, CLKB delayed by a chain of long inverters, rises
# in the reset, once the reset has returned that charge to the hold nodes.

def blocks(params):
    polarities = {"pair": (params.pair, "n"), "tail": (params.tail, "n"), "precharge": (params.precharge, "p"),
                  "neutral": (params.neutral, "n"), "reset": (params.reset, "n"), "latch_n": (params.latch_n, "n"),
                  "latch_p": (params.latch_p, "p"), "latch_tail": (params.latch_tail, "p"),
                  "clock_n": (params.clock_n, "n"), "clock_p": (params.clock_p, "p")}
    for name, (part, polarity) in polarities.items():
        if part.polarity != polarity:
            raise ValueError(f"{name}: the {part.polarity}fet polarity is not the {polarity}fet that this place needs")
    if params.buffer.kind != "nor" or params.buffer.k != 1:
        raise ValueError("buffer: the output inverters are NOR gates with k = 1 and standby held low")
    if params.hold.kind != "nand" or params.hold.k != 1:
        raise ValueError("hold: the hold latch needs two-input NAND gates, nand with k = 1")
    if not isinstance(params.neutralised, bool):
        raise ValueError(f"neutralised: {params.neutralised!r} is neither True nor False")

    if not isinstance(params.sampled, bool):
        raise ValueError(f"sampled: {params.sampled!r} is neither True nor False")
    if params.sampled:
        check_sampled(params)

    inputs = ("HP", "HN") if params.sampled else ("INP", "INN")
    found = [
        Block("pair", input_pair, params.pair,
              (("D1", "FN"), ("D2", "FP"), ("G1", inputs[0]), ("G2", inputs[1]), ("S", "TAIL1"), ("B", "VSS"))),
        Block("tail", clocked_tail, params.tail,
              (("D", "TAIL1"), ("G", "CLK"), ("S", "TAILS" if params.sampled else "VSS"), ("B", "VSS"))),
        Block("precharge", input_pair, params.precharge,
              (("D1", "FP"), ("D2", "FN"), ("G1", "CLK"), ("G2", "CLK"), ("S", "VDD"), ("B", "VDD"))),
    ]
    if params.sampled:
        found += sampling(params)
    if params.neutralised:
        found += [
            Block("neutral_p", clocked_tail, params.neutral, (("D", "FP"), ("G", "INP"), ("S", "FP"), ("B", "VSS"))),
            Block("neutral_n", clocked_tail, params.neutral, (("D", "FN"), ("G", "INN"), ("S", "FN"), ("B", "VSS"))),
        ]
    found += [
        Block("reset", input_pair, params.reset,
              (("D1", "DP"), ("D2", "DN"), ("G1", "FN"), ("G2", "FP"), ("S", "VSS"), ("B", "VSS"))),
        Block("latch_n", latch_pair, params.latch_n, (("D1", "DP"), ("D2", "DN"), ("S", "VSS"), ("B", "VSS"))),
        Block("latch_p", latch_pair, params.latch_p, (("D1", "DP"), ("D2", "DN"), ("S", "TAIL2"), ("B", "VDD"))),
        Block("latch_tail", clocked_tail, params.latch_tail, (("D", "TAIL2"), ("G", "CLKB"), ("S", "VDD"), ("B", "VDD"))),
        Block("clock_n", clocked_tail, params.clock_n, (("D", "CLKB"), ("G", "CLK"), ("S", "VSS"), ("B", "VSS"))),
        Block("clock_p", clocked_tail, params.clock_p, (("D", "CLKB"), ("G", "CLK"), ("S", "VDD"), ("B", "VDD"))),
        Block("buffer_p", threshold_gate, params.buffer,
              (("VIN", "DP"), ("STBY", "VSS"), ("OUT", "SP"), ("VDD", "VDD"), ("VSS", "VSS"))),
        Block("buffer_n", threshold_gate, params.buffer,
              (("VIN", "DN"), ("STBY", "VSS"), ("OUT", "SN"), ("VDD", "VDD"), ("VSS", "VSS"))),
        Block("hold_out", threshold_gate, params.hold,
              (("VIN", "OUTB"), ("STBY", "SP"), ("OUT", "OUT"), ("VDD", "VDD"), ("VSS", "VSS"))),
        Block("hold_outb", threshold_gate, params.hold,
              (("VIN", "OUT"), ("STBY", "SN"), ("OUT", "OUTB"), ("VDD", "VDD"), ("VSS", "VSS"))),
    ]
    compose.check_blocks(found)
    return found


# ----------------------------------------------------------------------------
# Sampled inputs
# ----------------------------------------------------------------------------

def check_sampled(params):
    if params.switch.polarity != "p":
        raise ValueError("switch: the input switches are pfets, with over 1 V of gate drive above the taps")
    for name in ("capacitor", "enable"):
        if getattr(params, name).polarity != "n":
            raise ValueError(f"{name}: the {name} is an nfet")
    if params.delay.k != 1 or params.delay.standby:
        raise ValueError("delay: the delay stages are plain inverters")
    if params.sample.kind != "nand" or params.sample.k != 1 or not params.sample.standby:
        raise ValueError("sample: SWG is a two-input NAND gate, nand with k = 1")
    if not isinstance(params.delays, int) or params.delays < 2 or params.delays % 2:
        raise ValueError(f"delays: {params.delays!r} is not an even count of at least 2")


def delay_nets(count):
    """Input and output net of each delay stage, CLKB to CLKDB."""
    nets = ["CLKB"] + [f"DELAY{index}" for index in range(1, count)] + ["CLKDB"]
    return list(zip(nets, nets[1:]))


def sampling(params):
    found = [
        Block("switch_p", clocked_tail, params.switch, (("D", "HP"), ("G", "SWG"), ("S", "INP"), ("B", "VDD"))),
        Block("switch_n", clocked_tail, params.switch, (("D", "HN"), ("G", "SWG"), ("S", "INN"), ("B", "VDD"))),
        Block("capacitor_p", clocked_tail, params.capacitor, (("D", "VSS"), ("G", "HP"), ("S", "VSS"), ("B", "VSS"))),
        Block("capacitor_n", clocked_tail, params.capacitor, (("D", "VSS"), ("G", "HN"), ("S", "VSS"), ("B", "VSS"))),
        Block("enable", clocked_tail, params.enable, (("D", "TAILS"), ("G", "SWG"), ("S", "VSS"), ("B", "VSS"))),
        Block("sample", threshold_gate, params.sample,
              (("VIN", "CLKB"), ("STBY", "CLKDB"), ("OUT", "SWG"), ("VDD", "VDD"), ("VSS", "VSS"))),
    ]
    for index, (first, last) in enumerate(delay_nets(params.delays), 1):
        found.append(Block(f"delay_{index}", threshold_gate, params.delay,
                           (("VIN", first), ("OUT", last), ("VDD", "VDD"), ("VSS", "VSS"))))
    return found


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def layout(cell, params):
    return floorplan.assemble(cell, blocks(params), PORTS)


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def schematic(params):
    return compose.schematic(PORTS, blocks(params))

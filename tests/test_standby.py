# ----------------------------------------------------------------------------
# test_standby.py  STBY forcing the threshold gates in ngspice
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from mouse_ladder.flow import sizes, spice
from mouse_ladder.primitives.instances import INSTANCES

GATES = [cell for cell, (generator, _) in INSTANCES.items() if generator == "threshold_gate"]
DECK = Path(__file__).resolve().parent / "cases" / "gate_dc.spice"
VDD = 1.8
MARGIN = 0.05   # V from a rail

# Standby level of STBY and the output it forces, by kind
STANDBY = {"nor": (VDD, 0.0), "nand": (0.0, VDD)}


def sweep(built, cell, stby):
    """Lowest and highest OUT over a VIN sweep from 0 to 1.8 V, and OUT at both ends."""
    netlist = built / "netlist" / f"{cell}.spice"
    header = re.search(rf"^\.subckt {cell} (.*)$", netlist.read_text(), re.MULTILINE).group(1).split()
    deck = DECK.read_text().format(library=sizes.library(), netlist=netlist, cell=cell,
                                   pins=" ".join(pin.lower() for pin in header), stby=stby)
    stdout, stderr, _ = spice.run(deck, cell)
    log = stdout + stderr
    found = {name: re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
             for name in ("out_low", "out_high", "out_first", "out_last")}
    missing = [name for name, match in found.items() if not match]
    assert not missing, f"ngspice gave no {', '.join(missing)} for {cell}:\n{log[-2000:]}"
    return {name: float(match.group(1)) for name, match in found.items()}


@pytest.mark.parametrize("cell", GATES)
def test_standby_forces_output(built, cell):
    _, params = INSTANCES[cell]
    stby, forced = STANDBY[params.kind]
    out = sweep(built, cell, stby)
    assert abs(out["out_low"] - forced) < MARGIN
    assert abs(out["out_high"] - forced) < MARGIN


@pytest.mark.parametrize("cell", GATES)
def test_released_gate_inverts(built, cell):
    _, params = INSTANCES[cell]
    stby, _ = STANDBY[params.kind]
    out = sweep(built, cell, VDD - stby)
    assert out["out_first"] > VDD - MARGIN
    assert out["out_last"] < MARGIN

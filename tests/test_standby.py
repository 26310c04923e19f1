# ----------------------------------------------------------------------------
# test_standby.py  STBY forcing the threshold gates in ngspice
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

from mouse_ladder import sizes
from mouse_ladder.instances import INSTANCES

GATES = [cell for cell, (generator, _) in INSTANCES.items() if generator == "threshold_gate"]
DECK = Path(__file__).resolve().parent / "cases" / "gate_dc.spice"
VDD = 1.8
MARGIN = 0.05   # V from a rail
RUN_LIMIT = 120  # s

# Standby level of STBY and the output it forces, by kind
STANDBY = {"nor": (VDD, 0.0), "nand": (0.0, VDD)}


def sweep(built, tmp_path, cell, stby):
    """Lowest and highest OUT over a VIN sweep from 0 to 1.8 V, and OUT at both ends."""
    netlist = built / "netlist" / f"{cell}.spice"
    header = re.search(rf"^\.subckt {cell} (.*)$", netlist.read_text(), re.MULTILINE).group(1).split()
    deck = DECK.read_text().format(library=sizes.library(), netlist=netlist, cell=cell,
                                   pins=" ".join(pin.lower() for pin in header), stby=stby)
    path = tmp_path / f"{cell}.cir"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                         timeout=RUN_LIMIT, stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = run.stdout + run.stderr
    found = {name: re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
             for name in ("out_low", "out_high", "out_first", "out_last")}
    missing = [name for name, match in found.items() if not match]
    assert not missing, f"ngspice gave no {', '.join(missing)} for {cell}:\n{log[-2000:]}"
    return {name: float(match.group(1)) for name, match in found.items()}


@pytest.mark.parametrize("cell", GATES)
def test_standby_forces_output(built, tmp_path, cell):
    _, params = INSTANCES[cell]
    stby, forced = STANDBY[params.kind]
    out = sweep(built, tmp_path, cell, stby)
    assert abs(out["out_low"] - forced) < MARGIN
    assert abs(out["out_high"] - forced) < MARGIN


@pytest.mark.parametrize("cell", GATES)
def test_released_gate_inverts(built, tmp_path, cell):
    _, params = INSTANCES[cell]
    stby, _ = STANDBY[params.kind]
    out = sweep(built, tmp_path, cell, VDD - stby)
    assert out["out_first"] > VDD - MARGIN
    assert out["out_last"] < MARGIN

# ----------------------------------------------------------------------------
# test_floorplan.py  block placement and wiring of the converter cells
# ----------------------------------------------------------------------------

import dataclasses
import re
import subprocess

import pytest

from conftest import ROOT
from mouse_ladder.cells import dtcomp, floorplan
from mouse_ladder.cells.floorplan import FloorplanError
from mouse_ladder.flow.layout import GRID


@pytest.fixture(scope="module")
def drawn():
    return dtcomp.layout("dtcomp", dtcomp.Params())


def renamed(blocks, old, new):
    """The blocks with every connection to net old moved to net new."""
    return [dataclasses.replace(block, nets=tuple((port, new if net == old else net) for port, net in block.nets))
            for block in blocks]


# ----------------------------------------------------------------------------
# Refused plans
# ----------------------------------------------------------------------------

def test_unconnected_port_refused():
    blocks = renamed(dtcomp.blocks(dtcomp.Params()), "OUTB", "QB")
    with pytest.raises(FloorplanError, match="cell port OUTB meets no block"):
        floorplan.assemble("dtcomp", blocks, dtcomp.PORTS)


def test_single_pin_inner_net_refused():
    blocks = renamed(dtcomp.blocks(dtcomp.Params()), "TAIL2", "TAIL3")
    blocks = [dataclasses.replace(block, nets=(("D", "TAIL2"),) + block.nets[1:]) if block.name == "latch_tail"
              else block for block in blocks]
    with pytest.raises(FloorplanError, match="inner net"):
        floorplan.assemble("dtcomp", blocks, dtcomp.PORTS)


def test_blocks_on_top_of_each_other_refused():
    blocks = {block.name: block for block in dtcomp.blocks(dtcomp.Params())}
    stacked = [floorplan.Placed(blocks["tail"]), floorplan.Placed(blocks["clock_n"])]
    with pytest.raises(FloorplanError, match="tail and clock_n stand closer"):
        floorplan.check_apart(stacked)


def test_block_placed_twice_refused():
    blocks = dtcomp.blocks(dtcomp.Params())
    rows = floorplan.plan(blocks) + [["tail"]]
    with pytest.raises(FloorplanError, match="tail more than once"):
        floorplan.place(blocks, rows)


# ----------------------------------------------------------------------------
# Drawn cell
# ----------------------------------------------------------------------------

def test_placed_blocks_keep_apart():
    placed, _ = floorplan.place(dtcomp.blocks(dtcomp.Params()))
    floorplan.check_apart(placed)


def test_labels_are_the_cell_ports(drawn):
    script = drawn.tcl("test")
    labels = re.findall(r"^label (\S+) ", script, re.MULTILINE)
    numbers = [int(number) for number in re.findall(r"^port make (\d+)$", script, re.MULTILINE)]
    assert labels == [name for name, _ in dtcomp.PORTS]
    assert numbers == list(range(1, len(dtcomp.PORTS) + 1))


def test_port_directions(drawn):
    assert [(port.name, port.direction) for port in drawn.ports] == dtcomp.PORTS


def test_shapes_on_grid(drawn):
    for layer, box in drawn.shapes:
        assert all(value % GRID == 0 for value in (box.left, box.bottom, box.right, box.top)), (layer, box)


def test_edges_of_ports(drawn):
    frame = drawn.extent()
    ports = {port.name: port.box for port in drawn.ports}
    assert ports["INP"].left == ports["INN"].left == frame.left
    assert ports["OUT"].right == ports["OUTB"].right == frame.right
    for name in ("CLK", "VDD", "VSS"):
        assert (ports[name].bottom, ports[name].top) == (frame.bottom, frame.top)


@pytest.mark.parametrize("pair", floorplan.MATCHED)
def test_matched_trunks_mirror(pair):
    trunks = floorplan.wire("dtcomp", dtcomp.blocks(dtcomp.Params()), dtcomp.PORTS).trunks
    first, second = pair
    assert trunks[first] == -trunks[second] != 0


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

def test_signoff_extract():
    from mouse_ladder.__main__ import build_one

    build_one("dtcomp", ROOT / "build")
    run = subprocess.run(["signoff", "extract", "signoff/adc5.toml", "dtcomp"], cwd=ROOT,
                         capture_output=True, text=True)
    path = ROOT / "build" / "extracted" / "dtcomp.spice"
    assert run.returncode == 0 and path.exists(), run.stdout + run.stderr
    assert re.search(r"^\.subckt dtcomp INP INN CLK OUT OUTB VDD VSS$", path.read_text(), re.MULTILINE)

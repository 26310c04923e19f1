# ----------------------------------------------------------------------------
# test_views.py  schematic netlists written from the generators
# ----------------------------------------------------------------------------

import re

import pytest

from mouse_ladder.instances import INSTANCES

ROWS = [cell for cell, (generator, _) in INSTANCES.items() if generator != "ladder_segment"]
DEVICE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\w+) L=(\S+) W=(\S+) nf=1 m=1$", re.MULTILINE)


@pytest.mark.parametrize("cell", ROWS)
def test_netlist_devices(built, cell):
    generator, params = INSTANCES[cell]
    text = (built / "netlist" / f"{cell}.spice").read_text()
    devices = DEVICE.findall(text)
    per_device = 2 if generator in ("input_pair", "latch_pair") else 1
    assert len(devices) == per_device * params.fingers + 2
    for name, drain, gate, source, body, model, length, width in devices:
        assert model == f"{params.polarity}fet_01v8"
        assert (float(width), float(length)) == (params.w, params.l)
        assert body == "B"


@pytest.mark.parametrize("cell", ROWS)
def test_netlist_dummies_tied(built, cell):
    text = (built / "netlist" / f"{cell}.spice").read_text()
    dummies = [line.split() for line in text.splitlines() if line.startswith("XMDUMMY")]
    assert len(dummies) == 2
    assert all(fields[2] == fields[3] == fields[4] == "B" for fields in dummies)


def test_pair_ports(built):
    text = (built / "netlist" / "pair_n_typical.spice").read_text()
    header = re.search(r"^\.subckt pair_n_typical (.*)$", text, re.MULTILINE).group(1).split()
    assert sorted(header) == ["B", "D1", "D2", "G1", "G2", "S"]

# ----------------------------------------------------------------------------
# test_views.py  schematic netlists written from the generators
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from mouse_ladder.primitives import threshold_gate
from mouse_ladder.primitives.instances import INSTANCES

DEVICE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\w+) L=(\S+) W=(\S+) nf=1 m=1$", re.MULTILINE)
ROWS = [cell for cell, (generator, _) in INSTANCES.items() if generator not in ("threshold_gate", "ladder_segment")]
GATES = [cell for cell, (generator, _) in INSTANCES.items() if generator == "threshold_gate"]
CASES = Path(__file__).resolve().parent / "cases"


def devices(built, cell):
    text = (built / "netlist" / f"{cell}.spice").read_text()
    return DEVICE.findall(text)


def header(built, cell):
    text = (built / "netlist" / f"{cell}.spice").read_text()
    return re.search(rf"^\.subckt {cell} (.*)$", text, re.MULTILINE).group(1).split()


@pytest.mark.parametrize("cell", ROWS)
def test_netlist_devices(built, cell):
    generator, params = INSTANCES[cell]
    found = devices(built, cell)
    per_device = 2 if generator in ("input_pair", "latch_pair") else 1
    assert len(found) == per_device * params.fingers + 2
    for name, drain, gate, source, body, model, length, width in found:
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
    assert sorted(header(built, "pair_n_typical")) == ["B", "D1", "D2", "G1", "G2", "S"]


# ----------------------------------------------------------------------------
# Threshold gates
# ----------------------------------------------------------------------------

def chain(found, rail):
    """Gate nets of the series stack, walked from the rail to OUT."""
    left, gates, node = list(found), [], rail
    while node != "OUT":
        step = [device for device in left if node in (device[1], device[3])]
        assert len(step) == 1, f"{len(step)} devices of the stack meet node {node}"
        _, drain, gate, source, *_ = step[0]
        left.remove(step[0])
        gates.append(gate)
        node = source if drain == node else drain
    assert left == []
    return gates


def own(found, polarity):
    """Devices of one polarity, dummies left out."""
    return [device for device in found if device[5].startswith(polarity) and "DUMMY" not in device[0]]


@pytest.mark.parametrize("cell", GATES)
def test_gate_ports(built, cell):
    assert header(built, cell) == ["VIN", "STBY", "OUT", "VDD", "VSS"]


@pytest.mark.parametrize("cell", GATES)
def test_gate_devices(built, cell):
    _, params = INSTANCES[cell]
    found = devices(built, cell)
    parallel = threshold_gate.parallel_polarity(params)
    series = "p" if parallel == "n" else "n"
    assert len(own(found, parallel)) == params.k + 1
    assert len(own(found, series)) == (params.k + 1) * params.stack
    assert sum("DUMMY" in device[0] for device in found) == 4
    for name, drain, gate, source, body, model, length, width in found:
        size = (params.wn, params.ln, "VSS") if model == "nfet_01v8" else (params.wp, params.lp, "VDD")
        assert (float(width), float(length), body) == size


@pytest.mark.parametrize("cell", GATES)
def test_gate_models(built, cell):
    # Only the pfets on VIN take the pull-up model; standby and dummy pfets
    # stay pfet_01v8 whatever it is.
    _, params = INSTANCES[cell]
    for name, drain, gate, source, body, model, length, width in devices(built, cell):
        if body == "VSS":
            assert model == "nfet_01v8", name
        elif gate == "VIN":
            assert model == threshold_gate.pull_up(params), name
        else:
            assert model == "pfet_01v8", name


@pytest.mark.parametrize("cell", GATES)
def test_gate_parallel_devices(built, cell):
    _, params = INSTANCES[cell]
    parallel = threshold_gate.parallel_polarity(params)
    rail = "VSS" if parallel == "n" else "VDD"
    found = own(devices(built, cell), parallel)
    assert sorted(device[2] for device in found) == ["STBY"] + ["VIN"] * params.k
    assert all((drain, source) == ("OUT", rail) for _, drain, _, source, *_ in found)


@pytest.mark.parametrize("cell", GATES)
def test_gate_standby_device_at_rail_end_of_stack(built, cell):
    # The standby device of the series stack sits on the supply for a NOR
    # and on ground for a NAND, never beside the output.
    _, params = INSTANCES[cell]
    series = "p" if threshold_gate.parallel_polarity(params) == "n" else "n"
    rail = "VSS" if series == "n" else "VDD"
    gates = chain(own(devices(built, cell), series), rail)
    assert gates == ["STBY"] * params.stack + ["VIN"] * (params.k * params.stack)


@pytest.mark.parametrize("cell", GATES)
def test_gate_dummies_tied(built, cell):
    dummies = [device for device in devices(built, cell) if "DUMMY" in device[0]]
    assert sorted(device[4] for device in dummies) == ["VDD", "VDD", "VSS", "VSS"]
    assert all(gate == source == body for _, _, gate, source, body, *_ in dummies)


def test_standby_pfet_beside_output_is_found():
    found = DEVICE.findall((CASES / "gate_standby_beside_output.spice").read_text())
    assert chain(own(found, "p"), "VDD") == ["VIN", "VIN", "STBY"]


def test_open_stack_fails():
    found = DEVICE.findall((CASES / "gate_stack_open.spice").read_text())
    with pytest.raises(AssertionError, match="devices of the stack meet node P3"):
        chain(own(found, "p"), "VDD")

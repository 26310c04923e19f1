# ----------------------------------------------------------------------------
# test_benches.py  gate names and reference devices of the bench decks
# ----------------------------------------------------------------------------

import re

import pytest

from mouse_ladder.flow import sizes, spice
from mouse_ladder.flow.spice import NUMBER
from mouse_ladder.measure import benches
from mouse_ladder.studies import threshold
from mouse_ladder.primitives import threshold_gate
from mouse_ladder.primitives.instances import GENERATORS, INSTANCES


def table(**cells):
    return {cell: ("threshold_gate", params) for cell, params in cells.items()}


PLAIN = threshold_gate.Params("nand", 3, wn=0.42, wp=1.0, ln=0.5, lp=0.35)
LOW   = threshold_gate.Params("nand", 3, wn=0.42, wp=1.0, ln=0.5, lp=0.35, lvt=True)
INV   = threshold_gate.Params("nor", 1, wn=1.0, wp=2.0, ln=0.15, lp=0.5, lvt=True)


# ----------------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------------

def test_lvt_gates_take_the_suffix():
    found = benches.gates(table(gate_a=PLAIN, gate_b=LOW, gate_c=INV), GENERATORS)
    assert [(gate.cell, gate.kind) for gate in found] == [("gate_a", "nand3"), ("gate_b", "nand3_lvt"),
                                                          ("gate_c", "inv_lvt")]


def test_every_instance_kind_is_read_back():
    for gate in benches.gates(INSTANCES, GENERATORS):
        family, inputs = threshold.parse_kind(gate.kind)
        _, params = INSTANCES[gate.cell]
        assert gate.kind.endswith("_lvt") == params.lvt
        assert inputs == params.k


@pytest.mark.parametrize("first, second", [(LOW, LOW), (PLAIN, PLAIN)])
def test_two_gates_of_one_kind_refused(first, second):
    with pytest.raises(ValueError, match="share a kind"):
        benches.gates(table(gate_a=first, gate_b=second), GENERATORS)


# ----------------------------------------------------------------------------
# Reference devices
# ----------------------------------------------------------------------------

def test_lvt_gate_reference_is_the_lvt_pfet_of_its_size():
    deck = benches.gth(benches.gates(table(gate_a=PLAIN, gate_b=LOW, gate_c=INV), GENERATORS))
    assert "XREFP_nand3 half half vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35" in deck
    assert "XREFP_nand3_lvt half half vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35" in deck
    assert "XREFP_inv_lvt half half vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5" in deck
    assert "let nand3_vtp = @m.xrefp_nand3.msky130_fd_pr__pfet_01v8[vth]" in deck
    assert "let nand3_lvt_vtp = @m.xrefp_nand3_lvt.msky130_fd_pr__pfet_01v8_lvt[vth]" in deck
    assert "XREFN_nand3_lvt half half 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5" in deck


def test_lvt_reference_threshold_is_read_and_lower():
    # The reference devices and threshold lines of the gth deck run on their
    # own, without the gates, so that the probe names are proved to resolve.
    deck = benches.gth(benches.gates(table(gate_a=PLAIN, gate_b=LOW), GENERATORS)).splitlines()
    kept = [line for line in deck if line.startswith(("XREF", "VDD", "VHALF"))]
    probes = [line for line in deck if re.match(r"^(let |echo \")\w+_vt[np] ", line)]
    text = "\n".join(["* reference devices", f".lib {sizes.library()} tt"] + kept + [".control", "op"] + probes
                     + ["quit", ".endc", ".end", ""]).replace("{vdd}", "1.8").replace("{vdd/2}", "0.9")
    stdout, stderr, _ = spice.run(text, "reference devices")
    found = dict(re.findall(rf"^(\w+_vt[np]) = ({NUMBER})\s*$", stdout + stderr, re.MULTILINE))
    assert set(found) == {"nand3_vtn", "nand3_vtp", "nand3_lvt_vtn", "nand3_lvt_vtp"}, stdout + stderr
    assert float(found["nand3_lvt_vtn"]) == pytest.approx(float(found["nand3_vtn"]))
    assert 0 < abs(float(found["nand3_lvt_vtp"])) < abs(float(found["nand3_vtp"])) - 0.1

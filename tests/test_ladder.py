# ----------------------------------------------------------------------------
# test_ladder.py  ladder segment sizes, views, geometry and taps
# ----------------------------------------------------------------------------

import dataclasses
import re

import pytest

from conftest import extract
from mouse_ladder.flow import layout
from mouse_ladder.flow.sizes import SizeError
from mouse_ladder.measure import geometry, taps
from mouse_ladder.measure.taps import TapError
from mouse_ladder.primitives import ladder_segment
from mouse_ladder.primitives.instances import INSTANCES
from mouse_ladder.primitives.ladder_segment import Params

LADDERS = [cell for cell, (generator, _) in INSTANCES.items() if generator == "ladder_segment"]
DEVICE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\w+) L=(\S+) mult=1 m=1$", re.MULTILINE)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("params, parameter", [
    (Params(width=0.5), "width"),
    (Params(width=0.36), "width"),
    (Params(length=0.495), "length"),
    (Params(length=2.0025), "length"),
    (Params(length="2"), "length"),
    (Params(units=0), "units"),
    (Params(units=2.0), "units"),
    (Params(units=65), "units"),
    (Params(units=16, taps=(17,)), "taps"),
    (Params(units=16, taps=(-1,)), "taps"),
    (Params(units=16, taps=[4]), "taps"),
    (Params(ring_width=0.3), "ring_width"),
])
def test_rejected(params, parameter):
    with pytest.raises(SizeError) as caught:
        ladder_segment.check(params)
    assert caught.value.parameter == parameter
    assert parameter in str(caught.value)


@pytest.mark.parametrize("params", [Params(width=5.73, length=0.5, units=1),
                                    Params(units=16, taps=(0, 16)), Params(units=64)])
def test_accepted(params):
    ladder_segment.check(params)


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", LADDERS)
def test_netlist_chain(built, cell):
    _, params = INSTANCES[cell]
    text = (built / "netlist" / f"{cell}.spice").read_text()
    devices = DEVICE.findall(text)
    assert len(devices) == params.units + 2
    chain = [device for device in devices if not device[0].startswith("RDUMMY")]
    for name, minus, plus, body, model, length in devices:
        assert model == ladder_segment.model(params)
        assert float(length) == params.length
        assert body == "B"
    ends = sorted(tuple(sorted((minus, plus), key=lambda net: int(net[1:]))) for _, minus, plus, *_ in chain)
    assert ends == sorted((f"T{unit - 1}", f"T{unit}") for unit in range(1, params.units + 1))
    dummies = [device for device in devices if device[0].startswith("RDUMMY")]
    assert [device[1:4] for device in dummies] == [("B", "B", "B")] * 2


def test_ports_always_hold_both_ends():
    assert [name for name, _ in ladder_segment.ports(Params(units=4, taps=(2,)))] == ["T0", "T2", "T4", "B"]


# ----------------------------------------------------------------------------
# Geometry of the drawn instances
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def strips(built):
    return {cell: geometry.extract_strips(built / "gds" / f"{cell}.gds") for cell in LADDERS}


@pytest.mark.parametrize("cell", LADDERS)
def test_dummies_at_both_ends(strips, cell):
    _, params = INSTANCES[cell]
    assert len(strips[cell].units) == params.units + 2
    assert geometry.strip_dummy_faults(strips[cell], "B") == []


@pytest.mark.parametrize("cell", LADDERS)
def test_every_tap_on_metal(strips, cell):
    _, params = INSTANCES[cell]
    brought = [int(name[1:]) for name, _ in ladder_segment.ports(params) if name != "B"]
    assert len([head for head in strips[cell].heads if head.net != "B"]) == params.units + 1
    assert geometry.tap_faults(strips[cell], "B", brought) == []


@pytest.mark.parametrize("cell", LADDERS)
def test_ring_closed(strips, cell):
    assert geometry.ring_faults(strips[cell].tap, strips[cell].poly, what="poly") == []


# ----------------------------------------------------------------------------
# Geometry faults
# ----------------------------------------------------------------------------

def drawn(tmp_path, canvas):
    gds = layout.draw(canvas.tcl("test_ladder"), canvas.cell, tmp_path / "mag", tmp_path / "gds")
    return geometry.extract_strips(gds)


def small():
    return ladder_segment.layout("ladder_fault", Params(0.35, 1.0, 4, (1, 2, 3)))


def test_floating_dummy_is_found(tmp_path):
    canvas = small()
    canvas.shapes = [(layer, box) for layer, box in canvas.shapes if not (layer == "li" and box.right == 0)]
    faults = geometry.strip_dummy_faults(drawn(tmp_path, canvas), "B")
    assert len(faults) == 4
    assert all("dummy" in fault for fault in faults)


def test_shifted_tap_label_is_found(tmp_path):
    canvas = small()
    ports = {port.name: port for port in canvas.ports}
    canvas.ports = [dataclasses.replace(ports["T2"], box=ports["T3"].box) if port.name == "T3"
                    else dataclasses.replace(ports["T3"], box=ports["T2"].box) if port.name == "T2"
                    else port for port in canvas.ports]
    faults = geometry.tap_faults(drawn(tmp_path, canvas), "B", [0, 1, 2, 3, 4])
    assert faults == ["tap 2 is on T3, not T2", "tap 3 is on T2, not T3"]


def test_tap_without_metal_is_found(tmp_path):
    canvas = small()
    pad = next(port.box for port in canvas.ports if port.name == "T2")
    canvas.shapes = [(layer, box) for layer, box in canvas.shapes
                     if not (layer in ("m1", "mcon") and box.bottom >= pad.bottom - 60 and box.top <= pad.top + 60
                             and box.left >= 0)]
    canvas.ports = [port for port in canvas.ports if port.name != "T2"]
    faults = geometry.tap_faults(drawn(tmp_path, canvas), "B", [0, 1, 3, 4])
    assert len(faults) == 1 and "tap 2" in faults[0] and "no metal" in faults[0]


def test_unreadable_layout_fails(tmp_path):
    with pytest.raises(geometry.GeometryError):
        geometry.extract_strips(tmp_path / "missing.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(geometry.GeometryError):
        geometry.extract_strips(garbled)


# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

def test_kit_resistance():
    assert taps.kit_resistance() == (325.0, 345.8312)


def test_unit_resistance_by_hand():
    # 1.41 x 2 um: 325 x 2.247 / 1.409 = 518.29 ohm of body, 345.8312 / 1.5648 = 221.01 ohm of heads
    assert taps.unit_resistance(1.41, 2.0, 325.0, 345.8312) == pytest.approx(739.30, abs=0.01)


def test_narrow_unit_by_hand():
    # 0.35 um narrows by 0.001 + 0.0672 x 0.34 to 0.32615 um, 1242.60 ohm of body and 717.56 of heads
    assert taps.unit_resistance(0.35, 1.0, 325.0, 345.8312) == pytest.approx(1960.16, abs=0.01)


def test_expected_segment():
    voltage, current = taps.expected(Params(1.41, 2.0, 16), 5, 325.0, 345.8312)
    assert voltage == pytest.approx(0.5625)
    assert current == pytest.approx(1.8 / (16 * 739.30), rel=1e-4)
    with pytest.raises(TapError):
        taps.expected(Params(1.41, 2.0, 16), 17, 325.0, 345.8312)


@pytest.mark.parametrize("values", [(0, 1.0, 325.0, 345.8), (1.41, 2.0, 0, 345.8), (1.41, 2.0, 325.0, -1)])
def test_unit_resistance_refuses_nonsense(values):
    with pytest.raises(TapError):
        taps.unit_resistance(*values)


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

HAND = (0.5625, 152.171e-6)


@pytest.mark.parametrize("shift, passed", [(0.0049 * 1.8, True), (0.0051 * 1.8, False),
                                           (-0.0049 * 1.8, True), (-0.0051 * 1.8, False)])
def test_ratio_limit(shift, passed):
    assert taps.judge((HAND[0] + shift, HAND[1]), HAND)[2] is passed


@pytest.mark.parametrize("scale, passed", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_current_limit(scale, passed):
    assert taps.judge((HAND[0], HAND[1] * scale), HAND)[2] is passed


def test_errors_keep_their_sense():
    high, low = taps.judge((0.6, HAND[1] * 1.01), HAND), taps.judge((0.5, HAND[1] * 0.99), HAND)
    assert high[0] > 0 > low[0]
    assert high[1] > 0 > low[1]


def test_one_off_tap_and_missing_unit_fail():
    params = Params(1.41, 2.0, 16)
    hand = taps.expected(params, 5, 325.0, 345.8312)
    assert not taps.judge(taps.expected(params, 6, 325.0, 345.8312), hand)[2]
    assert not taps.judge(taps.expected(params, 4, 325.0, 345.8312), hand)[2]
    assert not taps.judge(taps.expected(Params(1.41, 2.0, 15), 5, 325.0, 345.8312), hand)[2]


def test_swapped_ends_refused():
    with pytest.raises(TapError):
        taps.judge(HAND, HAND, high=0.0, low=1.8)


# ----------------------------------------------------------------------------
# Simulated segments
# ----------------------------------------------------------------------------

def segment(path, units=16, skip=None, cell="segment"):
    """A written segment of 1.41 x 2 um units, less the unit numbered skip."""
    lines = [f".subckt {cell} " + " ".join(f"T{index}" for index in range(17)) + " B"]
    for unit in range(1, units + 1):
        if unit == skip:
            lines.append(f"V{unit} T{unit - 1} T{unit} 0")
        else:
            lines.append(f"X{unit} T{unit} T{unit - 1} B sky130_fd_pr__res_high_po_1p41 l=2")
    lines += [".ends", ""]
    path.write_text("\n".join(lines))
    return path


def test_written_segment_matches_hand(tmp_path):
    params = Params(1.41, 2.0, 16)
    measured = taps.measure(segment(tmp_path / "good.spice"), "segment", params, 5)
    hand = taps.expected(params, 5, *taps.kit_resistance())
    ratio_error, current_error, passed = taps.judge(measured, hand)
    assert passed and abs(ratio_error) < 1e-3 and abs(current_error) < 0.05


@pytest.mark.parametrize("skip", [3, 12])
def test_missing_unit_fails(tmp_path, skip):
    params = Params(1.41, 2.0, 16)
    measured = taps.measure(segment(tmp_path / "short.spice", skip=skip), "segment", params, 5)
    assert not taps.judge(measured, taps.expected(params, 5, *taps.kit_resistance()))[2]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(TapError, match="no extracted netlist"):
        taps.measure(tmp_path / "absent.spice", "segment", Params(units=16), 5)


def test_wrong_subcircuit_fails(tmp_path):
    with pytest.raises(TapError, match="no subcircuit"):
        taps.measure(segment(tmp_path / "good.spice"), "nokit_segment", Params(units=16), 5)


def test_garbled_netlist_fails(tmp_path):
    path = segment(tmp_path / "garbled.spice")
    path.write_text(path.read_text().replace("sky130_fd_pr__res_high_po_1p41 l=2", "nokit_resistor l=2", 1))
    with pytest.raises(TapError, match="no operating point"):
        taps.measure(path, "segment", Params(units=16), 5)


def test_missing_port_fails(tmp_path):
    path = segment(tmp_path / "good.spice")
    with pytest.raises(TapError, match="no port T20"):
        taps.measure(path, "segment", Params(units=20), 5)


# ----------------------------------------------------------------------------
# Second simulation on the extracted segment
# ----------------------------------------------------------------------------

def test_extracted_segment_matches_hand():
    cell = "ladder_typical"
    path = extract(cell)
    _, params = INSTANCES[cell]
    assert params.units == 16
    measured = taps.measure(path, cell, params, 5)
    ratio_error, current_error, passed = taps.judge(measured, taps.expected(params, 5, *taps.kit_resistance()))
    assert passed and abs(ratio_error) < 1e-3 and abs(current_error) < 0.05

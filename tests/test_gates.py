# ----------------------------------------------------------------------------
# test_gates.py  gate cells and their measurements
# ----------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import pytest

from mouse_ladder.cells import column, ctlgate, instances, tgcomp
from mouse_ladder.cells.floorplan import FloorplanError
from mouse_ladder.flow.sizes import SizeError
from mouse_ladder.measure import gates
from mouse_ladder.measure.gates import GateError
from mouse_ladder.primitives import threshold_gate
from mouse_ladder.studies import study

CASES = Path(__file__).parent / "cases"
LSB   = 0.025
TABLE = {"wn": 0.42, "ln": 0.15, "wp": 1.0, "lp": 0.15}


# ----------------------------------------------------------------------------
# Stages and cells
# ----------------------------------------------------------------------------

def test_stage_resting_high_keeps_the_table_pfet_and_doubles_the_stacked_nfet():
    found = tgcomp.stage(TABLE, "high")
    assert (found.kind, found.k, found.wn, found.ln, found.wp, found.lp) == ("nand", 1, 0.84, 0.15, 1.0, 0.15)


def test_stage_resting_low_draws_its_pfets_at_the_blocking_length():
    found = tgcomp.stage(TABLE, "low")
    assert (found.lp, found.wp) == (0.35, pytest.approx(1.0 * 0.35 / 0.15, abs=0.005))
    wide = tgcomp.stage(TABLE, "low", "nor")
    assert (wide.kind, wide.wn, wide.wp) == ("nor", 0.42, pytest.approx(2 * 0.35 / 0.15, abs=0.005))


def test_stage_already_long_is_left_as_drawn():
    found = tgcomp.stage({**TABLE, "lp": 0.5}, "low")
    assert (found.wp, found.lp) == (1.0, 0.5)


@pytest.mark.parametrize("rests, kind", [("middle", "nand"), ("low", "xor")])
def test_stage_refuses_an_unknown_rest_or_kind(rests, kind):
    with pytest.raises(SizeError):
        tgcomp.stage(TABLE, rests, kind)


def test_replica_is_c21_drawn_by_the_same_call_with_input_b():
    generator, seam = instances.INSTANCES["tgcomp_21"]
    replica_generator, replica = instances.INSTANCES["replica"]
    assert generator == replica_generator == "tgcomp"
    assert dataclasses.replace(replica, input="VIN") == seam
    assert [port for port, _ in tgcomp.ports(replica)][0] == "B"


def test_bank_boosters_rest_high_below_ctl_and_low_above():
    for index in range(1, 22):
        _, params = instances.INSTANCES[f"tgcomp_{index}"]
        long = params.booster.lp >= tgcomp.BLOCKING_LENGTH
        assert long == (params.gate.kind == "nand"), f"tgcomp_{index}"


def test_tgcomp_refuses_an_unknown_input_name_and_a_wide_booster():
    _, params = instances.INSTANCES["tgcomp_21"]
    with pytest.raises(ValueError):
        tgcomp.blocks(dataclasses.replace(params, input="VREF"))
    with pytest.raises(ValueError):
        tgcomp.blocks(dataclasses.replace(params, booster=dataclasses.replace(params.booster, k=2)))


def test_ctlgate_refuses_gates_that_pd_cannot_force():
    _, params = instances.INSTANCES["ctlgate"]
    with pytest.raises(ValueError):
        ctlgate.blocks(dataclasses.replace(params, gate=dataclasses.replace(params.gate, kind="nand")))
    with pytest.raises(ValueError):
        ctlgate.blocks(dataclasses.replace(params, upper=dataclasses.replace(params.upper, kind="nand")))


def test_table_without_a_booster_fails(tmp_path):
    text = study.TABLE.read_text().replace('booster  = "n 0.42/0.15, p 1/0.15"', 'booster  = "n 0.42"', 1)
    path = tmp_path / "gate_sizes.toml"
    path.write_text(text)
    with pytest.raises(study.StudyError):
        instances.bank(path)


def test_table_with_driver_stages_out_of_order_fails(tmp_path):
    path = tmp_path / "gate_sizes.toml"
    path.write_text(study.TABLE.read_text().replace("stage    = 1", "stage    = 3"))
    with pytest.raises(study.StudyError):
        instances.bank(path)


# ----------------------------------------------------------------------------
# Column
# ----------------------------------------------------------------------------

def test_every_column_cell_has_the_pitch_and_its_ports_in_the_same_slots():
    slots = None
    for cell, (generator, params) in instances.INSTANCES.items():
        if generator not in ("tgcomp", "ctlgate"):
            continue
        drawn = instances.GENERATORS[generator].layout(cell, params)
        extent = drawn.extent()
        assert extent.height == column.PITCH, cell
        leads = [(port.box.bottom, port.box.left) for port in drawn.ports if port.layer == "m3"]
        assert all(left == extent.left for _, left in leads), cell
        heights = sorted((bottom for bottom, _ in leads), reverse=True)
        assert [port.name for port in sorted((p for p in drawn.ports if p.layer == "m3"),
                                             key=lambda p: -p.box.bottom)][0] in ("VIN", "B"), cell
        mine = [height - extent.top for height in heights[:3]]
        slots = slots or mine
        assert mine == slots, cell


def test_a_cell_one_step_taller_than_the_pitch_fails():
    _, params = instances.INSTANCES["tgcomp_2"]
    gate = params.gate
    taller = dataclasses.replace(params, gate=dataclasses.replace(gate, wn=round(gate.wn + 0.6, 2)))
    with pytest.raises(FloorplanError, match="pitch"):
        tgcomp.layout("tgcomp_tall", taller)


# ----------------------------------------------------------------------------
# Levels and CTL
# ----------------------------------------------------------------------------

def levels_with(cell=None, shift=0.0):
    found = {name: 0.65 + index * LSB for index, name in enumerate(gates.GATES)}
    found[gates.CONTROL] = 0.8875
    found["replica"] = found[gates.SEAM]
    if cell:
        found[cell] += shift
    return found


def test_level_rows_flag_a_cell_just_past_an_eighth_of_an_lsb():
    table = levels_with()
    inside = {row[0]: row[-1] for row in gates.level_rows(table, table, levels_with("tgcomp_5", LSB / 8 - 1e-6))}
    past = {row[0]: row[-1] for row in gates.level_rows(table, table, levels_with("tgcomp_5", -(LSB / 8 + 1e-6)))}
    assert inside["tgcomp_5"] and not past["tgcomp_5"]
    assert all(value for name, value in past.items() if name != "tgcomp_5")


def test_level_rows_read_the_replica_against_c21_of_the_table():
    table = levels_with()
    del table["replica"]
    rows = {row[0]: row for row in gates.level_rows(table, levels_with(), levels_with("replica", LSB))}
    assert rows["replica"][1] == table[gates.SEAM] and rows["replica"][4] == pytest.approx(1.0)


def test_level_rows_refuse_a_missing_level():
    found = levels_with()
    found["tgcomp_7"] = float("nan")
    with pytest.raises(GateError):
        gates.level_rows(levels_with(), levels_with(), found)


def test_control_just_inside_and_just_past_its_guard():
    found = levels_with()
    found[gates.CONTROL] = found["tgcomp_9"] + 0.125 * LSB + 1e-6
    assert gates.control_margins(found)[1]
    found[gates.CONTROL] = found["tgcomp_9"] + 0.125 * LSB - 1e-6
    assert not gates.control_margins(found)[1]
    found[gates.CONTROL] = found["tgcomp_12"] - 0.125 * LSB + 1e-6
    assert not gates.control_margins(found)[1]


def test_control_distances_to_t10_and_t11():
    margins, _ = gates.control_margins(levels_with())
    assert margins["to_t10"] == pytest.approx(0.5) and margins["to_t11"] == pytest.approx(0.5)


# ----------------------------------------------------------------------------
# Capacitances of the second simulation
# ----------------------------------------------------------------------------

SCHEMATIC = """** sch_path: tgcomp_x.sch
.subckt tgcomp_x VIN STBY OUT VDD VSS
XMGATE_P1 GATE VIN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.56 W=3.58 nf=1 m=1
XMBOOSTER_N1 OUT GATE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
"""


def test_capacitances_are_written_into_the_subcircuit():
    found = gates.with_capacitances(SCHEMATIC, gates.capacitances("X0 a b c d m\nCw0 OUT gate 9.5e-16\n"))
    lines = found.splitlines()
    assert lines[-2] == "Chand0 OUT GATE 9.5e-16" and lines[-1] == ".ends"


@pytest.mark.parametrize("text", ["Cw0 OUT gate\n", "Cw0 OUT gate lots\n", "X0 a b c d m\n", "Cw0 OUT gate -1e-15\n"])
def test_garbled_or_missing_capacitances_fail(text):
    with pytest.raises(GateError):
        gates.capacitances(text)


def test_a_capacitance_on_an_unknown_net_fails():
    with pytest.raises(GateError):
        gates.with_capacitances(SCHEMATIC, [("OUT", "somewhere", 1e-15)])


def test_rising_crossing_interpolates_between_samples():
    assert gates.rising_crossing([1.0, 1.1, 1.2], [0.0, 0.6, 1.8], 0.9) == pytest.approx(1.125)


@pytest.mark.parametrize("inputs, outputs", [
    ([1.0, 1.1, 1.2], [1.8, 0.6, 0.0]),
    ([1.0, 1.1, 1.2], [0.0, 0.2, 0.4]),
    ([1.0, 1.1], [0.0, 0.2, 1.8]),
])
def test_rising_crossing_refuses_a_falling_flat_or_ragged_wave(inputs, outputs):
    with pytest.raises(GateError):
        gates.rising_crossing(inputs, outputs, 0.9)


def test_a_schematic_without_its_ends_fails():
    with pytest.raises(GateError):
        gates.with_capacitances(SCHEMATIC.replace(".ends\n", ""), [("OUT", "GATE", 1e-15)])


# ----------------------------------------------------------------------------
# Mismatch bench
# ----------------------------------------------------------------------------

def test_mismatch_figures_take_the_shift_and_the_pair_in_the_right_sense():
    figures = gates.mismatch_figures({"level": 1.152, "nominal": 1.150, "replica": 1.157})
    assert figures["shift_mv"] == pytest.approx(2.0) and figures["pair_mv"] == pytest.approx(-5.0)


def test_read_sample_takes_each_reading_once():
    lines = ["sample level = 1.15", "other = 3", "sample replica = 1.16", "sample nominal = 1.149"]
    assert gates.read_sample(lines) == {"level": 1.15, "replica": 1.16, "nominal": 1.149}


@pytest.mark.parametrize("lines", [
    ["sample level = 1.15", "sample replica = 1.16"],
    ["sample level = 1.15", "sample replica = 1.16", "sample nominal = failed"],
    ["sample level = 1.15", "sample level = 1.15", "sample replica = 1.16", "sample nominal = 1.1"],
    ["sample level = 1.15", "sample replica = 1.16", "sample nominal = 1.1", "sample shift 3"],
])
def test_read_sample_refuses_a_missing_garbled_or_repeated_reading(lines):
    with pytest.raises(GateError):
        gates.read_sample(lines)


def test_mismatch_post_prints_its_figures_from_the_run_log(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text((CASES / "tg_mismatch_run.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert gates.main(["mismatch"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["shift_mv"]) == pytest.approx(1153.10 - 1153.97)
    assert float(printed["pair_mv"]) == pytest.approx(1153.10 - 1153.23)


def test_mismatch_post_fails_without_its_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert gates.main(["mismatch"]) == 1


def test_the_committed_deck_is_the_written_one():
    assert (Path(__file__).parent.parent / "benches/tg_mismatch.sp").read_text() == gates.mismatch_deck()


# ----------------------------------------------------------------------------
# Standby
# ----------------------------------------------------------------------------

def test_standby_total_takes_the_input_where_all_cells_draw_most():
    assert gates.standby_total({"a": [1e-9, 3e-9], "b": [1e-9, 0.5e-9]}) == (3.5e-9, 1)
    assert gates.standby_total({"a": [3e-9, 1e-9], "b": [0.5e-9, 1e-9]}) == (3.5e-9, 0)


def test_standby_total_refuses_cells_read_at_different_inputs():
    with pytest.raises(GateError):
        gates.standby_total({"a": [1e-9, 2e-9], "b": [1e-9]})


DEVICES = """.subckt cell VIN STBY OUT VDD VSS
XMP OUT STBY VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 m=1
XMN OUT VIN MID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XMS MID STBY VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
"""


def test_blocking_lists_each_device_with_half_the_supply_or_more():
    nodes = {"out": 0.0, "stby": 1.8, "vdd": 1.8, "vin": 1.0, "xcell.mid": 0.0}
    ports = {"VDD": "vdd", "VSS": "0", "OUT": "out", "STBY": "stby", "VIN": "vin"}
    found = gates.blocking("cell", DEVICES, nodes, ports, 1.8)
    assert [item[0] for item in found] == ["XMP"]
    nodes["out"] = 0.9
    assert [item[0] for item in gates.blocking("cell", DEVICES, nodes, ports, 1.8)] == ["XMP", "XMN"]


def test_blocking_refuses_a_node_the_point_did_not_print():
    ports = {"VDD": "vdd", "VSS": "0", "OUT": "out", "STBY": "stby", "VIN": "vin"}
    with pytest.raises(GateError):
        gates.blocking("cell", DEVICES, {"out": 0.0, "stby": 1.8, "vdd": 1.8, "vin": 1.0}, ports, 1.8)


def test_a_garbled_device_line_fails():
    with pytest.raises(GateError):
        gates.devices("XMP OUT STBY VDD VDD sky130_fd_pr__pfet_01v8 W=2\n")


def test_leak_agreement_just_inside_and_just_past():
    assert gates.leak_agrees(10e-12, 11.9e-12)
    assert not gates.leak_agrees(10e-12, 12.1e-12)
    assert not gates.leak_agrees(10e-12, 7.9e-12)
    with pytest.raises(GateError):
        gates.leak_agrees(0.0, 1e-12)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_slowest_takes_the_longest_step_in_either_order():
    first = {"a": {"rising": 2e-9, "falling": 6e-9}, "b": {"rising": 5e-9, "falling": 1e-9}}
    second = {"b": {"rising": 5e-9, "falling": 1e-9}, "a": {"rising": 2e-9, "falling": 6e-9}}
    assert gates.slowest(first) == gates.slowest(second) == ("a", "falling", 6e-9)


@pytest.mark.parametrize("settles", [{}, {"a": {"rising": 1e-9}}, {"a": {"rising": 1e-9, "falling": None}}])
def test_slowest_refuses_missing_or_garbled_times(settles):
    with pytest.raises(GateError):
        gates.slowest(settles)


def test_second_reading_just_inside_and_just_past():
    found = {"rising": 5.0e-9, "falling": 6.0e-9}
    gates.check_second("a", found, {"rising": 5.049e-9, "falling": 6.0e-9})
    with pytest.raises(GateError, match="falling"):
        gates.check_second("a", found, {"rising": 5.0e-9, "falling": 6.051e-9})

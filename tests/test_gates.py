# ----------------------------------------------------------------------------
# test_gates.py  gate cells and their measurements
# ----------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import pytest

from mouse_ladder.cells import column, ctlgate, instances, tgcomp
from mouse_ladder.cells.floorplan import FloorplanError
from mouse_ladder.flow import sizes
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

def test_stage_resting_high_draws_a_plain_inverter_with_its_nfet_at_the_blocking_length():
    found = tgcomp.stage(TABLE, "high")
    assert (found.k, found.standby, found.clamp) == (1, False, False)
    assert (found.ln, found.wn) == (0.35, pytest.approx(0.42 * 0.35 / 0.15, abs=0.005))
    assert (found.wp, found.lp) == (1.0, 0.15)


def test_stage_resting_low_draws_its_pfet_at_the_blocking_length():
    found = tgcomp.stage(TABLE, "low")
    assert (found.lp, found.wp) == (0.35, pytest.approx(1.0 * 0.35 / 0.15, abs=0.005))
    assert (found.wn, found.ln, found.standby) == (0.42, 0.15, False)
    gated = tgcomp.stage(TABLE, "low", "nor")
    assert (gated.kind, gated.standby, gated.wn) == ("nor", True, 0.42)
    assert gated.wp == pytest.approx(2 * 0.35 / 0.15, abs=0.005)


def test_stage_already_long_is_left_as_drawn():
    found = tgcomp.stage({**TABLE, "lp": 0.5}, "low")
    assert (found.wp, found.lp) == (1.0, 0.5)


@pytest.mark.parametrize("rests, kind", [("middle", None), ("low", "xor")])
def test_stage_refuses_an_unknown_rest_or_kind(rests, kind):
    with pytest.raises(SizeError):
        tgcomp.stage(TABLE, rests, kind)


def test_stages_rest_alternately_from_the_forced_gate():
    assert tgcomp.rests("nor") == ["high", "low", "high"]
    assert tgcomp.rests("nand") == ["low", "high", "low"]


def test_chain_of_the_wrong_length_fails():
    with pytest.raises(SizeError):
        tgcomp.chain([TABLE, TABLE], "nor")


def test_replica_is_c21_drawn_by_the_same_call_with_input_b():
    generator, seam = instances.INSTANCES["tgcomp_21"]
    replica_generator, replica = instances.INSTANCES["replica"]
    assert generator == replica_generator == "tgcomp"
    assert dataclasses.replace(replica, input="VIN") == seam
    assert [port for port, _ in tgcomp.ports(replica)][0] == "B"


def test_every_blocking_device_of_the_chains_is_long():
    for index in range(1, 22):
        _, params = instances.INSTANCES[f"tgcomp_{index}"]
        for stage, rest in zip(params.chain, tgcomp.rests(params.gate.kind)):
            length = stage.ln if rest == "high" else stage.lp
            assert length >= tgcomp.BLOCKING_LENGTH, f"tgcomp_{index}"


def test_tgcomp_refuses_an_unknown_input_a_gated_stage_and_a_short_chain():
    _, params = instances.INSTANCES["tgcomp_21"]
    with pytest.raises(ValueError):
        tgcomp.blocks(dataclasses.replace(params, input="VREF"))
    gated = dataclasses.replace(params.chain[0], standby=True)
    with pytest.raises(ValueError):
        tgcomp.blocks(dataclasses.replace(params, chain=(gated,) + params.chain[1:]))
    with pytest.raises(ValueError):
        tgcomp.blocks(dataclasses.replace(params, chain=params.chain[:2]))
    with pytest.raises(ValueError):
        tgcomp.blocks(dataclasses.replace(params, gate=dataclasses.replace(params.gate, folded=False)))


def test_comparator_cell_clamps_gate_with_a_narrow_device_of_the_parallel_polarity():
    for cell, polarity, rail in (("tgcomp_1", "n", "VSS"), ("tgcomp_21", "p", "VDD")):
        _, params = instances.INSTANCES[cell]
        found = {block.name: block for block in tgcomp.blocks(params)}
        clamp = found["clamp"]
        assert (clamp.params.polarity, clamp.params.w, clamp.params.fingers) == (polarity, 0.42, 2)
        assert dict(clamp.nets) == {"D": "GATE", "G": "STBY", "S": rail, "B": rail}
        assert not found["gate"].params.clamp and found["gate"].params.out_side == "facing"
        assert found["stage1"].params.out_side == "far"


def test_ctlgate_refuses_gates_that_pd_cannot_force():
    _, params = instances.INSTANCES["ctlgate"]
    with pytest.raises(ValueError):
        ctlgate.blocks(dataclasses.replace(params, gate=dataclasses.replace(params.gate, kind="nand")))
    with pytest.raises(ValueError):
        ctlgate.blocks(dataclasses.replace(params, upper=dataclasses.replace(params.upper, kind="nand")))
    with pytest.raises(ValueError):
        ctlgate.blocks(dataclasses.replace(params, upper=dataclasses.replace(params.upper, standby=False,
                                                                             clamp=False)))


def test_table_without_a_booster_fails(tmp_path):
    first = next(line for line in study.TABLE.read_text().splitlines() if line.startswith("booster"))
    text = study.TABLE.read_text().replace(first, 'booster  = "n 0.42"', 1)
    path = tmp_path / "gate_sizes.toml"
    path.write_text(text)
    with pytest.raises(study.StudyError):
        instances.bank(path)


def test_table_with_a_garbled_booster_stage_fails(tmp_path):
    first = next(line for line in study.TABLE.read_text().splitlines() if line.startswith("booster"))
    text = study.TABLE.read_text().replace(first, 'booster  = ["n 0.42/0.35, p 0.42", "n 1/0.15, p 2/0.35", '
                                                  '"n 1/0.35, p 2/0.15"]', 1)
    path = tmp_path / "gate_sizes.toml"
    path.write_text(text)
    with pytest.raises(study.StudyError):
        instances.bank(path)


def test_table_with_two_stages_for_a_comparator_fails(tmp_path):
    first = next(line for line in study.TABLE.read_text().splitlines() if line.startswith("booster"))
    text = study.TABLE.read_text().replace(first, 'booster  = ["n 0.42/0.35, p 0.42/0.15", "n 1/0.15, p 2/0.35"]', 1)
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

def test_a_tall_cell_sets_the_pitch_of_the_whole_column():
    found = instances.bank()
    generator, params = found["tgcomp_2"]
    tall = dataclasses.replace(params, gate=dataclasses.replace(params.gate, wn=30.0, ln=0.55))
    pitched = instances.pitched({**found, "tgcomp_2": (generator, tall)})
    pitches = {params.pitch for _, params in pitched.values()}
    assert len(pitches) == 1 and pitches.pop() == tgcomp.height(tall) > column.PITCH
    tgcomp.layout("tall", pitched["tgcomp_2"][1])
    with pytest.raises(FloorplanError, match="too small"):
        tgcomp.layout("tall", dataclasses.replace(pitched["tgcomp_2"][1], pitch=tgcomp.height(tall) - 200))
    heights = [instances.GENERATORS[generator].height(params) for generator, params in found.values()]
    assert {params.pitch for _, params in instances.pitched(found).values()} == {max(heights)}


def test_every_column_cell_has_the_pitch_and_its_ports_in_the_same_slots():
    slots = None
    for cell, (generator, params) in instances.INSTANCES.items():
        if generator not in ("tgcomp", "ctlgate"):
            continue
        drawn = instances.GENERATORS[generator].layout(cell, params)
        extent = drawn.extent()
        assert extent.height == params.pitch >= column.PITCH, cell
        leads = [(port.box.bottom, port.box.left) for port in drawn.ports if port.layer == "m3"]
        assert all(left == extent.left for _, left in leads), cell
        heights = sorted((bottom for bottom, _ in leads), reverse=True)
        assert [port.name for port in sorted((p for p in drawn.ports if p.layer == "m3"),
                                             key=lambda p: -p.box.bottom)][0] in ("VIN", "B"), cell
        mine = [height - extent.top for height in heights[:3]]
        slots = slots or mine
        assert mine == slots, cell


def tallest_gate_width(params, step=0.2):
    """The widest nfet, on a coarse grid, with which the cell still stands within the pitch.

    The widths tried are drawn without their model check, which only a
    chosen size needs.
    """
    width = params.gate.wn
    with sizes.gathering():
        while True:
            wider = round(width + step, 2)
            try:
                tgcomp.layout("tgcomp_tall", dataclasses.replace(params, gate=dataclasses.replace(params.gate,
                                                                                                  wn=wider)))
            except FloorplanError:
                return width, wider
            width = wider


def test_a_cell_one_step_taller_than_the_pitch_fails():
    _, params = instances.INSTANCES["tgcomp_2"]
    fits, taller = tallest_gate_width(params)
    with sizes.gathering():
        tgcomp.layout("tgcomp_fits", dataclasses.replace(params, gate=dataclasses.replace(params.gate, wn=fits)))
        with pytest.raises(FloorplanError, match="pitch"):
            tgcomp.layout("tgcomp_tall", dataclasses.replace(params, gate=dataclasses.replace(params.gate,
                                                                                              wn=taller)))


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
    found[gates.CONTROL] = found["tgcomp_9"] + 0.25 * LSB + 1e-6
    assert gates.control_margins(found)[1]
    found[gates.CONTROL] = found["tgcomp_9"] + 0.25 * LSB - 1e-6
    assert not gates.control_margins(found)[1]
    found[gates.CONTROL] = found["tgcomp_12"] - 0.25 * LSB - 1e-6
    assert gates.control_margins(found)[1]
    found[gates.CONTROL] = found["tgcomp_12"] - 0.25 * LSB + 1e-6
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
    found, left = gates.with_capacitances(SCHEMATIC, gates.capacitances("X0 a b c d m\nCw0 OUT gate 9.5e-16\n"))
    lines = found.splitlines()
    assert lines[-2] == "Chand0 OUT GATE 9.5e-16" and lines[-1] == ".ends" and left == 0.0


def test_capacitances_on_unnamed_stack_nodes_are_counted_up_to_their_limit():
    small = [("OUT", "GATE", 1e-15), ("net_17_85_n3_275", "VSS", 0.4e-15), ("GATE", "net_18_7_n3_275", 0.6e-15)]
    found, left = gates.with_capacitances(SCHEMATIC, small)
    assert left == pytest.approx(gates.SET_ASIDE) and "net_" not in found
    with pytest.raises(GateError):
        gates.with_capacitances(SCHEMATIC, small + [("net_1_n2_3", "VSS", 0.001e-15)])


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


# ----------------------------------------------------------------------------
# Settling misses against the pending list
# ----------------------------------------------------------------------------

PENDING = """brief:adc5:tgcomp              drawn; C10 settles in 5.40 ns falling at ss 85 C
brief:adc5:ctlgate             LOWER settles in 5.19 ns after VIN rises
brief:adc5:trim                C1 named here, settling too, but under another row
"""


def test_a_miss_counts_as_listed_only_where_its_own_row_names_the_cell_and_its_settling():
    assert gates.listed("tgcomp_10", PENDING)
    assert gates.listed("ctlgate", PENDING.replace("LOWER settles", "CTL settles"))
    assert not gates.listed("ctlgate", PENDING)
    assert not gates.listed("tgcomp_1", PENDING)
    assert not gates.listed("tgcomp_10", PENDING.replace("settles", "levels"))
    assert not gates.listed("tgcomp_10", "")


def test_settle_misses_take_each_step_just_past_the_aim():
    settles = {"tgcomp_10": {"rising": 5.0e-9, "falling": 5.0001e-9}, "tgcomp_3": {"rising": 5.2e-9, "falling": 1e-9}}
    found = gates.settle_misses(settles, PENDING)
    assert found == [("tgcomp_10", "falling", 5.0001e-9, True), ("tgcomp_3", "rising", 5.2e-9, False)]
    turned = dict(reversed(list(settles.items())))
    assert sorted(gates.settle_misses(turned, PENDING)) == sorted(found)


@pytest.mark.parametrize("settles", [{"a": {"rising": 1e-9}}, {"a": {"rising": "fast", "falling": 1e-9}}])
def test_settle_misses_refuse_missing_or_garbled_times(settles):
    with pytest.raises(GateError):
        gates.settle_misses(settles, PENDING)


# ----------------------------------------------------------------------------
# Folded gate, plain stages and the clamp's drain side
# ----------------------------------------------------------------------------

GATE = threshold_gate.Params("nand", 2, 1.12, 3.58, 0.56, 0.56, 1, lvt=True, folded=True, clamp=False,
                             out_side="facing")


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_folded_rows_end_on_rail_columns_with_out_between_halves(polarity):
    fingers, columns, rail, _, _ = threshold_gate.row_plan(GATE, polarity)
    assert columns[:2] == [rail, rail] and columns[-2:] == [rail, rail]
    assert [finger.side for finger in (fingers[0], fingers[-1])] == ["dummy", "dummy"]
    assert columns.count("OUT") == (2 if polarity == "p" else 1)
    assert "STBY" not in [finger.net for finger in fingers] or polarity == "n"


def test_folded_schematic_draws_every_device_as_two_halves():
    _, elements = threshold_gate.schematic(GATE)
    widths = {element.name: dict(element.attributes)["W"] for element in elements}
    assert widths["MP1A"] == widths["MP1B"] == "1.79" and "MPSTBY" not in widths and "MPSTBYA" not in widths
    assert [name for name in widths if name.startswith("MNSTBY")] == ["MNSTBY1A", "MNSTBY1B"]
    dummies = [element for element in elements if element.name.startswith("MDUMMY")]
    assert all({net for *_, net in element.pins} <= {"VDD", "VSS"} for element in dummies)


def test_quiet_gate_runs_out_and_vin_on_opposite_sides():
    fingers, *_ = threshold_gate.row_plan(GATE, "p")
    assert threshold_gate.bus_order(GATE, fingers) == {"facing": ["OUT"], "far": ["VIN"]}
    fingers, *_ = threshold_gate.row_plan(GATE, "n")
    assert threshold_gate.bus_order(GATE, fingers) == {"facing": ["STBY", "OUT"], "far": ["VIN"]}
    stage = dataclasses.replace(tgcomp.stage(TABLE, "high"), out_side="far")
    fingers, *_ = threshold_gate.row_plan(stage, "n")
    assert threshold_gate.bus_order(stage, fingers) == {"facing": ["VIN"], "far": ["OUT"]}


def test_gate_without_standby_has_no_stby_port_or_device():
    stage = tgcomp.stage(TABLE, "low")
    ports, elements = threshold_gate.schematic(stage)
    assert [port.name for port in ports] == ["VIN", "OUT", "VDD", "VSS"]
    assert all("STBY" not in element.name for element in elements)
    assert "STBY" not in [port.name for port in threshold_gate.layout("stage", stage).ports]


@pytest.mark.parametrize("change", [dict(clamp=True), dict(out_side="sideways"), dict(wn=1.115),
                                    dict(clamp=True, out_side=None, standby=False), dict(folded="yes")])
def test_gate_options_that_cannot_be_drawn_fail(change):
    with pytest.raises(SizeError):
        threshold_gate.check(dataclasses.replace(GATE, **change))


@pytest.mark.parametrize("side, top, bottom", [(None, ["D", "G"], ["S"]), ("top", ["D"], ["G", "S"]),
                                               ("bottom", ["G", "S"], ["D"])])
def test_clamp_drain_stands_alone_on_its_side(side, top, bottom):
    from mouse_ladder.primitives import clocked_tail

    params = clocked_tail.Params("n", 0.42, 0.15, 2, drain_side=side)
    drawn = clocked_tail.layout("clamp", params)
    heights = {port.name: port.box.centre_y for port in drawn.ports if port.layer == "m2"}
    middle = (min(heights.values()) + max(heights.values())) / 2
    assert sorted(name for name, y in heights.items() if y > middle) == sorted(top)
    with pytest.raises(SizeError):
        clocked_tail.check(dataclasses.replace(params, drain_side="left"))


# ----------------------------------------------------------------------------
# Straight joins
# ----------------------------------------------------------------------------

def pin(block, box):
    from mouse_ladder.cells.floorplan import Pin

    return Pin(block, "GATE", box, [box], box)


def router_with(*others):
    from mouse_ladder.cells.floorplan import Router
    from mouse_ladder.flow.layout import Box

    rails = {"VSS": Box(-4000, -5000, -2000, 5000), "VDD": Box(20000, -5000, 22000, 5000)}
    router = Router(Box(-4000, -5000, 22000, 5000), rails)
    for box, net in others:
        router.add("m2", box, net)
    return router


def test_buses_at_one_height_are_joined_by_a_straight_run():
    from mouse_ladder.flow.layout import Box

    router = router_with()
    first, second = pin("a", Box(0, 0, 320, 320)), pin("b", Box(5000, 0, 5320, 320))
    groups = column.join(router, [second, first])
    assert len(groups) == 1 and ("m2", Box(320, 0, 5000, 320), "GATE") in router.wiring


def test_buses_at_different_heights_or_behind_another_net_stay_apart():
    from mouse_ladder.flow.layout import Box

    router = router_with()
    assert len(column.join(router, [pin("a", Box(0, 0, 320, 320)), pin("b", Box(5000, 10, 5320, 330))])) == 2
    router = router_with((Box(2000, -1000, 2320, 1000), "VIN"))
    assert len(column.join(router, [pin("a", Box(0, 0, 320, 320)), pin("b", Box(5000, 0, 5320, 320))])) == 2

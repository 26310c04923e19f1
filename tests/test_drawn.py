# ----------------------------------------------------------------------------
# test_drawn.py  gate bank sized on its drawn cells
# ----------------------------------------------------------------------------

import re

import pytest

from mouse_ladder.cells import instances
from mouse_ladder.flow import sizes
from mouse_ladder.measure import gates
from mouse_ladder.studies import bank, drawn, study
from mouse_ladder.studies.study import Sizing

AIM = 5e-9
C1  = Sizing("inv", 6.97, 1.0, 0.5, 1.0, True)
C21 = Sizing("nand2", 1.11, 3.58, 0.56, 0.56, True)


# ----------------------------------------------------------------------------
# Speed at the same area
# ----------------------------------------------------------------------------

def test_faster_keeps_the_area_of_both_devices():
    found = drawn.faster(C1, 1.4)
    assert (found.wn, found.ln, found.wp, found.lp) == (9.76, 0.36, 1.4, 0.71)
    assert found.wn * found.ln == pytest.approx(C1.wn * C1.ln, rel=0.01)
    assert found.wp * found.lp == pytest.approx(C1.wp * C1.lp, rel=0.01)


def test_a_device_at_its_shortest_length_keeps_its_size_and_the_other_takes_the_factor():
    found = drawn.faster(C21, 2.0)
    assert (found.wp, found.lp) == (round(3.58 * 0.56 / 0.35, 2), 0.35)
    assert (found.wn, found.ln) == (2.22, 0.28)


def test_room_is_the_most_that_either_device_can_take():
    assert drawn.room(C1) == pytest.approx(max(0.5 / 0.15, 1.0 / 0.35))
    assert drawn.room(C21) == pytest.approx(0.56 / 0.15)
    assert drawn.room(Sizing("inv", 1, 1, 0.15, 0.35, True)) == pytest.approx(1.0)


def test_speed_factor_just_inside_and_just_past_the_aim():
    assert drawn.speed_factor(AIM, AIM, [C1]) == 1.0
    assert drawn.speed_factor(AIM * 1.01, AIM, [C1]) == pytest.approx(1.01 * drawn.MARGIN)


def test_speed_factor_takes_the_least_room_of_a_run_in_either_order():
    tight = Sizing("inv", 1.0, 1.0, 0.3, 0.5, True)
    assert drawn.speed_factor(3 * AIM, AIM, [C1, tight]) == drawn.speed_factor(3 * AIM, AIM, [tight, C1])
    assert drawn.speed_factor(3 * AIM, AIM, [C1, tight]) == pytest.approx(2.0)
    assert drawn.speed_factor(10 * AIM, AIM, [C1]) == drawn.FASTEST


def test_slowest_step_in_either_order():
    first = {"a": {"rising": 2e-9, "falling": 6e-9}, "b": {"rising": 6.5e-9, "falling": 1e-9}}
    assert drawn.slowest(first, ["a", "b"]) == drawn.slowest(first, ["b", "a"]) == ("b", "rising", 6.5e-9)
    assert drawn.slowest(first, ["a"]) == ("a", "falling", 6e-9)


def test_slowest_refuses_a_missing_step():
    with pytest.raises(KeyError):
        drawn.slowest({"a": {"rising": 1e-9}}, ["a"])


def roomy_bank():
    """A bank whose every gate can still take a factor of two."""
    return [(name, Sizing("inv" if index <= 10 else "nand2", 2.0, 1.0, 1.0, 1.0, True))
            for index, name in enumerate(drawn.GATES, 1)]


def test_next_bank_speeds_up_only_the_runs_that_missed():
    named = roomy_bank()
    settles = {name: {"rising": 3e-9, "falling": 4e-9} for name, _ in named}
    settles["tgcomp_4"]["falling"] = 6e-9
    found, factors = drawn.next_bank(named, settles)
    assert factors[drawn.RUNS[1]] == (1.0, pytest.approx(6 / 5 * drawn.MARGIN))
    assert all(pair == (1.0, 1.0) for run, pair in factors.items() if run != drawn.RUNS[1])
    before, after = dict(named), dict(found)
    assert after["tgcomp_1"] == before["tgcomp_1"] and after["tgcomp_2"] != before["tgcomp_2"]


def test_next_bank_scales_a_run_just_past_the_sigma_bound_for_matching():
    named = roomy_bank()
    settles = {name: {"rising": 3e-9, "falling": 4e-9} for name, _ in named}
    spreads = {name: 3e-3 for name, _ in named}
    spreads["tgcomp_1"] = bank.SIGMA_BOUND
    found, factors = drawn.next_bank(named, settles, spreads)
    assert factors[drawn.RUNS[0]] == (1.0, 1.0) and dict(found)["tgcomp_1"] == dict(named)["tgcomp_1"]
    spreads["tgcomp_1"] = bank.SIGMA_BOUND * 1.01
    found, factors = drawn.next_bank(named, settles, spreads)
    assert factors[drawn.RUNS[0]][0] == pytest.approx(bank.SIGMA_BOUND * 1.01 / bank.SIGMA_TARGET)
    before, after = dict(named)["tgcomp_1"], dict(found)["tgcomp_1"]
    assert after.wn * after.ln > before.wn * before.ln * 1.05
    assert after.wn / after.ln == pytest.approx(before.wn / before.ln, rel=0.05)


def test_next_bank_takes_the_root_of_a_factor_that_cannot_be_tuned():
    named = roomy_bank()
    settles = {name: {"rising": 3e-9, "falling": 4e-9} for name, _ in named}
    settles["tgcomp_1"]["falling"] = 8e-9
    wanted = 8 / 5 * drawn.MARGIN
    seen = []

    def check(run):
        seen.extend(sizing for name, sizing in run if name == "tgcomp_1")
        return [(name, None if sizing.ln < dict(named)[name].ln / 1.5 else sizing) for name, sizing in run]

    found, factors = drawn.next_bank(named, settles, check=check)
    assert factors[drawn.RUNS[0]] == (1.0, pytest.approx(wanted ** 0.5))
    assert dict(found)["tgcomp_1"] == seen[-1]


def test_next_bank_keeps_a_run_that_no_factor_can_tune():
    named = roomy_bank()
    settles = {name: {"rising": 3e-9, "falling": 4e-9} for name, _ in named}
    settles["tgcomp_1"]["falling"] = 8e-9
    calls = []

    def check(run):
        calls.append(run)
        return [(name, None) for name, _ in run]

    found, factors = drawn.next_bank(named, settles, check=check)
    assert factors[drawn.RUNS[0]] == (1.0, 1.0)
    assert dict(found)["tgcomp_1"] == dict(named)["tgcomp_1"]
    assert len([run for run in calls if run[0][0] == "tgcomp_1"]) == drawn.REDUCTIONS + 1


def test_faster_stops_at_the_widest_tuned_device():
    wide = Sizing("inv", 20.0, 1.0, 1.0, 0.5, True)
    found = drawn.faster(wide, 3.0)
    assert found.wn == pytest.approx(drawn.WIDEST) and found.wp == pytest.approx(1.43)
    assert drawn.room(wide) == pytest.approx(max(drawn.WIDEST / 20.0, 0.5 / drawn.LVT_SHORTEST))


def test_control_factor_just_inside_and_just_past_its_share():
    share = AIM * drawn.CONTROL_SHARE
    inside = {drawn.CONTROL: {"rising": share, "falling": share * 0.5}}
    assert drawn.control_factor(inside) == 1.0
    past = {drawn.CONTROL: {"rising": share * 0.5, "falling": share * 1.01}}
    assert drawn.control_factor(past) == pytest.approx(1.01 * drawn.MARGIN)
    swapped = {drawn.CONTROL: {"rising": share * 1.01, "falling": share * 0.5}}
    assert drawn.control_factor(swapped) == drawn.control_factor(past)
    assert drawn.control_factor({drawn.CONTROL: {"rising": 100 * share, "falling": 0.0}}) == drawn.FASTEST


def test_control_factor_refuses_a_missing_step():
    with pytest.raises(KeyError):
        drawn.control_factor({drawn.CONTROL: {"rising": 1e-9}})


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def device_set(lines):
    found = set()
    for line in lines:
        match = re.match(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\S+) L=(\S+) W=(\S+)", line)
        if match:
            found.add(match.groups())
    return found


@pytest.mark.parametrize("cell", ["tgcomp_1", "tgcomp_21", "ctlgate"])
def test_subcircuit_holds_the_devices_of_the_cells_netlist(cell, tmp_path):
    from mouse_ladder.__main__ import build_one

    build_one(cell, tmp_path)
    netlist = (tmp_path / "netlist" / f"{cell}.spice").read_text().splitlines()
    generator, params = instances.INSTANCES[cell]
    with sizes.gathering():
        written = drawn.subckt(cell, generator, params)
    assert written[0].split()[2:] == next(line for line in netlist if line.startswith(".subckt")).split()[2:]
    assert device_set(written) == device_set(netlist)


def test_cells_of_the_table_are_the_built_instances():
    named = [(name, sizing) for name, _, sizing in study.load_table()]
    found = instances.cells(named, {name: list(drawn.chain_of(name, sizing)) for name, sizing in named},
                            drawn.bank.STANDBY_DRIVER)
    assert found == {cell: instances.INSTANCES[cell] for cell in found}


def test_free_line_releases_each_family():
    _, nor = instances.INSTANCES["tgcomp_1"]
    _, nand = instances.INSTANCES["tgcomp_21"]
    _, control = instances.INSTANCES["ctlgate"]
    assert drawn.free_line("c0", "tgcomp", nor, "x").split()[2] == "0"
    assert drawn.free_line("c0", "tgcomp", nand, "x").split()[2] == "vdd"
    assert drawn.free_line("c0", "ctlgate", control, "x").split()[1:4] == ["vin", "0", "out_c0"]


# ----------------------------------------------------------------------------
# Control gate
# ----------------------------------------------------------------------------

LSB = 0.025


def ideal():
    return {f"tgcomp_{k}": 0.625 + k * LSB for k in range(1, 22)}


def test_control_score_takes_the_least_distance_to_t10_and_t11_over_the_cases():
    levels = {"a": ideal(), "b": ideal()}
    assert drawn.control_score(levels, {"a": 0.8875, "b": 0.8875}) == pytest.approx(0.5)
    assert drawn.control_score(levels, {"a": 0.8875, "b": 0.8875 + 0.2 * LSB}) == pytest.approx(0.3)
    assert drawn.control_score(levels, {"a": 0.8875 + 0.2 * LSB, "b": 0.8875}) == pytest.approx(0.3)


def test_control_score_refuses_a_gate_just_past_its_guard():
    levels = {"a": ideal()}
    assert drawn.control_score(levels, {"a": 0.85 + 0.25 * LSB + 1e-6}) is not None
    assert drawn.control_score(levels, {"a": 0.85 + 0.25 * LSB - 1e-6}) is None
    assert drawn.control_score(levels, {"a": 0.925 - 0.25 * LSB + 1e-6}) is None


def test_control_shapes_are_nor_type_with_lvt_pull_ups():
    shapes = drawn.control_shapes()
    assert {shape.family for shape in shapes} == {"nor"} and all(shape.lvt for shape in shapes)
    assert min(shape.lp for shape in shapes) >= drawn.LVT_SHORTEST


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def test_a_try_that_stops_leaves_the_table_of_the_tries_before_it(monkeypatch, tmp_path, capsys):
    named = roomy_bank()
    settles = {name: {"rising": 3e-9, "falling": 6e-9} for name in list(drawn.GATES) + [drawn.CONTROL]}
    first = {"named": named, "settles": settles, "sigma": {}, "levels": {}}
    calls = []

    def attempt(bank_named, index, jobs=None, control_width=1.0):
        calls.append(index)
        if index == 2:
            raise gates.GateError("the run gave no second for 1 of 2, first rising")
        return first

    written = []
    monkeypatch.setattr(drawn, "start", lambda path: named)
    monkeypatch.setattr(drawn, "attempt", attempt)
    monkeypatch.setattr(drawn, "detail", lambda item, index: None)
    monkeypatch.setattr(drawn, "report", lambda tries: None)
    monkeypatch.setattr(drawn, "next_bank", lambda *args, **kwargs: (named, {}))
    monkeypatch.setattr(drawn, "CASES", [])
    monkeypatch.setattr(drawn.study, "write_table", lambda path, rows, *args: written.append((path, rows)))
    assert drawn.main(["--table", str(tmp_path / "t.toml"), "--tries", "3"]) == 1
    assert calls == [1, 2] and len(written) == 1 and len(written[0][1]) == len(named)
    assert "FAIL try 2 stopped" in capsys.readouterr().out


def test_a_first_try_that_stops_fails_the_run(monkeypatch, tmp_path):
    def attempt(bank_named, index, jobs=None, control_width=1.0):
        raise gates.GateError("no level")

    monkeypatch.setattr(drawn, "start", lambda path: roomy_bank())
    monkeypatch.setattr(drawn, "attempt", attempt)
    monkeypatch.setattr(drawn.study, "write_table", lambda *args: pytest.fail("a table was written"))
    assert drawn.main(["--table", str(tmp_path / "t.toml")]) == 1

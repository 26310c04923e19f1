# ----------------------------------------------------------------------------
# test_study.py  threshold-gate sizing sweep
# ----------------------------------------------------------------------------

import math
import re
import subprocess

import pytest

from mouse_ladder.flow import sizes, spice
from mouse_ladder.studies import study
from mouse_ladder.studies.study import Sizing, StudyError

LOW  = Sizing("nor2", 1.0, 1.0, 0.5, 0.5)
HIGH = Sizing("nor2", 2.0, 1.0, 0.5, 0.5)


def test_parse_in_order():
    text = "vgth_c1 = 7.5e-01\nnoise\nvgth_c0 = 0.70\n"
    assert study.parse(text, 2) == [0.70, 0.75]


@pytest.mark.parametrize("text", ["vgth_c0 = 0.7\n", "vgth_c0 = 0.7\nvgth_c1 = failed\n", ""])
def test_parse_missing_or_garbled_fails(text):
    with pytest.raises(StudyError, match="no threshold"):
        study.parse(text, 2)


def test_drift_is_hot_minus_cold():
    assert study.drift({-40: 0.70, 27: 0.72, 85: 0.75}) == pytest.approx(0.05)
    assert study.drift({-40: 0.75, 27: 0.72, 85: 0.70}) == pytest.approx(-0.05)
    with pytest.raises(StudyError):
        study.drift({27: 0.7, 85: 0.75})


def test_least_drift_in_both_orders():
    table = {LOW.name: {-40: 0.70, 27: 0.705, 85: 0.73}, HIGH.name: {-40: 0.705, 27: 0.705, 85: 0.70}}
    assert study.least_drift([LOW, HIGH], table, 0.70) == HIGH
    assert study.least_drift([HIGH, LOW], table, 0.70) == HIGH
    table[HIGH.name][85] = 0.74
    assert study.least_drift([LOW, HIGH], table, 0.70) == LOW
    assert study.least_drift([HIGH, LOW], table, 0.70) == LOW


def test_window_just_past_a_quarter_lsb():
    table = {LOW.name: {-40: 0.70, 27: 0.70624, 85: 0.73}}
    assert study.least_drift([LOW], table, 0.70) == LOW
    table[LOW.name][27] = 0.70626
    assert study.least_drift([LOW], table, 0.70) is None
    table[LOW.name][27] = 0.69374
    assert study.least_drift([LOW], table, 0.70) is None


def test_family_filter():
    table = {LOW.name: {-40: 0.70, 27: 0.70, 85: 0.70}}
    assert study.least_drift([LOW], table, 0.70, families=("nand",)) is None


def test_missing_sizing_fails():
    with pytest.raises(StudyError, match="no thresholds"):
        study.least_drift([LOW], {}, 0.70)


def test_netlist_is_the_generators_with_standby_released():
    nor = study.gate_lines(0, Sizing("nor3", 1.0, 2.0, 0.5, 0.5))
    standby = [line.split() for line in nor if "STBY" in line.split()[0]]
    assert standby and all(fields[2] == "0" for fields in standby)
    assert any(fields[3] == "vdd" for fields in standby)
    nand = study.gate_lines(1, Sizing("nand2", 1.0, 2.0, 0.5, 0.5))
    standby = [line.split() for line in nand if "STBY" in line.split()[0]]
    assert standby and all(fields[2] == "vdd" for fields in standby)
    assert any(fields[3] == "0" for fields in standby)
    assert all("c1_" in line.split()[0] for line in nand)


def test_inverter_by_second_simulation():
    # Operating points 2 mV either side of the swept threshold must put the
    # output on either side of half the supply, high below and low above.
    sizing = Sizing("inv", 1.0, 1.0, 0.5, 0.5)
    value = study.run([sizing], 27)[0]
    lines = ["* inverter at two inputs", f".lib \"{sizes.library()}\" tt", ".temp 27", "VDD vdd 0 1.8",
             "VIN vin 0 0"] + study.gate_lines(0, sizing)
    lines += [".control", f"alter vin dc = {value - 0.002}", "op", "print v(out_c0)",
              f"alter vin dc = {value + 0.002}", "op", "print v(out_c0)", "quit", ".endc", ".end", ""]
    stdout, _, _ = spice.run("\n".join(lines), 120, "the inverter deck")
    below, above = [float(found) for found in re.findall(r"^v\(out_c0\) = (\S+)", stdout, re.MULTILINE)]
    assert below > 0.9 > above


def test_low_threshold_swaps_only_the_input_pfets():
    lines = study.gate_lines(2, Sizing("nand2", 1.0, 2.0, 0.5, 0.35, True))
    swapped = [line.split()[0] for line in lines if "pfet_01v8_lvt" in line]
    assert swapped == ["Xc2_MP1", "Xc2_MP2"]
    assert Sizing("nand2", 1.0, 2.0, 0.5, 0.35, True).name.endswith("_lvt")


def test_sweep_matches_the_gth_bench():
    # The gth bench on the extracted gate_nor2 and the sweep of the same
    # sizing written from the schematic must read one threshold.
    from conftest import ROOT
    from mouse_ladder.studies import threshold
    from mouse_ladder.primitives.instances import INSTANCES

    run = subprocess.run(["signoff", "sim", "signoff/prims.toml", "gth", "--corner", "tt"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = threshold.read_figures(ROOT / "build/signoff/prims.sim.gth/spec/gth/tt/run.log")
    _, params = INSTANCES["gate_nor2"]
    sizing = Sizing("nor2", params.wn, params.wp, params.ln, params.lp)
    assert study.run([sizing], 27)[0] == pytest.approx(figures["nor2_vgth"], abs=0.001)

    # The library's lvt NAND-type gate, the first table's seam gate, with the
    # booster at tt and 27 C must read the extracted gate's threshold.
    from mouse_ladder.studies import seam

    _, params = INSTANCES["gate_nand2_lvt"]
    drawn = Sizing("nand2", params.wn, params.wp, params.ln, params.lp, True)
    level = seam.run_point([("tgcomp_21", 1.15, drawn)], seam.REFERENCE)["tgcomp_21"]
    assert level == pytest.approx(figures["nand2_lvt_vgth"], abs=0.002)


# ----------------------------------------------------------------------------
# Tuning
# ----------------------------------------------------------------------------
# A made-up gate whose threshold rises by 100 mV for each factor e of
# wp/wn stands in for the sweep, so the search can be checked by hand.

def model(sizing):
    return 0.5 + 0.1 * math.log(sizing.wp / sizing.wn)


def measure(sizings):
    return {sizing.name: model(sizing) for sizing in sizings}


def test_tuning_widens_the_pfet_below_its_level():
    start = Sizing("inv", 1.0, 1.0, 0.5, 0.5)
    (tuned,) = study.tune([(0.7, start)], {start.name: {27: model(start)}}, measure=measure)
    # By hand wp = e^2 = 7.389 um, and the 10 nm grid holds the level to 0.14 mV
    assert tuned.wn == 1.0 and tuned.wp == pytest.approx(7.39, abs=0.01)
    assert model(tuned) == pytest.approx(0.7, abs=0.00015)


def test_tuning_widens_the_nfet_above_its_level():
    start = Sizing("inv", 1.0, 1.0, 0.5, 0.5)
    (tuned,) = study.tune([(0.4, start)], {start.name: {27: model(start)}}, measure=measure)
    assert tuned.wp == 1.0 and tuned.wn == pytest.approx(2.72, abs=0.01)


def test_tuning_past_the_widest_device_gives_nothing():
    start = Sizing("inv", 1.0, 1.0, 0.5, 0.5)
    (tuned,) = study.tune([(0.75, start)], {start.name: {27: model(start)}}, measure=measure)
    assert tuned is None


def counted(sweeps):
    def measure_and_count(sizings):
        sweeps.append(len(sizings))
        return measure(sizings)
    return measure_and_count


def test_tuning_within_its_rounds_settles():
    start = Sizing("inv", 1.0, 1.0, 0.5, 0.5)
    sweeps = []
    (tuned,) = study.tune([(0.7, start)], {start.name: {27: model(start)}}, measure=counted(sweeps), rounds=12)
    assert len(sweeps) == 12 and tuned.wp == pytest.approx(7.39, abs=0.01)


def test_tuning_one_round_short_fails():
    start = Sizing("inv", 1.0, 1.0, 0.5, 0.5)
    sweeps = []
    with pytest.raises(study.StudyError, match="after 11 rounds"):
        study.tune([(0.7, start)], {start.name: {27: model(start)}}, measure=counted(sweeps), rounds=11)
    assert len(sweeps) == 11


def test_widest_tuning_fits_the_rounds():
    # From the kit's narrowest pfet to 7.99 um, the longest search the
    # study can set, doubling to the widest device and halving on the grid
    start = Sizing("inv", 0.42, 0.42, 0.5, 0.5)
    level = model(Sizing("inv", 0.42, 7.99, 0.5, 0.5))
    sweeps = []
    (tuned,) = study.tune([(level, start)], {start.name: {27: model(start)}}, measure=counted(sweeps))
    assert tuned.wp == pytest.approx(7.99, abs=0.01)
    assert 0 < len(sweeps) <= study.TUNE_ROUNDS


# ----------------------------------------------------------------------------
# Shapes to tune
# ----------------------------------------------------------------------------

def coarse(entries):
    return {sizing.name: {-40: values[0], 27: values[1], 85: values[2]} for sizing, values in entries}


def test_shortlist_ranks_shapes_by_drift_in_both_orders():
    steady = Sizing("nor2", 1.0, 1.0, 0.5, 0.5)
    moving = Sizing("nor3", 1.0, 1.0, 0.5, 0.5)
    far = Sizing("nor4", 1.0, 1.0, 0.5, 0.5)
    table = coarse([(steady, (0.70, 0.70, 0.70)), (moving, (0.69, 0.71, 0.73)), (far, (0.80, 0.80, 0.80))])
    for order in ([steady, moving, far], [far, moving, steady]):
        assert study.shortlist(order, table, 0.70, ("nor",)) == [steady.shape, moving.shape]
        assert study.shortlist(order, table, 0.70, ("nor",), count=1) == [steady.shape]


def test_neighbouring_levels_share_their_shapes():
    plain = [Sizing("nor2", 1.0, 1.0, 0.5, 0.5), Sizing("nor3", 1.0, 1.0, 0.5, 0.5)]
    table = coarse([(plain[0], (0.650, 0.650, 0.650)), (plain[1], (0.800, 0.800, 0.800))])
    targets = [("tgcomp_1", 0.650, ("nor",), False), ("tgcomp_7", 0.800, ("nor",), False)]
    begun = study.starts({False: plain, True: []}, table, targets, spread=1)
    assert sorted((name, sizing.kind) for name, _, sizing in begun) == [
        ("tgcomp_1", "nor2"), ("tgcomp_1", "nor3"), ("tgcomp_7", "nor2"), ("tgcomp_7", "nor3")]
    begun = study.starts({False: plain, True: []}, table, targets, spread=0)
    assert [(name, sizing.kind) for name, _, sizing in begun if name == "tgcomp_1"] == [("tgcomp_1", "nor2")]


# ----------------------------------------------------------------------------
# Bank choice
# ----------------------------------------------------------------------------

def corners(value, spread=0.0):
    """Thresholds at the nine corners, offset by spread at ss and ff in opposite senses."""
    return {(section, temperature): value + {"tt": 0, "ss": spread, "ff": -spread}[section]
            for section, temperature in study.CORNERS}


def test_parting_by_hand():
    lower, upper = Sizing("nor2", 1.0, 1.0, 0.5, 0.5), Sizing("nor3", 1.0, 1.0, 0.5, 0.5)
    # 5 mV more at ss and 5 mV less at ff on the upper gate: 0.2 LSB either way
    values = {lower.name: corners(0.700), upper.name: corners(0.725, 0.005)}
    assert study.parting(lower, upper, values) == pytest.approx(0.2)
    del values[upper.name]["ff", 85]
    with pytest.raises(StudyError, match="ff 85"):
        study.parting(lower, upper, values)


def bank(drifting):
    """Three levels. The least drift at the middle one parts from both neighbours over the corners."""
    first = Sizing("nor2", 1.0, 1.0, 0.5, 0.5)
    steady = Sizing("nor3", 1.0, 1.0, 0.5, 0.5)
    tracking = Sizing("nor4", 1.0, 1.0, 0.5, 0.5)
    last = Sizing("inv", 1.0, 1.0, 0.5, 0.5)
    values = {first.name: corners(0.700), steady.name: corners(0.725, 0.015), tracking.name: corners(0.725),
              last.name: corners(0.750)}
    values[tracking.name]["tt", 85] += drifting
    return [[first], [steady, tracking], [last]], values, steady, tracking


def test_bank_keeps_neighbours_within_the_aim_before_drift():
    groups, values, steady, tracking = bank(0.002)
    assert study.least_drift(groups[1], {name: study.typical(entry) for name, entry in values.items()}, 0.725) == steady
    chosen, worst = study.bank_choice(groups, values)
    assert chosen[1] == tracking and worst == pytest.approx(0.08)
    chosen, _ = study.bank_choice([groups[0], groups[1][::-1], groups[2]], values)
    assert chosen[1] == tracking


def test_bank_takes_the_least_drift_where_both_meet_the_aim():
    groups, values, steady, tracking = bank(0.002)
    for section in ("ss", "ff"):
        for temperature in study.TEMPERATURES:
            values[steady.name][section, temperature] = 0.725
    values[steady.name]["tt", 85] += 0.001
    chosen, _ = study.bank_choice(groups, values)
    assert chosen[1] == steady


def test_bank_with_an_empty_level_fails():
    groups, values, _, _ = bank(0.0)
    with pytest.raises(StudyError, match="no fitting sizing"):
        study.bank_choice([groups[0], [], groups[2]], values)


def test_control_gate_nearest_the_middle_of_code_10():
    sizings = [Sizing("nor2", 1.0, 1.0, 0.5, round(0.5 + 0.01 * index, 2)) for index in range(21)]
    values = {sizing.name: corners(0.65 + 0.025 * index) for index, sizing in enumerate(sizings)}
    centred, off = Sizing("nand2", 1.0, 1.0, 0.15, 0.35, True), Sizing("nand3", 1.0, 1.0, 0.15, 0.35, True)
    values[centred.name] = corners(0.8875)
    values[off.name] = corners(0.8875, 0.004)
    assert study.control_choice([centred, off], sizings, values) == centred
    assert study.control_choice([off, centred], sizings, values) == centred
    with pytest.raises(StudyError):
        study.control_choice([centred], sizings[:20], values)


# ----------------------------------------------------------------------------
# Size table
# ----------------------------------------------------------------------------

def test_table_round_trip(tmp_path):
    path = tmp_path / "gate_sizes.toml"
    sizing = Sizing("nand3", 0.42, 0.47, 0.15, 0.35, True)
    study.write_table(path, [("tgcomp_21", 1.15, sizing, {-40: 1.11, 27: 1.1502, 85: 1.19})], "a test")
    text = path.read_text()
    assert "Written by a test, do not edit." in text
    assert study.load_table(path) == [("tgcomp_21", 1.15, sizing)]


@pytest.mark.parametrize("text", [None, "[[gate]]\nname = \"tgcomp_1\"\n", "[[gate]\n", "level = 0.65\n",
                                  "[[gate]]\nname = \"tgcomp_1\"\nlevel = 0.65\nkind = \"nor2\"\nwn = \"wide\"\n"
                                  "ln = 1\nwp = 1\nlp = 1\nlvt = false\n"])
def test_table_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "gate_sizes.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(StudyError):
        study.load_table(path)


def test_committed_table_is_the_bank_and_control_gate():
    # One pull-up family, pfet_01v8_lvt, for every gate (gate-bank study)
    table = study.load_table()
    assert [name for name, _, _ in table] == [f"tgcomp_{k}" for k in range(1, 22)] + ["ctlgate"]
    for (name, level, sizing), (target, expected, families, _) in zip(table, study.targets()):
        assert level == pytest.approx(expected)
        assert sizing.lvt and sizing.family in families


def test_committed_seam_gate_simulates_at_its_recorded_level():
    import tomllib

    entries = {entry["name"]: entry for entry in tomllib.loads(study.TABLE.read_text())["gate"]}
    (_, _, sizing), = [row for row in study.load_table() if row[0] == "tgcomp_21"]

    # The drawn-bank study records each level where GATE crosses the drawn first booster stage.
    from mouse_ladder.studies import drawn

    found = drawn.levels([("tgcomp_21", sizing)], [drawn.NOMINAL], jobs=1)[drawn.NOMINAL][0]
    assert found == pytest.approx(entries["tgcomp_21"]["vgth_27"], abs=0.0002)
    assert abs(entries["tgcomp_21"]["vgth_27"] - 1.15) <= study.WINDOW

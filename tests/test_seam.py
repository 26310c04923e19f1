# ----------------------------------------------------------------------------
# test_seam.py  gate levels over corners and their figures
# ----------------------------------------------------------------------------

import math

import pytest

from mouse_ladder.studies import seam, study
from mouse_ladder.studies.seam import SeamError
from mouse_ladder.studies.study import Sizing

NAND = Sizing("nand3", 1.0, 1.0, 0.15, 0.35, True)
NOR  = Sizing("nor2", 0.42, 1.0, 0.5, 0.35, True)


def ideal(shift=None):
    """Levels on T(k), CTL in the middle of code 10, one level moved by shift = (k, volts)."""
    levels = {f"tgcomp_{k}": seam.transition(k) for k in range(1, 22)}
    levels[seam.CONTROL] = 0.8875
    if shift:
        levels[f"tgcomp_{shift[0]}"] += shift[1]
    return levels


# ----------------------------------------------------------------------------
# Transfer function
# ----------------------------------------------------------------------------

def test_transitions_by_hand():
    assert seam.transition(1) == pytest.approx(0.650)
    assert seam.transition(21) == pytest.approx(1.150)
    assert seam.transition(31) == pytest.approx(1.400)


def test_errors_by_hand():
    errors = seam.errors_mv(ideal((5, 0.003)))
    assert errors[4] == pytest.approx(3.0)
    assert all(abs(value) < 1e-9 for index, value in enumerate(errors) if index != 4)


# ----------------------------------------------------------------------------
# Neighbours
# ----------------------------------------------------------------------------

def test_ideal_bank_parts_by_nothing():
    assert all(abs(value) < 1e-9 for value in seam.neighbour_differences(ideal()))


def test_neighbours_by_hand():
    # T7 up by 5 mV widens code 6 by 0.2 LSB and narrows code 7 by as much
    differences = seam.neighbour_differences(ideal((7, 0.005)))
    assert differences[5] == pytest.approx(0.2)
    assert differences[6] == pytest.approx(-0.2)


def test_aim_just_past_fails_and_at_passes():
    assert seam.misses(seam.neighbour_differences(ideal((12, 0.4 * 0.025)))) == []
    found = seam.misses(seam.neighbour_differences(ideal((12, 0.401 * 0.025))))
    assert [k for k, _ in found] == [11, 12]


@pytest.mark.parametrize("values, expected", [
    ([0.1, -0.3, 0.2], (2, -0.3)),
    ([0.1, 0.2, -0.3], (3, -0.3)),
    ([-0.3, 0.2, 0.1], (1, -0.3)),
    ([0.25, -0.25], (1, 0.25)),
    ([-0.25, 0.25], (1, -0.25)),
])
def test_worst_in_both_orders(values, expected):
    assert seam.worst(values) == pytest.approx(expected)


def test_worst_of_nothing_fails():
    with pytest.raises(SeamError):
        seam.worst([])


@pytest.mark.parametrize("damage", ["drop", "nan", "text"])
def test_missing_or_garbled_level_fails(damage):
    levels = ideal()
    if damage == "drop":
        del levels["tgcomp_13"]
    else:
        levels["tgcomp_13"] = math.nan if damage == "nan" else "1.0"
    with pytest.raises(SeamError, match="tgcomp_13"):
        seam.neighbour_differences(levels)


# ----------------------------------------------------------------------------
# Seam gate and control gate
# ----------------------------------------------------------------------------

def test_movement_sense():
    reference = ideal()
    hot = ideal((21, 0.030))
    assert seam.movement_mv(hot, reference) == pytest.approx(30.0)
    assert seam.movement_mv(reference, hot) == pytest.approx(-30.0)
    del hot["tgcomp_21"]
    with pytest.raises(SeamError):
        seam.movement_mv(hot, reference)


def test_control_position_by_hand():
    position = seam.control_position(ideal())
    assert position["above_t9"] == pytest.approx(1.5)
    assert position["below_t12"] == pytest.approx(1.5)
    assert position["off_middle"] == pytest.approx(0.0)
    assert position["inside"]


@pytest.mark.parametrize("control, inside", [(0.8499, False), (0.8501, True), (0.9249, True), (0.9251, False)])
def test_control_window_edges(control, inside):
    levels = ideal()
    levels[seam.CONTROL] = control
    assert seam.control_position(levels)["inside"] is inside


def test_missing_control_fails():
    levels = ideal()
    del levels[seam.CONTROL]
    with pytest.raises(SeamError, match="ctlgate"):
        seam.control_position(levels)


# ----------------------------------------------------------------------------
# Mismatch spread
# ----------------------------------------------------------------------------

def test_spread_by_hand():
    # Differences of +2 and -2 mV: mean 0, sample sigma 2.83 mV
    samples = [(1, 1.152, 1.150), (2, 1.150, 1.152)]
    found = seam.spread(samples)
    assert found["mean_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["sigma_mv"] == pytest.approx(2 * math.sqrt(2))
    assert found["bound_mv"] == pytest.approx(6 * math.sqrt(2))


def test_spread_sense_is_c21_less_replica():
    found = seam.spread([(1, 1.155, 1.150), (2, 1.157, 1.150), (3, 1.153, 1.150)])
    assert found["mean_mv"] == pytest.approx(5.0)


@pytest.mark.parametrize("samples", [[], [(1, 1.15, 1.15)], [(1, 1.15, 1.15), (2, math.nan, 1.15)]])
def test_spread_of_too_few_or_garbled_fails(samples):
    with pytest.raises(SeamError):
        seam.spread(samples)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_parse_in_order():
    text = "noise\nlevel_c2 = 1.0e+00\nlevel_c1 = 0.65\n"
    assert seam.parse(text, ["c1", "c2"]) == {"c1": 0.65, "c2": 1.0}


@pytest.mark.parametrize("text", ["level_c1 = 0.65\n", "level_c1 = 0.65\nlevel_c2 = \n",
                                  "level_c1 = 0.65\nlevel_c2 = failed\n", ""])
def test_parse_missing_or_garbled_fails(text):
    with pytest.raises(SeamError, match="level"):
        seam.parse(text, ["c1", "c2"])


def test_comparator_is_gate_and_booster():
    lines = seam.comparator_lines("c21", NAND)
    fields = [line.split() for line in lines]
    booster = [line for line in fields if line[0].startswith("Xc21_MB")]
    assert len(booster) == 2 and all(line[2] == "c21_gate" and line[1] == "out_c21" for line in booster)
    standby = [line for line in fields if "STBY" in line[0]]
    assert standby and all(line[2] == "vdd" for line in standby)
    low = [line[0] for line in fields if line[5].endswith("pfet_01v8_lvt")]
    assert low == ["Xc21_MP1", "Xc21_MP2", "Xc21_MP3"]


def test_nor_comparator_released_to_ground():
    fields = [line.split() for line in seam.comparator_lines("c3", NOR)]
    standby = [line for line in fields if "STBY" in line[0]]
    assert standby and all(line[2] == "0" for line in standby)


def test_mismatch_pairs_are_one_cell():
    text = seam.mismatch_deck(NAND, samples=3)
    assert text.count(".subckt tgcomp ") == 1
    pairs = [line.split() for line in text.splitlines() if line.startswith(("Xc21_", "Xreplica_"))]
    assert len(pairs) == 6 and all(fields[-1] == "tgcomp" for fields in pairs)
    assert "tt_mm" in text and ".option seed=1" in text


def test_levels_of_two_gates_by_simulation():
    # An inverter and a NAND-type gate at tt and 27 C: the booster output
    # rises through half the supply within a millivolt of the gate's own
    # falling threshold from the sweep, which reads the gate alone.
    gates = [("tgcomp_1", 0.65, Sizing("inv", 1.0, 1.0, 0.5, 0.5)), ("tgcomp_21", 1.15, NAND)]
    found = seam.run_point(gates, seam.REFERENCE)
    alone = study.run([sizing for _, _, sizing in gates], 27)
    assert found["tgcomp_1"] == pytest.approx(alone[0], abs=0.001)
    assert found["tgcomp_21"] == pytest.approx(alone[1], abs=0.001)

# ----------------------------------------------------------------------------
# test_trip_shift.py  ten sampled comparators behind the ladder model
# ----------------------------------------------------------------------------

import math

import pytest

from mouse_ladder.studies import trip_shift, trim
from mouse_ladder.studies.trip_shift import ShiftError

TAPS = trip_shift.COMPARATORS


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def decks():
    case = trip_shift.CASES[0]
    return {"taps": trip_shift.taps_deck(case, "* cell"), "trip": trip_shift.trip_deck(case, "* cell", 26, 1.2765),
            "left": trip_shift.left_deck(case, "* cell", 1.275), "ideal": trip_shift.ideal_deck(case, "* cell", 1.2765)}


def test_comparators_replace_the_tap_loads(decks):
    for name in ("taps", "trip", "left"):
        assert "\nCTAP" not in decks[name]
        for index in TAPS:
            assert f"X{index} vin {trim.tap_net(index)} clk out{index} outb{index} vdd 0 {trip_shift.CELL}" in decks[name]


def test_top_comparator_reads_node_a():
    assert trim.tap_net(31) == "a" and 31 in TAPS and 21 not in TAPS


def test_trip_deck_reads_its_own_comparator(decks):
    assert "v(out26)" in decks["trip"] and "v(out27)" not in decks["trip"]
    assert "VIN vin 0 1.276500" in decks["trip"]


def test_ideal_deck_holds_one_comparator_on_sources(decks):
    assert decks["ideal"].count(f" {trip_shift.CELL}\n") == 1
    assert "VINN inn 0 1.276500" in decks["ideal"]


def test_tripped_comparators_sit_by_the_inputs():
    voltages = {index: trim.TOP - (31 - index) * 0.025 for index in TAPS}
    for vin, index in zip(trip_shift.INPUTS, trip_shift.TRIPPED):
        assert index == min(TAPS, key=lambda tap: (abs(voltages[tap] - vin), tap))


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------

def tap_lines(skip=None):
    return [f"tap {index} {1.15 + 0.025 * (index - 22)}" for index in TAPS if index != skip]


def test_taps_read():
    assert trip_shift.taps(tap_lines())[26] == pytest.approx(1.25)


@pytest.mark.parametrize("lines", [tap_lines(skip=31), tap_lines() + ["tap 22 1.1"], tap_lines() + ["tap x 1.1"],
                                   tap_lines()[1:] + ["tap 22 nan"]])
def test_missing_or_garbled_taps_fail(lines):
    with pytest.raises(ShiftError):
        trip_shift.taps(lines)


def left_lines(skip=None, value=1.0, swing="swing b 1.2 1.1"):
    lines = [f"left {index} 1.275 {value + 0.002} {value}" for index in TAPS if index != skip]
    return lines + ([swing] if swing else [])


def test_left_read():
    found, swing = trip_shift.left(left_lines())
    assert found[22] == pytest.approx(0.002) and swing == pytest.approx(0.1)


@pytest.mark.parametrize("lines", [left_lines(skip=22), left_lines(swing=None), left_lines() + ["swing b 1 0"],
                                   left_lines() + ["left 22 1.275 1 1"], ["left 22 1.275 x 1"] + left_lines(skip=22),
                                   left_lines(swing="swing b 1.2")])
def test_missing_or_garbled_left_fails(lines):
    with pytest.raises(ShiftError):
        trip_shift.left(lines)


@pytest.mark.parametrize("first, second", [((22, 1e-3), (23, -3e-3)), ((23, -3e-3), (22, 1e-3))])
def test_worst_in_both_orders(first, second):
    assert trip_shift.worst(dict([first, second])) == (23, -3e-3)


def test_worst_of_nothing_fails():
    with pytest.raises(ShiftError):
        trip_shift.worst({})


@pytest.mark.parametrize("limit", [trip_shift.SHIFT_LIMIT, trip_shift.KICK_LIMIT])
def test_limits_just_inside_and_just_past(limit):
    assert trip_shift.meets(limit * 0.99, limit) and trip_shift.meets(-limit * 0.99, limit)
    assert not trip_shift.meets(limit * 1.01, limit) and not trip_shift.meets(-limit * 1.01, limit)


def test_shift_beyond_the_bracket_misses():
    assert not trip_shift.meets(math.inf, trip_shift.SHIFT_LIMIT)

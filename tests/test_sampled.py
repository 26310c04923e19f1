# ----------------------------------------------------------------------------
# test_sampled.py  sampled comparator study, its decks and readings
# ----------------------------------------------------------------------------

import dataclasses
import math

import pytest

from mouse_ladder.cells import dtcomp
from mouse_ladder.studies import sampled
from mouse_ladder.studies.sampled import SampledError

LIMIT   = sampled.SETTLE_LIMIT
LOWEST  = sampled.LOWEST_TAP
BRACKET = sampled.SHIFT_BRACKET


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def nets(params):
    return {net for block in dtcomp.blocks(params) for _, net in block.nets}


def test_sampled_pair_reads_hold_nodes():
    pair = next(block for block in dtcomp.blocks(sampled.SAMPLED) if block.name == "pair")
    assert (pair.net("G1"), pair.net("G2")) == ("HP", "HN")
    assert {"INP", "INN"} <= nets(sampled.SAMPLED)


def test_plain_cell_unchanged_by_the_option():
    assert "HP" not in nets(dtcomp.Params())
    assert "SWG" not in nets(dtcomp.Params())


def test_tail_stack_needs_clock_and_switch_gate():
    blocks = {block.name: block for block in dtcomp.blocks(sampled.SAMPLED)}
    assert (blocks["tail"].net("G"), blocks["tail"].net("S")) == ("CLK", "TAILS")
    assert (blocks["enable"].net("D"), blocks["enable"].net("G"), blocks["enable"].net("S")) == ("TAILS", "SWG", "VSS")


def test_switch_gate_is_a_nand_of_the_clock_and_its_delay():
    sample = next(block for block in dtcomp.blocks(sampled.SAMPLED) if block.name == "sample")
    assert (sample.net("VIN"), sample.net("STBY"), sample.net("OUT")) == ("CLKB", "CLKDB", "SWG")
    assert dtcomp.delay_nets(2) == [("CLKB", "DELAY1"), ("DELAY1", "CLKDB")]


@pytest.mark.parametrize("delays", [0, 1, 3, 2.0])
def test_odd_or_missing_delay_fails(delays):
    with pytest.raises(ValueError):
        dtcomp.blocks(dataclasses.replace(sampled.SAMPLED, delays=delays))


def test_nfet_switch_fails():
    switch = dataclasses.replace(sampled.SAMPLED.switch, polarity="n")
    with pytest.raises(ValueError):
        dtcomp.blocks(dataclasses.replace(sampled.SAMPLED, switch=switch))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_shift_deck_puts_the_network_on_inn_alone():
    deck = sampled.shift_deck("cell", "* text", "tt", 27, ("2.5k", "60f"))
    assert "RTAP ref inn 2.5k" in deck and "CTAP inn 0 60f" in deck
    assert f"VINP inp 0 {sampled.COMMON_MODE}" in deck
    assert "VTAP" not in sampled.shift_deck("cell", "* text", "tt", 27, ("2.5k", "60f"))
    assert "VTAP ref inn 0" in sampled.shift_deck("cell", "* text", "tt", 27)


def test_settle_deck_steps_between_code_middles():
    deck = sampled.settle_deck("cell", "* text", "ss", 85)
    assert "0.71250" in deck and "1.33750" in deck
    assert sampled.code_middle(3) == pytest.approx(0.7125)
    assert sampled.code_middle(28) == pytest.approx(1.3375)


def test_offset_deck_names_the_cell_and_the_sample():
    deck = sampled.offset_deck("dtcomp_sampled", "* text", "ss", 85, 7)
    assert " dtcomp_sampled\n" in deck and " dtcomp\n" not in deck
    assert ".option seed=7" in deck and "ss_mm" in deck


# ----------------------------------------------------------------------------
# Trip shift
# ----------------------------------------------------------------------------

def test_shift_inside_the_bracket():
    assert sampled.shift(1.2e-3, 1.7e-3) == (pytest.approx(0.5e-3), False)


@pytest.mark.parametrize("behind", [-BRACKET, BRACKET, -2 * BRACKET])
def test_shift_at_the_bracket_is_a_bound(behind):
    value, beyond = sampled.shift(1e-3, behind)
    assert beyond and value == pytest.approx(behind - 1e-3)


@pytest.mark.parametrize("ideal, behind", [(BRACKET, 0.0), (-BRACKET, 0.0), (math.nan, 0.0), (0.0, math.inf)])
def test_shift_without_an_ideal_trip_fails(ideal, behind):
    with pytest.raises(SampledError):
        sampled.shift(ideal, behind)


@pytest.mark.parametrize("first, second", [(("a", 1e-3), ("b", -2e-3)), (("b", -2e-3), ("a", 1e-3))])
def test_worst_shift_in_both_orders(first, second):
    assert sampled.worst_shift(dict([first, second])) == ("b", -2e-3)


def test_worst_shift_of_nothing_fails():
    with pytest.raises(SampledError):
        sampled.worst_shift({})


def test_trip_from_trials():
    lines = ["trial -0.04 -1.8", "trial 0.04 1.8"]
    low, high = -0.04, 0.04
    for _ in range(sampled.SHIFT_STEPS):
        middle = (low + high) / 2
        reading = 1.8 if middle > 1.0e-3 else -1.8
        lines.append(f"trial {middle} {reading}")
        low, high = (low, middle) if reading > 0 else (middle, high)
    assert sampled.trip(lines) == pytest.approx(1.0e-3, abs=sampled.SHIFT_RESOLUTION)


def test_garbled_trial_fails():
    with pytest.raises(SampledError):
        sampled.trip(["trial -0.04 -1.8", "trial 0.04 x"])


# ----------------------------------------------------------------------------
# Offset spread
# ----------------------------------------------------------------------------

def test_spread_by_hand():
    values = [1e-3, -1e-3] * 20
    found = sampled.spread(values)
    sigma = math.sqrt(40 / 39) * 1e-3
    assert found["mean"] == pytest.approx(0, abs=1e-12)
    assert found["sigma"] == pytest.approx(sigma)
    assert found["bound"] == pytest.approx(3 * sigma)


@pytest.mark.parametrize("values", [[0.0] * 39, [0.0] * 39 + [math.nan]])
def test_short_or_garbled_spread_fails(values):
    with pytest.raises(SampledError):
        sampled.spread(values)


# ----------------------------------------------------------------------------
# Charges
# ----------------------------------------------------------------------------

CHARGE_LINES = ["charge open -1e-15 -2e-15", "charge closed 1e-15 2e-15", "supply cycle 5e-13"]


def test_charges_read():
    found = sampled.charges(CHARGE_LINES)
    assert found["closed"] == (1e-15, 2e-15) and found["open"] == (-1e-15, -2e-15)
    assert found["supply"] == 5e-13


@pytest.mark.parametrize("lines", [
    CHARGE_LINES[1:],
    CHARGE_LINES + ["charge open 0 0"],
    ["charge open -1e-15 x"] + CHARGE_LINES[1:],
    CHARGE_LINES[:2] + ["supply cycle 0"],
    CHARGE_LINES[:2],
    [],
])
def test_missing_or_garbled_charges_fail(lines):
    with pytest.raises(SampledError):
        sampled.charges(lines)


# ----------------------------------------------------------------------------
# Hold node
# ----------------------------------------------------------------------------

def settle_lines(up_error, down_held, target=1.3375):
    return [f"settle up {target + up_error} {target}", f"settle down {down_held} 0.7125"]


@pytest.mark.parametrize("error", [LIMIT * 0.99, -LIMIT * 0.99])
def test_up_step_just_inside_meets(error):
    assert sampled.settled(settle_lines(error, 0.9))["up_meets"]


@pytest.mark.parametrize("error", [LIMIT * 1.01, -LIMIT * 1.01])
def test_up_step_just_past_misses(error):
    assert not sampled.settled(settle_lines(error, 0.9))["up_meets"]


def test_down_step_just_below_the_lowest_tap_meets():
    assert sampled.settled(settle_lines(0, LOWEST - LIMIT * 1.01))["down_meets"]


def test_down_step_just_above_misses():
    assert not sampled.settled(settle_lines(0, LOWEST - LIMIT * 0.99))["down_meets"]


@pytest.mark.parametrize("lines", [
    settle_lines(0, 0.9)[:1],
    settle_lines(0, 0.9) + settle_lines(0, 0.9)[:1],
    ["settle up x 1.3375", "settle down 0.9 0.7125"],
    ["settle up nan 1.3375", "settle down 0.9 0.7125"],
])
def test_missing_or_garbled_steps_fail(lines):
    with pytest.raises(SampledError):
        sampled.settled(lines)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value", [sampled.SHIFT_LIMIT * 0.99, -sampled.SHIFT_LIMIT * 0.99])
def test_shift_just_inside_meets(value):
    assert sampled.shift_meets(value, False)


@pytest.mark.parametrize("value", [sampled.SHIFT_LIMIT * 1.01, -sampled.SHIFT_LIMIT * 1.01])
def test_shift_just_past_misses(value):
    assert not sampled.shift_meets(value, False)


def test_shift_beyond_the_bracket_misses():
    assert not sampled.shift_meets(0.0, True)


def test_leak_just_inside_and_just_past():
    assert sampled.leak_meets(sampled.LEAK_LIMIT * 0.99)
    assert not sampled.leak_meets(sampled.LEAK_LIMIT * 1.01)


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

def test_leak_read():
    assert sampled.leak(["drawn = -4e-07", "leak low 4e-07"], "low") == 4e-07


@pytest.mark.parametrize("lines", [[], ["leak low 4e-07", "leak low 4e-07"], ["leak high 4e-07"], ["leak low 0"],
                                   ["leak low -1e-9"], ["leak low x"]])
def test_missing_wrong_or_garbled_leak_fails(lines):
    with pytest.raises(SampledError):
        sampled.leak(lines, "low")


def test_leak_deck_stops_the_clock_in_the_named_state():
    low = sampled.leak_deck("cell", "* text", "ff", 85, "low")
    high = sampled.leak_deck("cell", "* text", "ff", 85, "high")
    assert low.split("pwl(")[1].split(")")[0].endswith("26.1n 0")
    assert high.split("pwl(")[1].split(")")[0].endswith("21.1n 1.8")
    with pytest.raises(SampledError):
        sampled.leak_deck("cell", "* text", "ff", 85, "stopped")

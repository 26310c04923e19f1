# ----------------------------------------------------------------------------
# test_linearity.py  trim code, DNL and settling figures
# ----------------------------------------------------------------------------

import math

import pytest

from mouse_ladder.measure import linearity
from mouse_ladder.measure.linearity import LSB, LinearityError


def ideal(moved=None):
    """T1 to T31 on the ideal transfer function, one moved by moved = (k, volts)."""
    levels = [0.625 + k * LSB for k in range(1, 32)]
    if moved:
        levels[moved[0] - 1] += moved[1]
    return levels


def replica(flip, codes=64):
    return {code: (1.8 if code >= flip else 0.0) for code in range(codes)}


# ----------------------------------------------------------------------------
# Trim code
# ----------------------------------------------------------------------------

def test_search_ends_below_the_flip():
    assert linearity.settled_code(replica(30), 0.9) == 29


def test_search_at_the_ends_of_the_range():
    assert linearity.settled_code(replica(64), 0.9) == 63
    assert linearity.settled_code(replica(0), 0.9) == 0


def test_replica_that_falls_is_refused():
    decisions = {code: (0.0 if code >= 30 else 1.8) for code in range(64)}
    with pytest.raises(LinearityError, match="changes 1 times"):
        linearity.settled_code(decisions, 0.9)


def test_replica_that_flips_twice_is_refused():
    decisions = replica(30)
    decisions[40] = 0.0
    with pytest.raises(LinearityError, match="changes 3 times"):
        linearity.settled_code(decisions, 0.9)


def test_missing_or_garbled_decision_fails():
    decisions = replica(30)
    del decisions[12]
    with pytest.raises(LinearityError, match="code 12"):
        linearity.settled_code(decisions, 0.9)
    decisions = replica(30)
    decisions[5] = math.nan
    with pytest.raises(LinearityError, match="not a number"):
        linearity.settled_code(decisions, 0.9)


# ----------------------------------------------------------------------------
# Steps and movement
# ----------------------------------------------------------------------------

def test_steps_by_hand():
    levels = [0.95 + 0.00619 * code for code in range(64)]
    assert linearity.steps(levels) == pytest.approx([0.00619] * 63)


def test_step_that_does_not_rise_fails():
    levels = [0.95 + 0.00619 * code for code in range(64)]
    levels[20] = levels[19]
    with pytest.raises(LinearityError, match="from code 19 to 20"):
        linearity.steps(levels)


def test_steps_refuse_a_short_or_garbled_list():
    with pytest.raises(LinearityError, match="63 B values"):
        linearity.steps([0.95 + 0.006 * code for code in range(63)])
    with pytest.raises(LinearityError, match="not a number"):
        linearity.steps([0.95] * 10 + ["x"] + [1.0] * 53)


def test_largest_in_both_orders():
    assert linearity.largest([0.0061, 0.0064, 0.0062]) == (1, 0.0064)
    assert linearity.largest([0.0064, 0.0061, 0.0062]) == (0, 0.0064)
    assert linearity.largest([0.0062, 0.0061, 0.0064]) == (2, 0.0064)


def test_largest_of_nothing_fails():
    with pytest.raises(LinearityError):
        linearity.largest([])


def test_movement():
    assert linearity.movement([1.4, 1.4021, 1.3995]) == pytest.approx(0.0026)
    with pytest.raises(LinearityError):
        linearity.movement([])
    with pytest.raises(LinearityError):
        linearity.movement([1.4, None])


# ----------------------------------------------------------------------------
# DNL
# ----------------------------------------------------------------------------

def test_ideal_transfer_has_no_dnl():
    assert max(abs(value) for value in linearity.dnl(ideal())) < 1e-9


def test_dnl_by_hand():
    # T22 raised by 10 mV widens code 21 by 0.4 LSB and narrows code 22 as much
    values = linearity.dnl(ideal((22, 0.010)))
    assert values[20] == pytest.approx(0.4)
    assert values[21] == pytest.approx(-0.4)


def test_code_just_past_the_aim_is_a_miss():
    past = linearity.dnl(ideal((22, 0.876 * LSB)))
    within = linearity.dnl(ideal((22, 0.874 * LSB)))
    assert linearity.dnl_misses(past) == [(21, pytest.approx(0.876)), (22, pytest.approx(-0.876))]
    assert linearity.dnl_misses(within) == []


def test_worst_dnl_in_both_orders():
    assert linearity.worst_dnl([0.1, -0.6, 0.5]) == (2, -0.6)
    assert linearity.worst_dnl([0.5, -0.6, 0.1]) == (2, -0.6)
    assert linearity.worst_dnl([-0.6, 0.5, 0.1]) == (1, -0.6)
    assert linearity.worst_dnl([0.3, 0.7, -0.2]) == (2, 0.7)


def test_inl_by_hand():
    values = linearity.inl(ideal((21, -0.050)))
    assert values[20] == pytest.approx(-2.0)
    assert max(abs(value) for index, value in enumerate(values) if index != 20) < 1e-9


def test_worst_inl_in_both_orders():
    assert linearity.worst_inl([0.2, -1.5, 1.4]) == (2, -1.5)
    assert linearity.worst_inl([1.4, -1.5, 0.2]) == (2, -1.5)
    assert linearity.worst_inl([-1.5, 1.6, 0.2]) == (2, 1.6)


def test_inl_refuses_a_short_or_garbled_list():
    with pytest.raises(LinearityError, match="29 transitions"):
        linearity.inl(ideal()[:29])
    with pytest.raises(LinearityError):
        linearity.worst_inl([0.1, "x"])


def test_transitions_join_gates_taps_and_a():
    levels = ideal()
    joined = linearity.transitions(levels[:21], levels[21:30], levels[30])
    assert joined == levels


def test_transitions_refuse_a_missing_level():
    levels = ideal()
    with pytest.raises(LinearityError, match="20 gate levels"):
        linearity.transitions(levels[:20], levels[21:30], levels[30])
    with pytest.raises(LinearityError, match="8 ladder taps"):
        linearity.transitions(levels[:21], levels[21:29], levels[30])
    with pytest.raises(LinearityError, match="T31"):
        linearity.transitions(levels[:21], levels[21:30], "1.4")


def test_dnl_refuses_a_short_or_garbled_list():
    with pytest.raises(LinearityError, match="30 transitions"):
        linearity.dnl(ideal()[:30])
    levels = ideal()
    levels[3] = math.inf
    with pytest.raises(LinearityError, match="T4"):
        linearity.dnl(levels)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def exponential(tau, final=1.4, start=1e-9, stop=60e-9, step=10e-12):
    times = [index * step for index in range(int(round(stop / step)) + 1)]
    values = [0.0 if time < start else final * (1 - math.exp(-(time - start) / tau)) for time in times]
    return times, values


def test_settle_of_one_pole_by_hand():
    # 1.4 V from 0 V to within 12.5 mV takes tau ln(112)
    times, values = exponential(1.5e-9)
    expected = 1.5e-9 * math.log(1.4 / 0.0125)
    assert linearity.settle_time(times, values, 1.4, 1e-9) == pytest.approx(expected, abs=20e-12)


def test_settle_just_past_the_aim_is_late():
    tau_at_aim = linearity.SETTLE_AIM / math.log(1.4 / 0.0125)
    late = linearity.settle_time(*exponential(tau_at_aim * 1.01), 1.4, 1e-9)
    early = linearity.settle_time(*exponential(tau_at_aim * 0.99), 1.4, 1e-9)
    assert linearity.late({"b": late, "a": early}) == [("b", late)]


def test_wave_that_leaves_the_band_again_counts_from_its_last_exit():
    times, values = exponential(1e-9)
    values = [value + (0.02 if 20e-9 <= time < 21e-9 else 0.0) for time, value in zip(times, values)]
    assert linearity.settle_time(times, values, 1.4, 1e-9) == pytest.approx(20e-9 - 10e-12, abs=20e-12)


def test_wave_that_has_not_settled_fails():
    times, values = exponential(20e-9)
    with pytest.raises(LinearityError, match="still"):
        linearity.settle_time(times, values, 1.4, 1e-9)


def test_garbled_waves_fail():
    times, values = exponential(1e-9)
    with pytest.raises(LinearityError, match="times for"):
        linearity.settle_time(times[:-1], values, 1.4, 1e-9)
    with pytest.raises(LinearityError, match="backwards"):
        linearity.settle_time(times[:5] + [times[3]] + times[6:], values, 1.4, 1e-9)
    with pytest.raises(LinearityError, match="not a number"):
        linearity.settle_time(times, values[:10] + [math.nan] + values[11:], 1.4, 1e-9)
    with pytest.raises(LinearityError, match="final value"):
        linearity.settle_time(times, values, None, 1e-9)


def test_slowest_in_both_orders():
    assert linearity.slowest({"b": 7.7e-9, "t22": 7.9e-9, "a": 7.5e-9}) == ("t22", 7.9e-9)
    assert linearity.slowest({"a": 7.5e-9, "t22": 7.9e-9, "b": 7.7e-9}) == ("t22", 7.9e-9)
    assert linearity.slowest({"t22": 7.9e-9, "b": 7.7e-9}) == ("t22", 7.9e-9)


def test_slowest_refuses_nothing_or_garbled():
    with pytest.raises(LinearityError):
        linearity.slowest({})
    with pytest.raises(LinearityError):
        linearity.slowest({"b": "slow"})

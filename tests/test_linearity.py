# ----------------------------------------------------------------------------
# test_linearity.py  trim code, codes, DNL, INL and settling figures
# ----------------------------------------------------------------------------

import math
import random

import numpy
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
    with pytest.raises(LinearityError, match="LSB"):
        linearity.dnl(ideal(), lsb=0.0)


# ----------------------------------------------------------------------------
# Code widths from the encoder
# ----------------------------------------------------------------------------

def difference_dnl(levels, lsb=LSB):
    """DNL as the difference of neighbouring levels, right only for levels in order."""
    return [(levels[code] - levels[code - 1]) / lsb - 1 for code in range(1, 31)]


def test_levels_in_order_give_the_difference_formula_exactly():
    generator = random.Random(16)
    cases = [ideal(), ideal((22, 0.010)), ideal((7, -0.020))]
    for _ in range(20):
        cases.append(sorted(0.625 + LSB * (k + generator.uniform(-0.45, 0.45)) for k in range(1, 32)))
    tied = ideal()
    tied[12] = tied[11]
    cases.append(tied)
    for levels in cases:
        assert linearity.dnl(levels) == difference_dnl(levels)


def test_swap_of_neighbours_by_hand():
    # T21 at 1.175 V and T22 at 1.150 V. From 1.150 V the word has T22 set and
    # T21 clear, a bubble that the vote fills, so code 21 runs from 1.150 to
    # 1.175 V. Codes 20, 21 and 22 are each 25 mV wide, where the difference
    # formula gives 50, -25 and 50 mV.
    levels = ideal()
    levels[20], levels[21] = levels[21], levels[20]
    widths = linearity.code_widths(levels)
    assert widths[20:23] == pytest.approx([0.025, 0.025, 0.025], abs=1e-12)
    assert linearity.dnl(levels)[19:22] == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)
    assert difference_dnl(levels)[19:22] == pytest.approx([1.0, -2.0, 1.0])


def test_level_below_its_lower_neighbour_by_hand():
    # T21 at 1.110 V, under T20 at 1.125 V. Code 19 runs from T19 at 1.100 V
    # to 1.110 V. From there T21 is set with T20 clear, and the vote reads
    # code 20 up to T20. Code 21 then runs from 1.125 V to T22 at 1.175 V.
    # Widths 10, 15 and 50 mV, DNL -0.6, -0.4 and +1.0.
    levels = ideal()
    levels[20] = 1.110
    assert linearity.code_widths(levels)[19:22] == pytest.approx([0.010, 0.015, 0.050], abs=1e-12)
    assert linearity.dnl(levels)[18:21] == pytest.approx([-0.6, -0.4, 1.0], abs=1e-9)


def test_widths_cover_the_span_of_the_levels():
    levels = ideal()
    levels[4], levels[9], levels[25] = 0.95, 0.70, 1.12
    widths = linearity.code_widths(levels)
    assert len(widths) == 32
    assert min(widths) >= 0.0
    assert sum(widths) == pytest.approx(max(levels) - min(levels), abs=1e-12)


def test_code_that_the_encoder_never_gives_by_hand():
    # T20 at 1.180 V, between T22 and T23. Below 1.150 V the word reads code
    # 19, from T21 the vote fills T20 and reads code 20, and from T22 it reads
    # code 22, so code 21 is never given.
    levels = ideal()
    levels[19] = 1.180
    assert linearity.missing_codes(levels) == (1, [21])
    assert linearity.dnl(levels)[18:22] == pytest.approx([1.0, 0.0, -1.0, 0.0], abs=1e-9)


# ----------------------------------------------------------------------------
# Missing codes
# ----------------------------------------------------------------------------

def test_ideal_transfer_misses_no_code():
    assert linearity.missing_codes(ideal()) == (0, [])


def test_code_0_just_past_the_bottom_of_the_range():
    at = ideal()
    at[0] = 0.625
    within = ideal()
    within[0] = 0.625 + 1e-6
    assert linearity.missing_codes(at) == (1, [0])
    assert linearity.missing_codes(within) == (0, [])


def test_code_31_just_past_the_top_of_the_range():
    at = ideal()
    at[30] = 1.425
    within = ideal()
    within[30] = 1.425 - 1e-6
    assert linearity.missing_codes(at) == (1, [31])
    assert linearity.missing_codes(within) == (0, [])


def test_levels_beyond_the_range_miss_every_code_outside_it():
    levels = ideal()
    levels[0], levels[1] = 0.600, 0.620
    levels[29], levels[30] = 1.430, 1.440
    assert linearity.missing_codes(levels) == (4, [0, 1, 30, 31])


def test_missing_codes_refuse_an_empty_range():
    with pytest.raises(LinearityError, match="empty"):
        linearity.missing_codes(ideal(), bottom=1.425, top=0.625)


# ----------------------------------------------------------------------------
# INL
# ----------------------------------------------------------------------------

def level_inl(levels, lsb=LSB):
    """Absolute INL of the levels in index order, right only for levels in order."""
    return [(value - (0.625 + k * lsb)) / lsb for k, value in enumerate(levels, 1)]


def test_levels_in_order_are_their_own_transitions():
    generator = random.Random(31)
    cases = [ideal(), ideal((16, 0.010)), ideal((31, 0.030))]
    for _ in range(20):
        cases.append(sorted(0.625 + LSB * (k + generator.uniform(-0.45, 0.45)) for k in range(1, 32)))
    for levels in cases:
        assert linearity.density_transitions(levels) == pytest.approx(levels, abs=1e-12)
        assert linearity.inl_absolute(levels) == pytest.approx(level_inl(levels), abs=1e-9)


def test_swap_of_neighbours_reads_no_inl():
    levels = ideal()
    levels[20], levels[21] = levels[21], levels[20]
    assert linearity.density_transitions(levels) == pytest.approx(ideal(), abs=1e-12)
    assert max(abs(value) for value in linearity.inl_absolute(levels)) < 1e-9
    assert max(abs(value) for value in linearity.inl_endpoint(levels)) < 1e-9
    assert level_inl(levels)[20:22] == pytest.approx([1.0, -1.0])


def test_swap_anywhere_reads_as_the_sorted_levels():
    generator = random.Random(21)
    for k in range(1, 31):
        ordered = sorted(0.625 + LSB * (index + generator.uniform(-0.4, 0.4)) for index in range(1, 32))
        swapped = list(ordered)
        swapped[k - 1], swapped[k] = swapped[k], swapped[k - 1]
        assert linearity.density_transitions(swapped) == pytest.approx(ordered, abs=1e-12)
        assert linearity.inl_absolute(swapped) == pytest.approx(linearity.inl_absolute(ordered), abs=1e-9)
        assert linearity.inl_endpoint(swapped) == pytest.approx(linearity.inl_endpoint(ordered), abs=1e-9)
        assert level_inl(swapped)[k - 1] != pytest.approx(level_inl(ordered)[k - 1], abs=1e-3)


def test_lowest_level_in_either_place():
    # T5 at 0.600 V, under T1. Alone it is a bubble that the vote clears, so
    # code 0 runs on to T1 at 0.650 V. From T3 at 0.700 V the vote fills T4
    # and reads code 4, code 3 gets nothing, and T4 and T5 sit 1 LSB low.
    first, second = ideal(), ideal()
    second[0], second[1] = second[1], second[0]
    assert linearity.density_transitions(first)[0] == pytest.approx(0.650)
    assert linearity.density_transitions(second)[0] == pytest.approx(0.650)
    levels = ideal()
    levels[4] = 0.600
    assert linearity.code_widths(levels)[0] == pytest.approx(0.050)
    assert linearity.density_transitions(levels)[:6] == pytest.approx([0.650, 0.675, 0.700, 0.700, 0.725, 0.775])
    assert linearity.inl_absolute(levels)[2:6] == pytest.approx([0.0, -1.0, -1.0, 0.0], abs=1e-9)


def test_shifted_levels_by_hand():
    levels = [value + 0.2 * LSB for value in ideal()]
    assert linearity.inl_absolute(levels) == pytest.approx([0.2] * 31)
    assert linearity.inl_endpoint(levels) == pytest.approx([0.0] * 31, abs=1e-9)


def test_t1_raised_by_hand():
    levels = ideal((1, 0.3 * LSB))
    absolute = linearity.inl_absolute(levels)
    endpoint = linearity.inl_endpoint(levels)
    assert absolute == pytest.approx([0.3] + [0.0] * 30, abs=1e-9)
    assert endpoint == pytest.approx([0.0] + [(0.3 * (k - 1) / 30 - 0.3) / (1 - 0.3 / 30) for k in range(2, 32)],
                                     abs=1e-9)
    assert linearity.worst_inl(endpoint) == (2, pytest.approx((0.3 / 30 - 0.3) / (1 - 0.3 / 30)))
    assert linearity.worst_inl(absolute) == (1, pytest.approx(0.3))


def test_absolute_inl_by_hand():
    # T21 lowered by 50 mV onto T19 at 1.100 V. From there the vote fills the
    # clear T20 and reads code 20 up to 1.125 V, then code 21 up to T22, so
    # code 19 gets nothing and the encoder's T20 and T21 each sit 1 LSB low.
    values = linearity.inl_absolute(ideal((21, -0.050)))
    assert values[19:21] == pytest.approx([-1.0, -1.0])
    assert max(abs(value) for index, value in enumerate(values) if index not in (19, 20)) < 1e-9
    assert linearity.worst_inl(values) == (20, pytest.approx(-1.0))
    assert level_inl(ideal((21, -0.050)))[20] == pytest.approx(-2.0)


def test_endpoint_inl_by_hand():
    # T1 at 0.650 V, T31 raised from 1.400 to 1.430 V, the rest on the 25 mV
    # grid. The line through T1 and T31 steps by 0.780/30 = 26 mV, so Tk lies
    # (k - 1) mV under it, -(k - 1)/26 LSB of the line: T16 -0.577, T30
    # -1.115. Against 0.625 V + k x 25 mV only T31 is off, by +1.2 LSB.
    levels = ideal((31, 0.030))
    endpoint = linearity.inl_endpoint(levels)
    absolute = linearity.inl_absolute(levels)
    assert endpoint[0] == pytest.approx(0.0, abs=1e-9)
    assert endpoint[15] == pytest.approx(-15 / 26, abs=1e-6)
    assert endpoint[29] == pytest.approx(-29 / 26, abs=1e-6)
    assert endpoint[30] == pytest.approx(0.0, abs=1e-9)
    assert linearity.worst_inl(endpoint) == (30, pytest.approx(-1.1154, abs=1e-4))
    assert absolute[30] == pytest.approx(1.2)
    assert linearity.worst_inl(absolute) == (31, pytest.approx(1.2))


def test_endpoint_inl_ignores_offset_and_gain():
    levels = [0.700 + 0.027 * k for k in range(1, 32)]
    assert max(abs(value) for value in linearity.inl_endpoint(levels)) < 1e-9
    assert linearity.worst_inl(linearity.inl_absolute(levels)) == (31, pytest.approx((0.700 + 0.027 * 31 - 1.400) / LSB))


def test_one_level_moved_reads_alike_both_ways():
    levels = ideal((16, 0.010))
    assert linearity.inl_endpoint(levels)[15] == pytest.approx(0.4)
    assert linearity.inl_absolute(levels)[15] == pytest.approx(0.4)


def test_endpoint_inl_refuses_a_flat_line():
    flat = [1.0] * 31
    rising = [1.0] * 30 + [1.0 + 1e-6]
    assert linearity.density_transitions(flat) == flat
    with pytest.raises(LinearityError, match="not above T1"):
        linearity.inl_endpoint(flat)
    endpoint = linearity.inl_endpoint(rising)
    assert endpoint == pytest.approx([-(k - 1.0) for k in range(1, 31)] + [0.0], abs=1e-6)
    assert linearity.worst_inl(endpoint) == (30, pytest.approx(-29.0, abs=1e-6))


def test_t31_dropped_onto_t1_reads_the_codes_that_are_left():
    # T31 at T1, 0.650 V. Code 29 is never given and code 30 takes the span
    # from T29 at 1.350 V to T30 at 1.375 V, so the encoder's T30 and T31
    # sit 1 LSB low and its line through T1 and T31 still rises.
    levels = ideal()
    levels[30] = levels[0]
    step = (1.375 - 0.650) / 30
    expected = [(k - 1) * (LSB - step) / step for k in range(1, 30)] + [(28 * LSB - 29 * step) / step, 0.0]
    assert linearity.missing_codes(levels) == (1, [29])
    assert linearity.density_transitions(levels)[28:] == pytest.approx([1.350, 1.350, 1.375])
    assert linearity.inl_endpoint(levels) == pytest.approx(expected, abs=1e-9)
    assert linearity.worst_inl(linearity.inl_endpoint(levels)) == (29, pytest.approx(28 / 29))
    assert linearity.worst_inl(linearity.inl_absolute(levels)) == (30, pytest.approx(-1.0))


def test_worst_inl_in_both_orders():
    assert linearity.worst_inl([0.2, -1.5, 1.4]) == (2, -1.5)
    assert linearity.worst_inl([1.4, -1.5, 0.2]) == (2, -1.5)
    assert linearity.worst_inl([-1.5, 1.6, 0.2]) == (2, 1.6)
    assert linearity.worst_inl([1.6, -1.5, 0.2]) == (1, 1.6)


def test_inl_refuses_a_short_or_garbled_list():
    for inl in (linearity.inl_absolute, linearity.inl_endpoint, linearity.density_transitions):
        with pytest.raises(LinearityError, match="29 transitions"):
            inl(ideal()[:29])
        with pytest.raises(LinearityError, match="T3"):
            inl(ideal()[:2] + [math.nan] + ideal()[3:])
    with pytest.raises(LinearityError):
        linearity.worst_inl([0.1, "x"])


# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

def test_numpy_levels_are_numbers():
    single = numpy.array(ideal(), dtype=numpy.float32)
    assert max(abs(value) for value in linearity.dnl(single)) < 1e-4
    assert max(abs(value) for value in linearity.dnl([numpy.float64(value) for value in ideal()])) < 1e-9
    assert linearity.missing_codes(single) == (0, [])
    assert linearity.worst_inl(linearity.inl_endpoint(single))[1] == pytest.approx(0.0, abs=1e-4)
    assert linearity.transitions(single[:21], list(single[21:30]), single[30]) == [float(value) for value in single]
    assert linearity.movement([numpy.int16(3), numpy.int64(1), numpy.float32(2.5)]) == 2.0
    assert linearity.largest(numpy.array([1, 4, 2], dtype=numpy.int32)) == (1, 4.0)
    assert linearity.worst_dnl(numpy.array([0.1, -0.6, 0.5])) == (2, -0.6)
    assert linearity.settled_code({code: numpy.float32(1.8 if code >= 30 else 0.0) for code in range(64)},
                                  numpy.float32(0.9)) == 29


def test_missing_lists_fail():
    calls = [lambda: linearity.dnl(None), lambda: linearity.code_widths(None),
             lambda: linearity.missing_codes(None), lambda: linearity.inl_absolute(None),
             lambda: linearity.inl_endpoint(None), lambda: linearity.density_transitions(None),
             lambda: linearity.worst_inl(None),
             lambda: linearity.worst_dnl(None), lambda: linearity.dnl_misses(None),
             lambda: linearity.transitions(None, ideal()[21:30], 1.4),
             lambda: linearity.transitions(ideal()[:21], None, 1.4),
             lambda: linearity.transitions(ideal()[:21], ideal()[21:30], None),
             lambda: linearity.steps(None), lambda: linearity.largest(None), lambda: linearity.movement(None),
             lambda: linearity.settled_code(None, 0.9), lambda: linearity.settled_code(replica(30), None),
             lambda: linearity.settle_time(None, [1.0, 1.0], 1.0, 0.0),
             lambda: linearity.settle_time([0.0, 1e-9], None, 1.0, 0.0),
             lambda: linearity.settle_time([0.0, 1e-9], [1.0, 1.0], 1.0, None),
             lambda: linearity.slowest(None), lambda: linearity.late(None)]
    for call in calls:
        with pytest.raises(LinearityError):
            call()


@pytest.mark.parametrize("garbled", ["1.175", math.nan, math.inf, -math.inf, True, numpy.bool_(True), None,
                                     [1.175], 1 + 2j])
def test_garbled_level_fails(garbled):
    levels = ideal()
    levels[21] = garbled
    for figure in (linearity.dnl, linearity.code_widths, linearity.missing_codes, linearity.inl_absolute,
                   linearity.inl_endpoint, linearity.density_transitions):
        with pytest.raises(LinearityError, match="T22"):
            figure(levels)


def test_garbled_list_fails():
    for levels in ("0.65 0.675", b"0.65", {k: value for k, value in enumerate(ideal(), 1)}, 0.65,
                   ideal() + [1.425], ideal()[:-1]):
        for figure in (linearity.dnl, linearity.code_widths, linearity.missing_codes, linearity.inl_absolute,
                       linearity.inl_endpoint, linearity.density_transitions):
            with pytest.raises(LinearityError):
                figure(levels)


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

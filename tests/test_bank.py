# ----------------------------------------------------------------------------
# test_bank.py  gate-bank study figures
# ----------------------------------------------------------------------------

import math
import random

import pytest

from mouse_ladder.studies import bank, seam
from mouse_ladder.studies.bank import BankError, Case, Shape
from mouse_ladder.studies.seam import Point
from mouse_ladder.studies.study import Sizing

LSB  = 0.025
NAND = Sizing("nand2", 1.0, 1.0, 0.5, 0.5, True)
NOR  = Sizing("nor2", 1.0, 1.0, 0.5, 0.5, True)


def ideal(shift=None, cases=bank.CASES):
    """{case: level} of T1 to T21 on the transfer function, one moved by shift = (k, volts)."""
    values = []
    for k in range(1, 22):
        level = seam.transition(k) + (shift[1] if shift and shift[0] == k else 0.0)
        values.append({case: level for case in cases})
    return values


def nominal_levels():
    return [seam.transition(k) for k in range(1, 22)]


# ----------------------------------------------------------------------------
# Cases and shapes
# ----------------------------------------------------------------------------

def test_cases_are_nine_points_and_four_crossings():
    assert len(bank.NINE) == 9 and not any(case.crossing for case in bank.NINE)
    assert len(bank.CROSSINGS) == 4 and all(case.crossing for case in bank.CROSSINGS)
    assert bank.NOMINAL == Case(Point("tt", 27))


def test_scale_multiplies_both_sizes():
    scaled = bank.scale(Sizing("nand2", 1.0, 2.0, 0.5, 0.35, True), 2.0)
    assert (scaled.wn, scaled.wp, scaled.ln, scaled.lp, scaled.lvt) == (2.0, 4.0, 1.0, 0.7, True)


def test_shape_start_takes_the_base_width():
    start = Shape("nor3", 1.0, 2.0).start()
    assert (start.kind, start.wn, start.wp, start.ln, start.lp, start.lvt) == ("nor3", 1.0, 1.0, 1.0, 2.0, True)


# ----------------------------------------------------------------------------
# Neighbours
# ----------------------------------------------------------------------------

def test_ideal_bank_parts_by_nothing():
    assert bank.score(ideal()) == pytest.approx(0.0, abs=1e-9)
    assert bank.misses(ideal()) == []


def test_point_aim_just_past_fails():
    assert bank.misses(ideal((12, 0.399 * LSB))) == []
    found = bank.misses(ideal((12, 0.401 * LSB)))
    assert {k for k, _, _ in found} == {11, 12}
    assert all(case in bank.NINE for _, case, _ in found)


def test_crossing_aim_is_half_an_lsb():
    values = ideal()
    crossing = bank.CROSSINGS[0]
    values[11][crossing] += 0.45 * LSB
    assert bank.misses(values) == []
    values[11][crossing] += 0.06 * LSB
    assert {(k, case) for k, case, _ in bank.misses(values)} == {(11, crossing), (12, crossing)}


@pytest.mark.parametrize("first, second, expected", [(0.3, 0.2, 3), (0.2, 0.3, 8)])
def test_worst_parting_in_both_orders(first, second, expected):
    values = ideal()
    for case in bank.NINE:
        values[3][case] += first * LSB
        values[8][case] += second * LSB
    k, _, difference = bank.worst_parting(values, crossing=False)
    assert k == expected and abs(difference) == pytest.approx(max(first, second))


def test_score_is_against_each_aim():
    values = ideal()
    values[4][bank.CROSSINGS[1]] += 0.25 * LSB
    assert bank.score(values) == pytest.approx(0.5)
    values[4][bank.NINE[0]] += 0.3 * LSB
    assert bank.score(values) == pytest.approx(0.75)


def test_missing_case_fails():
    values = ideal()
    del values[6][bank.NINE[2]]
    with pytest.raises(BankError, match="no level of T6 or T7"):
        bank.partings(values)


# ----------------------------------------------------------------------------
# Control gate (design review, R5)
# ----------------------------------------------------------------------------

def test_control_margins_by_hand():
    margins = bank.control_margins(nominal_levels(), 0.8875)
    assert margins["above_t9"] == pytest.approx(1.5)
    assert margins["below_t12"] == pytest.approx(1.5)
    assert margins["to_t10"] == pytest.approx(0.5)
    assert margins["to_t11"] == pytest.approx(0.5)


@pytest.mark.parametrize("control, inside", [(0.853126, True), (0.853124, False),
                                             (0.921874, True), (0.921876, False)])
def test_control_window_edges(control, inside):
    assert bank.in_window(control) is inside
    assert bank.control_inside(bank.control_margins(nominal_levels(), control)) is inside


def test_control_window_follows_the_measured_levels():
    levels = nominal_levels()
    levels[8] += 0.010
    assert not bank.control_inside(bank.control_margins(levels, 0.862))
    assert bank.control_inside(bank.control_margins(levels, 0.864))


@pytest.mark.parametrize("damage", [None, float("nan"), "0.88", True])
def test_garbled_control_fails(damage):
    with pytest.raises(BankError):
        bank.control_margins(nominal_levels(), damage)


def test_short_bank_fails():
    with pytest.raises(BankError, match="20 gate levels"):
        bank.control_margins(nominal_levels()[:20], 0.8875)


# ----------------------------------------------------------------------------
# Matching
# ----------------------------------------------------------------------------

def test_sigma_by_hand():
    assert bank.sigma([0.001, 0.003]) == pytest.approx(math.sqrt(2) * 0.001)


@pytest.mark.parametrize("samples", [[0.7], [0.7, float("nan")], [0.7, None]])
def test_sigma_of_too_few_or_garbled_fails(samples):
    with pytest.raises(BankError):
        bank.sigma(samples)


@pytest.mark.parametrize("sigmas", [[0.008, 0.004], [0.004, 0.008]])
def test_scale_factor_takes_the_worst_in_both_orders(sigmas):
    assert bank.scale_factor(sigmas) == pytest.approx(2.0)


def test_scale_factor_never_shrinks():
    assert bank.scale_factor([0.002, 0.003]) == 1.0
    with pytest.raises(BankError):
        bank.scale_factor([])


def test_part_of_each_gate():
    choice = bank.Choice("test", [NOR] * 10 + [NAND] * 11, 0.0, (), (1, 8, 1, 11))
    assert [choice.part(f"tgcomp_{k}") for k in (1, 2, 9, 10, 11, 21)] == [0, 1, 1, 2, 3, 3]
    assert choice.part("ctlgate") is None


# ----------------------------------------------------------------------------
# Runs read
# ----------------------------------------------------------------------------

def test_read_in_order():
    assert bank.read("noise\nlevel_c2 = 1.0e-1\nlevel_c1 = 0.2\n", "level", ["c1", "c2"]) == {"c1": 0.2, "c2": 0.1}


@pytest.mark.parametrize("text", ["level_c1 = 0.2\n", "level_c1 = 0.2\nlevel_c2 = failed\n", ""])
def test_read_missing_or_garbled_fails(text):
    with pytest.raises(BankError):
        bank.read(text, "level", ["c1", "c2"])


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def wave(rise_at, fall_at, vdd=1.8):
    """Output low, high from rise_at after the first step, low from fall_at after the third."""
    times = [index * 0.1e-9 for index in range(int((bank.STEP_AT + 3 * bank.STEP_GAP) / 0.1e-9) + 1)]
    first, third = bank.STEP_AT, bank.STEP_AT + 2 * bank.STEP_GAP
    values = []
    for time in times:
        high = first + rise_at <= time < third + fall_at
        values.append(vdd if high else 0.0)
    return times, values


@pytest.mark.parametrize("rise, fall", [(3e-9, 1e-9), (1e-9, 3e-9)])
def test_settle_times_in_both_senses(rise, fall):
    found = bank.settle_times(*wave(rise, fall))
    assert found["rising"] == pytest.approx(rise, abs=0.11e-9)
    assert found["falling"] == pytest.approx(fall, abs=0.11e-9)


def test_settle_on_the_wrong_side_fails():
    times, values = wave(1e-9, 1e-9)
    values = [1.8 - value for value in values]
    with pytest.raises(BankError, match="wrong side"):
        bank.settle_times(times, values)


def test_settle_deck_steps_half_an_lsb_past_the_level():
    named = [(f"tgcomp_{k}", NOR if k <= 10 else NAND) for k in range(1, 22)] + [("ctlgate", NAND)]
    text = bank.settle_deck(named, "tgcomp_5", 0.75)
    assert "0.76250" in text and "0.73750" in text and "1.42500" in text
    assert ".temp 85" in text and " ss" in text.splitlines()[1]


def test_bank_is_wired_to_the_control_gate():
    named = [(f"tgcomp_{k}", NOR if k <= 10 else NAND) for k in range(1, 22)] + [("ctlgate", NAND)]
    lines = bank.bank_lines(named)
    standby = [line for line in lines if " t_ctl " in f" {line} " and "STBY" in line.split()[0]]
    assert len(standby) == 2 * 21
    assert any(line.startswith("Xctl_MBP ctl_boost ") for line in lines)
    assert any(line.startswith("Xdrive2_MN t_ctl t_ctl_1 ") for line in lines)


def test_threshold_taken_at_half_the_supply():
    text = bank.threshold_deck([NOR, NAND], bank.NOMINAL)
    assert "meas dc vgth_c0 when v(out_c0)=0.9 fall=1" in text
    assert "meas dc vgth_c1 when v(out_c1)=0.9 fall=1" in text


def test_shortfall_takes_the_worse_aim():
    assert bank.shortfall(1.1, 4e-9) == pytest.approx(1.1)
    assert bank.shortfall(0.9, 6e-9) == pytest.approx(1.2)


# ----------------------------------------------------------------------------
# DNL yield
# ----------------------------------------------------------------------------

class Still:
    """A generator that draws nothing."""

    def gauss(self, mean, sigma):
        return mean

    def uniform(self, low, high):
        return (low + high) / 2


def test_converter_without_spread_is_the_transfer_function():
    transitions = bank.converter(nominal_levels(), [0.004] * 21, 1.15, 0.004, 1.8, "tt", Still())
    assert transitions == pytest.approx([seam.transition(k) for k in range(1, 32)])
    assert bank.good(transitions)


@pytest.mark.parametrize("down, passes", [(0.399, True), (0.401, False)])
def test_good_just_past_one_lsb_fails(down, passes):
    # T16 up by 0.6 LSB and T15 down: code 15 is 2 LSB wide less 0.001
    transitions = [seam.transition(k) for k in range(1, 32)]
    transitions[15] += 0.6 * LSB
    transitions[14] -= down * LSB
    assert bank.good(transitions) is passes


def test_good_refuses_a_missing_code():
    transitions = [seam.transition(k) for k in range(1, 32)]
    transitions[30] = 1.43
    assert not bank.good(transitions)


def test_yield_by_hand():
    # T7 with a sigma of 10 LSB passes only when it lands within 1 LSB of
    # its place, 8 % of draws
    case = bank.NOMINAL
    levels = {f"tgcomp_{k}": seam.transition(k) for k in range(1, 22)}
    quiet = {name: 1e-9 for name in levels}
    assert bank.dnl_yield(levels, quiet, case, count=20) == 1.0
    noisy = dict(quiet, tgcomp_7=10 * LSB)
    assert 0.02 <= bank.dnl_yield(levels, noisy, case, count=400) <= 0.15


# ----------------------------------------------------------------------------
# Square law
# ----------------------------------------------------------------------------

def test_nand_level_by_hand():
    # Equal betas, two inputs: the stack of three nfets is beta/3 and the two
    # pfets 2 beta, so the ratio is sqrt(6) and the level sits high
    level = bank.nand_level(0.5, 1e-4, 0.4, 1e-4, 2)
    ratio = math.sqrt(6)
    assert level == pytest.approx((0.5 + ratio * 1.4) / (1 + ratio))
    assert bank.nand_level(0.5, 1e-4, 0.4, 4e-4, 2) > level


# ----------------------------------------------------------------------------
# Figures against hand values, by simulation
# ----------------------------------------------------------------------------

def test_capacitance_reads_a_known_capacitor(monkeypatch):
    monkeypatch.setattr(bank, "bank_lines", lambda named: ["C1 vin 0 1.5p"])
    found = bank.capacitances([], at=(1.025,), jobs=1)
    assert found[1.025] == pytest.approx(1.5e-12, rel=0.01)


def test_power_reads_a_known_load(monkeypatch):
    # 18 kOhm on the supply and 10 kOhm from VIN to ground: 180 uW from VDD
    # at any input, and the replica's 4 kOhm from its own source draws nothing
    # from VDD
    monkeypatch.setattr(bank, "bank_lines", lambda named: ["R1 vdd 0 18k", "R2 vin 0 10k"])
    monkeypatch.setattr(bank.seam, "comparator_lines", lambda *args, **kwargs: ["R3 vb 0 4k"])
    found = bank.power([("tgcomp_21", NAND)], 1.15)
    assert found["mean"] == pytest.approx(1.8 ** 2 / 18e3, rel=0.01)
    assert found["most"] == pytest.approx(1.8 ** 2 / 18e3, rel=0.01)


# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------

def _part(shape, names, shift, table):
    """Sizings of shape at the named levels, each level on T(k) plus shift at every case."""
    found = []
    for name in names:
        sizing = Sizing(shape.kind, 1.0, 1.0 + seam.gate_index(name) / 100, shape.ln, shape.lp, shape.lvt)
        table[sizing.name] = {case: seam.transition(seam.gate_index(name)) + shift(name, case)
                              for case in bank.CASES}
        found.append(sizing)
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_choices_best_first_in_both_orders(order):
    table = {}
    good, poor = Shape("nor2", 1.0, 1.0), Shape("nor3", 1.0, 1.0)
    low = [f"tgcomp_{k}" for k in range(1, 11)]
    high = [f"tgcomp_{k}" for k in range(11, 22)]
    tilt = lambda name, case: 0.002 * (10 - seam.gate_index(name)) if case == bank.NINE[0] else 0.0
    parts = [[(good, _part(good, low, lambda name, case: 0.0, table)), (poor, _part(poor, low, tilt, table))][::order],
             [(Shape("nand2", 0.5, 0.5), _part(Shape("nand2", 0.5, 0.5), high, lambda name, case: 0.0, table))]]
    found = bank.choices({}, table, parts, "test")
    assert found[0].shapes[0] == good and found[0].score == pytest.approx(0.0, abs=1e-9)
    assert found[1].shapes[0] == poor and found[1].score == pytest.approx(0.08 / 0.4)


def test_choices_refuse_an_empty_part():
    table = {NOR.name: {case: 0.65 for case in bank.CASES}}
    with pytest.raises(BankError, match="part 2"):
        bank.choices({}, table, [[(Shape("nor2", 1.0, 1.0), [NOR])], [(Shape("nand2", 0.5, 0.5), None)]], "test")


@pytest.mark.parametrize("first, second, expected", [(4e-9, 6e-9, "tgcomp_2"), (6e-9, 4e-9, "tgcomp_1")])
def test_slowest_settle_in_both_orders(first, second, expected):
    settles = {"tgcomp_1": {"rising": first, "falling": 1e-9}, "tgcomp_2": {"rising": 1e-9, "falling": second}}
    assert bank.slowest_settle(settles)[0] == expected


def test_slowest_settle_of_nothing_fails():
    with pytest.raises(BankError):
        bank.slowest_settle({})


def test_table_holds_boosters_and_driver(tmp_path):
    from mouse_ladder.studies import study

    path = tmp_path / "gate_sizes.toml"
    rows = [("tgcomp_1", 0.65, NOR, {-40: 0.66, 27: 0.65, 85: 0.64}),
            ("tgcomp_21", 1.15, NAND, {-40: 1.10, 27: 1.15, 85: 1.20})]
    study.write_table(path, rows, "test", seam.BOOSTER, bank.STANDBY_DRIVER)
    text = path.read_text()
    assert text.count('booster  = ["n 0.42/0.15, p 1/0.15"]') == 2
    assert text.count("[[driver]]") == 2
    assert [name for name, _, _ in study.load_table(path)] == ["tgcomp_1", "tgcomp_21"]
    boosters, driver = study.load_stages(path)
    assert boosters["tgcomp_21"] == [seam.BOOSTER] and len(driver) == 2


def test_table_holds_a_chain_of_its_own_for_each_gate(tmp_path):
    from mouse_ladder.studies import drawn, study

    path = tmp_path / "gate_sizes.toml"
    rows = [("tgcomp_1", 0.65, NOR, {-40: 0.66, 27: 0.65, 85: 0.64}),
            ("tgcomp_21", 1.15, NAND, {-40: 1.10, 27: 1.15, 85: 1.20})]
    study.write_table(path, rows, "test", lambda name: drawn.CHAIN["nor" if name == "tgcomp_1" else "nand"],
                      bank.STANDBY_DRIVER)
    boosters, _ = study.load_stages(path)
    assert boosters == {"tgcomp_1": list(drawn.CHAIN["nor"]), "tgcomp_21": list(drawn.CHAIN["nand"])}


def test_release_by_hand():
    assert bank.release(Shape("inv", 0.5, 1.0)) == pytest.approx(2 * 0.25)
    assert bank.release(Shape("nor4", 2.0, 0.5)) == pytest.approx(5 * 4.0)


@pytest.mark.parametrize("time, expected", [(4e-9, 4.0), (5e-9, 4.0), (10e-9, 2.0), (5.01e-9, 3.96)])
def test_release_limit_follows_the_time(time, expected):
    assert bank.release_limit(Shape("nor3", 1.0, 0.5), time) == pytest.approx(expected, abs=1e-3)

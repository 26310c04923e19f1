# ----------------------------------------------------------------------------
# test_trim.py  trimmed ladder sizing, decks and readings
# ----------------------------------------------------------------------------

import dataclasses
import math

import pytest

from mouse_ladder.measure import linearity
from mouse_ladder.studies import seam, study, trim, trim_study
from mouse_ladder.studies.trim import Params, Resistor, TrimError

TABLE = study.load_table(study.TABLE)


# ----------------------------------------------------------------------------
# Resistor pieces
# ----------------------------------------------------------------------------

# Pieces from a tt 27 C op of single res_high_po devices at 0.1 V
PIECES = [(1.41, 0.5, 393.05), (1.41, 2.0, 738.51), (1.41, 10.0, 2580.96), (5.73, 0.5, 101.08),
          (5.73, 10.0, 639.18), (0.35, 10.0, 10912.7)]


@pytest.mark.parametrize("width, length, simulated", PIECES)
def test_piece_against_a_one_device_run(width, length, simulated):
    assert trim.piece_resistance(width, length) == pytest.approx(simulated, rel=0.005)


def test_piece_length_inverts_its_resistance():
    for width in trim.WIDTHS:
        assert trim.piece_resistance(width, trim.piece_length(width, 1500.0)) == pytest.approx(1500.0)


def test_small_resistor_is_drawn_in_parallel():
    resistor = trim.realise(25.0, 5.73)
    assert resistor.parallel == 5 and resistor.series == 1
    assert resistor.resistance(5.73) == pytest.approx(25.0, abs=0.1)


def test_long_resistor_is_split_in_series():
    resistor = trim.realise(4400.0, 5.73)
    assert resistor.series == 3 and resistor.length <= trim.LONGEST
    assert resistor.resistance(5.73) == pytest.approx(4400.0, abs=1.0)


def test_lengths_lie_on_the_grid():
    for resistance in (31.7, 266.5, 1623.9, 9000.0):
        length = trim.realise(resistance, 1.41).length
        assert abs(length / trim.GRID - round(length / trim.GRID)) < 1e-6


@pytest.mark.parametrize("resistance", [0.0, -5.0, math.nan, math.inf])
def test_impossible_resistor_fails(resistance):
    with pytest.raises(TrimError):
        trim.realise(resistance, 5.73)


def test_piece_below_the_kits_shortest_fails():
    with pytest.raises(TrimError, match="shortest"):
        trim.realise(500.0, 5.73, 0.4)


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def ladder():
    return trim.design(Params())


def test_divider_puts_b_on_its_targets_and_holds_a(ladder):
    for code, target in enumerate(trim.targets(ladder.params)):
        divider = trim.hand_divider(ladder, code)
        assert divider["b"] == pytest.approx(target, abs=0.3e-3)
        assert divider["a"] == pytest.approx(trim.TOP, abs=0.3e-3)


def test_targets_cover_the_trim_range_in_steps_under_the_aim():
    levels = trim.targets(Params())
    assert levels[0] <= trim.TRIM_RANGE[0] and levels[-1] >= trim.TRIM_RANGE[1]
    assert max(linearity.steps(levels)) <= trim.STEP_AIM


def test_top_steps_are_two_sevenths_of_the_bottom(ladder):
    width = ladder.params.width
    for top, bottom in zip(ladder.top_steps, ladder.bottom_steps):
        assert top.resistance(width) / bottom.resistance(width) == pytest.approx(2 / 7, rel=0.02)


def test_switch_resistance_by_hand():
    top, bottom = trim.estimated_switches(Params())
    assert top == pytest.approx(7000.0 / 60 + 7000.0 / 200)
    assert bottom == pytest.approx(767.0 / 8 + 1482.0 / 20)


def test_switch_drop_by_hand(ladder):
    # 1.8 V over the string at code 0, the bottom trim switch of 8 um carrying it
    current = 1.8 / (ladder.switch_bottom + ladder.bottom_fixed.resistance(5.73)
                     + 10 * ladder.segment.resistance(5.73) + ladder.top_fixed.resistance(5.73) + ladder.switch_top)
    assert trim.hand_drop(ladder, 0, "n") == pytest.approx(current * 767.0 / 8, rel=1e-9)


def test_hand_settle_of_loaded_taps_by_hand():
    # With 1 pF on each of T22 to T31 the tap loads outweigh the drains and
    # pieces, and each tap takes C R_below R_above / R_total
    ladder = trim.design(dataclasses.replace(Params(), tap_load=1e-12))
    width = ladder.params.width
    segment = ladder.segment.resistance(width)
    below = ladder.switch_bottom + ladder.bottom_fixed.resistance(width)
    total = below + 10 * segment + ladder.top_fixed.resistance(width) + ladder.switch_top
    octc = sum(1e-12 * (below + k * segment) * (total - below - k * segment) / total for k in range(1, 11))
    figure = trim.hand_settle(ladder, 0)
    assert figure["octc"] == pytest.approx(octc, rel=0.05)
    assert figure["tau"] == pytest.approx(figure["octc"] * 6 / math.pi ** 2)
    assert figure["time"] == pytest.approx(figure["tau"] * math.log(figure["final"] / 0.0125))


def test_wrong_width_fails():
    with pytest.raises(TrimError, match="width"):
        trim.design(dataclasses.replace(Params(), width=1.0))


def test_switches_larger_than_the_fixed_parts_fail():
    with pytest.raises(TrimError, match="fixed parts"):
        trim.design(Params(), [(1e6, 1e6)] * trim.CODES)


def test_wrong_count_of_switch_resistances_fails():
    with pytest.raises(TrimError, match="63 switch"):
        trim.design(Params(), [(150.0, 170.0)] * 63)


def test_target_past_a_fails():
    with pytest.raises(TrimError, match="does not lie"):
        trim.design(dataclasses.replace(Params(), step=0.008))


# ----------------------------------------------------------------------------
# Size table
# ----------------------------------------------------------------------------

def test_committed_table_loads():
    ladder = trim.load_sizes()
    assert len(ladder.top_steps) == len(ladder.bottom_steps) == trim.CODES - 1


def test_table_round_trip(tmp_path, ladder):
    path = tmp_path / "sizes.toml"
    trim.write_sizes(path, ladder, "a test")
    loaded = trim.load_sizes(path)
    assert dataclasses.replace(loaded, switch_top=0, switch_bottom=0) == \
        dataclasses.replace(ladder, switch_top=0, switch_bottom=0)
    assert loaded.switch_top == pytest.approx(ladder.switch_top, abs=1e-4)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TrimError, match="no ladder size table"):
        trim.load_sizes(tmp_path / "none.toml")


def test_garbled_table_fails(tmp_path, ladder):
    path = tmp_path / "sizes.toml"
    trim.write_sizes(path, ladder, "a test")
    path.write_text(path.read_text().replace("[switches]", "[switch"))
    with pytest.raises(TrimError, match="not a ladder size table"):
        trim.load_sizes(path)


def test_table_with_a_step_missing_fails(tmp_path, ladder):
    path = tmp_path / "sizes.toml"
    trim.write_sizes(path, dataclasses.replace(ladder, top_steps=ladder.top_steps[:-1]), "a test")
    with pytest.raises(TrimError, match="62 steps"):
        trim.load_sizes(path)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_code_deck_selects_one_tap_at_each_rail(ladder):
    deck = trim.code_deck(ladder, TABLE, seam.REFERENCE, codes=(5,))
    assert deck.count("\nXMUP") == trim.CODES and deck.count("\nXMDN") == trim.CODES
    assert "VGUP5 gup5 0 0" in deck and "VGDN5 gdn5 0 {vdd}" in deck
    assert "VGUP4 gup4 0 {vdd}" in deck and "VGDN4 gdn4 0 0" in deck
    assert deck.count("CTAP") == trim.SEGMENTS


def test_replica_takes_its_own_widths(ladder):
    deck = trim.code_deck(ladder, TABLE, seam.REFERENCE, codes=(0,))
    assert "Xrep_MN1" in deck and "w=3.36" in deck and "w=4.02" in deck


def test_settle_deck_drains_the_string(ladder):
    deck = trim.settle_deck(ladder, TABLE, seam.Point("ss", 85), 10)
    initial = next(line for line in deck.splitlines() if line.startswith(".ic"))
    for node in ("v(a)=0", "v(b)=0", "v(t25)=0", "v(up10)=0", "v(dn10)=0", "v(rail_top)=0"):
        assert node in initial
    assert "parameters_res_high" in deck and "uic" in deck


def test_unknown_passives_fail():
    with pytest.raises(TrimError, match="neither high nor low"):
        trim.header(seam.REFERENCE, "medium")


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------

def readings_text(codes=(0, 1), drop=None, garble=None):
    names = trim.READINGS + ["supply", "replica_supply", "pd_top", "trim_top", "trim_bottom", "pd_bottom"]
    lines = []
    for code in codes:
        for name in names:
            if (code, name) == drop:
                continue
            value = "abc" if (code, name) == garble else "1.25e-01"
            lines.append(f"code {code} {name} = {value}")
    return "\n".join(lines)


def test_readings_parse():
    found = trim.parse_codes(readings_text(), codes=(0, 1))
    assert found[1]["t27"] == pytest.approx(0.125)


def test_missing_reading_fails():
    with pytest.raises(TrimError, match="no t25 at code 1"):
        trim.parse_codes(readings_text(drop=(1, "t25")), codes=(0, 1))


def test_garbled_reading_fails():
    with pytest.raises(TrimError, match="not a number"):
        trim.parse_codes(readings_text(garble=(0, "b")), codes=(0, 1))


def test_waves_parse_and_refuse_garbled(tmp_path):
    path = tmp_path / "settle.txt"
    path.write_text(" time v(b) v(a)\n 0 0 0\n 1e-9 0.5 0.7\n 2e-9 1.1 1.4\n")
    waves = trim.parse_waves(path)
    assert waves["a"][1] == [0.0, 0.7, 1.4]
    path.write_text(" time v(b) v(a)\n 0 0 0\n 1e-9 0.5\n 2e-9 1.1 1.4\n")
    with pytest.raises(TrimError, match="columns"):
        trim.parse_waves(path)
    path.write_text(" time v(b) v(a)\n 0 0 0\n 1e-9 0.5 nope\n 2e-9 1.1 1.4\n")
    with pytest.raises(TrimError, match="not numbers"):
        trim.parse_waves(path)
    with pytest.raises(TrimError, match="not written"):
        trim.parse_waves(tmp_path / "none.txt")


def test_finals_refuse_a_missing_tap():
    text = "\n".join(f"final {name} = 1.0" for name in trim.SETTLE_TAPS if name != "t24")
    with pytest.raises(TrimError, match="t24"):
        trim.parse_finals(text)


# ----------------------------------------------------------------------------
# Seam figures
# ----------------------------------------------------------------------------

def ideal_case(flip=30):
    """Readings of an ideal string that the replica reads above its level from code flip."""
    readings = {}
    for code in range(trim.CODES):
        b = 0.95 + 0.0062 * code
        reading = {"a": 1.4, "b": b, "supply": 2e-4, "replica_supply": 5e-5, "pd_top": 0.01, "trim_top": 0.01,
                   "trim_bottom": 0.012, "pd_bottom": 0.01, "replica": 1.8 if code >= flip else 0.0}
        for index in range(22, 31):
            reading[f"t{index}"] = b + (1.4 - b) * (index - 21) / 10
        readings[code] = reading
    levels = {f"tgcomp_{k}": seam.transition(k) for k in range(1, 22)}
    levels["tgcomp_21"] = readings[flip - 1]["b"]
    return readings, levels


def test_seam_at_the_settled_code():
    readings, levels = ideal_case()
    figures = trim_study.seam_figures(readings, levels, 1.8)
    assert figures["code"] == 29
    assert figures["margin_low"] == pytest.approx(29 * 0.0062)
    assert figures["codes_high"] == 34
    # Code 21 runs from C21 at B to T22, (A - B)/10 wide
    width = (1.4 - readings[29]["b"]) / 10
    assert figures["code21"] == pytest.approx(width / 0.025 - 1)
    assert figures["dnl"][1][0] == 30
    assert figures["inl"][0] == 21

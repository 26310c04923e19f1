# ----------------------------------------------------------------------------
# test_leakage.py  Liberty leakage estimate of the digital block
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from mouse_ladder.measure import leakage
from mouse_ladder.measure.leakage import LeakageError

CASES = Path(__file__).resolve().parent / "cases" / "leakage"


def library(name):
    return leakage.read_library((CASES / name).read_text())


# The placed instances of a small block, as the flow's DEF lists them
LAYOUT = """VERSION 5.8 ;
DESIGN digital ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 6 ;
    - flop_a sky130_fd_sc_hd__dfrtp_1 + PLACED ( 0 0 ) N ;
    - flop_b sky130_fd_sc_hd__dfrtp_1 + PLACED ( 2000 0 ) N ;
    - gate_a sky130_fd_sc_hd__inv_1 + PLACED ( 4000 0 ) N ;
    - gate_b sky130_fd_sc_hd__inv_1 + PLACED ( 5000 0 ) N ;
    - gate_c sky130_fd_sc_hd__inv_1 + PLACED ( 6000 0 ) N ;
    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 7000 0 ) N ;
END COMPONENTS
END DESIGN
"""


def components():
    return leakage.read_components(LAYOUT)


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def test_library_reads_cells_unit_and_voltage():
    cells, voltage = library("hot.lib")
    assert cells["sky130_fd_sc_hd__dfrtp_1"] == pytest.approx(35.37068e-9)
    assert cells["sky130_fd_sc_hd__inv_1"] == pytest.approx(4e-9)
    assert voltage == pytest.approx(1.95)


def test_library_without_unit_fails():
    text = (CASES / "hot.lib").read_text().replace('leakage_power_unit : "1nW";', "")
    with pytest.raises(LeakageError, match="leakage_power_unit"):
        leakage.read_library(text)


def test_library_without_voltage_fails():
    text = (CASES / "hot.lib").read_text().replace("nom_voltage : 1.9500000000;", "")
    with pytest.raises(LeakageError, match="nom_voltage"):
        leakage.read_library(text)


def test_garbled_leakage_fails():
    text = (CASES / "hot.lib").read_text().replace("cell_leakage_power : 4.0;", "cell_leakage_power : 4.0x;")
    with pytest.raises(LeakageError, match="inv_1"):
        leakage.read_library(text)


def test_library_with_no_cells_fails():
    with pytest.raises(LeakageError):
        leakage.read_library('library (x) { leakage_power_unit : "1nW"; nom_voltage : 1.95; }')


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def test_components_count_every_instance():
    assert components() == {"sky130_fd_sc_hd__dfrtp_1": 2, "sky130_fd_sc_hd__inv_1": 3,
                            "sky130_fd_sc_hd__tapvpwrvgnd_1": 1}


def test_components_that_miss_their_count_fail():
    text = LAYOUT.replace("COMPONENTS 6 ;", "COMPONENTS 7 ;")
    with pytest.raises(LeakageError, match="declares 7"):
        leakage.read_components(text)


def test_def_without_components_fails():
    with pytest.raises(LeakageError, match="COMPONENTS"):
        leakage.read_components("VERSION 5.8 ;\nDESIGN digital ;\nEND DESIGN\n")


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def test_temperature_scaling_by_hand():
    # 35.37 nW at 100 C and 0.013976 nW at -40 C: the 15 C below 100 C take
    # (0.013976 / 35.37) ** (15 / 140) of the hot value
    expected = 35.37068 * (0.01397626 / 35.37068) ** (15 / 140)
    assert leakage.at_temperature(35.37068, 0.01397626) == pytest.approx(expected)
    assert expected == pytest.approx(15.28, abs=0.01)
    assert leakage.at_temperature(35.37068, 0.01397626, 100.0) == pytest.approx(35.37068)
    assert leakage.at_temperature(35.37068, 0.01397626, -40.0) == pytest.approx(0.01397626)


def test_cell_without_leakage_at_one_corner_scales_linearly():
    assert leakage.at_temperature(0.0, 0.0) == 0.0
    assert leakage.at_temperature(14.0, 0.0) == pytest.approx(14.0 * 125 / 140)


def test_estimate_by_hand():
    figures = leakage.estimate(components(), library("hot.lib"), library("cold.lib"))
    flop = 35.37068e-9 * (0.01397626 / 35.37068) ** (15 / 140)
    gate = 4e-9 * (0.004 / 4.0) ** (15 / 140)
    assert figures["power"] == pytest.approx(2 * flop + 3 * gate)
    assert figures["current"] == pytest.approx((2 * flop + 3 * gate) / 1.95)


def test_cell_missing_from_the_library_fails():
    counts = dict(components(), sky130_fd_sc_hd__nand2_1=1)
    with pytest.raises(LeakageError, match="nand2_1 is not in the Liberty"):
        leakage.estimate(counts, library("hot.lib"), library("cold.lib"))


def test_libraries_at_two_voltages_fail():
    cold_cells, _ = library("cold.lib")
    with pytest.raises(LeakageError, match="1.95 and 1.8"):
        leakage.estimate(components(), library("hot.lib"), (cold_cells, 1.8))


def test_kit_flop_at_85_c():
    cells, voltage = leakage.read_library(leakage.library_path(leakage.HOT).read_text())
    cold, _ = leakage.read_library(leakage.library_path(leakage.COLD).read_text())
    value = leakage.at_temperature(cells["sky130_fd_sc_hd__dfrtp_1"], cold["sky130_fd_sc_hd__dfrtp_1"])
    assert value == pytest.approx(15.28e-9, rel=1e-3)
    assert voltage == pytest.approx(1.95)


def test_flop_deck_holds_the_clock_low():
    deck = leakage.flop_deck("sky130_fd_sc_hd__dfrtp_1", 1, 1.95)
    assert "X1 clk d vpwr 0 0 vpwr vpwr q sky130_fd_sc_hd__dfrtp_1" in deck
    assert "from=30n to=40n" in deck and ".temp 85" in deck
    with pytest.raises(LeakageError, match="no pin order"):
        leakage.flop_deck("sky130_fd_sc_hd__dfbbp_1", 0, 1.95)

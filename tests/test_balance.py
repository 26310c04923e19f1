# ----------------------------------------------------------------------------
# test_balance.py  latch drain capacitance balance
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from conftest import extract
from mouse_ladder.flow import spice
from mouse_ladder.measure import balance
from mouse_ladder.measure.balance import BalanceError

CASES = Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------------
# Limit
# ----------------------------------------------------------------------------

def test_at_limit_passes():
    (first, second), spread, passed = balance.judge(CASES / "balance_at_limit.spice", "latch")
    assert (first, second) == pytest.approx((1.02e-15, 1.00e-15))
    assert spread == pytest.approx(2.0)
    assert passed


def test_just_past_limit_fails():
    _, spread, passed = balance.judge(CASES / "balance_past_limit.spice", "latch")
    assert spread == pytest.approx(2.1)
    assert not passed


@pytest.mark.parametrize("case", ["balance_d1_heavy.spice", "balance_d2_heavy.spice"])
def test_imbalance_in_both_orders(case):
    (first, second), spread, passed = balance.judge(CASES / case, "latch")
    assert sorted((first, second)) == pytest.approx([1.5e-15, 1.575e-15])
    assert spread == pytest.approx(5.0)
    assert not passed


# ----------------------------------------------------------------------------
# Unreadable input
# ----------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BalanceError, match="no extracted netlist"):
        balance.judge(tmp_path / "absent.spice", "latch")


def test_garbled_value_fails():
    with pytest.raises(BalanceError, match="not a parameter"):
        balance.judge(CASES / "balance_garbled.spice", "latch")


def test_unreadable_value_fails(tmp_path):
    path = tmp_path / "latch.spice"
    path.write_text((CASES / "balance_at_limit.spice").read_text().replace("0.70f", "0.70x"))
    with pytest.raises(BalanceError, match="unknown scale"):
        balance.judge(path, "latch")


def test_wrong_subcircuit_fails():
    with pytest.raises(BalanceError, match="no subcircuit"):
        balance.judge(CASES / "balance_at_limit.spice", "nokit_latch")


def test_net_without_capacitance_fails():
    with pytest.raises(BalanceError, match="D2"):
        balance.judge(CASES / "balance_open_drain.spice", "latch")


@pytest.mark.parametrize("text, farads", [("1.5f", 1.5e-15), ("2fF", 2e-15), ("3e-15", 3e-15), ("0.1p", 1e-13)])
def test_values(text, farads):
    assert balance.value(text) == pytest.approx(farads)


# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted():
    """The typical latch as signoff extracts it, from the project's own build."""
    cell = "latch_n_typical"
    return cell, extract(cell)


def test_totals_match_an_ac_simulation(extracted, tmp_path):
    # Drive each drain with 1 V at 1 MHz and every other net held at 0 V, so
    # the current is 2 pi f times all the capacitance on that drain.
    cell, path = extracted
    found = balance.capacitors(path, cell)
    nets = sorted({net for one, two, _ in found for net in (one, two)})
    frequency = 1e6
    for driven in ("D1", "D2"):
        lines = ["* drain capacitance by AC current"]
        lines += [f"C{index} {one} {two} {farads:.6e}" for index, (one, two, farads) in enumerate(found)]
        lines += [f"V{net} {net} 0 dc 0 ac {1 if net == driven else 0}" for net in nets]
        lines += [".control", f"ac lin 1 {frequency:g} {frequency:g}",
                  f"print abs(i(v{driven.lower()}))", "quit", ".endc", ".end"]
        stdout, _, _ = spice.run("\n".join(lines) + "\n", 120, f"the AC deck of {driven}")
        current = float(re.search(r"^abs\(i\(v\w+\)\)\s*=\s*(\S+)", stdout, re.MULTILINE).group(1))
        simulated = current / (2 * math.pi * frequency)
        assert simulated == pytest.approx(balance.net_total(found, driven), rel=1e-3)

# ----------------------------------------------------------------------------
# test_study.py  threshold-gate sizing sweep
# ----------------------------------------------------------------------------

import re
import subprocess

import pytest

from mouse_ladder import sizes, spice, study
from mouse_ladder.study import Sizing, StudyError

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
    table = {LOW.name: {-40: 0.70, 27: 0.71, 85: 0.73}, HIGH.name: {-40: 0.705, 27: 0.705, 85: 0.70}}
    assert study.least_drift([LOW, HIGH], table, 0.70) == HIGH
    assert study.least_drift([HIGH, LOW], table, 0.70) == HIGH
    table[HIGH.name][85] = 0.74
    assert study.least_drift([LOW, HIGH], table, 0.70) == LOW
    assert study.least_drift([HIGH, LOW], table, 0.70) == LOW


def test_window_just_past_half_an_lsb():
    table = {LOW.name: {-40: 0.70, 27: 0.7124, 85: 0.73}}
    assert study.least_drift([LOW], table, 0.70) == LOW
    table[LOW.name][27] = 0.7126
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
    from mouse_ladder import threshold
    from mouse_ladder.instances import INSTANCES

    run = subprocess.run(["signoff", "sim", "signoff/prims.toml", "gth", "--corner", "tt"], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = threshold.read_figures(ROOT / "build/signoff/prims.sim.gth/spec/gth/tt/run.log")
    _, params = INSTANCES["gate_nor2"]
    sizing = Sizing("nor2", params.wn, params.wp, params.ln, params.lp)
    assert study.run([sizing], 27)[0] == pytest.approx(figures["nor2_vgth"], abs=0.001)

# ----------------------------------------------------------------------------
# test_threshold.py  equation (1) and the gate bench figures
# ----------------------------------------------------------------------------

import pytest

from mouse_ladder.studies import threshold
from mouse_ladder.studies.threshold import ThresholdError


# ----------------------------------------------------------------------------
# Equation (1)
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, m", [("inv", 1.0), ("nor2", 2.0), ("nor4", 4.0), ("nand2", 0.5), ("nand3", 1 / 3),
                                     ("inv_lvt", 1.0), ("nor2_lvt", 2.0), ("nand3_lvt", 1 / 3)])
def test_m_as_the_paper_counts_it(kind, m):
    assert threshold.count_m(kind) == pytest.approx(m)


@pytest.mark.parametrize("kind", ["nor5", "nand0", "xor2", "inv2", "", "NOR2", "nand3_hvt", "lvt", "_lvt",
                                  "inv_lvt_lvt", "nand5_lvt", "nand3lvt", "nand3_LVT", "nand3_lvt\n"])
def test_unknown_kind_refused(kind):
    with pytest.raises(ThresholdError):
        threshold.count_m(kind)


def test_equation_one_by_hand():
    # (1.8 - 0.8 + 2 x 0.8) / 3 = 0.8667 V, and (1.8 - 0.8 + 0.4) / 1.5 = 0.9333 V
    assert threshold.equation_one(1.8, 0.8, 2.0) == pytest.approx(0.866667, abs=1e-6)
    assert threshold.equation_one(1.8, 0.8, 0.5) == pytest.approx(0.933333, abs=1e-6)


def test_inverter_sits_at_half_supply_whatever_its_threshold():
    assert threshold.equation_one(1.8, 0.45, 1.0) == pytest.approx(0.9)
    assert threshold.equation_one(1.8, 1.2, 1.0) == pytest.approx(0.9)


def test_two_thresholds_by_hand():
    # (1.8 - 1.0 + 0.6) / 2 = 0.7 V, and the pfet threshold lowers it
    assert threshold.two_thresholds(1.8, 0.6, 1.0, 1.0) == pytest.approx(0.7)
    assert threshold.two_thresholds(1.8, 0.6, 1.1, 1.0) < threshold.two_thresholds(1.8, 0.6, 1.0, 1.0)


def test_model_threshold_takes_the_pfet_magnitude():
    assert threshold.model_threshold(0.6, -1.0) == pytest.approx(0.8)
    assert threshold.model_threshold(0.6, 1.0) == pytest.approx(0.8)


@pytest.mark.parametrize("vdd, vth, m", [(1.8, 1.8001, 1.0), (1.8, 0.0, 1.0), (1.8, -0.1, 1.0),
                                         (0.0, 0.5, 1.0), (1.8, 0.8, 0.0), (1.8, 0.8, -1.0),
                                         (1.8, float("nan"), 1.0), (1.8, "0.8", 1.0)])
def test_equation_one_refuses_out_of_bounds(vdd, vth, m):
    with pytest.raises(ThresholdError):
        threshold.equation_one(vdd, vth, m)


def test_equation_one_just_inside_bounds():
    assert threshold.equation_one(1.8, 1.7999, 1.0) == pytest.approx(0.9)
    assert threshold.equation_one(1.8, 0.0001, 1e-6) > 0


# ----------------------------------------------------------------------------
# Reading a log
# ----------------------------------------------------------------------------

GTH = """\
inv_vgth = 0.731
inv_vtn = 0.62
inv_vtp = -0.96
inv_gain = 14.2
nor2_vgth = 0.80
nor2_vtn = 0.60
nor2_vtp = -0.95
nor2_gain = 11.5
"""


def log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def test_gth_figures(tmp_path):
    out, least = threshold.gth_figures(threshold.read_figures(log(tmp_path, GTH)), 1.8)
    assert out["inv_eq1"] == pytest.approx(0.9)
    assert out["inv_dev_mv"] == pytest.approx(-169.0)
    assert out["nor2_eq1"] == pytest.approx((1.8 + 0.775) / 3)
    assert out["inv_split"] == pytest.approx(0.73)
    assert (out["gain_min"], least) == (11.5, "nor2")


LVT = """\
nand3_lvt_vgth = 1.15
nand3_lvt_vtn = 0.70
nand3_lvt_vtp = -0.58
nand3_lvt_gain = 12.0
"""


def test_lvt_gate_figures_carry_its_name(tmp_path):
    out, _ = threshold.gth_figures(threshold.read_figures(log(tmp_path, GTH + LVT)), 1.8)
    assert out["nand3_lvt_eq1"] == pytest.approx(threshold.equation_one(1.8, 0.64, 1 / 3))
    assert out["nand3_lvt_dev_mv"] == pytest.approx((1.15 - out["nand3_lvt_eq1"]) * 1000)


@pytest.mark.parametrize("lvt_gain, least", [("12.0", "nor2"), ("11.4", "nand3_lvt")])
def test_gain_min_over_lvt_gates_in_both_orders(tmp_path, lvt_gain, least):
    text = GTH + LVT.replace("12.0", lvt_gain)
    out, found = threshold.gth_figures(threshold.read_figures(log(tmp_path, text)), 1.8)
    assert found == least
    assert out["gain_min"] == min(11.5, float(lvt_gain))


def test_gain_min_in_both_orders(tmp_path):
    swapped = GTH.replace("inv_gain = 14.2", "inv_gain = 10.9")
    out, least = threshold.gth_figures(threshold.read_figures(log(tmp_path, swapped)), 1.8)
    assert (out["gain_min"], least) == (10.9, "inv")


def test_negative_slope_counts_by_magnitude(tmp_path):
    out, _ = threshold.gth_figures(threshold.read_figures(log(tmp_path, GTH.replace("11.5", "-11.5"))), 1.8)
    assert out["gain_min"] == 11.5


@pytest.mark.parametrize("bad", ["inv_gain = 14.2\n", "inv_gain = nan\n", "inv_gain = 14.2x\n"])
def test_missing_or_garbled_figure_fails(tmp_path, bad):
    text = GTH.replace("inv_gain = 14.2\n", "" if bad == "inv_gain = 14.2\n" else bad)
    with pytest.raises(ThresholdError, match="inv_gain"):
        threshold.gth_figures(threshold.read_figures(log(tmp_path, text)), 1.8)


def test_threshold_outside_supply_fails(tmp_path):
    with pytest.raises(ThresholdError, match="outside"):
        threshold.gth_figures(threshold.read_figures(log(tmp_path, GTH.replace("0.731", "1.85"))), 1.8)


def test_empty_and_missing_logs_fail(tmp_path):
    with pytest.raises(ThresholdError, match="no figure"):
        threshold.gth_figures(threshold.read_figures(log(tmp_path, "ngspice crashed\n")), 1.8)
    with pytest.raises(ThresholdError, match="no bench log"):
        threshold.read_figures(tmp_path / "absent.log")


# ----------------------------------------------------------------------------
# Standby
# ----------------------------------------------------------------------------

STANDBY = """\
nor2_idd_na = 0.8
nor2_out_max = 0.001
nand2_idd_na = 2.5
nand2_out_min = 1.799
inv_idd_na = 0.3
inv_out_max = 0.0005
"""


def test_standby_worst_in_both_orders(tmp_path):
    out, worst = threshold.standby_figures(threshold.read_figures(log(tmp_path, STANDBY)), 1.8)
    assert (out["idd_na"], worst) == (2.5, "nand2")
    swapped = STANDBY.replace("nor2_idd_na = 0.8", "nor2_idd_na = 3.1")
    out, worst = threshold.standby_figures(threshold.read_figures(log(tmp_path, swapped)), 1.8)
    assert (out["idd_na"], worst) == (3.1, "nor2")


@pytest.mark.parametrize("held, line, message, passed", [
    ("nor2_out_max = 0.001",  "nor2_out_max = 0.179",  "nor2 output rises",  True),
    ("nor2_out_max = 0.001",  "nor2_out_max = 0.181",  "nor2 output rises",  False),
    ("nand2_out_min = 1.799", "nand2_out_min = 1.621", "nand2 output falls", True),
    ("nand2_out_min = 1.799", "nand2_out_min = 1.619", "nand2 output falls", False),
])
def test_forced_output_just_past_its_bound(tmp_path, held, line, message, passed):
    figures = threshold.read_figures(log(tmp_path, STANDBY.replace(held, line)))
    if passed:
        threshold.standby_figures(figures, 1.8)
    else:
        with pytest.raises(ThresholdError, match=message):
            threshold.standby_figures(figures, 1.8)


def test_standby_without_forced_level_fails(tmp_path):
    with pytest.raises(ThresholdError, match="nand2_out_min"):
        threshold.standby_figures(threshold.read_figures(log(tmp_path, STANDBY.replace("nand2_out_min", "nand2_level"))), 1.8)


@pytest.mark.parametrize("current, worst", [("2.4", "nand2"), ("2.6", "inv_lvt")])
def test_standby_worst_over_lvt_gates_in_both_orders(tmp_path, current, worst):
    text = STANDBY + f"inv_lvt_idd_na = {current}\ninv_lvt_out_max = 0.0004\n"
    out, found = threshold.standby_figures(threshold.read_figures(log(tmp_path, text)), 1.8)
    assert found == worst
    assert out["idd_na"] == max(2.5, float(current))


def test_lvt_gate_without_forced_level_fails(tmp_path):
    text = STANDBY + "nand3_lvt_idd_na = 1.0\n"
    with pytest.raises(ThresholdError, match="nand3_lvt_out_min"):
        threshold.standby_figures(threshold.read_figures(log(tmp_path, text)), 1.8)


def test_reverse_current_fails(tmp_path):
    with pytest.raises(ThresholdError, match="back into"):
        threshold.standby_figures(threshold.read_figures(log(tmp_path, STANDBY.replace("0.3", "-0.3"))), 1.8)


# ----------------------------------------------------------------------------
# Post step
# ----------------------------------------------------------------------------

def test_post_prints_figures(tmp_path, monkeypatch, capsys):
    log(tmp_path, GTH)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert threshold.main(["gth"]) == 0
    printed = capsys.readouterr().out
    assert "inv_dev_mv = -169" in printed
    assert "gain_min = 11.5" in printed


def test_post_without_run_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert threshold.main(["gth"]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert threshold.main(["standby"]) == 1
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    assert threshold.main(["standby"]) == 1
    assert threshold.main(["other"]) == 2

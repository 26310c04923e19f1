# ----------------------------------------------------------------------------
# test_sizes.py  size rejection by the kit and its models
# ----------------------------------------------------------------------------

import re

import pytest

from mouse_ladder.flow import sizes, spice
from mouse_ladder.flow.sizes import SizeError
from mouse_ladder.primitives import clocked_tail, input_pair


# ----------------------------------------------------------------------------
# Model sections
# ----------------------------------------------------------------------------

def test_long_minimum_width_fails_at_ss():
    with pytest.raises(SizeError) as error:
        sizes.check_mos("nfet_01v8", 0.42, 20)
    assert error.value.parameter == "w"
    assert "ss" in str(error.value)


def test_narrow_device_rejected():
    with pytest.raises(SizeError) as error:
        sizes.check_mos("nfet_01v8", 0.36, 8)
    assert error.value.parameter == "w"


def test_slightly_wider_long_device_accepted():
    sizes.check_mos("nfet_01v8", 0.45, 19)


def test_long_lvt_pfet_has_no_model_in_any_section():
    with pytest.raises(SizeError) as error:
        sizes.check_mos("pfet_01v8_lvt", 0.42, 30)
    assert error.value.parameter == "w"
    message = str(error.value)
    assert "pfet_01v8_lvt" in message
    failed = re.search(r"in section ([a-z, ]+) of", message)
    assert failed and set(failed.group(1).split(", ")) == set(sizes.SECTIONS)


def test_shortest_lvt_pfet_accepted():
    sizes.check_mos("pfet_01v8_lvt", 0.42, 0.35)


def test_every_section_simulates_a_typical_pfet():
    currents = sizes.model_currents("pfet_01v8", 2.0, 0.5)
    assert set(currents) == set(sizes.SECTIONS)
    assert all(current and current > 0 for current in currents.values())


# ----------------------------------------------------------------------------
# Sizes checked together
# ----------------------------------------------------------------------------

TYPICAL = ("nfet_01v8", 1.0, 0.15)
SHORT_PFET = ("pfet_01v8", 2.0, 0.5)
NO_MODEL_AT_SS = ("nfet_01v8", 0.42, 20)


def counted_runs(monkeypatch):
    runs = []
    real = spice.run

    def run(deck, what, *args, **kwargs):
        runs.append(what)
        return real(deck, what, *args, **kwargs)
    monkeypatch.setattr(sizes.spice, "run", run)
    return runs


def test_prefetch_runs_each_section_together(monkeypatch, tmp_path):
    # The ss run of both sizes fails on the long device, so that section
    # falls back to one run of each size alone.
    monkeypatch.setenv("MOUSE_LADDER_CACHE", str(tmp_path))
    runs = counted_runs(monkeypatch)
    assert sizes.prefetch([NO_MODEL_AT_SS, TYPICAL, TYPICAL]) == 2
    assert len(runs) == len(sizes.SECTIONS) + 2
    sizes.check_mos(*TYPICAL)
    with pytest.raises(SizeError, match="section ss"):
        sizes.check_mos(*NO_MODEL_AT_SS)
    assert sizes.prefetch([TYPICAL]) == 0
    assert len(runs) == len(sizes.SECTIONS) + 2

    # Each current of the joint tt run against a run of its size alone
    cached = {size: sizes.model_currents(*size)["tt"] for size in (NO_MODEL_AT_SS, TYPICAL)}
    assert cached[TYPICAL] > 10 * cached[NO_MODEL_AT_SS]
    for size, current in cached.items():
        assert current == pytest.approx(sizes.simulate(*size, "tt"), rel=1e-9)


def test_size_alone_takes_one_run_a_section(monkeypatch, tmp_path):
    monkeypatch.setenv("MOUSE_LADDER_CACHE", str(tmp_path))
    runs = counted_runs(monkeypatch)
    currents = sizes.model_currents(*NO_MODEL_AT_SS)
    assert currents["ss"] is None and currents["tt"] > 0
    assert len(runs) == len(sizes.SECTIONS)


def refuse_runs(monkeypatch, tmp_path):
    """An empty cache and no ngspice run allowed."""
    monkeypatch.setenv("MOUSE_LADDER_CACHE", str(tmp_path))

    def refuse(*args, **kwargs):
        raise AssertionError("no run allowed here")
    monkeypatch.setattr(sizes.spice, "run", refuse)


def test_gathering_inside_gathering_joins_the_outer_list(monkeypatch, tmp_path):
    refuse_runs(monkeypatch, tmp_path)
    with sizes.gathering() as outer:
        with sizes.gathering() as inner:
            sizes.check_mos(*TYPICAL)
        sizes.check_mos(*NO_MODEL_AT_SS)
    assert inner is outer and outer == [TYPICAL, NO_MODEL_AT_SS]
    with pytest.raises(AssertionError, match="no run"):
        sizes.check_mos(*TYPICAL)


def test_the_bank_takes_its_pitch_without_a_model_check(monkeypatch, tmp_path):
    refuse_runs(monkeypatch, tmp_path)
    from mouse_ladder.cells import instances

    found = instances.bank()
    assert len({params.pitch for _, params in found.values()}) == 1


def test_gathering_lists_sizes_without_a_run(monkeypatch, tmp_path):
    refuse_runs(monkeypatch, tmp_path)
    with sizes.gathering() as found:
        sizes.check_mos(*TYPICAL)
        sizes.check_mos(*NO_MODEL_AT_SS)
        with pytest.raises(SizeError):
            sizes.check_mos("nfet_01v8", 0.36, 8)
    assert found == [TYPICAL, NO_MODEL_AT_SS]
    with pytest.raises(AssertionError, match="no run"):
        sizes.check_mos("nfet_01v8", 1.5, 0.15)


@pytest.mark.parametrize("output", [
    "i(vd0) = 1.0e-04\n",
    "i(vd0) = 1.0e-04\ni(vd1) = fast\n",
    "i(vd0) = 1.0e-04\ni(vd1) = 0.0\n",
    "",
], ids=["missing", "garbled", "zero", "empty"])
def test_run_of_sizes_without_each_current_gives_none(output, monkeypatch):
    monkeypatch.setattr(sizes.spice, "run", lambda *args, **kwargs: (output, "", 0))
    assert sizes.run_sizes([TYPICAL, SHORT_PFET], "tt") is None


# ----------------------------------------------------------------------------
# Drawing limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("w, l, parameter", [
    (0.415, 0.15, "w"),
    (0.42, 0.145, "l"),
    (0.4225, 0.15, "w"),
    ("wide", 0.15, "w"),
    (float("nan"), 0.15, "w"),
    (0.42, None, "l"),
])
def test_undrawable_sizes(w, l, parameter):
    with pytest.raises(SizeError) as error:
        sizes.check_drawable("nfet_01v8", w, l)
    assert error.value.parameter == parameter
    assert str(error.value).startswith(parameter)


def test_smallest_drawable_size_accepted():
    sizes.check_drawable("nfet_01v8", 0.42, 0.15)


@pytest.mark.parametrize("l", [0.3, 0.345])
def test_lvt_pfet_below_its_least_length_refused(l):
    with pytest.raises(SizeError) as error:
        sizes.check_mos("pfet_01v8_lvt", 0.42, l)
    assert error.value.parameter == "l"
    assert "0.35 um" in str(error.value) and "pfet_01v8_lvt" in str(error.value)


def test_lvt_least_length_leaves_the_other_pfet_alone():
    sizes.check_drawable("pfet_01v8", 0.42, 0.3)
    sizes.check_drawable("pfet_01v8_lvt", 0.42, 0.35)


def test_unknown_device_rejected():
    with pytest.raises(SizeError) as error:
        sizes.check_mos("nokit_nfet", 1.0, 0.15)
    assert error.value.parameter == "device"


# ----------------------------------------------------------------------------
# Generator parameters
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value, least, most, passed", [
    (1,    1, 4,    True),
    (0,    1, 4,    False),
    (4,    1, 4,    True),
    (5,    1, 4,    False),
    (900,  1, None, True),
    (2.0,  1, 4,    False),
    (True, 1, 4,    False),
    (None, 1, 4,    False),
])
def test_count_bounds(value, least, most, passed):
    if passed:
        sizes.check_count("units", value, least, most)
    else:
        with pytest.raises(SizeError) as error:
            sizes.check_count("units", value, least, most)
        assert error.value.parameter == "units"


@pytest.mark.parametrize("fingers", [3, 1, 7])
def test_odd_pair_fingers_rejected(fingers):
    with pytest.raises(SizeError) as error:
        input_pair.check(input_pair.Params("n", 2.0, 0.5, fingers))
    assert error.value.parameter == "fingers"


@pytest.mark.parametrize("fingers", [0, 33, 2.0, True])
def test_tail_finger_count_bounds(fingers):
    with pytest.raises(SizeError) as error:
        clocked_tail.check(clocked_tail.Params("n", 2.0, 0.15, fingers))
    assert error.value.parameter == "fingers"


@pytest.mark.parametrize("fingers", [2, 6, 36])
def test_latch_finger_count_rejected(fingers):
    from mouse_ladder.primitives import latch_pair

    with pytest.raises(SizeError) as error:
        latch_pair.check(latch_pair.Params("n", 1.0, 0.15, fingers))
    assert error.value.parameter == "fingers"


def test_pair_polarity_rejected():
    with pytest.raises(SizeError) as error:
        input_pair.check(input_pair.Params("x", 2.0, 0.5, 4))
    assert error.value.parameter == "polarity"


@pytest.mark.parametrize("kind", ["inv", "NOR", "", None])
def test_gate_kind_rejected(kind):
    from mouse_ladder.primitives import threshold_gate

    with pytest.raises(SizeError) as error:
        threshold_gate.check(threshold_gate.Params(kind))
    assert error.value.parameter == "kind"


@pytest.mark.parametrize("k", [0, 5, 2.0, True, None])
def test_gate_input_count_rejected(k):
    from mouse_ladder.primitives import threshold_gate

    with pytest.raises(SizeError) as error:
        threshold_gate.check(threshold_gate.Params("nand", k))
    assert error.value.parameter == "k"


@pytest.mark.parametrize("k, stack", [(1, 0), (1, -1), (1, 1.5), (1, True), (4, 7), (1, 17)])
def test_gate_stack_rejected(k, stack):
    from mouse_ladder.primitives import threshold_gate

    with pytest.raises(SizeError) as error:
        threshold_gate.check(threshold_gate.Params("nor", k, stack=stack))
    assert error.value.parameter == "stack"


@pytest.mark.parametrize("k, stack", [(4, 6), (1, 16)])
def test_gate_fullest_series_row_accepted(k, stack):
    from mouse_ladder.primitives import threshold_gate

    threshold_gate.check(threshold_gate.Params("nor", k, stack=stack))


@pytest.mark.parametrize("sizes_given, parameter", [
    ({"wn": 0.415}, "wn"),
    ({"ln": 0.145}, "ln"),
    ({"wp": 0.4225}, "wp"),
    ({"lp": "long"}, "lp"),
])
def test_gate_undrawable_sizes_name_their_parameter(sizes_given, parameter):
    from mouse_ladder.primitives import threshold_gate

    with pytest.raises(SizeError) as error:
        threshold_gate.check(threshold_gate.Params("nand", 2, **sizes_given))
    assert error.value.parameter == parameter
    assert str(error.value).startswith(parameter)


def test_gate_long_weak_nfet_fails_at_ss():
    # Review case L5: W = 0.42 um at L = 20 um aborts at ss, so a long weak
    # device must be drawn as a stack of shorter ones.
    from mouse_ladder.primitives import threshold_gate

    with pytest.raises(SizeError) as error:
        threshold_gate.check(threshold_gate.Params("nand", 2, wn=0.42, ln=20))
    assert error.value.parameter == "wn"
    assert "ss" in str(error.value)
    threshold_gate.check(threshold_gate.Params("nand", 2, wn=0.42, ln=5, stack=4))


@pytest.mark.parametrize("kind, lp", [("nand", 0.3), ("nor", 0.345), ("nand", 0.25)])
def test_lvt_gate_below_the_lvt_length_names_lp(kind, lp):
    from mouse_ladder.primitives import threshold_gate

    with pytest.raises(SizeError) as error:
        threshold_gate.check(threshold_gate.Params(kind, 2, wp=1.0, lp=lp, lvt=True))
    assert error.value.parameter == "lp"
    assert str(error.value).startswith("lp") and "pfet_01v8_lvt" in str(error.value)


@pytest.mark.parametrize("lvt", [1, "yes", None])
def test_gate_lvt_flag_must_be_true_or_false(lvt):
    from mouse_ladder.primitives import threshold_gate

    with pytest.raises(SizeError) as error:
        threshold_gate.check(threshold_gate.Params("nand", 2, lvt=lvt))
    assert error.value.parameter == "lvt"


def test_lvt_gate_at_the_lvt_length_accepted():
    from mouse_ladder.primitives import threshold_gate

    threshold_gate.check(threshold_gate.Params("nand", 2, wp=1.0, lp=0.35, lvt=True))
    threshold_gate.check(threshold_gate.Params("nand", 2, wp=1.0, lp=0.3))


def test_ring_width_below_tap_rejected():
    from mouse_ladder.primitives import guard_ring

    with pytest.raises(SizeError) as error:
        guard_ring.check("ptap", 0.405, 0.5)
    assert error.value.parameter == "ring_width"


# ----------------------------------------------------------------------------
# Simulator runs
# ----------------------------------------------------------------------------

THREADS_DECK = """* threads of one run
R1 a 0 1k
V1 a 0 1
.control
op
echo "threads $num_threads"
quit
.endc
.end
"""


def test_run_takes_one_thread():
    stdout, stderr, code = spice.run(THREADS_DECK, "the thread count")
    assert code == 0 and "threads 1" in (stdout + stderr).splitlines(), stdout + stderr


def test_run_in_a_folder_takes_one_thread(tmp_path):
    stdout, stderr, code = spice.run(THREADS_DECK, "the thread count", folder=tmp_path)
    assert code == 0 and "threads 1" in (stdout + stderr).splitlines(), stdout + stderr
    assert (tmp_path / "run.sp").read_text() == THREADS_DECK


# ----------------------------------------------------------------------------
# Missing tools
# ----------------------------------------------------------------------------

def test_missing_simulator_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("MOUSE_LADDER_CACHE", str(tmp_path))
    with pytest.raises(RuntimeError, match="ngspice"):
        sizes.check_mos("nfet_01v8", 1.0, 0.15)


def test_missing_kit_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.setenv("MOUSE_LADDER_CACHE", str(tmp_path))
    with pytest.raises(RuntimeError, match="model library"):
        sizes.check_mos("nfet_01v8", 1.0, 0.15)


def test_garbled_cache_is_recomputed(monkeypatch, tmp_path):
    monkeypatch.setenv("MOUSE_LADDER_CACHE", str(tmp_path))
    (tmp_path / "model_check.json").write_text("{ not json")
    currents = sizes.model_currents("nfet_01v8", 1.0, 0.15)
    assert all(currents[section] > 0 for section in sizes.SECTIONS)


def test_garbled_cache_entry_is_recomputed(monkeypatch, tmp_path):
    monkeypatch.setenv("MOUSE_LADDER_CACHE", str(tmp_path))
    (tmp_path / "model_check.json").write_text('{"nfet_01v8 W=1 L=0.15": {"tt": "fast"}}')
    currents = sizes.model_currents("nfet_01v8", 1.0, 0.15)
    assert all(currents[section] > 0 for section in sizes.SECTIONS)


def test_output_raises_the_given_error_on_a_failed_run():
    with pytest.raises(ValueError, match="a broken deck"):
        spice.output("* broken\nV1 a 0 1\nXbad a b nosuchcell\n.control\nop\n.endc\n.end\n", "a broken deck",
                     ValueError)


def test_output_returns_the_printout_of_a_good_run():
    text = spice.output("* fine\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\nquit\n.endc\n.end\n", "a fine deck")
    assert "v(a) = 1" in text


# ----------------------------------------------------------------------------
# test_decision.py  double-tail comparator offset and decision measurements
# ----------------------------------------------------------------------------

import concurrent.futures
import math
import re

import pytest

from mouse_ladder.cells import dtcomp
from mouse_ladder.flow import cpus, sizes, spice, xschem
from mouse_ladder.flow.spice import NUMBER
from mouse_ladder.measure import decision
from mouse_ladder.studies import kick
from mouse_ladder.measure.decision import DecisionError

VDD       = 1.8                   # V
BRACKET   = decision.BRACKET      # V
HEADER    = ".subckt dtcomp INP INN CLK OUT OUTB VDD VSS"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def prepare(deck, netlist, section="tt", seed=None):
    """A bench deck with library, corner and netlist after its title, as signoff runs it."""
    lines = deck.splitlines()
    head = [f'.lib "{sizes.library()}" {section}'] if section else []
    if seed is not None:
        head.append(f".option seed={seed}")
    head += [".temp 27", f".param vdd={VDD}", netlist]
    return "\n".join(lines[:1] + head + lines[1:]) + "\n"


def simulate(deck, what):
    stdout, stderr, _ = spice.run(deck, what)
    return (stdout + stderr).splitlines()


def replace_once(text, old, new):
    assert text.count(old) == 1, f"the deck no longer holds {old!r} once"
    return text.replace(old, new)


def post(tmp_path, monkeypatch, capsys, lines, which, vdd="1.8"):
    """Exit code and printed output of the post step on a run.log of lines."""
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    code = decision.main([which])
    return code, capsys.readouterr()


def printed(text, name):
    found = re.search(rf"^{name} = ({NUMBER})\s*$", text, re.MULTILINE)
    assert found, f"no {name} in {text!r}"
    return float(found.group(1))


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dtcomp")
    ports, elements = dtcomp.schematic(dtcomp.Params())
    schematic = xschem.write(folder / "xschem", "dtcomp", "mouse_ladder.cells.dtcomp", ports, elements)
    text = xschem.netlist(schematic, folder / "netlist").read_text()
    assert HEADER in text
    return text


# ----------------------------------------------------------------------------
# Offset search against a stand-in comparator
# ----------------------------------------------------------------------------
# The stand-in holds both outputs low while CLK is low, as the second stage
# holds DP and DN in reset, so a read outside the evaluation phase shows up
# as an undecided trial.

# Its supply load and capacitors give the charge figures a hand value.
# 1.8 V over 18 kOhm for 10 ns is 1.0 pC, 1.8 pJ a cycle. The rising edge
# pushes 10 fF x 1.8 V = 18 fC into INN through the clock capacitor, a kick
# of -18 fC, and with CLK held the two capacitors are the whole input
# capacitance. The integral of the edge reads 2 % low, so the kick is held
# to 5 %, which still catches a factor of 2 or a swapped sign.

LOAD_RESISTANCE = 18e3    # ohm, VDD to VSS
INPUT_CAPACITOR = 10e-15  # F, INN to VSS
CLOCK_CAPACITOR = 10e-15  # F, INN to CLK


def stand_in(trip, sense=1):
    clocked = "u(v(CLK,VSS) - v(VDD,VSS)/2)"
    decide = f"u({sense}*(v(INP,INN) - ({trip})))"
    return "\n".join([HEADER,
                      f"BOUT  OUT  VSS v = v(VDD,VSS)*{clocked}*{decide}",
                      f"BOUTB OUTB VSS v = v(VDD,VSS)*{clocked}*(1 - {decide})",
                      f"RLOAD VDD VSS {LOAD_RESISTANCE:g}",
                      f"CIN   INN VSS {INPUT_CAPACITOR:g}",
                      f"CCLK  INN CLK {CLOCK_CAPACITOR:g}",
                      ".ends"])


def search(trip, sense=1):
    return simulate(prepare(decision.offset_deck(), stand_in(trip, sense), section=None),
                    f"offset search on a stand-in tripping at {trip} V")


@pytest.mark.parametrize("trip", [0.0123, -0.0377, 0.2995, -0.2995],
                         ids=["inside_high", "inside_low", "near_high_end", "near_low_end"])
def test_search_finds_the_trip(trip, tmp_path, monkeypatch, capsys):
    lines = search(trip)
    assert abs(decision.offset(decision.read_trials(lines), VDD) - trip) < decision.RESOLUTION

    code, output = post(tmp_path, monkeypatch, capsys, lines, "offset")
    assert code == 0, output.err
    assert abs(printed(output.out, "offset_mv") - trip * 1e3) < decision.RESOLUTION * 1e3
    energy = VDD * VDD / LOAD_RESISTANCE * decision.PERIOD * 1e-9
    assert printed(output.out, "energy_fj") == pytest.approx(energy * 1e15, rel=0.01)
    assert printed(output.out, "cin_ff") == pytest.approx((INPUT_CAPACITOR + CLOCK_CAPACITOR) * 1e15, rel=0.01)
    assert printed(output.out, "kick_fc") == pytest.approx(-CLOCK_CAPACITOR * VDD * 1e15, rel=0.05)


@pytest.mark.parametrize("trip, bound", [(0.3005, BRACKET), (-0.3005, -BRACKET)],
                         ids=["past_high_end", "past_low_end"])
def test_search_past_the_bracket_gives_the_bound(trip, bound, tmp_path, monkeypatch, capsys):
    lines = search(trip)
    assert decision.offset(decision.read_trials(lines), VDD) == pytest.approx(bound)

    code, output = post(tmp_path, monkeypatch, capsys, lines, "offset")
    assert code == 0, output.err
    assert printed(output.out, "offset_mv") == pytest.approx(bound * 1e3)


def test_search_refuses_swapped_sense(tmp_path, monkeypatch, capsys):
    lines = search(0.01, sense=-1)
    with pytest.raises(DecisionError, match="swapped"):
        decision.offset(decision.read_trials(lines), VDD)

    code, output = post(tmp_path, monkeypatch, capsys, lines, "offset")
    assert code == 1
    assert "swapped" in output.err


# ----------------------------------------------------------------------------
# Trial lists
# ----------------------------------------------------------------------------

def bisection(trip, steps=decision.STEPS, bracket=BRACKET):
    """Trials as the offset deck makes them for a comparator that trips at trip."""
    def reading(value):
        return VDD if value > trip else -VDD

    trials = [(-bracket, reading(-bracket)), (bracket, reading(bracket))]
    low, high = -bracket, bracket
    for _ in range(steps):
        middle = (low + high) / 2
        trials.append((middle, reading(middle)))
        if middle > trip:
            high = middle
        else:
            low = middle
    return trials


def log_of(trials):
    return (["Circuit: dt_offset"] + [f"trial {value:.6g} {reading:.6g}" for value, reading in trials]
            + ["charge 1.275 4.2e-14 7.5e-13", "input 1.275 3.1e-14"])


def test_bisection_by_hand():
    trials = decision.read_trials(log_of(bisection(1.234e-3)))
    assert len(trials) == 2 + decision.STEPS
    assert decision.offset(trials, VDD) == pytest.approx(1.234e-3, abs=decision.RESOLUTION / 2)


@pytest.mark.parametrize("low, high, bound", [(-VDD, -VDD, BRACKET), (VDD, VDD, -BRACKET)])
def test_bracket_alike_gives_the_bound(low, high, bound):
    assert decision.offset([(-BRACKET, low), (BRACKET, high)], VDD) == bound


def test_bracket_apart_in_wrong_sense_fails():
    with pytest.raises(DecisionError, match="swapped"):
        decision.offset([(-BRACKET, VDD), (BRACKET, -VDD)], VDD)


@pytest.mark.parametrize("trials", [[], [(-BRACKET, -VDD)]], ids=["empty", "one_trial"])
def test_missing_trials_fail(trials):
    with pytest.raises(DecisionError, match="trials"):
        decision.offset(trials, VDD)


def test_log_without_trials_fails():
    with pytest.raises(DecisionError):
        decision.offset(decision.read_trials(["Circuit: dt_offset", "Error: no such vector"]), VDD)


@pytest.mark.parametrize("line", ["trial 0.1 nan", "trial abc 1.8", "trial 0.1", "trial 0.1 1.8 1.8"])
def test_garbled_trial_line_fails(line):
    lines = log_of(bisection(1.234e-3))
    lines.insert(5, line)
    with pytest.raises(DecisionError, match="unreadable"):
        decision.read_trials(lines)


@pytest.mark.parametrize("reading", [0.4 * VDD, -0.4 * VDD, 0.0])
def test_undecided_trial_fails(reading):
    trials = bisection(1.234e-3)
    trials[6] = (trials[6][0], reading)
    with pytest.raises(DecisionError, match="undecided"):
        decision.offset(trials, VDD)


def test_non_number_trial_fails():
    trials = bisection(1.234e-3)
    trials[4] = (trials[4][0], math.nan)
    with pytest.raises(DecisionError, match="not a number"):
        decision.offset(trials, VDD)


def test_low_decision_above_high_one_fails():
    trials = bisection(1.234e-3)
    assert trials[2] == (0.0, -VDD)
    trials[2] = (0.0, VDD)
    with pytest.raises(DecisionError, match="decided low above"):
        decision.offset(trials, VDD)


@pytest.mark.parametrize("trials", [
    [(-BRACKET, -VDD), (BRACKET, -VDD), (0.0, VDD)],
    [(-BRACKET, VDD), (BRACKET, VDD), (0.1, -VDD)],
], ids=["high_below_low_end", "low_above_high_end"])
def test_low_decision_above_high_one_past_the_bracket_fails(trials):
    with pytest.raises(DecisionError):
        decision.offset(trials, VDD)


@pytest.mark.parametrize("vdd", [0.0, -1.8, math.nan])
def test_bad_supply_for_offset_fails(vdd):
    trials = bisection(1.234e-3)
    trials[6] = (trials[6][0], 0.0)
    with pytest.raises(DecisionError):
        decision.offset(trials, vdd)


def test_bisection_short_of_resolution_fails():
    trials = bisection(1.234e-3)[:-1]
    with pytest.raises(DecisionError, match="closed only"):
        decision.offset(trials, VDD)


def test_bracket_alone_with_ends_apart_fails():
    with pytest.raises(DecisionError, match="closed only"):
        decision.offset([(-BRACKET, -VDD), (BRACKET, VDD)], VDD)


# ----------------------------------------------------------------------------
# Decision figures
# ----------------------------------------------------------------------------
# Every decision here is faster than 0.7 ns and every kick smaller than
# 30 fC, so that one changed cycle is the slowest or the largest.

CYCLES = [
    # mode   sense   OUT      OUTB     kick     supply
    (1.15,   "up",   0.62e-9, 0.51e-9, 23e-15, -360e-15),
    (1.15,   "down", 0.55e-9, 0.66e-9, 22e-15, -362e-15),
    (1.275,  "up",   0.60e-9, 0.48e-9, 26e-15, -344e-15),
    (1.275,  "down", 0.50e-9, 0.63e-9, 25e-15, -346e-15),
    (1.40,   "up",   0.58e-9, 0.46e-9, 28e-15, -338e-15),
    (1.40,   "down", 0.47e-9, 0.61e-9, 27e-15, -340e-15),
]
INPUTS = [(1.275, 11.7e-15)]


def changed(index, **values):
    names = ("mode", "sense", "out", "outb", "kick", "supply")
    cycles = list(CYCLES)
    row = dict(zip(names, cycles[index]))
    row.update(values)
    cycles[index] = tuple(row[name] for name in names)
    return cycles


def test_figures_by_hand():
    # Slowest is OUTB at 1.15 V down, 0.66 ns. Largest kick is 28 fC at
    # 1.40 V up. The mean supply charge is 348.33 fC, and 1.8 V times it
    # is 627.0 fJ.
    figures, worst, kick = decision.delay_figures(CYCLES, INPUTS, VDD)
    assert figures["tdec_ns"] == pytest.approx(0.66)
    assert figures["kick_fc"] == pytest.approx(28.0)
    assert figures["energy_fj"] == pytest.approx(627.0)
    assert figures["cin_ff"] == pytest.approx(11.7)
    assert worst == (1.15, "down")
    assert kick == (1.4, "up")


@pytest.mark.parametrize("index, output", [(0, "out"), (1, "outb"), (4, "outb"), (5, "out")],
                         ids=["first_mode_up", "first_mode_down", "last_mode_up", "last_mode_down"])
def test_slowest_decision_in_both_orders(index, output):
    figures, worst, _ = decision.delay_figures(changed(index, **{output: 0.9e-9}), INPUTS, VDD)
    assert figures["tdec_ns"] == pytest.approx(0.9)
    assert worst == (round(CYCLES[index][0], 6), CYCLES[index][1])


@pytest.mark.parametrize("index", [0, 1, 4, 5],
                         ids=["first_mode_up", "first_mode_down", "last_mode_up", "last_mode_down"])
def test_largest_kick_in_both_orders(index):
    figures, _, kick = decision.delay_figures(changed(index, kick=40e-15), INPUTS, VDD)
    assert figures["kick_fc"] == pytest.approx(40.0)
    assert kick == (round(CYCLES[index][0], 6), CYCLES[index][1])


def test_missing_cycle_fails():
    with pytest.raises(DecisionError, match="no down cycle at 1.275"):
        decision.delay_figures(CYCLES[:3] + CYCLES[4:], INPUTS, VDD)


def test_repeated_cycle_fails():
    with pytest.raises(DecisionError, match="twice"):
        decision.delay_figures(CYCLES + [CYCLES[2]], INPUTS, VDD)


@pytest.mark.parametrize("output", ["out", "outb"])
@pytest.mark.parametrize("value", [0.0, -0.1e-9, math.nan, math.inf])
def test_bad_decision_time_fails(output, value):
    with pytest.raises(DecisionError, match="settles"):
        decision.delay_figures(changed(3, **{output: value}), INPUTS, VDD)


@pytest.mark.parametrize("name", ["kick", "supply"])
def test_non_number_charge_fails(name):
    with pytest.raises(DecisionError, match="not numbers"):
        decision.delay_figures(changed(2, **{name: math.nan}), INPUTS, VDD)


@pytest.mark.parametrize("inputs", [[], [(1.275, 0.0)], [(1.275, -11.7e-15)], [(1.275, math.nan)],
                                    INPUTS + INPUTS],
                         ids=["missing", "zero", "negative", "nan", "twice"])
def test_bad_input_capacitance_fails(inputs):
    with pytest.raises(DecisionError, match="input capacitance"):
        decision.delay_figures(CYCLES, inputs, VDD)


@pytest.mark.parametrize("vdd", [0.0, -1.8, math.nan, "1.8"])
def test_bad_supply_fails(vdd):
    with pytest.raises(DecisionError, match="supply"):
        decision.delay_figures(CYCLES, INPUTS, vdd)


TRIPS = {1.15: -0.8e-3, 1.275: -2.1e-3, 1.4: 1.3e-3}


def searched(trip):
    """Trials of the delay deck's search under the tap, and the trip it takes from them."""
    trials = bisection(trip, decision.SEARCH_STEPS, decision.SEARCH)
    lows = [value for value, reading in trials if reading < 0]
    highs = [value for value, reading in trials if reading > 0]
    if not (lows and highs):
        return trials, 0.0
    return trials, (max(lows) + min(highs)) / 2


def search_lines(trips=TRIPS):
    lines = []
    for mode, trip in trips.items():
        trials, taken = searched(trip)
        lines += [f"search {mode} {value:.9g} {reading:.6g}" for value, reading in trials]
        lines.append(f"trip {mode} {taken:.9g}")
    return lines


def delay_log(cycles=CYCLES, inputs=INPUTS, trips=TRIPS):
    lines = ["Circuit: dt_delay"] + search_lines(trips)
    lines += [f"cycle {mode} {sense} {out:.6E} {outb:.6E} {kick:.6E} {supply:.6E}"
              for mode, sense, out, outb, kick, supply in cycles]
    lines += [f"input {mode} {value:.6E}" for mode, value in inputs]
    return lines


def test_cycle_lines_read_back():
    cycles, inputs = decision.read_cycles(delay_log())
    assert [cycle[:2] for cycle in cycles] == [cycle[:2] for cycle in CYCLES]
    assert cycles[3][2:] == pytest.approx(CYCLES[3][2:])
    assert inputs == [pytest.approx(INPUTS[0])]


@pytest.mark.parametrize("line", ["cycle 1.275 up   2.6911E-14 -3.26742E-13", "cycle 1.275 sideways 1 1 1 1",
                                  "input 1.275", "input 1.275 nan"])
def test_garbled_cycle_line_fails(line):
    with pytest.raises(DecisionError, match="unreadable"):
        decision.read_cycles(delay_log() + [line])


# ----------------------------------------------------------------------------
# Post step
# ----------------------------------------------------------------------------

def test_post_offset(tmp_path, monkeypatch, capsys):
    code, output = post(tmp_path, monkeypatch, capsys, log_of(bisection(-2.5e-3)), "offset")
    assert code == 0, output.err
    assert printed(output.out, "offset_mv") == pytest.approx(-2.5, abs=0.05)


def test_post_delay(tmp_path, monkeypatch, capsys):
    code, output = post(tmp_path, monkeypatch, capsys, delay_log(), "delay")
    assert code == 0, output.err
    assert printed(output.out, "tdec_ns") == pytest.approx(0.66)
    assert printed(output.out, "kick_fc") == pytest.approx(28.0)
    assert printed(output.out, "energy_fj") == pytest.approx(627.0)
    assert printed(output.out, "cin_ff") == pytest.approx(11.7)
    assert "slowest decision down at 1.15 V" in output.out


@pytest.mark.parametrize("which", ["offset", "delay"])
def test_post_without_log_fails(which, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert decision.main([which]) == 1
    assert "no bench log" in capsys.readouterr().err


@pytest.mark.parametrize("which", ["offset", "delay"])
def test_post_without_supply_fails(which, tmp_path, monkeypatch, capsys):
    lines = log_of(bisection(1e-3)) if which == "offset" else delay_log()
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert decision.main([which]) == 1
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    assert decision.main([which]) == 1


@pytest.mark.parametrize("vdd", ["0", "-1.8", "nan"])
def test_post_delay_on_bad_supply_fails(vdd, tmp_path, monkeypatch, capsys):
    code, _ = post(tmp_path, monkeypatch, capsys, delay_log(), "delay", vdd)
    assert code == 1


@pytest.mark.parametrize("vdd", ["0", "-1.8", "nan"])
def test_post_offset_on_bad_supply_fails(vdd, tmp_path, monkeypatch, capsys):
    trials = bisection(1.234e-3)
    trials[6] = (trials[6][0], 0.0)
    code, _ = post(tmp_path, monkeypatch, capsys, log_of(trials), "offset", vdd)
    assert code == 1


@pytest.mark.parametrize("which", ["offset", "delay"])
def test_post_on_log_without_figures_fails(which, tmp_path, monkeypatch, capsys):
    lines = ["Circuit: dt_offset", "Error: measure up_out failed", "ngspice-45 done"]
    code, _ = post(tmp_path, monkeypatch, capsys, lines, which)
    assert code == 1


def test_post_without_directory_or_bench_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert decision.main(["offset"]) == 1
    assert decision.main(["ramp"]) == 2
    assert decision.main([]) == 2


# ----------------------------------------------------------------------------
# Offset by a slow ramp
# ----------------------------------------------------------------------------
# Seed 3 gave -3.8 mV in tt_mm at the present sizes, in a survey of seeds 1
# to 12. A change of sizes draws the samples afresh, so the check that the
# sample lies past 2 mV then asks for a new survey of the seeds. Past 2 mV a factor of 2
# moves the trip by over 1 mV and a swapped sign by over 4 mV, so the 0.3 mV
# bound catches either. The ramp starts 1.5 mV below the bisected trip.

SEED          = 3
RAMP_BELOW    = 1.5e-3       # V, first cycle below the bisected trip
RAMP_STEP     = 0.05e-3      # V a cycle
RAMP_CYCLES   = 60
RAMP_READ     = 4.5          # ns after the edge, as the offset deck reads
AGREEMENT     = 0.3e-3       # V
LEAST_OFFSET  = 2e-3         # V

RAMP = re.compile(rf"^ramp\s+({NUMBER})\s+({NUMBER})\s*$")


def ramp_deck(start):
    """The offset deck's circuit with the inputs on a slow ramp from start, read at every cycle."""
    circuit = decision.offset_deck().split(".control")[0].splitlines()
    circuit = [line for line in circuit if not line.startswith(("VINP", "VINN"))]
    end = RAMP_CYCLES * decision.PERIOD
    last = start + RAMP_STEP * RAMP_CYCLES

    def source(name, node, sign):
        return (f"{name} {node} 0 pwl(0 {{vcm {sign} {start / 2:.9g}}} "
                f"{end:g}n {{vcm {sign} {last / 2:.9g}}})")

    edge = 1 + decision.EDGE / 2
    control = [".control",
               f"tran 20p {end:g}n",
               "let cycle = 0",
               f"while cycle < {RAMP_CYCLES}",
               f"  let edge = ({edge:g} + cycle*{decision.PERIOD:g})*1e-9",
               f"  let read = (1 + {RAMP_READ:g} + cycle*{decision.PERIOD:g})*1e-9",
               "  set edge = \"$&edge\"",
               "  set read = \"$&read\"",
               "  meas tran inp_edge find v(inp) at=$edge",
               "  meas tran inn_edge find v(inn) at=$edge",
               "  meas tran out_read find v(out) at=$read",
               "  meas tran outb_read find v(outb) at=$read",
               "  let differential = inp_edge - inn_edge",
               "  let q = out_read - outb_read",
               "  echo \"ramp $&differential $&q\"",
               "  let cycle = cycle + 1",
               "end",
               "quit", ".endc", ".end", ""]
    return "\n".join(circuit + [source("VINP", "inp", "+"), source("VINN", "inn", "-")] + control)


def test_offset_agrees_with_slow_ramp(netlist):
    lines = simulate(prepare(decision.offset_deck(), netlist, "tt_mm", SEED), f"offset at seed {SEED}")
    bisected = decision.offset(decision.read_trials(lines), VDD)
    assert abs(bisected) > LEAST_OFFSET, f"seed {SEED} gave {bisected * 1e3:.3f} mV"

    ramp = simulate(prepare(ramp_deck(bisected - RAMP_BELOW), netlist, "tt_mm", SEED), f"ramp at seed {SEED}")
    readings = [(float(found.group(1)), float(found.group(2)))
                for found in map(RAMP.match, ramp) if found]
    assert len(readings) == RAMP_CYCLES, "\n".join(ramp[-20:])
    assert all(abs(q) > decision.DECIDED * VDD for _, q in readings)
    decisions = [q > 0 for _, q in readings]
    assert not decisions[0] and decisions[-1], "the ramp window does not hold the trip"
    first = decisions.index(True)
    assert all(decisions[first:]), "the decision turns more than once on the ramp"

    ramped = readings[first][0]
    assert abs(ramped - bisected) < AGREEMENT, f"ramp {ramped * 1e3:.3f} mV, bisection {bisected * 1e3:.3f} mV"


# ----------------------------------------------------------------------------
# Decision time against the latch time constant
# ----------------------------------------------------------------------------
# The latch is held at its balanced point by a 1 H inductor from DP to DN,
# a short for the operating point and open at 1 GHz. OUT and OUTB are held
# at the rails of a previous decision, so the hold latch loads DP as it does
# while it holds. C is read from that small-signal run, as the imaginary
# part of the admittance at DP with the current driven into DP and DN in
# opposite senses, which counts the DP to DN capacitance twice as the
# regeneration does.
#
# The decision time grows as tau ln(1/overdrive), so the times at 5 and
# 0.5 mV differ by tau ln 10. Both delay runs centre the input on the trip
# that the offset deck finds at tt, and the mean of the up and down cycles
# cancels what is left of it to first order. The bounds of 0.7 and 1.6 on
# simulated over hand tau fail a hand tau off by a factor of 2 either way
# for any ratio from 0.8 to 1.4.

PROBE_MODE    = 1.275        # V
FREQUENCY     = 1e9          # Hz
LARGE         = 5e-3         # V overdrive
SMALL         = 0.5e-3       # V overdrive
BALANCE       = 1e-3         # V, largest DP to DN difference at the balanced point
RATIO         = (0.7, 1.6)   # simulated over hand tau

PROBE = re.compile(rf"^(gm|node|balance)\s+(\S+)\s+({NUMBER})\s*$")


def latch_devices(netlist):
    """Names and models of the latch devices whose gate is DP."""
    found = []
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].upper().startswith("XMLATCH_") and fields[2] == "DP":
            found.append((fields[0].lower(), fields[5]))
    return found


def probe_deck(netlist):
    probe = netlist.replace(HEADER, HEADER.replace("dtcomp", "dtprobe") + " DP DN")
    lines = ["* latch at its balanced point",
             f'.lib "{sizes.library()}" tt', ".temp 27", probe,
             f"VDD   vdd  0 {VDD}",
             f"VCLK  clk  0 {VDD}",
             f"VINP  inp  0 {PROBE_MODE}",
             f"VINN  inn  0 {PROBE_MODE}",
             f"VOUT  out  0 {VDD}",
             "VOUTB outb 0 0",
             "XDUT inp inn clk out outb vdd 0 dp dn dtprobe",
             "LBAL dp dn 1",
             "IDP  0 dp dc 0 ac 1",
             "IDN  0 dn dc 0 ac -1",
             ".control", "op",
             "let balance = v(dp) - v(dn)",
             "echo \"balance dp $&balance\""]
    for name, model in latch_devices(netlist):
        lines += [f"let gm = @m.xdut.{name}.m{model}[gm]", f"echo \"gm {name} $&gm\""]
    lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              f"let node = imag(1/v(dp))/(2*pi*{FREQUENCY:g})",
              "echo \"node dp $&node\"",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def centred_delay_deck(overdrive):
    """The delay deck at one overdrive about the trip point that its own search finds.

    The tap resistance is cut to 1 ohm so that the kick through the tap
    leaves the small overdrive alone.
    """
    text = decision.delay_deck()
    text = replace_once(text, f"RTAP ref tap {decision.TAP_RESISTANCE}", "RTAP ref tap 1")
    text = replace_once(text, f".param overdrive={decision.OVERDRIVE}", f".param overdrive={overdrive:g}")
    shift = f" + {decision.OVERDRIVE}\n"
    assert text.count(shift) == 3 * len(decision.COMMON_MODES)
    return text.replace(shift, f" + {overdrive:g}\n")


def decision_time(lines):
    """Mean over the up and down cycles of the slower output's time at PROBE_MODE."""
    cycles, _ = decision.read_cycles(lines)
    times = {sense: max(out, outb) for mode, sense, out, outb, _, _ in cycles if abs(mode - PROBE_MODE) < 1e-6}
    assert set(times) == {"up", "down"}, "\n".join(lines[-20:])
    return (times["up"] + times["down"]) / 2


def test_decision_time_follows_latch_time_constant(netlist):
    with concurrent.futures.ThreadPoolExecutor(max_workers=cpus.count()) as pool:
        probe = pool.submit(simulate, probe_deck(netlist), "latch balanced point")
        delays = {overdrive: pool.submit(simulate, prepare(centred_delay_deck(overdrive), netlist),
                                         f"decision at {overdrive * 1e3:g} mV")
                  for overdrive in (LARGE, SMALL)}
        matches = [PROBE.match(line) for line in probe.result()]
        times = {overdrive: decision_time(run.result()) for overdrive, run in delays.items()}

    values = [(match.group(1), match.group(2), float(match.group(3))) for match in matches if match]
    balance = [value for kind, _, value in values if kind == "balance"]
    gm = [value for kind, _, value in values if kind == "gm"]
    node = [value for kind, _, value in values if kind == "node"]
    assert len(balance) == 1 and abs(balance[0]) < BALANCE
    assert gm and len(gm) == len(latch_devices(netlist)) and all(value > 0 for value in gm)
    assert len(node) == 1 and node[0] > 0

    tau = node[0] / sum(gm)
    simulated = (times[SMALL] - times[LARGE]) / math.log(LARGE / SMALL)
    ratio = simulated / tau
    assert RATIO[0] < ratio < RATIO[1], (f"hand tau {tau * 1e12:.1f} ps, simulated {simulated * 1e12:.1f} ps "
                                         f"from {times[LARGE] * 1e9:.3f} and {times[SMALL] * 1e9:.3f} ns")


# ----------------------------------------------------------------------------
# Trip search under the tap
# ----------------------------------------------------------------------------

def test_trip_search_reads_back():
    searches, trips = decision.read_searches(delay_log())
    figures, worst = decision.trip_figures(searches, trips, VDD)
    assert worst == 1.275
    assert figures["trip_mv"] == pytest.approx(-2.1, abs=decision.SEARCH_RESOLUTION * 1e3)


@pytest.mark.parametrize("trips, worst", [
    ({1.15: -3.0e-3, 1.275: 1.0e-3, 1.4: 2.0e-3}, 1.15),
    ({1.15: 1.0e-3, 1.275: 2.0e-3, 1.4: -3.0e-3}, 1.4),
], ids=["first", "last"])
def test_trip_furthest_from_zero_is_picked(trips, worst):
    figures, found = decision.trip_figures(*decision.read_searches(search_lines(trips)), VDD)
    assert found == worst
    assert figures["trip_mv"] == pytest.approx(trips[worst] * 1e3, abs=decision.SEARCH_RESOLUTION * 1e3)


def test_trip_that_the_trials_do_not_give_fails():
    lines = [line if not line.startswith("trip 1.275") else "trip 1.275 0.0005" for line in search_lines()]
    with pytest.raises(DecisionError, match="its trials give"):
        decision.trip_figures(*decision.read_searches(lines), VDD)


@pytest.mark.parametrize("trip", [0.0401, -0.0401], ids=["above", "below"])
def test_trip_past_the_search_fails(trip):
    lines = search_lines({1.15: -0.8e-3, 1.275: trip, 1.4: 1.3e-3})
    with pytest.raises(DecisionError, match="beyond"):
        decision.trip_figures(*decision.read_searches(lines), VDD)


def test_missing_trip_search_fails():
    lines = [line for line in search_lines() if " 1.4 " not in line]
    with pytest.raises(DecisionError, match="no trip search at 1.4"):
        decision.trip_figures(*decision.read_searches(lines), VDD)


@pytest.mark.parametrize("line", ["search 1.15 abc 1.8", "trip 1.15", "search 1.15 0.01"])
def test_garbled_search_line_fails(line):
    with pytest.raises(DecisionError, match="unreadable"):
        decision.read_searches(search_lines() + [line])


# ----------------------------------------------------------------------------
# Charge figures of the offset bench
# ----------------------------------------------------------------------------

CHARGE_LINES = ["charge 1.275 4.2e-14 7.5e-13", "input 1.275 3.1e-14"]


def test_charge_figures_by_hand():
    figures = decision.charge_figures(CHARGE_LINES, VDD)
    assert figures["kick_fc"] == pytest.approx(42.0)
    assert figures["energy_fj"] == pytest.approx(1.8 * 750.0)
    assert figures["cin_ff"] == pytest.approx(31.0)


@pytest.mark.parametrize("lines", [
    CHARGE_LINES[1:],
    CHARGE_LINES[:1],
    CHARGE_LINES + CHARGE_LINES[:1],
    ["charge 1.275 4.2e-14 -7.5e-13", CHARGE_LINES[1]],
    ["charge 1.275 4.2e-14 nan", CHARGE_LINES[1]],
    [CHARGE_LINES[0], "input 1.275 -3.1e-14"],
    ["charge 1.275 4.2e-14", CHARGE_LINES[1]],
], ids=["no_charge", "no_input", "two_charges", "negative_supply", "nan_supply", "negative_input", "garbled"])
def test_charge_figures_refuse_bad_lines(lines):
    with pytest.raises(DecisionError):
        decision.charge_figures(lines, VDD)


# ----------------------------------------------------------------------------
# Kick run outside the specification
# ----------------------------------------------------------------------------

def test_kick_deck_carries_models_and_cell():
    text = kick.deck(".subckt dtcomp_plain INP INN CLK OUT OUTB VDD VSS\n.ends", "dtcomp_plain", "ss", 85)
    lines = text.splitlines()
    assert lines[0].startswith("* ---")
    assert f'.lib "{sizes.library()}" ss' in lines and ".temp 85" in lines and f".param vdd={kick.VDD}" in lines
    assert "XDUT inp inn clk out outb vdd 0 dtcomp_plain" in lines
    assert not any(line.endswith(" dtcomp") for line in lines)


@pytest.mark.parametrize("stdout, code", [("cycle 1.15 up 1e-9\n", 0), ("", 1)], ids=["garbled", "failed"])
def test_kick_run_that_cannot_be_read_fails(stdout, code, monkeypatch):
    monkeypatch.setattr(kick.spice, "run", lambda *args, **kwargs: (stdout, "", code))
    with pytest.raises(kick.KickError):
        kick.figures("", "dtcomp", "tt", 27)

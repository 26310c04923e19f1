# ----------------------------------------------------------------------------
# decision.py  double-tail comparator offset and decision benches
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

from ..flow.spice import NUMBER
from . import post

PERIOD       = 10.0                  # ns, 100 MHz
EDGE         = 0.1                   # ns, clock rise and fall
BRACKET      = 0.3                   # V, each way of zero differential
RESOLUTION   = 0.1e-3                # V, bisection closes within this
STEPS        = 13                    # bisections, 0.6 V / 2**13 = 73 uV
OVERDRIVE    = 5e-3                  # V, about the trip point under the tap
SEARCH       = 0.04                  # V, bracket of the trip search under the tap
SEARCH_STEPS = 9                     # bisections, 0.08 V / 2**9 = 0.16 mV
SEARCH_RESOLUTION = 0.2e-3           # V
COMMON_MODES = (1.15, 1.275, 1.40)   # V, the span of the ladder taps
OFFSET_MODE  = 1.275                 # V, middle of the taps
TAP_RESISTANCE  = "1k"               # tap source resistance
TAP_CAPACITANCE = "2p"               # tap capacitance
LOAD         = "5f"                  # each hold-latch output
SETTLED      = 0.1                   # of VDD, an output settles within this of its rail
DECIDED      = 0.5                   # of VDD, least |OUT - OUTB| read as a decision

TRIAL = re.compile(rf"^trial\s+({NUMBER})\s+({NUMBER})\s*$")
CHARGE = re.compile(rf"^charge\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$")
CYCLE = re.compile(rf"^cycle\s+({NUMBER})\s+(up|down)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$")
INPUT = re.compile(rf"^input\s+({NUMBER})\s+({NUMBER})\s*$")
SEARCHED = re.compile(rf"^search\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$")
TRIP = re.compile(rf"^trip\s+({NUMBER})\s+({NUMBER})\s*$")


class DecisionError(RuntimeError):
    """Bench output that cannot be read or judged."""


def _banner(name, what):
    rule = "* " + "-" * 76
    return [rule, f"* {name}.sp  {what}", rule,
            "* Written by mouse_ladder.measure.decision, do not edit.", ""]


def _comparator():
    """The comparator with its output loads, and the control block's operating point."""
    return ["XDUT inp inn clk out outb vdd 0 dtcomp",
            f"COUT  out  0 {LOAD}",
            f"COUTB outb 0 {LOAD}",
            "",
            ".control",
            "op"]


def clock(start):
    high = PERIOD / 2 - EDGE
    return f"VCLK clk 0 pulse(0 {{vdd}} {start}n {EDGE}n {EDGE}n {high:g}n {PERIOD:g}n)"


# ----------------------------------------------------------------------------
# Offset bench
# ----------------------------------------------------------------------------
# One decision a trial, from the rising edge at 1 ns, read 4.5 ns later
# so that a trial within 0.1 mV of the trip point has settled at ss.
# The bracket ends are tried first, and the bisection runs only where they
# decide apart in the right sense; the post step reads every trial.

def offset_deck():
    lines = _banner("dt_offset", "input offset by bracket and bisection") + [
        f".param vcm={OFFSET_MODE}",
        "VDD  vdd 0 {vdd}",
        clock(1),
        "VCM  cm  0 {vcm}",
        "VINP inp 0 {vcm}",
        "VINN inn 0 dc {vcm} ac 1",
        *_comparator(),
        "let cm = v(cm)",
        "set cm = \"$&cm\"",
        f"set low = -{BRACKET}",
        f"set high = {BRACKET}",
    ]

    def trial(value):
        return [f"let vp = $cm + {value}/2",
                f"let vn = $cm - {value}/2",
                "alter vinp dc = $&vp",
                "alter vinn dc = $&vn",
                *_decision("5.5n", f"trial {value}")]

    lines += search(trial, STEPS)

    # Charge and energy at zero differential, read at the second edge for
    # the reason given at the decision bench, and the input capacitance
    # with CLK low.
    lines += ["alter vinp dc = $cm",
              "alter vinn dc = $cm",
              "tran 20p 21n",
              "meas tran kick integ i(vinn) from=11n to=16n",
              "meas tran supply integ i(vdd) from=11n to=21n",
              "let kick = -kick",
              "let supply = -supply",
              "echo \"charge $cm $&kick $&supply\"",
              "ac lin 1 1meg 1meg",
              "let input = -imag(i(vinn)/v(inn))/(2*pi*1e6)",
              "echo \"input $cm $&input\"",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _decision(stop, label):
    """A run to stop and the printed OUT - OUTB at its end, as the vector q."""
    return [f"tran 20p {stop}",
            "let q = v(out)[length(v(out)) - 1] - v(outb)[length(v(outb)) - 1]",
            f"echo \"{label} $&q\""]


def search(trial, steps):
    """Control lines of the bracket trials and the bisection between the variables low and high."""

    # Vectors live in the plot of the run that made them, so the search
    # state is kept in variables across the trials.
    lines = trial("$low") + ["set qlow = \"$&q\""]
    lines += trial("$high") + ["set qhigh = \"$&q\""]
    lines += ["if $qlow < 0 and $qhigh > 0",
              "set step = 0",
              f"while $step < {steps}",
              "let middle = ($low + $high)/2",
              "set middle = \"$&middle\""]
    lines += ["  " + line for line in trial("$middle")]
    lines += ["  if q > 0",
              "    set high = $middle",
              "  else",
              "    set low = $middle",
              "  end",
              "  let step = $step + 1",
              "  set step = \"$&step\"",
              "end",
              "end"]
    return lines


def read_trials(lines):
    trials = []
    for line in lines:
        found = TRIAL.match(line.strip())
        if found:
            trials.append((float(found.group(1)), float(found.group(2))))
        elif line.strip().startswith("trial"):
            raise DecisionError(f"unreadable trial line {line.strip()!r}")
    return trials


def offset(trials, vdd, bracket=BRACKET, resolution=RESOLUTION):
    """Trip point in V from (differential, OUT - OUTB) trials, or the bracket bound where none lies inside."""
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise DecisionError(f"supply {vdd!r} V is not a positive voltage")
    if len(trials) < 2:
        raise DecisionError(f"the bench gave {len(trials)} trials, and the bracket alone needs 2")
    for differential, reading in trials:
        if not (math.isfinite(differential) and math.isfinite(reading)):
            raise DecisionError(f"trial {differential} gave {reading}, which is not a number")
        if abs(differential) > bracket * (1 + 1e-9):
            raise DecisionError(f"trial {differential} V lies outside the {bracket} V bracket")
        if abs(reading) < DECIDED * vdd:
            raise DecisionError(f"trial {differential} V left OUT - OUTB at {reading} V, undecided")
    (low, low_reading), (high, high_reading) = trials[0], trials[1]
    if abs(low + bracket) > 1e-9 or abs(high - bracket) > 1e-9:
        raise DecisionError(f"the bracket trials are {low} and {high} V, not -{bracket} and {bracket} V")
    if low_reading > 0 and high_reading < 0:
        raise DecisionError("OUT is high at the low end of the bracket and low at the high end, the sense is swapped")
    lows = [differential for differential, reading in trials if reading < 0]
    highs = [differential for differential, reading in trials if reading > 0]
    if lows and highs and max(lows) >= min(highs):
        raise DecisionError(f"a trial at {max(lows)} V decided low above one at {min(highs)} V that decided high")
    if low_reading > 0:
        return -bracket
    if high_reading < 0:
        return bracket
    if min(highs) - max(lows) > resolution * (1 + 1e-6):
        raise DecisionError(f"the bisection closed only to {(min(highs) - max(lows)) * 1e3:.3f} mV")
    return (max(lows) + min(highs)) / 2


def charge_figures(lines, vdd):
    """Kick charge and energy of one decision and the input capacitance, from the offset bench."""
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise DecisionError(f"supply {vdd!r} V is not a positive voltage")
    charges, inputs = [], []
    for line in lines:
        text = line.strip()
        found = CHARGE.match(text)
        if found:
            charges.append((float(found.group(2)), float(found.group(3))))
            continue
        found = INPUT.match(text)
        if found:
            inputs.append(float(found.group(2)))
            continue
        if text.startswith(("charge", "input")):
            raise DecisionError(f"unreadable line {text!r}")
    if len(charges) != 1 or not all(math.isfinite(value) for value in charges[0]):
        raise DecisionError(f"the bench gave {charges} for the charges of a decision, not one pair of numbers")
    if charges[0][1] <= 0:
        raise DecisionError(f"the supply gave {charges[0][1]} C in a cycle, not a positive charge")
    if len(inputs) != 1 or not (math.isfinite(inputs[0]) and inputs[0] > 0):
        raise DecisionError(f"the bench gave {inputs} for the input capacitance, not one positive value")
    kick, supply = charges[0]
    return {"kick_fc": kick * 1e15, "energy_fj": supply * vdd * 1e15, "cin_ff": inputs[0] * 1e15}


# ----------------------------------------------------------------------------
# Decision bench
# ----------------------------------------------------------------------------
# The reference input is fed from a tap behind the ladder's source
# resistance, and the ammeter VTAP sits at the pin, so the charge that the
# comparator draws is read where the tap delivers it. The kick through the
# tap moves the trip point by some millivolts, so each common mode first
# finds the trip point under the tap and then runs four cycles at 5 mV
# about it, low, low, high and low again, so that the hold latch changes
# state at the third and fourth edges. The first decision after the
# operating point starts with the pair's common source near VCM - VT and
# kicks the tap later than every decision after it, which moved its trip
# point by up to 6 mV at ss, so it is never measured. A search trial reads
# the second of two decisions for the same reason. VSHIFT carries the
# search differential on top of the stepped input.

def delay_deck():
    up, down = 22.0, 32.0
    lines = _banner("dt_delay", "decision time, kick charge and energy") + [
        f".param vcm={COMMON_MODES[0]}",
        f".param overdrive={OVERDRIVE}",
        "VDD  vdd 0 {vdd}",
        clock(2),
        "VREF ref 0 dc {vcm} ac 1",
        f"RTAP ref tap {TAP_RESISTANCE}",
        f"CTAP tap 0 {TAP_CAPACITANCE}",
        "VTAP tap inn 0",
        "VSTEP step 0 pwl(0 {vcm - overdrive} 19n {vcm - overdrive} 19.1n {vcm + overdrive} "
        "29n {vcm + overdrive} 29.1n {vcm - overdrive})",
        "VSHIFT inp step 0",
        *_comparator(),
        "let half = v(vdd)/2",
        f"let settled_high = v(vdd)*{1 - SETTLED}",
        f"let settled_low = v(vdd)*{SETTLED}",
        "set half = \"$&half\"",
        "set settled_high = \"$&settled_high\"",
        "set settled_low = \"$&settled_low\"",
    ]

    def trial(value):
        return [f"let shift = {value} + {OVERDRIVE}",
                "alter vshift dc = $&shift",
                *_decision("16.5n", f"search $cm {value}")]

    for mode in COMMON_MODES:
        lines += [f"alterparam vcm = {mode}",
                  "reset",
                  f"set cm = {mode}",
                  f"set low = -{SEARCH}",
                  f"set high = {SEARCH}"]
        lines += search(trial, SEARCH_STEPS)
        lines += ["let trip = ($low + $high)/2",
                  "echo \"trip $cm $&trip\"",
                  "alter vshift dc = $&trip",
                  "tran 5p 42n",
                  f"meas tran up_out trig v(clk) val=$half rise=3 targ v(out) val=$settled_high rise=1 td={up}n",
                  f"meas tran up_outb trig v(clk) val=$half rise=3 targ v(outb) val=$settled_low fall=1 td={up}n",
                  f"meas tran down_out trig v(clk) val=$half rise=4 targ v(out) val=$settled_low fall=1 td={down}n",
                  f"meas tran down_outb trig v(clk) val=$half rise=4 targ v(outb) val=$settled_high rise=1 td={down}n",
                  f"meas tran kick_up integ i(vtap) from={up}n to={up + PERIOD / 2}n",
                  f"meas tran kick_down integ i(vtap) from={down}n to={down + PERIOD / 2}n",
                  f"meas tran supply_up integ i(vdd) from={up}n to={up + PERIOD}n",
                  f"meas tran supply_down integ i(vdd) from={down}n to={down + PERIOD}n",
                  f"echo \"cycle {mode} up $&up_out $&up_outb $&kick_up $&supply_up\"",
                  f"echo \"cycle {mode} down $&down_out $&down_outb $&kick_down $&supply_down\""]

    # The small-signal run is at the operating point with CLK low, the
    # state in which a tap sees the comparator between decisions.
    lines += [f"alterparam vcm = {OFFSET_MODE}",
              "reset",
              "alter vshift dc = 0",
              "ac lin 1 1meg 1meg",
              "let input = imag(i(vtap)/v(inn))/(2*pi*1e6)",
              f"echo \"input {OFFSET_MODE} $&input\"",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_cycles(lines):
    cycles, inputs = [], []
    for line in lines:
        text = line.strip()
        found = CYCLE.match(text)
        if found:
            mode, sense = float(found.group(1)), found.group(2)
            out, outb, kick, supply = (float(found.group(index)) for index in range(3, 7))
            cycles.append((mode, sense, out, outb, kick, supply))
            continue
        found = INPUT.match(text)
        if found:
            inputs.append((float(found.group(1)), float(found.group(2))))
            continue
        if text.startswith(("cycle", "input")):
            raise DecisionError(f"unreadable line {text!r}")
    return cycles, inputs


def delay_figures(cycles, inputs, vdd, modes=COMMON_MODES):
    """Worst decision time over senses and common modes, the kick charge, energy and input capacitance."""
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise DecisionError(f"supply {vdd!r} V is not a positive voltage")
    wanted = {(mode, sense) for mode in modes for sense in ("up", "down")}
    found = {}
    for mode, sense, out, outb, kick, supply in cycles:
        key = (round(mode, 6), sense)
        if key in found:
            raise DecisionError(f"the {sense} cycle at {mode} V is given twice")
        for name, value in (("OUT", out), ("OUTB", outb)):
            if not (math.isfinite(value) and value > 0):
                raise DecisionError(f"{name} settles {value} s after the {sense} edge at {mode} V")
        if not (math.isfinite(kick) and math.isfinite(supply)):
            raise DecisionError(f"the charges of the {sense} cycle at {mode} V are not numbers")
        found[key] = (max(out, outb), kick, -supply)
    missing = sorted({(round(mode, 6), sense) for mode, sense in wanted} - set(found))
    if missing:
        raise DecisionError(f"the bench gave no {missing[0][1]} cycle at {missing[0][0]} V")
    if len(inputs) != 1 or not (math.isfinite(inputs[0][1]) and inputs[0][1] > 0):
        raise DecisionError(f"the bench gave {inputs} for the input capacitance, not one positive value")

    worst = max(found, key=lambda key: (found[key][0], key))
    kick = max(found, key=lambda key: (abs(found[key][1]), key))
    energies = [found[key][2] * vdd for key in found]
    figures = {
        "tdec_ns":   found[worst][0] * 1e9,
        "kick_fc":   found[kick][1] * 1e15,
        "energy_fj": sum(energies) / len(energies) * 1e15,
        "cin_ff":    inputs[0][1] * 1e15,
    }
    return figures, worst, kick


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dt_offset.sp").write_text(offset_deck())
    (folder / "dt_delay.sp").write_text(delay_deck())
    return [folder / "dt_offset.sp", folder / "dt_delay.sp"]


def read_searches(lines):
    """Trials of the trip search and the trip that the deck took, by common mode."""
    searches, trips = {}, {}
    for line in lines:
        text = line.strip()
        found = SEARCHED.match(text)
        if found:
            searches.setdefault(round(float(found.group(1)), 6), []).append(
                (float(found.group(2)), float(found.group(3))))
            continue
        found = TRIP.match(text)
        if found:
            mode = round(float(found.group(1)), 6)
            if mode in trips:
                raise DecisionError(f"the trip at {mode} V is given twice")
            trips[mode] = float(found.group(2))
            continue
        if text.startswith(("search", "trip")):
            raise DecisionError(f"unreadable line {text!r}")
    return searches, trips


def trip_figures(searches, trips, vdd, modes=COMMON_MODES):
    """The trip point under the tap at each common mode, read again from the trials and held to the deck's."""
    found = {}
    for mode in modes:
        key = round(mode, 6)
        if key not in searches or key not in trips:
            raise DecisionError(f"the bench gave no trip search at {mode} V")
        trip = offset(searches[key], vdd, SEARCH, SEARCH_RESOLUTION)
        if abs(trip) >= SEARCH:
            raise DecisionError(f"the trip point at {mode} V lies beyond the {SEARCH * 1e3:g} mV search")
        if abs(trip - trips[key]) > 1e-7:
            raise DecisionError(f"the deck took a trip of {trips[key]} V at {mode} V, and its trials give {trip} V")
        found[key] = trip
    worst = max(found, key=lambda key: (abs(found[key]), key))
    return {"trip_mv": found[worst] * 1e3}, worst


# ----------------------------------------------------------------------------
# Bench post steps
# ----------------------------------------------------------------------------

def read_log(path):
    path = Path(path)
    if not path.exists():
        raise DecisionError(f"no bench log at {path}")
    return path.read_text(errors="replace").splitlines()


def main(argv=None):
    step = post.command(argv, "mouse_ladder.measure.decision", ("offset", "delay"))
    if step is None:
        return 2
    try:
        log, vdd = post.run_log(DecisionError)
        lines = read_log(log)
        if step == "offset":
            trip = offset(read_trials(lines), vdd)
            print(f"offset_mv = {trip * 1e3:.4f}")
            for name, value in charge_figures(lines, vdd).items():
                print(f"{name} = {value:.6g}")
            return 0
        figures, worst, kick = delay_figures(*read_cycles(lines), vdd)
        trip, shifted = trip_figures(*read_searches(lines), vdd)
        figures.update(trip)
    except DecisionError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"* slowest decision {worst[1]} at {worst[0]} V, largest kick {kick[1]} at {kick[0]} V, "
          f"trip furthest from zero at {shifted} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# trip_shift.py  ten sampled comparators behind the ladder model
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import math
import re
import sys
import tempfile

from ..flow import cpus
from ..flow.spice import NUMBER
from ..measure import decision
from ..measure.linearity import LSB
from . import kick, sampled, seam, trim

COMPARATORS   = tuple(range(22, 22 + trim.SEGMENTS))   # C22 to C31 on T22 to T31, T31 at node A
CELL          = "dtcomp_sampled"
CASES         = ((seam.Point("ss", 85), "high", 32), (seam.Point("ff", 85), "low", 48))   # settled codes of the seam study
INPUTS        = (1.15, 1.275, 1.40)                     # V, VIN for the tap readings
TRIPPED       = (22, 26, 31)                            # comparators whose trip is bisected, by those inputs
SHIFT_LIMIT   = sampled.SHIFT_LIMIT                     # 0.125 LSB
KICK_LIMIT    = 0.25 * LSB                              # V, left on a tap at the next rising edge (kickback row)

TAP = re.compile(rf"^tap\s+(\d+)\s+({NUMBER})\s*$")
LEFT = re.compile(rf"^left\s+(\d+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$")
SWING = re.compile(rf"^swing\s+(b)\s+({NUMBER})\s+({NUMBER})\s*$")


class ShiftError(RuntimeError):
    """A run of the bench that cannot be made, read or judged."""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# The ladder is the seam study's trimmed string at the code that the loop
# settles on, with the comparators in place of its tap loads. Every deck
# runs the whole string and all ten comparators on one clock.

def ladder(case):
    point, passives, code = case
    lines = [line for line in trim.ladder_lines(trim.load_sizes(), code) if not line.startswith("CTAP")]
    return trim.header(point, passives) + [f".temp {point.temp}", f".param vdd={point.vdd:g}",
                                           "VDDA vdda 0 {vdd}", "VPD pd 0 0", "VPDB pdb 0 {vdd}"] + lines


def bank(vin="vin"):
    return [f"X{index} {vin} {trim.tap_net(index)} clk out{index} outb{index} vdd 0 {CELL}" for index in COMPARATORS] + [
        f"COUT{index} out{index} 0 {decision.LOAD}" for index in COMPARATORS] + [
        f"COUTB{index} outb{index} 0 {decision.LOAD}" for index in COMPARATORS]


def taps_deck(case, cell_text):
    """DC tap voltages of the string with the comparators in place and CLK low."""
    lines = [f"* taps at {case[0].label}"] + ladder(case) + [cell_text, "VDD vdd 0 {vdd}", "VCLK clk 0 0",
                                                               "VIN vin 0 1.275"] + bank()
    lines += [".control", "op"]
    for index in COMPARATORS:
        net = trim.tap_net(index)
        lines += [f"let tap_{index} = v({net})", f"echo \"tap {index} $&tap_{index}\""]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def trip_deck(case, cell_text, index, centre):
    """Trip of one comparator behind the string, VIN bisected about its tap with all ten clocked."""
    lines = [f"* C{index} behind the ladder at {case[0].label}"] + ladder(case) + [
        cell_text, "VDD vdd 0 {vdd}", decision.clock(1), f"VIN vin 0 {centre:.6f}"] + bank()
    lines += [".control"] + sampled.steady_search("vin", f"{centre:.6f}", "20p", f"out{index}", f"outb{index}")
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def ideal_deck(case, cell_text, centre):
    """Trip of the comparator alone, INN on an ideal source at the tap's voltage."""
    point = case[0]
    lines = [f"* comparator on ideal sources at {point.label}, {centre:.4f} V"] + trim.header(point, case[1]) + [
        f".temp {point.temp}", f".param vdd={point.vdd:g}", cell_text, "VDD vdd 0 {vdd}", decision.clock(1),
        f"VINN inn 0 {centre:.6f}", f"VIN vin 0 {centre:.6f}",
        f"XDUT vin inn clk out outb vdd 0 {CELL}", f"COUT out 0 {decision.LOAD}", f"COUTB outb 0 {decision.LOAD}",
        ".control"] + sampled.steady_search("vin", f"{centre:.6f}", "20p")
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def left_deck(case, cell_text, vin):
    """Each tap and node B just before the rising edge that follows the read cycle, against the operating point."""
    edge = 1 + (sampled.CYCLES + 1) * decision.PERIOD
    lines = [f"* taps and node B at {case[0].label}, VIN {vin} V"] + ladder(case) + [
        cell_text, "VDD vdd 0 {vdd}", decision.clock(1), f"VIN vin 0 {vin}"] + bank()
    lines += [".control", "op"]

    # Vectors live in the plot of the run that made them, so the operating
    # point is kept in variables across the transient.
    for index in COMPARATORS:
        lines += [f"let rest_{index} = v({trim.tap_net(index)})", f"set rest_{index} = \"$&rest_{index}\""]
    lines += [f"tran 20p {edge:g}n"]
    for index in COMPARATORS:
        net = trim.tap_net(index)
        lines += [f"meas tran at_{index} find v({net}) at={edge - 0.01:g}n",
                  f"echo \"left {index} {vin} $&at_{index} $rest_{index}\""]
    lines += [f"meas tran b_high max v(b) from={edge - decision.PERIOD:g}n to={edge:g}n",
              f"meas tran b_low min v(b) from={edge - decision.PERIOD:g}n to={edge:g}n",
              "echo \"swing b $&b_high $&b_low\""]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------

def readings(lines, pattern, prefix):
    try:
        return sampled.keyed(lines, pattern, prefix)
    except sampled.SampledError as error:
        raise ShiftError(str(error)) from None


def taps(lines):
    found = {int(index): value for index, (value,) in readings(lines, TAP, "tap").items()}
    missing = [index for index in COMPARATORS if index not in found]
    if missing:
        raise ShiftError(f"the deck gave no voltage for T{missing[0]}")
    return found


def left(lines):
    """{tap: (left on it, V)} of one VIN, and node B's swing over the last cycle."""
    found = {int(index): at - rest for index, (_, at, rest) in readings(lines, LEFT, "left").items()}
    swings = readings(lines, SWING, "swing")
    missing = [index for index in COMPARATORS if index not in found]
    if missing or set(swings) != {"b"}:
        raise ShiftError(f"the deck read {len(found)} taps and {len(swings)} swings of node B")
    high, low = swings["b"]
    return found, high - low


def worst(values):
    """(key, value) of the largest magnitude, ties to the later key."""
    if not values:
        raise ShiftError("nothing to judge")
    key = max(values, key=lambda name: (abs(values[name]), name))
    return key, values[key]


def meets(value, limit):
    return abs(value) <= limit


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_case(case, text, pool):
    voltages = taps(sampled.lines_of(taps_deck(case, text), f"the taps at {case[0].label}"))
    behind = {index: pool.submit(lambda index=index: sampled.trip(sampled.lines_of(
        trip_deck(case, text, index, voltages[index]), f"C{index} behind the ladder at {case[0].label}")))
        for index in TRIPPED}
    ideal = {index: pool.submit(lambda index=index: sampled.trip(sampled.lines_of(
        ideal_deck(case, text, voltages[index]), f"C{index} on ideal sources at {case[0].label}")))
        for index in TRIPPED}
    readings = {vin: pool.submit(lambda vin=vin: left(sampled.lines_of(
        left_deck(case, text, vin), f"the taps at {case[0].label} and {vin} V"))) for vin in INPUTS}
    shifts = {}
    for index in TRIPPED:
        value, beyond = sampled.shift(ideal[index].result(), behind[index].result())
        shifts[index] = math.copysign(math.inf, value) if beyond else value
    ideals = {index: future.result() for index, future in ideal.items()}
    return voltages, ideals, shifts, {vin: future.result() for vin, future in readings.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mouse_ladder.studies.trip_shift")
    parser.add_argument("--jobs", type=int, default=cpus.count())
    args = parser.parse_args(argv)

    with tempfile.TemporaryDirectory(prefix="trip-shift-") as work:
        text = kick.netlist(sampled.SAMPLED, work, CELL)
    misses = 0
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            for case in CASES:
                voltages, ideals, shifts, readings = run_case(case, text, pool)
                point, passives, code = case
                print(f"{point.label}, {passives} passives, trim code {code}")
                print(f"{'comparator':<11} {'tap (V)':>8} {'ideal (mV)':>11} {'shift (mV)':>11}")
                for index in TRIPPED:
                    print(f"C{index:<10} {voltages[index]:8.4f} {ideals[index] * 1e3:+11.2f} "
                          f"{shifts[index] * 1e3:+11.2f}")
                index, value = worst(shifts)
                verdict = "within" if meets(value, SHIFT_LIMIT) else "PAST"
                print(f"largest shift {value * 1e3:+.2f} mV at C{index}, {verdict} {SHIFT_LIMIT * 1e3:.3f} mV")
                misses += not meets(value, SHIFT_LIMIT)
                for vin, (found, swing) in readings.items():
                    index, value = worst(found)
                    verdict = "within" if meets(value, KICK_LIMIT) else "PAST"
                    print(f"VIN {vin} V: largest left on a tap {value * 1e3:+.2f} mV at T{index}, {verdict} "
                          f"{KICK_LIMIT * 1e3:.2f} mV; node B swings {swing * 1e3:.2f} mV over a cycle")
                    misses += not meets(value, KICK_LIMIT)
                print()
    except (ShiftError, sampled.SampledError, trim.TrimError, decision.DecisionError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    print(f"{misses} figures past their budgets")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# sampled.py  double-tail comparator with sampled inputs, schematic table
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import math
import re
import statistics
import sys
import tempfile

from ..cells import dtcomp
from ..flow import cpus, sizes, spice
from ..flow.spice import NUMBER
from ..measure import decision
from ..measure.linearity import LSB
from ..primitives import clocked_tail, threshold_gate
from . import kick, seam

CORNERS       = kick.CORNERS                 # tt 27 C, ss 85 C and ff -40 C, the converter's corners
VDD           = kick.VDD
COMMON_MODE   = decision.OFFSET_MODE         # V, middle of the taps
NETWORK       = ("2.5k", "60f")              # the plan's hardest tap network, on INN alone
SHIFT_LIMIT   = 0.125 * LSB                  # V, trip shift behind the taps (plan, section 4.3)
SHIFT_BRACKET = decision.SEARCH              # V, each way of the common mode
SHIFT_STEPS   = decision.SEARCH_STEPS
SHIFT_RESOLUTION = decision.SEARCH_RESOLUTION
CYCLES        = 4                            # decisions before the one read, for steady state
SAMPLES       = 40
SEED          = 1
SETTLE_CORNER = ("ss", 85)
SETTLE_CODES  = (3, 28)                      # VIN steps between the middles of these codes
SETTLE_LIMIT  = 0.125 * LSB                  # V, hold node to VIN when the switch opens
LOWEST_TAP    = seam.transition(22)          # V, T22

# The sampled candidate drops the neutralisation devices, which added a
# fifth to the kick. Its tail and enable devices are each twice the old
# tail, so that the stack keeps the old tail's current. A stronger stack
# decided faster but spread the offset more, because the first stage then
# integrates for less time. The clock inverter and SWG's NAND are wider,
# since the path from CLK to the tail counts in the decision time.
SAMPLED = dataclasses.replace(dtcomp.Params(), neutralised=False, sampled=True,
                              tail=clocked_tail.Params("n", 3.0, 0.15, 1),
                              enable=clocked_tail.Params("n", 3.0, 0.15, 1),
                              clock_n=clocked_tail.Params("n", 1.5, 0.15, 1),
                              clock_p=clocked_tail.Params("p", 3.0, 0.15, 1),
                              sample=threshold_gate.Params("nand", 1, 2.0, 2.0, 0.15, 0.15, 1))

LEAK_CORNER   = ("ff", 85)
LEAK_LIMIT    = 20e-9                        # A, a cell's share of the PD row (plan, section 4.7)
LEAK_STATES   = ("low", "high")              # CLK stopped after two decisions

SETTLED = re.compile(rf"^settle\s+(up|down)\s+({NUMBER})\s+({NUMBER})\s*$")
CHARGED = re.compile(rf"^charge\s+(closed|open)\s+({NUMBER})\s+({NUMBER})\s*$")
SUPPLIED = re.compile(rf"^supply\s+(cycle)\s+({NUMBER})\s*$")
LEAKED = re.compile(rf"^leak\s+(low|high)\s+({NUMBER})\s*$")


class SampledError(RuntimeError):
    """A run of the study that cannot be made, read or judged."""


def variants():
    return {"dtcomp": dtcomp.Params(), "dtcomp_sampled": SAMPLED}


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# Every deck carries the cell's schematic netlist and the models of one
# corner, and instantiates the cell by its own name.

def head(title, cell_text, section, temperature, seed=None):
    lines = [title, f".lib \"{sizes.library()}\" {section}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines + [f".temp {temperature}", f".param vdd={VDD}", cell_text]


def steady_search(source, centre, step, out="out", outb="outb"):
    """Control lines that bisect source about centre, each trial read after CYCLES decisions in steady state."""
    stop = CYCLES * decision.PERIOD + 1 + decision.PERIOD / 2 - 0.5

    def trial(value):
        return [f"let vp = {centre} + {value}", f"alter {source} dc = $&vp", f"tran {step} {stop:g}n",
                f"let q = v({out})[length(v({out})) - 1] - v({outb})[length(v({outb})) - 1]",
                f"echo \"trial {value} $&q\""]

    return [f"set low = -{SHIFT_BRACKET}", f"set high = {SHIFT_BRACKET}"] + decision.search(trial, SHIFT_STEPS)


def shift_deck(cell, cell_text, section, temperature, network=None):
    """Trip point in periodic steady state, INN on an ideal source or behind network."""
    source = ["VTAP ref inn 0"] if network is None else [f"RTAP ref inn {network[0]}", f"CTAP inn 0 {network[1]}"]
    lines = head(f"* trip of {cell} at {section}, INN {'ideal' if network is None else ' '.join(network)}",
                 cell_text, section, temperature) + [
        "VDD vdd 0 {vdd}", decision.clock(1), f"VREF ref 0 {COMMON_MODE}", *source, f"VINP inp 0 {COMMON_MODE}",
        f"XDUT inp inn clk out outb vdd 0 {cell}", f"COUT out 0 {decision.LOAD}", f"COUTB outb 0 {decision.LOAD}",
        ".control"]
    lines += steady_search("vinp", COMMON_MODE, "10p") + ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def offset_deck(cell, cell_text, section, temperature, seed):
    """The offset bench of the comparator row on one mismatch sample."""
    title, *rest = decision.offset_deck().split("\n")
    body = "\n".join(rest).replace(" dtcomp\n", f" {cell}\n")
    return "\n".join(head(title, cell_text, f"{section}_mm", temperature, seed)) + "\n" + body


def charge_deck(cell, cell_text, section, temperature):
    """Charge into each input while its switch is closed and while it is open, in steady state."""
    period, half = decision.PERIOD, decision.PERIOD / 2
    rise = 1 + CYCLES * period
    lines = head(f"* charges of {cell} at {section}", cell_text, section, temperature) + [
        "VDD vdd 0 {vdd}", decision.clock(1), f"VP pin 0 {COMMON_MODE}", "VINP pin inp 0", f"VN nin 0 {COMMON_MODE}",
        "VINN nin inn 0", f"XDUT inp inn clk out outb vdd 0 {cell}", f"COUT out 0 {decision.LOAD}",
        f"COUTB outb 0 {decision.LOAD}", ".control", f"tran 10p {rise + period:g}n"]
    for phase, start, stop in (("open", rise, rise + half), ("closed", rise + half, rise + period)):
        lines += [f"meas tran {phase}_p integ i(vinp) from={start:g}n to={stop:g}n",
                  f"meas tran {phase}_n integ i(vinn) from={start:g}n to={stop:g}n",
                  f"echo \"charge {phase} $&{phase}_p $&{phase}_n\""]
    lines += [f"meas tran drawn integ i(vdd) from={rise:g}n to={rise + period:g}n",
              "let drawn = -drawn", "echo \"supply cycle $&drawn\"",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def code_middle(code):
    return seam.transition(code) + LSB / 2


def settle_deck(cell, cell_text, section, temperature):
    """VIN steps at a rising edge from code 3 to code 28 and back; the hold node is read at the next edge."""
    low, high = (code_middle(code) for code in SETTLE_CODES)
    period = decision.PERIOD
    up, down = 1 + 2 * period, 1 + 4 * period
    edge = decision.EDGE
    lines = head(f"* hold node of {cell} at {section}", cell_text, section, temperature) + [
        "VDD vdd 0 {vdd}", decision.clock(1),
        f"VINP inp 0 pwl(0 {low:.5f} {up:g}n {low:.5f} {up + edge:g}n {high:.5f} {down:g}n {high:.5f} "
        f"{down + edge:g}n {low:.5f})",
        f"VINN inn 0 {COMMON_MODE}", f"XDUT inp inn clk out outb vdd 0 {cell}",
        f"COUT out 0 {decision.LOAD}", f"COUTB outb 0 {decision.LOAD}", ".control",
        f"tran 10p {down + period + 1:g}n"]
    for sense, at in (("up", up + period), ("down", down + period)):
        lines += [f"meas tran held_{sense} find v(xdut.hp) at={at:g}n",
                  f"meas tran input_{sense} find v(inp) at={at:g}n",
                  f"echo \"settle {sense} $&held_{sense} $&input_{sense}\""]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def leak_deck(cell, cell_text, section, temperature, state):
    """Supply current with CLK stopped in one state after two decisions, the converter's PD."""
    edges = [(1, 0), (1.1, 1), (6, 1), (6.1, 0), (11, 0), (11.1, 1), (16, 1), (16.1, 0), (21, 0), (21.1, 1)]
    if state == "low":
        edges += [(26, 1), (26.1, 0)]
    elif state != "high":
        raise SampledError(f"clock state {state!r} is neither low nor high")
    points = " ".join(f"{time:g}n {level * VDD:g}" for time, level in edges)
    lines = head(f"* {cell} with CLK stopped {state} at {section}", cell_text, section, temperature) + [
        "VDD vdd 0 {vdd}", f"VCLK clk 0 pwl(0 0 {points})", f"VINP inp 0 {COMMON_MODE + 0.01}",
        f"VINN inn 0 {COMMON_MODE}", f"XDUT inp inn clk out outb vdd 0 {cell}", ".control",
        "tran 50p 300n", "meas tran drawn avg i(vdd) from=250n to=300n", "let drawn = -drawn",
        f"echo \"leak {state} $&drawn\"", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------

def trip(lines):
    """Trip point in V of a shift deck, read from its trials."""
    try:
        return decision.offset(decision.read_trials(lines), VDD, SHIFT_BRACKET, SHIFT_RESOLUTION)
    except decision.DecisionError as error:
        raise SampledError(str(error)) from None


def shift(ideal, behind, bracket=SHIFT_BRACKET):
    """Trip shift in V behind the network against ideal sources, and whether the trip behind it lay at or
    past the bracket, where the shift is only a bound."""
    if not (math.isfinite(ideal) and math.isfinite(behind)):
        raise SampledError(f"the trip points read {ideal} and {behind} V")
    if abs(ideal) >= bracket:
        raise SampledError(f"the trip point on ideal sources is {ideal} V, at or past the {bracket * 1e3:g} mV "
                           f"bracket")
    return behind - ideal, abs(behind) >= bracket


def spread(offsets, samples=SAMPLES):
    """Mean, one sigma and |mean| + 3 sigma in V of the offsets of every sample."""
    if len(offsets) != samples:
        raise SampledError(f"{len(offsets)} offsets, not one for each of the {samples} samples")
    if not all(math.isfinite(value) for value in offsets):
        raise SampledError("an offset is not a number")
    mean, sigma = statistics.mean(offsets), statistics.stdev(offsets)
    return {"mean": mean, "sigma": sigma, "bound": abs(mean) + 3 * sigma}


def keyed(lines, pattern, prefix):
    """{first group: the other groups as numbers} of the lines that match pattern, each key once; a line that
    starts with prefix and does not match, or reads a value that is not a number, raises."""
    found = {}
    for line in lines:
        text = line.strip()
        matched = pattern.match(text)
        if matched:
            key, *values = matched.groups()
            values = tuple(float(value) for value in values)
            if key in found:
                raise SampledError(f"{prefix} {key} is given twice")
            if not all(math.isfinite(value) for value in values):
                raise SampledError(f"{prefix} {key} read {values}")
            found[key] = values
        elif text.startswith(prefix):
            raise SampledError(f"unreadable line {text!r}")
    return found


def charges(lines):
    """Charge in C into INP and INN with the switches open and closed, and the supply charge of a cycle."""
    found = keyed(lines, CHARGED, "charge")
    supply = keyed(lines, SUPPLIED, "supply")
    if set(found) != {"open", "closed"} or set(supply) != {"cycle"}:
        raise SampledError(f"the deck gave charges for {sorted(found)} and {len(supply)} supply figures")
    drawn, = supply["cycle"]
    if drawn <= 0:
        raise SampledError(f"the supply gave {drawn} C in a cycle, not a positive charge")
    return {"closed": found["closed"], "open": found["open"], "supply": drawn}


def settled(lines, limit=SETTLE_LIMIT, lowest=LOWEST_TAP):
    """Hold-node error after each step, and whether it meets: the up step within limit of VIN, the down
    step below the lowest tap by that limit, since no decision reads VIN there."""
    found = keyed(lines, SETTLED, "settle")
    if set(found) != {"up", "down"}:
        raise SampledError(f"the deck gave the steps {sorted(found)}, not up and down")
    (held_up, target_up), (held_down, _) = found["up"], found["down"]
    return {"up_error": held_up - target_up, "up_meets": abs(held_up - target_up) <= limit,
            "down_held": held_down, "down_meets": held_down <= lowest - limit}


def leak(lines, state):
    """Supply current in A of a leak deck, which must be one positive reading of that state."""
    found = keyed(lines, LEAKED, "leak")
    if set(found) != {state} or not found[state][0] > 0:
        raise SampledError(f"the deck gave {found} for the current with CLK {state}, not one positive value")
    return found[state][0]


def shift_meets(value, beyond, limit=SHIFT_LIMIT):
    return not beyond and abs(value) <= limit


def leak_meets(current, limit=LEAK_LIMIT):
    return current <= limit


def worst_shift(shifts):
    """(key, shift) of the largest |shift|, ties to the later key."""
    if not shifts:
        raise SampledError("no trip shift to judge")
    key = max(shifts, key=lambda name: (abs(shifts[name]), name))
    return key, shifts[key]


# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------
# The sampled cell is not laid out yet, so its area is the drawn cell's area
# scaled by the ring areas of the blocks of each.

def block_area(blocks):
    """Sum in um2 of the ring boxes of the blocks, each drawn alone."""
    total = 0
    for block in blocks:
        box = block.module.layout(block.name, block.params).extent()
        total += box.width * box.height
    return total / 1e6


def area_estimate(params, reference):
    drawn = dtcomp.layout("dtcomp", reference).extent()
    ratio = drawn.width * drawn.height / 1e6 / block_area(dtcomp.blocks(reference))
    return ratio * block_area(dtcomp.blocks(params))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def lines_of(deck, what):
    return spice.output(deck, what, SampledError).splitlines()


def corner_figures(cell, text, section, temperature, pool, samples=SAMPLES, seed=SEED):
    """{figure: future} of every run of one variant at one corner, submitted to pool."""
    runs = {
        "delay":  lambda: kick.figures(text, cell, section, temperature),
        "ideal":  lambda: trip(lines_of(shift_deck(cell, text, section, temperature), f"the ideal trip of {cell}")),
        "behind": lambda: trip(lines_of(shift_deck(cell, text, section, temperature, NETWORK),
                                        f"the trip of {cell} behind the network")),
        "charge": lambda: charges(lines_of(charge_deck(cell, text, section, temperature), f"the charges of {cell}")),
    }
    for index in range(samples):
        runs[f"sample_{index}"] = (lambda index=index: decision.offset(
            decision.read_trials(lines_of(offset_deck(cell, text, section, temperature, seed + index),
                                          f"sample {seed + index} of {cell}")), VDD))
    if (section, temperature) == SETTLE_CORNER and "HP" in text:
        runs["settle"] = lambda: settled(lines_of(settle_deck(cell, text, section, temperature),
                                                  f"the hold node of {cell}"))
    futures = {name: pool.submit(run) for name, run in runs.items()}
    return futures


def collect(futures, samples=SAMPLES):
    found = {name: future.result() for name, future in futures.items()}
    offsets = [found.pop(f"sample_{index}") for index in range(samples)]
    found["offset"] = spread(offsets, samples)
    found["shift"], found["beyond"] = shift(found["ideal"], found["behind"])
    return found


def report(results, areas, leaked):
    print(f"{'cell':<15} {'corner':<7} {'tdec':>6} {'trip':>6} {'shift':>6} {'mean':>6} {'sigma':>6} "
          f"{'bound':>6} {'VIN q':>7} {'tap q':>7} {'energy':>7} {'Cin':>6}")
    print(f"{'':<15} {'':<7} {'(ns)':>6} {'(mV)':>6} {'(mV)':>6} {'(mV)':>6} {'(mV)':>6} {'(mV)':>6} "
          f"{'(fC)':>7} {'(fC)':>7} {'(fJ)':>7} {'(fF)':>6}")
    for (cell, section, temperature), found in results.items():
        delay, offset, charge = found["delay"], found["offset"], found["charge"]
        moved = charge["closed"] if cell.endswith("sampled") else charge["open"]
        moved = [value * 1e15 for value in moved]
        moved_trip = f"{found['shift'] * 1e3:+6.2f}"
        if found["beyond"]:
            moved_trip = f"{'<' if found['shift'] < 0 else '>'}{found['shift'] * 1e3:+.0f}"
        print(f"{cell:<15} {section + ' ' + str(temperature):<7} {delay['tdec_ns']:6.3f} "
              f"{found['ideal'] * 1e3:6.2f} {moved_trip:>6} {offset['mean'] * 1e3:+6.2f} "
              f"{offset['sigma'] * 1e3:6.2f} {offset['bound'] * 1e3:6.2f} {moved[0]:7.2f} "
              f"{moved[1]:7.2f} {charge['supply'] * VDD * 1e15:7.1f} {delay['cin_ff']:6.1f}")
    print()
    for cell, area in areas.items():
        print(f"{cell}: area about {area:.0f} um2")
    shifts = {f"{cell} {section}": found["shift"] for (cell, section, _), found in results.items()
              if cell.endswith("sampled")}
    beyond = [f"{cell} {section}" for (cell, section, _), found in results.items()
              if cell.endswith("sampled") and found["beyond"]]
    name, worst = worst_shift(shifts)
    meets = shift_meets(worst, bool(beyond))
    print(f"largest trip shift of the sampled cell: {worst * 1e3:+.2f} mV at {name}, "
          f"{'within' if meets else 'PAST'} {SHIFT_LIMIT * 1e3:.3f} mV")
    misses = int(not meets)
    for (cell, section, temperature), found in results.items():
        if "settle" not in found:
            continue
        held = found["settle"]
        print(f"{cell} at {section} {temperature} C: hold node {held['up_error'] * 1e3:+.2f} mV from VIN after "
              f"the step to code {SETTLE_CODES[1]} ({'within' if held['up_meets'] else 'PAST'} "
              f"{SETTLE_LIMIT * 1e3:.3f} mV); {held['down_held']:.4f} V after the step to code {SETTLE_CODES[0]} "
              f"({'below' if held['down_meets'] else 'NOT below'} T22 less {SETTLE_LIMIT * 1e3:.3f} mV)")
        misses += cell.endswith("sampled") and not (held["up_meets"] and held["down_meets"])
    for (cell, state), current in leaked.items():
        verdict = "within" if leak_meets(current) else "PAST"
        print(f"{cell} with CLK stopped {state} at {LEAK_CORNER[0]} {LEAK_CORNER[1]} C: {current * 1e9:.1f} nA, "
              f"{verdict} {LEAK_LIMIT * 1e9:g} nA")
        misses += cell.endswith("sampled") and not leak_meets(current)
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mouse_ladder.studies.sampled")
    parser.add_argument("--jobs", type=int, default=cpus.count())
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)

    chosen = variants()
    with tempfile.TemporaryDirectory(prefix="sampled-") as work:
        texts = {cell: kick.netlist(params, work, cell) for cell, params in chosen.items()}
    areas = {cell: area_estimate(params, chosen["dtcomp"]) for cell, params in chosen.items()}
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            pending = {(cell, section, temperature): corner_figures(cell, texts[cell], section, temperature, pool,
                                                                    args.samples, SEED)
                       for cell in chosen for section, temperature in CORNERS}
            leaks = {(cell, state): pool.submit(
                         lambda cell=cell, state=state: leak(lines_of(leak_deck(cell, texts[cell], *LEAK_CORNER,
                                                                                state), f"the leak of {cell}"),
                                                             state))
                     for cell in chosen for state in LEAK_STATES}
            results = {key: collect(futures, args.samples) for key, futures in pending.items()}
            leaked = {key: future.result() for key, future in leaks.items()}
    except (SampledError, decision.DecisionError, kick.KickError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    misses = report(results, areas, leaked)
    print(f"{misses} figures of the sampled cell past their aims")
    return 0


if __name__ == "__main__":
    sys.exit(main())

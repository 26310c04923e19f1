# ----------------------------------------------------------------------------
# bank.py  gate-bank sizing for matching, settling and power
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import heapq
import itertools
import json
import math
import random
import statistics
import sys
from pathlib import Path

from ..flow import cpus, sizes, spice
from ..measure import linearity
from . import seam, study, trim, trim_study
from .seam import Point
from .study import CONTROL, CONTROL_LEVEL, LEVELS, LSB, Sizing

VDD              = 1.8
LOW_KINDS        = ("inv", "nor2", "nor3", "nor4")
HIGH_KINDS       = ("nand2", "nand3", "nand4")
NFET_LENGTHS     = (0.5, 1.0, 2.0)                     # um
PFET_LENGTHS     = (0.5, 1.0, 2.0)                     # um
LOW_NFET_LENGTHS = (0.35, 0.5, 0.75, 1.0, 1.5, 2.0)    # um, NOR-type half, whose release from standby grows with ln
LOW_PFET_LENGTHS = (0.35, 0.5, 1.0, 2.0)               # um
BASE_WIDTH       = 1.0                  # um, the width that tuning starts both devices from
WIDEST           = 16.0                 # um, the widest tuned device
WINDOW           = LSB / 4              # V, the most a tuned gate may miss its level by at tt 27 C
POINT_AIM        = 0.4                  # LSB, neighbours at the nine points
CROSSING_AIM     = 0.5                  # LSB, neighbours at the crossings
SIGMA_BOUND      = 4.2e-3               # V, one gate's threshold spread, one sigma
SIGMA_TARGET     = 4.0e-3               # V, what the scaling aims at, inside the bound by half the error of 40 samples
SCALINGS         = 3                    # scalings of W and L that the matching may take
SAMPLES          = 40
SEED             = 1
CONTROL_WINDOW   = (0.85 + LSB / 8, 0.925 - LSB / 8)    # V, T9 + 0.125 LSB to T12 - 0.125 LSB at nominal
CONTROL_GUARD    = 0.5                  # LSB, the least margin of a chosen CTL to T9 and T12
SETTLE_AIM       = 5e-9                 # s
SETTLE_BAND      = 0.1                  # of the supply, about the boosted output's final value
SETTLE_POINT     = Point("ss", 85)
STEP_AT          = 2e-9                 # s, first VIN step of the settling run
STEP_GAP         = 30e-9                # s, from one VIN step to the next
INPUT_RANGE      = (0.625, 1.425)       # V
CAPACITANCE_AT   = (0.625, 1.025, 1.425)
MIDDLE           = 1.025                # V, mid-range input of the current table
POWER_SHARE      = 1.2e-3               # W, bank, CTL, boosters and replica (plan, section 4.8)
CONVERTERS       = 1000                 # behavioural draws a point
YIELD_SEED       = 16
COMPARATOR_SIGMA = {"tt": 4.02e-3, "ss": 4.23e-3, "ff": 3.84e-3}   # V, dt_offset over 40 samples
TRIM_STEP        = 6.25e-3              # V, the most one trim step moves node B
TOP              = 1.400                # V, node A, T31
MIXED_LEVELS     = 6                    # C1 to C6, the gates that the first table drew in pfet_01v8
MIXED_KEEP       = 12                   # best runs of each part that the mixed try pairs
BANK_KEEP        = 16                   # best runs of C2 to C9 and of the NAND-type half that one family pairs
CHOICES          = 200                  # banks kept from a ranking
SETTLE_TRIES     = 5                    # banks tried for settling, each with shorter devices where it is missed
TABLE            = study.TABLE
WORK             = Path("build/study/bank")

# Standby driver of CTL, two inverters after its booster, which would
# otherwise drive the 42 standby devices of the bank alone
STANDBY_DRIVER   = ({"wn": 1.0, "ln": 0.15, "wp": 2.0, "lp": 0.15},
                    {"wn": 4.0, "ln": 0.15, "wp": 8.0, "lp": 0.15})


class BankError(RuntimeError):
    """A bank run that cannot be made, read or judged."""


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Case(trim_study.Case):

    @property
    def crossing(self):
        return self.point.vdd != VDD or self.passives is not None

    def header(self):
        return trim.header(self.point, self.passives)


NINE      = tuple(Case(point) for point in seam.POINTS if point.vdd == VDD)
CROSSINGS = (Case(Point("ss", -40, 1.71)), Case(Point("ff", 85, 1.71)),
             Case(Point("tt", 27), "high"), Case(Point("tt", 27), "low"))
CASES     = NINE + CROSSINGS
NOMINAL   = NINE[1]


def aim(case):
    return CROSSING_AIM if case.crossing else POINT_AIM


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------
# A shape is a kind with its two lengths and pull-up family. Every gate of a
# half is one shape, tuned to its level by one width, so that neighbours
# move together over the corners.

@dataclasses.dataclass(frozen=True)
class Shape:
    kind: str
    ln: float
    lp: float
    lvt: bool = True

    @property
    def name(self):
        return f"{self.kind}_l{self.ln:g}x{self.lp:g}" + ("_lvt" if self.lvt else "")

    def start(self, width=BASE_WIDTH):
        return Sizing(self.kind, width, width, self.ln, self.lp, self.lvt)

    def scaled(self, factor):
        return Shape(self.kind, _length(self.ln * factor), _length(self.lp * factor), self.lvt)


def _length(value):
    return round(round(value / 0.01) * 0.01, 4)


def shapes(kinds, lvt=True, nfet_lengths=NFET_LENGTHS, pfet_lengths=PFET_LENGTHS):
    return [Shape(kind, ln, lp, lvt) for kind, ln, lp in itertools.product(kinds, nfet_lengths, pfet_lengths)]


def low_shapes():
    return shapes(LOW_KINDS, nfet_lengths=LOW_NFET_LENGTHS, pfet_lengths=LOW_PFET_LENGTHS)


def shape_of(sizing):
    return Shape(sizing.kind, sizing.ln, sizing.lp, sizing.lvt)


def scale(sizing, factor):
    """W and L of both devices times factor, on the kit's grid."""
    return Sizing(sizing.kind, study._grid(sizing.wn * factor), study._grid(sizing.wp * factor),
                  _length(sizing.ln * factor), _length(sizing.lp * factor), sizing.lvt)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _head(title, case):
    return [f"* {title} at {case.label}"] + case.header() + [f".temp {case.point.temp}",
                                                             f"VDD vdd 0 {case.point.vdd:g}"]


def threshold_deck(sizings, case, step=study.STEP):
    """Every gate alone, its output falling through half the supply."""
    return study.deck(sizings, case.point.temp, case.point.process, step, case.header(), case.point.vdd,
                      f"* gate thresholds at {case.label}")


def level_deck(gates, case):
    """Every comparator, gate and booster, on one supply with its standby released."""
    return seam.level_deck([(name, None, sizing) for name, sizing in gates], case.point, case.header(), case.label)


def mismatch_deck(sizing, samples=SAMPLES, seed=SEED):
    """One comparator drawn samples times in one run of the kit's tt_mm section."""
    return seam.mismatch_deck(sizing, samples, seed, VDD, ("s",), f"* comparator {sizing.name}, {samples} mismatch samples")


def _tag(name):
    index = seam.gate_index(name)
    return f"c{index}" if index is not None else name


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def _run(text, what):
    return spice.output(text, what, BankError)


def read(text, prefix, tags):
    """{tag: value} of every 'prefix_tag = number' line, refusing a missing or garbled one."""
    return seam.parse(text, tags, prefix, BankError)


def thresholds(sizings, cases, jobs=None, chunk=study.CHUNK):
    """{sizing name: {case: volts}} of every gate alone."""
    unique = list({sizing.name: sizing for sizing in sizings}.values())
    parts = [(case, start) for case in cases for start in range(0, len(unique), chunk)]

    def one(part):
        case, start = part
        group = unique[start:start + chunk]
        found = read(_run(threshold_deck(group, case), f"the gate sweep at {case.label}"), "vgth",
                     [f"c{index}" for index, _ in enumerate(group)])
        return {sizing.name: found[f"c{index}"] for index, sizing in enumerate(group)}

    table = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or cpus.count()) as pool:
        for (case, _), found in zip(parts, pool.map(one, parts)):
            for name, value in found.items():
                table.setdefault(name, {})[case] = value
    return table


def levels(gates, cases, jobs=None):
    """{case: {gate name: level}} of every comparator."""
    def one(case):
        tags = [_tag(name) for name, _ in gates]
        found = read(_run(level_deck(gates, case), f"the comparator levels at {case.label}"), "level", tags)
        return {name: found[tag] for (name, _), tag in zip(gates, tags)}

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or cpus.count()) as pool:
        return dict(zip(cases, pool.map(one, cases)))


def mismatch(gates, jobs=None, samples=SAMPLES, seed=SEED):
    """{gate name: [level of each sample]} over samples tt_mm draws."""
    tags = [f"s_{sample}" for sample in range(1, samples + 1)]

    def one(gate):
        name, sizing = gate
        found = read(_run(mismatch_deck(sizing, samples, seed), f"{samples} mismatch samples of {name}"),
                     "level", tags)
        return [found[tag] for tag in tags]

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or cpus.count()) as pool:
        return dict(zip([name for name, _ in gates], pool.map(one, gates)))


def sigma(samples):
    """Sample standard deviation of a gate's levels, in V."""
    if len(samples) < 2:
        raise BankError(f"{len(samples)} samples are too few for a spread")
    for value in samples:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BankError(f"mismatch sample {value!r} is not a level")
    return statistics.stdev(samples)


# ----------------------------------------------------------------------------
# Tuning
# ----------------------------------------------------------------------------

def tune_to(pairs, jobs=None):
    """Sizings tuned from (level, sizing) pairs to their thresholds at tt 27 C, None where no width reaches."""
    unique = list({sizing.name: sizing for _, sizing in pairs}.values())

    def measure(sizings):
        return {name: values[NOMINAL] for name, values in thresholds(sizings, [NOMINAL], jobs).items()}

    first = thresholds(unique, [NOMINAL], jobs)
    return study.tune(pairs, first, jobs, nominal=NOMINAL, measure=measure, widest=WIDEST)


# ----------------------------------------------------------------------------
# Neighbours
# ----------------------------------------------------------------------------

def partings(values, cases=CASES):
    """[(k, case, difference in LSB)] of each neighbouring pair in a list of {case: level}."""
    out = []
    for k, (lower, upper) in enumerate(zip(values, values[1:]), 1):
        for case in cases:
            if case not in lower or case not in upper:
                raise BankError(f"no level of T{k} or T{k + 1} at {case.label}")
            out.append((k, case, (upper[case] - lower[case]) / LSB - 1))
    return out


def worst_parting(values, cases=CASES, crossing=None):
    """(k, case, difference) of the largest |difference| among the points or the crossings."""
    found = [item for item in partings(values, cases) if crossing is None or item[1].crossing == crossing]
    if not found:
        raise BankError("no neighbour pairs to judge")
    return max(found, key=lambda item: (abs(item[2]), -item[0]))


def score(values, cases=CASES):
    """The worst parting against its aim, as a fraction of the aim (1 is at the aim)."""
    return max(abs(difference) / aim(case) for _, case, difference in partings(values, cases))


def misses(values, cases=CASES):
    return [(k, case, difference) for k, case, difference in partings(values, cases)
            if abs(difference) > aim(case) + 1e-12]


# ----------------------------------------------------------------------------
# Control gate
# ----------------------------------------------------------------------------

def control_margins(bank, control):
    """CTL against T9 to T12 of the same case, in LSB."""
    if len(bank) != 21:
        raise BankError(f"{len(bank)} gate levels, not 21")
    values = [_level(value, f"T{k}") for k, value in enumerate(bank, 1)] + [_level(control, CONTROL)]
    t9, t10, t11, t12, control = values[8], values[9], values[10], values[11], values[21]
    return {"above_t9": (control - t9) / LSB, "below_t12": (t12 - control) / LSB,
            "to_t10": (control - t10) / LSB, "to_t11": (t11 - control) / LSB}


def control_inside(margins, guard=0.125):
    """CTL at least guard LSB above T9 and below T12."""
    return margins["above_t9"] >= guard - 1e-9 and margins["below_t12"] >= guard - 1e-9


def in_window(control, window=CONTROL_WINDOW):
    return window[0] <= _level(control, CONTROL) <= window[1]


def _level(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BankError(f"{what} = {value!r} is not a level")
    return float(value)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def targets(low=True):
    """(name, level) of the gates of one half."""
    return [(f"tgcomp_{k}", level) for k, level in enumerate(LEVELS, 1) if (level < study.BOUNDARY) == low]


def search(jobs=None):
    """Every shape tuned to every level of its half and to CTL, with its thresholds at every case."""
    low, high = targets(True), targets(False)
    control = [(CONTROL, CONTROL_LEVEL)]
    plan = [(shape, low) for shape in low_shapes()] + [(shape, high) for shape in shapes(HIGH_KINDS)]
    plan += [(shape, control) for shape in low_shapes() + shapes(HIGH_KINDS)]
    plan += [(shape, low[:MIXED_LEVELS]) for shape in shapes(LOW_KINDS, lvt=False)]
    tuned = {}
    starts = [(shape, name, level) for shape, group in plan for name, level in group]
    found = tune_to([(level, shape.start()) for shape, _, level in starts], jobs)
    for (shape, name, level), sizing in zip(starts, found):
        tuned[shape, name] = sizing
    kept = [sizing for sizing in tuned.values() if sizing is not None]
    table = thresholds(kept, CASES, jobs)
    return tuned, table


# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Choice:
    label: str
    gates: list                # Sizing of C1 to C21 in order
    score: float
    shapes: tuple
    counts: tuple = ()         # gates in each part

    def part(self, name):
        """Index of the part that holds a gate."""
        k = seam.gate_index(name)
        if k is None:
            return None
        return next(index for index, end in enumerate(itertools.accumulate(self.counts)) if k <= end)

    def values(self, table):
        return [table[sizing.name] for sizing in self.gates]


def half(tuned, table, shape, names):
    """The shape's sizings for the named levels, or None where one level is missing or misses its level."""
    found = [tuned.get((shape, name)) for name in names]
    if any(sizing is None or sizing.name not in table for sizing in found):
        return None
    if not _fits(found, table, [(name, dict(targets(True) + targets(False))[name]) for name in names]):
        return None
    return found


def _fits(sizings, table, group):
    return all(abs(table[sizing.name][NOMINAL] - level) <= WINDOW for sizing, (_, level) in zip(sizings, group))


def _worst(values, cases=CASES):
    """The worst parting against its aim over a run of levels, 0 for a single level."""
    if len(values) < 2:
        return 0.0
    return score(values, cases)


def choices(tuned, table, parts, label, keep=None, allow=None, count=CHOICES):
    """The count best banks made of one option of each part, best first.

    parts lists, in order of level, the options of each run of gates as
    (shape, [sizing]). A bank's score is its worst parting against its aim,
    taken within each run and across each joint. With keep, each part is cut
    to its keep best runs first; allow holds one test of a shape for each
    part.
    """
    options = []
    for index, part in enumerate(parts):
        kept = [(shape, gates, [table[sizing.name] for sizing in gates]) for shape, gates in part
                if gates and (allow is None or allow[index](shape))]
        if not kept:
            raise BankError(f"{label}: no shape reaches every level of part {index + 1} within {WINDOW * 1000:g} mV")
        if keep and len(kept[0][1]) > 1:
            kept = sorted(kept, key=lambda option: (_worst(option[2]), option[0].name))[:keep]
        options.append(kept)
    inner = [{shape: _worst(values) for shape, _, values in part} for part in options]
    joints = [{(first[0], second[0]): _worst([first[2][-1], second[2][0]]) for first in lower for second in upper}
              for lower, upper in zip(options, options[1:])]
    areas = [{shape: sum(sizing.area for sizing in gates) for shape, gates, _ in part} for part in options]

    def ranked():
        for picks in itertools.product(*[[option[0] for option in part] for part in options]):
            worst = max(inner[index][shape] for index, shape in enumerate(picks))
            for index, (first, second) in enumerate(zip(picks, picks[1:])):
                worst = max(worst, joints[index][first, second])
            area = sum(areas[index][shape] for index, shape in enumerate(picks))
            yield (round(worst, 6), area, [shape.name for shape in picks]), picks, worst

    found = []
    for _, picks, worst in heapq.nsmallest(count, ranked(), key=lambda item: item[0]):
        runs = [next(option[1] for option in options[index] if option[0] == shape) for index, shape in enumerate(picks)]
        found.append(Choice(label, [sizing for run in runs for sizing in run], worst, picks,
                            tuple(len(run) for run in runs)))
    return found


def bank_parts(tuned, table, mixed=False):
    """The runs of gates of one family (C1 to C9, C10, C11 to C21) or of the mixed try (C1 to C6 in pfet_01v8)."""
    low, high = [name for name, _ in targets(True)], [name for name, _ in targets(False)]
    highs = [(shape, half(tuned, table, shape, high)) for shape in shapes(HIGH_KINDS)]
    boundary = [(shape, half(tuned, table, shape, low[9:])) for shape in low_shapes()]
    if not mixed:
        return [[(shape, half(tuned, table, shape, low[:1])) for shape in low_shapes()],
                [(shape, half(tuned, table, shape, low[1:9])) for shape in low_shapes()], boundary, highs]
    bottom = [(shape, half(tuned, table, shape, low[:MIXED_LEVELS])) for shape in shapes(LOW_KINDS, lvt=False)]
    upper = [(shape, half(tuned, table, shape, low[MIXED_LEVELS:9])) for shape in low_shapes()]
    return [bottom, upper, boundary, highs]


def choose_control(tuned, table, bank_values, control_shapes, guard=CONTROL_GUARD):
    """The fastest control gate that keeps guard LSB from T9 and T12 at every case.

    Speed is taken as the longer of its two lengths; of equal ones, the
    greater least margin wins.
    """
    best = None
    for shape in control_shapes:
        sizing = tuned.get((shape, CONTROL))
        if sizing is None or sizing.name not in table or not in_window(table[sizing.name][NOMINAL]):
            continue
        least = min(min(margin["above_t9"], margin["below_t12"])
                    for case in CASES
                    for margin in [control_margins([values[case] for values in bank_values],
                                                   table[sizing.name][case])])
        if least < guard:
            continue
        key = (max(sizing.ln, sizing.lp), -round(least, 6), sizing.area, sizing.name)
        if best is None or key < best[0]:
            best = (key, sizing)
    if best is None:
        raise BankError(f"no control gate keeps {guard:g} LSB from T9 and T12 at every case")
    return best[1]


# ----------------------------------------------------------------------------
# Matching
# ----------------------------------------------------------------------------
# Every gate of a run is scaled in W and L by one factor, the worst gate's
# sigma over the target, so that the run stays one shape and each gate's
# crowbar current holds. The widths are then tuned back to their levels.

def scale_factor(sigmas, target=SIGMA_TARGET):
    """W and L factor that brings the worst sigma to the target, at least 1."""
    if not sigmas:
        raise BankError("no sigma to scale by")
    worst = max(_level(value, "a sigma") for value in sigmas)
    return max(1.0, worst / target)


def retune(named, factor, jobs=None):
    """[(name, sizing)] scaled by factor in W and L and tuned back to its level at tt 27 C."""
    levels_by_name = dict(targets(True) + targets(False) + [(CONTROL, CONTROL_LEVEL)])
    scaled = [(name, scale(sizing, factor)) for name, sizing in named]
    tuned = tune_to([(levels_by_name[name], sizing) for name, sizing in scaled], jobs)
    refused = [name for (name, _), sizing in zip(scaled, tuned) if sizing is None]
    if refused:
        raise BankError(f"no width brings {', '.join(refused)} back to its level after scaling by {factor:.2f}")
    return [(name, sizing) for (name, _), sizing in zip(scaled, tuned)]


def match(named, group_of, jobs=None, rounds=SCALINGS):
    """Scale each run of gates that holds a late one until every sigma is at most the bound.

    group_of names the run of each gate. Every attempt is kept.
    """
    attempts = []
    for attempt in range(rounds + 1):
        spread = {name: sigma(values) for name, values in mismatch(named, jobs).items()}
        attempts.append({"gates": list(named), "sigma": spread})
        late = {group_of(name) for name, value in spread.items() if value > SIGMA_BOUND}
        if not late or attempt == rounds:
            return attempts
        factors = {group: scale_factor([value for name, value in spread.items() if group_of(name) == group])
                   for group in late}
        for group, factor in sorted(factors.items()):
            members = [(name, sizing) for name, sizing in named if group_of(name) == group]
            done = dict(retune(members, factor, jobs))
            named = [(name, done.get(name, sizing)) for name, sizing in named]
    return attempts


# ----------------------------------------------------------------------------
# Bank benches
# ----------------------------------------------------------------------------
# The bank is wired as in the converter: CTL's boosted output is the
# standby input of both halves, so that the NOR-type half is forced when
# VIN lies above CTL and the NAND-type half when it lies below.

def driver_lines(input, output, vdd="vdd", stages=STANDBY_DRIVER):
    """Inverters in pairs from CTL's booster to the standby net of the bank."""
    lines = []
    for index, stage in enumerate(stages, 1):
        first = input if index == 1 else f"{output}_{index - 1}"
        last = output if index == len(stages) else f"{output}_{index}"
        lines += [f"Xdrive{index}_MP {last} {first} {vdd} {vdd} sky130_fd_pr__pfet_01v8 w={stage['wp']:g} l={stage['lp']:g}",
                  f"Xdrive{index}_MN {last} {first} 0 0 sky130_fd_pr__nfet_01v8 w={stage['wn']:g} l={stage['ln']:g}"]
    return lines


def bank_lines(named, vin="vin", vdd="vdd"):
    control = dict(named)[CONTROL]
    lines = seam.comparator_lines("ctl", control, vin, vdd, "0", "ctl_boost")
    lines += driver_lines("ctl_boost", "t_ctl", vdd)
    for name, sizing in named:
        if name != CONTROL:
            lines += seam.comparator_lines(_tag(name), sizing, vin, vdd, "0", f"out_{_tag(name)}", "t_ctl")
    return lines


def steps(level):
    """VIN from the far end of the range to half an LSB past the level, rising and then falling."""
    low, high = INPUT_RANGE
    edges = [(STEP_AT, low, level + LSB / 2), (STEP_AT + STEP_GAP, level + LSB / 2, high),
             (STEP_AT + 2 * STEP_GAP, high, level - LSB / 2)]
    points = [f"0 {low:.5f}"]
    for time, before, after in edges:
        points += [f"{time * 1e9:.3f}n {before:.5f}", f"{time * 1e9 + 0.05:.3f}n {after:.5f}"]
    return f"VIN vin 0 pwl({' '.join(points)})"


def settle_control(output, measures=()):
    """The transient over the three steps, the output written to settle.txt."""
    stop = STEP_AT + 3 * STEP_GAP
    return [".save v(" + output + ")", ".control", f"tran 10p {stop * 1e9:.1f}n",
            "set wr_singlescale", "set wr_vecnames", f"wrdata settle.txt v({output})",
            *measures, "quit", ".endc", ".end", ""]


def settle_deck(named, name, level, case=Case(SETTLE_POINT)):
    output = "t_ctl" if name == CONTROL else f"out_{_tag(name)}"
    lines = _head(f"settling of {name}", case) + [steps(level)]
    lines += bank_lines(named)
    return "\n".join(lines + settle_control(output))


def settle_times(times, values, vdd=VDD, band=SETTLE_BAND):
    """Settling after the rising and the falling step to half an LSB past the level, in s.

    The output must end high after the rise and low after the fall, or the
    gate decided wrong, which raises.
    """
    out = {}
    for sense, start, stop, high in (("rising", STEP_AT, STEP_AT + STEP_GAP, True),
                                     ("falling", STEP_AT + 2 * STEP_GAP, STEP_AT + 3 * STEP_GAP, False)):
        part = [(time, value) for time, value in zip(times, values) if start <= time <= stop + 1e-15]
        if len(part) < 2:
            raise BankError(f"no samples from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
        final = vdd if high else 0.0
        if (part[-1][1] > vdd / 2) != high:
            raise BankError(f"the {sense} step left the output at {part[-1][1]:.3f} V, the wrong side")
        out[sense] = linearity.settle_time([time for time, _ in part], [value for _, value in part], final, start,
                                           band * vdd)
    return out


def settling(named, case_levels, jobs=None, work=WORK / "settle"):
    """{name: {rising, falling}} at ss 85 C for every gate and CTL."""
    def one(item):
        name, level = item
        folder = Path(work) / name
        spice.output(settle_deck(named, name, level), f"the settling of {name}", BankError, folder)
        try:
            (times, values), = trim.parse_waves(folder / "settle.txt").values()
        except (trim.TrimError, ValueError) as error:
            raise BankError(f"the settling of {name}: {error}") from None
        return settle_times(times, values)

    items = [(name, case_levels[name]) for name, _ in named]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or cpus.count()) as pool:
        return dict(zip([name for name, _ in items], pool.map(one, items)))


def current_deck(named, inputs, case=NOMINAL):
    """Each comparator on its own supply and input, standby released."""
    lines = _head("comparator currents", case)
    for name, sizing in named:
        tag = _tag(name)
        lines += [f"VDD_{tag} vdd_{tag} 0 {case.point.vdd:g}", f"VIN_{tag} vin_{tag} 0 {inputs[name]:.5f}"]
        lines += seam.comparator_lines(tag, sizing, f"vin_{tag}", f"vdd_{tag}", "0", f"out_{tag}")
    lines += [".control", "op"]
    lines += [f"echo \"current_{_tag(name)} = $&i(vdd_{_tag(name)})\"" for name, _ in named]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def currents(named, inputs, case=NOMINAL):
    """{name: supply current in A} of each comparator at its own input."""
    tags = [_tag(name) for name, _ in named]
    found = read(_run(current_deck(named, inputs, case), "the comparator currents"), "current", tags)
    return {name: -found[_tag(name)] for name, _ in named}


def power_deck(named, replica_input, case=NOMINAL, step="1m"):
    """The wired bank and the replica over the input range, mean supply power of a uniform input."""
    low, high = INPUT_RANGE
    replica = dict(named)["tgcomp_21"]
    lines = _head("bank power", case) + ["VIN vin 0 0", f"VB vb 0 {replica_input:.5f}"]
    lines += bank_lines(named)
    lines += seam.comparator_lines("replica", replica, "vb", "vdd", "0", "out_replica")
    lines += [".control", f"dc vin {low} {high} {step}", f"let power = -i(vdd) * {case.point.vdd:g}",
              f"meas dc mean_power avg power from={low} to={high}",
              f"meas dc most_power max power from={low} to={high}",
              "echo \"power_mean = $&mean_power\"", "echo \"power_most = $&most_power\"",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def power(named, replica_input, case=NOMINAL):
    found = read(_run(power_deck(named, replica_input, case), "the bank power"), "power", ["mean", "most"])
    return found


def capacitance_deck(named, vin, case=NOMINAL, frequency=1e6):
    lines = _head(f"bank input capacitance at {vin:g} V", case) + [f"VIN vin 0 dc {vin:.4f} ac 1"]
    lines += bank_lines(named)
    lines += [".control", f"ac lin 1 {frequency:g} {frequency:g}",
              f"let capacitance = abs(imag(i(vin))) / (2 * 3.141592653589793 * {frequency:g})",
              "echo \"input_capacitance = $&capacitance\"", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def capacitances(named, at=CAPACITANCE_AT, jobs=None):
    def one(vin):
        return read(_run(capacitance_deck(named, vin), f"the input capacitance at {vin} V"), "input",
                    ["capacitance"])["capacitance"]

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or cpus.count()) as pool:
        return dict(zip(at, pool.map(one, at)))


# ----------------------------------------------------------------------------
# DNL yield
# ----------------------------------------------------------------------------
# Each converter takes the 21 gate levels of the case, each moved by a
# normal draw of its gate's sigma. Node B is the replica's level, a draw of
# its own with C21's sigma, plus the trim's rounding, uniform over one step.
# A is 1.400 V scaled with the supply, and each double-tail trip point is
# its tap plus a draw of the comparator's sigma at the case's process.

def converter(gate_levels, sigmas, replica_level, replica_sigma, vdd, process, generator):
    gates = [level + generator.gauss(0.0, spread) for level, spread in zip(gate_levels, sigmas)]
    b = replica_level + generator.gauss(0.0, replica_sigma) + generator.uniform(-TRIM_STEP / 2, TRIM_STEP / 2)
    a = TOP * vdd / VDD
    taps = [b + (a - b) * step / 10 + generator.gauss(0.0, COMPARATOR_SIGMA[process]) for step in range(1, 10)]
    return gates + taps + [a + generator.gauss(0.0, COMPARATOR_SIGMA[process])]


def good(transitions, limit=1.0):
    """Every |DNL| of codes 1 to 30 within limit and no missing code over the input range."""
    worst = max(abs(value) for value in linearity.dnl(transitions))
    return worst <= limit + 1e-12 and linearity.missing_codes(transitions)[0] == 0


def dnl_yield(case_levels, sigmas, case, count=CONVERTERS, seed=YIELD_SEED):
    """Share of count behavioural converters that pass, at one case."""
    generator = random.Random(seed)
    gate_levels = [case_levels[f"tgcomp_{k}"] for k in range(1, 22)]
    spreads = [sigmas[f"tgcomp_{k}"] for k in range(1, 22)]
    passed = 0
    for _ in range(count):
        transitions = converter(gate_levels, spreads, case_levels["tgcomp_21"], sigmas["tgcomp_21"],
                                case.point.vdd, case.point.process, generator)
        passed += good(transitions)
    return passed / count


# ----------------------------------------------------------------------------
# Hand checks
# ----------------------------------------------------------------------------

def device_deck(model, width, length, points, vdd=VDD):
    """Drain current of one device at each gate overdrive point, drain at half the supply."""
    polarity = "p" if "pfet" in model else "n"
    lines = ["* one device for the square law", f".lib \"{sizes.library()}\" tt", ".temp 27",
             f"VDD vdd 0 {vdd:g}", "VG g 0 0", f"VD d 0 {vdd / 2:g}"]
    if polarity == "n":
        lines.append(f"XM d g 0 0 sky130_fd_pr__{model} w={width:g} l={length:g}")
    else:
        lines.append(f"XM d g vdd vdd sky130_fd_pr__{model} w={width:g} l={length:g}")
    lines += [".control"]
    for index, overdrive in enumerate(points):
        gate = overdrive if polarity == "n" else vdd - overdrive
        lines += [f"alter vg dc={gate:.4f}", "op", f"echo \"drain_d{index} = $&i(vd)\""]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def square_law(model, width, length, points):
    """(threshold, beta) of one device from the square root of its current at two gate voltages."""
    found = read(_run(device_deck(model, width, length, points), f"the square-law run of {model}"), "drain",
                 [f"d{index}" for index in range(len(points))])
    roots = [math.sqrt(abs(found[f"d{index}"])) for index in range(len(points))]
    slope = (roots[1] - roots[0]) / (points[1] - points[0])
    threshold = points[0] - roots[0] / slope
    return threshold, 2 * slope ** 2


def nand_level(vtn, beta_n, vtp, beta_p, inputs, vdd=VDD):
    """Square-law level of a NAND-type gate: inputs + 1 equal nfets in series, inputs pfets in parallel."""
    ratio = math.sqrt(beta_p * inputs / (beta_n / (inputs + 1)))
    return (vtn + ratio * (vdd - vtp)) / (1 + ratio)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def _rows_by_case(values_by_name, names, form):
    return [[name.replace("tgcomp_", "C").replace(CONTROL, "CTL")] + [form(values_by_name[case][name])
                                                                     for case in CASES] for name in names]


def neighbour_table(found):
    header = ["pair"] + [case.label for case in CASES]
    names = [f"tgcomp_{k}" for k in range(1, 22)]
    values = [{case: found[case][name] for case in CASES} for name in names]
    rows = {}
    for k, case, difference in partings(values):
        rows.setdefault(k, [f"{k}-{k + 1}"]).append(f"{difference:+.2f}")
    return seam._simple(header, list(rows.values()))


def choice_table(choices, table):
    rows = []
    for choice in choices:
        values = choice.values(table)
        points = worst_parting(values, crossing=False)
        crossings = worst_parting(values, crossing=True)
        rows.append([choice.label, " + ".join(shape.name for shape in choice.shapes),
                     f"{points[2]:+.2f} (T{points[0]}, {points[1].label})",
                     f"{crossings[2]:+.2f} (T{crossings[0]}, {crossings[1].label})"])
    return seam._simple(["try", "shapes", "worst at the points", "worst at the crossings"], rows)


def _print(title, text):
    print(title)
    print(text)
    print()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mouse_ladder.studies.bank")
    parser.add_argument("--table", default=str(TABLE), help="size table written from the choice")
    parser.add_argument("--jobs", type=int, default=cpus.count())
    parser.add_argument("--reuse", action="store_true", help="take the shape search from the last run's file")
    args = parser.parse_args(argv)
    WORK.mkdir(parents=True, exist_ok=True)
    saved = WORK / "search.json"

    try:
        # Shape search
        if args.reuse:
            tuned, table = load_search(saved)
        else:
            tuned, table = search(args.jobs)
            save_search(saved, tuned, table)

        # One family and the best mixed choice
        parts = bank_parts(tuned, table)
        ranked = choices(tuned, table, parts, "one family", keep=BANK_KEEP)
        mixed = choices(tuned, table, bank_parts(tuned, table, True), "mixed, C1 to C6 in pfet_01v8",
                        keep=MIXED_KEEP)[0]
        _print("Pull-up family, gate thresholds alone", choice_table([ranked[0], mixed], table))
        change = max(abs(difference) for k, case, difference in partings(mixed.values(table))
                     if k == MIXED_LEVELS and not case.crossing)
        print(f"family change T{MIXED_LEVELS} to T{MIXED_LEVELS + 1} parts by up to {change:.2f} LSB at the points")
        if change <= POINT_AIM and mixed.score < ranked[0].score:
            parts = bank_parts(tuned, table, True)
            ranked = choices(tuned, table, parts, mixed.label, keep=MIXED_KEEP)
        print(f"chosen: {ranked[0].label}")

        # Matching and settling through standby, shorter devices where settling is missed
        tries = settle_tries(tuned, table, parts, ranked[0], args.jobs)
        rows = []
        for index, item in enumerate(tries, 1):
            values = [{case: item["levels"][case][f"tgcomp_{k}"] for case in CASES} for k in range(1, 22)]
            points, crossings = worst_parting(values, crossing=False), worst_parting(values, crossing=True)
            name, sense, time = slowest_settle(item["settles"])
            rows.append([str(index), " + ".join(shape.name for shape in item["choice"].shapes),
                         f"{points[2]:+.2f} (T{points[0]}, {points[1].label})",
                         f"{crossings[2]:+.2f} (T{crossings[0]}, {crossings[1].label})",
                         f"{time * 1e9:.2f} ({name} {sense})"])
        _print("Settling tries at ss 85 C", seam._simple(["try", "shapes", "worst at the points",
                                                          "worst at the crossings", "slowest (ns)"], rows))
        picked = min(tries, key=lambda item: (round(shortfall(item["score"], slowest_settle(item["settles"])[2]), 6),
                                              tries.index(item)))
        chosen, control, settles, named = picked["choice"], picked["control"], picked["settles"], picked["named"]
        found = picked["levels"]
        print(f"chosen try {tries.index(picked) + 1}: {' + '.join(shape.name for shape in chosen.shapes)}, "
              f"control gate {control.name}")

        # Matching of the chosen bank
        attempts = picked["matching"]
        rows = []
        for index, attempt in enumerate(attempts):
            for name, sizing in attempt["gates"]:
                rows.append([str(index), name, sizing.name, f"{attempt['sigma'][name] * 1000:.2f}"])
        _print("Mismatch, 40 tt_mm samples at tt 27 C", seam._simple(["attempt", "gate", "sizing", "sigma (mV)"],
                                                                     rows))
        spreads = dict(attempts[-1]["sigma"])
        for swap in picked["swaps"]:
            spreads[swap["gate"]] = swap["sigma"]
            print(f"{swap['gate']} chosen again to join its matched neighbours: {swap['before'].name} to "
                  f"{swap['after'].name}, worst joint {swap['joint before']:.2f} to {swap['joint after']:.2f} "
                  f"of its aim, sigma {swap['sigma'] * 1000:.2f} mV")
        late = {name: value for name, value in spreads.items() if value > SIGMA_BOUND}
        for name, value in late.items():
            print(f"MISS {name}: sigma {value * 1000:.2f} mV, past {SIGMA_BOUND * 1000:g} mV")

        # Model check of every size
        for name, sizing in named:
            study.model_check(sizing)
        print(f"every size simulates in {', '.join(sizes.SECTIONS)}")

        # Levels and neighbours
        names = [name for name, _ in named]
        header = ["gate"] + [case.label for case in CASES]
        _print("Comparator levels (V)", seam._simple(header, _rows_by_case(found, names, lambda v: f"{v:.4f}")))
        _print("Neighbour difference (LSB)", neighbour_table(found))
        values = [{case: found[case][f"tgcomp_{k}"] for case in CASES} for k in range(1, 22)]
        for crossing in (False, True):
            k, case, difference = worst_parting(values, crossing=crossing)
            where = "crossings" if crossing else "points"
            print(f"worst neighbour difference at the {where}: {difference:+.2f} LSB, T{k} to T{k + 1} at {case.label}")
        for k, case, difference in misses(values):
            print(f"MISS T{k} to T{k + 1} at {case.label}: {difference:+.2f} LSB, past {aim(case):g} LSB")

        # Control gate
        rows = []
        for case in CASES:
            margins = control_margins([found[case][f"tgcomp_{k}"] for k in range(1, 22)], found[case][CONTROL])
            rows.append([case.label, f"{found[case][CONTROL]:.4f}", f"{margins['above_t9']:+.2f}",
                         f"{margins['to_t10']:+.2f}", f"{margins['to_t11']:+.2f}", f"{margins['below_t12']:+.2f}",
                         "yes" if control_inside(margins) else "no"])
        _print("Control gate (LSB)", seam._simple(["case", "CTL (V)", "over T9", "over T10", "under T11",
                                                   "under T12", "inside"], rows))
        print(f"CTL at tt 27 C {found[NOMINAL][CONTROL]:.4f} V, window {CONTROL_WINDOW[0]:.4f} to "
              f"{CONTROL_WINDOW[1]:.4f} V: {'inside' if in_window(found[NOMINAL][CONTROL]) else 'outside'}")

        # Settling of the chosen bank
        rows = [[name, f"{times['rising'] * 1e9:.2f}", f"{times['falling'] * 1e9:.2f}"]
                for name, times in settles.items()]
        _print("Settling at ss 85 C (ns)", seam._simple(["gate", "rising", "falling"], rows))
        name, sense, time = slowest_settle(settles)
        print(f"slowest: {name} {sense} {time * 1e9:.2f} ns, aim {SETTLE_AIM * 1e9:g} ns")
        for name, times in settles.items():
            for sense, time in times.items():
                if time > SETTLE_AIM:
                    print(f"MISS {name} {sense}: settles in {time * 1e9:.2f} ns, past {SETTLE_AIM * 1e9:g} ns")

        # Currents, power and load
        own = currents(named, {name: found[NOMINAL][name] for name in names})
        middle = currents(named, {name: MIDDLE for name in names})
        rows = [[name, f"{own[name] * 1e6:.2f}", f"{middle[name] * 1e6:.3f}"] for name in names]
        _print("Comparator current at tt 27 C (uA)", seam._simple(["gate", "at its level", f"at {MIDDLE} V"], rows))
        bank_power = power(named, found[NOMINAL]["tgcomp_21"])
        print(f"bank power over a uniform input: mean {bank_power['mean'] * 1e3:.3f} mW, "
              f"most {bank_power['most'] * 1e3:.3f} mW, share {POWER_SHARE * 1e3:g} mW")
        loads = capacitances(named, jobs=args.jobs)
        print("input capacitance: " + ", ".join(f"{value * 1e15:.1f} fF at {vin:g} V" for vin, value in loads.items()))

        # DNL yield
        rows = [[case.label, f"{dnl_yield(found[case], spreads, case) * 100:.1f}"] for case in CASES]
        _print(f"DNL yield of {CONVERTERS} converters (%)", seam._simple(["case", "yield"], rows))

        # Hand checks
        seam_gate = dict(named)["tgcomp_21"]
        doubled = scale(seam_gate, 2.0)
        pair = mismatch([("tgcomp_21", seam_gate), ("doubled", doubled)], args.jobs)
        first, second = sigma(pair["tgcomp_21"]), sigma(pair["doubled"])
        print(f"area law: C21 sigma {first * 1000:.2f} mV, at twice W and L {second * 1000:.2f} mV, "
              f"ratio {first / second:.2f} against 2")
        level = found[NOMINAL]["tgcomp_21"]
        vtn, beta_n = square_law("nfet_01v8", seam_gate.wn, seam_gate.ln, (level - 0.1, level + 0.1))
        vtp, beta_p = square_law("pfet_01v8_lvt", seam_gate.wp, seam_gate.lp,
                                 (VDD - level - 0.1, VDD - level + 0.1))
        hand = nand_level(vtn, beta_n, vtp, beta_p, seam_gate.inputs)
        sweep = table_level(seam_gate, args.jobs)
        print(f"square law: C21 Vtn {vtn:.3f} V, |Vtp| {vtp:.3f} V, beta n {beta_n * 1e6:.1f} uA/V2, "
              f"beta p {beta_p * 1e6:.1f} uA/V2, level {hand:.4f} V against the sweep's {sweep:.4f} V")

        # Size table, with each gate's own threshold at tt
        typical = [case for case in NINE if case.point.process == "tt"]
        alone = thresholds([sizing for _, sizing in named], typical, args.jobs)
        chosen_rows = []
        for name, sizing in named:
            level = CONTROL_LEVEL if name == CONTROL else LEVELS[seam.gate_index(name) - 1]
            values = {case.point.temp: alone[sizing.name][case] for case in typical}
            chosen_rows.append((name, level, sizing, values))
        # The table carries the drawn booster chains, which the drawn study sizes the bank on again.
        from . import drawn

        sizings = dict(named)
        study.write_table(Path(args.table), chosen_rows, "python3 -m mouse_ladder.studies.bank",
                          lambda name: drawn.chain_of(name, sizings[name]), STANDBY_DRIVER)
        print(f"wrote {args.table}")
    except (BankError, study.StudyError, sizes.SizeError, linearity.LinearityError, trim.TrimError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    return 0


def shortfall(score, slowest):
    """The larger of the neighbour score and the slowest settling against its aim; 1 meets both."""
    return max(score, slowest / SETTLE_AIM)


def slowest_settle(settles):
    """(gate, sense, time) of the slowest settling; the first named where two are equal."""
    found = [(name, sense, time) for name, times in settles.items() for sense, time in times.items()]
    if not found:
        raise BankError("no settling to judge")
    return max(found, key=lambda item: (item[2], -found.index(item)))


def settle_tries(tuned, table, parts, first, jobs=None, tries=SETTLE_TRIES):
    """Banks from the best on, each matched and then settled, until settling meets its aim.

    A gate leaves standby through devices whose current falls and whose
    capacitance grows with their length, so its settling grows about with
    the number of parallel devices times the square of the nfet length.
    After a try that misses the aim, each part whose slowest gate took t is
    held below its last figure times aim / t, no other part grows, and the
    best bank within that is tried next, up to tries banks.
    """
    slow = Case(SETTLE_POINT)
    done = []
    candidate = first
    for attempt in range(tries):
        control = choose_control(tuned, table, candidate.values(table), low_shapes() + shapes(HIGH_KINDS))
        named = [(f"tgcomp_{k}", sizing) for k, sizing in enumerate(candidate.gates, 1)] + [(CONTROL, control)]
        matched = match(named, lambda name, choice=candidate: -1 if name == CONTROL else choice.part(name), jobs)
        named = matched[-1]["gates"]
        found = levels(named, CASES, jobs)
        named, found, swaps = rejoin(tuned, candidate, named, found, matched, jobs)
        values = [{case: found[case][f"tgcomp_{k}"] for case in CASES} for k in range(1, 22)]
        settles = settling(named, found[slow], jobs, WORK / f"settle_{attempt + 1}")
        done.append({"choice": candidate, "control": control, "matching": matched, "named": named,
                     "levels": found, "score": score(values), "settles": settles, "swaps": swaps})
        name, _, time = slowest_settle(settles)
        if time <= SETTLE_AIM or name == CONTROL:
            break
        allow = []
        for index, before in enumerate(candidate.shapes):
            times = [value for gate, senses in settles.items() if candidate.part(gate) == index
                     for value in senses.values()]
            most = release_limit(before, max(times))
            allow.append(lambda shape, most=most: release(shape) <= most + 1e-9)
        try:
            candidate = choices(tuned, table, parts, candidate.label, keep=BANK_KEEP, allow=allow, count=1)[0]
        except BankError:
            break
    return done


def rejoin(tuned, choice, named, found, matched, jobs=None):
    """The bank with each lone gate (C1, C10) chosen again to join its matched neighbours best.

    Scaling a run for matching moves how it follows the corners, so each
    run of one gate is chosen again among the search's gates at its level
    that leave standby no slower, measured as comparators at every case
    beside the matched bank. A new gate is kept only where its own sigma
    stays within the bound. Returns the bank, its levels and the swaps made.
    """
    swaps = []
    for index, count in enumerate(choice.counts):
        if count != 1:
            continue
        k = sum(choice.counts[:index]) + 1
        name = f"tgcomp_{k}"
        before = dict(named)[name]
        options = [sizing for (shape, target), sizing in sorted(tuned.items(), key=lambda item: item[0][0].name)
                   if target == name and sizing is not None and shape.lvt
                   and release(shape) <= release(shape_of(before)) + 1e-9]
        tags = [(f"option_{number}", sizing) for number, sizing in enumerate(options)]
        trial = levels(tags, CASES, jobs)
        lower = [found[case].get(f"tgcomp_{k - 1}") for case in CASES] if k > 1 else None
        upper = [found[case].get(f"tgcomp_{k + 1}") for case in CASES] if k < 21 else None

        def joint(level_of):
            worst = 0.0
            for position, case in enumerate(CASES):
                if lower:
                    worst = max(worst, abs((level_of(case) - lower[position]) / LSB - 1) / aim(case))
                if upper:
                    worst = max(worst, abs((upper[position] - level_of(case)) / LSB - 1) / aim(case))
            return worst

        now = joint(lambda case: found[case][name])
        ranked = sorted((joint(lambda case, tag=tag: trial[case][tag]), tag, sizing) for tag, sizing in tags)
        for figure, tag, sizing in ranked:
            if figure >= now - 1e-9:
                break
            spread = sigma(mismatch([(name, sizing)], jobs)[name])
            if spread > SIGMA_BOUND:
                continue
            named = [(gate, sizing if gate == name else old) for gate, old in named]
            found = {case: dict(found[case], **{name: trial[case][tag]}) for case in CASES}
            swaps.append({"gate": name, "before": before, "after": sizing, "joint before": now,
                          "joint after": figure, "sigma": spread})
            break
    return named, found, swaps


def release(shape):
    """How slowly a shape leaves standby, in um2: its parallel devices times the square of its nfet length."""
    return (Sizing(shape.kind, 1.0, 1.0, shape.ln, shape.lp).inputs + 1) * shape.ln ** 2


def release_limit(shape, time, aim=SETTLE_AIM):
    """The most release that a part may keep after settling in time: its own where time meets the aim."""
    if time <= aim:
        return release(shape)
    return min(release(shape) * aim / time, release(shape) * 0.99)


def table_level(sizing, jobs=None):
    """Threshold of the gate alone at tt 27 C."""
    return thresholds([sizing], [NOMINAL], jobs)[sizing.name][NOMINAL]


def save_search(path, tuned, table):
    data = {"tuned": [[dataclasses.asdict(shape), name, dataclasses.asdict(sizing) if sizing else None]
                      for (shape, name), sizing in tuned.items()],
            "table": {name: [[dataclasses.asdict(case.point), case.passives, value] for case, value in values.items()]
                      for name, values in table.items()}}
    Path(path).write_text(json.dumps(data))


def load_search(path):
    try:
        data = json.loads(Path(path).read_text())
        tuned = {(Shape(**shape), name): Sizing(**sizing) if sizing else None for shape, name, sizing in data["tuned"]}
        table = {name: {Case(Point(**point), passives): value for point, passives, value in values}
                 for name, values in data["table"].items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BankError(f"cannot reuse the shape search {path}: {error}") from None
    return tuned, table


if __name__ == "__main__":
    sys.exit(main())

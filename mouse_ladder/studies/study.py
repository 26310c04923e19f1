# ----------------------------------------------------------------------------
# study.py  threshold-gate sizing over temperature and corners
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import dataclasses
import itertools
import math
import re
import sys
import tomllib
from pathlib import Path

from ..flow import cpus, sizes, spice
from ..flow.spice import NUMBER
from ..measure.linearity import LSB

VDD           = 1.8
TEMPERATURES  = (-40, 27, 85)
NOMINAL       = 27
WIDTHS        = (0.42, 1.0, 2.0, 4.0, 8.0)
LENGTHS       = (0.15, 0.5, 1.0)
KINDS         = ("inv", "nor2", "nor3", "nor4", "nand2", "nand3", "nand4")
LVT_NFETS     = (0.42, 1.0, 2.0, 4.0)
LVT_PFETS     = (0.42, 1.0, 2.0, 4.0, 8.0)
LVT_LENGTHS   = (0.35, 0.5, 1.0)    # um, pfet_01v8_lvt from its shortest
LEVELS        = [round(0.65 + LSB * step, 4) for step in range(21)]
CONTROL_LEVEL = 0.8875              # V, the middle of code 10
BOUNDARY      = 0.8875              # V, NOR-type and inverter below, NAND-type above
LOW_FROM      = 0.8                 # V, levels from here pull up through pfet_01v8_lvt
WINDOW        = LSB / 4             # V, the most a chosen gate may miss its level by at 27 C
REACH         = 3 * LSB             # V, how far from a level a coarse sizing may start its tuning
SHAPES        = 10                  # shapes tuned for each level
CORNERS       = tuple((section, temperature) for section in ("tt", "ss", "ff") for temperature in TEMPERATURES)
AIM           = 0.4                 # LSB, the most that neighbouring levels should part by
WIDEST        = 8.0                 # um, the widest tuned device
WIDTH_STEP    = 0.01                # um, grid of the tuned widths
TUNE_ROUNDS   = 24                  # sweeps that one tuning may take
SPAN          = (0.0, VDD)          # V, input sweep
STEP          = "1m"                # V, input sweep step
COARSE_STEP   = "2m"                # V, input sweep step of the coarse grids
CHUNK         = 48                  # gates in one ngspice run
TABLE         = Path(__file__).resolve().parent / "gate_sizes.toml"
CONTROL       = "ctlgate"


class StudyError(RuntimeError):
    """A sweep that cannot be run or read."""


@dataclasses.dataclass(frozen=True)
class Sizing:
    kind: str      # inv, nor2 ... nand4
    wn: float
    wp: float
    ln: float
    lp: float
    lvt: bool = False   # VIN pfets drawn as pfet_01v8_lvt

    @property
    def family(self):
        return "nand" if self.kind.startswith("nand") else "nor"

    @property
    def inputs(self):
        return 1 if self.kind == "inv" else int(self.kind[-1])

    @property
    def shape(self):
        return self.kind, self.ln, self.lp, self.lvt

    @property
    def area(self):
        return (self.wn * self.ln + self.wp * self.lp) * (self.inputs + 1)

    @property
    def name(self):
        low = "_lvt" if self.lvt else ""
        return f"{self.kind}_n{self.wn:g}x{self.ln:g}_p{self.wp:g}x{self.lp:g}{low}"


def candidates(kinds=KINDS, widths=WIDTHS, lengths=LENGTHS):
    return [Sizing(kind, wn, wp, ln, lp)
            for kind, wn, wp, ln, lp in itertools.product(kinds, widths, widths, lengths, lengths)]


def low_threshold_candidates(kinds=KINDS, nfets=LVT_NFETS, pfets=LVT_PFETS, lengths=LENGTHS, pfet_lengths=LVT_LENGTHS):
    """Candidates whose VIN pfets are pfet_01v8_lvt."""
    return [Sizing(kind, wn, wp, ln, lp, True)
            for kind, wn, wp, ln, lp in itertools.product(kinds, nfets, pfets, lengths, pfet_lengths)]


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
# Each candidate is the generator's own schematic, written flat with its
# standby input released and its inner nets renamed apart. The size check
# of the kit's five model sections is left to the chosen sizings, because
# every tuned width would otherwise cost five more ngspice runs.

def params(sizing):
    from ..primitives.threshold_gate import Params

    return Params(sizing.family, sizing.inputs, sizing.wn, sizing.wp, sizing.ln, sizing.lp, 1, lvt=sizing.lvt)


def device_lines(tag, elements, ports):
    lines = []
    for element in elements:
        nets = {pin: ports.get(net, f"{tag}_{net}") for pin, _, _, net in element.pins}
        values = dict(element.attributes)
        lines.append(f"X{tag}_{element.name} {nets['D']} {nets['G']} {nets['S']} {nets['B']} "
                     f"sky130_fd_pr__{values['model']} w={values['W']} l={values['L']}")
    return lines


def gate_lines(index, sizing):
    from ..primitives.threshold_gate import elements

    tag = f"c{index}"
    release = "0" if sizing.family == "nor" else "vdd"
    ports = {"VIN": "vin", "STBY": release, "OUT": f"out_{tag}", "VDD": "vdd", "VSS": "0"}
    return device_lines(tag, elements(params(sizing)), ports)


def deck(sizings, temperature, section="tt", step=STEP, models=None, vdd=VDD, title=None):
    """The sweep of every gate alone; models replaces the library line, as for a crossing with its passives."""
    lines = [title or f"* threshold study at {section} {temperature} C"]
    lines += models or [f".lib \"{sizes.library()}\" {section}"]
    lines += [f".temp {temperature}",
              f"VDD vdd 0 {vdd}",
              "VIN vin 0 0"]
    for index, sizing in enumerate(sizings):
        lines += gate_lines(index, sizing)
    lines.append(".save " + " ".join(f"v(out_c{index})" for index, _ in enumerate(sizings)))
    lines += [".control", f"dc vin {SPAN[0]} {vdd} {step}"]
    for index, _ in enumerate(sizings):
        lines.append(f"meas dc vgth_c{index} when v(out_c{index})={vdd / 2} fall=1")
    for index, _ in enumerate(sizings):
        lines.append(f"echo \"vgth_c{index} = $&vgth_c{index}\"")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def parse(text, count):
    """Switching thresholds c0 to c(count - 1) from a run's output, in V."""
    found = {int(index): float(value)
             for index, value in re.findall(rf"^vgth_c(\d+) = ({NUMBER})\s*$", text, re.MULTILINE)}
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise StudyError(f"the run gave no threshold for {len(missing)} of {count} gates, first c{missing[0]}")
    return [found[index] for index in range(count)]


def run(sizings, temperature, section="tt", step=STEP):
    stdout = spice.output(deck(sizings, temperature, section, step), f"the sweep at {temperature} C", StudyError)
    return parse(stdout, len(sizings))


def corner_sweep(sizings, jobs=None, corners=CORNERS, chunk=CHUNK, step=STEP):
    """Threshold of every sizing at every corner and temperature, as {name: {(section, temperature): volts}}."""
    parts = [(section, temperature, start) for section, temperature in corners
             for start in range(0, len(sizings), chunk)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or cpus.count()) as pool:
        done = pool.map(lambda part: run(sizings[part[2]:part[2] + chunk], part[1], part[0], step), parts)
        results = dict(zip(parts, done))
    table = {}
    for (section, temperature, start), values in results.items():
        for offset, value in enumerate(values):
            table.setdefault(sizings[start + offset].name, {})[section, temperature] = value
    return table


def sweep(sizings, temperatures=TEMPERATURES, jobs=None, section="tt", chunk=CHUNK, step=STEP):
    """Threshold of every sizing at every temperature of one section, as {name: {temperature: volts}}."""
    found = corner_sweep(sizings, jobs, [(section, temperature) for temperature in temperatures], chunk, step)
    return {name: {temperature: value for (_, temperature), value in values.items()} for name, values in found.items()}


def typical(values):
    """The tt thresholds of a corner table entry, by temperature."""
    return {temperature: value for (section, temperature), value in values.items() if section == "tt"}


# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------

def drift(values, cold=-40, hot=85):
    if cold not in values or hot not in values:
        raise StudyError(f"no threshold at {cold} C and {hot} C to take a drift from")
    return values[hot] - values[cold]


def _nominal(table, sizing, nominal):
    values = table.get(sizing.name)
    if values is None:
        raise StudyError(f"no thresholds for {sizing.name}")
    if nominal not in values:
        raise StudyError(f"no threshold for {sizing.name} at {nominal} C")
    return values


def least_drift(sizings, table, level, window=WINDOW, families=None, nominal=NOMINAL):
    """The sizing with the least drift among those within window of level at the nominal temperature."""
    fitting = []
    for sizing in sizings:
        if families and sizing.family not in families:
            continue
        values = _nominal(table, sizing, nominal)
        if abs(values[nominal] - level) <= window:
            fitting.append((abs(drift(values)), sizing.area, sizing.name, sizing))
    if not fitting:
        return None
    return min(fitting)[3]


def shortlist(sizings, table, level, families, reach=REACH, count=SHAPES, nominal=NOMINAL):
    """The count shapes (kind and lengths) that drift least near level.

    Of each shape the sizing nearest the level stands for it, and shapes
    are ranked by that sizing's drift.
    """
    nearest = _nearest(sizings, table, level, families, nominal)
    ranked = sorted(((distance, name, sizing) for shape, (distance, name, sizing) in nearest.items()
                     if distance <= reach), key=lambda item: (abs(drift(table[item[1]])), item[1]))
    return [sizing.shape for _, _, sizing in ranked[:count]]


def _nearest(sizings, table, level, families, nominal=NOMINAL):
    """For each shape, (distance, name, sizing) of its sizing nearest the level at the nominal temperature."""
    nearest = {}
    for sizing in sizings:
        if sizing.family not in families:
            continue
        values = _nominal(table, sizing, nominal)
        entry = (abs(values[nominal] - level), sizing.name, sizing)
        if sizing.shape not in nearest or entry[:2] < nearest[sizing.shape][:2]:
            nearest[sizing.shape] = entry
    return nearest


def starts(sizings, table, targets, spread=2, nominal=NOMINAL):
    """(name, level, sizing) to tune: at each level the listed shapes of the levels up to spread away.

    Shapes shared between neighbouring levels let the bank keep one shape
    over several levels, so that its levels move together over the corners.
    """
    found = []
    lists = [shortlist(sizings[lvt], table, level, families) for _, level, families, lvt in targets]
    for index, (name, level, families, lvt) in enumerate(targets):
        shapes = []
        for other in range(max(0, index - spread), min(len(targets), index + spread + 1)):
            if targets[other][3] == lvt and targets[other][2] == families:
                shapes += [shape for shape in lists[other] if shape not in shapes]
        nearest = _nearest(sizings[lvt], table, level, families, nominal)
        found += [(name, level, nearest[shape][2]) for shape in shapes if shape in nearest]
    return found


def parting(lower, upper, values, corners=CORNERS):
    """How far two neighbouring gates part from one LSB, in LSB, at the worst corner."""
    worst = 0.0
    for gate in (lower, upper):
        missing = [corner for corner in corners if corner not in values.get(gate.name, {})]
        if missing:
            raise StudyError(f"no threshold for {gate.name} at {missing[0][0]} {missing[0][1]} C")
    for corner in corners:
        step = (values[upper.name][corner] - values[lower.name][corner]) / LSB - 1
        worst = max(worst, abs(step))
    return worst


def bank_choice(groups, values, aim=AIM):
    """One sizing for each level, from its group of fitting sizings.

    The choice first keeps neighbours within the aim over the corners,
    counting the square of each pair's parting past it, and then drifts
    least in all, summed over the levels at tt. Returns the sizings in
    order of level and the worst parting they reach.
    """
    if not groups or any(not group for group in groups):
        raise StudyError("a level has no fitting sizing to choose from")
    groups = [sorted(group, key=lambda sizing: sizing.name) for group in groups]

    def excess(lower, upper):
        return max(0.0, parting(lower, upper, values) - aim) ** 2

    def cost(sizing):
        return abs(drift(typical(values[sizing.name])))

    # Shortest path over the levels, its cost the pair (excess, drift)
    paths = {sizing.name: ((0.0, cost(sizing)), [sizing]) for sizing in groups[0]}
    for above in groups[1:]:
        step = {}
        for upper in above:
            options = [((total[0] + excess(path[-1], upper), total[1] + cost(upper)), path)
                       for total, path in paths.values()]
            total, path = min(options, key=lambda option: (option[0], [sizing.name for sizing in option[1]]))
            step[upper.name] = (total, path + [upper])
        paths = step
    _, chosen = min(paths.values(), key=lambda path: (path[0], [sizing.name for sizing in path[1]]))
    worst = max((parting(lower, upper, values) for lower, upper in zip(chosen, chosen[1:])), default=0.0)
    return chosen, worst


def control_choice(group, bank, values, corners=CORNERS):
    """The control gate that stays nearest the middle of code 10 at the worst corner, then drifts least."""
    if len(bank) != len(LEVELS) or not group:
        raise StudyError("the control gate is chosen against a whole bank of 21 gates")
    lower, upper = bank[9], bank[10]

    def distance(sizing):
        return max(abs(values[sizing.name][corner] - (values[lower.name][corner] + values[upper.name][corner]) / 2)
                   for corner in corners)

    return min(group, key=lambda sizing: (round(distance(sizing), 6), abs(drift(typical(values[sizing.name]))),
                                          sizing.name))


def _print_choice(names, chosen, values):
    print(f"{'gate':<11} {'sizing':<38} {'27 C (V)':>8} {'drift (mV)':>10} {'parting (LSB)':>13}")
    for index, (name, sizing) in enumerate(zip(names, chosen)):
        nominal = typical(values[sizing.name])
        upper = chosen[index + 1] if index + 1 < len(chosen) and name != CONTROL and names[index + 1] != CONTROL else None
        part = f"{parting(sizing, upper, values):13.2f}" if upper else ""
        print(f"{name:<11} {sizing.name:<38} {nominal[NOMINAL]:8.4f} {drift(nominal) * 1000:10.1f} {part}")


# ----------------------------------------------------------------------------
# Tuning
# ----------------------------------------------------------------------------
# A gate's threshold rises with its pull-up width and falls with its
# pull-down width. A sizing below its level widens its pfets and one above
# widens its nfets, first doubling until the level is crossed and then
# halving the bracket on the width grid.

def _grid(width):
    return round(round(width / WIDTH_STEP) * WIDTH_STEP, 4)


def _with(sizing, knob, width):
    return dataclasses.replace(sizing, **{knob: _grid(width)})


@dataclasses.dataclass
class Tuning:
    level: float
    start: Sizing
    knob: str                  # wp or wn
    inner: tuple               # (width, volts) on the starting side of the level
    outer: tuple = None        # (width, volts) across it
    failed: bool = False
    widest: float = WIDEST

    def crossed(self, volts):
        return volts >= self.level if self.knob == "wp" else volts <= self.level

    def next_width(self):
        if self.failed:
            return None
        if self.outer is None:
            width = min(self.inner[0] * 2, self.widest)
            return None if width <= self.inner[0] else _grid(width)
        if self.outer[0] - self.inner[0] <= WIDTH_STEP + 1e-9:
            return None
        middle = _grid(math.sqrt(self.inner[0] * self.outer[0]))
        if middle in (self.inner[0], self.outer[0]):
            middle = _grid(self.inner[0] + WIDTH_STEP)
        return middle if middle < self.outer[0] else None

    def take(self, width, volts):
        if self.crossed(volts):
            self.outer = (width, volts)
        else:
            self.inner = (width, volts)
            if self.outer is None and width >= self.widest:
                self.failed = True

    def result(self):
        """The tuned sizing nearest the level, or None where no width reached it."""
        if self.failed or self.outer is None:
            return None
        width, _ = min((self.inner, self.outer), key=lambda point: (abs(point[1] - self.level), point[0]))
        return _with(self.start, self.knob, width)


def tune(starts, table, jobs=None, nominal=NOMINAL, measure=None, rounds=TUNE_ROUNDS, widest=WIDEST):
    """Sizings tuned to their levels at the nominal temperature, from (level, sizing) pairs.

    measure maps a list of sizings to {name: volts} at the nominal
    temperature; by default it is the sweep at tt. A tuning that has not
    settled after rounds sweeps raises StudyError.
    """
    if measure is None:
        def measure(sizings):
            found = sweep(sizings, (nominal,), jobs)
            return {name: values[nominal] for name, values in found.items()}
    tunings = []
    for level, sizing in starts:
        volts = table[sizing.name][nominal]
        knob = "wp" if volts < level else "wn"
        tunings.append(Tuning(level, sizing, knob, (getattr(sizing, knob), volts), widest=widest))
    for swept in itertools.count():
        pending = [(tuning, tuning.next_width()) for tuning in tunings]
        pending = [(tuning, width) for tuning, width in pending if width is not None]
        if not pending:
            return [tuning.result() for tuning in tunings]
        if swept == rounds:
            names = ", ".join(tuning.start.name for tuning, _ in pending)
            raise StudyError(f"tuning of {names} had not settled after {rounds} rounds of sweeps")
        trial = [_with(tuning.start, tuning.knob, width) for tuning, width in pending]
        unique = list({sizing.name: sizing for sizing in trial}.values())
        found = measure(unique)
        for (tuning, width), sizing in zip(pending, trial):
            tuning.take(width, found[sizing.name])


# ----------------------------------------------------------------------------
# Size table
# ----------------------------------------------------------------------------

def model_check(sizing):
    """Raise SizeError unless every device of the sizing simulates in all five model sections."""
    sizes.check_mos("nfet_01v8", sizing.wn, sizing.ln, ("wn", "ln"))
    sizes.check_mos("pfet_01v8", sizing.wp, sizing.lp, ("wp", "lp"))
    if sizing.lvt:
        sizes.check_mos("pfet_01v8_lvt", sizing.wp, sizing.lp, ("wp", "lp"))


def _simulates(sizing):
    try:
        model_check(sizing)
    except sizes.SizeError:
        return False
    return True


def targets():
    """(name, level, families, low threshold) of every gate that the table sizes."""
    found = []
    for index, level in enumerate(LEVELS, 1):
        families = ("nor",) if level < BOUNDARY else ("nand",)
        found.append((f"tgcomp_{index}", level, families, level >= LOW_FROM - 1e-9))
    found.append((CONTROL, CONTROL_LEVEL, ("nor", "nand"), True))
    return found


def write_table(path, chosen, command, booster=None, driver=()):
    """The size table; booster adds each gate's booster chain, one stage, a list of stages or a function
    of the gate's name, and driver the stages of CTL's standby driver."""
    rule = "# " + "-" * 76
    lines = [rule, f"# {path.name}  threshold-gate sizes of the 21 levels and CTL", rule,
             f"# Written by {command}, do not edit.", ""]
    for name, level, sizing, values in chosen:
        lines += ["[[gate]]",
                  f"name     = \"{name}\"",
                  f"level    = {level:.4f}",
                  f"kind     = \"{sizing.kind}\"",
                  f"wn       = {sizing.wn:g}",
                  f"ln       = {sizing.ln:g}",
                  f"wp       = {sizing.wp:g}",
                  f"lp       = {sizing.lp:g}",
                  f"lvt      = {'true' if sizing.lvt else 'false'}",
                  f"vgth_27  = {values[NOMINAL]:.4f}",
                  f"drift_mv = {drift(values) * 1000:.1f}"]
        if booster:
            stages = booster(name) if callable(booster) else [booster] if isinstance(booster, dict) else booster
            lines.append("booster  = [" + ", ".join(f"\"{stage_text(stage)}\"" for stage in stages) + "]")
        lines.append("")
    for index, stage in enumerate(driver, 1):
        lines += ["[[driver]]", f"stage    = {index}", f"wn       = {stage['wn']:g}", f"ln       = {stage['ln']:g}",
                  f"wp       = {stage['wp']:g}", f"lp       = {stage['lp']:g}", ""]
    path.write_text("\n".join(lines))


def _read_table(path):
    path = Path(path)
    try:
        return path, tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read the size table {path}: {error}") from None


def load_table(path=TABLE):
    """The committed size table as [(name, level, Sizing)], in its order."""
    path, data = _read_table(path)
    gates = data.get("gate")
    if not isinstance(gates, list) or not gates:
        raise StudyError(f"the size table {path} holds no [[gate]]")
    found = []
    for entry in gates:
        try:
            sizing = Sizing(entry["kind"], float(entry["wn"]), float(entry["wp"]), float(entry["ln"]),
                            float(entry["lp"]), bool(entry["lvt"]))
            found.append((str(entry["name"]), float(entry["level"]), sizing))
        except (KeyError, TypeError, ValueError) as error:
            raise StudyError(f"a [[gate]] of {path} is incomplete or garbled: {error!r}") from None
    return found


STAGE = re.compile(r"^n ([0-9.]+)/([0-9.]+), p ([0-9.]+)/([0-9.]+)$")


def stage_text(stage):
    return f"n {stage['wn']:g}/{stage['ln']:g}, p {stage['wp']:g}/{stage['lp']:g}"


def read_stage(text, what):
    match = STAGE.match(str(text))
    if not match:
        raise StudyError(f"{what} gives a booster stage {text!r}, not 'n W/L, p W/L'")
    return dict(zip(("wn", "ln", "wp", "lp"), map(float, match.groups())))


def load_stages(path=TABLE):
    """The booster chain of each gate as {name: [stage]}, and the standby driver as [stage], each stage in um."""
    path, data = _read_table(path)
    boosters = {}
    for entry in data.get("gate", []):
        name = str(entry.get("name", "a [[gate]]"))
        given = entry.get("booster")
        if not isinstance(given, list) or not given:
            raise StudyError(f"{name} of {path} gives no booster chain as a list of 'n W/L, p W/L'")
        boosters[name] = [read_stage(text, f"{name} of {path}") for text in given]
    driver = []
    for index, entry in enumerate(data.get("driver", []), 1):
        try:
            if int(entry["stage"]) != index:
                raise ValueError(f"stage {entry['stage']} stands in place {index}")
            driver.append({key: float(entry[key]) for key in ("wn", "ln", "wp", "lp")})
        except (KeyError, TypeError, ValueError) as error:
            raise StudyError(f"a [[driver]] of {path} is incomplete or garbled: {error!r}") from None
    if not boosters or not driver:
        raise StudyError(f"the size table {path} gives no booster or no standby driver")
    return boosters, driver


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def _write_csv(path, sizings, table):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["name", "kind", "wn", "ln", "wp", "lp", "lvt"] + [f"vgth_{t}C" for t in TEMPERATURES]
                        + ["drift_mv"])
        for sizing in sizings:
            values = table[sizing.name]
            writer.writerow([sizing.name, sizing.kind, sizing.wn, sizing.ln, sizing.wp, sizing.lp, sizing.lvt]
                            + [f"{values[t]:.4f}" for t in TEMPERATURES] + [f"{drift(values) * 1000:.1f}"])


def _write_corner_csv(path, sizings, table):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["name", "kind", "wn", "ln", "wp", "lp", "lvt"]
                        + [f"vgth_{section}_{temperature}C" for section, temperature in CORNERS])
        for sizing in sizings:
            writer.writerow([sizing.name, sizing.kind, sizing.wn, sizing.ln, sizing.wp, sizing.lp, sizing.lvt]
                            + [f"{table[sizing.name][corner]:.5f}" for corner in CORNERS])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mouse_ladder.studies.study")
    parser.add_argument("--out", default="build/study", help="folder for the tables of every sizing")
    parser.add_argument("--table", default="build/study/seam_gate_sizes.toml",
                        help="size table written from the choice; the committed one comes from the gate-bank study")
    parser.add_argument("--jobs", type=int, default=cpus.count())
    args = parser.parse_args(argv)
    out = Path(args.out)

    # Coarse grids
    plain = candidates(kinds=("inv", "nor2", "nor3", "nor4"))
    low = low_threshold_candidates()
    coarse = sweep(plain + low, jobs=args.jobs, step=COARSE_STEP)
    _write_csv(out / "thresholds.csv", plain, coarse)
    _write_csv(out / "thresholds_lvt.csv", low, coarse)

    # Tuning from the shapes that drift least near each level
    begun = starts({False: plain, True: low}, coarse, targets())
    tuned = tune([(level, sizing) for _, level, sizing in begun], coarse, args.jobs)
    kept = [(name, level, sizing) for (name, level, _), sizing in zip(begun, tuned) if sizing is not None]
    unique = list({sizing.name: sizing for _, _, sizing in kept}.values())
    final = corner_sweep(unique, args.jobs)
    _write_corner_csv(out / "tuned.csv", unique, final)

    # Fitting sizings
    nominal = {name: typical(values) for name, values in final.items()}
    groups = {name: [sizing for target, _, sizing in kept if target == name and sizing.family in families
                     and abs(nominal[sizing.name][NOMINAL] - level) <= WINDOW]
              for name, level, families, _ in targets()}
    empty = [name for name, group in groups.items() if not group]
    if empty:
        print(f"FAIL no tuned sizing of {', '.join(empty)} lies within {WINDOW * 1000:g} mV; the table is not written")
        return 1

    # Least drift at each level alone, for comparison
    levels = [name for name, _, _, _ in targets() if name != CONTROL]
    alone = [least_drift(groups[name], nominal, level) for name, level, _, _ in targets() if name != CONTROL]
    print("Least drift at each level alone")
    _print_choice(levels, alone, final)

    # Bank with neighbours parting least, then least drift, each pick
    # checked in all five model sections and dropped where one refuses it
    while True:
        bank, worst = bank_choice([groups[name] for name in levels], final)
        control = control_choice(groups[CONTROL], bank, final)
        picks = list(zip(levels + [CONTROL], bank + [control]))
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs // len(sizes.SECTIONS))) as pool:
            simulates = list(pool.map(lambda pick: _simulates(pick[1]), picks))
        refused = [pick for pick, passed in zip(picks, simulates) if not passed]
        if not refused:
            break
        for name, sizing in refused:
            print(f"{name}: {sizing.name} refused by the model check")
            groups[name].remove(sizing)
    print("Chosen bank and control gate")
    _print_choice(levels + [CONTROL], bank + [control], final)
    print(f"worst parting of neighbours over the corners {worst:.2f} LSB, aim {AIM:g} LSB")

    chosen = [(name, level, sizing, nominal[sizing.name])
              for (name, level, _, _), sizing in zip(targets(), bank + [control])]
    write_table(Path(args.table), chosen, "python3 -m mouse_ladder.studies.study")
    print(f"wrote {args.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

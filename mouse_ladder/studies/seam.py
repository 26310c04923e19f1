# ----------------------------------------------------------------------------
# seam.py  gate levels over corners, temperature and mismatch
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import math
import re
import statistics
import sys

from ..flow import cpus, sizes, spice
from ..flow.spice import NUMBER
from . import study

LSB          = study.LSB
AIM          = study.AIM
CONTROL      = study.CONTROL
FIRST        = 0.625          # V, T(0), the bottom of the input range
SWEEP        = (0.55, 1.30)   # V, input sweep
STEP         = "0.2m"         # V, input sweep step
SAMPLES      = 40
SEED         = 1              # ngspice's seed of the mismatch run
SEAM_GATE    = "tgcomp_21"

# Booster inverter of every comparator, a first cut for the tgcomp cell
BOOSTER      = {"wn": 0.42, "ln": 0.15, "wp": 1.0, "lp": 0.15}


class SeamError(RuntimeError):
    """A level run that cannot be run, read or judged."""


@dataclasses.dataclass(frozen=True)
class Point:
    process: str
    temp: int
    vdd: float = 1.8

    @property
    def label(self):
        supply = "" if self.vdd == 1.8 else f" {self.vdd:g} V"
        return f"{self.process} {self.temp} C{supply}"


POINTS = tuple(Point(process, temp) for process in ("tt", "ss", "ff") for temp in (-40, 27, 85)) + (
    Point("ss", -40, 1.71), Point("ff", 85, 1.71))
REFERENCE = Point("tt", 27)


def transition(k):
    """T(k) of the plan's transfer function, in V."""
    return FIRST + k * LSB


def gate_index(name):
    found = re.fullmatch(r"tgcomp_(\d+)", name)
    return int(found.group(1)) if found else None


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# Each comparator is the generator's gate with its standby input released,
# followed by its booster, so that its output rises as VIN passes its level.

def _tag(name):
    index = gate_index(name)
    return f"c{index}" if index is not None else name


def comparator_lines(tag, sizing, vin="vin", vdd="vdd", vss="0", output=None, standby=None, booster=BOOSTER):
    from ..primitives.threshold_gate import elements

    release = vss if sizing.family == "nor" else vdd
    gate = f"{tag}_gate"
    ports = {"VIN": vin, "STBY": standby or release, "OUT": gate, "VDD": vdd, "VSS": vss}
    lines = study.device_lines(tag, elements(study.params(sizing)), ports)
    out = output or f"out_{tag}"
    lines += [f"X{tag}_MBP {out} {gate} {vdd} {vdd} sky130_fd_pr__pfet_01v8 w={booster['wp']:g} l={booster['lp']:g}",
              f"X{tag}_MBN {out} {gate} {vss} {vss} sky130_fd_pr__nfet_01v8 w={booster['wn']:g} l={booster['ln']:g}"]
    return lines


def _measures(tags, vdd):
    lines = [f"dc vin {SWEEP[0]} {SWEEP[1]} {STEP}"]
    for tag in tags:
        lines.append(f"meas dc level_{tag} when v(out_{tag})={vdd / 2:g} rise=1")
    for tag in tags:
        lines.append(f"echo \"level_{tag} = $&level_{tag}\"")
    return lines


def level_deck(gates, point, models=None, label=None):
    """Every comparator of the table on one supply, at one process, temperature and supply."""
    lines = [f"* gate levels at {label or point.label}"]
    lines += models or [f".lib \"{sizes.library()}\" {point.process}"]
    lines += [f".temp {point.temp}",
              f"VDD vdd 0 {point.vdd:g}",
              "VIN vin 0 0"]
    tags = []
    for name, _, sizing in gates:
        tags.append(_tag(name))
        lines += comparator_lines(tags[-1], sizing)
    lines.append(".save " + " ".join(f"v(out_{tag})" for tag in tags))
    lines += [".control"] + _measures(tags, point.vdd) + ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def mismatch_deck(sizing, samples=SAMPLES, seed=SEED, vdd=1.8, roles=("c21", "replica"), title=None):
    """The seam gate and its replica as two instances of one cell, once for each mismatch sample.

    Mismatch is drawn for every instance, so each pair in the one run is a
    sample of its own. roles names the instances of one sample.
    """
    lines = [title or f"* seam gate and replica, {samples} mismatch samples",
             f".lib \"{sizes.library()}\" tt_mm",
             f".option seed={seed}",
             ".temp 27",
             f"VDD vdd 0 {vdd:g}",
             "VIN vin 0 0",
             ".subckt tgcomp vin out vdd vss"]
    lines += comparator_lines("x", sizing, "vin", "vdd", "vss", "out")
    lines.append(".ends")
    tags = []
    for sample in range(1, samples + 1):
        for role in roles:
            tags.append(f"{role}_{sample}")
            lines.append(f"X{tags[-1]} vin out_{tags[-1]} vdd 0 tgcomp")
    lines.append(".save " + " ".join(f"v(out_{tag})" for tag in tags))
    lines += [".control"] + _measures(tags, vdd) + ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def parse(text, tags, prefix="level", error=SeamError):
    """{tag: value} of every 'prefix_tag = number' line of a run's output, refusing a missing or garbled one."""
    found = {}
    for line in text.splitlines():
        match = re.match(rf"^{prefix}_(\w+) = (.*)$", line.strip())
        if match:
            value = match.group(2).strip()
            if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
                raise error(f"{prefix}_{match.group(1)} = {value!r} is not a number")
            found[match.group(1)] = float(value)
    missing = [tag for tag in tags if tag not in found]
    if missing:
        raise error(f"the run gave no {prefix} for {len(missing)} of {len(tags)}, first {missing[0]}")
    return {tag: found[tag] for tag in tags}


def _run(text, what):
    return spice.output(text, what, SeamError)


def run_point(gates, point):
    """{gate name: level in V} at one point."""
    tags = [_tag(name) for name, _, _ in gates]
    found = parse(_run(level_deck(gates, point), f"the levels at {point.label}"), tags)
    return {name: found[tag] for (name, _, _), tag in zip(gates, tags)}


def run_points(gates, points=POINTS, jobs=None):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or cpus.count()) as pool:
        return dict(zip(points, pool.map(lambda point: run_point(gates, point), points)))


def run_mismatch(sizing, samples=SAMPLES, seed=SEED):
    """[(sample, C21 level, replica level)] over the mismatch samples."""
    tags = [f"{role}_{sample}" for sample in range(1, samples + 1) for role in ("c21", "replica")]
    found = parse(_run(mismatch_deck(sizing, samples, seed), f"{samples} mismatch samples"), tags)
    return [(sample, found[f"c21_{sample}"], found[f"replica_{sample}"]) for sample in range(1, samples + 1)]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def bank(levels):
    """The 21 gate levels in order of k, refusing a gap or a value that is no voltage."""
    found = {}
    for name, value in levels.items():
        index = gate_index(name)
        if index is None:
            continue
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SeamError(f"{name} = {value!r} is not a level")
        found[index] = value
    missing = [index for index in range(1, 22) if index not in found]
    if missing:
        raise SeamError(f"no level for tgcomp_{missing[0]} ({len(missing)} of 21 missing)")
    return [found[index] for index in range(1, 22)]


def errors_mv(levels):
    """Each gate's level less T(k), in mV, k = 1 to 21."""
    return [(value - transition(k)) * 1000 for k, value in enumerate(bank(levels), 1)]


def neighbour_differences(levels):
    """How far each pair of neighbours parts from one LSB, in LSB, for k and k + 1."""
    values = bank(levels)
    return [(values[k] - values[k - 1]) / LSB - 1 for k in range(1, 21)]


def worst(differences):
    """(k, difference) of the largest magnitude; the lower k where two are equal."""
    if not differences:
        raise SeamError("no neighbour differences to judge")
    index = max(range(len(differences)), key=lambda position: (abs(differences[position]), -position))
    return index + 1, differences[index]


def misses(differences, aim=AIM):
    """(k, difference) of every pair past the aim."""
    return [(k, value) for k, value in enumerate(differences, 1) if abs(value) > aim + 1e-12]


def movement_mv(levels, reference, name=SEAM_GATE):
    """How far a gate moved from its reference level, in mV."""
    for where, table in (("point", levels), ("reference", reference)):
        if name not in table or not math.isfinite(table[name]):
            raise SeamError(f"no level for {name} at the {where}")
    return (levels[name] - reference[name]) * 1000


def control_position(levels):
    """CTL against the levels around it, in LSB: above T9, below T12 and off the middle of code 10."""
    values = bank(levels)
    if CONTROL not in levels or not math.isfinite(levels[CONTROL]):
        raise SeamError(f"no level for {CONTROL}")
    control = levels[CONTROL]
    t9, t10, t11, t12 = values[8], values[9], values[10], values[11]
    return {"above_t9": (control - t9) / LSB,
            "below_t12": (t12 - control) / LSB,
            "off_middle": (control - (t10 + t11) / 2) / LSB,
            "inside": t9 < control < t12}


def spread(samples):
    """Mean, sigma and |mean| + 3 sigma of the C21 less replica difference, in mV."""
    if len(samples) < 2:
        raise SeamError(f"{len(samples)} mismatch samples are too few for a spread")
    difference = [(first - second) * 1000 for _, first, second in samples]
    for value in difference:
        if not math.isfinite(value):
            raise SeamError("a mismatch sample is not a number")
    mean = statistics.fmean(difference)
    sigma = statistics.stdev(difference)
    single = statistics.stdev([first * 1000 for _, first, _ in samples] + [second * 1000 for _, _, second in samples])
    return {"mean_mv": mean, "sigma_mv": sigma, "bound_mv": abs(mean) + 3 * sigma, "single_sigma_mv": single}


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def _simple(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def report(gates, found, reference=REFERENCE):
    points = list(found)
    base = found[reference]
    header = ["k"] + [point.label for point in points]
    names = [name for name, _, _ in gates]
    out = []

    # Levels
    rows = [[name.replace("tgcomp_", "")] + [f"{found[point][name]:.4f}" for point in points] for name in names]
    out += ["Levels (V)", _simple(header, rows), ""]

    # Errors against T(k)
    errors = {point: errors_mv(found[point]) for point in points}
    rows = [[str(k)] + [f"{errors[point][k - 1]:+.1f}" for point in points] for k in range(1, 22)]
    out += ["Level less T(k) (mV)", _simple(header, rows), ""]

    # Neighbours
    differences = {point: neighbour_differences(found[point]) for point in points}
    rows = [[f"{k}-{k + 1}"] + [f"{differences[point][k - 1]:+.2f}" for point in points] for k in range(1, 21)]
    rows.append(["worst"] + [f"{worst(differences[point])[1]:+.2f}" for point in points])
    out += ["Neighbour difference (LSB)", _simple(["pair"] + header[1:], rows), ""]

    # Seam gate and control gate
    rows = []
    for point in points:
        position = control_position(found[point])
        rows.append([point.label, f"{found[point][SEAM_GATE]:.4f}", f"{movement_mv(found[point], base):+.1f}",
                     f"{found[point][CONTROL]:.4f}", f"{position['above_t9']:+.2f}",
                     f"{position['below_t12']:+.2f}", f"{position['off_middle']:+.2f}",
                     "yes" if position["inside"] else "no"])
    out += ["Seam gate and control gate",
            _simple(["point", "T21 (V)", "moved (mV)", "CTL (V)", "over T9", "under T12", "off mid", "inside"],
                    rows), ""]
    moves = [movement_mv(found[point], base) for point in points]
    out.append(f"T21 range {min(moves):+.1f} to {max(moves):+.1f} mV about {reference.label}, "
               f"{max(moves) - min(moves):.1f} mV in all")

    # Misses of the aim
    for point in points:
        for k, value in misses(differences[point]):
            out.append(f"MISS {point.label}: T{k} to T{k + 1} part by {value:+.2f} LSB, past {AIM:g} LSB")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mouse_ladder.studies.seam")
    parser.add_argument("command", choices=["levels", "mismatch"])
    parser.add_argument("--table", default=str(study.TABLE))
    parser.add_argument("--jobs", type=int, default=cpus.count())
    parser.add_argument("--scale", type=int, default=1, help="widths of the seam gate times this, for mismatch")
    args = parser.parse_args(argv)
    try:
        gates = study.load_table(args.table)
        if args.command == "levels":
            found = run_points(gates, POINTS, args.jobs)
            print(report(gates, found))
        else:
            seam = dict((name, sizing) for name, _, sizing in gates).get(SEAM_GATE)
            if seam is None:
                raise SeamError(f"the size table has no {SEAM_GATE}")
            if args.scale < 1:
                raise SeamError(f"--scale {args.scale} is not a whole number of at least 1")
            seam = dataclasses.replace(seam, wn=seam.wn * args.scale, wp=seam.wp * args.scale)
            samples = run_mismatch(seam)
            rows = [[str(seed), f"{first:.4f}", f"{second:.4f}", f"{(first - second) * 1000:+.2f}"]
                    for seed, first, second in samples]
            print(_simple(["sample", "C21 (V)", "replica (V)", "difference (mV)"], rows))
            figures = spread(samples)
            print(" ".join(f"{name} = {value:.3f}" for name, value in figures.items()))
    except (SeamError, study.StudyError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

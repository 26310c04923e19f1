# ----------------------------------------------------------------------------
# drawn.py  gate bank sized again on its drawn cells
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import math
import subprocess
import sys
import threading
from pathlib import Path

from ..cells import instances
from ..flow import cpus, layout, sizes, spice
from ..measure import gates, linearity
from ..measure.linearity import LSB
from . import bank, seam, study, trim
from .study import Sizing

ROOT          = Path(__file__).resolve().parent.parent.parent
WORK          = Path("build/study/drawn")
CONTROL       = study.CONTROL
SEAM          = instances.SEAM
GATES         = tuple(f"tgcomp_{index}" for index in range(1, 22))
TRIES         = 3                    # banks drawn, extracted and settled
MARGIN        = 1.08                 # speed asked of a run beyond what its last settling missed by
LVT_SHORTEST  = 0.35                 # um, pfet_01v8_lvt
SHORTEST      = 0.15                 # um, nfet_01v8 and pfet_01v8
WIDEST        = 32.0                 # um, the widest tuned device, drawn as two folded halves
CONTROL_GUARD = 0.25                 # LSB, CTL inside T9 and T12 by at least this (plan, section 4.2)
SWEEP         = (0.55, 1.3, 0.25e-3) # V, start, stop and step of the level sweep
CHUNK         = 6                    # comparators in one level run
MISMATCH_SPAN = 0.1                  # V, either side of the level in the mismatch sweep
MISMATCH_STEP = 0.1e-3               # V
NOMINAL       = bank.NOMINAL
CASES         = bank.CASES
SETTLE        = gates.SETTLE
SAMPLES       = bank.SAMPLES
SEED          = bank.SEED

# Booster chain of each family, as the table's inverters from GATE on. The
# first stage is small, and each stage's device that holds off a supply in
# PD is drawn at the blocking length.
CHAIN = {
    "nor":  ({"wn": 0.84, "ln": 0.35, "wp": 0.42, "lp": 0.15},
             {"wn": 0.84, "ln": 0.15, "wp": 1.68, "lp": 0.35},
             {"wn": 1.0,  "ln": 0.35, "wp": 2.0,  "lp": 0.15}),
    "nand": ({"wn": 0.42, "ln": 0.15, "wp": 0.84, "lp": 0.35},
             {"wn": 0.84, "ln": 0.35, "wp": 1.68, "lp": 0.15},
             {"wn": 1.0,  "ln": 0.15, "wp": 2.0,  "lp": 0.35}),
}
CONTROL_BOOSTER = ({"wn": 0.42, "ln": 0.35, "wp": 0.42, "lp": 0.15},)

# Runs of gates scaled together, so that neighbours keep moving together
RUNS = (("tgcomp_1",), tuple(f"tgcomp_{index}" for index in range(2, 10)), ("tgcomp_10",),
        tuple(f"tgcomp_{index}" for index in range(11, 22)))


class DrawnError(RuntimeError):
    """A drawn-bank run that cannot be made, read or judged."""


def chain_of(name, sizing):
    return CONTROL_BOOSTER if name == CONTROL else CHAIN[sizing.family]


def level_of(name):
    return study.CONTROL_LEVEL if name == CONTROL else study.LEVELS[seam.gate_index(name) - 1]


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
# Every figure is taken on the cells as the build draws them: the gate
# folded, its clamp apart and the booster chain, each cell written from its
# generator's own schematic. Levels are then read where GATE crosses the
# first stage, since the chain's gain takes OUT through half the supply
# there.

def cells_of(named):
    """{cell: (generator, Params)} of (name, Sizing) pairs, the replica with C21."""
    boosters = {name: list(chain_of(name, sizing)) for name, sizing in named}
    return instances.cells(named, boosters, bank.STANDBY_DRIVER)


def subckt(name, generator, params):
    """The cell's schematic as a subcircuit, one line for each device."""
    module = instances.GENERATORS[generator]
    ports, elements = module.schematic(params)
    lines = [f".subckt {name} " + " ".join(port.name for port in ports)]
    for element in elements:
        nets = {pin: net for pin, _, _, net in element.pins}
        values = dict(element.attributes)
        lines.append(f"X{element.name} {nets['D']} {nets['G']} {nets['S']} {nets['B']} "
                     f"sky130_fd_pr__{values['model']} L={values['L']} W={values['W']}")
    lines.append(f".ends {name}")
    return lines


def free_line(tag, generator, params, cell):
    """One cell on VIN with its standby released, its output on out_TAG."""
    if generator == "ctlgate":
        return f"X{tag} vin 0 out_{tag} upper_{tag} vdd 0 {cell}"
    release = "0" if params.gate.kind == "nor" else "vdd"
    return f"X{tag} vin {release} out_{tag} vdd 0 {cell}"


_WRITING = threading.Lock()


def candidates(named):
    """[(tag, name, generator, subcircuit lines)] of the drawn cells of (name, Sizing) pairs.

    The model check of each size waits for the build of the chosen bank,
    since every trial width of a tuning would otherwise cost five runs.
    """
    found = []
    with _WRITING, sizes.gathering():
        for index, (name, sizing) in enumerate(named):
            generator, params = cells_of([(name, sizing)])[name]
            tag = f"c{index}"
            found.append((tag, name, generator, params, subckt(f"{tag}_cell", generator, params)))
    return found


def _head(title, case):
    return [f"* {title} at {case.label}"] + case.header() + [f".temp {case.point.temp}",
                                                             f"VDD vdd 0 {case.point.vdd:g}", "VIN vin 0 0"]


def level_deck(found, case):
    lines = _head("drawn comparator levels", case)
    for tag, name, generator, params, text in found:
        lines += text
        lines.append(free_line(tag, generator, params, f"{tag}_cell"))
    lines.append(".save " + " ".join(f"v(out_{tag})" for tag, *_ in found))
    lines += [".control", f"dc vin {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}"]
    lines += [f"meas dc level_{tag} when v(out_{tag})={case.point.vdd / 2:g} rise=1" for tag, *_ in found]
    lines += [f"echo \"level_{tag} = $&level_{tag}\"" for tag, *_ in found]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _run(text, what):
    return spice.output(text, what, DrawnError)


def levels(named, cases, jobs=None, chunk=CHUNK):
    """{case: [level of each (name, Sizing) pair in order]} of the drawn comparators."""
    found = candidates(named)
    parts = [(case, first) for case in cases for first in range(0, len(found), chunk)]

    def one(part):
        case, first = part
        group = found[first:first + chunk]
        read = seam.parse(_run(level_deck(group, case), f"the drawn levels at {case.label}"),
                          [tag for tag, *_ in group], "level", DrawnError)
        return [read[tag] for tag, *_ in group]

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or cpus.count()) as pool:
        done = dict(zip(parts, pool.map(one, parts)))
    return {case: [value for first in range(0, len(found), chunk) for value in done[case, first]] for case in cases}


def tune(named, jobs=None, refuse=True):
    """(name, Sizing) pairs with one width tuned so that each drawn comparator sits at its level at tt 27 C.

    A comparator's cell follows from its sizing's family alone, so the trial
    sizings of a run are measured without telling them apart, and CTL is
    tuned on its own cell. Without refuse, a sizing that no width brings to
    its level comes back as None.
    """
    done = {}
    for control in (False, True):
        group = [(index, name, sizing) for index, (name, sizing) in enumerate(named) if (name == CONTROL) == control]
        if not group:
            continue
        stand_in = group[0][1]

        def measure(sizings, stand_in=stand_in):
            values = levels([(stand_in, sizing) for sizing in sizings], [NOMINAL], jobs)[NOMINAL]
            return {sizing.name: value for sizing, value in zip(sizings, values)}

        first = measure(list({sizing.name: sizing for _, _, sizing in group}.values()))
        starts = [(level_of(name), sizing) for _, name, sizing in group]
        found = study.tune(starts, {name: {"nominal": value} for name, value in first.items()}, jobs,
                           nominal="nominal", measure=measure, widest=WIDEST)
        for (index, name, _), sizing in zip(group, found):
            done[index] = (name, sizing)
    refused = [name for name, sizing in done.values() if sizing is None]
    if refused and refuse:
        raise DrawnError(f"no width brings {', '.join(refused)} to its level")
    return [done[index] for index in range(len(named))]


# ----------------------------------------------------------------------------
# Control gate
# ----------------------------------------------------------------------------
# Every release of the bank from standby waits for CTL, so CTL is chosen
# again on each try among the NOR-type shapes below, tuned to the middle of
# code 10. It must keep its guard from T9 and T12 at every point and
# crossing, and at ss 85 C, where the settling is judged, stand at least
# CONTROL_APART from T10 and T11, so that a step half an LSB past either
# still drives CTL by three quarters of an LSB. Of those the fastest is
# taken, by its longer length, then the one farthest from T10 and T11.

CONTROL_KINDS   = ("inv", "nor2", "nor3")
CONTROL_LENGTHS = ((0.35, 0.5, 0.75, 1.0, 1.5), (0.35, 0.5, 0.75, 1.0))   # um, nfet and lvt pfet
CONTROL_APART   = 0.25                                                   # LSB, from T10 and T11 at ss 85 C


def control_shapes(width=1.0):
    return [Sizing(kind, width, width, ln, lp, True) for kind in CONTROL_KINDS for ln in CONTROL_LENGTHS[0]
            for lp in CONTROL_LENGTHS[1]]


def control_score(bank_levels, control_levels, guard=CONTROL_GUARD):
    """The least distance of CTL to T10 and T11 over the cases in LSB, or None where it leaves its guard."""
    least = None
    for case, control in control_levels.items():
        margins = bank.control_margins([bank_levels[case][f"tgcomp_{k}"] for k in range(1, 22)], control)
        if not bank.control_inside(margins, guard):
            return None
        here = min(margins["to_t10"], margins["to_t11"])
        least = here if least is None else min(least, here)
    return least


def choose_control(bank_levels, jobs=None, shapes=None, settle_case=None, width=1.0):
    """(CTL Sizing, its levels by case, its least distance to T10 and T11, the shapes tuned)."""
    settle_case = settle_case or bank.Case(bank.SETTLE_POINT)
    shapes = shapes or control_shapes(width)
    tuned = [sizing for _, sizing in tune([(CONTROL, sizing) for sizing in shapes], jobs, refuse=False)
             if sizing is not None]
    found = levels([(CONTROL, sizing) for sizing in tuned], list(bank_levels), jobs)
    ranked = []
    for index, sizing in enumerate(tuned):
        values = {case: found[case][index] for case in bank_levels}
        least = control_score(bank_levels, values)
        if least is None:
            continue
        there = control_score({settle_case: bank_levels[settle_case]}, {settle_case: values[settle_case]})
        ranked.append(((there < CONTROL_APART, max(sizing.ln, sizing.lp), -round(least, 3), sizing.area,
                        sizing.name), sizing, values, least))
    if not ranked:
        raise DrawnError("no control gate keeps its guard from T9 and T12 at every case")
    ranked.sort(key=lambda item: item[0])
    _, sizing, values, least = ranked[0]
    return sizing, values, least, len(tuned)


# ----------------------------------------------------------------------------
# Speed at the same area
# ----------------------------------------------------------------------------
# A gate that settles too slowly gets more current at the same W x L: each
# device's width times a factor and its length over it, which keeps its
# matching. A device already at its shortest drawable length keeps its
# size, and the other takes the whole factor.

FASTEST = 2.0   # the largest factor of one try


def _length(value):
    return round(round(value / 0.01) * 0.01, 4)


def shortest(sizing):
    """(nfet, pfet) shortest drawable length in um."""
    return SHORTEST, LVT_SHORTEST if sizing.lvt else SHORTEST


def faster(sizing, factor):
    """Both devices made faster by factor at their own area, each no shorter than it may be drawn."""
    least_n, least_p = shortest(sizing)
    own_n = max(1.0, min(factor, sizing.ln / least_n, WIDEST / sizing.wn))
    own_p = max(1.0, min(factor, sizing.lp / least_p, WIDEST / sizing.wp))
    return Sizing(sizing.kind, study._grid(sizing.wn * own_n), study._grid(sizing.wp * own_p),
                  _length(sizing.ln / own_n), _length(sizing.lp / own_p), sizing.lvt)


def room(sizing):
    """The largest factor that either device can still take."""
    least_n, least_p = shortest(sizing)
    return max(min(sizing.ln / least_n, WIDEST / sizing.wn), min(sizing.lp / least_p, WIDEST / sizing.wp))


def speed_factor(slowest, aim, sizings, margin=MARGIN, most=FASTEST):
    """Factor for a run that settled in slowest: 1 where it meets the aim, else bounded by room and most."""
    if slowest <= aim:
        return 1.0
    bound = min([room(sizing) for sizing in sizings] + [most])
    return max(1.0, min(slowest / aim * margin, bound))


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

def mismatch_deck(name, generator, params, text, centre, samples=SAMPLES, seed=SEED):
    """One drawn cell, its chain included, drawn samples times in one tt_mm run, swept about its level."""
    lines = [f"* {name} drawn, {samples} mismatch samples", f".lib \"{sizes.library()}\" tt_mm",
             f".option seed={seed}", ".temp 27", "VDD vdd 0 1.8", "VIN vin 0 0"] + text
    cell = text[0].split()[1]
    tags = [f"s{sample}" for sample in range(1, samples + 1)]
    lines += [free_line(tag, generator, params, cell) for tag in tags]
    lines.append(".save " + " ".join(f"v(out_{tag})" for tag in tags))
    low, high = centre - MISMATCH_SPAN, centre + MISMATCH_SPAN
    lines += [".control", f"dc vin {low:.4f} {high:.4f} {MISMATCH_STEP:g}"]
    lines += [f"meas dc level_{tag} when v(out_{tag})=0.9 rise=1" for tag in tags]
    lines += [f"echo \"level_{tag} = $&level_{tag}\"" for tag in tags]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def mismatch(named, centres, jobs=None):
    """{name: sigma in V} of every drawn comparator over the samples, swept about its level at tt 27 C."""
    found = candidates(named)

    def one(item):
        tag, name, generator, params, text = item
        deck = mismatch_deck(name, generator, params, text, centres[name])
        read = seam.parse(_run(deck, f"the mismatch samples of {name}"),
                          [f"s{sample}" for sample in range(1, SAMPLES + 1)], "level", DrawnError)
        return bank.sigma(list(read.values()))

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or cpus.count()) as pool:
        return dict(zip([item[1] for item in found], pool.map(one, found)))


# ----------------------------------------------------------------------------
# Drawn and extracted
# ----------------------------------------------------------------------------

def draw(found, folder, jobs=None):
    """Layout and schematic netlist of every cell in folder, then its extracted netlist."""
    from ..flow import xschem

    folder = ROOT / folder

    def one(item):
        cell, (generator, params) = item
        module = instances.GENERATORS[generator]
        script = module.layout(cell, params).tcl(module.__name__)
        layout.draw(script, cell, folder / "mag", folder / "gds")
        ports, elements = module.schematic(params)
        xschem.netlist(xschem.write(folder / "xschem", cell, module.__name__, ports, elements), folder / "netlist")
        return cell

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or cpus.count()) as pool:
        cells = list(pool.map(one, found.items()))
    relative = folder.relative_to(ROOT)
    config = folder / "extract.toml"
    config.write_text(f"include = \"signoff/adc5.limits.toml\"\n\n[library]\n"
                      f"layout    = \"{relative}/gds/{{cell}}.gds\"\n"
                      f"schematic = \"{relative}/netlist/{{cell}}.spice\"\n"
                      f"cells     = [{', '.join(repr(cell).replace(chr(39), chr(34)) for cell in cells)}]\n")
    done = subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), *cells, "--to",
                           str(relative / "extracted"), "--out", str(relative / "signoff")],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise DrawnError(f"signoff extract failed on the drawn bank:\n{(done.stdout + done.stderr)[-1500:]}")
    return folder / "extracted"


def gate_wiring(folder, cell):
    """Wiring capacitance on GATE in the extracted cell, in F."""
    text = (Path(folder) / f"{cell}.spice").read_text()
    try:
        found = gates.capacitances(text)
    except gates.GateError as error:
        raise DrawnError(f"{cell}: {error}") from None
    return sum(value for first, second, value in found if "GATE" in (first.upper(), second.upper()))


def wired_deck(title, folder, case, analysis, replica_input):
    """The wired bank with the replica on node B, from the netlists in folder."""
    lines = gates.head(title, case, gates.CELLS, folder)
    lines += [f"VDD vdd 0 {case.point.vdd:g}", "VPD pd 0 0", f"VPDB pdb 0 {case.point.vdd:g}",
              f"VB vb 0 {replica_input:.5f}"]
    lines += [line for line in gates.bank_lines(gates.CELLS) if not line.startswith("Xreplica")]
    lines.append("Xreplica vb pdb out_replica vdd 0 replica")
    return lines + analysis + ["quit", ".endc", ".end", ""]


def power(folder, replica_input, case=NOMINAL):
    """Mean and greatest supply power of the wired bank over a uniform input, in W."""
    low, high = bank.INPUT_RANGE
    analysis = ["VIN vin 0 0", ".control", f"dc vin {low} {high} 1m", f"let power = -i(vdd) * {case.point.vdd:g}",
                f"meas dc mean_power avg power from={low} to={high}",
                f"meas dc most_power max power from={low} to={high}",
                "echo \"power_mean = $&mean_power\"", "echo \"power_most = $&most_power\""]
    text = _run("\n".join(wired_deck("drawn bank power", folder, case, analysis, replica_input)), "the bank power")
    return seam.parse(text, ["mean", "most"], "power", DrawnError)


def capacitance(folder, vin, replica_input, case=NOMINAL, frequency=1e6):
    analysis = [f"VIN vin 0 dc {vin:.4f} ac 1", ".control", f"ac lin 1 {frequency:g} {frequency:g}",
                f"let capacitance = abs(imag(i(vin))) / (2 * 3.141592653589793 * {frequency:g})",
                "echo \"input_capacitance = $&capacitance\""]
    text = _run("\n".join(wired_deck(f"drawn bank input capacitance at {vin:g} V", folder, case, analysis,
                                     replica_input)), f"the input capacitance at {vin} V")
    return seam.parse(text, ["capacitance"], "input", DrawnError)["capacitance"]


# ----------------------------------------------------------------------------
# One try
# ----------------------------------------------------------------------------

def attempt(named, index, jobs=None, control_width=1.0):
    """Every figure of one bank: levels, neighbours, CTL, mismatch, settling, power, load and yield."""
    named = tune([item for item in named if item[0] != CONTROL], jobs)
    names = [name for name, _ in named]
    by_case = levels(named, CASES, jobs)
    case_levels = {case: dict(zip(names, values)) for case, values in by_case.items()}
    control, control_levels, score, tried = choose_control(case_levels, jobs, width=control_width)
    for case in CASES:
        case_levels[case][CONTROL] = control_levels[case]
    named.append((CONTROL, control))
    found = cells_of(named)
    spreads = mismatch(named, case_levels[NOMINAL], jobs)
    folder = draw(found, WORK / f"try_{index}", jobs)
    settle_levels = gates.levels(gates.CELLS, SETTLE, folder)
    stepped = {cell: settle_levels[cell] for cell in list(GATES) + [CONTROL]}
    settles = gates.settling(gates.CELLS, stepped, SETTLE, folder, jobs, ROOT / WORK / f"try_{index}" / "settle")
    wiring = {cell: gate_wiring(folder, cell) for cell in list(GATES) + [CONTROL]}
    replica_input = case_levels[NOMINAL][SEAM]
    bank_power = power(folder, replica_input)
    loads = {vin: capacitance(folder, vin, replica_input) for vin in bank.CAPACITANCE_AT}
    spreads_by_gate = {name: spreads[name] for name in GATES}
    yields = {case: bank.dnl_yield(case_levels[case], spreads_by_gate, case) for case in CASES}
    return {"named": named, "levels": case_levels, "sigma": spreads, "settles": settles, "wiring": wiring,
            "power": bank_power, "loads": loads, "yields": yields, "folder": folder,
            "control": (control, score, tried), "control_width": control_width}


def slowest(settles, cells):
    """(cell, sense, time) of the slowest step; the first named where two are equal."""
    found = [(cell, sense, settles[cell][sense]) for cell in cells for sense in ("rising", "falling")]
    return max(found, key=lambda item: (item[2], -found.index(item)))


def next_bank(named, settles, spreads=None, aim=bank.SETTLE_AIM, check=None):
    """The bank of the next try and each run's (matching, speed) factors.

    A run whose worst gate spreads past the bound is first scaled in W and L
    for matching, then a run that missed the aim is made faster at its new
    area. check, where given, tunes a run's sizings back to their levels and
    gives None for one that no width brings there; the speed factor is then
    taken down to its square root, at most REDUCTIONS times, and a run that
    still cannot be tuned keeps its sizes.
    """
    sizings = dict(named)
    factors = {}
    for run in RUNS:
        found = [spreads[name] for name in run] if spreads else []
        matching = bank.scale_factor(found) if any(value > bank.SIGMA_BOUND for value in found) else 1.0
        scaled = {name: bank.scale(sizings[name], matching) if matching > 1.0 else sizings[name] for name in run}
        _, _, time = slowest(settles, run)
        factor = speed_factor(time, aim, list(scaled.values()))
        chosen = None
        for _ in range(REDUCTIONS + 1):
            trial = [(name, faster(scaled[name], factor)) for name in run]
            if check is None:
                chosen = trial
                break
            tuned = check(trial)
            if all(sizing is not None for _, sizing in tuned):
                chosen = tuned
                break
            factor = math.sqrt(factor)
        if chosen is None:
            matching, factor, chosen = 1.0, 1.0, [(name, sizings[name]) for name in run]
        factors[run] = (matching, factor)
        sizings.update(chosen)
    return [(name, sizings[name]) for name, _ in named], factors


REDUCTIONS = 2   # square roots taken of a run's speed factor that cannot be tuned


# Every release from standby waits for CTL, so CTL is given half the window
# and widened at its lengths until LOWER settles within it.
CONTROL_SHARE = 0.5


def control_factor(settles, aim=bank.SETTLE_AIM, margin=MARGIN, most=FASTEST):
    """Width factor of CTL for the next try, from the slower settling of LOWER."""
    time = max(settles[CONTROL]["rising"], settles[CONTROL]["falling"])
    share = aim * CONTROL_SHARE
    if time <= share:
        return 1.0
    return min(most, time / share * margin)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def short(name):
    return name.replace("tgcomp_", "C").replace(CONTROL, "CTL")


def _print(title, text):
    print(title)
    print(text)
    print()


def neighbours(case_levels):
    values = [{case: case_levels[case][f"tgcomp_{k}"] for case in CASES} for k in range(1, 22)]
    return values, bank.worst_parting(values, crossing=False), bank.worst_parting(values, crossing=True)


def report(tries):
    rows = []
    for index, item in enumerate(tries, 1):
        _, points, crossings = neighbours(item["levels"])
        cell, sense, time = slowest(item["settles"], list(GATES) + [CONTROL])
        sigma_cell = max(item["sigma"], key=lambda name: (item["sigma"][name], name))
        rows.append([str(index), f"{time * 1e9:.2f} ({short(cell)} {sense})",
                     f"{points[2]:+.2f} (T{points[0]}, {points[1].label})",
                     f"{crossings[2]:+.2f} (T{crossings[0]}, {crossings[1].label})",
                     f"{item['sigma'][sigma_cell] * 1e3:.2f} ({short(sigma_cell)})",
                     f"{item['power']['mean'] * 1e3:.3f}",
                     f"{max(item['loads'].values()) * 1e15:.0f}",
                     f"{min(item['yields'].values()) * 100:.1f}"])
    _print("Tries", seam._simple(["try", "slowest (ns)", "worst at the points", "worst at the crossings",
                                  "worst sigma (mV)", "power (mW)", "VIN load (fF)", "least yield (%)"], rows))


def detail(item, index):
    named = item["named"]
    control, score, tried = item["control"]
    print(f"Try {index}: control gate {control.kind} {control.wn:g}/{control.ln:g} and {control.wp:g}/{control.lp:g}, "
          f"chosen of {tried} shapes, at least {score:.2f} LSB from T10 and T11 at every case\n")
    _print(f"Try {index}: sizes", seam._simple(
        ["gate", "kind", "wn/ln", "wp/lp", "level tt (V)", "sigma (mV)", "GATE wire (fF)", "rising (ns)",
         "falling (ns)"],
        [[short(name), sizing.kind, f"{sizing.wn:g}/{sizing.ln:g}", f"{sizing.wp:g}/{sizing.lp:g}",
          f"{item['levels'][NOMINAL][name]:.4f}", f"{item['sigma'][name] * 1e3:.2f}",
          f"{item['wiring'][name] * 1e15:.2f}", f"{item['settles'][name]['rising'] * 1e9:.2f}",
          f"{item['settles'][name]['falling'] * 1e9:.2f}"] for name, sizing in named]))
    header = ["gate"] + [case.label for case in CASES]
    _print(f"Try {index}: drawn comparator levels (V)", seam._simple(
        header, [[short(name)] + [f"{item['levels'][case][name]:.4f}" for case in CASES] for name, _ in named]))
    values, points, crossings = neighbours(item["levels"])
    rows = {}
    for k, case, difference in bank.partings(values):
        rows.setdefault(k, [f"{k}-{k + 1}"]).append(f"{difference:+.2f}")
    _print(f"Try {index}: neighbour difference (LSB)", seam._simple(header[:1] + header[1:], list(rows.values())))
    for k, case, difference in bank.misses(values):
        print(f"MISS T{k} to T{k + 1} at {case.label}: {difference:+.2f} LSB, past {bank.aim(case):g} LSB")
    rows = []
    for case in CASES:
        margins = bank.control_margins([item["levels"][case][f"tgcomp_{k}"] for k in range(1, 22)],
                                       item["levels"][case][CONTROL])
        rows.append([case.label, f"{item['levels'][case][CONTROL]:.4f}", f"{margins['above_t9']:+.2f}",
                     f"{margins['to_t10']:+.2f}", f"{margins['to_t11']:+.2f}", f"{margins['below_t12']:+.2f}",
                     "yes" if bank.control_inside(margins, CONTROL_GUARD) else "no"])
    _print(f"Try {index}: control gate (LSB)", seam._simple(
        ["case", "CTL (V)", "over T9", "over T10", "under T11", "under T12", f"inside by {CONTROL_GUARD:g}"], rows))
    _print(f"Try {index}: DNL yield of {bank.CONVERTERS} converters (%)", seam._simple(
        ["case", "yield"], [[case.label, f"{value * 100:.1f}"] for case, value in item["yields"].items()]))
    print(f"Try {index}: bank power over a uniform input at tt 27 C: mean {item['power']['mean'] * 1e3:.3f} mW, "
          f"most {item['power']['most'] * 1e3:.3f} mW, share {bank.POWER_SHARE * 1e3:g} mW")
    print(f"Try {index}: VIN load of the extracted column: "
          + ", ".join(f"{value * 1e15:.0f} fF at {vin:g} V" for vin, value in item["loads"].items()))
    print()


def start(path=study.TABLE):
    """(name, Sizing) of every gate of the committed table."""
    return [(name, sizing) for name, _, sizing in study.load_table(path)]


ERRORS = (DrawnError, bank.BankError, study.StudyError, sizes.SizeError, gates.GateError, seam.SeamError,
          linearity.LinearityError, trim.TrimError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mouse_ladder.studies.drawn")
    parser.add_argument("--table", default=str(study.TABLE), help="size table read first and written from the choice")
    parser.add_argument("--jobs", type=int, default=cpus.count())
    parser.add_argument("--tries", type=int, default=TRIES)
    parser.add_argument("--control-width", type=float, default=1.0, help="um, CTL's widths before tuning")
    args = parser.parse_args(argv)
    try:
        named = start(args.table)
        control_width = args.control_width
        stopped = False
        tries = []
        for index in range(1, args.tries + 1):
            # A later try that cannot be judged ends the run with the tries before it, so that their
            # table is still written; the stop is printed as a FAIL line and the run returns 1.
            try:
                item = attempt(named, index, args.jobs, control_width)
            except ERRORS as error:
                if not tries:
                    raise
                print(f"FAIL try {index} stopped: {error}\n")
                stopped = True
                break
            tries.append(item)
            detail(item, index)
            cell, sense, time = slowest(item["settles"], list(GATES) + [CONTROL])
            print(f"try {index}: slowest {short(cell)} {sense} {time * 1e9:.2f} ns against "
                  f"{bank.SETTLE_AIM * 1e9:g} ns\n")
            if time <= bank.SETTLE_AIM:
                break
            named, factors = next_bank(item["named"], item["settles"], item["sigma"],
                                       check=lambda run: tune(run, args.jobs, refuse=False))
            width = control_factor(item["settles"])
            control_width = study._grid(control_width * width)
            print("next try, matching and speed factors: "
                  + ", ".join(f"{short(run[0])}{'..' + short(run[-1]) if len(run) > 1 else ''} "
                              f"{matching:.2f} and {factor:.2f}" for run, (matching, factor) in factors.items())
                  + f", CTL widths from {control_width:g} um\n")
        report(tries)
        chosen = min(range(len(tries)), key=lambda index: (
            round(slowest(tries[index]["settles"], list(GATES) + [CONTROL])[2], 12), index))
        item = tries[chosen]
        print(f"chosen try {chosen + 1}")
        rows = []
        typical = [case for case in CASES if case.point.process == "tt" and not case.crossing]
        for name, sizing in item["named"]:
            values = {case.point.temp: item["levels"][case][name] for case in typical}
            rows.append((name, level_of(name), sizing, values))
        study.write_table(Path(args.table), rows, "python3 -m mouse_ladder.studies.drawn",
                          lambda name: chain_of(name, dict(item["named"])[name]), bank.STANDBY_DRIVER)
        print(f"wrote {args.table}")
    except ERRORS as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    return 1 if stopped else 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# gates.py  levels, mismatch, standby and settling of the gate cells
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import math
import re
import sys
from pathlib import Path

from ..cells import instances
from ..flow import cpus, spice
from ..flow.spice import NUMBER
from ..studies import bank, seam, study, trim
from . import linearity, post
from .linearity import LSB

CONTROL        = instances.CONTROL
SEAM           = instances.SEAM
GATES          = tuple(f"tgcomp_{index}" for index in range(1, 22))
CELLS          = GATES + (CONTROL, "replica")
CORNERS        = {"tt": bank.Case(seam.Point("tt", 27)),
                  "ss": bank.Case(seam.Point("ss", 85), "high"),
                  "ff": bank.Case(seam.Point("ff", -40), "low")}
STANDBY        = bank.Case(seam.Point("ff", 85), "low")
SETTLE         = bank.Case(bank.SETTLE_POINT, "high")
SWEEP          = (0.45, 1.6, 0.25e-3)     # V, start, stop and step of the level sweep
LEVEL_LIMIT    = LSB / 8                  # V, extracted level against the table's schematic level
CONTROL_GUARD  = 0.25                     # LSB, CTL inside T9 and T12 by at least this (plan, section 4.2)
STANDBY_INPUTS = (0.625, 1.025, 1.425)    # V
SETTLE_AIM     = bank.SETTLE_AIM
HAND_LIMIT     = 0.5e-3                   # V, extracted DC level against the ramp on the schematic
LEAK_LIMIT     = 0.2                      # of the cell's standby current, the sum of its blocking devices
SECOND_LIMIT   = 50e-12                   # s, settling from the wave against ngspice's last crossing
PENDING        = Path("signoff/pending")
BRIEF          = {"ctlgate": "brief:adc5:ctlgate"}   # pending row of each cell; the others stand under tgcomp
EXTRACTED      = Path("build/extracted")
SCHEMATIC      = Path("build/netlist")
WORK           = Path("build/gates")


class GateError(RuntimeError):
    """A gate-cell run that cannot be made, read or judged."""


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------
# In the bank, LOWER of CTL is the standby input of the NOR-type gates and
# UPPER that of the NAND-type gates. The replica is forced by PD alone, so
# its standby input is PDB.

def family(cell):
    generator, params = instances.INSTANCES[cell]
    return params.gate.kind


def released(cell):
    return "0" if family(cell) == "nor" else "vdd"


def free_lines(cells):
    """Each cell alone on VIN with its standby released, its output on out_CELL."""
    lines = []
    for cell in cells:
        if cell == CONTROL:
            lines.append(f"X{cell} vin 0 out_{cell} upper_{cell} vdd 0 {cell}")
        else:
            lines.append(f"X{cell} vin {released(cell)} out_{cell} vdd 0 {cell}")
    return lines


def bank_lines(cells, supply=lambda cell: "vdd"):
    """The cells wired as in the converter, PD on pd and its inverse on pdb."""
    lines = []
    for cell in cells:
        if cell == CONTROL:
            lines.append(f"X{cell} vin pd lower upper {supply(cell)} 0 {cell}")
        elif cell == "replica":
            lines.append(f"X{cell} vin pdb out_{cell} {supply(cell)} 0 {cell}")
        else:
            standby = "lower" if family(cell) == "nor" else "upper"
            lines.append(f"X{cell} vin {standby} out_{cell} {supply(cell)} 0 {cell}")
    return lines


def includes(cells, folder):
    paths = [Path(folder) / f"{cell}.spice" for cell in cells]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        raise GateError(f"no netlist at {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    return [f".include \"{path.resolve()}\"" for path in paths]


def head(title, case, cells, folder):
    return [f"* {title} at {case.label}"] + case.header() + [f".temp {case.point.temp}"] + includes(cells, folder)


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

def level_deck(cells, case, folder):
    """Every cell's boosted output against a slow VIN sweep, read where it rises through half the supply."""
    lines = head("gate cell levels", case, cells, folder) + [f"VDD vdd 0 {case.point.vdd:g}", "VIN vin 0 0"]
    lines += free_lines(cells)
    lines.append(".save " + " ".join(f"v(out_{cell})" for cell in cells))
    lines += [".control", f"dc vin {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}"]
    lines += [f"meas dc level_{cell} when v(out_{cell})={case.point.vdd / 2:g} rise=1" for cell in cells]
    lines += [f"echo \"level_{cell} = $&level_{cell}\"" for cell in cells]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run(text, what, folder=None):
    return spice.output(text, what, GateError, folder)


def levels(cells, case, folder):
    """{cell: level in V} of the netlists in folder at one corner."""
    return seam.parse(run(level_deck(cells, case, folder), f"the levels at {case.label}"), cells, "level", GateError)


def table_levels(case, jobs=1):
    """{cell: level in V} at one corner as the drawn-bank study reads the size table, where GATE crosses the
    first booster stage of each cell's own schematic."""
    from ..studies import drawn

    named = [(name, sizing) for name, _, sizing in study.load_table()]
    found = drawn.levels(named, [case], jobs)[case]
    return {name: value for (name, _), value in zip(named, found)}


def level_rows(table, schematic, extracted):
    """Per cell, the three levels and the extracted one's distance from the table's, in LSB."""
    rows = []
    for cell in CELLS:
        reference = table[SEAM if cell == "replica" else cell]
        values = [_number(value, f"the level of {cell}") for value in (reference, schematic[cell], extracted[cell])]
        difference = (values[2] - values[0]) / LSB
        rows.append((cell, *values, difference, abs(difference) <= LEVEL_LIMIT / LSB + 1e-9))
    return rows


def control_margins(extracted):
    """CTL against T9 to T12 of the extracted levels, in LSB, and whether it keeps the guard."""
    margins = bank.control_margins([extracted[cell] for cell in GATES], extracted[CONTROL])
    return margins, bank.control_inside(margins, CONTROL_GUARD)


def _number(value, what):
    try:
        return linearity._number(value, what)
    except linearity.LinearityError as error:
        raise GateError(str(error)) from None


# ----------------------------------------------------------------------------
# Second simulation of one level
# ----------------------------------------------------------------------------
# The extracted DC level of one cell is compared with a slow transient ramp
# of VIN across it, run on the cell's schematic netlist with the extracted
# capacitances written into the subcircuit as capacitors between the same
# nets. The ramp's level is VIN where OUT first rises through half the
# supply, read from the written wave rather than by ngspice's measure.

RAMP_SPAN      = 10e-3     # V, either side of the DC level
RAMP_TIME      = 2e-6      # s, from one end of the span to the other

CAPACITOR = re.compile(rf"^C\S*\s+(\S+)\s+(\S+)\s+({NUMBER})\s*$")


def element_lines(text, letter, pattern, what):
    """The matches of every netlist line that starts with letter, refusing one that does not match."""
    found = []
    for line in text.splitlines():
        if line[:1].upper() != letter:
            continue
        match = pattern.match(line.strip())
        if not match:
            raise GateError(f"unreadable {what} line {line.strip()!r}")
        found.append(match)
    return found


def capacitances(text):
    """[(net, net, farads)] of the capacitors in an extracted netlist, refusing a garbled one."""
    found = []
    for match in element_lines(text, "C", CAPACITOR, "capacitor"):
        value = float(match.group(3))
        if not math.isfinite(value) or value < 0:
            raise GateError(f"capacitor {match.group(0)!r} has no usable value")
        found.append((match.group(1), match.group(2), value))
    if not found:
        raise GateError("the extracted netlist holds no capacitor")
    return found


def schematic_nets(text):
    """Nets of a schematic netlist's subcircuit, upper case."""
    nets = set()
    for line in text.splitlines():
        parts = line.split()
        if parts[:1] and parts[0].upper() == ".SUBCKT":
            nets.update(part.upper() for part in parts[2:])
        elif parts[:1] and parts[0][:1] in ("X", "x"):
            nets.update(part.upper() for part in parts[1:5])
    return nets


UNNAMED   = re.compile(r"^net_[0-9n_]+$")   # a node that Magic names by its place, inside a series stack
SET_ASIDE = 1e-15                             # F, the most wiring on such nodes that the ramp leaves out

# At the ramp's 10 mV/us, 1 fF left out draws 10 pA, against the tens of
# microamperes that the gate draws at its level, so it cannot move the level.


def with_capacitances(text, capacitors, limit=SET_ASIDE):
    """(the schematic netlist with the capacitors written in before its .ends, the capacitance left out).

    Magic names the nodes inside a folded series stack by their place, so
    their wiring cannot be written onto a schematic net. It is left out and
    counted, and more than limit of it fails.
    """
    nets = schematic_nets(text)
    lines, left = [], 0.0
    for index, (first, second, value) in enumerate(capacitors):
        unknown = [net for net in (first, second) if net.upper() not in nets]
        if any(not UNNAMED.match(net) for net in unknown):
            raise GateError(f"extracted net {unknown[0]} is no net of the schematic")
        if unknown:
            left += value
            continue
        lines.append(f"Chand{index} {first.upper()} {second.upper()} {value:.6g}")
    if left > limit:
        raise GateError(f"{left * 1e15:.3f} fF on nodes that the schematic does not name, more than "
                        f"{limit * 1e15:g} fF")
    body = text.rstrip().splitlines()
    if not body or body[-1].strip().lower() != ".ends":
        raise GateError("the schematic netlist does not end its subcircuit")
    return "\n".join(body[:-1] + lines + [body[-1]]) + "\n", left


def ramp_deck(cell, case, folder, level):
    lines = head(f"slow ramp across {cell}", case, [cell], folder)
    lines += [f"VDD vdd 0 {case.point.vdd:g}",
              f"VIN vin 0 pwl(0 {level - RAMP_SPAN:.6f} {RAMP_TIME * 1e6:g}u {level + RAMP_SPAN:.6f})"]
    lines += free_lines([cell])
    lines += [".control", f"tran 1n {RAMP_TIME * 1e6:g}u", "set wr_singlescale", "set wr_vecnames",
              f"wrdata ramp.txt v(vin) v(out_{cell})", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def rising_crossing(inputs, outputs, threshold):
    """The input where the output first rises through the threshold, interpolated between samples."""
    if len(inputs) != len(outputs) or len(inputs) < 2:
        raise GateError(f"{len(inputs)} inputs for {len(outputs)} outputs")
    if outputs[0] >= threshold:
        raise GateError(f"the output starts at {outputs[0]:.3f} V, already above {threshold:g} V")
    for index in range(1, len(outputs)):
        low, high = outputs[index - 1], outputs[index]
        if low < threshold <= high:
            share = (threshold - low) / (high - low)
            return inputs[index - 1] + share * (inputs[index] - inputs[index - 1])
    raise GateError(f"the output never rises through {threshold:g} V")


def hand_check(cell=SEAM, case=CORNERS["tt"], extracted=EXTRACTED, schematic=SCHEMATIC, work=WORK / "hand"):
    """(extracted DC level, ramp level of the schematic with the extracted capacitances in V, F left out)."""
    capacitors = capacitances((Path(extracted) / f"{cell}.spice").read_text())
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    written, left = with_capacitances((Path(schematic) / f"{cell}.spice").read_text(), capacitors)
    (work / f"{cell}.spice").write_text(written)
    level = levels([cell], case, extracted)[cell]
    run(ramp_deck(cell, case, work, level), f"the ramp across {cell}", work)
    try:
        waves = trim.parse_waves(work / "ramp.txt")
        (_, inputs), (_, outputs) = waves["vin"], waves[f"out_{cell}"]
    except (trim.TrimError, KeyError) as error:
        raise GateError(f"the ramp across {cell}: {error!r}") from None
    return level, rising_crossing(inputs, outputs, case.point.vdd / 2), left


# ----------------------------------------------------------------------------
# Mismatch bench
# ----------------------------------------------------------------------------
# One run is one mismatch sample. The deck reads C21 and the replica with
# the sample's mismatch, then switches mismatch off and reads C21 again,
# so that the shift is taken from the same extracted cell at the same
# corner.

MISMATCH_DECK = """\
* ----------------------------------------------------------------------------
* tg_mismatch.sp  level of C21 and the replica under mismatch
* ----------------------------------------------------------------------------
* Written by mouse_ladder.measure.gates, do not edit.

VDD vdd 0 {{vdd}}
VIN vin 0 0
XC21     vin vdd out_c21     vdd 0 tgcomp_21
XREPLICA vin vdd out_replica vdd 0 replica

.control
dc vin {start} {stop} {step}
let half = v(vdd)[0] / 2
let seam = v(out_c21) - half
let copy = v(out_replica) - half
meas dc level when seam=0 rise=1
meas dc replica when copy=0 rise=1
echo "sample level = $&level"
echo "sample replica = $&replica"
alterparam MC_MM_SWITCH=0
reset
dc vin {start} {stop} {step}
let half = v(vdd)[0] / 2
let seam = v(out_c21) - half
meas dc nominal when seam=0 rise=1
echo "sample nominal = $&nominal"
quit
.endc
.end
"""

MISMATCH_SWEEP = (1.0, 1.35, 0.1e-3)
SAMPLE = re.compile(r"^sample (level|replica|nominal) = (.*)$")


def mismatch_deck():
    start, stop, step = MISMATCH_SWEEP
    return MISMATCH_DECK.format(start=start, stop=stop, step=f"{step:g}")


def read_sample(lines):
    """{level, replica, nominal} in V from one run's log, each given once."""
    found = {}
    for line in lines:
        match = SAMPLE.match(line.strip())
        if not match:
            if line.strip().startswith("sample "):
                raise GateError(f"unreadable line {line.strip()!r}")
            continue
        name, value = match.groups()
        if name in found:
            raise GateError(f"the sample gives {name} twice")
        if not re.fullmatch(NUMBER, value.strip()) or not math.isfinite(float(value)):
            raise GateError(f"sample {name} = {value.strip()!r} is not a level")
        found[name] = float(value)
    missing = [name for name in ("level", "replica", "nominal") if name not in found]
    if missing:
        raise GateError(f"the run gave no {', '.join(missing)}")
    return found


def mismatch_figures(sample):
    """Shift of C21 from its level without mismatch, and C21 less the replica, in mV."""
    return {"shift_mv": (sample["level"] - sample["nominal"]) * 1e3,
            "pair_mv": (sample["level"] - sample["replica"]) * 1e3}


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tg_mismatch.sp").write_text(mismatch_deck())
    return [folder / "tg_mismatch.sp"]


# ----------------------------------------------------------------------------
# Standby
# ----------------------------------------------------------------------------
# The wired bank at ff 85 C with PD high, each cell on its own supply, at
# three inputs across the range. The devices that hold off a supply are
# read from an operating point of the schematic netlists, where they keep
# their names.

def standby_deck(cells, case, folder):
    lines = head("gate cells in standby", case, cells, folder)
    lines += [f"V{cell} vdd_{cell} 0 {case.point.vdd:g}" for cell in cells]
    lines += ["VIN vin 0 0", f"VPD pd 0 {case.point.vdd:g}", "VPDB pdb 0 0"]
    lines += bank_lines(cells, lambda cell: f"vdd_{cell}")
    lines += [".control", f"dc vin {STANDBY_INPUTS[0]} {STANDBY_INPUTS[-1]} "
                          f"{(STANDBY_INPUTS[-1] - STANDBY_INPUTS[0]) / (len(STANDBY_INPUTS) - 1):g}"]
    for cell in cells:
        for index in range(len(STANDBY_INPUTS)):
            lines += [f"let standby_{cell}_{index} = -i(v{cell})[{index}]",
                      f"echo \"standby_{cell}_{index} = $&standby_{cell}_{index}\""]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def standby(cells, case, folder):
    """{cell: [supply current in A at each input]} in standby."""
    tags = [f"{cell}_{index}" for cell in cells for index in range(len(STANDBY_INPUTS))]
    found = seam.parse(run(standby_deck(cells, case, folder), f"the standby currents at {case.label}"), tags,
                       "standby", GateError)
    return {cell: [found[f"{cell}_{index}"] for index in range(len(STANDBY_INPUTS))] for cell in cells}


def standby_total(currents):
    """The most that all cells draw together at one input, with that input's index."""
    counts = {len(values) for values in currents.values()}
    if len(counts) != 1:
        raise GateError("the cells give their currents at different numbers of inputs")
    totals = [sum(values[index] for values in currents.values()) for index in range(counts.pop())]
    index = max(range(len(totals)), key=lambda index: (totals[index], -index))
    return totals[index], index


DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)\s+L=(\S+)\s+W=(\S+)", re.I)


def devices(text):
    """[(name, drain, gate, source, body, model, W, L)] of a schematic netlist."""
    found = []
    for match in element_lines(text, "X", DEVICE, "device"):
        name, drain, gate, source, body, model, length, width = match.groups()
        found.append((name, drain, gate, source, body, model, float(width), float(length)))
    if not found:
        raise GateError("the netlist holds no device")
    return found


def node_deck(cells, case, folder, vin):
    lines = head(f"gate cells in standby at {vin:g} V", case, cells, folder)
    lines += [f"VDD vdd 0 {case.point.vdd:g}", f"VIN vin 0 {vin:g}", f"VPD pd 0 {case.point.vdd:g}", "VPDB pdb 0 0"]
    lines += bank_lines(cells)
    lines += [".control", "op", "print all", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


NODE = re.compile(rf"^(?:v\()?([\w.#]+?)\)?\s*=\s*({NUMBER})$", re.I)


def read_nodes(text):
    nodes = {}
    for line in text.splitlines():
        match = NODE.match(line.strip())
        if match:
            nodes[match.group(1).lower()] = float(match.group(2))
    if not nodes:
        raise GateError("the operating point printed no node voltage")
    return nodes


def blocking(cell, netlist, nodes, ports, vdd):
    """Devices of one cell with at least half the supply across them in standby."""
    found = []
    for name, drain, gate, source, body, model, width, length in devices(netlist):
        volts = {}
        for terminal, net in (("d", drain), ("g", gate), ("s", source), ("b", body)):
            key = ports.get(net.upper(), f"x{cell.lower()}.{net.lower()}")
            if key in ("0", "vss"):
                volts[terminal] = 0.0
                continue
            if key not in nodes:
                raise GateError(f"no voltage for {net} of {cell}")
            volts[terminal] = nodes[key]
        if abs(volts["d"] - volts["s"]) >= vdd / 2:
            found.append((name, model, width, length, volts))
    return found


def device_deck(items, case):
    """Each blocking device alone on sources at its standby terminal voltages."""
    lines = [f"* blocking devices alone at {case.label}"] + case.header() + [f".temp {case.point.temp}"]
    for index, (name, model, width, length, volts) in enumerate(items):
        for terminal in "dgsb":
            lines.append(f"V{terminal}{index} {terminal}{index} 0 {volts[terminal]:.6g}")
        lines.append(f"Xdevice{index} d{index} g{index} s{index} b{index} sky130_fd_pr__{model} w={width:g} l={length:g}")
    lines += [".control", "op"]
    lines += [f"echo \"device_{index} = $&i(vd{index})\"" for index in range(len(items))]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def device_currents(items, case):
    """Drain current in A of each blocking device alone, signed out of the drain source."""
    if not items:
        return []
    tags = [str(index) for index in range(len(items))]
    found = seam.parse(run(device_deck(items, case), "the blocking devices alone"), tags, "device", GateError)
    return [found[tag] for tag in tags]


def leakage_list(cells, case, schematic, vin):
    """{cell: [(device, model, W, L, volts, current)]} of the devices that hold off a supply."""
    nodes = read_nodes(run(node_deck(cells, case, schematic, vin), f"the standby point at {vin} V"))
    listed = {}
    for cell in cells:
        ports = {"VDD": "vdd", "VSS": "0"}
        text = (Path(schematic) / f"{cell}.spice").read_text()
        items = blocking(cell, text, nodes, ports | _instance_ports(cell), case.point.vdd)
        listed[cell] = [item + (abs(current),) for item, current in zip(items, device_currents(items, case))]
    return listed


def _instance_ports(cell):
    """Cell port to deck node in the wired bank."""
    if cell == CONTROL:
        return {"VIN": "vin", "PD": "pd", "LOWER": "lower", "UPPER": "upper"}
    standby = "pdb" if cell == "replica" else ("lower" if family(cell) == "nor" else "upper")
    return {"VIN": "vin", "B": "vin", "STBY": standby, "OUT": f"out_{cell.lower()}"}


def leak_agrees(cell_current, device_sum, limit=LEAK_LIMIT):
    """Whether the sum of a cell's blocking devices alone comes within limit of the cell's current."""
    if cell_current <= 0:
        raise GateError(f"the cell draws {cell_current:.3g} A in standby, no leakage to compare")
    return abs(device_sum - cell_current) <= limit * cell_current


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

# ngspice reads each settling a second time, as the last crossing of the
# band's edge, against which the reading of the written wave is checked.

def settle_deck(cells, cell, level, case, folder):
    output = "lower" if cell == CONTROL else f"out_{cell}"
    lines = head(f"settling of {cell}", case, cells, folder)
    lines += [f"VDD vdd 0 {case.point.vdd:g}", "VPD pd 0 0", f"VPDB pdb 0 {case.point.vdd:g}", bank.steps(level)]
    lines += bank_lines(cells)
    vdd, band = case.point.vdd, bank.SETTLE_BAND * case.point.vdd
    measures = []
    for sense, start, edge, bound in (("rising", bank.STEP_AT, "rise", vdd - band),
                                      ("falling", bank.STEP_AT + 2 * bank.STEP_GAP, "fall", band)):
        measures += [f"meas tran edge_{sense} when v({output})={bound:g} {edge}=last "
                     f"from={start * 1e9:g}n to={(start + bank.STEP_GAP) * 1e9:g}n",
                     f"let second_{sense} = edge_{sense} - {start:g}",
                     f"echo \"second_{sense} = $&second_{sense}\""]
    return "\n".join(lines + bank.settle_control(output, measures))


def settling(cells, case_levels, case, folder, jobs=None, work=WORK / "settle"):
    """{cell: {rising, falling}} in s of each cell of case_levels, stepped past its own level in the wired bank."""
    def one(cell):
        where = Path(work) / cell
        text = run(settle_deck(cells, cell, case_levels[cell], case, folder), f"the settling of {cell}", where)
        try:
            (times, values), = trim.parse_waves(where / "settle.txt").values()
            found = bank.settle_times(times, values, case.point.vdd)
        except (trim.TrimError, bank.BankError, linearity.LinearityError, ValueError) as error:
            raise GateError(f"the settling of {cell}: {error}") from None
        second = seam.parse(text, ["rising", "falling"], "second", GateError)
        check_second(cell, found, second)
        return found

    stepped = list(case_levels)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or cpus.count()) as pool:
        return dict(zip(stepped, pool.map(one, stepped)))


def check_second(cell, found, second, limit=SECOND_LIMIT):
    """Refuse a settling whose reading from the wave and from ngspice's own crossing disagree."""
    for sense in ("rising", "falling"):
        if abs(found[sense] - second[sense]) > limit:
            raise GateError(f"{cell} {sense}: the wave gives {found[sense] * 1e9:.3f} ns and ngspice's last "
                            f"crossing {second[sense] * 1e9:.3f} ns")


def brief(cell):
    """The pending row under which a cell's misses stand."""
    return BRIEF.get(cell, "brief:adc5:tgcomp")


def short(cell):
    return cell.replace("tgcomp_", "C").replace(CONTROL, "CTL")


def listed(cell, text):
    """Whether signoff/pending lists a settling miss of this cell: its row names the cell and its settling."""
    for line in text.splitlines():
        parts = line.split(None, 1)
        if len(parts) < 2 or parts[0] != brief(cell):
            continue
        if re.search(rf"\b{re.escape(short(cell))}\b", parts[1]) and "settl" in parts[1]:
            return True
    return False


def settle_misses(settles, text, aim=SETTLE_AIM):
    """[(cell, sense, time, listed)] of every step past the aim."""
    found = []
    for cell, times in settles.items():
        for sense in ("rising", "falling"):
            time = _number(times.get(sense), f"the {sense} settling of {cell}")
            if time > aim:
                found.append((cell, sense, time, listed(cell, text)))
    return found


def slowest(settles):
    """(cell, sense, time) of the slowest step of any cell; the first named where two are equal."""
    steps = {}
    for cell, times in settles.items():
        for sense in ("rising", "falling"):
            if sense not in times:
                raise GateError(f"{cell} gives no {sense} settling")
            steps[cell, sense] = times[sense]
    try:
        (cell, sense), time = linearity.slowest(steps)
    except linearity.LinearityError as error:
        raise GateError(str(error)) from None
    return cell, sense, float(time)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def report(args):
    """Prints every figure; returns the count of failed self-checks and unlisted settling misses."""
    failed = unmet = 0
    extracted, schematic = Path(args.extracted), Path(args.schematic)
    cases = list(CORNERS.items())

    # Levels at the corners of the specification
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        tables = list(pool.map(lambda item: table_levels(item[1], max(1, args.jobs // len(cases))), cases))
        drawn = list(pool.map(lambda item: levels(CELLS, item[1], schematic), cases))
        found = list(pool.map(lambda item: levels(CELLS, item[1], extracted), cases))
    print("1. Levels (V), the size table's schematic, the cell's schematic and the extracted cell")
    print(f"{'cell':<10} {'corner':<6} {'table':>8} {'cell':>8} {'extracted':>10} {'diff LSB':>9}")
    for (corner, _), table, schematic_levels, extracted_levels in zip(cases, tables, drawn, found):
        for cell, reference, own, value, difference, inside in level_rows(table, schematic_levels, extracted_levels):
            verdict = "" if inside else f"  past {LEVEL_LIMIT / LSB:g} LSB"
            print(f"{cell:<10} {corner:<6} {reference:8.4f} {own:8.4f} {value:10.4f} {difference:+9.3f}{verdict}")
            unmet += not inside
    print()

    # Control gate
    print("2. CTL against T9 to T12 of the extracted levels (LSB)")
    print(f"{'corner':<6} {'above T9':>9} {'to T10':>8} {'to T11':>8} {'below T12':>10}")
    for (corner, _), extracted_levels in zip(cases, found):
        margins, inside = control_margins(extracted_levels)
        verdict = "" if inside else f"  outside T9 + {CONTROL_GUARD:g} to T12 - {CONTROL_GUARD:g} LSB"
        print(f"{corner:<6} {margins['above_t9']:9.3f} {margins['to_t10']:8.3f} {margins['to_t11']:8.3f} "
              f"{margins['below_t12']:10.3f}{verdict}")
        unmet += not inside
    print()

    # Second simulation
    measured, second, left = hand_check(SEAM, CORNERS["tt"], extracted, schematic)
    agrees = abs(measured - second) <= HAND_LIMIT
    print(f"3. {SEAM} at tt, extracted DC level {measured:.5f} V, slow ramp on the schematic with the extracted "
          f"capacitances {second:.5f} V, {'agree' if agrees else 'DISAGREE'} within {HAND_LIMIT * 1e3:g} mV; "
          f"{left * 1e15:.3f} fF on stack nodes that the schematic does not name left out")
    failed += not agrees
    print()

    # Standby
    currents = standby(CELLS, STANDBY, extracted)
    total, index = standby_total(currents)
    listed = leakage_list(CELLS, STANDBY, schematic, STANDBY_INPUTS[1])
    print(f"4. Standby at {STANDBY.label} with PD high (nA), at VIN = "
          + ", ".join(f"{value:g}" for value in STANDBY_INPUTS) + " V")
    for cell in CELLS:
        values = " ".join(f"{value * 1e9:8.2f}" for value in currents[cell])
        print(f"{cell:<10} {values}")
    print(f"{'total':<10} {total * 1e9:8.2f} nA at VIN = {STANDBY_INPUTS[index]:g} V")
    print()
    print(f"5. Devices that hold off a supply in standby, VIN = {STANDBY_INPUTS[1]:g} V (schematic netlists)")
    for cell in CELLS:
        for name, model, width, length, volts, current in listed[cell]:
            print(f"{cell:<10} {name:<18} {model:<14} {width:6g}/{length:<5g} "
                  f"Vds {volts['d'] - volts['s']:+.2f} Vgs {volts['g'] - volts['s']:+.2f} {current * 1e9:8.3f} nA")
    cell_current = currents[SEAM][1]
    device_sum = sum(item[-1] for item in listed[SEAM])
    agrees = leak_agrees(cell_current, device_sum)
    print(f"{SEAM}: cell {cell_current * 1e9:.3f} nA, its blocking devices alone {device_sum * 1e9:.3f} nA, "
          f"{'agree' if agrees else 'DISAGREE'} within {LEAK_LIMIT:.0%}")
    failed += not agrees
    print()

    # Settling at ss 85 C
    case_levels = levels(CELLS, SETTLE, extracted)
    cells = list(GATES) + [CONTROL]
    settles = settling(CELLS, {cell: case_levels[cell] for cell in cells}, SETTLE, extracted, args.jobs)
    print(f"6. Settling at {SETTLE.label}, extracted (ns), within {bank.SETTLE_BAND:.0%} of the supply")
    for cell in cells:
        print(f"{cell:<10} {settles[cell]['rising'] * 1e9:7.2f} {settles[cell]['falling'] * 1e9:7.2f}")
    cell, sense, time = slowest(settles)
    verdict = "meets" if time <= SETTLE_AIM else "misses"
    print(f"slowest {cell} {sense} {time * 1e9:.2f} ns, {verdict} {SETTLE_AIM * 1e9:g} ns")
    if not Path(args.pending).exists():
        raise GateError(f"no pending list at {args.pending}")
    for cell, sense, time, known in settle_misses(settles, Path(args.pending).read_text()):
        if known:
            print(f"{cell} {sense} {time * 1e9:.2f} ns past {SETTLE_AIM * 1e9:g} ns, listed under {brief(cell)}")
            unmet += 1
        else:
            print(f"FAIL {cell} {sense} {time * 1e9:.2f} ns past {SETTLE_AIM * 1e9:g} ns, not listed in "
                  f"{args.pending}")
            failed += 1
    print()
    print(f"{unmet} design figures unmet, as signoff/pending lists them")
    return failed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["mismatch"]:
        return post_mismatch() if len(argv) == 1 else 2
    parser = argparse.ArgumentParser(prog="python -m mouse_ladder.measure.gates",
                                     epilog="'mismatch' alone runs as the post step of the tg_mismatch bench")
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--jobs", type=int, default=cpus.count())
    args = parser.parse_args(argv)
    try:
        failed = report(args)
    except (GateError, bank.BankError, seam.SeamError, study.StudyError, OSError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    print(f"{failed} checks failed" if failed else "both self-checks passed and no settling miss stands unlisted")
    return 1 if failed else 0


def post_mismatch():
    try:
        log, _ = post.run_log(GateError)
        if not log.exists():
            raise GateError(f"no bench log at {log}")
        figures = mismatch_figures(read_sample(log.read_text(errors="replace").splitlines()))
    except GateError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# trim.py  trimmed ladder and seam replica at schematic level
# ----------------------------------------------------------------------------

import dataclasses
import math
import re
import tomllib
from pathlib import Path

from ..flow import sizes, spice
from ..flow.spice import NUMBER
from ..primitives.ladder_segment import MIN_LENGTH as SHORTEST, WIDTHS
from ..measure import linearity
from . import seam, study

VDDA         = 1.8            # V
TOP          = 1.400          # V, node A at VDDA = 1.8 V
CODES        = 64
TRIM_RANGE   = (0.95, 1.34)   # V, what B must cover
STEP_AIM     = 0.00625        # V, the largest step of B
A_AIM        = study.LSB / 4  # V, the most A may move over the codes
SEGMENTS     = 10
LONGEST      = 25.0           # um, the longest piece before a resistor is split in series
GRID         = 0.005          # um
SIZES        = Path(__file__).resolve().parent / "ladder_sizes.toml"

# res_high_po at tt and 27 C, from the kit's scalable model: each piece has a
# head of HEAD_SHEET / (weff + 0.1558) and a body of BODY_SHEET * (l + 0.247) / weff,
# and only the body carries the temperature coefficients.
HEAD_SHEET   = 345.8312       # Ohm um
BODY_SHEET   = 325.0          # Ohm per square
BODY_TC      = (0.514e-3, 0.122e-5)
MODEL_TNOM   = 30.0           # C

# On resistance of one um of switch at tt and 27 C, from a one-device op
# at 20 mV across it with full gate drive.
ON_RESISTANCE = {("n", 0.15): 767.0, ("p", 0.15): 3276.0, ("n", 0.35): 1482.0, ("p", 0.35): 7000.0}


class TrimError(RuntimeError):
    """A ladder that cannot be sized, run or read."""


@dataclasses.dataclass(frozen=True)
class Params:
    segment: float = 200.0        # Ohm, one of the ten upper segments
    width: float = 5.73           # um, every res_high_po piece of the string
    top_switch: float = 60.0      # um, pfet_01v8 trim switch
    top_length: float = 0.35      # um
    top_fingers: int = 6
    bottom_switch: float = 8.0    # um, nfet_01v8 trim switch
    bottom_length: float = 0.15   # um
    bottom_fingers: int = 4
    top_pd: float = 200.0         # um, pfet_01v8 PD switch
    bottom_pd: float = 20.0       # um, nfet_01v8 PD switch
    pd_length: float = 0.35       # um
    top_pd_fingers: int = 20
    bottom_pd_fingers: int = 10
    shortest: float = 0.5         # um, the shortest piece drawn
    low: float = 0.94995          # V, B at code 0
    step: float = 0.006192        # V, B from one code to the next
    tap_load: float = 31.1e-15    # F, the double-tail comparator's input, extracted
    replica_wn: float = 3.36      # um, C21 and the replica, eight times the size table's nfets
    replica_wp: float = 4.02      # um, widened from eight times to hold the level at 1.150 V


# ----------------------------------------------------------------------------
# Resistor pieces
# ----------------------------------------------------------------------------

def effective_width(width):
    return width - 0.001 - 0.0672 * max(0.69 - width, 0.0)


def piece_resistance(width, length, temp=27.0):
    """One res_high_po piece at tt, in Ohm, by the kit's scalable model."""
    weff = effective_width(width)
    delta = temp - MODEL_TNOM
    body = BODY_SHEET * (length + 0.247) / weff * (1 + BODY_TC[0] * delta + BODY_TC[1] * delta ** 2)
    return HEAD_SHEET / (weff + 0.1558) + body


def piece_length(width, resistance, temp=27.0):
    weff = effective_width(width)
    delta = temp - MODEL_TNOM
    head = HEAD_SHEET / (weff + 0.1558)
    per_um = BODY_SHEET / weff * (1 + BODY_TC[0] * delta + BODY_TC[1] * delta ** 2)
    return (resistance - head) / per_um - 0.247


@dataclasses.dataclass(frozen=True)
class Resistor:
    series: int
    parallel: int
    length: float     # um, each piece

    def resistance(self, width, temp=27.0):
        return piece_resistance(width, self.length, temp) * self.series / self.parallel


def realise(resistance, width, shortest_length=SHORTEST):
    """Series and parallel pieces of one width that make resistance, on the length grid."""
    if not math.isfinite(resistance) or resistance <= 0:
        raise TrimError(f"a ladder resistor of {resistance!r} Ohm cannot be drawn")
    if shortest_length < SHORTEST:
        raise TrimError(f"{shortest_length} um is below the kit's shortest res_high_po, {SHORTEST} um")
    shortest = piece_resistance(width, shortest_length)
    parallel = max(1, math.ceil(shortest / resistance - 1e-9))
    series = 1
    while piece_length(width, resistance * parallel / series) > LONGEST:
        series += 1
    length = round(piece_length(width, resistance * parallel / series) / GRID) * GRID
    length = round(max(length, shortest_length), 3)
    return Resistor(series, parallel, length)


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Ladder:
    params: Params
    segment: Resistor
    top_fixed: Resistor
    bottom_fixed: Resistor
    top_steps: tuple          # Resistor from tap j to j + 1 of the top trim part
    bottom_steps: tuple
    switch_top: float         # Ohm, both top switches, as sized for
    switch_bottom: float


def targets(params):
    return [params.low + code * params.step for code in range(CODES)]


def estimated_switches(params):
    top = (ON_RESISTANCE[("p", params.top_length)] / params.top_switch
           + ON_RESISTANCE[("p", params.pd_length)] / params.top_pd)
    bottom = (ON_RESISTANCE[("n", params.bottom_length)] / params.bottom_switch
              + ON_RESISTANCE[("n", params.pd_length)] / params.bottom_pd)
    return top, bottom


def design(params, switches=None):
    """Every resistor of the string, for B on its targets and A on TOP at tt and 27 C.

    switches holds, for each code, the series resistance of the two switches
    at each rail, top and bottom, in Ohm. The fixed parts and the trim steps
    absorb it, so that a switch that departs from a linear resistance at its
    current still leaves B and A on their targets.
    """
    if params.width not in WIDTHS:
        raise TrimError(f"{params.width} um is not a res_high_po width of the kit")
    if switches is None:
        switches = [estimated_switches(params)] * CODES
    if len(switches) != CODES:
        raise TrimError(f"{len(switches)} switch resistances for {CODES} codes")
    draw = lambda resistance: realise(resistance, params.width, params.shortest)
    segment = draw(params.segment)
    upper = SEGMENTS * segment.resistance(params.width)
    ratio = VDDA / TOP - 1
    below, above = [], []
    for level, (top_switch, bottom_switch) in zip(targets(params), switches):
        if not 0 < level < TOP:
            raise TrimError(f"B target {level:.4f} V does not lie between VSS and A")
        rest = upper * level / (TOP - level)
        below.append(rest - bottom_switch)
        above.append(ratio * (upper + rest) - top_switch)
    if below[0] <= 0 or above[0] <= 0:
        raise TrimError("the switches take more than the fixed parts of the string")
    for part, values in (("bottom", below), ("top", above)):
        if any(high <= low for low, high in zip(values, values[1:])):
            raise TrimError(f"the {part} trim part would need a step of no resistance")
    bottom_steps = tuple(draw(high - low) for low, high in zip(below, below[1:]))
    top_steps = tuple(draw(high - low) for low, high in zip(above, above[1:]))
    mean = lambda values: sum(values) / len(values)
    return Ladder(params, segment, draw(above[0]), draw(below[0]),
                  top_steps, bottom_steps, mean([top for top, _ in switches]),
                  mean([bottom for _, bottom in switches]))


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def tap_net(index):
    return {SEGMENTS + 21: "a", 21: "b"}.get(index, f"t{index}")


def resistor_lines(name, resistor, first, second, width):
    model = f"sky130_fd_pr__res_high_po_{WIDTHS[width]}"
    lines = []
    for branch in range(resistor.parallel):
        nodes = [first] + [f"{name}_{branch}_{piece}" for piece in range(1, resistor.series)] + [second]
        for piece in range(resistor.series):
            lines.append(f"X{name}_{branch}_{piece} {nodes[piece]} {nodes[piece + 1]} 0 {model} l={resistor.length:g}")
    return lines


def switch_line(name, polarity, drain, gate, source, body, width, length, fingers):
    """A kit switch with the drain and source areas of its fingers, as the kit's symbols count them."""
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{polarity}fet_01v8 w={width:g} l={length:g} "
            f"nf={fingers} ad={drains * finger * 0.29:.4g} as={sources * finger * 0.29:.4g} "
            f"pd={2 * drains * (finger + 0.29):.4g} ps={2 * sources * (finger + 0.29):.4g}")


def part_lines(side, fixed, steps, start, width):
    """A fixed part from start to the first tap, then the steps from tap to tap."""
    tap = side.lower()
    names = {"UP": "RTOPFIX", "DN": "RBOTFIX"}
    lines = resistor_lines(names[side], fixed, start, f"{tap}0", width)
    for index, step in enumerate(steps):
        lines += resistor_lines(f"R{side}{index}", step, f"{tap}{index}", f"{tap}{index + 1}", width)
    return lines


def ladder_lines(ladder, code, pd="pd", pdb="pdb"):
    """The string with code selected, its PD switches, tap loads and replica."""
    params = ladder.params
    width = params.width
    lines = ["* PD switches",
             "VLADDER vdda ladder_supply 0",
             switch_line("MPDTOP", "p", "rail_top", pd, "ladder_supply", "vdda", params.top_pd, params.pd_length,
                         params.top_pd_fingers),
             switch_line("MPDBOT", "n", "rail_bottom", pdb, "0", "0", params.bottom_pd, params.pd_length,
                         params.bottom_pd_fingers),
             "* top trim part"]
    lines += part_lines("UP", ladder.top_fixed, ladder.top_steps, "a", width)
    for index in range(CODES):
        lines.append(switch_line(f"MUP{index}", "p", f"up{index}", f"gup{index}", "rail_top", "vdda",
                                 params.top_switch, params.top_length, params.top_fingers))
    lines.append("* upper sub-ladder")
    for index in range(22, 22 + SEGMENTS):
        lines += resistor_lines(f"RSEG{index}", ladder.segment, tap_net(index), tap_net(index - 1), width)
    lines.append("* bottom fixed and trim parts")
    lines += part_lines("DN", ladder.bottom_fixed, ladder.bottom_steps, "b", width)
    for index in range(CODES):
        lines.append(switch_line(f"MDN{index}", "n", f"dn{index}", f"gdn{index}", "rail_bottom", "0",
                                 params.bottom_switch, params.bottom_length, params.bottom_fingers))
    lines.append("* trim code")
    for index in range(CODES):
        on = index == code
        lines.append(f"VGUP{index} gup{index} 0 {0 if on else '{vdd}'}")
        lines.append(f"VGDN{index} gdn{index} 0 {'{vdd}' if on else 0}")
    lines.append("* double-tail comparator inputs")
    for index in range(22, 22 + SEGMENTS):
        lines.append(f"CTAP{index} {tap_net(index)} 0 {params.tap_load:.4g}")
    return lines


def replica_lines(replica):
    return (["* replica on node B", "VREPLICA vdda replica_supply 0"]
            + seam.comparator_lines("rep", replica, vin="b", vdd="replica_supply", vss="0", output="replica"))


def replica_sizing(params, gates):
    """C21 of the size table at the replica's widths, which C21 shares."""
    for name, _, sizing in gates:
        if name == seam.SEAM_GATE:
            return dataclasses.replace(sizing, wn=params.replica_wn, wp=params.replica_wp)
    raise TrimError(f"the size table has no {seam.SEAM_GATE}")


def scaled_bank(params, gates):
    """The size table with C21 drawn at the replica's widths."""
    replica = replica_sizing(params, gates)
    return [(name, level, replica if name == seam.SEAM_GATE else sizing) for name, level, sizing in gates]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

COMBINED = ("continuous/parameters_fet_{process}.spice", "continuous/parameters_res_{res}.spice",
            "continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
            "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
            "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
            "corners/{process}.spice", "corners/{process}/specialized_cells.spice",
            "rescap/res_{res}__cap_{cap}.spice", "rescap/res_{res}__cap_{cap}__lin.spice")


def header(point, passives=None):
    """Models of one point; passives "high" or "low" takes both res and cap there."""
    if passives is None:
        return [f".lib \"{sizes.library()}\" {point.process}"]
    if passives not in ("high", "low"):
        raise TrimError(f"passives {passives!r} is neither high nor low")
    root = Path(sizes.library()).parent
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in COMBINED:
        lines.append(f".include \"{root / name.format(process=point.process, res=passives, cap=passives)}\"")
    return lines


READINGS = ["a", "b"] + [f"t{index}" for index in range(22, 21 + SEGMENTS)] + ["replica"]


def code_deck(ladder, gates, point, codes=range(CODES), passives=None):
    """DC operating point of the ladder and replica at every code, one point."""
    replica = replica_sizing(ladder.params, gates)
    lines = [f"* trimmed ladder at {point.label}"] + header(point, passives) + [
        f".temp {point.temp}", f".param vdd={point.vdd:g}",
        "VDDA vdda 0 {vdd}", "VPD pd 0 0", "VPDB pdb 0 {vdd}"]
    lines += ladder_lines(ladder, codes[0])
    lines += replica_lines(replica)
    lines += [".control"]
    previous = None
    for code in codes:
        if previous is not None:
            lines += [f"alter VGUP{previous} dc={point.vdd:g}", f"alter VGDN{previous} dc=0"]
        lines += [f"alter VGUP{code} dc=0", f"alter VGDN{code} dc={point.vdd:g}", "op"]
        readings = {name: f"v({name})" for name in READINGS}
        readings.update({"supply": "i(VLADDER)", "replica_supply": "i(VREPLICA)",
                         "pd_top": "v(vdda)-v(rail_top)", "trim_top": f"v(rail_top)-v(up{code})",
                         "trim_bottom": f"v(dn{code})-v(rail_bottom)", "pd_bottom": "v(rail_bottom)"})
        for name, expression in readings.items():
            lines.append(f"let {name}_{code} = {expression}")
            lines.append(f"echo \"code {code} {name} = $&{name}_{code}\"")
        previous = code
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


SETTLE_TAPS = ["b"] + [f"t{index}" for index in range(22, 21 + SEGMENTS)] + ["a"]


def settle_deck(ladder, gates, point, code, passives="high", stop=400e-9, fall=1e-9):
    """PD falls at fall with every node of the string and its loads drained to 0 V."""
    replica = replica_sizing(ladder.params, gates)
    lines = [f"* trimmed ladder recovery after PD at {point.label}, {passives} passives, code {code}"]
    lines += header(point, passives) + [
        f".temp {point.temp}", f".param vdd={point.vdd:g}",
        "VDDA vdda 0 {vdd}",
        f"VPD pd 0 dc 0 pwl(0 {{vdd}} {fall:.4g} {{vdd}} {fall + 0.1e-9:.4g} 0)",
        f"VPDB pdb 0 dc {{vdd}} pwl(0 0 {fall:.4g} 0 {fall + 0.1e-9:.4g} {{vdd}})"]
    body = ladder_lines(ladder, code)
    lines += body
    lines += replica_lines(replica)
    nodes = sorted({token for line in body if not line.startswith(("*", "V", "C"))
                    for token in line.split()[1:4] if token not in ("0", "vdda", "ladder_supply", "pd", "pdb")
                    and not token.startswith(("gup", "gdn"))})
    lines.append(".ic " + " ".join(f"v({node})=0" for node in nodes))
    lines += [".control", "op"]
    for name in SETTLE_TAPS:
        lines += [f"let final_{name} = v({name})", f"echo \"final {name} = $&final_{name}\""]
    lines += [f"tran 20p {stop:.4g} uic", "set wr_singlescale", "set wr_vecnames",
              "wrdata settle.txt " + " ".join(f"v({name})" for name in SETTLE_TAPS),
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_in(folder, text, what):
    """Output of one batch run in its own folder; a failed run raises."""
    stdout, stderr, code = spice.run(text, what, TrimError, folder)
    (Path(folder) / "run.out").write_text(stdout + stderr)
    if code != 0 or "error" in stderr.lower():
        raise TrimError(f"ngspice failed on {what}:\n{(stdout + stderr)[-1500:]}")
    return stdout


def parse_codes(text, codes=range(CODES)):
    """{code: {reading: value}} from a code run; a missing or garbled reading raises."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^code (\d+) (\w+) = (.*)$", line.strip())
        if not match:
            continue
        value = match.group(3).strip()
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise TrimError(f"code {match.group(1)} {match.group(2)} = {value!r} is not a number")
        found.setdefault(int(match.group(1)), {})[match.group(2)] = float(value)
    names = READINGS + ["supply", "replica_supply", "pd_top", "trim_top", "trim_bottom", "pd_bottom"]
    for code in codes:
        missing = [name for name in names if name not in found.get(code, {})]
        if missing:
            raise TrimError(f"the run gave no {missing[0]} at code {code}")
    return {code: found[code] for code in codes}


def parse_finals(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^final (\w+) = (.*)$", line.strip())
        if match:
            value = match.group(2).strip()
            if not re.fullmatch(NUMBER, value):
                raise TrimError(f"final {match.group(1)} = {value!r} is not a number")
            found[match.group(1)] = float(value)
    missing = [name for name in SETTLE_TAPS if name not in found]
    if missing:
        raise TrimError(f"the run gave no final value of {missing[0]}")
    return found


def parse_waves(path):
    """{name: (times, values)} from a wrdata file with one time column."""
    path = Path(path)
    if not path.exists():
        raise TrimError(f"{path.name} was not written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise TrimError(f"{path.name} holds {max(len(rows) - 1, 0)} samples")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in rows[0][1:]]
    times, columns = [], [[] for _ in names]
    for row in rows[1:]:
        if len(row) != len(names) + 1:
            raise TrimError(f"{path.name}: a row of {len(row)} columns under {len(names) + 1} names")
        try:
            numbers = [float(cell) for cell in row]
        except ValueError:
            raise TrimError(f"{path.name}: {' '.join(row)[:60]!r} is not numbers") from None
        times.append(numbers[0])
        for column, number in zip(columns, numbers[1:]):
            column.append(number)
    return {name: (times, column) for name, column in zip(names, columns)}


# ----------------------------------------------------------------------------
# Size table
# ----------------------------------------------------------------------------

def _resistor_toml(resistor):
    return f"{{series = {resistor.series}, parallel = {resistor.parallel}, length = {resistor.length:g}}}"


def write_sizes(path, ladder, command):
    params = ladder.params
    lines = ["# " + "-" * 76, f"# {Path(path).name}  trimmed ladder and replica sizes", "# " + "-" * 76,
             f"# Written by {command}, do not edit.", "", "[params]"]
    for field in dataclasses.fields(params):
        value = getattr(params, field.name)
        lines.append(f"{field.name:<17} = {value!r}" if not isinstance(value, float)
                     else f"{field.name:<17} = {value:.6g}")
    lines += ["", "[switches]", f"top    = {ladder.switch_top:.4f}", f"bottom = {ladder.switch_bottom:.4f}",
              "", "[fixed]", f"segment = {_resistor_toml(ladder.segment)}",
              f"top     = {_resistor_toml(ladder.top_fixed)}", f"bottom  = {_resistor_toml(ladder.bottom_fixed)}",
              "", "[steps]", "top = ["]
    lines += [f"  {_resistor_toml(step)}," for step in ladder.top_steps] + ["]", "bottom = ["]
    lines += [f"  {_resistor_toml(step)}," for step in ladder.bottom_steps] + ["]", ""]
    Path(path).write_text("\n".join(lines))


def load_sizes(path=SIZES):
    """The committed ladder; a missing or garbled table raises."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
        params = Params(**table["params"])
        resistor = lambda entry: Resistor(int(entry["series"]), int(entry["parallel"]), float(entry["length"]))
        ladder = Ladder(params, resistor(table["fixed"]["segment"]), resistor(table["fixed"]["top"]),
                        resistor(table["fixed"]["bottom"]), tuple(resistor(step) for step in table["steps"]["top"]),
                        tuple(resistor(step) for step in table["steps"]["bottom"]),
                        float(table["switches"]["top"]), float(table["switches"]["bottom"]))
    except FileNotFoundError:
        raise TrimError(f"no ladder size table at {path}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise TrimError(f"{path.name} is not a ladder size table: {error}") from None
    for steps in (ladder.top_steps, ladder.bottom_steps):
        if len(steps) != CODES - 1:
            raise TrimError(f"{path.name} holds {len(steps)} steps of a trim part, not {CODES - 1}")
    return ladder


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

def string_current(ladder, reading, temp=27.0):
    """Current down the sub-ladder, in A, from the drop across it."""
    upper = SEGMENTS * ladder.segment.resistance(ladder.params.width, temp)
    return (reading["a"] - reading["b"]) / upper


def measured_switches(ladder, readings):
    """Series resistance of the two switches at each rail at every code, in Ohm."""
    out = []
    for code in range(CODES):
        reading = readings[code]
        current = string_current(ladder, reading)
        if current <= 0:
            raise TrimError(f"the sub-ladder carries no current at code {code}")
        out.append(((reading["pd_top"] + reading["trim_top"]) / current,
                    (reading["pd_bottom"] + reading["trim_bottom"]) / current))
    return out


def calibrate(params, gates, folder, rounds=2):
    """The ladder sized with the switch resistances that a tt 27 C run measures."""
    ladder = design(params)
    for count in range(rounds):
        text = run_in(Path(folder) / f"calibrate{count + 1}", code_deck(ladder, gates, seam.REFERENCE),
                      "the calibration run")
        ladder = design(params, measured_switches(ladder, parse_codes(text)))
    return ladder


# ----------------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------------
# The divider and the settling below use the kit's sheet figures, not a
# simulation, so that they stand as a check of the runs.

POLY_CAP        = 0.106e-15   # F/um2, res_high_po to substrate at typical caps
POLY_EXTRA      = 2.08        # um, the model's length beyond the body at each end
JUNCTION        = {"p": (0.7682e-15, 0.2392e-15), "n": (1.35e-15, 0.2e-15)}  # F/um2, F/um of gate edge


def _part(ladder, code, temp):
    width = ladder.params.width
    top = [ladder.top_fixed.resistance(width, temp)] + [step.resistance(width, temp)
                                                        for step in ladder.top_steps[:code]]
    bottom = [ladder.bottom_fixed.resistance(width, temp)] + [step.resistance(width, temp)
                                                              for step in ladder.bottom_steps[:code]]
    return top, bottom


def hand_divider(ladder, code, temp=27.0, vdda=VDDA):
    """A, B, T22 and the string current from the sheet figures and the sized switch resistances."""
    width = ladder.params.width
    top, bottom = _part(ladder, code, temp)
    segment = ladder.segment.resistance(width, temp)
    below = sum(bottom) + ladder.switch_bottom
    above = sum(top) + ladder.switch_top
    total = below + SEGMENTS * segment + above
    current = vdda / total
    return {"current": current, "b": current * below, "t22": current * (below + segment),
            "a": current * (below + SEGMENTS * segment)}


def hand_drop(ladder, code, polarity, temp=27.0):
    """Drop across the trim switch of one rail, from the string current and ON_RESISTANCE."""
    params = ladder.params
    width, length = ((params.top_switch, params.top_length) if polarity == "p"
                     else (params.bottom_switch, params.bottom_length))
    return hand_divider(ladder, code, temp)["current"] * ON_RESISTANCE[(polarity, length)] / width


def _poly_cap(resistor, width):
    return resistor.series * resistor.parallel * (resistor.length + POLY_EXTRA) * width * POLY_CAP


def _drain_cap(polarity, width, fingers):
    area, edge = JUNCTION[polarity]
    finger = width / fingers
    drains = (fingers + 1) // 2
    return drains * finger * 0.29 * area + 2 * drains * finger * edge


def hand_settle(ladder, code, temp=27.0, band=linearity.SETTLE_BAND):
    """Settling of the string from drained taps by its open-circuit time constants.

    Each node between the two selected taps takes its capacitance times the
    resistance that it sees to the rails; the sum is the slow pole, and the
    slowest tap, A, must come from 0 V to within band of its final value.
    """
    params = ladder.params
    width = params.width
    top, bottom = _part(ladder, code, temp)
    segment = ladder.segment.resistance(width, temp)
    nodes = []      # (resistance from VSS, capacitance) along the string, from the bottom switch up
    position = ladder.switch_bottom
    bottom_resistors = [ladder.bottom_fixed] + list(ladder.bottom_steps[:code])
    drain_n = _drain_cap("n", params.bottom_switch, params.bottom_fingers)
    drain_p = _drain_cap("p", params.top_switch, params.top_fingers)
    for index in range(code, -1, -1):
        # Tap dn(index), with its switch drain and half of the pieces on either side
        cap = drain_n + 0.5 * _poly_cap(bottom_resistors[index], width)
        if index < code:
            cap += 0.5 * _poly_cap(bottom_resistors[index + 1], width)
        nodes.append((position, cap))
        position += bottom[index]
    tap_cap = params.tap_load + _poly_cap(ladder.segment, width)
    nodes.append((position, 0.5 * _poly_cap(ladder.segment, width) + 0.5 * _poly_cap(ladder.bottom_fixed, width)))
    for _ in range(SEGMENTS):
        position += segment
        nodes.append((position, tap_cap))
    top_resistors = [ladder.top_fixed] + list(ladder.top_steps[:code])
    for index in range(code + 1):
        position += top[index]
        cap = drain_p + 0.5 * _poly_cap(top_resistors[index], width)
        if index < code:
            cap += 0.5 * _poly_cap(top_resistors[index + 1], width)
        nodes.append((position, cap))
    total = position + ladder.switch_top
    # The sum is RC/6 for a uniform line held at both ends, whose slowest
    # mode is RC/pi^2, so the sum is scaled by 6/pi^2.
    octc = sum(cap * below * (total - below) / total for below, cap in nodes)
    tau = octc * 6 / math.pi ** 2
    final = hand_divider(ladder, code, temp)["a"]
    return {"octc": octc, "tau": tau, "time": tau * math.log(final / band), "final": final}

# ----------------------------------------------------------------------------
# study.py  threshold-gate sizing sweep over temperature
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import dataclasses
import itertools
import re
import sys
from pathlib import Path

from . import sizes, spice
from .spice import NUMBER

VDD           = 1.8
TEMPERATURES  = (-40, 27, 85)
WIDTHS        = (0.42, 1.0, 2.0, 4.0, 8.0)
LENGTHS       = (0.15, 0.5, 1.0)
KINDS         = ("inv", "nor2", "nor3", "nor4", "nand2", "nand3", "nand4")
LVT_NFETS     = (0.42, 1.0, 2.0)
LVT_PFETS     = (0.42, 1.0, 2.0, 4.0)
LVT_LENGTH    = 0.35    # um, the shortest pfet_01v8_lvt
LEVELS        = [round(0.65 + 0.025 * step, 4) for step in range(21)]
WINDOW        = 0.0125  # V, half an LSB either side of a level
STEP          = "2m"    # V, input sweep step
CHUNK         = 48      # gates in one ngspice run
RUN_LIMIT     = 600     # seconds for one run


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
    def name(self):
        low = "_lvt" if self.lvt else ""
        return f"{self.kind}_n{self.wn:g}x{self.ln:g}_p{self.wp:g}x{self.lp:g}{low}"


def candidates(kinds=KINDS, widths=WIDTHS, lengths=LENGTHS):
    return [Sizing(kind, wn, wp, ln, lp)
            for kind, wn, wp, ln, lp in itertools.product(kinds, widths, widths, lengths, lengths)]


def low_threshold_candidates(kinds=KINDS, nfets=LVT_NFETS, pfets=LVT_PFETS, lengths=LENGTHS):
    """Candidates whose VIN pfets are pfet_01v8_lvt, at its shortest length."""
    return [Sizing(kind, wn, wp, ln, LVT_LENGTH, True)
            for kind, wn, wp, ln in itertools.product(kinds, nfets, pfets, lengths)]


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
# Each candidate is the generator's own schematic, written flat with its
# standby input released and its inner nets renamed apart.

def params(sizing):
    from .threshold_gate import Params

    # The generator checks pfet_01v8 at the drawn length; pfet_01v8_lvt is
    # swapped in afterwards and is run only at its own shortest length.
    return Params(sizing.family, sizing.inputs, sizing.wn, sizing.wp, sizing.ln, sizing.lp, 1)


def gate_lines(index, sizing):
    from .threshold_gate import schematic

    tag = f"c{index}"
    release = "0" if sizing.family == "nor" else "vdd"
    ports = {"VIN": "vin", "STBY": release, "OUT": f"out_{tag}", "VDD": "vdd", "VSS": "0"}
    _, elements = schematic(params(sizing))
    lines = []
    for element in elements:
        nets = {pin: ports.get(net, f"{tag}_{net}") for pin, _, _, net in element.pins}
        values = dict(element.attributes)
        model = values["model"]
        if sizing.lvt and model == "pfet_01v8" and nets["G"] == "vin":
            model = "pfet_01v8_lvt"
        lines.append(f"X{tag}_{element.name} {nets['D']} {nets['G']} {nets['S']} {nets['B']} "
                     f"sky130_fd_pr__{model} w={values['W']} l={values['L']}")
    return lines


def deck(sizings, temperature, section="tt"):
    lines = [f"* threshold study at {section} {temperature} C",
             f".lib \"{sizes.library()}\" {section}",
             f".temp {temperature}",
             f"VDD vdd 0 {VDD}",
             "VIN vin 0 0"]
    for index, sizing in enumerate(sizings):
        lines += gate_lines(index, sizing)
    lines += [".control", f"dc vin 0 {VDD} {STEP}"]
    for index, _ in enumerate(sizings):
        lines.append(f"meas dc vgth_c{index} when v(out_c{index})={VDD / 2} fall=1")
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


def run(sizings, temperature, section="tt"):
    stdout, stderr, code = spice.run(deck(sizings, temperature, section), RUN_LIMIT,
                                     f"the sweep at {temperature} C", StudyError)
    if code != 0:
        raise StudyError(f"ngspice failed at {temperature} C:\n{(stdout + stderr)[-1500:]}")
    return parse(stdout, len(sizings))


def sweep(sizings, temperatures=TEMPERATURES, jobs=2, section="tt", chunk=CHUNK):
    """Threshold of every sizing at every temperature, as {name: {temperature: volts}}."""
    parts = [(temperature, start) for temperature in temperatures for start in range(0, len(sizings), chunk)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = pool.map(lambda part: run(sizings[part[1]:part[1] + chunk], part[0], section), parts)
        results = dict(zip(parts, done))
    table = {}
    for (temperature, start), values in results.items():
        for offset, value in enumerate(values):
            table.setdefault(sizings[start + offset].name, {})[temperature] = value
    return table


# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------

def drift(values, cold=-40, hot=85):
    if cold not in values or hot not in values:
        raise StudyError(f"no threshold at {cold} C and {hot} C to take a drift from")
    return values[hot] - values[cold]


def least_drift(sizings, table, level, window=WINDOW, families=None, nominal=27):
    """The sizing with the least drift among those within window of level at the nominal temperature."""
    fitting = []
    for sizing in sizings:
        if families and sizing.family not in families:
            continue
        values = table.get(sizing.name)
        if values is None:
            raise StudyError(f"no thresholds for {sizing.name}")
        if nominal not in values:
            raise StudyError(f"no threshold for {sizing.name} at {nominal} C")
        if abs(values[nominal] - level) <= window:
            fitting.append((abs(drift(values)), sizing.wn * sizing.inputs + sizing.wp * sizing.inputs, sizing.name,
                            sizing))
    if not fitting:
        return None
    return min(fitting)[3]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mouse_ladder.study")
    parser.add_argument("--out", help="table of every sizing, build/study/ by default")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--lvt", action="store_true", help="VIN pfets as pfet_01v8_lvt")
    args = parser.parse_args(argv)

    sizings = low_threshold_candidates() if args.lvt else candidates()
    table = sweep(sizings, jobs=args.jobs)
    out = Path(args.out or f"build/study/thresholds{'_lvt' if args.lvt else ''}.csv")
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["name", "kind", "wn", "ln", "wp", "lp"] + [f"vgth_{t}C" for t in TEMPERATURES] + ["drift_mv"])
        for sizing in sizings:
            values = table[sizing.name]
            writer.writerow([sizing.name, sizing.kind, sizing.wn, sizing.ln, sizing.wp, sizing.lp]
                            + [f"{values[t]:.4f}" for t in TEMPERATURES] + [f"{drift(values) * 1000:.1f}"])

    print(f"{'level (V)':>9}  {'sizing':<32} {'27 C (V)':>8} {'drift (mV)':>10}")
    for level in LEVELS:
        family = ("nor",) if level < 0.8875 else ("nand",)
        chosen = least_drift(sizings, table, level, families=family)
        if chosen is None:
            print(f"{level:9.3f}  none of the {family[0]}-type sizings lies within {WINDOW * 1000:g} mV")
            continue
        values = table[chosen.name]
        print(f"{level:9.3f}  {chosen.name:<32} {values[27]:8.4f} {drift(values) * 1000:10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

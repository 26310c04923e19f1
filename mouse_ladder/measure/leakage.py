# ----------------------------------------------------------------------------
# leakage.py  PD leakage of the digital block from Liberty
# ----------------------------------------------------------------------------

import argparse
import collections
import math
import os
import re
import sys
from pathlib import Path

HOT          = 100.0     # C, the ff library the estimate starts from
COLD         = -40.0     # C, the ff library that gives the slope
TARGET       = 85.0      # C
SHARE        = 0.6e-6    # A, the digital block's part of the PD row at ff 85 C
LIBRARY      = "sky130_fd_sc_hd__ff_{temp}_1v95.lib"
TEMPS        = {HOT: "100C", COLD: "n40C"}
DEF          = Path("build/digital/results/sky130hd/digital/base/6_final.def")


class LeakageError(ValueError):
    """A netlist or library that the estimate cannot read."""


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

UNITS = {"1pW": 1e-12, "10pW": 1e-11, "100pW": 1e-10, "1nW": 1e-9, "10nW": 1e-8, "100nW": 1e-7,
         "1uW": 1e-6, "1mW": 1e-3, "1W": 1.0}


def read_library(text):
    """{cell: leakage in W}, the nominal voltage in V, from a Liberty file's text."""
    unit = re.search(r'leakage_power_unit\s*:\s*"?([0-9]+[pnum]?W)"?\s*;', text)
    if not unit or unit.group(1) not in UNITS:
        raise LeakageError("the library gives no leakage_power_unit that the estimate knows")
    voltage = re.search(r"nom_voltage\s*:\s*([-+0-9.eE]+)\s*;", text)
    if not voltage:
        raise LeakageError("the library gives no nom_voltage")
    scale = UNITS[unit.group(1)]
    cells = {}
    starts = [match for match in re.finditer(r'\bcell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{', text)]
    for index, match in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        body = text[match.end():end]
        found = re.search(r"\bcell_leakage_power\s*:\s*([^;]*);", body)
        if not found:
            continue
        value = found.group(1).strip()
        try:
            number = float(value)
        except ValueError:
            raise LeakageError(f"{match.group(1)}: cell_leakage_power {value!r} is not a number") from None
        if not math.isfinite(number) or number < 0:
            raise LeakageError(f"{match.group(1)}: cell_leakage_power {value!r} is not a leakage")
        cells[match.group(1)] = number * scale
    if not cells:
        raise LeakageError("the library holds no cell with a cell_leakage_power")
    return cells, float(voltage.group(1))


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def read_components(text):
    """{cell: count} of every placed instance of a DEF, fill, taps and decaps too."""
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not section:
        raise LeakageError("the DEF has no COMPONENTS section")
    declared = int(section.group(1))
    counts = collections.Counter(re.findall(r"^\s*-\s+\S+\s+(\S+)", section.group(2), re.M))
    if sum(counts.values()) != declared:
        raise LeakageError(f"the DEF declares {declared} components and lists {sum(counts.values())}")
    return dict(counts)


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def at_temperature(hot, cold, temp=TARGET):
    """Leakage at temp, from its values at HOT and COLD, exponential in temperature."""
    if hot <= 0 or cold <= 0:
        return hot + (cold - hot) * (HOT - temp) / (HOT - COLD)
    return hot * (cold / hot) ** ((HOT - temp) / (HOT - COLD))


# Cells that the kit's Liberty leaves out because they hold no devices.
EMPTY = re.compile(r"sky130_fd_sc_hd__(fill_\d+|tapvpwrvgnd_1)$")


def estimate(counts, hot_library, cold_library, temp=TARGET):
    """Leakage of every cell kind at temp, in W, and the current at the libraries' voltage."""
    hot, voltage = hot_library
    cold, cold_voltage = cold_library
    if abs(voltage - cold_voltage) > 1e-9:
        raise LeakageError(f"the two libraries are at {voltage:g} and {cold_voltage:g} V")
    rows = []
    for cell, count in sorted(counts.items()):
        if cell not in hot or cell not in cold:
            if EMPTY.match(cell):
                rows.append((cell, count, 0.0))
                continue
            raise LeakageError(f"{cell} is not in the Liberty file")
        rows.append((cell, count, count * at_temperature(hot[cell], cold[cell], temp)))
    total = sum(power for _, _, power in rows)
    return {"rows": rows, "power": total, "current": total / voltage, "voltage": voltage}


def library_path(temp):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LeakageError("PDK_ROOT is not set")
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / LIBRARY.format(temp=TEMPS[temp])


def _read(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise LeakageError(f"no {what} at {path}") from None


# ----------------------------------------------------------------------------
# One flop in ngspice
# ----------------------------------------------------------------------------
# The flop is loaded through one clock pulse and then held with CLK low, as
# the stopped clock holds it in PD, and its supply current is read after it.

FLOP_PINS = {"sky130_fd_sc_hd__dfrtp_1": "clk d vpwr 0 0 vpwr vpwr q",
             "sky130_fd_sc_hd__dfxtp_1": "clk d 0 0 vpwr vpwr q"}


def flop_deck(cell, data, voltage, temp=TARGET):
    from ..flow import sizes

    if cell not in FLOP_PINS:
        raise LeakageError(f"no pin order for {cell}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LeakageError("PDK_ROOT is not set")
    cells = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    return "\n".join([
        f"* {cell} held with CLK low, D = {data}",
        f".lib \"{sizes.library()}\" ff",
        f".include \"{cells}\"",
        f".temp {temp:g}",
        f"VPWR vpwr 0 {voltage:g}",
        f"VD d 0 {voltage * data:g}",
        f"VCLK clk 0 pwl(0 0 2n 0 2.1n {voltage:g} 5n {voltage:g} 5.1n 0)",
        f"X1 {FLOP_PINS[cell]} {cell}",
        ".control",
        "tran 10p 40n",
        "meas tran supply avg i(VPWR) from=30n to=40n",
        "echo \"supply = $&supply\"",
        "quit", ".endc", ".end", ""])


def run_flop(cell, voltage):
    """Mean supply current of the flop held with Q low and with Q high, in A."""
    from ..flow import spice
    from ..flow.spice import NUMBER

    currents = []
    for data in (0, 1):
        stdout, stderr, code = spice.run(flop_deck(cell, data, voltage), f"{cell} at D = {data}",
                                         LeakageError)
        found = re.search(rf"^supply = ({NUMBER})\s*$", stdout, re.M)
        if code != 0 or not found:
            raise LeakageError(f"ngspice gave no supply current for {cell} at D = {data}:\n{(stdout + stderr)[-800:]}")
        currents.append(abs(float(found.group(1))))
    return sum(currents) / len(currents)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mouse_ladder.measure.leakage")
    parser.add_argument("--def", dest="layout", default=str(DEF))
    parser.add_argument("--flop", help="compare one flop's estimate with an ngspice run at ff 85 C")
    args = parser.parse_args(argv)
    try:
        if args.flop:
            hot = read_library(_read(library_path(HOT), "ff 100 C library"))
            cold = read_library(_read(library_path(COLD), "ff -40 C library"))
            figures = estimate({args.flop: 1}, hot, cold)
            simulated = run_flop(args.flop, figures["voltage"])
            print(f"{args.flop} at ff {TARGET:g} C and {figures['voltage']:g} V: "
                  f"Liberty estimate {figures['current'] * 1e9:.2f} nA, ngspice {simulated * 1e9:.2f} nA")
            return 0
        counts = read_components(_read(args.layout, "DEF"))
        hot = read_library(_read(library_path(HOT), "ff 100 C library"))
        cold = read_library(_read(library_path(COLD), "ff -40 C library"))
        figures = estimate(counts, hot, cold)
    except LeakageError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    width = max(len(cell) for cell, _, _ in figures["rows"])
    for cell, count, power in sorted(figures["rows"], key=lambda row: -row[2]):
        print(f"{cell:<{width}}  {count:4d}  {power * 1e9:9.3f} nW")
    cells = sum(count for cell, count, _ in figures["rows"] if not EMPTY.match(cell))
    print(f"cells = {cells}")
    print(f"leakage_nw = {figures['power'] * 1e9:.2f}")
    print(f"leakage_na = {figures['current'] * 1e9:.2f}")
    verdict = "within" if figures["current"] <= SHARE else "past"
    print(f"{verdict} the share of {SHARE * 1e6:g} uA at ff {TARGET:g} C, at {figures['voltage']:g} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# taps.py  ladder tap ratio against a hand calculation
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from ..flow import kit, sizes, spice
from ..flow.spice import NUMBER

SECTION       = "tt"
TEMPERATURE   = 30      # C, the nominal temperature of the resistor models
HIGH          = 1.8     # V on the top end
LOW           = 0.0     # V on the bottom end
RATIO_LIMIT   = 0.5     # % of the span between the two ends
CURRENT_LIMIT = 2.0     # % of the hand value



class TapError(RuntimeError):
    """A segment that cannot be simulated or judged."""


# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------
# The scalable res_high_po model narrows the body by 1 nm (and by a
# further 6.7 % of the shortfall below 0.69 um), adds 0.247 um to its
# length, and puts both heads into one resistor of 0.156 um extra width.

def kit_resistance():
    """Body sheet resistance in ohm per square and head resistance in ohm um, typical section."""
    sheet_file = kit.path("libs.tech/combined/continuous/parameters_res_nom.spice", "typical resistor parameters")
    head_file = kit.path("libs.tech/combined/continuous/models_resistors.spice", "resistor models")
    sheet = re.search(rf"sw_sky130_fd_pr__res_high_po_rs\s*=\s*\{{\s*({NUMBER})", sheet_file.read_text())
    head = re.search(rf"rhead_ps\s*=\s*({NUMBER})", head_file.read_text())
    if not sheet or not head:
        raise TapError("the kit's res_high_po sheet or head resistance could not be read")
    return float(sheet.group(1)), float(head.group(1))


def effective_width(width):
    return width - 0.001 - 0.0672 * max(0.69 - width, 0.0)


def unit_resistance(width, length, sheet, head):
    """One unit in ohm, from the body squares and the two heads."""
    if width <= 0 or length <= 0 or sheet <= 0 or head <= 0:
        raise TapError("width, length, sheet and head resistance must all be positive")
    narrow = effective_width(width)
    return sheet * (length + 0.247) / narrow + head / (narrow + 0.1558)


def expected(params, tap, sheet, head, high=HIGH, low=LOW):
    """Tap voltage and segment current of a uniform segment between two supplies."""
    if not 0 <= tap <= params.units:
        raise TapError(f"tap {tap} lies outside 0 to {params.units}")
    voltage = low + (high - low) * tap / params.units
    current = (high - low) / (params.units * unit_resistance(params.width, params.length, sheet, head))
    return voltage, current


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def ports(netlist, cell):
    path = Path(netlist)
    if not path.is_file():
        raise TapError(f"no extracted netlist at {path}")
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", path.read_text(), re.MULTILINE | re.IGNORECASE)
    if not found:
        raise TapError(f"{path} holds no subcircuit {cell}")
    return found.group(1).split()


def measure(netlist, cell, params, tap, high=HIGH, low=LOW):
    """Tap voltage and the current drawn from the top end, by an ngspice operating point."""
    pins = ports(netlist, cell)
    top, bottom, probe = f"T{params.units}", "T0", f"T{tap}"
    for pin in (top, bottom, probe, "B"):
        if pin not in pins:
            raise TapError(f"{cell} has no port {pin}")
    deck = "\n".join([
        f"* tap ratio of {cell}",
        f".lib \"{sizes.library()}\" {SECTION}",
        f".include \"{Path(netlist).resolve()}\"",
        f".temp {TEMPERATURE}",
        f"X1 {' '.join(pins)} {cell}",
        f"VTOP {top} 0 {high}",
        f"VBOTTOM {bottom} 0 {low}",
        "VBODY B 0 0",
        ".control",
        "op",
        f"print v({probe}) i(vtop)",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    stdout, stderr, code = spice.run(deck, cell, TapError)
    log = stdout + stderr
    voltage = re.search(rf"^v\({probe.lower()}\)\s*=\s*({NUMBER})", stdout, re.MULTILINE)
    current = re.search(rf"^i\(vtop\)\s*=\s*({NUMBER})", stdout, re.MULTILINE)
    if code != 0 or not voltage or not current or re.search(r"^Error", log, re.MULTILINE):
        raise TapError(f"ngspice gave no operating point for {cell}:\n{log[-1500:]}")

    # A supply that delivers current reads negative in ngspice.
    drawn = -float(current.group(1))
    if drawn <= 0:
        raise TapError(f"{cell} draws {drawn:g} A from its top end, which is no load current")
    return float(voltage.group(1)), drawn


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def judge(measured, hand, high=HIGH, low=LOW, ratio_limit=RATIO_LIMIT, current_limit=CURRENT_LIMIT):
    """Ratio error in % of the span, current error in % of the hand value, and the verdict."""
    (voltage, current), (hand_voltage, hand_current) = measured, hand
    if high <= low:
        raise TapError(f"the top end at {high} V is not above the bottom end at {low} V")
    if hand_current <= 0:
        raise TapError("the hand calculation gives no current")
    ratio_error = (voltage - hand_voltage) / (high - low) * 100
    current_error = (current - hand_current) / hand_current * 100
    passed = abs(ratio_error) <= ratio_limit and abs(current_error) <= current_limit
    return ratio_error, current_error, passed

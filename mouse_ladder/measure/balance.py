# ----------------------------------------------------------------------------
# balance.py  drain capacitance balance of an extracted netlist
# ----------------------------------------------------------------------------

import re
from pathlib import Path

LIMIT = 2.0   # percent

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "": 1.0}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class BalanceError(RuntimeError):
    """A netlist that cannot be read or judged."""


def value(text):
    found = VALUE.match(text)
    if not found:
        raise BalanceError(f"{text!r} is not a capacitance")
    scale = found.group(2).lower()
    if len(scale) > 1 and scale.endswith("f"):
        scale = scale[:-1]
    if scale not in SUFFIX:
        raise BalanceError(f"{text!r} has an unknown scale")
    return float(found.group(1)) * SUFFIX[scale]


def capacitors(path, cell):
    """Capacitors of one subcircuit as (net, net, farads)."""
    path = Path(path)
    if not path.is_file():
        raise BalanceError(f"no extracted netlist at {path}")
    lines, inside, seen = [], False, False
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    found = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            seen = seen or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(fields) < 4:
                raise BalanceError(f"{path}: capacitor line {line!r} is incomplete")
            farads = value(fields[3])
            if any("=" not in extra for extra in fields[4:]):
                raise BalanceError(f"{path}: capacitor line {line!r} has a field that is not a parameter")
            if farads < 0:
                raise BalanceError(f"{path}: capacitor line {line!r} is negative")
            found.append((fields[1], fields[2], farads))
    if not seen:
        raise BalanceError(f"{path} holds no subcircuit {cell}")
    return found


def net_total(found, net):
    """Every capacitance with net on one terminal, couplings counted whole."""
    total = sum(farads for one, two, farads in found if net in (one, two) and one != two)
    if total <= 0:
        raise BalanceError(f"net {net} carries no wiring capacitance")
    return total


def imbalance(first, second):
    """Difference as a percentage of the smaller of the two."""
    return abs(first - second) / min(first, second) * 100


def judge(path, cell, nets=("D1", "D2"), limit=LIMIT):
    found = capacitors(path, cell)
    totals = [net_total(found, net) for net in nets]
    spread = imbalance(*totals)
    return totals, spread, spread <= limit

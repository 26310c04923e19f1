# ----------------------------------------------------------------------------
# threshold.py  equation (1) and the threshold-gate bench figures
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

from ..flow.spice import NUMBER
from ..measure import post

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
KIND = re.compile(r"^(inv|nor(\d)|nand(\d))(_lvt)?$")
MAX_INPUTS = 4
FORCED = 0.1   # of VDD, the most a forced output may stand off its rail


class ThresholdError(RuntimeError):
    """Bench output that cannot be read or judged."""


# ----------------------------------------------------------------------------
# Equation (1)
# ----------------------------------------------------------------------------
# M is counted as the paper counts it, from the inputs alone. The standby
# device in the series stack is on with its gate at a rail and is not
# counted, so the drop across it shows up as deviation.

def parse_kind(kind):
    """Gate kind to (family, inputs), as inv, nor2 or nand3, with or without _lvt."""
    found = KIND.fullmatch(kind)
    if not found:
        raise ThresholdError(f"{kind!r} is not a gate kind such as inv, nor2, nand3 or nand3_lvt")
    if found.group(1) == "inv":
        return "inv", 1
    family = "nor" if found.group(2) else "nand"
    inputs = int(found.group(2) or found.group(3))
    if not 1 <= inputs <= MAX_INPUTS:
        raise ThresholdError(f"{kind} has {inputs} inputs, outside 1 to {MAX_INPUTS}")
    return family, inputs


def count_m(kind):
    family, inputs = parse_kind(kind)
    if family == "nor":
        return float(inputs)
    if family == "nand":
        return 1.0 / inputs
    return 1.0


def _check(vdd, thresholds, m):
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise ThresholdError(f"supply {vdd!r} V is not a positive voltage")
    for vth in thresholds:
        if not (isinstance(vth, (int, float)) and math.isfinite(vth) and 0 < vth < vdd):
            raise ThresholdError(f"threshold {vth!r} V lies outside 0 to the {vdd} V supply")
    if not (isinstance(m, (int, float)) and math.isfinite(m) and m > 0):
        raise ThresholdError(f"M = {m!r} is not positive")


def equation_one(vdd, vth, m):
    """V_GTH = (VDD - VTH + M x VTH) / (M + 1), as the paper writes it."""
    _check(vdd, [vth], m)
    return (vdd - vth + m * vth) / (m + 1)


def two_thresholds(vdd, vtn, vtp, m):
    """The same balance with the nfet and pfet thresholds kept apart, |VTP| given."""
    _check(vdd, [vtn, vtp], m)
    return (vdd - vtp + m * vtn) / (m + 1)


def model_threshold(vtn, vtp):
    """The one VTH of equation (1), the mean of VTN and |VTP|."""
    return (vtn + abs(vtp)) / 2


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------

def read_figures(path):
    """Every 'name = number' line of a run log; a later line wins."""
    path = Path(path)
    if not path.is_file():
        raise ThresholdError(f"no bench log at {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        found = FIGURE.match(line)
        if found and re.fullmatch(NUMBER, found.group(2)):
            figures[found.group(1).lower()] = float(found.group(2))
    return figures


def _kinds(figures, suffix):
    kinds = sorted({name[:-len(suffix)] for name in figures if name.endswith(suffix)})
    if not kinds:
        raise ThresholdError(f"the log holds no figure ending in {suffix}")
    for kind in kinds:
        parse_kind(kind)
    return kinds


def _needed(figures, name):
    if name not in figures:
        raise ThresholdError(f"the log holds no figure {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise ThresholdError(f"{name} = {value} is not a number")
    return value


def gth_figures(figures, vdd):
    """Equation (1) value, deviation and the least gain over the gate kinds."""
    out, gains = {}, {}
    for kind in _kinds(figures, "_vgth"):
        measured = _needed(figures, f"{kind}_vgth")
        vtn = _needed(figures, f"{kind}_vtn")
        vtp = abs(_needed(figures, f"{kind}_vtp"))
        gain = abs(_needed(figures, f"{kind}_gain"))
        if not 0 < measured < vdd:
            raise ThresholdError(f"{kind}_vgth = {measured} V lies outside the {vdd} V supply")
        m = count_m(kind)
        predicted = equation_one(vdd, model_threshold(vtn, vtp), m)
        out[f"{kind}_eq1"] = predicted
        out[f"{kind}_dev_mv"] = (measured - predicted) * 1000
        out[f"{kind}_split"] = two_thresholds(vdd, vtn, vtp, m)
        out[f"{kind}_split_dev_mv"] = (measured - out[f"{kind}_split"]) * 1000
        gains[kind] = gain
    least = min(gains, key=lambda kind: (gains[kind], kind))
    out["gain_min"] = gains[least]
    return out, least


def standby_figures(figures, vdd):
    """The largest standby supply current over the gate kinds, each output forced to its rail."""
    currents = {}
    for kind in _kinds(figures, "_idd_na"):
        family, _ = parse_kind(kind)
        current = _needed(figures, f"{kind}_idd_na")
        if current < 0:
            raise ThresholdError(f"{kind}_idd_na = {current} nA flows back into the supply")
        # A NAND-type gate is held at VDD and a NOR-type at VSS; an inverter may be either.
        high = family == "nand" or (family == "inv" and f"{kind}_out_min" in figures)
        if high:
            level = _needed(figures, f"{kind}_out_min")
            if level < (1 - FORCED) * vdd:
                raise ThresholdError(f"{kind} output falls to {level} V in standby, not held at VDD")
        else:
            level = _needed(figures, f"{kind}_out_max")
            if level > FORCED * vdd:
                raise ThresholdError(f"{kind} output rises to {level} V in standby, not held at VSS")
        currents[kind] = current
    worst = max(currents, key=lambda kind: (currents[kind], kind))
    return {"idd_na": currents[worst]}, worst


# ----------------------------------------------------------------------------
# Bench post step
# ----------------------------------------------------------------------------

def main(argv=None):
    step = post.command(argv, "mouse_ladder.studies.threshold", ("gth", "standby"))
    if step is None:
        return 2
    try:
        log, vdd = post.run_log(ThresholdError)
        figures = read_figures(log)
        if step == "gth":
            out, worst = gth_figures(figures, vdd)
        else:
            out, worst = standby_figures(figures, vdd)
    except ThresholdError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    what = "least gain" if step == "gth" else "largest standby current"
    print(f"* {what} at {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

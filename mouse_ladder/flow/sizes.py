# ----------------------------------------------------------------------------
# sizes.py  device size checks against the kit and its models
# ----------------------------------------------------------------------------

import concurrent.futures
import json
import math
import os
import re
from pathlib import Path

from . import cpus, kit, spice

SECTIONS = ("tt", "ss", "ff", "sf", "fs")
MOS_MODELS = ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt")
MIN_W = 0.42   # um, the kit's narrowest 1.8 V diffusion
MIN_L = 0.15   # um
GRID = 0.005   # um

# Shortest drawn length by device, where it is not MIN_L
LEAST_L = {
    "pfet_01v8_lvt": 0.35,   # um, the kit's least lvt gate length
}


class SizeError(ValueError):
    """A size the kit cannot draw or its models cannot simulate."""

    def __init__(self, parameter, message):
        super().__init__(message)
        self.parameter = parameter


# ----------------------------------------------------------------------------
# Drawing limits
# ----------------------------------------------------------------------------

def _on_grid(value):
    steps = value / GRID
    return abs(steps - round(steps)) < 1e-6


def check_polarity(polarity):
    if polarity not in ("n", "p"):
        raise SizeError("polarity", f"polarity: {polarity!r} is neither 'n' nor 'p'")


def check_count(name, value, least, most=None):
    """Raise SizeError unless value is a whole number from least to most."""
    whole = isinstance(value, int) and not isinstance(value, bool)
    if whole and value >= least and (most is None or value <= most):
        return
    span = f"of at least {least}" if most is None else f"from {least} to {most}"
    raise SizeError(name, f"{name}: {value!r} is not a whole number {span}")


def check_drawable(device, w, l, names=("w", "l")):
    if device not in MOS_MODELS:
        raise SizeError("device", f"device: {device!r} is not one of {', '.join(MOS_MODELS)}")
    for name, value, least in ((names[0], w, MIN_W), (names[1], l, LEAST_L.get(device, MIN_L))):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise SizeError(name, f"{name}: {value!r} is not a length in um")
        if value < least:
            raise SizeError(name, f"{name}: {value} um is below the {least} um that the kit draws for {device}")
        if not _on_grid(value):
            raise SizeError(name, f"{name}: {value} um is off the 5 nm grid")


# ----------------------------------------------------------------------------
# Model check
# ----------------------------------------------------------------------------

def library():
    return kit.path("libs.tech/combined/sky130.lib.spice", "model library")


def cache_path():
    folder = os.environ.get("MOUSE_LADDER_CACHE")
    if folder:
        return Path(folder) / "model_check.json"
    return Path(__file__).resolve().parent.parent / "build/cache/model_check.json"


DECK = """* one-device operating point
.lib {library} {section}
XM1 d g 0 0 sky130_fd_pr__{device} W={w} L={l} nf=1
Vd d 0 {bias}
Vg g 0 {bias}
.control
op
print i(vd)
quit
.endc
.end
"""

_CURRENT = re.compile(r"^i\(vd\)\s*=\s*(\S+)", re.MULTILINE)


def simulate(device, w, l, section):
    """Drain current at |VGS| = |VDS| = 0.9 V, or None where no model takes the size."""
    bias = -0.9 if device.startswith("p") else 0.9
    deck = DECK.format(library=library(), section=section, device=device, w=w, l=l, bias=bias)
    stdout, stderr, _ = spice.run(deck, f"{device} W={w} L={l} at {section}")
    log = stdout + stderr
    found = _CURRENT.search(log)
    if "could not find a valid modelname" in log or "Fatal error" in log or not found:
        return None
    value = float(found.group(1))
    if not math.isfinite(value) or value == 0.0:
        return None
    return abs(value)


def _load(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError):
        return {}


def _usable(entry):
    if not isinstance(entry, dict) or set(entry) != set(SECTIONS):
        return False
    return all(value is None or (isinstance(value, float) and value > 0) for value in entry.values())


def model_currents(device, w, l):
    """Drain current in each model section, cached by size."""
    path = cache_path()
    cache = _load(path)
    key = f"{device} W={w:g} L={l:g}"
    if _usable(cache.get(key)):
        return cache[key]
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(SECTIONS), cpus.count())) as pool:
        currents = dict(zip(SECTIONS, pool.map(lambda section: simulate(device, w, l, section), SECTIONS)))
    cache = _load(path)
    cache[key] = currents
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_suffix(f".{os.getpid()}.tmp")
    scratch.write_text(json.dumps(cache, indent=1, sort_keys=True) + "\n")
    scratch.replace(path)
    return currents


def check_mos(device, w, l, names=("w", "l")):
    """Raise SizeError unless the kit draws the device and every model section simulates it.

    names are the generator's own parameters for w and l, used in the error.
    """
    check_drawable(device, w, l, names)
    failed = [section for section, current in model_currents(device, w, l).items() if current is None]
    if failed:
        raise SizeError(names[0], f"{names[0]}, {names[1]}: {device} W={w} L={l} um has no model that "
                                  f"simulates in section {', '.join(failed)} of the kit's library")

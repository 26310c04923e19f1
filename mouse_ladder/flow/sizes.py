# ----------------------------------------------------------------------------
# sizes.py  device size checks against the kit and its models
# ----------------------------------------------------------------------------

import concurrent.futures
import contextlib
import json
import math
import os
import re
import threading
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

_gathered = None   # sizes listed by gathering(), else None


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


BIAS = 0.9   # V, |VGS| = |VDS| of the model check


def _deck(sizes, section):
    lines = [f"* operating point of {len(sizes)} devices", f".lib {library()} {section}"]
    for index, (device, w, l) in enumerate(sizes):
        bias = -BIAS if device.startswith("p") else BIAS
        lines += [f"XM{index} d{index} g{index} 0 0 sky130_fd_pr__{device} W={w} L={l} nf=1",
                  f"Vd{index} d{index} 0 {bias}",
                  f"Vg{index} g{index} 0 {bias}"]
    lines += [".control", "op"] + [f"print i(vd{index})" for index in range(len(sizes))]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def run_sizes(sizes, section):
    """Drain current of every (device, w, l) from one run, or None unless each size gives one."""
    stdout, stderr, _ = spice.run(_deck(sizes, section), f"{len(sizes)} device sizes at {section}")
    log = stdout + stderr
    if "could not find a valid modelname" in log or "Fatal error" in log:
        return None
    found = dict(re.findall(rf"^i\(vd(\d+)\)\s*=\s*({spice.NUMBER})\s*$", log, re.MULTILINE))
    currents = [float(found[str(index)]) if str(index) in found else math.nan for index in range(len(sizes))]
    if not all(math.isfinite(current) and current != 0.0 for current in currents):
        return None
    return [abs(current) for current in currents]


def simulate(device, w, l, section):
    """Drain current at |VGS| = |VDS| = 0.9 V, or None where no model takes the size."""
    found = run_sizes([(device, w, l)], section)
    return None if found is None else found[0]


def simulate_together(sizes, section):
    """{size: current} in one run, where every size simulates, or from a run of each size alone."""
    found = run_sizes(sizes, section)
    if found is None and len(sizes) > 1:
        return {size: simulate(*size, section) for size in sizes}
    return dict(zip(sizes, found or [None]))


# ----------------------------------------------------------------------------
# Cache
# ----------------------------------------------------------------------------

def _key(device, w, l):
    return f"{device} W={w:g} L={l:g}"


def _load(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError):
        return {}


def _usable(entry):
    if not isinstance(entry, dict) or set(entry) != set(SECTIONS):
        return False
    return all(value is None or (isinstance(value, float) and value > 0) for value in entry.values())


def _store(entries):
    path = cache_path()
    cache = _load(path)
    cache.update(entries)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
    scratch.write_text(json.dumps(cache, indent=1, sort_keys=True) + "\n")
    scratch.replace(path)


def _simulate_and_store(sizes):
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(SECTIONS), cpus.count())) as pool:
        found = dict(zip(SECTIONS, pool.map(lambda section: simulate_together(sizes, section), SECTIONS)))
    entries = {_key(*size): {section: found[section][size] for section in SECTIONS} for size in sizes}
    _store(entries)
    return entries


def model_currents(device, w, l):
    """Drain current in each model section, cached by size."""
    key = _key(device, w, l)
    cached = _load(cache_path()).get(key)
    if _usable(cached):
        return cached
    return _simulate_and_store([(device, w, l)])[key]


def prefetch(requests):
    """Cache every (device, w, l) of requests with one run a model section where all simulate."""
    cache = _load(cache_path())
    pending = sorted({size for size in requests if not _usable(cache.get(_key(*size)))})
    if pending:
        _simulate_and_store(pending)
    return len(pending)


@contextlib.contextmanager
def gathering():
    """Sizes that check_mos is asked for inside the block, listed instead of simulated.

    Inside an outer block the sizes join the outer list, which is restored on leaving.
    """
    global _gathered
    outer = _gathered
    _gathered = [] if outer is None else outer
    try:
        yield _gathered
    finally:
        _gathered = outer


def check_mos(device, w, l, names=("w", "l")):
    """Raise SizeError unless the kit draws the device and every model section simulates it.

    names are the generator's own parameters for w and l, used in the error.
    """
    check_drawable(device, w, l, names)
    if _gathered is not None:
        _gathered.append((device, w, l))
        return
    failed = [section for section, current in model_currents(device, w, l).items() if current is None]
    if failed:
        raise SizeError(names[0], f"{names[0]}, {names[1]}: {device} W={w} L={l} um has no model that "
                                  f"simulates in section {', '.join(failed)} of the kit's library")

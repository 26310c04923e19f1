# ----------------------------------------------------------------------------
# instances.py  converter cells signed off in adc5
# ----------------------------------------------------------------------------

import dataclasses

from ..flow import sizes
from ..flow.sizes import SizeError
from ..studies import study
from . import ctlgate, dtcomp, tgcomp

GENERATORS = {
    "dtcomp":  dtcomp,
    "tgcomp":  tgcomp,
    "ctlgate": ctlgate,
}

CONTROL = "ctlgate"
SEAM    = "tgcomp_21"

# ----------------------------------------------------------------------------
# Gate bank from the size table
# ----------------------------------------------------------------------------
# The table's last driver stage is shared out between LOWER and UPPER, each
# drawn as two equal halves, and each half folded so that it stands within
# the column pitch. LOWER gets the whole stage. UPPER drives the eleven
# NAND-type gates, whose standby devices hold under half the gate area of
# the ten below, and gets half of it.

def _part(inverter, fraction):
    return {**inverter, "wn": inverter["wn"] * fraction, "wp": inverter["wp"] * fraction}


def bank(path=study.TABLE):
    """{cell: (generator, Params)} of the 21 gate cells, the replica and CTL."""
    boosters, driver = study.load_stages(path)
    return cells([(name, sizing) for name, _, sizing in study.load_table(path)], boosters, driver)


def cells(sizings, boosters, driver):
    """{cell: (generator, Params)} from (name, Sizing) pairs, each gate's booster chain and CTL's driver."""
    found = {}
    for name, sizing in sizings:
        gate = dataclasses.replace(study.params(sizing), folded=True, clamp=False)
        if name == CONTROL:
            if len(boosters[name]) != 1:
                raise study.StudyError(f"{name} gives {len(boosters[name])} booster stages, not the one before "
                                       "its standby driver")
            lower = tgcomp.stage(_part(driver[-1], 1 / 2), "high")
            upper = tgcomp.stage(_part(driver[-1], 1 / 4), "low", "nor")
            found[name] = ("ctlgate", ctlgate.Params(gate, tgcomp.stage(boosters[name][0], "high"),
                                                     tgcomp.stage(driver[0], "low"),
                                                     dataclasses.replace(lower, folded=True),
                                                     dataclasses.replace(upper, folded=True)))
        else:
            try:
                found[name] = ("tgcomp", tgcomp.Params(gate, tgcomp.chain(boosters[name], gate.kind)))
            except SizeError as error:
                raise study.StudyError(f"{name}: {error}") from None
    if SEAM in found:
        generator, seam = found[SEAM]
        found["replica"] = (generator, dataclasses.replace(seam, input="B"))
    return pitched(found)


def pitched(found):
    """The cells with the height of the tallest, so that they stack by abutment in one column."""
    modules = {"tgcomp": tgcomp, "ctlgate": ctlgate}

    # Heights are read with the model checks listed, not run, since the build checks every size at once;
    # run here they would simulate each size alone on every import of the instance table.
    with sizes.gathering():
        pitch = max(modules[generator].height(params) for generator, params in found.values())
    return {cell: (generator, dataclasses.replace(params, pitch=pitch)) for cell, (generator, params) in found.items()}


INSTANCES = {
    "dtcomp": ("dtcomp", dtcomp.Params()),
    **bank(),
}

# ----------------------------------------------------------------------------
# instances.py  converter cells signed off in adc5
# ----------------------------------------------------------------------------

import dataclasses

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
# drawn as two equal halves. LOWER gets the whole stage. UPPER drives the
# eleven NAND-type gates, whose standby devices hold under half the gate
# area of the ten below, and gets half of it.

def _part(inverter, fraction):
    return {**inverter, "wn": inverter["wn"] * fraction, "wp": inverter["wp"] * fraction}


def bank(path=study.TABLE):
    """{cell: (generator, Params)} of the 21 gate cells, the replica and CTL."""
    boosters, driver = study.load_stages(path)
    found = {}
    for name, _, sizing in study.load_table(path):
        gate = study.params(sizing)
        rests = "high" if sizing.family == "nor" else "low"
        booster = tgcomp.stage(boosters[name], "high" if name == CONTROL else rests)
        if name == CONTROL:
            found[name] = ("ctlgate", ctlgate.Params(gate, booster, tgcomp.stage(driver[0], "low"),
                                                     tgcomp.stage(_part(driver[-1], 1 / 2), "high", "nor"),
                                                     tgcomp.stage(_part(driver[-1], 1 / 4), "low", "nor")))
        else:
            found[name] = ("tgcomp", tgcomp.Params(gate, booster))
    generator, seam = found[SEAM]
    found["replica"] = (generator, dataclasses.replace(seam, input="B"))
    return found


INSTANCES = {
    "dtcomp": ("dtcomp", dtcomp.Params()),
    **bank(),
}

# ----------------------------------------------------------------------------
# instances.py  converter cells signed off in adc5
# ----------------------------------------------------------------------------

from . import dtcomp

GENERATORS = {
    "dtcomp": dtcomp,
}

INSTANCES = {
    "dtcomp": ("dtcomp", dtcomp.Params()),
}

# ----------------------------------------------------------------------------
# kit.py  files of the sky130A kit under PDK_ROOT
# ----------------------------------------------------------------------------

import os
from pathlib import Path

KIT = "sky130A"


def path(relative, what):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError(f"PDK_ROOT is not set, so the kit's {what} cannot be found")
    found = Path(root) / KIT / relative
    if not found.exists():
        raise RuntimeError(f"no {what} at {found}")
    return found

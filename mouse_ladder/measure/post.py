# ----------------------------------------------------------------------------
# post.py  run folder and supply of a bench post step
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path


def run_log(error):
    """The run's log and supply voltage from the variables that signoff sets, or error."""
    folder = os.environ.get("SIGNOFF_DIR")
    supply = os.environ.get("SIGNOFF_VDD")
    if not folder or not supply:
        raise error("SIGNOFF_DIR and SIGNOFF_VDD must be set by the bench run")
    try:
        vdd = float(supply)
    except ValueError:
        raise error(f"SIGNOFF_VDD = {supply!r} is not a voltage") from None
    return Path(folder) / "run.log", vdd


def command(argv, program, choices):
    """The one word that names a post step's figures, or None once its usage is printed."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in choices:
        print(f"usage: python -m {program} {'|'.join(choices)}", file=sys.stderr)
        return None
    return argv[0]

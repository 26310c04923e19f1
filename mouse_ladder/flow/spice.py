# ----------------------------------------------------------------------------
# spice.py  one batch ngspice run on one thread
# ----------------------------------------------------------------------------

import os
import subprocess
import tempfile
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"   # a value as ngspice prints it


def run(deck, limit, what, error=RuntimeError):
    """Standard output, standard error and exit code of one batch run of a deck.

    A missing simulator or a run past limit seconds raises error, naming what
    was being run.
    """
    with tempfile.TemporaryDirectory(prefix="ngspice-") as work:
        path = Path(work) / "deck.cir"
        path.write_text(deck)
        try:
            done = subprocess.run(["ngspice", "-b", str(path)], cwd=work, capture_output=True, text=True,
                                  timeout=limit, stdin=subprocess.DEVNULL,
                                  env=dict(os.environ, OMP_NUM_THREADS="1"))
        except FileNotFoundError:
            raise error(f"ngspice is not on PATH, so {what} cannot be simulated") from None
        except subprocess.TimeoutExpired:
            raise error(f"ngspice ran past {limit} s on {what}") from None
    return done.stdout, done.stderr, done.returncode

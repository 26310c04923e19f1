# ----------------------------------------------------------------------------
# spice.py  one batch ngspice run on one thread
# ----------------------------------------------------------------------------

import os
import subprocess
import tempfile
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"   # a value as ngspice prints it


def run(deck, limit, what, error=RuntimeError, folder=None):
    """Standard output, standard error and exit code of one batch run of a deck.

    A missing simulator or a run past limit seconds raises error, naming what
    was being run. With folder, the run takes place there and its files stay.
    """
    if folder is not None:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        return _run_in(deck, limit, what, error, folder, "run.sp")
    with tempfile.TemporaryDirectory(prefix="ngspice-") as work:
        return _run_in(deck, limit, what, error, Path(work), "deck.cir")


def _run_in(deck, limit, what, error, folder, name):
    (folder / name).write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                              timeout=limit, stdin=subprocess.DEVNULL,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise error(f"ngspice is not on PATH, so {what} cannot be simulated") from None
    except subprocess.TimeoutExpired:
        raise error(f"ngspice ran past {limit} s on {what}") from None
    return done.stdout, done.stderr, done.returncode

# ----------------------------------------------------------------------------
# spice.py  one batch ngspice run on one thread
# ----------------------------------------------------------------------------

import subprocess
import tempfile
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"   # a value as ngspice prints it
SPICEINIT = "set num_threads=1\n"


def run(deck, what, error=RuntimeError, folder=None):
    """Standard output, standard error and exit code of one batch run of a deck.

    A missing simulator raises error, naming what was being run. With folder,
    the run takes place there and its files stay.
    """
    if folder is not None:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        return _run_in(deck, what, error, folder, "run.sp")
    with tempfile.TemporaryDirectory(prefix="ngspice-") as work:
        return _run_in(deck, what, error, Path(work), "deck.cir")


def output(deck, what, error=RuntimeError, folder=None):
    """Standard output of one batch run; a run that ngspice fails raises error with the run's tail."""
    stdout, stderr, code = run(deck, what, error, folder)
    if code != 0:
        raise error(f"ngspice failed on {what}:\n{(stdout + stderr)[-1500:]}")
    return stdout


def _run_in(deck, what, error, folder, name):
    (folder / name).write_text(deck)

    # ngspice starts two OpenMP threads unless num_threads says otherwise, and
    # OMP_NUM_THREADS does not override it. On two cores, two such runs at
    # once took the latch time-constant test from 59 s to 769 s.
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise error(f"ngspice is not on PATH, so {what} cannot be simulated") from None
    return done.stdout, done.stderr, done.returncode

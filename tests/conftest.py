# ----------------------------------------------------------------------------
# conftest.py  shared fixtures for the generator tests
# ----------------------------------------------------------------------------

import concurrent.futures
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every instance drawn and netlisted once into a scratch build folder."""
    from mouse_ladder.__main__ import build_one
    from mouse_ladder.flow import cpus
    from mouse_ladder.primitives.instances import INSTANCES

    folder = tmp_path_factory.mktemp("build")
    with concurrent.futures.ThreadPoolExecutor(max_workers=cpus.count()) as pool:
        list(pool.map(lambda cell: build_one(cell, folder), INSTANCES))
    return folder


def extract(cell):
    """Extracted netlist of one instance, as signoff writes it into the project's build."""
    run = subprocess.run(["signoff", "extract", "signoff/prims.toml", cell], cwd=ROOT,
                         capture_output=True, text=True)
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert run.returncode == 0 and path.exists(), run.stdout + run.stderr
    return path

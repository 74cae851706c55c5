import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def synthetic_raw(tmp_path_factory):
    """The synthetic deck of tests/cases, run once through ngspice into a binary raw file."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    out = tmp_path_factory.mktemp("raw") / "synthetic.raw"
    deck = ROOT / "tests" / "cases" / "synthetic.spice"
    run = subprocess.run(["ngspice", "-b", "-D", f"outfile={out}", str(deck)],
                         capture_output=True, text=True, timeout=120)
    if run.returncode != 0 or not out.is_file():
        pytest.fail(f"ngspice did not write {out}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return out

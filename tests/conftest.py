import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def ngspice_raw(deck, raw):
    """Run a synthetic deck that writes $outfile; no ngspice, a failed run or no raw file fails."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    run = subprocess.run(["ngspice", "-b", "-D", f"outfile={raw}", str(deck)],
                         capture_output=True, text=True, timeout=120, cwd=Path(raw).parent)
    if run.returncode != 0 or not Path(raw).is_file():
        pytest.fail(f"ngspice did not write {raw}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return raw


@pytest.fixture(scope="session")
def synthetic_raw(tmp_path_factory):
    """The synthetic deck of tests/cases, run once through ngspice into a binary raw file."""
    out = tmp_path_factory.mktemp("raw") / "synthetic.raw"
    return ngspice_raw(ROOT / "tests" / "cases" / "synthetic.spice", out)

"""The hyst deck's own measurement, run on synthetic VSC and DUMP waveforms with known trips."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "hyst.spice"

# VSC as the hyst deck drives it: up from 2.55 V through VH at 10 mV/us, down from 2.65 V
# through VL at 50 mV/us
UP_START, UP_FROM, UP_SLOPE = 15e-6, 2.55, 0.01e6
DOWN_START, DOWN_SLOPE = 27e-6, 0.05e6


def measurement():
    """The deck's .control block, which holds every measurement of the bench."""
    text = DECK.read_text()
    found = re.search(r"^\.control\n(.*?)^\.endc", text, re.S | re.M)
    if not found:
        pytest.fail("hyst deck has no .control block")
    return found.group(1)


def vsc_source():
    """The deck's VSC source and its series resistor, taken as they are."""
    lines = [line for line in DECK.read_text().splitlines()
             if line.startswith(("VSCS ", "RSC "))]
    assert len(lines) == 2, "hyst deck's VSC source changed its form"
    return "\n".join(lines)


def tran_line():
    """The deck's own .tran line, so the synthetic run samples as the bench does."""
    lines = [line for line in DECK.read_text().splitlines() if line.startswith(".tran ")]
    assert len(lines) == 1, "hyst deck has no single .tran line"
    return lines[0]


def run_synthetic(tmp_path, vh_trip, vl_trip):
    """DUMP rises where VSC passes vh_trip and falls where it passes vl_trip."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    rise = UP_START + (vh_trip - UP_FROM) / UP_SLOPE
    fall = DOWN_START + (2.65 - vl_trip) / DOWN_SLOPE
    deck = tmp_path / "hyst_synthetic.spice"
    deck.write_text(f"""* hyst measurement on synthetic waveforms
{vsc_source()}
VDD vdd 0 1.2
Vdump dump 0 pwl(0 0 {rise:.9g} 0 {rise + 1e-9:.9g} 1.2 {fall:.9g} 1.2 {fall + 1e-9:.9g} 0)
.subckt settled ground
Vnb nb ground 0.7
Vr r ground 0
.ends
X2 0 settled
{tran_line()}
.control
{measurement()}
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         timeout=120, cwd=tmp_path)
    if run.returncode != 0:
        pytest.fail(f"ngspice failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    values = dict(re.findall(r"^(\w+) = (\S+)", run.stdout, re.M))
    return {name: float(value) for name, value in values.items()}


@pytest.mark.parametrize("vh_trip, vl_trip, vh_err, vl_err", [
    (2.612, 2.389, 12.0, 11.0),
    (2.588, 2.415, 12.0, 15.0),
    (2.605, 2.425, 5.0, 25.0),
])
def test_threshold_errors_of_both_signs(tmp_path, vh_trip, vl_trip, vh_err, vl_err):
    found = run_synthetic(tmp_path, vh_trip, vl_trip)
    assert found["vh_err_mv"] == pytest.approx(vh_err, abs=0.2)
    assert found["vl_err_mv"] == pytest.approx(vl_err, abs=0.2)
    assert found["wake_glitches"] == 0


def test_trip_moved_by_twice_reads_twice(tmp_path):
    near = run_synthetic(tmp_path, 2.61, 2.39)
    far = run_synthetic(tmp_path, 2.62, 2.38)
    assert far["vh_err_mv"] == pytest.approx(2 * near["vh_err_mv"], rel=0.05)
    assert far["vl_err_mv"] == pytest.approx(2 * near["vl_err_mv"], rel=0.05)

"""The startup deck's own measurement, run on synthetic load currents with known answers."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "startup.spice"

BOLTZMANN, CHARGE = 1.380649e-23, 1.602176634e-19
R_TEST = 1e6
EDGE = 10e-9


def deck_lines(*names):
    """Lines of the deck that start with the given element names, taken as they are."""
    lines = [line for line in DECK.read_text().splitlines()
             if line.split(" ", 1)[0] in names]
    assert len(lines) == len(names), f"startup deck lost one of {names}"
    return "\n".join(lines)


def measurement():
    found = re.search(r"^\.control\n(.*?)^\.endc", DECK.read_text(), re.S | re.M)
    if not found:
        pytest.fail("startup deck has no .control block")
    return found.group(1)


def floor_a(temp, resistance=R_TEST):
    return math.log(8) * BOLTZMANN * (temp + 273.15) / CHARGE / resistance


def current(steps):
    """A pwl current that starts at 0 and steps to each (time, value) with a 10 ns edge."""
    points = [(0.0, 0.0)]
    for time, value in steps:
        points += [(time, points[-1][1]), (time + EDGE, value)]
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def run_startup(tmp_path, osc, comp, temp=27, replace=None):
    """Run the measurement with the two load currents given as lists of steps."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    sources = deck_lines("VLOSC", "VLCOMP", "BFLOOR", "VFLOOR", ".tran")
    for name, line in (replace or {}).items():
        sources = re.sub(rf"^{name} .*$", line, sources, flags=re.M)
    deck = tmp_path / "startup_synthetic.spice"
    deck.write_text(f"""* startup measurement on synthetic currents
.temp {temp}
VDD vdd 0 1.2
VPD pd 0 0
IOSC 0 losc {current(osc)}
ICOMP 0 lcomp {current(comp)}
RBOSC ibosc 0 1
RBCOMP ibcomp 0 1
RFLOOR floor_ref 0 {R_TEST:g}
{sources}
.control
{measurement()}
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         timeout=120, cwd=tmp_path)
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)", run.stdout, re.M):
        found.setdefault(name, []).append(float(value))
    return run, found


def figures(tmp_path, osc, comp, **options):
    run, found = run_startup(tmp_path, osc, comp, **options)
    if run.returncode != 0 or "t_start_us" not in found:
        pytest.fail(f"ngspice failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return found


# a bias that follows VDD, is cut at the PD edge and overshoots on release
GOOD_OSC = [(20e-6, 60e-9), (80e-6, 100e-9), (150e-6, 0.5e-9), (200e-6, 250e-9),
            (201.2e-6, 100e-9)]
GOOD_COMP = [(20e-6, 70e-9), (80e-6, 120e-9), (150e-6, 0.5e-9), (200e-6, 300e-9),
             (200.8e-6, 120e-9)]


def test_good_start(tmp_path):
    found = figures(tmp_path, GOOD_OSC, GOOD_COMP)
    ramp, release = found["t_start_us"]
    assert ramp == 0
    assert release == pytest.approx(1.2, abs=0.05)
    assert found["iosc_ramp_na"] == pytest.approx([100], rel=1e-3)
    assert found["icomp_ramp_na"] == pytest.approx([120], rel=1e-3)
    assert found["iosc_release_na"] == pytest.approx([100], rel=1e-3)
    assert found["icomp_release_na"] == pytest.approx([120], rel=1e-3)


def test_floor_follows_temperature_and_resistor(tmp_path):
    warm = figures(tmp_path, GOOD_OSC, GOOD_COMP, temp=27)
    cold = figures(tmp_path, GOOD_OSC, GOOD_COMP, temp=-20)
    assert warm["i_floor_na"] == pytest.approx([floor_a(27) * 1e9], rel=1e-3)
    assert cold["i_floor_na"] == pytest.approx([floor_a(-20) * 1e9], rel=1e-3)


@pytest.mark.parametrize("dead", ["osc", "comp", "both"])
def test_dead_bias_never_starts(tmp_path, dead):
    # settled, but at 0.61 nA, as with the core held off at tt
    held = [(1e-6, 0.61e-9)]
    osc = held if dead in ("osc", "both") else GOOD_OSC
    comp = held if dead in ("comp", "both") else GOOD_COMP
    found = figures(tmp_path, osc, comp)
    ramp, release = found["t_start_us"]
    assert ramp >= 58.9
    assert release >= 39.9


def test_slow_start_at_30_us(tmp_path):
    slow = [(120e-6, 100e-9), (150e-6, 0.0), (230e-6, 100e-9)]
    found = figures(tmp_path, slow, GOOD_COMP)
    assert found["t_start_us"] == pytest.approx([30, 30], abs=0.05)


@pytest.mark.parametrize("level, started", [(0.8, False), (1.2, True)])
def test_settled_near_the_floor(tmp_path, level, started):
    # the floor at 27 C and 1 MOhm is 53.8 nA; both currents settle at level times that
    steady = [(20e-6, level * floor_a(27)), (150e-6, 0.0), (201e-6, level * floor_a(27))]
    ramp, release = figures(tmp_path, steady, steady)["t_start_us"]
    if started:
        assert (ramp, release) == pytest.approx((0, 1.0), abs=0.05)
    else:
        assert ramp >= 58.9 and release >= 39.9


@pytest.mark.parametrize("wrong", ["osc", "comp"])
def test_current_of_the_wrong_sign_never_starts(tmp_path, wrong):
    osc, comp = GOOD_OSC, GOOD_COMP
    if wrong == "osc":
        osc = [(time, -value) for time, value in osc]
    else:
        comp = [(time, -value) for time, value in comp]
    ramp, release = figures(tmp_path, osc, comp)["t_start_us"]
    assert ramp >= 58.9 and release >= 39.9


@pytest.mark.parametrize("late", ["osc", "comp"])
def test_later_current_sets_the_time(tmp_path, late):
    # both sit above their final values, one until 15 us after the ramp and 10 us after the
    # release, the other for 2 us
    slow = [(20e-6, 150e-9), (105e-6, 100e-9), (150e-6, 0.0), (200e-6, 250e-9),
            (210e-6, 100e-9)]
    fast = [(20e-6, 180e-9), (92e-6, 120e-9), (150e-6, 0.0), (200e-6, 300e-9),
            (202e-6, 120e-9)]
    osc, comp = (slow, fast) if late == "osc" else (fast, slow)
    found = figures(tmp_path, osc, comp)
    assert found["t_start_us"] == pytest.approx([15, 10], abs=0.05)


def test_missing_load_current_fails(tmp_path):
    # the load's 0 V source becomes a resistor, so its current trace is gone
    run, found = run_startup(tmp_path, GOOD_OSC, GOOD_COMP,
                             replace={"VLCOMP": "RLCOMP lcomp ibcomp 1"})
    assert "t_start_us" not in found
    assert "icomp_release_na" not in found
    assert "Error" in run.stdout + run.stderr


def test_floor_resistor_is_a_copy_of_r1():
    schematic = (ROOT / "xschem" / "ag_bias.sch").read_text()
    r1 = re.search(r"\{name=R1 ([^}]*)\}", schematic)
    assert r1, "ag_bias has no R1"
    r1_sizes = dict(re.findall(r"(\w+)=(\S+)", r1.group(1)))
    copy = deck_lines("XRFLOOR").split()
    assert copy[4] == r1_sizes["model"] == "rppd"
    copy_sizes = dict(item.split("=") for item in copy[5:])
    for key in ("w", "l", "b", "m"):
        assert float(copy_sizes[key]) == float(r1_sizes[key]), key

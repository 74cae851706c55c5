"""Control power from a synthetic ctrl raw file with known supply powers."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ngspice_raw

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "ctrl_synthetic.spice"
POST = ROOT / "benches" / "ctrl_post.py"


def write_line(text):
    found = re.search(r"^write \S+ (.*)$", text, re.M)
    assert found, "no write line"
    return found.group(1).split()


def make_raw(folder, edits=()):
    """Run the synthetic case, with (old, new) text edits, into folder/ctrl.raw."""
    text = CASE.read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    deck = folder / "ctrl_synthetic.spice"
    deck.write_text(text)
    return ngspice_raw(deck, folder / "ctrl.raw")


def post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                          timeout=120, cwd=ROOT, env=env)


def figures(folder):
    run = post(folder)
    assert run.returncode == 0, run.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M)}


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ctrl")
    make_raw(folder)
    return folder


def test_case_writes_what_the_deck_writes():
    deck = (ROOT / "benches" / "ctrl.spice").read_text()
    assert write_line(CASE.read_text()) == write_line(deck)
    assert re.search(r"^write ctrl\.raw ", deck, re.M)


def test_known_powers(synthetic):
    found = figures(synthetic)
    assert found["p_vdd_uw"] == pytest.approx(1.2, rel=1e-3)
    assert found["p_vsc_uw"] == pytest.approx(0.32, rel=1e-3)
    assert found["p_vh_uw"] == pytest.approx(0.26, rel=1e-3)
    assert found["p_vl_uw"] == pytest.approx(-0.24, rel=1e-3)
    assert found["window_periods"] == 16
    assert found["window_us"] == pytest.approx(16, rel=1e-4)
    assert found["f_clk_mhz"] == pytest.approx(1.0, rel=1e-4)
    assert found["settle_drift_pct"] == pytest.approx(0, abs=0.05)
    assert found["dump_max_v"] == pytest.approx(0, abs=1e-6)


def test_sinking_vl_is_no_credit(synthetic):
    # 1.2 + 0.32 + 0.26 uW; a credit for VL's 0.24 uW would read 1.54
    assert figures(synthetic)["p_ctrl_uw"] == pytest.approx(1.78, rel=1e-3)


def test_sourcing_vl_counts(tmp_path):
    make_raw(tmp_path, [("Ivl 0 vlsrc 0.1u", "Ivl vlsrc 0 0.1u")])
    found = figures(tmp_path)
    assert found["p_vl_uw"] == pytest.approx(0.24, rel=1e-3)
    assert found["p_ctrl_uw"] == pytest.approx(2.02, rel=1e-3)


def test_sinking_vdd_is_no_credit(tmp_path):
    # VDD takes back 0.48 uW and VL sources 0.24 uW: only VSC, VH and VL count
    make_raw(tmp_path, [("Idd vdd 0 pulse(0 4u", "Idd vdd 0 pulse(-0.4u -0.4u"),
                        ("Ivl 0 vlsrc 0.1u", "Ivl vlsrc 0 0.1u")])
    found = figures(tmp_path)
    assert found["p_vdd_uw"] == pytest.approx(-0.48, rel=1e-3)
    assert found["p_ctrl_uw"] == pytest.approx(0.32 + 0.26 + 0.24, rel=1e-3)


def test_window_skips_the_wake_and_spans_whole_periods(tmp_path):
    # a 2 MHz CLK puts 16 periods in 8 us; the 20 uA wake current ends before 8 us
    make_raw(tmp_path, [("Vck ck 0 pulse(0 1.2 0.2u 1n 1n 249n 1u)",
                         "Vck ck 0 pulse(0 1.2 0.2u 1n 1n 249n 0.5u)"),
                        ("Idd vdd 0 pulse(0 4u 0.2u 1n 1n 249n 1u)",
                         "Idd vdd 0 pulse(0 4u 0.2u 1n 1n 124n 0.5u)")])
    found = figures(tmp_path)
    assert found["window_us"] == pytest.approx(8, rel=1e-4)
    assert found["f_clk_mhz"] == pytest.approx(2.0, rel=1e-4)
    assert found["p_vdd_uw"] == pytest.approx(1.2, rel=1e-3)


def test_drift_between_halves(tmp_path):
    # VSC takes 0.5 uA more from 16.2 us on, the second half of the window
    make_raw(tmp_path, [("Isc vsc 0 0.128u", "Isc vsc 0 pwl(0 0.128u 16.2u 0.128u 16.201u 0.628u)")])
    found = figures(tmp_path)
    assert found["p_vsc_uw"] == pytest.approx(0.32 + 0.625, rel=1e-3)
    assert found["settle_drift_pct"] == pytest.approx(100 * 1.25 / (1.78 + 0.625), rel=1e-2)


def test_record_too_short_fails(tmp_path):
    make_raw(tmp_path, [(".tran 2n 30u 0 5n", ".tran 2n 20u 0 5n")])
    run = post(tmp_path)
    assert run.returncode != 0
    assert "CLK rising edges" in run.stderr


def test_clk_that_never_runs_fails(tmp_path):
    make_raw(tmp_path, [("Vck ck 0 pulse(0 1.2 0.2u 1n 1n 249n 1u)", "Vck ck 0 0")])
    assert post(tmp_path).returncode != 0


def test_missing_trace_fails(tmp_path):
    make_raw(tmp_path, [(" i(vvl)\n", "\n")])
    run = post(tmp_path)
    assert run.returncode != 0
    assert "no trace i(vvl)" in run.stderr


def test_truncated_raw_fails(synthetic, tmp_path):
    data = (synthetic / "ctrl.raw").read_bytes()
    (tmp_path / "ctrl.raw").write_bytes(data[: len(data) * 2 // 3])
    assert post(tmp_path).returncode != 0


def test_missing_raw_fails(tmp_path):
    run = post(tmp_path)
    assert run.returncode != 0
    assert "no raw file" in run.stderr

"""The main and step benches' post scripts on synthetic raw files with known answers."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ngspice_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_post(tmp_path, bench, cut=None, drop=None, **params):
    """Run BENCH_synthetic.spice with some .param values replaced, then BENCH_post.py on it.

    Returns (exit code, {name: value}, stderr).
    """
    text = (CASES / f"{bench}_synthetic.spice").read_text()
    for name, value in params.items():
        text, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", text,
                              flags=re.M)
        assert count == 1, f"synthetic deck has no .param {name}"
    if drop:
        assert f" {drop}" in text
        text = text.replace(f" {drop}", "")
    deck = tmp_path / f"{bench}_synthetic.spice"
    deck.write_text(text)
    raw = ngspice_raw(deck, tmp_path / f"{bench}.raw")
    if cut:
        data = raw.read_bytes()
        raw.write_bytes(data[: int(len(data) * cut)])
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2", SIGNOFF_CORNER="tt")
    post = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}_post.py")],
                          capture_output=True, text=True, timeout=120, cwd=ROOT, env=env)
    figures = dict((name, float(value))
                   for name, value in re.findall(r"^(\w+) = (\S+)$", post.stdout, re.M))
    return post.returncode, figures, post.stderr


def figures_of(tmp_path, bench, **kwargs):
    code, figures, stderr = run_post(tmp_path, bench, **kwargs)
    assert code == 0, stderr
    return figures


def failure_of(tmp_path, bench, **kwargs):
    code, _, stderr = run_post(tmp_path, bench, **kwargs)
    assert code != 0
    return stderr


# main: known answers

def test_main_held_search(tmp_path):
    found = figures_of(tmp_path, "main")
    assert found["dumps"] == 2
    assert found["t_r_us"] == pytest.approx(70.0, abs=0.01)
    # 100 uA at 2.5 V for 4.001 us of every 70 us
    assert found["p_load_uw"] == pytest.approx(14.289, abs=0.005)
    assert found["vpv_end_v"] == pytest.approx(1.84, abs=1e-4)
    assert found["vsc_max_v"] == pytest.approx(2.605, abs=1e-4)
    assert found["busy_high"] == 1
    assert found["code_c"] == 0
    assert found["code_f"] == 0
    assert found["code_max_v"] == pytest.approx(0.0, abs=1e-4)
    assert (tmp_path / "main.png").stat().st_size > 0


def test_main_busy_drop_is_read(tmp_path):
    found = figures_of(tmp_path, "main", tdrop="40u")
    assert found["busy_high"] == 0


def test_main_busy_low_before_reset_release_does_not_count(tmp_path):
    # BUSY rises at 0.5 us, inside the reset, and the release comes at 0.7 us
    found = figures_of(tmp_path, "main", tbusy="0.5u")
    assert found["busy_high"] == 1


def test_main_busy_rising_after_release_is_read(tmp_path):
    found = figures_of(tmp_path, "main", tbusy="1u")
    assert found["busy_high"] == 0


def test_main_code_step_is_read(tmp_path):
    found = figures_of(tmp_path, "main", ccode=3, fcode=5)
    assert found["code_c"] == 3
    assert found["code_f"] == 5
    assert found["code_max_v"] == pytest.approx(1.2, abs=1e-4)


def test_main_code_line_level_is_read(tmp_path):
    # a line left half-way reads 0 in code_c, so its level is printed too
    found = figures_of(tmp_path, "main", clevel=0.55)
    assert found["code_c"] == 0
    assert found["code_max_v"] == pytest.approx(0.55, abs=1e-4)


# main: cases that must fail

def test_main_reset_never_released_fails(tmp_path):
    assert "never released" in failure_of(tmp_path, "main", trst="1")


def test_main_truncated_raw_fails(tmp_path):
    error = failure_of(tmp_path, "main", cut=0.6)
    assert "truncated" in error or "unreadable" in error


def test_main_missing_code_line_fails(tmp_path):
    assert "no trace" in failure_of(tmp_path, "main", drop="v(xdut.c3)")


# step: known answers

def test_step_edges_inside_ph2(tmp_path):
    found = figures_of(tmp_path, "step")
    assert found["code_edges"] == 4
    assert found["code_edges_outside_ph2"] == 0
    assert found["step_end_us"] == pytest.approx(20.0, abs=1e-3)


def test_step_edges_outside_ph2_are_counted(tmp_path):
    # ph2 is low from 15 to 17 us
    found = figures_of(tmp_path, "step", tfall="16u")
    assert found["code_edges_outside_ph2"] == 2


def test_step_edges_before_the_settled_code_do_not_count(tmp_path):
    # the code is taken at 3.5 us, before the run's settled time, and low ph2 there is no fault
    found = figures_of(tmp_path, "step", trise="3.5u")
    assert found["code_edges"] == 2


# step: cases that must fail

def test_step_code_that_never_changes_fails(tmp_path):
    assert "never changed" in failure_of(tmp_path, "step", trise="30u", tfall="31u")


def test_step_code_that_does_not_follow_the_step_fails(tmp_path):
    assert "after the step" in failure_of(tmp_path, "step", tfall="30u")


def test_step_truncated_raw_fails(tmp_path):
    error = failure_of(tmp_path, "step", cut=0.5)
    assert "truncated" in error or "unreadable" in error


def test_step_garbled_raw_fails(tmp_path):
    # a raw file whose data is noise after its header
    code, _, _ = run_post(tmp_path, "step")
    assert code == 0
    raw = tmp_path / "step.raw"
    data = raw.read_bytes()
    start = data.index(b"Binary:") + 8
    raw.write_bytes(data[:start] + bytes((7 * i) % 251 for i in range(len(data) - start))[:100])
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "step_post.py")],
                          capture_output=True, text=True, timeout=60, cwd=ROOT, env=env)
    assert post.returncode != 0

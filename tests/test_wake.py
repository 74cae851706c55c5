"""The wake bench's measurement on synthetic raw files with known ready times and edges."""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import ngspice_raw

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "wake_post.py"
DECK = ROOT / "tests" / "cases" / "wake_synthetic.spice"

# known answers of the synthetic deck as it stands: releases at 1.0005 and 45.5005 us (the
# PD midpoints), ph1 edges at 1.2725 us + 2k us, every line ready by 6 and 50.5 us
T_WAKE_A = 6.272
T_WAKE_B = 5.772


def run_post(tmp_path, drop=None, cut=None, temp=27, **params):
    """Run the synthetic deck with some .param values replaced, then the post script on it.

    Returns (exit code, {name: [values]}, stderr).
    """
    text = DECK.read_text()
    for name, value in params.items():
        text, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", text,
                              flags=re.M)
        assert count == 1, f"synthetic deck has no .param {name}"
    if drop:
        assert drop in text
        text = text.replace(f" {drop}", "")
    deck = tmp_path / "wake_synthetic.spice"
    deck.write_text(text)
    raw = ngspice_raw(deck, tmp_path / "wake.raw")
    if cut:
        data = raw.read_bytes()
        raw.write_bytes(data[: int(len(data) * cut)])
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2",
               SIGNOFF_TEMP=str(temp), SIGNOFF_CORNER="tt")
    post = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                          timeout=120, cwd=ROOT, env=env)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", post.stdout, re.M):
        figures.setdefault(name, []).append(float(value))
    return post.returncode, figures, post.stderr


def figures_of(tmp_path, **kwargs):
    code, figures, stderr = run_post(tmp_path, **kwargs)
    assert code == 0, stderr
    return figures


def failure_of(tmp_path, **kwargs):
    code, _, stderr = run_post(tmp_path, **kwargs)
    assert code != 0
    return stderr


# known answers

def test_edges_before_readiness_do_not_count(tmp_path):
    # ph1 edges at 1.27, 3.27 and 5.27 us come before the hold releases at 6 us
    found = figures_of(tmp_path)
    assert found["t_wake_us"] == pytest.approx([T_WAKE_A, T_WAKE_B], abs=0.005)
    assert found["bias_ready_us"] == pytest.approx([2.0, 2.0], abs=0.005)
    assert found["comp_ready_us"] == pytest.approx([5.0, 5.0], abs=0.005)
    assert found["vsc_at_release_v"] == pytest.approx([2.3], abs=1e-4)
    assert found["pd_after_dump_us"] == pytest.approx([1.0], abs=0.005)
    assert found["pd_length_us"] == pytest.approx([30.0], abs=0.005)
    assert found["dump_in_pd_max_v"] == pytest.approx([0.0], abs=1e-3)
    assert found["vsc_in_pd_min_v"] == pytest.approx([2.648], abs=1e-4)


def test_edge_right_after_readiness_counts(tmp_path):
    # holds released 70 ns before the edges at 7.27 us and 51.27 us
    found = figures_of(tmp_path, thold_a="6.2u", thold_b="5.7u")
    assert found["t_wake_us"] == pytest.approx([T_WAKE_A, T_WAKE_B], abs=0.005)


@pytest.mark.parametrize("late", ["tibo_a", "tibc_a"])
def test_late_bias_line_sets_the_first_wake(tmp_path, late):
    # either bias line ready at 6.5 us after the release, the other at 1.5 us
    found = figures_of(tmp_path, **{late: "6.5u"})
    assert found["bias_ready_us"][0] == pytest.approx(6.5, abs=0.005)
    assert found["t_wake_us"] == pytest.approx([T_WAKE_A + 2, T_WAKE_B], abs=0.005)


@pytest.mark.parametrize("late", ["tibo_b", "tibc_b"])
def test_late_bias_line_sets_the_second_wake(tmp_path, late):
    found = figures_of(tmp_path, tend="54u", **{late: "7.5u"})
    assert found["bias_ready_us"][1] == pytest.approx(7.5, abs=0.005)
    assert found["t_wake_us"] == pytest.approx([T_WAKE_A, T_WAKE_B + 2], abs=0.005)


def test_late_nb_sets_the_wake(tmp_path):
    found = figures_of(tmp_path, tend="54u", tnb_a="6.5u", tnb_b="7.5u")
    assert found["comp_ready_us"] == pytest.approx([6.5, 7.5], abs=0.005)
    assert found["t_wake_us"] == pytest.approx([T_WAKE_A + 2, T_WAKE_B + 2], abs=0.005)


def test_later_hold_reads_later(tmp_path):
    found = figures_of(tmp_path, tend="54u", thold_a="6.5u", thold_b="7.5u")
    assert found["comp_ready_us"] == pytest.approx([6.5, 7.5], abs=0.005)
    assert found["t_wake_us"] == pytest.approx([T_WAKE_A + 2, T_WAKE_B + 2], abs=0.005)


def test_bias_band_follows_temperature(tmp_path):
    # V_T·ln 1.1 is 2.08 mV at -20 C and 2.95 mV at 85 C; a line 2.5 mV off is out, then in
    cold = figures_of(tmp_path, temp=-20, ibo_early="0.8170", tibo_a="6.5u")
    hot = figures_of(tmp_path, temp=85, ibo_early="0.8170", tibo_a="6.5u")
    assert cold["bias_ready_us"][0] == pytest.approx(6.5, abs=0.005)
    assert hot["bias_ready_us"][0] == pytest.approx(1.5, abs=0.005)


def test_bias_band_is_about_2_5_mv_at_27_c(tmp_path):
    outside = figures_of(tmp_path, ibc_early="0.8881", tibc_a="6.5u")
    inside = figures_of(tmp_path, ibc_early="0.8871", tibc_a="6.5u")
    assert outside["bias_ready_us"][0] == pytest.approx(6.5, abs=0.005)
    assert inside["bias_ready_us"][0] == pytest.approx(2.0, abs=0.005)


def test_nb_band_is_5_percent(tmp_path):
    outside = figures_of(tmp_path, nb_early=f"{0.5726 * 0.94:.5f}", tnb_a="6.5u")
    inside = figures_of(tmp_path, nb_early=f"{0.5726 * 0.96:.5f}", tnb_a="6.5u")
    assert outside["comp_ready_us"][0] == pytest.approx(6.5, abs=0.005)
    assert inside["comp_ready_us"][0] == pytest.approx(5.0, abs=0.005)


def test_dump_left_on_in_power_down_is_read(tmp_path):
    # DUMP high through the whole hold and the load draining Cbuff to 1.14 V
    found = figures_of(tmp_path, tdfall="45.5u", vsc_b="1.14")
    assert found["dump_in_pd_max_v"] == pytest.approx([1.2], abs=1e-3)
    assert found["vsc_in_pd_min_v"] == pytest.approx([1.14], abs=1e-3)


def test_later_power_down_reads_later(tmp_path):
    found = figures_of(tmp_path, tpd="16.5u", tdfall="16.505u")
    assert found["pd_after_dump_us"] == pytest.approx([2.0], abs=0.005)
    assert found["pd_length_us"] == pytest.approx([29.0], abs=0.005)


def test_settled_value_is_a_time_average():
    # 3 mV for the first 50 ns of the window, sampled 1 ns apart there and 20 ns elsewhere:
    # about 0.16 mV over the window in time (with the trapezoid's share of the falling step),
    # though half of the samples sit on the spike
    spec = importlib.util.spec_from_file_location("wake_post", POST)
    wake_post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(wake_post)
    start, stop = wake_post.SETTLED
    time = np.union1d(np.arange(0, 20e-6, 20e-9), np.arange(start, start + 50e-9, 1e-9))
    waves = {"time": time, "v(pd)": np.zeros_like(time), "v(dump)": np.zeros_like(time),
             "v(vsc)": np.full_like(time, 2.5), "v(xdut.ibc)": np.full_like(time, 0.885),
             "v(xdut.xcomp.nb)": np.full_like(time, 0.57)}
    ibo = np.full_like(time, 0.8)
    ibo[(time >= start) & (time < start + 50e-9)] += 3e-3
    waves["v(xdut.ibo)"] = ibo
    reference = wake_post.references(waves, 1.2)
    assert reference["v(xdut.ibo)"] - 0.8 == pytest.approx(0.16e-3, abs=0.01e-3)
    assert reference["v(xdut.ibc)"] == pytest.approx(0.885)


# cases that must fail

def test_power_down_before_the_dump_fails(tmp_path):
    error = failure_of(tmp_path, tpd="13.3u", tdump="47u", tdfall="48u")
    assert "before DUMP" in error


def test_power_down_after_the_dump_fails(tmp_path):
    error = failure_of(tmp_path, tdfall="16u", tpd="17u")
    assert "before PD" in error


def test_dump_that_never_rises_fails(tmp_path):
    error = failure_of(tmp_path, tdump="1", tdfall="2")
    assert "no DUMP rise" in error


def test_dump_before_the_settled_window_fails(tmp_path):
    error = failure_of(tmp_path, tdump="8u", tdfall="9u")
    assert "before the settled window ended" in error


def test_comparator_ready_inside_the_settled_window_fails(tmp_path):
    error = failure_of(tmp_path, thold_a="11.5u")
    assert "not ready before the settled window" in error


def test_release_above_vl_fails(tmp_path):
    error = failure_of(tmp_path, vsc_a="2.45")
    assert "not below VL" in error


def test_hold_never_released_fails(tmp_path):
    error = failure_of(tmp_path, r_final="0.35")
    assert "outside its band" in error


def test_record_ending_before_the_edge_fails(tmp_path):
    error = failure_of(tmp_path, tend="51u")
    assert "no ph1 edge" in error


def test_missing_trace_fails(tmp_path):
    error = failure_of(tmp_path, drop="v(xdut.xcomp.nb)")
    assert "no trace" in error


def test_truncated_raw_fails(tmp_path):
    error = failure_of(tmp_path, cut=0.6)
    assert "truncated" in error or "unreadable" in error


def test_missing_temperature_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TEMP"}
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    post = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                          timeout=60, cwd=ROOT, env=env)
    assert post.returncode != 0
    assert "SIGNOFF_TEMP" in post.stderr

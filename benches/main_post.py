#!/usr/bin/env python3
"""Figures and plot of the main run: DUMP pulses, T_R, delivered power and the held search."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.waves import (MeasureError, crossings, dump_high_times, dump_periods,  # noqa: E402
                           read_raw)

LOAD_A = 100e-6
CAP_LINES = [f"v(xdut.c{bit})" for bit in range(7)]
FREQ_LINES = [f"v(xdut.f{bit})" for bit in range(3)]
TRACES = ["v(vsc)", "v(pv)", "v(dump)", "v(busy)", "v(rst_n)"] + CAP_LINES + FREQ_LINES


def search_state(waves, vdd):
    """BUSY and the code at ag_core's inputs from the reset release to the end of the run.

    busy_high is 1 when BUSY stays above half the supply throughout. code_c is the highest
    count of capacitance lines above half the supply at any sample, code_f the highest
    oscillator code, and code_max_v the highest level on any code line.
    """
    time = waves["time"]
    releases = crossings(time, waves["v(rst_n)"], vdd / 2, +1)
    if not len(releases):
        raise MeasureError("RST_N is never released")
    after = time >= releases[0]
    if after.sum() < 2:
        raise MeasureError("the record ends at the reset release")
    cap = np.array([waves[name][after] for name in CAP_LINES])
    freq = np.array([waves[name][after] for name in FREQ_LINES])
    weights = (1 << np.arange(3))[:, None]
    return {"busy_high": int(waves["v(busy)"][after].min() > vdd / 2),
            "code_c": int((cap > vdd / 2).sum(axis=0).max()),
            "code_f": int(((freq > vdd / 2) * weights).sum(axis=0).max()),
            "code_max_v": float(max(cap.max(), freq.max()))}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    waves = read_raw(folder / "main.raw", TRACES)
    time = waves["time"]
    edges, periods = dump_periods(time, waves["v(dump)"], vdd / 2)
    highs = dump_high_times(time, waves["v(dump)"], vdd / 2)
    print(f"dumps = {len(edges)}")
    if len(periods):
        t_r = periods[-1]
        print(f"t_r_us = {t_r * 1e6:.3f}")
        print(f"p_load_uw = {LOAD_A * 2.5 * highs[-1] / t_r * 1e6:.3f}")
    print(f"vpv_end_v = {waves['v(pv)'][-1]:.4f}")
    print(f"vsc_max_v = {waves['v(vsc)'].max():.4f}")
    state = search_state(waves, vdd)
    print(f"busy_high = {state['busy_high']}")
    print(f"code_c = {state['code_c']}")
    print(f"code_f = {state['code_f']}")
    print(f"code_max_v = {state['code_max_v']:.4f}")
    plot(folder / "main.png", time, waves, os.environ.get("SIGNOFF_CORNER", ""))


def plot(path, time, waves, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5), dpi=90)
    micro = time * 1e6
    for axis, (name, label) in zip(axes, (("v(vsc)", "VSC (V)"), ("v(pv)", "VPV (V)"),
                                          ("v(dump)", "DUMP (V)"))):
        axis.plot(micro, waves[name], linewidth=0.8)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[0].set_title(f"ag_top from the bench cell at 600 lux, 2x, search held at code (0, 0), "
                      f"{corner} (schematic)", fontsize=9)
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"main: {error}", file=sys.stderr)
        sys.exit(1)

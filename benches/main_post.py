#!/usr/bin/env python3
"""Figures and plot of the main run: DUMP pulses, T_R, delivered power, VSC and VPV."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.waves import (MeasureError, crossings, dump_high_times, dump_periods,  # noqa: E402
                           read_raw)

LOAD_A = 100e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    waves = read_raw(folder / "main.raw", ["v(vsc)", "v(pv)", "v(dump)", "v(xdut.ph2)",
                                           "v(xdut.ce5)", "v(xdut.ce6)"])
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
    print(f"code_edges_outside_ph2 = {code_edges_outside_ph2(time, waves, vdd)}")
    plot(folder / "main.png", time, waves, os.environ.get("SIGNOFF_CORNER", ""))


def code_edges_outside_ph2(time, waves, vdd):
    """Edges of the retimed capacitance code that fall where ph2 is low (DR5)."""
    edges = []
    for name in ("v(xdut.ce5)", "v(xdut.ce6)"):
        edges.extend(crossings(time, waves[name], vdd / 2, +1))
        edges.extend(crossings(time, waves[name], vdd / 2, -1))
    # the code settles within a few ns of the first ph2 after the release at 1 us
    settled = [t for t in edges if t > 5e-6]
    if not settled:
        raise MeasureError("the capacitance code never changed")
    ph2 = np.interp(settled, time, waves["v(xdut.ph2)"])
    return int(np.sum(ph2 < vdd / 2))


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
    axes[0].set_title(f"ag_core from the bench cell at 300 lux, code (7, 2) then (5, 2), {corner} (schematic)")
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"main: {error}", file=sys.stderr)
        sys.exit(1)

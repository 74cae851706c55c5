#!/usr/bin/env python3
"""Figures and plot of the main run: DUMP pulses, T_R, delivered power, VSC and VPV."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.waves import MeasureError, dump_high_times, dump_periods, read_raw  # noqa: E402

LOAD_A = 100e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    waves = read_raw(folder / "main.raw", ["v(vsc)", "v(pv)", "v(dump)"])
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
    axes[0].set_title(f"ag_core from the bench cell at 300 lux, code (7, 5), {corner} (schematic)")
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"main: {error}", file=sys.stderr)
        sys.exit(1)

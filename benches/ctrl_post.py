#!/usr/bin/env python3
"""Control power from the ctrl deck's raw file, over whole CLK periods once settled."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.waves import MeasureError, crossings, read_raw, window_mean  # noqa: E402

SETTLE = 8e-6
PERIODS = 16

# supply: (voltage trace, current trace) of each source that feeds the control blocks
SUPPLIES = {
    "vdd": ("v(vdd)", "i(vdd)"),
    "vsc": ("v(vsc)", "i(vsc)"),
    "vh": ("v(vhs)", "i(vvh)"),
    "vl": ("v(vlsrc)", "i(vvl)"),
}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = [trace for pair in SUPPLIES.values() for trace in pair] + ["v(ck)", "v(dump)"]
    waves = read_raw(folder / "ctrl.raw", names)
    time = waves["time"]

    level = waves["v(vdd)"].mean() / 2
    edges = crossings(time, waves["v(ck)"], level, +1)
    edges = edges[edges >= SETTLE]
    if len(edges) < PERIODS + 1:
        raise MeasureError(f"{len(edges)} CLK rising edges after {SETTLE * 1e6:g} us, "
                           f"{PERIODS + 1} needed")
    start, stop = edges[0], edges[PERIODS]

    # ngspice counts a source's current into its positive terminal, so -v * i is delivered
    powers = {name: window_mean(time, -waves[volts] * waves[amps], start, stop)
              for name, (volts, amps) in SUPPLIES.items()}

    # A supply that sinks on average (VL takes what VH sources through the comparator)
    # counts as zero, never as a credit against the others.
    p_ctrl = sum(max(power, 0.0) for power in powers.values())

    # change from the first half of the window to the second, to show the blocks settled
    middle = edges[PERIODS // 2]
    halves = [sum(max(window_mean(time, -waves[volts] * waves[amps], begin, end), 0.0)
                  for volts, amps in SUPPLIES.values())
              for begin, end in ((start, middle), (middle, stop))]

    print(f"p_ctrl_uw = {p_ctrl * 1e6:.5g}")
    for name, power in powers.items():
        print(f"p_{name}_uw = {power * 1e6:.5g}")
    print(f"window_periods = {PERIODS}")
    print(f"window_us = {(stop - start) * 1e6:.4f}")
    print(f"settle_drift_pct = {100 * (halves[1] - halves[0]) / p_ctrl:.3f}")
    print(f"f_clk_mhz = {PERIODS / (stop - start) / 1e6:.4f}")
    print(f"dump_max_v = {np.max(waves['v(dump)'][(time >= start) & (time <= stop)]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"ctrl: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Edges of the retimed capacitance code against ph2 in the step run (DR5)."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.waves import MeasureError, crossings, read_raw  # noqa: E402

CODE_LINES = ("v(xdut.ce5)", "v(xdut.ce6)")
TRACES = ("v(xdut.ph2)",) + CODE_LINES

# the code settles within a few ns of the first ph2 after the release at 1 us, and the
# deck steps it at 15 us
SETTLED = 5e-6
STEP = 15e-6


def code_edges(time, waves, vdd):
    """Edges of the retimed code lines after SETTLED: (count, count where ph2 is low)."""
    edges = []
    for name in CODE_LINES:
        edges.extend(crossings(time, waves[name], vdd / 2, +1))
        edges.extend(crossings(time, waves[name], vdd / 2, -1))
    settled = np.asarray([t for t in edges if t > SETTLED])
    if not len(settled):
        raise MeasureError("the capacitance code never changed")
    if not np.any(settled > STEP):
        raise MeasureError("the capacitance code did not change after the step")
    ph2 = np.interp(settled, time, waves["v(xdut.ph2)"])
    return len(settled), int(np.sum(ph2 < vdd / 2))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    waves = read_raw(folder / "step.raw", TRACES)
    count, outside = code_edges(waves["time"], waves, vdd)
    print(f"code_edges = {count}")
    print(f"code_edges_outside_ph2 = {outside}")
    print(f"step_end_us = {waves['time'][-1] * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"step: {error}", file=sys.stderr)
        sys.exit(1)

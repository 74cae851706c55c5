#!/usr/bin/env python3
"""Dead time at the power-switch gates from the deadtime deck's raw file."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.waves import MeasureError, dead_times, read_raw  # noqa: E402

SETTLE = 4e-6

# gate nets of each phase: (net, switch turns on when the gate rises)
PHASES = {
    "3x": {"ph1": [("xc3.g1", True), ("xc3.g1b", False)],
           "ph2": [("xc3.g2", True), ("xc3.g2b", False), ("xc3.g3b", False)]},
    "2x": {"ph1": [("xc2.g1", True), ("xc2.g1b", False)],
           "ph2": [("xc2.g2", True), ("xc2.g2b", False), ("xc2.g4", True), ("xc2.g4b", False)]},
}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    nets = [f"v({net})" for phases in PHASES.values() for gates in phases.values()
            for net, _ in gates] + ["v(vsc)"]
    waves = read_raw(folder / "deadtime.raw", nets)
    time = waves["time"]
    keep = time >= SETTLE
    if keep.sum() < 100:
        raise MeasureError("record ends before the oscillator settles")
    time = time[keep]
    level = waves["v(vsc)"][keep].mean() / 2

    def gates(ratio, phase):
        return [(waves[f"v({net})"][keep], rising) for net, rising in PHASES[ratio][phase]]

    for ratio in PHASES:
        for name, (ending, starting) in (("ph1_to_ph2", ("ph1", "ph2")),
                                         ("ph2_to_ph1", ("ph2", "ph1"))):
            gaps = dead_times(time, gates(ratio, ending), gates(ratio, starting), level)
            print(f"transitions_{ratio}_{name} = {len(gaps)}")
            if len(gaps) < 2:
                raise MeasureError(f"{ratio} {name}: {len(gaps)} transitions after the settling "
                                   "time, fewer than two")
            print(f"dt_ns = {gaps.min() * 1e9:.3f}")
            print(f"dt_ns = {gaps.max() * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"deadtime: {error}", file=sys.stderr)
        sys.exit(1)

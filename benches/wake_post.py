#!/usr/bin/env python3
"""Wake-up time and the power-down-in-a-dump case from the wake deck's raw file."""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.waves import MeasureError, crossings, read_raw, window_mean  # noqa: E402

BIAS_NETS = ("v(xdut.ibo)", "v(xdut.ibc)")
NB = "v(xdut.xcomp.nb)"
HOLD = "v(xdut.xcomp.r)"
G1 = "v(xdut.xconv.g1)"
TRACES = ("v(vsc)", "v(dump)", "v(pd)", G1, NB, HOLD) + BIAS_NETS

# the deck holds every block settled over this window, before its charger starts at 13 us
SETTLED = (12e-6, 13e-6)

VL = 2.4
NB_BAND = 0.05
HOLD_LEVEL = 0.3
# the converter alone lifts VSC by about 15 mV in the window, the charger by 250 mV
SETTLED_VSC_RISE = 0.05
# DUMP is read in power-down from this long after the PD edge
PD_SETTLE = 0.1e-6

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def bias_band(temp_c):
    """Gate-voltage step of a diode-connected load for a 10% current step.

    The band is V_T·ln 1.1, the weak-inversion step with n = 1. gm/I never exceeds
    1/V_T, so a gate within this band carries a current within 10% at any inversion level.
    """
    return BOLTZMANN * (temp_c + 273.15) / CHARGE * math.log(1.1)


def last_outside(time, outside, start, stop):
    """Time of the last sample in [start, stop] that is outside its band, or start if none."""
    span = (time >= start) & (time <= stop)
    if not span.any():
        raise MeasureError(f"no samples between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    late = time[span & outside]
    if len(late) and late[-1] >= time[span][-1]:
        raise MeasureError(f"still outside its band at {stop * 1e6:.3f} us")
    return late[-1] if len(late) else start


def first_after(edges, start, what):
    later = edges[edges > start]
    if not len(later):
        raise MeasureError(f"no {what} after {start * 1e6:.3f} us")
    return later[0]


def references(waves, vdd):
    """Settled values of the bias lines and NB, taken over the settled window."""
    time = waves["time"]
    window = (time >= SETTLED[0]) & (time <= SETTLED[1])
    if window.sum() < 10:
        raise MeasureError("the record does not cover the settled window")
    if waves["v(pd)"][window].max() > vdd / 2 or waves["v(dump)"][window].max() > vdd / 2:
        raise MeasureError("PD or DUMP is high in the settled window")
    vsc = waves["v(vsc)"]
    rise = np.interp(SETTLED[1], time, vsc) - np.interp(SETTLED[0], time, vsc)
    if rise > SETTLED_VSC_RISE:
        raise MeasureError(f"VSC rises {rise * 1e3:.0f} mV in the settled window")
    # The simulator crowds its steps around the clock edges, where the bias lines spike, so a
    # plain mean of the samples moves with the window's phase. The time average does not.
    return {name: window_mean(time, waves[name], *SETTLED) for name in BIAS_NETS + (NB,)}


def wake(waves, reference, band, release, stop):
    """Bias ready, comparator ready and first ph1 edge after both, for one release."""
    time = waves["time"]
    bias_outside = np.zeros(len(time), dtype=bool)
    for name in BIAS_NETS:
        bias_outside |= np.abs(waves[name] - reference[name]) > band
    nb_outside = np.abs(waves[NB] - reference[NB]) > NB_BAND * reference[NB]
    comp_outside = nb_outside | (waves[HOLD] > HOLD_LEVEL)

    bias_ready = last_outside(time, bias_outside, release, stop)
    comp_ready = last_outside(time, comp_outside, release, stop)
    ready = max(bias_ready, comp_ready)
    ph1 = crossings(time, waves[G1] - waves["v(vsc)"] / 2, 0, +1)
    edge = first_after(ph1, ready, "ph1 edge after the bias and the comparator are ready")
    return {"ready": ready,
            "t_wake_us": (edge - release) * 1e6,
            "bias_ready_us": (bias_ready - release) * 1e6,
            "comp_ready_us": (comp_ready - release) * 1e6}


def measure(waves, vdd, temp_c):
    """Every figure of the wake bench, as a list of (name, value) in print order."""
    time = waves["time"]
    half = vdd / 2
    pd_rises = crossings(time, waves["v(pd)"], half, +1)
    pd_falls = crossings(time, waves["v(pd)"], half, -1)
    dump_rises = crossings(time, waves["v(dump)"], half, +1)
    dump_falls = crossings(time, waves["v(dump)"], half, -1)
    reference = references(waves, vdd)
    band = bias_band(temp_c)

    # release with VSC below VL
    if not len(pd_falls):
        raise MeasureError("PD is never released")
    release_a = pd_falls[0]
    vsc_release = float(np.interp(release_a, time, waves["v(vsc)"]))
    if vsc_release >= VL:
        raise MeasureError(f"VSC is {vsc_release:.3f} V at the first release, not below VL")
    if release_a >= SETTLED[0]:
        raise MeasureError("the first release comes after the settled window starts")
    first = wake(waves, reference, band, release_a, SETTLED[1])
    if first["ready"] >= SETTLED[0]:
        raise MeasureError("the bias or the comparator is not ready before the settled window")

    # power-down entered during a dump
    dump = first_after(dump_rises, release_a, "DUMP rise")
    if dump < SETTLED[1]:
        raise MeasureError(f"DUMP rose at {dump * 1e6:.3f} us, before the settled window ended")
    power_down = first_after(pd_rises, release_a, "PD rise after the first release")
    dump_end = dump_falls[dump_falls > dump]
    if power_down < dump:
        raise MeasureError(f"PD rose at {power_down * 1e6:.3f} us, "
                           f"before DUMP at {dump * 1e6:.3f} us")
    if len(dump_end) and dump_end[0] < power_down:
        raise MeasureError(f"DUMP fell at {dump_end[0] * 1e6:.3f} us, "
                           f"before PD at {power_down * 1e6:.3f} us")
    release_b = first_after(pd_falls, power_down, "release after the power-down in the dump")
    held = (time >= power_down + PD_SETTLE) & (time <= release_b)
    in_pd = (time >= power_down) & (time <= release_b)
    if held.sum() < 2:
        raise MeasureError("no samples while power-down is held")
    second = wake(waves, reference, band, release_b, time[-1])

    return [("t_wake_us", first["t_wake_us"]),
            ("t_wake_us", second["t_wake_us"]),
            ("bias_ready_us", first["bias_ready_us"]),
            ("bias_ready_us", second["bias_ready_us"]),
            ("comp_ready_us", first["comp_ready_us"]),
            ("comp_ready_us", second["comp_ready_us"]),
            ("vsc_at_release_v", vsc_release),
            ("pd_after_dump_us", (power_down - dump) * 1e6),
            ("pd_length_us", (release_b - power_down) * 1e6),
            ("dump_in_pd_max_v", waves["v(dump)"][held].max()),
            ("vsc_in_pd_min_v", waves["v(vsc)"][in_pd].min())]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"SIGNOFF_VDD and SIGNOFF_TEMP must be set ({error})") from error
    waves = read_raw(folder / "wake.raw", TRACES)
    for name, value in measure(waves, vdd, temp_c):
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"wake: {error}", file=sys.stderr)
        sys.exit(1)

"""Waveform measurements: edges, T_R, efficiency and dead time."""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or raw file that cannot give the figure asked for."""


def read_raw(path, names):
    """Return {name: array} for the traces asked for, plus 'time'.

    spicelib reads the file. Anything it cannot read, a trace that is missing, or a
    time axis that does not rise is a MeasureError, never an empty result.
    """
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasureError(f"{path}: no raw file")
    try:
        raw = RawRead(str(path), traces_to_read=list(names), verbose=False)
        declared = int(raw.get_raw_property("No. Points"))
        time = np.abs(np.atleast_1d(np.asarray(raw.get_axis(), dtype=float)))
        present = {name.lower(): name for name in raw.get_trace_names()}
    except Exception as error:  # spicelib raises several types for a damaged file
        raise MeasureError(f"{path}: unreadable raw file ({error})") from error
    if len(time) < 2 or declared != len(time):
        raise MeasureError(f"{path}: truncated raw file ({len(time)} of {declared} points)")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time axis does not rise")
    wanted = {"time": time}
    for name in names:
        key = present.get(name.lower())
        if key is None:
            raise MeasureError(f"{path}: no trace {name}")
        values = np.asarray(raw.get_trace(key).get_wave(), dtype=float)
        if len(values) != len(time) or not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: trace {name} is damaged")
        wanted[name] = values
    return wanted


def crossings(time, values, level, direction):
    """Times where values cross level, rising (+1) or falling (-1), interpolated."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(values, dtype=float) > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = np.asarray(values)[index]
    v1 = np.asarray(values)[index + 1]
    share = (level - v0) / (v1 - v0)
    return time[index] + share * (time[index + 1] - time[index])


def dump_periods(time, dump, level):
    """Rising edges of DUMP and the periods T_R between them."""
    edges = crossings(time, dump, level, +1)
    return edges, np.diff(edges)


def dump_high_times(time, dump, level):
    """Length of each DUMP-high interval that starts and ends inside the record."""
    rises = crossings(time, dump, level, +1)
    falls = crossings(time, dump, level, -1)
    highs = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            highs.append(later[0] - rise)
    return np.asarray(highs)


def window_mean(time, values, start, stop):
    """Time average of values over [start, stop], trapezoidal on the simulator's steps."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s outside the record")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    sampled = np.interp(grid, time, values)
    return np.trapezoid(sampled, grid) / (stop - start)


def efficiency(time, dump, level, load_power, supply_powers, periods=2, direction=+1,
               phase=None):
    """Delivered over drawn power across the last whole DUMP periods.

    load_power is the instantaneous power into the load; supply_powers maps each supply
    to the instantaneous power it delivers. The periods run between DUMP edges of the
    given direction (+1 rising, -1 falling). With phase = (values, level), each end of the
    window moves on to the first rising crossing of that trace after its DUMP edge, so
    both ends fall at the same converter phase. A supply whose mean power is negative
    (a reference that sinks what another sources) counts as zero, never as a credit.
    Returns (efficiency, P_load, {supply: P}, (start, stop)). Fewer than periods + 1 such
    edges, or an edge with no phase edge after it, is an error.
    """
    edges = crossings(time, dump, level, direction)
    if len(edges) < periods + 1:
        kind = "rising" if direction > 0 else "falling"
        raise MeasureError(f"{len(edges)} DUMP {kind} edges, {periods + 1} needed")
    start, stop = edges[-periods - 1], edges[-1]
    if phase is not None:
        phase_edges = crossings(time, phase[0], phase[1], +1)
        aligned = []
        for edge in (start, stop):
            later = phase_edges[phase_edges > edge]
            if not len(later):
                raise MeasureError(f"no phase edge after the DUMP edge at {edge:g} s")
            aligned.append(later[0])
        start, stop = aligned
    p_load = window_mean(time, load_power, start, stop)
    drawn = {name: max(window_mean(time, power, start, stop), 0.0)
             for name, power in supply_powers.items()}
    total = sum(drawn.values())
    if total <= 0:
        raise MeasureError("supplies deliver no power")
    return p_load / total, p_load, drawn, (start, stop)


def dead_times(time, off_gates, on_gates, level):
    """Gaps between one phase's gates turning off and the other phase's gates turning on.

    off_gates and on_gates are lists of (values, turns_on_rising) for the gate nets of the
    phase that ends and the phase that starts. An NMOS gate turns on rising, a PMOS gate
    falling. Each turn-on edge is paired with the turn-off edge of every gate of the other
    phase: the last one before it where that gate is already off, the next one where it is
    still on. The gap runs from the latest of those to the turn-on, so an overlap is
    negative. A turn-on edge whose other phase went off before the record began has no gap.
    Returns one gap for each turn-on edge that has one.
    """
    off_edges = [crossings(time, values, level, -1 if rising else +1) for values, rising in off_gates]
    on_edges = [crossings(time, values, level, +1 if rising else -1) for values, rising in on_gates]
    if not off_edges or not on_edges:
        raise MeasureError("no gate nets given")
    if not all(len(e) for e in off_edges) or not all(len(e) for e in on_edges):
        raise MeasureError("a gate net never switches")
    gaps = []
    for on_times in on_edges:
        for t_on in on_times:
            paired = []
            for (values, rising), off in zip(off_gates, off_edges):
                value = np.interp(t_on, time, values)
                still_on = value > level if rising else value < level
                if still_on:
                    later = off[off >= t_on]
                    paired.append(later[0] if len(later) else time[-1])
                else:
                    earlier = off[off <= t_on]
                    paired.append(earlier[-1] if len(earlier) else None)
            if None not in paired:
                gaps.append(t_on - max(paired))
    if not gaps:
        raise MeasureError("no turn-on edge follows a turn-off edge in the record")
    return np.asarray(gaps)

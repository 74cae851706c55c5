import numpy as np
import pytest

from measure.waves import (MeasureError, crossings, dead_times, dump_high_times,
                           dump_periods, efficiency, read_raw, window_mean)

TRACES = ["v(dump)", "v(pload)", "v(ppv)", "v(pvdd)"]


# raw files

def test_reads_synthetic_raw(synthetic_raw):
    waves = read_raw(synthetic_raw, TRACES)
    assert waves["time"][-1] == pytest.approx(300e-6)
    assert waves["v(ppv)"] == pytest.approx(30e-6)


def test_truncated_raw_fails(synthetic_raw, tmp_path):
    data = synthetic_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(MeasureError, match="truncated|unreadable"):
        read_raw(cut, TRACES)


def test_header_only_raw_fails(synthetic_raw, tmp_path):
    data = synthetic_raw.read_bytes()
    cut = tmp_path / "header.raw"
    cut.write_bytes(data[: data.index(b"Binary:") + 8])
    with pytest.raises(MeasureError):
        read_raw(cut, TRACES)


def test_garbled_raw_fails(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: nothing useful\nPlotname: ???\n\x00\x13\x37" * 40)
    with pytest.raises(MeasureError):
        read_raw(garbled, TRACES)


def test_missing_trace_fails(synthetic_raw):
    with pytest.raises(MeasureError, match="no trace"):
        read_raw(synthetic_raw, ["v(dump)", "v(nowhere)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no raw file"):
        read_raw(tmp_path / "absent.raw", TRACES)


# T_R and efficiency with known answers

def test_t_r_from_synthetic_raw(synthetic_raw):
    waves = read_raw(synthetic_raw, TRACES)
    edges, periods = dump_periods(waves["time"], waves["v(dump)"], 0.6)
    assert len(edges) == 6
    assert edges[0] == pytest.approx(10.005e-6, rel=1e-3)
    assert periods == pytest.approx(50e-6, rel=1e-4)
    highs = dump_high_times(waves["time"], waves["v(dump)"], 0.6)
    assert highs == pytest.approx(5.01e-6, rel=1e-3)


def test_efficiency_from_synthetic_raw(synthetic_raw):
    waves = read_raw(synthetic_raw, TRACES)
    eff, p_load, drawn, window = efficiency(
        waves["time"], waves["v(dump)"], 0.6, waves["v(pload)"],
        {"vpv": waves["v(ppv)"], "vdd": waves["v(pvdd)"]})
    assert p_load == pytest.approx(25.05e-6, rel=2e-3)
    assert drawn["vpv"] == pytest.approx(30e-6, rel=1e-6)
    assert drawn["vdd"] == pytest.approx(2e-6, rel=1e-3)
    assert eff == pytest.approx(25.05 / 32, rel=2e-3)
    assert window[1] - window[0] == pytest.approx(100e-6, rel=1e-4)


def test_efficiency_needs_whole_periods():
    time = np.linspace(0, 60e-6, 601)
    dump = np.where((time > 10e-6) & (time < 15e-6), 1.2, 0.0)
    with pytest.raises(MeasureError, match="rising edges"):
        efficiency(time, dump, 0.6, dump, {"vpv": np.ones_like(time)})


def test_efficiency_takes_whole_periods_only():
    # a partial period at the end with a large load must not count
    time = np.linspace(0, 130e-6, 13001)
    phase = (time - 5e-6) % 40e-6
    dump = np.where((time >= 5e-6) & (phase < 4e-6), 1.2, 0.0)
    load = np.where(dump > 0.6, 100e-6, 0.0)
    load[time > 126e-6] = 1.0
    eff, p_load, _, _ = efficiency(time, dump, 0.6, load, {"vpv": np.full_like(time, 20e-6)})
    assert p_load == pytest.approx(10e-6, rel=1e-2)
    assert eff == pytest.approx(0.5, rel=1e-2)


def test_efficiency_between_falling_edges():
    # the load is on for 4 us of every 40 us period; a window between falling edges must
    # hold one whole dump, and the partial dump before the first falling edge must not count
    time = np.linspace(0, 100e-6, 100001)
    phase = (time - 2e-6) % 40e-6
    dump = np.where((time >= 2e-6) & (phase < 4e-6), 1.2, 0.0)
    load = np.where(dump > 0.6, 250e-6, 0.0)
    supply = np.where(time < 6e-6, 1.0, 50e-6)
    eff, p_load, drawn, window = efficiency(time, dump, 0.6, load, {"vpv": supply},
                                            periods=1, direction=-1)
    assert window[0] == pytest.approx(46e-6, rel=1e-3)
    assert window[1] == pytest.approx(86e-6, rel=1e-3)
    assert p_load == pytest.approx(25e-6, rel=1e-3)
    assert drawn["vpv"] == pytest.approx(50e-6, rel=1e-3)
    assert eff == pytest.approx(0.5, rel=1e-3)


def test_efficiency_counts_falling_edges():
    time = np.linspace(0, 60e-6, 601)
    dump = np.where((time > 10e-6) & (time < 15e-6), 1.2, 0.0)
    with pytest.raises(MeasureError, match="falling edges"):
        efficiency(time, dump, 0.6, dump, {"vpv": np.ones_like(time)}, periods=1, direction=-1)


def test_window_mean_rejects_window_outside_record():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        window_mean(time, time, 0.5, 1.5)


def test_crossings_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, values, 0.5, +1) == pytest.approx([0.5, 2.5])
    assert crossings(time, values, 0.5, -1) == pytest.approx([1.5])


# dead time

def _gate(time, on_at, off_at, vsc=2.5, edge=1e-9, nmos=True):
    """A gate net that switches its device on at on_at and off at off_at."""
    level = np.zeros_like(time)
    for t_on, t_off in zip(on_at, off_at):
        rise = np.clip((time - t_on) / edge, 0, 1)
        fall = np.clip((time - t_off) / edge, 0, 1)
        level += rise - fall
    values = vsc * np.clip(level, 0, 1)
    return values if nmos else vsc - values


TIME = np.linspace(0, 4e-6, 400001)


def test_dead_time_off_then_on():
    ph1 = _gate(TIME, [0.1e-6, 2.1e-6], [1.0e-6, 3.0e-6])
    ph2 = _gate(TIME, [1.012e-6, 3.012e-6], [1.9e-6, 3.9e-6])
    gaps = dead_times(TIME, [(ph1, True)], [(ph2, True)], 1.25)
    assert gaps == pytest.approx([12e-9, 12e-9], abs=0.05e-9)


def test_dead_time_overlap_is_negative():
    ph1 = _gate(TIME, [0.1e-6], [1.0e-6])
    ph2 = _gate(TIME, [0.995e-6], [1.9e-6])
    gaps = dead_times(TIME, [(ph1, True)], [(ph2, True)], 1.25)
    assert gaps[0] == pytest.approx(-5e-9, abs=0.05e-9)


def test_dead_time_record_starting_inside_a_gap():
    # ph1 went off before the record began, so the first ph2 edge has no gap of its own
    ph1 = _gate(TIME, [-1e-6, 2.1e-6], [-0.05e-6, 3.0e-6])
    ph2 = _gate(TIME, [0.1e-6, 3.011e-6], [2.0e-6, 3.9e-6])
    gaps = dead_times(TIME, [(ph1, True)], [(ph2, True)], 1.25)
    assert gaps == pytest.approx([11e-9], abs=0.05e-9)


def test_dead_time_takes_latest_off_and_each_on():
    # two gates end the phase 3 ns apart, in both orders; PMOS gates turn on falling
    n_late = _gate(TIME, [0.1e-6], [1.003e-6])
    p_early = _gate(TIME, [0.1e-6], [1.000e-6], nmos=False)
    on_n = _gate(TIME, [1.020e-6], [1.9e-6])
    on_p = _gate(TIME, [1.015e-6], [1.9e-6], nmos=False)
    gaps = dead_times(TIME, [(n_late, True), (p_early, False)],
                      [(on_n, True), (on_p, False)], 1.25)
    assert sorted(gaps) == pytest.approx([12e-9, 17e-9], abs=0.05e-9)
    swapped = dead_times(TIME, [(p_early, False), (n_late, True)],
                         [(on_p, False), (on_n, True)], 1.25)
    assert sorted(swapped) == pytest.approx([12e-9, 17e-9], abs=0.05e-9)


def test_dead_time_wrong_polarity_is_caught():
    # a PMOS gate read as NMOS gives the wrong edges and a different answer
    p_off = _gate(TIME, [0.1e-6], [1.0e-6], nmos=False)
    on_n = _gate(TIME, [1.010e-6], [1.9e-6])
    right = dead_times(TIME, [(p_off, False)], [(on_n, True)], 1.25)
    wrong = dead_times(TIME, [(p_off, True)], [(on_n, True)], 1.25)
    assert right[0] == pytest.approx(10e-9, abs=0.05e-9)
    assert abs(wrong[0] - right[0]) > 100e-9


def test_dead_time_gate_that_never_switches_fails():
    flat = np.zeros_like(TIME)
    on_n = _gate(TIME, [1.010e-6], [1.9e-6])
    with pytest.raises(MeasureError, match="never switches"):
        dead_times(TIME, [(flat, True)], [(on_n, True)], 1.25)


# efficiency window at one converter phase

def _phased_record(fall_phases):
    """DUMP falls at the given fractions of a 1 us switching period; the cell delivers a
    2 uJ-per-period packet as a 100 ns pulse right after each phase rise."""
    time = np.linspace(0, 60e-6, 600001)
    period = 1e-6
    ph2 = np.where((time % period) < period / 2, 1.2, 0.0)
    supply = np.where((time % period) < 100e-9, 20.0, 0.0)
    falls = [5e-6 + fall_phases[0] * period, 45e-6 + fall_phases[1] * period]
    dump = np.zeros_like(time)
    for fall in falls:
        dump[(time > fall - 4e-6) & (time < fall)] = 1.2
    return time, dump, ph2, supply


def test_efficiency_window_at_one_phase():
    # falls at different phases; the window runs from the first ph2 rise after each, so it
    # holds exactly 40 whole periods whatever the falls' phases
    for fall_phases in ((0.2, 0.7), (0.7, 0.2)):
        time, dump, ph2, supply = _phased_record(fall_phases)
        _, _, drawn, (start, stop) = efficiency(time, dump, 0.6, np.zeros_like(time),
                                                {"vpv": supply}, periods=1, direction=-1,
                                                phase=(ph2, 0.6))
        assert start == pytest.approx(6e-6, abs=1e-9)
        assert stop == pytest.approx(46e-6, abs=1e-9)
        assert drawn["vpv"] == pytest.approx(2.0, rel=1e-3)


def test_efficiency_window_between_falls_depends_on_phase():
    # the same record without alignment takes part of a packet, so the mean moves
    time, dump, ph2, supply = _phased_record((0.9, 0.1))
    _, _, drawn, _ = efficiency(time, dump, 0.6, np.zeros_like(time), {"vpv": supply},
                                periods=1, direction=-1)
    assert abs(drawn["vpv"] - 2.0) > 0.02


def test_efficiency_needs_a_phase_edge_after_the_last_fall():
    time, dump, ph2, supply = _phased_record((0.2, 0.7))
    ph2[time > 45e-6] = 0.0
    with pytest.raises(MeasureError, match="no phase edge"):
        efficiency(time, dump, 0.6, np.zeros_like(time), {"vpv": supply}, periods=1,
                   direction=-1, phase=(ph2, 0.6))


def test_sinking_reference_is_no_credit():
    # VH sources 1 uW that VL sinks; VL's negative power must count as zero
    time = np.linspace(0, 100e-6, 100001)
    phase = (time - 2e-6) % 40e-6
    dump = np.where((time >= 2e-6) & (phase < 4e-6), 1.2, 0.0)
    load = np.where(dump > 0.6, 250e-6, 0.0)
    supplies = {"vpv": np.full_like(time, 49e-6), "vh": np.full_like(time, 1e-6),
                "vl": np.full_like(time, -1e-6)}
    eff, _, drawn, _ = efficiency(time, dump, 0.6, load, supplies, periods=1, direction=-1)
    assert drawn["vl"] == 0.0
    assert drawn["vh"] == pytest.approx(1e-6, rel=1e-6)
    assert eff == pytest.approx(25 / 50, rel=1e-3)

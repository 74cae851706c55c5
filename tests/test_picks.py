"""Worst-case picks of the ls, nov_dt and drv decks, run on synthetic waveforms in both orders."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
VDD = 1.2


def control_block(deck):
    found = re.search(r"^\.control\n(.*?)^\.endc", deck.read_text(), re.S | re.M)
    if not found:
        pytest.fail(f"{deck.name} has no .control block")
    return found.group(1)


def deck_lines(deck, *starts):
    """The deck's own lines that begin with each of starts, taken as they are."""
    lines = deck.read_text().splitlines()
    picked = []
    for start in starts:
        matching = [line for line in lines if line.startswith(start)]
        assert len(matching) == 1, f"{deck.name}: expected one line starting {start!r}"
        picked.append(matching[0])
    return "\n".join(picked)


def run_measurement(tmp_path, deck, circuit):
    """Run the deck's .control block on a synthetic circuit; {name: [values]} in print order."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    path = tmp_path / f"{deck.stem}_synthetic.spice"
    path.write_text(f"* {deck.stem} measurement on synthetic waveforms\n{circuit}\n"
                    f".control\n{control_block(deck)}\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                         timeout=120, cwd=tmp_path)
    output = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r"error|failed", output, re.I):
        pytest.fail(f"ngspice failed:\n{output[-3000:]}")
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)", run.stdout, re.M):
        found.setdefault(name, []).append(float(value))
    return found


def edge_points(start, edges, width):
    """Points of linear edges, each (time, new level) crossing its midpoint at time."""
    points = []
    level = start
    for time, new in edges:
        points += [f"{time - width / 2:.12g} {level}", f"{time + width / 2:.12g} {new}"]
        level = new
    return points


def pwl(start, edges, width):
    return "pwl(" + " ".join([f"0 {start}"] + edge_points(start, edges, width)) + ")"


# ls: flip levels on the slow ramp, edge delays, charge per edge, internal nodes

LS = BENCHES / "ls.spice"


def ls_circuit(flip_up, flip_down, delays, x_range, y_range):
    """IN as the ls deck drives it, OUT and OUTB flipping where the case says.

    delays holds the OUT and OUTB delays in ns after each fast IN edge:
    (out_up, out_down, outb_up, outb_down). x_range and y_range are the extremes of the
    shifter's internal nodes, below VSS and above VSC.
    """
    up_at = 2e-6 + 10e-6 * flip_up
    down_at = 14e-6 + 10e-6 * (1 - flip_down)
    out_up, out_down, outb_up, outb_down = (d * 1e-9 for d in delays)
    fast_rise, fast_fall = (30e-6, 34e-6), (32e-6, 36e-6)
    in_edges = [(t, VDD if t in fast_rise else 0) for t in sorted(fast_rise + fast_fall)]
    slow_in = ["0 0", "2u 0", f"12u {VDD}", f"14u {VDD}", "24u 0"]
    in_wave = "pwl(" + " ".join(slow_in + edge_points(0, in_edges, 0.1e-9)) + ")"
    out_edges = [(up_at, "{vscx}"), (down_at, 0)]
    outb_edges = [(up_at, 0), (down_at, "{vscx}")]
    for rise, fall in zip(fast_rise, fast_fall):
        out_edges += [(rise + out_up, "{vscx}"), (fall + out_down, 0)]
        outb_edges += [(rise + outb_down, 0), (fall + outb_up, "{vscx}")]
    # 20 fC from VSC over the rising edge at 34 us, 15 fC over the falling one at 36 us
    load = "pwl(0 0 34u 0 34.0001u 10u 34.0020u 10u 34.0021u 0 36u 0 36.0001u 7.5u 36.0020u 7.5u 36.0021u 0)"
    (x_low, x_high), (y_low, y_high) = x_range, y_range
    return f""".param vdd={VDD} vsc=2.5
{deck_lines(LS, ".param vscx", "Vdd ", "Vsc ")}
Vin in 0 {in_wave}
Vout out 0 {pwl(0, out_edges, 1e-9)}
Voutb outb 0 {pwl("{vscx}", outb_edges, 1e-9)}
Vstim stim 0 0
Iload vsc 0 {load}
.subckt shifter_nodes ground
Vx x ground pwl(0 0 5u {x_low} 6u 0 20u {{vscx + {x_high}}} 21u {{vscx}})
Vy y ground pwl(0 0 7u {y_low} 8u 0 22u {{vscx + {y_high}}} 23u {{vscx}})
.ends
Xls 0 shifter_nodes
{deck_lines(LS, ".tran")}"""


LS_CASES = {
    # flip_up, flip_down, (out_up, out_down, outb_up, outb_down) ns, x range, y range
    "up worse, out late": (0.61, 0.52, (0.45, 0.60, 0.30, 0.25), (-0.05, 0.03), (-0.02, 0.01)),
    "down worse, outb late": (0.47, 0.36, (0.30, 0.25, 0.45, 0.60), (-0.02, 0.01), (-0.05, 0.03)),
}


@pytest.mark.parametrize("case", LS_CASES)
def test_ls_picks(tmp_path, case):
    flip_up, flip_down, delays, x_range, y_range = LS_CASES[case]
    found = run_measurement(tmp_path, LS, ls_circuit(flip_up, flip_down, delays, x_range, y_range))
    assert found["vsc_level_v"] == pytest.approx([2.5, 2.0, 2.6], abs=1e-6)
    assert found["flip_up_pct"] == pytest.approx([100 * flip_up] * 3, abs=0.01)
    assert found["flip_down_pct"] == pytest.approx([100 * flip_down] * 3, abs=0.01)
    # 61% on the way up in the first case, 100 - 36 = 64% on the way down in the second
    worst = {"up worse, out late": 61.0, "down worse, outb late": 64.0}[case]
    assert found["flip_pct"] == pytest.approx([worst] * 3, abs=0.01)
    assert found["delay_rise_ns"] == pytest.approx([0.45] * 3, abs=0.005)
    assert found["delay_fall_ns"] == pytest.approx([0.60] * 3, abs=0.005)
    assert found["q_rise_fc"] == pytest.approx([20] * 3, rel=0.01)
    assert found["q_fall_fc"] == pytest.approx([15] * 3, rel=0.01)
    assert found["q_edge_fc"] == pytest.approx([17.5] * 3, rel=0.01)
    assert found["xy_min_v"] == pytest.approx([-0.05] * 3, abs=1e-4)
    assert found["xy_over_v"] == pytest.approx([0.03] * 3, abs=1e-4)


# nov_dt: the shortest gap of PH1 against PH2 and the active gated copy, two periods, two ratios

NOV = BENCHES / "nov_dt.spice"
NOV_START, NOV_PERIOD, NOV_PH1_HIGH, NOV_GAP = 100e-9, 600e-9, 250e-9, 15e-9

# gaps in ns of the two measured periods (a, b): PH1 falling to PH2 and to the copy rising,
# then PH2 and the copy falling to PH1 rising
NOV_KEYS = ["rise_ph2_a", "rise_copy_a", "rise_ph2_b", "rise_copy_b",
            "fall_ph2_a", "fall_copy_a", "fall_ph2_b", "fall_copy_b"]
NOV_BASE = [12.0, 13.0, 14.0, 11.5, 10.5, 12.5, 13.5, 11.0]


def nov_case(worst):
    """Base gaps with one of them made the shortest, at 8 ns."""
    gaps = dict(zip(NOV_KEYS, NOV_BASE))
    gaps[worst] = 8.0
    return gaps


def nov_times(gaps):
    """Edge times of PH2 and the copy over five periods; the third and fourth are measured."""
    ph2, copy = [], []
    for period in range(5):
        start = NOV_START + period * NOV_PERIOD
        fall = start + NOV_PH1_HIGH
        name = {2: "a", 3: "b"}.get(period)
        gap = (lambda kind: gaps[f"{kind}_{name}"] * 1e-9) if name else (lambda kind: NOV_GAP)
        ph2 += [fall + gap("rise_ph2"), start + NOV_PERIOD - gap("fall_ph2")]
        copy += [fall + gap("rise_copy"), start + NOV_PERIOD - gap("fall_copy")]
    return ph2, copy


def blended_pwl(times_3x, times_2x, amplitude):
    """A pulse train whose edge times follow rsel: times_3x at rsel 0, times_2x at rsel 1."""
    points = ["0 0"]
    level = 0
    for t0, t1 in zip(times_3x, times_2x):
        new = amplitude if level == 0 else 0
        for offset, value in ((-0.5e-9, level), (0.5e-9, new)):
            points.append(f"{{{t0 + offset:.12g} + rsel * {t1 - t0:.12g}}} {value}")
        level = new
    return "pwl(" + " ".join(points) + ")"


def nov_circuit(gaps_3x, gaps_2x):
    ph1_edges = []
    for period in range(6):
        start = NOV_START + period * NOV_PERIOD
        ph1_edges += [(start, VDD), (start + NOV_PH1_HIGH, 0)]
    ph2_3x, copy_3x = nov_times(gaps_3x)
    ph2_2x, copy_2x = nov_times(gaps_2x)
    return f""".param vdd={VDD}
{deck_lines(NOV, ".param rsel", "Vdd ")}
Vck ck 0 0
Vph1 ph1 0 {pwl(0, ph1_edges[:-1], 1e-9)}
Vph2 ph2 0 {blended_pwl(ph2_3x, ph2_2x, "{vdd}")}
V3x ph2_3x 0 {blended_pwl(copy_3x, copy_2x, "{vdd * (1 - rsel)}")}
V2x ph2_2x 0 {blended_pwl(copy_3x, copy_2x, "{vdd * rsel}")}"""


# each gap is the shortest once, each ratio in turn
NOV_PAIRS = [(NOV_KEYS[i], NOV_KEYS[(i + 3) % 8]) for i in range(8)]


@pytest.mark.parametrize("worst_3x, worst_2x", NOV_PAIRS)
def test_nov_dt_picks(tmp_path, worst_3x, worst_2x):
    cases = [nov_case(worst_3x), nov_case(worst_2x)]
    found = run_measurement(tmp_path, NOV, nov_circuit(*cases))
    for rsel, gaps in enumerate(cases):
        rises = min(v for k, v in gaps.items() if k.startswith("rise"))
        falls = min(v for k, v in gaps.items() if k.startswith("fall"))
        assert found[f"dt12_rsel{rsel}_ns"] == pytest.approx([rises], abs=0.02)
        assert found[f"dt21_rsel{rsel}_ns"] == pytest.approx([falls], abs=0.02)
    assert found["dt_min_ns"] == pytest.approx([8.0, 8.0], abs=0.02)
    assert found["idle_output_max_v"] == pytest.approx([0, 0], abs=1e-9)


# drv: slower edge and longer delay into G1

DRV = BENCHES / "drv.spice"


def drv_circuit(rise, fall, delay_rise, delay_fall):
    """IN and G1 with 10-90% edges and half-VSC delays in ns, in both periods."""
    vsc = 2.5
    in_edges, g1_points = [], ["0 0"]
    for start in (20e-9, 220e-9):
        up, down = start + 1e-9, start + 101e-9
        in_edges += [(up, vsc), (down, 0)]
        for middle, length, begin, end in ((up + delay_rise * 1e-9, rise / 0.8, 0, vsc),
                                           (down + delay_fall * 1e-9, fall / 0.8, vsc, 0)):
            half = length * 1e-9 / 2
            g1_points += [f"{middle - half:.12g} {begin}", f"{middle + half:.12g} {end}"]
    return f""".param vsc={vsc}
{deck_lines(DRV, "Vsc ")}
Vin in 0 {pwl(0, in_edges, 0.2e-9)}
Vg1 g1 0 pwl({" ".join(g1_points)})
{deck_lines(DRV, ".tran")}"""


@pytest.mark.parametrize("rise, fall, delay_rise, delay_fall", [
    (1.20, 0.90, 0.45, 0.80),
    (0.90, 1.20, 0.80, 0.45),
])
def test_drv_picks(tmp_path, rise, fall, delay_rise, delay_fall):
    found = run_measurement(tmp_path, DRV, drv_circuit(rise, fall, delay_rise, delay_fall))
    assert found["rise_ns"] == pytest.approx([rise], abs=0.005)
    assert found["fall_ns"] == pytest.approx([fall], abs=0.005)
    assert found["edge_ns"] == pytest.approx([1.20], abs=0.005)
    assert found["delay_rise_ns"] == pytest.approx([delay_rise], abs=0.005)
    assert found["delay_fall_ns"] == pytest.approx([delay_fall], abs=0.005)
    assert found["delay_ns"] == pytest.approx([0.80], abs=0.005)


# a waveform that never crosses voids the deck's figures

def test_drv_g1_that_never_rises_fails(tmp_path):
    circuit = drv_circuit(1.0, 1.0, 0.5, 0.5)
    circuit = re.sub(r"^Vg1 .*$", "Vg1 g1 0 0", circuit, flags=re.M)
    with pytest.raises(pytest.fail.Exception, match="ngspice failed"):
        run_measurement(tmp_path, DRV, circuit)

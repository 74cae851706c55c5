#!/usr/bin/env python3
"""model bench: ag_model fed by this corner's block runs, around ag_search, against one whole-core T_R."""

import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measure.blocks import (CELL_CORE, LEVELS, OPTIONS, code_sources,  # noqa: E402
                            oscillator_table, stage_fit, trip_figures)
from measure.spice import (Corner, SimulationError, deck_body, figures, run_deck,  # noqa: E402
                           spice_number)
from measure.waves import MeasureError, crossings, read_raw  # noqa: E402

# light levels with the ratio that RSEL selects there
LIGHTS = ((150, False), (300, False), (450, False), (600, True))
# the whole-core T_R run: light, 2x, capacitance code, oscillator code
TR_CASE = (450, False, 7, 4)
PV_CELL = ROOT / "benches" / "pv_cell.spice"
# The stage runs for the bank's capacitance hold the cell at the middle of the 3x range. At
# 0.9 V the stack drives VSC with only 0.2 V, and the plates' charge is a tenth of a packet.
STAGE_VPV = 1.15
CLOCK_S = 250e-9
SOURCES = ["rtl/ag_search.sv", "model/ag_model.sv", "tb/ag_model_tb.sv"]
NOMINAL_DUMP_US = 4.0
LOAD_A = 100e-6
VH = 2.6

# the cell of the bench (pv_cell.spice), for its maximum power point
I_PH_PER_LUX = 0.1e-6
N_VT = 0.3102
I_SAT = 119e-9
R_SERIES = 2e3
R_SHUNT = 20e6


def switch_resistances(corner):
    """Loop resistances of the three phases and the unit switch, from the ron deck.

    3x runs between about 0.9 and 1.3 V of cell, so its loops are read at 1.15 V; 2x serves
    above 1.3 V and is read there. Each is the mean of VSC at 2.4 and 2.6 V. Phase 1 charges
    a bank through a top switch (S1 or S3) and a bottom switch (S2, S4 alike); 3x phase 2 goes
    through S5, S6 and S7; 2x phase 2 puts bank 1 through S5 and S9 and bank 2 through S8 and
    S7, with S9 taken as S7 (both 10 um PMOS to VSC).
    """
    log = run_deck(corner, "ron", deck_body(ROOT / "benches" / "ron.spice"))
    line = re.compile(r"at vsc ([\d.]+) vpv ([\d.]+): s1 (\S+) s2 (\S+) s3 (\S+) s5 (\S+) "
                      r"s6 (\S+) s7 (\S+) s8 (\S+)")
    table = {}
    for match in line.finditer(log):
        vpv = float(match.group(2))
        values = [float(text) for text in match.groups()[2:]]
        table.setdefault(vpv, []).append(dict(zip(("s1", "s2", "s3", "s5", "s6", "s7", "s8"), values)))
    units = [value for name, value in figures(log) if name == "r_unit_ohm"]
    if sorted(table) != [0.9, 1.15, 1.3, 1.4] or any(len(rows) != 2 for rows in table.values()):
        raise SimulationError(f"ron deck printed resistances at {sorted(table)}, "
                              "expected four cell levels twice")
    if len(units) != 16:
        raise SimulationError(f"ron deck printed {len(units)} unit resistances, expected 16")

    def mean(vpv, name):
        return sum(row[name] for row in table[vpv]) / 2

    low, high = 1.15, 1.3
    return {
        "r_charge": (mean(low, "s1") + mean(low, "s3")) / 2 + mean(low, "s2"),
        "r_stack": mean(low, "s5") + mean(low, "s6") + mean(low, "s7"),
        "r_parallel": (mean(high, "s5") + mean(high, "s8")) / 2 + mean(high, "s7"),
        "r_unit": float(np.median(units)),
    }


def lower_threshold(corner):
    """Where DUMP falls on the hyst deck's 50 mV/us ramp down, the load's own slope."""
    body = deck_body(ROOT / "benches" / "hyst.spice")
    if body.count(".endc") != 1:
        raise SimulationError("the hyst deck has no single .endc to print its threshold before")
    body = body.replace(".endc", 'echo "trip_down_v = $&vsc_down"\n.endc')
    found = dict(figures(run_deck(corner, "hyst", body)))
    if "trip_down_v" not in found:
        raise SimulationError("hyst run printed no trip_down_v")
    return found["trip_down_v"]


def plate_capacitance(netlist):
    """The Metal5 plate of one unit, read from ag_capbank in the netlist."""
    block = re.search(r"^\.subckt ag_capbank .*?^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise SimulationError("no ag_capbank in the netlist")
    plates = re.findall(r"^CP\d+\s+\S+\s+\S+\s+(\S+)", block.group(0), re.MULTILINE)
    if len(plates) != 8:
        raise SimulationError(f"ag_capbank holds {len(plates)} plate capacitors, expected 8")
    values = {spice_number(text) for text in plates}
    if len(values) != 1:
        raise SimulationError(f"ag_capbank's plates differ: {sorted(values)}")
    return values.pop()


def block_parameters(corner):
    """Every figure the model reads, from block runs at this corner."""
    with ThreadPoolExecutor(2) as pool:
        lower = pool.submit(lower_threshold, corner)
        trip = pool.submit(trip_figures, corner)
        switches = pool.submit(switch_resistances, corner)
        table = oscillator_table(corner, tuple(range(8)))
        plate = plate_capacitance(corner.netlist)
        bank, r_fsl, drive_w = stage_fit(corner, table[0], table[7], STAGE_VPV, plate)
        parameters = {
            "c_unit": bank / 8,
            "c_plate": plate,
            **switches.result(),
            "v_high": trip.result()["trip_up_v"],
            "v_low": lower.result(),
            "e_drive": drive_w / table[0],
            "i_comp": trip.result()["i_bias_ua"] * 1e-6,
        }
    parameters.update({f"f{code}": table[code] for code in range(8)})
    print(f"stage_r_fsl_kohm = {r_fsl / 1e3:.4f}")
    return parameters


def compile_model(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not installed")
    image = folder / "ag_model_tb.vvp"
    command = ["iverilog", "-g2012", "-s", "ag_model_tb", "-o", str(image)]
    run = subprocess.run(command + [str(ROOT / source) for source in SOURCES],
                         capture_output=True, text=True)
    (folder / "ag_model_tb.compile.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not image.exists():
        raise SimulationError(f"the model bench did not compile: {run.stderr.strip()[:300]}")
    return image


def run_model(image, folder, lux, ratio_2x, mode):
    name = f"model_{mode}_{lux}"
    command = ["vvp", "-n", str(image), f"+lux={lux}", f"+mode={mode}",
               f"+model_parameters={folder / 'model_parameters.txt'}"]
    if ratio_2x:
        command.append("+ratio_2x")
    run = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=1800)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or "ag_model_tb complete" not in log:
        raise SimulationError(f"{name} did not reach its end, see {folder / name}.log")
    return log


SWEEP_LINE = re.compile(r"^code (\d) (\d) power_uw (\S+) cell_uw (\S+) tr_us (\S+) dump_us (\S+) "
                        r"periods (\d+) vpv (\S+) vsc_max (\S+)$", re.MULTILINE)
LOCK_LINE = re.compile(r"^lock (\d) (\d) vsc_max (\S+) search_ms (\S+)$", re.MULTILINE)


def parse_sweep(log):
    codes = {}
    for match in SWEEP_LINE.finditer(log):
        c, f = int(match.group(1)), int(match.group(2))
        power, cell, tr, dump = (float(match.group(k)) for k in (3, 4, 5, 6))
        codes[(c, f)] = {"power": power, "cell": cell, "tr": tr, "dump": dump,
                         "periods": int(match.group(7)), "vpv": float(match.group(8))}
    if len(codes) != 64:
        raise MeasureError(f"the sweep printed {len(codes)} codes, expected 64")
    return codes


def parse_lock(log):
    matches = LOCK_LINE.findall(log)
    if len(matches) != 1:
        raise MeasureError(f"the search printed {len(matches)} lock lines, expected one")
    c, f, vsc_max, search_ms = matches[0]
    return (int(c), int(f)), float(vsc_max), float(search_ms)


def scaled_tr(row):
    """T_R scaled to the nominal dump, as the search's ratio of counts reads it."""
    if row["dump"] <= 0:
        return float("inf")
    return row["tr"] * NOMINAL_DUMP_US / row["dump"]


SWEEP_ORDER = [(c, f) for f in range(8) for c in range(8)]


def order_errors(codes, pairs):
    """Pairs where delivered power rose and the scaled T_R did not fall.

    Power counts as risen when it rose by more than one CLK period of the lower code's T_R,
    the least change that a count of T_R can show; two codes closer than that are a tie to
    any T_R counter. Codes that deliver nothing (no DUMP period within the wait) have no T_R
    and are left out.
    """
    errors = 0
    for a, b in pairs:
        low, high = sorted((codes[a], codes[b]), key=lambda row: row["power"])
        if low["power"] <= 0:
            continue
        if high["power"] > low["power"] * (1 + CLOCK_S / (low["tr"] * 1e-6)) \
                and scaled_tr(high) >= scaled_tr(low):
            errors += 1
    return errors


def cell_mpp(lux):
    """The bench cell's maximum power at this light, from its diode equation."""
    diode = np.linspace(0.0, 2.5, 250001)
    current = I_PH_PER_LUX * lux - I_SAT * np.expm1(diode / N_VT) - diode / R_SHUNT
    voltage = diode - current * R_SERIES
    return float(np.max(voltage * current))


TR_DECK = """
* whole core from the bench cell at {lux} lux, ratio {ratio}, code ({c}, {f}), for one T_R
""" + CELL_CORE + """
* DUMP-high time, 1 V a microsecond; low time after the first dump; high time after that.
* The run stops at the second DUMP fall, so it holds one whole period from VL to VL.
Bdumped 0 dumped i = 1u*(v(dump) > {vdd}/2 ? 1 : 0)
Cdumped dumped 0 1p
Bafter 0 after i = 1u*(v(dumped) > 2 ? 1 : 0)*(v(dump) < {vdd}/2 ? 1 : 0)
Cafter after 0 1p
Bsecond 0 second i = 1u*(v(after) > 1 ? 1 : 0)*(v(dump) > {vdd}/2 ? 1 : 0)
Csecond second 0 1p
Bstop stop 0 v = (v(second) > 2 ? 1 : 0)*(v(dump) < {vdd}/2 ? 1 : 0)

* Cbuff starts 30 mV above VH, so the first dump comes as soon as the comparator is awake,
* and the cell at the model's operating point for this code
.ic v(vsc)=2.63 v(vpv)={vpv} v(xdut.xconv.c1t)={vpv} v(xdut.xconv.c2t)={vpv}
+ v(xdut.xconv.c1b)=0 v(xdut.xconv.c2b)=0 v(dumped)=0 v(after)=0 v(second)=0
.tran 5n {stop} 0 20n
.control
set num_threads=1
option {options}
save v(vsc) v(vpv) v(dump) v(stop)
stop when v(stop) > 0.5
run
write {raw} v(vsc) v(vpv) v(dump)
.endc
"""


def transistor_tr(corner, lux, ratio_2x, c, f, vpv, tr_guess_us):
    """T_R of the whole core between its first two DUMP falls, both at the lower trip."""
    raw = corner.folder / "tr_core.raw"
    body = TR_DECK.format(lux=lux, ratio="2x" if ratio_2x else "3x", c=c, f=f,
                          rsel=corner.vdd if ratio_2x else 0, vdd=corner.vdd, vh=VH, vl=2.4,
                          load=LOAD_A, codes=code_sources(c, f, corner.vdd), vpv=f"{vpv:.4f}",
                          stop=f"{(15 + 2.5 * tr_guess_us) * 1e-6:.4g}", options=OPTIONS, raw=raw)
    run_deck(corner, "tr_core", body, LEVELS + [PV_CELL], timeout=None)
    waves = read_raw(raw, ["v(vsc)", "v(vpv)", "v(dump)"])
    falls = crossings(waves["time"], waves["v(dump)"], corner.vdd / 2, -1)
    if len(falls) < 2:
        raise MeasureError(f"the whole-core T_R run shows {len(falls)} DUMP falls, expected two")
    return 1e6 * (falls[1] - falls[0]), float(np.mean(waves["v(vpv)"]))


def main():
    corner = Corner()
    folder = corner.folder.resolve()
    parameters = block_parameters(corner)
    text = "".join(f"{name} {value:.6e}\n" for name, value in parameters.items())
    (folder / "model_parameters.txt").write_text(text)
    for name, value in parameters.items():
        print(f"model parameter {name}: {value:.5g}")

    image = compile_model(folder)

    # The whole-core T_R run starts from the model's state at its light and code, so that
    # sweep comes first; the run then goes on beside the other model runs.
    lux, ratio_2x, c, f = TR_CASE
    first = (lux, ratio_2x, "sweep")
    logs = {first: run_model(image, folder, *first)}
    row = parse_sweep(logs[first])[(c, f)]
    jobs = [(light, ratio, mode) for light, ratio in LIGHTS for mode in ("sweep", "search")
            if (light, ratio, mode) != first]
    with ThreadPoolExecutor(4) as pool:
        core = pool.submit(transistor_tr, corner, lux, ratio_2x, c, f, row["vpv"], row["tr"])
        logs.update(zip(jobs, pool.map(lambda job: run_model(image, folder, *job), jobs)))
        tr_core, vpv_core = core.result()

    tracks, cells, errors, all_errors = [], [], 0, 0
    sweeps = {}
    for lux, ratio_2x in LIGHTS:
        codes = parse_sweep(logs[(lux, ratio_2x, "sweep")])
        sweeps[lux] = codes
        lock, vsc_max, search_ms = parse_lock(logs[(lux, ratio_2x, "search")])
        best = max(codes, key=lambda code: codes[code]["power"])
        track = 100 * codes[lock]["power"] / codes[best]["power"]
        cell = 100 * codes[lock]["cell"] / (1e6 * cell_mpp(lux))
        light_errors = order_errors(codes, zip(SWEEP_ORDER, SWEEP_ORDER[1:]))
        errors += light_errors
        all_errors += order_errors(codes, [(a, b) for i, a in enumerate(SWEEP_ORDER)
                                           for b in SWEEP_ORDER[i + 1:]])
        tracks.append(track)
        cells.append(cell)
        print(f"lock_{lux}_c = {lock[0]}")
        print(f"lock_{lux}_f = {lock[1]}")
        print(f"best_{lux}_c = {best[0]}")
        print(f"best_{lux}_f = {best[1]}")
        print(f"best_{lux}_uw = {codes[best]['power']:.4f}")
        print(f"track_{lux}_pct = {track:.3f}")
        print(f"track_cell_{lux}_pct = {cell:.3f}")
        print(f"tr_order_errors_{lux} = {light_errors}")
        print(f"search_vsc_max_{lux}_v = {vsc_max:.4f}")
        print(f"search_{lux}_ms = {search_ms:.2f}")

    # one whole-core T_R against the model's at the same light and code
    print(f"tr_model_us = {row['tr']:.4f}")
    print(f"tr_core_us = {tr_core:.4f}")
    print(f"tr_vpv_model_v = {row['vpv']:.4f}")
    print(f"tr_vpv_core_v = {vpv_core:.4f}")
    print(f"tr_err_pct = {100 * abs(row['tr'] - tr_core) / tr_core:.3f}")
    print(f"track_pct = {min(tracks):.3f}")
    print(f"track_cell_pct = {min(cells):.3f}")
    print(f"tr_order_errors = {errors}")
    print(f"tr_order_errors_any_pair = {all_errors}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""eff bench: power conversion efficiency at a 0.9 V cell, ratio 3x and 20 uW out."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measure.blocks import (CELL_CORE, LEVELS, OPTIONS, SUPPLIES, VPV, code_sources,  # noqa: E402
                            comparator_power, oscillator_table, stage_fit)
from measure.spice import Corner, SimulationError, figures, run_deck  # noqa: E402
from measure.waves import (MeasureError, crossings, efficiency, read_raw,  # noqa: E402
                           window_mean)

TARGET_UW = 20.0
WINDOW_UW = (19.0, 21.0)
LOAD_A = 100e-6
CBUFF = 2e-9
VH, VL = 2.6, 2.4
VSC0 = 2.63
PV_CELL = ROOT / "benches" / "pv_cell.spice"
# The bright case: the code with the largest packet that a search may visit, which is the
# whole bank at the lowest frequency. Its first whole packet starts 15 mV below VH, which
# stays under the comparator's trip with its nominal offset at every corner.
BRIGHT_CODE = (7, 0)
BRIGHT_VSC0 = 2.585


# Codes run first: the bright case's code 0 and the codes from 3 up. Codes 1 and 2 are run
# only if code 3 can already reach the window; otherwise no code at their lower frequencies
# can be picked, and their runs (55 of the 159 us that the eight codes simulate) are spared.
FIRST_CODES = (0, 3, 4, 5, 6, 7)
LOW_CODES = (1, 2)


def predicted_uw(units, frequency, bank, r_fsl, drive_w, drive_f, comparator_w):
    """Load power from the stage model, less drive and comparator power.

    Between dumps Cbuff charges from VL to VH through the stage's Thevenin source (3 VPV
    behind R_out), so the mean power over a charge is Cbuff (VH^2 - VL^2) / 2 over
    R_out Cbuff ln((3 VPV - VL) / (3 VPV - VH)). At VPV 0.9 V that is 9% below the power at
    the middle of the window.
    """
    r_ssl = 2 / (units / 8 * bank * frequency)
    r_out = np.hypot(r_ssl, r_fsl)
    charge = (VH ** 2 - VL ** 2) / 2 / (r_out * np.log((3 * VPV - VL) / (3 * VPV - VH)))
    return (charge - drive_w * frequency / drive_f - comparator_w) * 1e6


CORE = """
* whole core from a 0.9 V cell, ratio 3x, code ({c}, {f})
Vpv pvs 0 {vpv}
Rpv pvs vpv 2
Cin vpv 0 10n
""" + SUPPLIES + """Rrsel 0 rsel 1k
{codes}
Xdut vpv vsc vsca vscd vdd 0 vh vl pd rsel f0 f1 f2 c0 c1 c2 c3 c4 c5 c6 dump ag_core

* The first integrator counts DUMP-high time (1 V a microsecond), so it passes 6 V only
* during the second dump. The second counts time after the second fall, and the run ends
* {tail_us} us later, past the first ph2 rise that closes the window.
Bdumped 0 dumped i = 1u*(v(dump) > {vdd}/2 ? 1 : 0)
Cdumped dumped 0 1p
Bafter 0 after i = 1u*(v(dumped) > 6 ? 1 : 0)*(v(dump) < {vdd}/2 ? 1 : 0)
Cafter after 0 1p

* Cbuff starts 30 mV above VH: the first phases after the release take about 40 mV from it
* at tt, and the first dump should come as soon as the comparator is awake
.ic v(vsc)={vsc0} v(vpv)={vpv} v(xdut.xconv.c1t)={vpv} v(xdut.xconv.c2t)={vpv}
+ v(xdut.xconv.c1b)=0 v(xdut.xconv.c2b)=0 v(dumped)=0 v(after)=0
.tran 5n {stop} 0 {max_step}
.control
set num_threads=1
option {options}
save v(vsc) v(vpv) v(dump) v(after) v(xdut.ph2) i(vpv) i(vdd) i(vvh) i(vvl) i(vsca) i(vscd)
stop when v(after) > {tail_us}
run
write {raw} v(vsc) v(vpv) v(dump) v(xdut.ph2) i(vpv) i(vdd) i(vvh) i(vvl) i(vsca) i(vscd)
.endc
"""

BRIGHT = """
* whole core from the bench cell at 600 lux, ratio 2x, code ({c}, {f}), from just below VH
""" + CELL_CORE + """
* DUMP-high time, 1 V a microsecond: the run ends 1 us into the first dump
Bdumped 0 dumped i = 1u*(v(dump) > {vdd}/2 ? 1 : 0)
Cdumped dumped 0 1p

* Power-down clears the code, so the first ph2 after the release refills seven empty units
* from VSC and delivers no packet. A bench source holds VSC at {vsc0} V through 100 ohm
* until ph1 has been high for 0.5 us, so the next ph2, the first whole packet, starts there.
Bph1 0 seen i = 1u*(v(xdut.ph1) > {vdd}/2 ? 1 : 0)
Cseen seen 0 1p
Bhold vsc 0 i = (v(vsc) - {vsc0})/100*(v(seen) < 0.5 ? 1 : 0)

.ic v(vsc)={vsc0} v(vpv)={vpv} v(xdut.xconv.c1t)={vpv} v(xdut.xconv.c2t)={vpv}
+ v(xdut.xconv.c1b)=0 v(xdut.xconv.c2b)=0 v(dumped)=0 v(seen)=0
.tran 5n {stop} 0 {max_step}
.control
set num_threads=1
option {options}
save v(vsc) v(vpv) v(dump) v(dumped) v(seen) v(xdut.ph2)
stop when v(dumped) > 1
run
write {raw} v(vsc) v(vpv) v(dump) v(seen) v(xdut.ph2)
.endc
"""

# Cell voltage at the bright code: the bench cell against the stage's slow-switching-limit
# current in 2x, VSC at VH. The fast-switching part is left out, so the estimate is high
# by a few tens of mV and the first packet errs large.
BRIGHT_CELL = """
* bench cell at 600 lux against the 2x stage at code ({c}, {f})
Xcell vpv 0 pv_cell lux=600
Bstage vpv 0 i = max(2*(2*v(vpv) - {vh})/{r_ssl}, 0)
.control
set num_threads=1
op
let bright_cell_v = v(vpv)
echo "bright_cell_v = $&bright_cell_v"
.endc
"""

def full_run(corner, c, f, expected_uw, vsc0=VSC0, max_step="20n", period=None):
    """Simulate ag_core with its load from just above VH to past the second end of a dump.

    Efficiency is taken over one whole DUMP period that starts and ends at the first ph2
    rise after a falling edge of DUMP, so both ends sit at the same converter phase and
    VSC at the same lower trip point. The energy that Cbuff gains over that window is
    small but is counted as delivered, so the figure is that of the steady state.
    """
    charge = CBUFF * (VH - VL) * (VH + VL) / 2 / max(expected_uw * 1e-6, 5e-6)
    period = period or 2e-6
    tail_us = 1.25 * period * 1e6
    stop = 20e-6 + 2.5 * charge + 2 * period
    raw = corner.folder / f"eff_core_{c}_{f}.raw"
    body = CORE.format(c=c, f=f, vpv=VPV, vdd=corner.vdd, vh=VH, vl=VL, load=LOAD_A,
                       codes=code_sources(c, f, corner.vdd), vsc0=vsc0, stop=stop, raw=raw,
                       options=OPTIONS, max_step=max_step, tail_us=f"{tail_us:.3f}")
    # no time-out of its own: the bench's time-out bounds this run
    run_deck(corner, f"eff_core_{c}_{f}", body, LEVELS, timeout=None)
    names = ["v(vsc)", "v(vpv)", "v(dump)", "v(xdut.ph2)", "i(vpv)", "i(vdd)", "i(vvh)",
             "i(vvl)", "i(vsca)", "i(vscd)"]
    waves = read_raw(raw, names)
    time = waves["time"]
    vsc = waves["v(vsc)"]
    dump = waves["v(dump)"]
    load = vsc * LOAD_A / 2 * (1 + np.tanh((dump - corner.vdd / 2) / 0.06))
    supplies = {
        "vpv": -waves["i(vpv)"] * VPV,
        "vdd": -waves["i(vdd)"] * corner.vdd,
        "vh": -waves["i(vvh)"] * VH,
        "vl": -waves["i(vvl)"] * VL,
    }
    _, p_load, drawn, (start, stop_t) = efficiency(
        time, dump, corner.vdd / 2, load, supplies, periods=1, direction=-1,
        phase=(waves["v(xdut.ph2)"], corner.vdd / 2))
    v_start, v_stop = np.interp([start, stop_t], time, vsc)
    p_store = CBUFF * (v_stop ** 2 - v_start ** 2) / 2 / (stop_t - start)
    inside = (time >= start) & (time <= stop_t)
    drive = window_mean(time, waves["i(vscd)"] * vsc, start, stop_t)
    comparator = window_mean(time, waves["i(vsca)"] * vsc, start, stop_t)
    vpv_mean = window_mean(time, waves["v(vpv)"], start, stop_t)
    references = {name: window_mean(time, supplies[name], start, stop_t) for name in ("vh", "vl")}
    delivered = p_load + p_store
    return {
        "eff_pct": 100 * delivered / sum(drawn.values()),
        "pout_uw": 1e6 * delivered,
        "vpv_v": vpv_mean,
        "vsc_min_v": float(vsc[inside].min()),
        "vsc_max_window_v": float(vsc[inside].max()),
        "p_load_uw": 1e6 * p_load,
        "p_store_uw": 1e6 * p_store,
        "p_vpv_uw": 1e6 * drawn["vpv"],
        "p_vdd_uw": 1e6 * drawn["vdd"],
        "p_vh_uw": 1e6 * references["vh"],
        "p_vl_uw": 1e6 * references["vl"],
        "p_ref_counted_uw": 1e6 * (drawn["vh"] + drawn["vl"]),
        "p_drive_uw": 1e6 * drive,
        "p_comp_uw": 1e6 * comparator,
        "loss_stage_uw": 1e6 * (drawn["vpv"] - delivered - drive - comparator),
        "t_r_us": 1e6 * (stop_t - start),
    }


def bright_cell_voltage(corner, c, f, bank, frequency):
    """Bench cell voltage at 600 lux against the 2x stage at code (c, f)."""
    r_ssl = 1 / (2 * (c + 1) / 8 * bank * frequency)
    body = BRIGHT_CELL.format(c=c, f=f, vh=VH, r_ssl=f"{r_ssl:.6g}")
    found = dict(figures(run_deck(corner, "eff_bright_cell", body, [PV_CELL])))
    if "bright_cell_v" not in found:
        raise SimulationError("bright cell run printed no bright_cell_v")
    return found["bright_cell_v"]


def bright_run(corner, c, f, vpv, period):
    """The whole core at 600 lux in 2x from just below VH through the first DUMP rise.

    The packet that crosses VH lands on Cbuff at once, before the comparator can act, so
    VSC's peak is the start plus the whole crossing packet. The peak is read from the
    release of the bench hold on.
    """
    raw = corner.folder / f"eff_bright_{c}_{f}.raw"
    body = BRIGHT.format(c=c, f=f, lux=600, rsel=corner.vdd, vpv=f"{vpv:.4f}", vdd=corner.vdd,
                         vh=VH, vl=VL, load=LOAD_A, codes=code_sources(c, f, corner.vdd),
                         vsc0=BRIGHT_VSC0, stop=20e-6 + 3 * period, raw=raw,
                         options=OPTIONS, max_step="20n")
    run_deck(corner, f"eff_bright_{c}_{f}", body, LEVELS + [PV_CELL], timeout=None)
    waves = read_raw(raw, ["v(vsc)", "v(vpv)", "v(dump)", "v(seen)", "v(xdut.ph2)"])
    time = waves["time"]
    vsc = waves["v(vsc)"]
    free = crossings(time, waves["v(seen)"], 0.5, +1)
    if not len(free):
        raise MeasureError("the bench hold on VSC was never released in the bright run")
    rises = crossings(time, waves["v(xdut.ph2)"], corner.vdd / 2, +1)
    after = rises[rises > free[0]]
    if not len(after):
        raise MeasureError("no ph2 rise after the hold in the bright run")
    # the banks share their charge with Cbuff within some 100 ns of the ph2 rise
    packet_start = after[0]
    packet_end = packet_start + min(period / 2, 1e-6)
    held = (time >= packet_start) & (time <= packet_end)
    if time[-1] < packet_end:
        raise MeasureError("the bright run ended inside its first whole packet")
    return {
        "vsc_max_bright_v": float(vsc[time >= free[0]].max()),
        "bright_packet_mv": 1e3 * (float(vsc[held].max()) - float(np.interp(packet_start, time, vsc))),
        "bright_vpv_v": float(np.interp(packet_start, time, waves["v(vpv)"])),
    }


def main():
    corner = Corner()
    with ThreadPoolExecutor(2) as pool:
        comparator = pool.submit(comparator_power, corner)
        table = oscillator_table(corner, FIRST_CODES)
        f_ref = min(table.values(), key=lambda hz: abs(hz - 520e3))
        bank, r_fsl, drive_w = stage_fit(corner, f_ref, table[7])
        comparator_w = comparator.result()
    # the highest power at code 3, over every capacitance code; lower frequencies give less
    reach_3 = max(predicted_uw(c + 1, table[3], bank, r_fsl, drive_w, f_ref, comparator_w)
                  for c in range(8))
    if reach_3 >= WINDOW_UW[0] + 0.2:
        table.update(oscillator_table(corner, LOW_CODES))
    else:
        print(f"oscillator codes 1 and 2 not run: code 3 gives at most {reach_3:.2f} uW")
    print("oscillator table (kHz): " + " ".join(f"{f}: {table[f] / 1e3:.1f}" for f in sorted(table)))
    print(f"stage_bank_pf = {bank * 1e12:.2f}")
    print(f"stage_r_fsl_kohm = {r_fsl / 1e3:.3f}")
    print(f"comparator_uw = {comparator_w * 1e6:.4f}")

    # when no code is predicted to reach the window the bench fails without a whole-core run
    reach = max(predicted_uw(c + 1, frequency, bank, r_fsl, drive_w, f_ref, comparator_w)
                for frequency in table.values() for c in range(8))
    print(f"pout_max_predicted_uw = {reach:.4f}")
    if reach < WINDOW_UW[0]:
        print(f"no code can give {WINDOW_UW[0]}-{WINDOW_UW[1]} uW: the block runs predict at most "
              f"{reach:.2f} uW", file=sys.stderr)
        return 1

    candidates = []
    for f, frequency in sorted(table.items()):
        for c in range(8):
            guess = predicted_uw(c + 1, frequency, bank, r_fsl, drive_w, f_ref, comparator_w)
            # Inside the window the lowest frequency wins, since drive power goes with f.
            # The stage model came within 0.5% of the whole core at tt and ff_hot and 3%
            # at ss_cold; a 1% margin is kept at each edge of the window.
            inside = WINDOW_UW[0] + 0.2 <= guess <= WINDOW_UW[1] - 0.2
            candidates.append((not inside, f if inside else abs(guess - TARGET_UW), -c, c, f, guess))
    *_, c, f, guess = min(candidates)
    print(f"code: c {c} f {f}, predicted {guess:.2f} uW")

    # the bright case runs beside the efficiency run
    c_bright, f_bright = BRIGHT_CODE
    vpv_bright = bright_cell_voltage(corner, c_bright, f_bright, bank, table[f_bright])
    print(f"bright_cell_v = {vpv_bright:.4f}")
    with ThreadPoolExecutor(2) as pool:
        bright = pool.submit(bright_run, corner, c_bright, f_bright, vpv_bright,
                             1 / table[f_bright])
        result = full_run(corner, c, f, guess, period=1 / table[f])
        result.update(bright.result())
    result["vsc_max_v"] = max(result["vsc_max_window_v"], result["vsc_max_bright_v"])

    print(f"code_c = {c}")
    print(f"code_f = {f}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    if not WINDOW_UW[0] <= result["pout_uw"] <= WINDOW_UW[1]:
        print(f"code ({c}, {f}) gave {result['pout_uw']:.2f} uW, outside {WINDOW_UW[0]}-"
              f"{WINDOW_UW[1]} uW", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError, OSError) as error:
        print(f"eff: {error}", file=sys.stderr)
        sys.exit(1)

"""Block runs that feed the eff and model benches: oscillator, stage and comparator."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure.spice import SimulationError, deck_body, figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
LEVELS = [ROOT / "spice" / "ag_conv.spice", ROOT / "spice" / "ag_core.spice"]
VPV = 0.9
VH, VL = 2.6, 2.4


OSC_RANGE = "let first = 0\nlet last = 7\n"


OSC_WINDOW = "let period = 0.77u * 1.39^(7 - code)\n"
OSC_SLOWEST = "let period = 0.77u * 1.39^7\n"


def oscillator_frequency(corner, code):
    """Frequency of one oscillator code, from the osc bench's deck narrowed to that code.

    The deck simulates five nominal periods of the code. A code that runs far slower than its
    nominal period, as with a decoder fault, gets a second run five periods of code 0 long.
    """
    body = deck_body(ROOT / "benches" / "osc.spice")
    if body.count(OSC_RANGE) != 1 or body.count(OSC_WINDOW) != 1:
        raise SimulationError("the osc deck has no single range of codes and window to narrow")
    body = body.replace(OSC_RANGE, f"let first = {code}\nlet last = {code}\n")
    try:
        found = dict(figures(run_deck(corner, f"osc_{code}", body)))
    except SimulationError:
        body = body.replace(OSC_WINDOW, OSC_SLOWEST)
        found = dict(figures(run_deck(corner, f"osc_{code}_long", body)))
    try:
        return found[f"f{code}_khz"] * 1e3
    except KeyError as error:
        raise SimulationError(f"oscillator run printed no {error}") from error


def oscillator_table(corner, codes):
    """Frequency of each oscillator code asked for at this corner, one run a code, side by side.

    Each code resets the deck and starts the bias again, so a run of one code is the same
    transient as that code's turn in the osc bench's loop; side by side, the runs let the
    whole-core run start some minutes earlier in CI. Returns {code: frequency}.
    """
    with ThreadPoolExecutor(len(codes)) as pool:
        found = pool.map(lambda code: oscillator_frequency(corner, code), codes)
        return dict(zip(codes, found))


STAGE = """
* stage alone: VSC held, phases from a bench clock, every unit in
Vpv vpv 0 {vpv}
Vsc vsc 0 {vsc_mid}
Vscd vscd 0 {vsc_mid}
Vdd vdd 0 {vdd}
Vp1 p1s 0 pulse(0 {vdd} {dead} 1n 1n {width} {period})
Vp2 p2s 0 pulse(0 {vdd} {half_dead} 1n 1n {width} {period})
Rp1 p1s ph1 1k
Rp2 p2s ph2 1k
Rp3 p2s ph23 1k
Vzero zero 0 0
Rc vdd cen 1k
Xconv vpv vsc vscd vdd 0 ph1 ph2 ph23 zero cen cen cen cen cen cen cen ag_conv
.tran 2n {stop} 0 20n
.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e12
run
meas tran iout avg i(vsc) from={start} to={stop}
meas tran ipv avg i(vpv) from={start} to={stop}
meas tran iscd avg i(vscd) from={start} to={stop}
let pout = iout*{vsc_mid}
let pdrive = -iscd*{vsc_mid}
echo "stage_iout = $&iout"
echo "stage_pdrive = $&pdrive"
.endc
"""


def stage_resistance(corner, frequency, name, vpv=VPV, plate=0.0):
    """R_out of the stage and its gate-drive power, full bank, VSC held at 2.5 V.

    With a plate capacitance per unit given, the charge that bank 2's eight plates carry from
    VSC back to the cell each period is added back, so R_out is that of the banks alone.
    """
    period = 1 / frequency
    dead = 10e-9
    # averaged over periods 8 to 16: at tt, code 4, periods 20 to 40 gave the same output
    # current to 0.011% and drive power to 0.009%, at 45% of the CPU time
    body = STAGE.format(vpv=vpv, vsc_mid=2.5, vdd=corner.vdd, dead=dead,
                        half_dead=period / 2 + dead, width=period / 2 - 2 * dead,
                        period=period, start=8 * period, stop=16 * period)
    found = dict(figures(run_deck(corner, name, body, LEVELS)))
    current = found["stage_iout"] + 8 * plate * (2.5 - vpv) * frequency
    if current <= 0:
        raise SimulationError(f"stage delivers no current ({current:g} A)")
    return (3 * vpv - 2.5) / current, found["stage_pdrive"]


def stage_fit(corner, f_low, f_high, vpv=VPV, plate=0.0):
    """Bank capacitance and fast-switching-limit resistance from R_out at two frequencies.

    R_out^2 = R_SSL^2 + R_FSL^2 with R_SSL = 2 / (C f). Fitting C as well as R_FSL keeps the
    capacitor corner (0.9 and 1.1 times the MIM value) and the charge the bank loses to its
    plates out of R_FSL, which otherwise read 6 to 21 kohm from ss_cold to ff_hot.
    Returns (bank capacitance, R_FSL, drive power at f_low).
    """
    with ThreadPoolExecutor(2) as pool:
        low = pool.submit(stage_resistance, corner, f_low, "stage_low", vpv, plate)
        high = pool.submit(stage_resistance, corner, f_high, "stage_high", vpv, plate)
        (r_low, drive_w), (r_high, _) = low.result(), high.result()
    k2 = (r_low ** 2 - r_high ** 2) / (f_low ** -2 - f_high ** -2)
    if k2 <= 0:
        raise SimulationError(f"stage R_out does not fall with frequency ({r_low:.0f} ohm at "
                              f"{f_low / 1e3:.0f} kHz, {r_high:.0f} ohm at {f_high / 1e3:.0f} kHz)")
    r_fsl = np.sqrt(max(r_high ** 2 - k2 / f_high ** 2, 0.0))
    return 2 / np.sqrt(k2), r_fsl, drive_w


TRIP_MEAS = "meas tran t_dump when v(dump)=0.6 rise=1 from=40u\n"


def trip_figures(corner):
    """The trip deck's figures, with VSC where DUMP first rose on its 1 mV/us creep.

    The trip deck holds VSC at 2.5 V, the middle of the window, while it takes i_bias_ua,
    then creeps up from 2.5 V at 40 us.
    """
    body = deck_body(ROOT / "benches" / "trip.spice")
    if body.count(TRIP_MEAS) != 1:
        raise SimulationError("the trip deck has no single measure of the first DUMP rise")
    body = body.replace(TRIP_MEAS, TRIP_MEAS + 'let trip_up_v = 2.5 + (t_dump - 40u) * 1e3\n'
                        'echo "trip_up_v = $&trip_up_v"\n')
    found = dict(figures(run_deck(corner, "comp", body)))
    missing = {"i_bias_ua", "trip_up_v"} - set(found)
    if missing:
        raise SimulationError(f"trip run printed no {', '.join(sorted(missing))}")
    return found


def comparator_power(corner):
    """Power that ag_comp draws from VSC with DUMP low, VSC at 2.5 V."""
    return trip_figures(corner)["i_bias_ua"] * 1e-6 * (VH + VL) / 2


# supplies, references, Cbuff, load and power-down of both whole-core decks
SUPPLIES = """Vdd vdds 0 {vdd}
Rdd vdds vdd 1
Vvh vhs 0 {vh}
Rvh vhs vh 1k
Cvh vh 0 10p
Vvl vls 0 {vl}
Rvl vls vl 1k
Cvl vl 0 10p
Cbuff vsc 0 2n
Vsca vsc vsca 0
Vscd vsc vscd 0
* load in tanh form: a logistic's exp overflows on a wild Newton iterate of DUMP
Bload vsc 0 i = {load}/2*(1+tanh((v(dump)-{vdd}/2)/0.06))
* power-down released at 1 us, so the bias starts as it does on a wake
Vpd pds 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rpd pds pd 1k
* PD wire load estimate
Cpd pd 0 5f
"""


# Whole-core decks run with a tight truncation-error control: with ngspice's default, a
# step taken across a fast edge that is no breakpoint can fail Newton and never recover
# (doc/notes/convergence.md).
OPTIONS = "method=gear reltol=1e-4 rshunt=1e12 trtol=0.3"


def code_sources(c, f, vdd):
    lines = []
    for bit in range(3):
        level = vdd if (f >> bit) & 1 else 0
        lines.append(f"Vf{bit} f{bit}s 0 {level}\nRf{bit} f{bit}s f{bit} 1k")
    for unit in range(7):
        level = vdd if unit < c else 0
        lines.append(f"Vc{unit} c{unit}s 0 {level}\nRc{unit} c{unit}s c{unit} 1k")
    return "\n".join(lines)


# the whole core from the bench cell, with CIN, supplies, load, ratio pin and code sources
CELL_CORE = """Xcell vpv 0 pv_cell lux={lux}
Cin vpv 0 10n
""" + SUPPLIES + """Vrsel rsels 0 {rsel}
Rrsel rsels rsel 1k
{codes}
Xdut vpv vsc vsca vscd vdd 0 vh vl pd rsel f0 f1 f2 c0 c1 c2 c3 c4 c5 c6 dump ag_core
"""

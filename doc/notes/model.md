# The real-number model and its bench

ag_model is the harvester as the search sees it: the bench cell on CIN, the converter moving
one packet at each oscillator edge, Cbuff, the comparator and the 100 µA load. Its phase is
free against CLK, so the cycle locks to the oscillator as the circuit does, and T_R comes out
in whole switching periods.

## Equations

The cell is the bench's diode equation, I = I_ph − I_S (exp(V_D / nV_T) − 1) − V_D / R_SH with
V = V_D − I R_S, solved by one Newton step a time step.

Phase 1 charges each bank towards VPV through its loop resistance, q = C_bank (VPV − V_bank)
(1 − exp(−T/2 / R C_bank)). Phase 2 stacks the banks on VPV (3x in series, 2x in parallel) and
moves a packet into Cbuff,

    q = C_loop (n VPV − VSC) (1 − exp(−T/2 / R C_loop)),   1/C_loop = 1/CIN + 1/C_stack + 1/Cbuff

with C_stack = C_bank / 2 in 3x and 2 C_bank in 2x. In the slow-switching limit this gives
R_SSL = 2 / (C f) in 3x. DUMP rises part-way through the packet that crosses the upper trip,
and falls when VSC reaches the lower one. Once a period the gate drive takes E_drive from
Cbuff, and the Metal5 plates move charge: a selected unit's plate on bank 1 swings VPV from
the cell, and on bank 2 carries C_plate (VSC − VPV) from Cbuff back to CIN. The comparator
draws its bias from Cbuff all the time. Delivered power is the load's energy over whole DUMP
periods, P = Cbuff (VH + VL)/2 (VH − VL) / T_R to within the overshoot of the crossing packet.

## Where its figures come from

The model bench (`benches/model.py`) simulates these blocks at the corner it runs, through
signoff's header and netlist, then writes one parameter file that the model reads at time 0.
Nothing is kept between runs.

| figure | block run |
|---|---|
| f0 to f7 | osc deck, one run a code |
| c_unit | stage alone (VSC and VPV held), full bank, R_out at codes 0 and 7, VPV 1.15 V, plate charge added back; C = 2 / (R_SSL f) |
| r_charge, r_stack, r_parallel, r_unit | ron deck: switch and unit on-resistances, 3x loops at 1.15 V, 2x at 1.3 V |
| v_high | trip deck: VSC where DUMP first rises on a 1 mV/µs creep |
| v_low | hyst deck: VSC where DUMP falls on the 50 mV/µs ramp of a dump |
| i_comp | trip deck: the comparator's current from VSC at 2.5 V |
| e_drive | stage run at code 0: power from the gate-drive supply over f |
| c_plate | the plate capacitor of ag_capbank in the netlist |

Without a parameter file the model holds the rounded figures of the tt block runs. This is the
environment of the logic bench. With these figures every count of its case "dim light, the
first counts saturated" saturated at 85 lux, so the case now runs at 100 lux, where (0, 0) and
(1, 0) saturate and (2, 0) does not. With rough figures written before the first block runs,
the case "search at 300 lux" locked 1.6% short of its best count and failed its 99% check;
with the tt figures it passes.

A code whose oscillator runs far slower than its nominal period (as under the planted decoder
fault) stopped the osc deck's measure, whose window is five nominal periods; such a code now
gets a second run five periods of code 0 long (measure/blocks.py).

## What the bench prints

At each light level (150, 300 and 450 lux in 3x, 600 lux in 2x) the bench sweeps all 64 codes,
each after a 2 ms settle and over eight DUMP periods, and runs one search from reset with the
unchanged ag_search. `track_pct` is the lowest over the four levels of the delivered power at
the locked code over the best of the 64. `tr_order_errors` counts the consecutive pairs of the
sweep (c fastest, then f) where delivered power rose and T_R, scaled to a 4 µs dump as the
search's ratio of counts reads it, did not fall. A rise counts only when it exceeds one CLK
period of the lower code's T_R, the least change any T_R count can show: at tt two codes at
300 lux, (2, 6) and (3, 6), differ by 0.02% in power with the same T_R, and counted as one
error before this rule. Over all pairs rather than consecutive ones the same rule still finds
about fifty pairs a corner, codes within about 1% whose crossing packets overshoot VH by
different amounts; the bench prints that count as `tr_order_errors_any_pair`.

`tr_err_pct` compares the model's mean T_R at 450 lux, 3x, code (7, 4) with one whole-core
transistor run at the same light and code (the bench cell, from the model's VPV by .ic, T_R
taken between the first two DUMP falls, both at the lower trip). The run's cost goes with
the oscillator edges it simulates. Code 4 (478 kHz) gives about 16 switching periods a T_R
at 450 lux, so one period of quantisation is 6%. It was chosen over code 2 at 300 lux, where
the attempts below were made, because the planted oscillator fault maps code 2 to code 6's
capacitors: in the CI run of 4678bb7 the fault's whole-core runs at 935 kHz took 18 minutes
at tt and ss_cold side by side, and 36 minutes at ff_hot without reaching their end, when
that CI run was stopped. Code 4 maps to code 0 and runs faster under the fault than without it. At
(7, 4) and 450 lux the model gave 37.66, 37.53 and 38.43 µs against the core's 38.64, 37.86
and 38.82 µs at tt, ss_cold and ff_hot (2.5, 0.9 and 1.0%, CI run of 42cf200, schematic).

## The T_R comparison, three attempts

All at tt, 300 lux, code (7, 2), `signoff sim` of the model bench, schematic netlists:

| attempt | change | model T_R | core T_R | tr_err_pct |
|---|---|---|---|---|
| 1 | capacitance fitted from stage runs at VPV 0.9 V and 520 kHz and 1.3 MHz, thresholds from the hyst ramps | 60.91 µs | 51.01 µs | 19.4 |
| 2 | stage runs at VPV 1.15 V, codes 0 and 7, plate charge added back | 58.88 µs | 52.32 µs | 12.5 |
| 3 | upper trip from the 1 mV/µs creep of the trip deck | 56.85 µs | 54.72 µs | 3.9 |

At 0.9 V the stack drives VSC with only 0.2 V, and the eight bank-2 plates return a tenth of a
packet to the cell, so the fit read the bank 9% small. The upper trip on the hyst deck's
10 mV/µs ramp includes about a microsecond of comparator delay (2.607 V at tt). In the whole
core VSC climbs in steps and sits still between packets, and DUMP rose at 2.595 V with VSC
flat, so the creep's 2.5965 V is the figure that matches. The core's T_R moved between
attempts because each starts from the model's own VPV.

## Planted circuit fault

The search turned out hard to mislead through the oscillator table. In the model at tt, on the
block figures of the second attempt above, exchanging two oscillator codes' capacitors (sizes of the second and fifth switched capacitor,
or of the first and last), swapping two code bits at the decoder, scaling every frequency by 0.5
or 0.35, shrinking the hysteresis to 12 mV or making the bank units four times larger each
left tracking at 98.0% or more at every light level: the tie band carries the search over a
dip in C·f, and the best code stays on its path. What does break it is a decoder that reads
one code bit inverted. With F2 inverted the search meets codes 4 to 7 first and locks at 88.8%
at 150 lux. tests/faults/osc_f2_inverted.patch plants that slip in ag_osc, and the tracking
row must fail through the osc block runs that feed the model.

A related find in the logic: taking the tie band from the higher of the two frequencies
compared, instead of the lower, passes every case of the logic bench with this model. The
planted logic fault is therefore the bank restarting at c = 0 on a frequency step (DR1).

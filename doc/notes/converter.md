# Power stage: switches and capacitor banks

## Design

The stage is the series-parallel 3x/2x converter of the architecture. In 3x, phase 1 charges
both banks to VPV in parallel (S1 to S4), and phase 2 stacks VPV, C1 and C2 onto VSC (S5, S6,
S7). In 2x, phase 2 puts both banks in parallel between VPV and VSC (S5, S8, S7, S9) and S6
stays off.

| switch | nodes | phase | device |
|---|---|---|---|
| S1 | C1T to VPV | 1 | transmission gate, NMOS 10 um, PMOS 5 um |
| S2 | C1B to ground | 1 | NMOS 6 um |
| S3 | C2T to VPV | 1 | transmission gate, PMOS on the selected well NW2 |
| S4 | C2B to ground | 1 | NMOS 6 um |
| S5 | C1B to VPV | 2 | transmission gate |
| S6 | C1T to C2B | 2, 3x | PMOS 16 um, both ends near 2 VPV |
| S7 | C2T to VSC | 2 | PMOS 10 um on NW2 |
| S8 | C2B to VPV | 2, 2x | transmission gate |
| S9 | C1T to VSC | 2, 2x | PMOS 10 um |

All devices are sg13_hv with L = 0.45 um. NW2 is max(VSC, C2T), taken by two cross-coupled
PMOS (MWA, MWB), so C2's top node can rise above VSC at a search start without forward
biasing a drain (DR5).

Each bank holds eight 20 pF cap_cmim units (115.4 um square). One is fixed and seven are
switched by transmission gates (NMOS and PMOS 4 um) on the unit's Metal5 plate, so a disabled
unit's plate does not switch. The Metal5 plate to substrate is modelled as 120 fF a unit
(0.6%), because cap_cmim has no plate parasitic in ngspice. C1 is switched on its bottom node
and C2 on its top node, where their Metal5 plates sit (DR7).

## Parked units

A disabled unit is shorted to the bank's common node by a small transmission gate (0.5 um),
driven by the same static shifter outputs with the polarities swapped. The unit then holds no
charge and its switched plate follows the common node, so it can neither float to 3.8 V at a
search start (DR5) nor forward bias the off switch. The price is plate loss on the disabled
units of bank 2 (about 0.2 uW a unit at 500 kHz), which only arises below c = 7.

Because power-down clears the held code, every switched unit is parked and empty when PD
is released, and ag_nov leaves power-down straight into ph2. That first ph2 connects seven
empty units to each bank, so it draws charge from Cbuff to fill them instead of delivering a
packet. In a whole-core run at tt, code (7, 0), ratio 2x and the 600 lux cell (eff bench's
bright deck run outside the bench on the schematics, VSC from 2.595 V), VSC fell by 79 mV during
that ph2, and the next ph2 delivered the first whole packet. The eff bench's 3x deck shows the
same effect as about 40 mV at the release. It costs nothing in steady state, but a wake from
VSC near 2.0 V starts some 80 mV lower. The benches that need a whole packet from a known
VSC (the eff bench's bright case) hold VSC with a bench source through this first ph2.

## Figures

On-resistance from the ron bench (`make ron`, schematic, tt, run before the parking gates were
added, which are off in an enabled unit): at the efficiency point (VPV
0.9 V, VSC 2.4 V) S1, S3 and S5 are 378 ohm, S2 and S4 290 ohm, S6 720 ohm and S7 667 ohm. The
transmission gates are weakest at VPV 1.4 V and VSC 2.4 V, 1.74 kohm, where only the 2x ratio
is used. One bank unit is 0.92 kohm at a 0.9 V node and 3.1 kohm at 1.4 V.

The stage alone, with ideal 0/2.5 V gate drive at 520 kHz, VPV 0.9 V, VSC held at 2.5 V and
every unit in, delivered 18.3 uW for 21.95 uW from VPV (83.5%), with R_out 1.13 times R_SSL
(schematic run outside the benches, recorded here). With ag_ls and ag_drv driving the gates
the drive power from VSC was 1.36 uW at 520 kHz.

## In the whole core

The eff bench runs ag_core with VPV held at 0.9 V, ratio 3x and Cbuff from 2.63 V, and takes
the efficiency over one DUMP period. It picks the code from block runs: the oscillator table
(codes 0 and 3 to 7; codes 1 and 2 only when code 3 could reach the window, since a lower
frequency gives less), the stage alone at two frequencies (the code nearest 520 kHz and the top code, VSC held at
2.5 V, full bank), and the comparator alone. The stage's R_out is fitted as
R_out² = R_SSL² + R_FSL² with R_SSL = 2/(C·f), so both the bank capacitance C and R_FSL come
from the runs. Between dumps Cbuff charges from VL to VH through the stage's Thevenin source
(3·VPV behind R_out), so the predicted load power is Cbuff·(VH² − VL²)/2 over
R_out·Cbuff·ln((3·VPV − VL)/(3·VPV − VH)), less the drive power (scaled with frequency) and
the comparator's power. Within 19.2 to 20.8 µW the lowest frequency wins, because the drive
power grows with it.

The first version of the bench took C as eight nominal 20 pF units and the power at the middle
of the window. Its R_FSL then read 5.95, 14.2 and 20.8 kΩ at ss_cold, tt and ff_hot, because
the bank's capacitance corner (1.1 and 0.9 times at wcs and bcs) and the charge the bank loses
to its plates landed in R_FSL. It predicted 13% too much at ss_cold and no code in the window at
ff_hot. The two-frequency fit gives these figures (stage runs with the schematic netlists of
the clean-clone CI run of 74ed202, made outside the bench with its own functions):

| corner | R_out at f_low / f_high (kΩ) | bank C (pF) | R_FSL (kΩ) |
|---|---|---|---|
| tt | 29.75 at 478 kHz / 13.05 at 1305 kHz | 145.7 | 7.72 |
| ss_cold | 28.36 at 451 kHz / 15.62 at 893 kHz | 161.8 | 7.23 |
| ff_hot | 33.17 at 483 kHz / 12.28 at 1799 kHz | 129.3 | 8.77 |

The fitted C is 0.91 of the nominal bank at every corner, times the corner factor. With these
figures the new predictor gives 19.27 µW at tt for code (7, 5), where the whole core gave
19.33 µW, and 17.88 µW at ss_cold for (6, 6), where the whole core gave 17.85 µW. The first
version had predicted 19.83 and 20.12 µW. At ff_hot the present bench predicts 33.22 µW for
the top code (7, 7), and two perturbed copies of the eff deck at that code gave 33.32 and
33.39 µW (convergence note). It puts (6, 5) at 943 kHz in the window (19.75 µW predicted),
where the first version found no code.

| corner | code | predicted (µW) | whole core (µW) | efficiency |
|---|---|---|---|---|
| tt | (7, 5), 670 kHz | 19.27 | 19.33 | 72.2% |
| ss_cold | (6, 6), 633 kHz, the first version's choice | 17.88 | 17.85 | 74.9% |

The whole-core figures are from the eff bench of the CI run of 74ed202 (schematic). The
present bench picks (7, 6) at ss_cold (20.55 µW predicted) and (6, 5) at ff_hot (19.75 µW).
Their whole-core figures are those of the CI run in the README. The stage delivers 82% of what it takes from the cell in the
whole core at tt (20.9 µW of 25.55 µW before drive and comparator, one DUMP period), against
83.5% with ideal phases at 520 kHz.

## Layout

ag_sw is drawn by layout/ag_sw.tcl as one row of the fifteen sg13_hv devices (1908 µm²). The
NMOS sit on a VSS substrate strip, the PMOS with bulk VSC share one nwell with a VSC tap strip,
and MP3, MP7 and the selector (MWA, MWB) share a second nwell on NW2. Every source and drain
column rises on Metal2 to its own Metal3 bus above the row (2 µm wide, five via2 cuts at each
crossing), and the gate buses run on Metal3 below the row, so the gate inputs enter at the
left and the power nets leave at the right. The shorter devices are lifted to the tap strip
above them so that the thick-oxide marker of each group is one piece.

The sign-off row (signoff/ag_sw.toml, bench benches/sw.spice) is the largest on-resistance of
S1 to S5 and S8 at a 0.9 V cell, with a 400 Ω limit. The extraction holds capacitance only,
so the figure equals the schematic's. By hand, the risers, vias and buses add about 10 Ω to a
switch (under 20 Ω at the worst-case metal corner).

| corner | r_cell_max (Ω) |
|---|---|
| tt | 332.7 |
| ss_cold | 363.2 |
| ff_hot | 332.8 |

The seven gate-wire estimates (CW1 to CW7) were taken out of the schematic because an ideal
capacitor fails LVS. The extracted wiring on the gate nets inside the cell is below them:

| net | estimate (fF) | extracted (fF) |
|---|---|---|
| G1 | 20 | 5.9 |
| G1B | 8 | 7.7 |
| G2 | 8 | 3.9 |
| G2B | 10 | 9.2 |
| G3B | 10 | 7.1 |
| G4 | 8 | 4.4 |
| G4B | 10 | 6.6 |

# Whole-core transients and "timestep too small"

## What happens

The first whole-core transients stopped with "Timestep too small" a few microseconds after
the oscillator started, and no option we tried made them reach their end. The cause is now
known. With `set ngdebug` in the deck, ngspice prints "non-convergence, node vpv is nan" at
the stop: a Newton iteration produced NaN, and from then on every retry starts from that
NaN, so no time step is small enough to recover. The node it names is only the first node
that the convergence test reads.

Two things in the tool chain meet here:

- The kit's MOS devices are PSP 103, compiled to OSDI. The PSP source in the kit has no
  `$limit` call, so ngspice cannot limit the per-iteration change of a terminal voltage as it
  does for its own MOS models, and the OSDI interface evaluates every device at the last
  iterate (there is no predictor after a rejected step).
- ngspice runs at least 100 Newton iterations at a time point, whatever itl4 says.

When a time step spans a fast edge that is no breakpoint, Newton starts far from the
solution. In a latch (the cross-coupled NORs of ag_nov, the shifters, the flip-flops) the
Jacobian is nearly singular half-way through a flip, an iteration jumps to tens of volts,
and a device then returns NaN. In the whole core every such edge comes from the oscillator,
whose output is the only clock without breakpoints, so the stops fall at CLK edges. None of
this is a fault of one block. ag_nov alone, driven by a smooth clock (0.6·(1 + tanh(20·sin
ωt))) with no breakpoints, stops about one run in ten, and ag_nov with the shifters and
drivers about one in three (20 µs runs at 0.93 to 1.2 MHz, tt, reltol 1e-4, default trtol).

## What we do

Every deck that runs the oscillator into the converter uses a tighter truncation-error
control, `option method=gear reltol=1e-4 rshunt=1e12 trtol=0.3`. The steps then shrink
before an edge is crossed, and Newton starts close to the solution. This is an accuracy
setting, not a relaxation. The runs behind the choice are listed below, and `make perturb`
runs perturbed copies of the whole-core decks (initial VSC moved by a few mV, maximum step
by 1 to 3 ns) at one corner.

The bench loads are written in tanh form (50 µA·(1 + tanh((V(DUMP) − VDD/2)/60 mV)) rather
than a logistic with exp, whose derivative overflows to NaN on a wild iterate of DUMP.

The operating point at ss_cold under the decks' .ic values also ended in NaN. There the
cause was a circuit fault: the seven flip-flops that retime the capacitance code had RESET_B
tied high, so in power-down their state was undefined. PD now clears them through an
inverter in ag_core, and the operating point of a whole-core deck converges by dynamic gmin
stepping at tt, ss_cold and ff_hot.

## Runs

All runs are at tt on the schematic netlists unless a corner is named, with method=gear and
reltol 1e-4 unless said. The first table is from the whole-core deck of the eff bench's body
(code (7, 5), VPV held at 0.9 V, Cbuff from 2.57 V, PD released at 1 µs), 10 µs long.

| blocks | settings | result | CPU |
|---|---|---|---|
| first landing | default trtol | stops at 3.1 µs | |
| first landing | default trtol, rppd replaced by an ideal resistor | stops at 5.1 µs | |
| first landing | reltol 1e-3, trtol 0.3 | stops at 2.4 µs | |
| first landing | trtol 1 | stops at 3.8 µs | |
| first landing | trtol 0.3 | clean | 42 s a µs |
| new ag_ls and ag_osc, ag_nov before its PD input | trtol 0.3, maximum step 20 ns | stops at 5.7 µs | |
| the same | trtol 0.3, maximum step 5 ns | clean | 58 s a µs |
| the same | trtol 0.15, maximum step 5 ns | clean | 69 s a µs |

Small decks with a smooth clock and no breakpoints (20 µs, eight runs each at frequencies
from 0.93 to 1.2 MHz) located the fault in the latches. With trtol 0.3 the decks of ag_nov
with the shifters and drivers reached their end in 8 of 8 runs, and with reltol 1e-3 and
trtol 0.3 one of eight stopped, so reltol stays at 1e-4.

With the present blocks (ag_nov with its PD input, the present ag_ls, ag_osc and ag_comp)
and trtol 0.3:

| deck | maximum step | result | wall time |
|---|---|---|---|
| eff body, code (7, 5), Cbuff from 2.59 V, to the second DUMP fall | 20 ns | reached its end at 87.2 µs | 70 min |
| eff body, code (6, 5), the same | 20 ns | no stop up to 93.7 µs, where it was ended to free the cores | |
| main deck | 20 ns | reached its end after three dumps, at 151 µs | 47 min |
| wake deck | 50 ns | operating point ended in NaN | |
| wake deck with the flying capacitors' initial values, PD from a B-source | 50 ns | stops at 10.6 µs (tt), 0.95 µs (ss_cold), 10.3 µs (ff_hot) | |
| the same with PD from a PWL source | 50 ns | reached its end at tt, ss_cold and ff_hot | 25 min each |
| eff body, code (7, 5), 6 µs, KLU instead of Sparse 1.3 | 20 ns | the same progress in the same time, so no gain | |
| eff bench at tt, code (7, 5), Cbuff from 2.63 V | 20 ns | reached its end at 70.9 µs | 76 min with its block runs |
| main deck at ss_cold and ff_hot | 20 ns | reached its end after three dumps | 32 and 49 min |

The wall times are from runs sharing the eight cores with seven others. The wake deck's
operating point failed because every switch is off in power-down and the flying capacitors
float. The deck now starts them charged (top plates at the cell's 1.3 V, bottom plates at
0 V), as the eff and main decks already did. Its PD then came from a B-source of time and of
two integrators that timed it from DUMP, so its edges were steps at times that are no
breakpoints: the release at 1 µs and the power-down 1 µs into the dump. The three stops came
at or just before those edges, and with PD from a PWL source (power-down at a fixed 10.5 µs, which the deck
checks falls inside the dump) every corner ran to its end.

## Perturbed copies

`make perturb CORNER=...` runs three copies of each whole-core deck with the initial VSC moved
by +2, −3 and +4 mV and the maximum step cut by 1, 2 and 3 ns, three at a time. The copies
below ran at commit 78f0a77 (schematic netlists), sharing the eight cores with up to eight other
runs, and were read from their raw files with the eff bench's own analysis.

| deck | corner | copy 1 (+2 mV, −1 ns) | copy 2 (−3 mV, −2 ns) | copy 3 (+4 mV, −3 ns) |
|---|---|---|---|---|
| eff, code (7, 5) | tt | end, 72.06%, 19.22 µW | end, 72.19%, 19.30 µW | end, 70.81%, 19.14 µW |
| eff, code (6, 6) | ss_cold | end, 71.75%, 17.29 µW | end, 72.89%, 17.65 µW | end, 74.55%, 17.73 µW |
| eff, code (7, 7) | ff_hot | end, 64.41%, 33.32 µW | end, 64.55%, 33.39 µW | stopped before its end to free the cores for CI |
| main | tt, ss_cold | stopped after about 40 min to free the cores | | |
| main | ff_hot | stopped after a few minutes to free the cores for CI | | |
| wake | every corner | stopped at its start or not started | | |

No copy stopped with "timestep too small". Eight eff copies reached their end (three at tt and
ss_cold, two at ff_hot), and the third ff_hot copy was stopped before its end to free the cores for CI. The main and
wake copies were stopped or never started for lack of machine time, so they show nothing either way, and the main and wake decks still rest on
their base runs at each corner. The ss_cold copies ran at the code that the first version
of the eff bench picked, and the ff_hot copies at the top code. The present bench picks (7, 6)
at ss_cold and (6, 5) at ff_hot, and `make perturb` now takes those codes. The base decks at
those codes reached their end in the clean-clone CI run of 765264f (85 minutes for the eff
bench at ff_hot, block runs included), but no perturbed copy of them has run yet.

The efficiency of the copies moves by 1.4 points at tt and 2.8 points at ss_cold, against
72.2% and 74.9% for the base decks. The copies differ only by a few mV at the start and in
the step limit, so this is the spread of a one-period figure, most likely the whole ph2
packets of DR3. An average over several DUMP periods would narrow it at about an hour of CPU
a period.

The spread came from the window, not from the circuit. Its ends sat wherever the DUMP falls
landed in the switching period, so a window could hold part of one more packet than another.
On the raw file of the clean-clone CI's tt run of 05111b9, the same 59.3 µs window shifted by
eighths of a switching period read 70.1 to 72.3%, and windows of exactly 40 switching periods
with both ends at one phase read 71.87 to 72.14%. The eff bench now runs its window from the first ph2 rise after one DUMP fall to
the first after the next, and counts a sinking supply as zero. Three copies of the tt deck at
code (7, 5) with that window (`PERTURB_DECKS=eff PERTURB_JOBS=3 make perturb CORNER=tt`,
commit 53f1dfa, schematic netlists, code held in latches) reached their end and gave 71.721,
71.721 and 71.723% (19.266 to 19.267 µW over 59.67 µs), each copy about 20 minutes of CPU.
The base deck of the same commit gave 71.720%. With the code in seven ag_lat (the circuit of
c14288c, the same command) the three copies reached their end at 71.935, 71.934 and 71.937%
(19.260 to 19.261 µW over 59.67 µs), 16 to 17 minutes each side by side, against 71.933% for
the base deck in the CI run of c14288c. No copy at ss_cold or ff_hot has run with this
window.

The main deck (ending with its second dump, code step at 15 µs) and the wake deck (power-down
held 30 µs) as they now run had three copies each at tt
(`PERTURB_DECKS="main wake" PERTURB_JOBS=3 make perturb CORNER=tt`, commit cd028cb,
schematic netlists). All six reached their end. Each main copy counted 2 dumps, in 15 to 17
minutes each beside two others. Each wake copy gave t_wake_us 5.794, against 5.797 and 5.794
for the base deck in the CI run of 94ea584. With the code in seven ag_lat (circuit of c14288c,
`PERTURB_DECKS="main wake" PERTURB_JOBS=6 make perturb CORNER=tt`) all six reached their end
again: each main copy counted 2 dumps in 6.5 to 6.8 minutes, and the wake copies gave
t_wake_us 5.794, 5.793 and 5.794, six runs side by side. No main or wake copy has run at
ss_cold or ff_hot.

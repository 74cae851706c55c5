# Crossings

The sign-off corners pair slow devices with a low supply and cold (ss_cold), and fast devices
with a high supply and heat (ff_hot). The specification's ranges allow other pairings, so
each block's shortest bench is also run once, outside CI, at four crossing corners:

| corner | devices | VDD | temperature | resistors and capacitors | VSC level |
|---|---|---|---|---|---|
| ss_cold_hi | ss | 1.3 V | −20 °C | wcs | 2.4 V |
| ff_hot_lo | ff | 1.1 V | 85 °C | bcs | 2.6 V |
| ff_hot_wcs | ff | 1.3 V | 85 °C | wcs | 2.6 V |
| ss_cold_bcs | ss | 1.1 V | −20 °C | bcs | 2.4 V |

`make crossings` writes build/dev/crossings.toml, which includes signoff/alpine_gather.toml
and adds these corners, and runs `signoff sim CONFIG BENCH --corner CORNER --samples 0` for
each bench and corner, so every row of those benches is judged against its own limit. The
own benches of the drawn cells (nov_dt of ag_nov, drv of ag_drv, ls of ag_ls) live in each
cell's own configuration, so the target also writes build/dev/crossings_CELL.toml, which
includes signoff/CELL.toml and adds the same four corners. Corners of included files add up,
and the kind-analog configurations accept the extra corners as they are, so no copy of a
cell's configuration is needed. Each written file is read with `signoff validate` before any
run. Those benches then run on the cell's extracted layout (capacitance only), the others on
the schematic netlists. The logs land in build/dev/crossings/.

## Results

Nominal devices (no mismatch), from the configurations that `make crossings` writes, each
figure from `signoff sim CONFIG BENCH --corner CORNER --samples 0`. startup, hyst and ron
ran at commit fd5b287, trip, osc and hyst at ss_cold_bcs at commit 765264f. nov_dt, drv and
deadtime ran at commit 5d34f9a, with each bench's corners in turn and at most two runs at
a time, and ls at commit f160034 (`make crossings CROSS_BENCHES=ls`).

| bench (block) | row | netlist | ss_cold_hi | ff_hot_lo | ff_hot_wcs | ss_cold_bcs |
|---|---|---|---|---|---|---|
| startup (ag_bias) | bias_startup ≤ 20 µs | schematic | 1.48 | 0.61 | 1.20 | 1.41 |
| hyst (ag_comp, ag_bias) | vh / vl_threshold ≤ 30 mV | schematic | 9.5 / 12.3 | 4.8 / 10.5 | 5.8 / 10.9 | 8.8 / 12.1 |
| trip (ag_comp) | trip_current ≤ 1.05 | schematic | 1.0018 | 1.0011 | 1.0012 | 1.0017 |
| osc (ag_osc) | osc_ratio 1.34 to 1.45 | schematic | 1.380 to 1.410 | 1.377 to 1.400 | 1.379 to 1.408 | 1.378 to 1.403 |
| ls (ag_ls and its two ag_drv) | ls_flip ≤ 75% of VDD | extracted layout | 51.81 | 51.96 | 52.67 | 58.87 |
| nov_dt (ag_nov) | nov_dead_time ≥ 7 ns | extracted layout | 11.34 | 13.08 | 11.40 | 14.93 |
| drv (ag_drv) | drv_edge ≤ 3 ns | extracted layout | 1.259 | 1.105 | 1.105 | 1.259 |
| deadtime (ag_conv and its clocking) | dead_time 3 to 30 ns | schematic | 8.11 to 8.61 | 9.64 to 10.08 | 8.62 to 9.08 | 10.22 to 10.69 |
| ron (ag_sw, ag_capbank) | none | schematic | recorded | recorded | recorded | recorded |

Every row is met at every crossing corner. The ls figures are the worse of the three VSC
levels (the corner's, 2.0 V and 2.6 V) on the extracted ag_ls, without mismatch. Its schematic
had given 51.8, 51.9, 52.6 and 58.9% at commit fd5b287. These ls runs ramped IN in 40 µs;
the bench now ramps in 10 µs and reads flip_pct up to 0.9 points higher (shifter note), and
the crossings have not been run again with it. The top oscillator code runs at
868 kHz at ss_cold_hi and 1.96 MHz at ff_hot_lo (893 kHz and 1.80 MHz at the sign-off
corners).

The dead time of ag_nov follows the supply more than the devices. Both 1.3 V crossings give
about 11.4 ns and the 1.1 V ones 13 to 15 ns, and the worst case stays the sign-off ff_hot
corner (10.64 ns), where a fast, hot, 1.3 V cell meets the bcs MIM capacitors of its delay
line (10% below nominal, against 10% above at wcs). ff_hot_wcs differs from ff_hot only in
the passives and reads 0.76 ns longer. The edge of ag_drv depends on the devices and on VSC
alone, because the driver runs on VSC and its extracted netlist holds MOS devices and fixed
wiring capacitance only. Its crossings therefore repeat the sign-off values (1.259 ns for ss
at 2.4 V, 1.105 ns for ff at 2.6 V).

At the switch gates the shortest gap is 8.11 ns (ss_cold_hi), above the 7.88 ns of the CI
run at ff_hot, and the longest is 10.69 ns (ss_cold_bcs), below the 11.73 ns at ss_cold.
These runs used the 9 µs deadtime deck, which takes the gaps after 4 µs. The sign-off
figures of the whole-core results came from the earlier 12 µs deck.

The switch on-resistances move with the devices only, so ss_cold_hi and ss_cold_bcs agree,
as do the two ff corners. The worst is 3.45 kΩ for the cell-side transmission gates at ss, with
VSC at 2.4 V and a 1.4 V cell, where only the 2x ratio is used (the converter note gives
1.74 kΩ there at tt). At 85 °C the ron bench's estimate of one
bank unit (the admittance that one more unit adds at 1 MHz) reads negative at some points
(−2.47 kΩ at ff_hot_lo), because the junction leakage of the added unit's switches is then
comparable with the small-signal current it is meant to measure. It is no row, and the
whole-core benches measure the bank in place.

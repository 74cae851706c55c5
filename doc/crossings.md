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

`make crossings` writes a configuration that adds these corners to signoff/alpine_gather.toml
and runs `signoff sim ... --samples 0` for each bench and corner, so every row of those
benches is judged against its own limit. The logs land in build/dev/crossings/.

## Results

Schematic netlists, nominal devices (no mismatch), from `make crossings`. startup, hyst, ls
and ron ran at commit fd5b287. trip, osc and hyst at ss_cold_bcs ran later at commit 765264f,
beside and after the CI run, at a low priority. The crossing runs read schematics; the drawn
cells have not been run at these corners.

| bench (block) | row | ss_cold_hi | ff_hot_lo | ff_hot_wcs | ss_cold_bcs |
|---|---|---|---|---|---|
| startup (ag_bias) | bias_startup ≤ 20 µs | 1.48 | 0.61 | 1.20 | 1.41 |
| hyst (ag_comp, ag_bias) | vh / vl_threshold ≤ 30 mV | 9.5 / 12.3 | 4.8 / 10.5 | 5.8 / 10.9 | 8.8 / 12.1 |
| trip (ag_comp) | trip_current ≤ 1.05 | 1.0018 | 1.0011 | 1.0012 | 1.0017 |
| osc (ag_osc) | osc_ratio 1.34 to 1.45 | 1.380 to 1.410 | 1.377 to 1.400 | 1.379 to 1.408 | 1.378 to 1.403 |
| ls (ag_ls) | ls_flip ≤ 75% of VDD | 51.8 | 51.9 | 52.6 | 58.9 |
| ron (ag_sw, ag_capbank) | none | recorded | recorded | recorded | recorded |

Every row is met at every crossing corner. The ls runs used the ls deck before it took the tighter Newton
tolerances, and the shifter still carried its 0.5 fF wire estimates on X and Y. The top
oscillator code runs at 868 kHz at ss_cold_hi and 1.96 MHz at ff_hot_lo (893 kHz and 1.80 MHz
at the sign-off corners).

The switch on-resistances move with the devices only, so ss_cold_hi and ss_cold_bcs agree,
as do the two ff corners. The worst is 3.45 kΩ for the cell-side transmission gates at ss, with
VSC at 2.4 V and a 1.4 V cell, where only the 2x ratio is used (the converter note gives
1.74 kΩ there at tt). At 85 °C the ron bench's estimate of one
bank unit (the admittance that one more unit adds at 1 MHz) reads negative at some points
(−2.47 kΩ at ff_hot_lo), because the junction leakage of the added unit's switches is then
comparable with the small-signal current it is meant to measure. It is no row, and the
whole-core benches measure the bank in place.

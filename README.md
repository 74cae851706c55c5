# alpine-gather

alpine-gather is a photovoltaic harvester IP for an IHP SG13G2 microcontroller, designed at
transistor level on the SG13G2 PDK. A reconfigurable 2x/3x switched-capacitor step-up
converter charges an external 2 nF buffer capacitor (Cbuff, node VSC) from a small solar
cell. A hysteresis comparator dumps Cbuff into the load between VH (2.6 V) and VL (2.4 V),
and a time-based maximum-power-point search counts the charging time T_R between dumps,
steps the converter's capacitance first and its frequency only when the bank is full, locks
the best code and gates itself off. The technique follows "A Highly Efficient Time-Based
MPPT Circuit With Extended Power Range and Minimized Tuning Switching Frequency" (IEEE
Access, vol. 10, 2022), Sections II and III.

```
 cell ─VPV─┬─[ag_sw + 2×ag_capbank]──VSC──┬── Cbuff 2 nF ── load (on DUMP)
           │        ▲ gates (0/VSC)        │
           │   ag_drv ◄─ ag_ls ◄─ ag_nov ◄─ ag_osc ◄─ F[2:0]
           │                      ▲ RSEL, PD          ▲ bias
           │                                   ag_bias ─► ag_comp (VSC vs VH/VL) ─► DUMP
           └──────── C[6:0], F[2:0] ◄── ag_search (SystemVerilog) ◄── DUMP; T_R on CLK
```

## Blocks

| cell | view | contents |
|---|---|---|
| ag_sw | xschem | the nine 2x/3x power switches (sg13_hv), transmission gates on VPV-level nodes, well selector for C2's top node |
| ag_capbank | xschem | eight 20 pF cap_cmim units, seven switched by transmission gates, Metal5 plate capacitance on the switched side |
| ag_ls | xschem | cross-coupled level shifter, 1.2 V to VSC, both polarities |
| ag_drv | xschem | two-stage VSC-domain gate driver |
| ag_nov | xschem | non-overlap generator with ratio gating and power-down |
| ag_osc | xschem | current-starved ring, 3-bit code decoded to seven unequal capacitors (×1.39 period steps) |
| ag_comp | xschem | continuous-time comparator on VSC with a self-switched VH/VL reference |
| ag_bias | xschem | beta multiplier on rppd with start-up and power-down |
| ag_conv | SPICE | ag_sw, both banks, a shifter and drivers per phase, static shifters for the code |
| ag_core | SPICE | ag_conv, clocking, comparator, bias, and the capacitance code retimed on ph2 |
| ag_search | SystemVerilog | synchronisers, T_R and dump-time counters, arbiter, FSM, clock gate |
| ag_model | SystemVerilog | real-number environment: bench cell, packet-by-packet converter, Cbuff, comparator, load |

ag_top (ag_core with the synthesised search) comes with the model and the flow.

## Pins of ag_core

| pin | direction | meaning |
|---|---|---|
| VPV | in | cell plus terminal, 0.9 to 1.4 V |
| VSC | inout | Cbuff top, 2.0 to 2.6 V |
| VSCA, VSCD | supply | comparator and gate-drive supplies, joined to VSC at the top level |
| VDD, VSS | supply | 1.1 to 1.3 V logic supply and the one ground |
| VH, VL | in | 2.6 V and 2.4 V references from the bench |
| PD | in | power down (high): every switch off, DUMP low, reference at VH |
| RSEL | in | ratio select, 0 = 3x, 1 = 2x |
| F0..F2 | in | oscillator code, 130 kHz (0) to 1.3 MHz (7) at tt |
| C0..C6 | in | capacitance code, thermometer, taken on the rising edge of ph2 |
| DUMP | out | high from VSC ≥ VH until VSC ≤ VL, the load enable |

## Results

Every figure below comes from one run of `make test` (`signoff run signoff/alpine_gather.toml`
in a clean clone, 18 minutes on 8 cores) on the schematic netlists, with no layout extracted
yet. Rows marked open are listed in signoff/pending with their reason.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| vh_threshold, 50 mismatch samples | ≤ 30 mV | worst 16.7 | worst 18.0 | worst 15.8 | met |
| vl_threshold, 50 mismatch samples | ≤ 30 mV | worst 17.9 | worst 19.7 | worst 16.6 | met |
| control_power, oscillator at code 7 | ≤ 4 µW | 1.73 | | | met |
| bias_startup, VDD ramp and PD release | ≤ 20 µs | 0, 1.32 | 0, 1.60 | 0, 0.90 | met |
| osc_ratio_low and osc_ratio_high (own rows, DR4) | 1.34 to 1.45 | 1.379 to 1.417 | 1.382 to 1.429 | 1.376 to 1.408 | met |
| logic_bench, logic_reset (Icarus) | 0 | 0, 0 | | | met |
| efficiency_typ, efficiency_corners, vsc_window_low/high | ≥ 70%, ≥ 58%, 2.37 to 2.63 V | no figure | no figure | no figure | open |
| dead_time | 3 to 30 ns | no figure | no figure | no figure | open |
| wake_up | ≤ 20 µs | no figure | no figure | no figure | open |
| main_dumps, code_in_ph2 (own rows) | ≥ 3, 0 | no figure | no figure | no figure | open |
| tracking, model_tr, tr_monotonic | | not built | | | open |
| flow_setup, flow_hold, flow_violations | | not built | | | open |
| pd_current (stretch, at 85 °C) | ≤ 100 nA | 37 | 7.4 | 220 | missed at ff_hot |
| efficiency_stretch (stretch) | ≥ 80% | no figure | | | not measured |

The benches that simulate ag_core with Cbuff on VSC (eff, wake, main) stop in ngspice with
"timestep too small" a few microseconds after the oscillator starts, and since the bank units
gained their parking gates the deadtime bench does too. The cause is not found yet; what was
tried is in doc/notes/convergence.md. Before that change the deadtime bench gave 8.6 to 9.1 ns
at tt (schematic, run of the deadtime bench alone). The power stage alone, with ideal
0/2.5 V phases at 520 kHz and VSC held at 2.5 V, converts 21.95 µW from a 0.9 V cell into
18.3 µW (83.5%, schematic, a run outside the benches recorded in doc/notes/converter.md).

Other figures of the same run: the comparator is ready 3.4 µs after power-down release at tt
(4.3 µs worst of 150 samples) and never raised DUMP while VSC was held inside the window; the
oscillator spans 130.8 kHz to 1.311 MHz at tt, 86.7 to 890 kHz at ss_cold and 188 kHz to
1.845 MHz at ff_hot; the oscillator takes 0.54 µW at its top code at tt. The power-down
current at ff_hot and 85 °C misses the stretch row. An earlier run of the pd bench at tt and
85 °C drew 32 of its 33 nA from VDD, so the 1.2 V blocks are where to look first.

## Commands

`signoff` is the project's sign-off tool and must be installed (it is on the CI machine at
/usr/local/bin). Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is listed in signoff/pending.

| command | what it does |
|---|---|
| `make sim` | set-up, netlists, then the whole core from the bench cell at 300 lux at tt, charging Cbuff and pulsing DUMP, with a plot of VSC, VPV and DUMP in doc/plots/main_tt.png; it stops today with the convergence fault above, so no plot is committed yet |
| `make test` | set-up, netlists, the measurement tests (pytest), then `signoff run` on every configuration in signoff/, each bench's wall time and the pending list; `.ci/run` calls it |
| `make ron` | switch on-resistance over the cell range (DR6), recorded outside CI |

Set-up installs the Python packages of requirements.txt. Raw files are read with spicelib,
a maintained reader of SPICE raw files, rather than with a parser of our own. The kit is
expected under PDK_ROOT (default /opt/pdk), with ngspice 45, xschem, Icarus Verilog and Yosys
on the path.

## Layout of the tree

| folder | contents |
|---|---|
| xschem/ | leaf cells, one schematic each |
| spice/ | ag_conv and ag_core |
| rtl/, model/, tb/ | the search, the real-number model and their testbenches |
| benches/ | ngspice decks and bench scripts, one per row, and the bench cell |
| measure/ | measurement code used by the bench scripts |
| tests/ | pytest; tests/cases holds inputs written here |
| signoff/ | locked limits, the configuration and the pending list |
| doc/ | design review, design notes, plots |

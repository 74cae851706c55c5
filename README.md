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

## Results

Every figure below comes from the CI run of a clean clone at commit 42cf200 (`signoff run
signoff/alpine_gather.toml`, 50 fixed-seed mismatch samples where a row has them). The
transistor figures are from the schematic netlists (the drawn cells are not yet read in
place); tracking, tr_monotonic and the model's half of model_tr are from the model, fed by
block runs of the schematic at the same corner; the logic and flow rows are from Icarus and
the OpenROAD flow. The design notes in doc/notes name the runs behind each block's figures.
Rows marked open are listed in signoff/pending with their reason.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| efficiency_typ, eff bench | ≥ 70% | 71.93 at (7, 5), 19.26 µW | | | met |
| efficiency_corners, eff bench | ≥ 58% | 71.93 | 75.05 at (7, 6), 20.28 µW | 64.50 at (6, 5), 19.56 µW | met |
| vsc_window_low, eff bench | ≥ 2.37 V | 2.388 | 2.386 | 2.391 | met |
| vsc_window_high, eff bench: efficiency window, bright run | ≤ 2.63 V | 2.598, 2.651 | 2.598, 2.660 | 2.596, 2.641 | missed in the bright run (open) |
| vh_threshold, worst of 50 samples | ≤ 30 mV | 15.4 | 20.5 | 12.2 | met |
| vl_threshold, worst of 50 samples | ≤ 30 mV | 19.9 | 21.7 | 18.5 | met |
| dead_time | 3 to 30 ns | 8.95 to 9.40 | 11.25 to 11.73 | 7.88 to 8.34 | met |
| wake_up, release in a charge and in a dump | ≤ 20 µs | 5.80, 5.79 | 8.14, 7.79 | 4.41, 4.41 | met |
| control_power, oscillator at code 7 | ≤ 4 µW | 1.60 | | | met |
| bias_startup, VDD ramp and PD release | ≤ 20 µs | 0, 1.29 | 0, 1.57 | 0, 0.88 | met |
| main_dumps, ag_top at 600 lux in 2x, search at its reset code (own row) | ≥ 2 | 2, T_R 77.9 µs | 2, 116.7 µs | 2, 55.4 µs | met |
| search_held_busy, _cap, _freq, _level, ag_top's main run (own rows) | 1, 0, 0, ±0.11 V | 1, 0, 0, 0.006 | 1, 0, 0, 0.004 | 1, 0, 0, 0.007 | met |
| code_in_ph2, step bench, c from 7 to 5 (own row) | 0 | 0 | 0 | 0 | met |
| trip_current, trip_single_rise (own rows) | ≤ 1.05, 1 | 1.0014, 1 | 1.0021, 1 | 1.0010, 1 | met |
| vh_threshold_nominal, comp_wake_glitches (own rows) | ≤ 30 mV, 0 | 7.1, 0 | 11.1, 0 | 4.2, 0 | met |
| osc_ratio_low, osc_ratio_high (own rows, DR4) | 1.34 to 1.45 | 1.379 to 1.406 | 1.380 to 1.411 | 1.376 to 1.400 | met |
| osc_pd_hold (own row, DR9) | ±0.1 V | 0.00 | 0.00 | 0.00 | met |
| wake_pd_in_dump, wake_dump_held, wake_vsc_held (own rows, DR9) | 0.3 to 2.5 µs, ±0.11 V, ≥ 2.37 V | 1.27, 0.00, 2.716 | 0.57, 0.00, 2.703 | 1.68, 0.00, 2.742 | met |
| logic_bench, logic_reset (Icarus) | 0 | 0, 0 | | | met |
| tracking (delivered power at the locked code over the best of the 64 codes), lowest of 150, 300, 450 and 600 lux (model) | ≥ 97% | 99.18 | 99.32 | 98.44 | met |
| model_tr, 450 lux, 3x, code (7, 4): model against the whole core | ≤ 10% | 2.52 (37.66 against 38.64 µs) | 0.87 (37.53, 37.86 µs) | 1.01 (38.43, 38.82 µs) | met |
| tr_monotonic, consecutive codes of the sweep (model) | 0 | 0 | 0 | 0 | met |
| flow_setup, flow_hold, flow_violations (OpenROAD, slow and fast corners, 5% derate) | ≥ 0 ns, ≥ 0 ns, 0 | 9.626, 0.148, 0 | | | met |
| pd_current (stretch, at 85 °C) | ≤ 100 nA | 21.6 | 4.1 | 139 (power-down note) | missed at ff_hot |
| efficiency_stretch (stretch) | ≥ 80% | 71.93 | | | missed |

The efficiency is taken over one whole DUMP period with both ends at the same converter
phase: from the first rising edge of ph2 after one falling edge of DUMP to the first after the
next. VPV is held at 0.9 V, the ratio is 3x, and the eff bench picks the code from block runs
so that the load takes 19 to 21 µW. Each supply counts as max(P, 0) over the window, so VL's
sinking of what VH sources is no credit. At tt the code is (7, 5), the whole bank at 670 kHz:

| power, one DUMP period at tt (59.67 µs) | µW |
|---|---|
| from the cell (VPV) | 25.47 |
| from VDD (bias, oscillator, generator, shifters' low side, code latches) | 1.09 |
| from VH (VL sinks 0.20, counted as zero) | 0.21 |
| delivered to the load and Cbuff | 19.26 |
| gate drive from VSC (shifters and drivers) | 1.20 |
| comparator from VSC | 0.39 |
| lost in the stage (charge sharing, switches, plates) | 4.62 |

Three perturbed copies of the tt deck (initial VSC moved by a few mV, maximum step by 1 to
3 ns) gave 71.935, 71.934 and 71.937% with this window and the code in ag_lat (`make perturb`
on the circuit of c14288c, convergence note), and 71.721, 71.721 and 71.723% with the
sg13g2_dlhrq_1 latches at 53f1dfa; the earlier window, from one DUMP fall to the next, had
spread them from 70.8 to 72.2%. Perturbed copies at ss_cold and ff_hot have not been run with
it.

The bright run (600 lux bench cell, ratio 2x, code (7, 0), the largest packet a search may
visit, its first whole packet from 2.585 V) lifts VSC by 68 mV at tt and 76 mV at ss_cold in
one packet, past vsc_window_high; the fix is the search's packet rule, with the VSC-window
work (signoff/pending).

The model bench (`benches/model.py`, model note) simulates at each corner the blocks that the
model reads (oscillator frequency per code, the stage's slow-switching-limit capacitance,
switch and unit on-resistances, the comparator's trip points and currents, gate-drive energy),
then runs ag_model in Icarus over all 64 codes and through one search of the unchanged
ag_search at each light level. The search locked within 1.6% of the best code everywhere:

| light, ratio | tt: locked, best | ss_cold | ff_hot |
|---|---|---|---|
| 150 lux, 3x | (7, 1), (7, 0) 9.31 µW | (6, 2), (7, 1) 9.50 µW | (7, 0), (7, 0) 9.07 µW |
| 300 lux, 3x | (7, 1), (7, 2) 20.97 µW | (7, 3), (7, 3) 21.19 µW | (7, 1), (7, 1) 20.62 µW |
| 450 lux, 3x | (7, 3), (7, 3) 32.58 µW | (7, 4), (7, 4) 32.96 µW | (5, 2), (7, 2) 32.27 µW |
| 600 lux, 2x | (7, 5), (7, 4) 57.64 µW | (7, 6), (7, 5) 57.94 µW | (7, 4), (7, 3) 57.11 µW |

In 3x the search holds the cell below its maximum power point, because at a fixed ratio the
highest delivered power comes at a lower VPV, and the cell then gives as little as 89.98,
89.73 and 93.86% of its maximum power at 450 lux at tt, ss_cold and ff_hot (the model
bench's track_cell_pct, model, from `signoff sim` of the model bench at each corner on the
tree of a18e894, whose tracking and model_tr figures equal those of the CI run of 42cf200).

The model's highest VSC during a search, 2.652, 2.679 and 2.636 V at 600 lux (tt, ss_cold,
ff_hot), is the packet overshoot that the search's packet rule is to bound (signoff/pending).

The main run is ag_top, the whole IP: ag_core with the search's gate-level netlist from the
flow's own synthesis, which Icarus runs inside ngspice through XSPICE's d_cosim. After reset
the search holds (0, 0) with BUSY high for its 2 ms settle, so in the run only its reset and
input synchronisers, clock gate and settle timer act, and the main rows check that BUSY stays
high and the code lines stay at their reset level. At (0, 0) Cbuff charges fastest in bright
light, so the bench cell is at 600 lux in 2x; VPV then floats to 1.77 to 1.87 V, above the
cell's operating range, as it does at any search start. The step bench holds the
code-in-ph2 row: ag_core from bench sources at 300 lux steps from (7, 2) to (5, 2) at 15 µs
and ends about 2 µs later.

ag_search goes through the stock OpenROAD flow scripts on the kit's cells (flow/, 1928 cells,
48,829 µm² of core). The flow bench runs the whole flow, then times the routed design with
OpenROAD at the kit's slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty, one corner at
a time, with the flow's SPEF and a 5% derate, and runs the kit's KLayout DRC and LVS on the
GDS. The DRC leaves out the density rules, which are met by fill at the chip's level: a run
with them, outside CI, gave only density and fill-coverage markers (9). Setup slack is set by the
10 ns bound on the asynchronous inputs' wires, not by the 250 ns period. The clock gate's AND
is mapped to sg13g2_and2_2 in synthesis so that it stays one cell at the root of the gated
tree. The bench fails if its own synthesis differs from build/synth/ag_search.v, the netlist
that ag_top runs.

The eff bench picks the code from block runs: it fits the bank's capacitance and the stage's
fast-switching-limit resistance from stage runs at two frequencies, and averages the power
over Cbuff's charge from VL to VH (converter note). Its predictions came within 0.2% of the
whole core at tt (19.30 against 19.26 µW), 1.4% at ss_cold (20.57 against 20.28 µW) and 1.1%
at ff_hot (19.78 against 19.56 µW).

The whole-core benches (eff, main, wake) run with `option method=gear reltol=1e-4
trtol=0.3`. A transient of ag_core needs reltol 1e-4 or tighter for correct results, with
trapezoidal or gear integration alike. At ngspice's default reltol (1e-3) the converter
silently loses flying-capacitor charge at phase edges and VSC can stop short of VH while the
run goes on, so a testbench that simulates the shipped views at the defaults can show a
converter that does not work. At the default a Newton iteration at a fast oscillator edge
that is no breakpoint can also end in NaN and stop the run (doc/notes/convergence.md).

Nearly all of a whole-core run's CPU goes to evaluating the kit's devices at the time points
that cluster at each phase edge, so the cost goes with the edges simulated and the devices in
the deck (simulation-cost note). The eff bench at tt took 1253 s of CPU in all and 16.9
minutes (`signoff sim`, schematic, the circuit of c14288c, with all eight oscillator codes
run).
`.ci/run` on a clean clone of 42cf200 took 35.3 minutes on 8 cores, and signoff's CPU time
was 221.8 minutes in all (alpine_gather 212.7: eff 63.3, model 39.7, main 14.5, wake 12.3,
deadtime 11.3, osc 9.7, hyst 9.4, flow 4.3, step 4.4, and 33.9 outside the benches, most of
it the planted faults' reruns). The spec check took 25.1 minutes, set by the eff bench's
longest run (23.8 minutes), and the three planted faults 9.3 minutes. It ended in SIGNOFF
OPEN for alpine_gather, with all three planted faults caught, and SIGNOFF PASS for each drawn
cell. That is within the project's 60-minute target but not its 30-minute aim, which stands
in signoff/pending. The CI run of c14288c, before the model, flow, ag_top and step benches and
the two new faults, took 24.3 minutes and 145.4 CPU minutes (simulation-cost note).

## Blocks

| cell | view | contents |
|---|---|---|
| ag_sw | xschem, drawn | the nine 2x/3x power switches (sg13_hv), transmission gates on VPV-level nodes, well selector for C2's top node |
| ag_capbank | xschem | eight 20 pF cap_cmim units, seven switched by transmission gates, Metal5 plate capacitance on the switched side |
| ag_ls | xschem, drawn | cross-coupled level shifter, 1.2 V to VSC, both polarities |
| ag_drv | xschem, drawn | two-stage VSC-domain gate driver |
| ag_nov | xschem, drawn | non-overlap generator with ratio gating and power-down |
| ag_osc | xschem | current-starved ring, 3-bit code decoded to seven unequal capacitors (×1.39 period steps) |
| ag_comp | xschem | continuous-time comparator on VSC with a self-switched VH/VL reference |
| ag_bias | xschem | beta multiplier on rppd with start-up and power-down |
| ag_lat | xschem | one bit of the code register: pass gate, inverter and clocked keeper on a shared ph2 inverter, cleared by PD |
| ag_conv | SPICE | ag_sw, both banks, a shifter and drivers per phase, static shifters for the code |
| ag_core | SPICE | ag_conv, clocking, comparator, bias, and the capacitance code held in seven ag_lat while ph2 is low |
| ag_search | SystemVerilog | synchronisers, T_R and dump-time counters, arbiter, FSM, clock gate |
| ag_model | SystemVerilog | real-number model: bench cell, packet-by-packet converter, Cbuff, comparator, load, fed by block runs of one corner (model note) |
| ag_top | SPICE | ag_core with the gate-level ag_search run by Icarus through d_cosim, inputs through adc_bridge at VDD/2, outputs through dac_bridge and 4 kΩ |

The four drawn cells are Magic Tcl scripts in layout/ (`make layout`), each placing kit
devices and wiring them itself. Each has a configuration of its own, of kind analog, that
runs the kit's DRC, LVS against the xschem netlist, a capacitance-only extraction and one row
on the extracted cell at the three corners (full `signoff run` of each configuration, in the CI
run of a clean clone at c14288c; extracted layout):

| cell | area | configuration and row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ag_sw | 1908 µm² | signoff/ag_sw.toml, largest cell-side on-resistance ≤ 400 Ω | 332.7 | 363.2 | 332.8 |
| ag_ls | 92.9 µm² | signoff/ag_ls.toml, ls_flip ≤ 75% of VDD, worst of 50 samples (10 µs ramps, 20 ns steps) | 53.5 | 61.3 | 54.2 |
| ag_drv | 28.4 µm² | signoff/ag_drv.toml, slower edge into G1 ≤ 3 ns | 1.156 | 1.259 | 1.105 |
| ag_nov | 702 µm² | signoff/ag_nov.toml, shortest dead time at its outputs ≥ 7 ns | 12.30 | 16.08 | 10.64 |

signoff/alpine_gather.toml still simulates the schematics of these cells, so the whole-core
rows below do not yet read the extracted core. Pictures of the layouts are in doc/plots.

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

## Commands

`signoff` is the project's sign-off tool and must be installed (it is on the CI machine at
/usr/local/bin). Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is listed in signoff/pending.

| command | what it does |
|---|---|
| `make sim` | set-up, netlists, the search's gate-level image, then ag_top from the bench cell at 600 lux in 2x at tt with the search held at its reset code, pulsing DUMP, charging Cbuff from VL to VH and pulsing it again, with a plot of VSC, VPV and DUMP in doc/plots/main_tt.png (about 5 minutes on one core) |
| `make synth` | the search's gate-level netlist from the OpenROAD flow's own Yosys step, into build/synth/ag_search.v (seconds) |
| `make cosim` | that netlist (or SEARCH_NETLIST=...) with the kit's cell models and tb/ag_search_cosim.v, compiled by Icarus into build/cosim/ag_search.vvp for ag_top |
| `make flow` | the whole OpenROAD flow on ag_search into build/flow, for looking at the layout outside signoff (about 3 minutes on two cores) |
| `make curves` | the model's datasheet curves in doc/plots, from the model bench's run of the last `signoff run` (CORNER=tt by default) |
| `make test` | set-up, netlists, layouts, the measurement tests (pytest), then `signoff run` on every configuration in signoff/ (alpine_gather first, each drawn cell's once the whole-core runs leave three cores idle), each bench's wall and CPU time, each configuration's CPU time with their total, and the pending list; `.ci/run` calls it |
| `make ron` | switch on-resistance over the cell range (DR6), recorded outside CI |
| `make perturb CORNER=tt` | perturbed copies of the whole-core decks (initial VSC moved by a few mV, maximum step by 1 to 3 ns), which must all reach their end; recorded outside CI |
| `make layout` | the drawn cells from their Magic scripts, into build/layout |
| `make plots` | the layout pictures in doc/plots, with the first Python that has KLayout's module ($PYTHON_EXE, the set-up's or python3), else with the klayout package installed into the set-up's environment |
| `make crossings` | each block's shortest bench at four crossing corners (doc/crossings.md), recorded outside CI |

Set-up makes a Python virtual environment in build/venv (with the system's packages visible,
since the system Python may be externally managed) and installs the packages of
requirements.txt into it. Every make target puts build/venv/bin first on PATH, so the benches'
python3 is that one. Raw files are read with spicelib, a maintained reader of SPICE raw files,
rather than with a parser of our own. The kit is expected under PDK_ROOT (default /opt/pdk),
with ngspice 45 and its Icarus shim for d_cosim (ivlng.so and ivlng.vpi), xschem, Magic,
Icarus Verilog, Yosys, OpenROAD-flow-scripts under FLOW_HOME, KLayout (for the flow's DRC and
LVS), patch (for the planted faults) and GNU time (for the CPU times) on the path; `.ci/run`
installs make, patch, time and python3-venv where apt is available.

## Layout of the tree

| folder | contents |
|---|---|
| xschem/ | leaf cells, one schematic each |
| spice/ | ag_conv, ag_core and ag_top |
| rtl/, model/, tb/ | the search, the real-number model, their testbenches and the d_cosim wrapper |
| benches/ | ngspice decks and bench scripts, one per row, and the bench cell |
| measure/ | measurement code used by the bench scripts |
| tests/ | pytest; tests/cases holds inputs written here, tests/faults the planted faults |
| layout/ | one Magic script a drawn cell, and the picture script |
| signoff/ | locked limits, the configurations and the pending list |
| flow/ | OpenROAD flow configuration, constraints and scripts for ag_search |
| doc/ | datasheet, design review, design notes, plots and the script of the model's curves |

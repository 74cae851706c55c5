alpine-gather photovoltaic harvester
====================================

alpine-gather charges a 2 nF buffer capacitor (Cbuff) from a small solar cell for an SG13G2
microcontroller. A 2x/3x series-parallel switched-capacitor converter with two banks of eight
20 pF MIM units steps the cell's 0.9 to 1.4 V up to the 2.4 to 2.6 V window on Cbuff. A
hysteresis comparator on Cbuff enables the load (DUMP) from VH down to VL. The search counts
the time T_R between two DUMP pulses, which falls as delivered power rises, steps the
converter's capacitance first and its switching frequency when the bank is full, locks the
best code and gates its own clock. The method follows "A Highly Efficient Time-Based MPPT
Circuit With Extended Power Range and Minimized Tuning Switching Frequency" (IEEE Access,
vol. 10, 2022), Sections II and III.

.. image:: plots/main_tt.png

The plot above is the whole IP (ag_top, the gate-level search co-simulated in Icarus) from
the bench cell at 600 lux in 2x, right after reset, when the search holds its first code
(0, 0): Cbuff charges from VL to VH, DUMP pulses and the cycle repeats (main bench at tt in
the CI run of 42cf200, schematic; `make sim` draws the same plot).

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - range
     - function
   * - VPV
     - in
     - 0.9 to 1.4 V
     - solar cell, with 10 nF (CIN) beside it
   * - VSC
     - inout
     - 2.0 to 2.6 V
     - Cbuff top plate; supplies the comparator, level shifters and drivers
   * - VSCA, VSCD
     - supply
     - VSC
     - comparator and gate-drive supplies, joined to VSC at the top level
   * - VDD, VSS
     - supply
     - 1.1 to 1.3 V
     - logic supply and the one ground
   * - VH, VL
     - in
     - 2.6 V, 2.4 V
     - the comparator's references
   * - CLK
     - in
     - 4 MHz
     - count clock of the search
   * - RST_N
     - in
     - VDD logic
     - reset, active low; starts a search
   * - TRIG
     - in
     - VDD logic
     - starts a new search from (0, 0)
   * - PD
     - in
     - VDD logic
     - power down: every switch off, DUMP low, the comparator's reference at VH
   * - RSEL
     - in
     - VDD logic
     - ratio, 0 = 3x (cell below 1.3 V), 1 = 2x
   * - DUMP
     - out
     - VDD logic
     - load enable, high from VSC ≥ VH until VSC ≤ VL
   * - BUSY
     - out
     - VDD logic
     - high while the search runs, low once the code is locked

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - logic supply VDD
     - 1.1 to 1.3 V
   * - temperature
     - −20 to 85 °C
   * - cell voltage VPV
     - 0.9 to 1.4 V (3x below 1.3 V, 2x above)
   * - Cbuff
     - 2 nF, external
   * - load
     - 100 µA from VSC while DUMP is high
   * - corners signed off
     - tt (1.2 V, 27 °C), ss_cold (1.1 V, −20 °C, wcs passives), ff_hot (1.3 V, 85 °C,
       bcs passives)

The bench cell is a photocurrent of 0.1 µA a lux with one diode (n·N·V_T = 0.3102 V,
I_S = 119 nA), R_S = 2 kΩ and R_SH = 20 MΩ.

A transient of ag_core needs reltol 1e-4 or tighter for correct results. At ngspice's
default the converter silently loses flying-capacitor charge at phase edges and VSC can stop
short of VH, so the run is wrong, not only at risk of stopping.

Results
-------

Every figure in this table comes from the CI run of a clean clone at commit 42cf200
(`signoff run signoff/alpine_gather.toml`, the specification's table of that run). The
transistor rows are simulated on the schematic netlists with estimated wire loads; the four
drawn cells pass their own rows extracted (README) but are not yet read in place, so no
figure here comes from the extracted core. Mismatch rows take the worst of 50 fixed-seed
samples.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14 10

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - source
   * - efficiency, 0.9 V cell, 3x, 20 µW out, all supplies
     - ≥ 70% (tt), ≥ 58%
     - 71.93%
     - 75.05%
     - 64.50%
     - schematic
   * - VSC window, lowest
     - ≥ 2.37 V
     - 2.388 V
     - 2.386 V
     - 2.391 V
     - schematic
   * - VSC window, highest (bright run at (7, 0))
     - ≤ 2.63 V
     - 2.651 V
     - 2.660 V
     - 2.641 V
     - schematic, missed
   * - upper threshold against VH
     - ≤ 30 mV
     - 15.4 mV
     - 20.5 mV
     - 12.2 mV
     - schematic
   * - lower threshold against VL
     - ≤ 30 mV
     - 19.9 mV
     - 21.7 mV
     - 18.5 mV
     - schematic
   * - dead time at the switch gates
     - 3 to 30 ns
     - 8.95 to 9.40 ns
     - 11.25 to 11.73 ns
     - 7.88 to 8.34 ns
     - schematic
   * - wake-up from power-down
     - ≤ 20 µs
     - 5.80 µs
     - 8.14 µs
     - 4.41 µs
     - schematic
   * - control power, oscillator at code 7
     - ≤ 4 µW (tt)
     - 1.60 µW
     -
     -
     - schematic
   * - bias start-up
     - ≤ 20 µs
     - 1.29 µs
     - 1.57 µs
     - 0.88 µs
     - schematic
   * - tracking (delivered power at the locked code over the best of the 64 codes), lowest
       of 150 to 600 lux
     - ≥ 97%
     - 99.18%
     - 99.32%
     - 98.44%
     - model
   * - model T_R against the whole core, 450 lux, (7, 4)
     - ≤ 10%
     - 2.52%
     - 0.87%
     - 1.01%
     - model and schematic
   * - T_R order errors over the sweep
     - 0
     - 0
     - 0
     - 0
     - model
   * - search bench and reset test
     - 0 failures, 0 unknown
     - 0, 0
     -
     -
     - Icarus
   * - routed search: setup, hold slack, violations
     - ≥ 0 ns, ≥ 0 ns, 0
     - 9.626 ns, 0.148 ns, 0
     -
     -
     - OpenROAD flow
   * - stretch: efficiency
     - ≥ 80% (tt)
     - 71.93%
     -
     -
     - schematic, missed
   * - stretch: power-down current at 85 °C
     - ≤ 100 nA
     - 21.6 nA
     - 4.1 nA
     - 139 nA
     - schematic, missed at ff_hot

The efficiency is taken over one whole DUMP period with both ends at the same converter
phase, VPV held at 0.9 V and the code picked from block runs so that the load takes 19 to
21 µW: (7, 5) at tt, (7, 6) at ss_cold and (6, 5) at ff_hot. The highest VSC is missed in the
bench's bright case, the largest packet that a search may visit; the efficiency window itself
stays under 2.60 V. The search's packet rule, which keeps a bright search off that code, is
the open fix (README, signoff/pending).

In 3x the search holds the cell below its maximum power point, and the cell then gives as
little as 89.98, 89.73 and 93.86% of its maximum power at 450 lux at tt, ss_cold and
ff_hot (model bench, track_cell_pct, model; `signoff sim` at each corner on the tree of
a18e894, whose tracking and model_tr figures equal this table's).

Curves
------

Efficiency of the converter alone (cell side, without control power) against delivered
power, with VPV held at 0.9 V, ratio 3x, every code:

.. image:: plots/efficiency_0v9.png

T_R, scaled to a 4 µs dump as the search reads it, against delivered power over all 64 codes
at the four light levels:

.. image:: plots/tr_power.png

Tracking: delivered power at the code the search locks and the best of the 64 codes:

.. image:: plots/tracking.png

The three curves are drawn by doc/plot_curves.py (`make curves`) from the model bench's run
at tt in the CI run of 42cf200: its block figures, its sweeps and its searches; the first
curve reruns the model on those figures with VPV held. They come from the model.

Layouts of the four drawn cells (Magic scripts in layout/, `make plots`):

.. image:: plots/layout_ag_sw.png
.. image:: plots/layout_ag_ls.png
.. image:: plots/layout_ag_drv.png
.. image:: plots/layout_ag_nov.png

Design review of the plan
=========================

The plan went through one review round before design work, with only the specification and the
plan as input. Each fault below is a concrete case worked by hand (headroom, range, stability
and start-up at the worst corner, the search's sequences, the CPU time of the longest run) that
shows the plan failing. A second read of the plan later added six cases, S1 to S6
below. Every fault of the first round was fixed in the plan without easing a limit, and S1 is
still open. The last column says which
test or run covers the fault and whether it exists in this tree.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR1
     - A frequency step from (c 7, f) to (c 0, f+1) cuts C·f to 1.39/8, so at 600 lux the count
       jumps from 133 to 443, the search backs off to (7, 0) and never leaves f = 0.
     - high
     - A frequency step restarts the bank at c = 5 (6 units × 1.39 > 8), so C·f rises at every
       step. The oscillator's adjacent ratio stays within 1.34 to 1.45 at every corner. Back-off
       after a frequency step returns to (7, f − 1).
     - logic bench case with the optimum at f ≥ 2, C·f checked along the path (exists);
       oscillator ratios in the osc bench at every corner (exists); model bench, locking at
       f = 3 to 6 at 450 and 600 lux with 98.4 to 100% tracking at every corner (CI run of
       42cf200, model); planted fault search_bank_restart (c = 0 after a frequency step) fails
       the logic bench
   * - DR2
     - A fixed-ratio converter pulls VPV below the cell's MPP, so cell power at lock is 88 to 92%
       of the MPP even with a perfect search.
     - high
     - Tracking is delivered power at the locked code over the best of all 64 codes, the
       quantity T_R measures. The cell-side ratio is printed beside it and gates nothing.
     - model bench sweeping all 64 codes per light level and corner; tracking 99.18, 99.32
       and 98.44% at tt, ss_cold and ff_hot, cell-side ratio printed beside it (CI run of
       42cf200, model)
   * - DR3
     - Charge arrives in ph2 packets, so every T_R is a whole number of switching periods
       (3 to 10 at 600 lux), and a narrow tie band stops the search on a rising slope.
     - high
     - The previous-count register keeps the shortest count, and the tie band is 1.5 switching
       periods of the lower frequency of the two codes plus one count. ag_model moves charge
       packet by packet with the oscillator's phase free against CLK.
     - logic bench case with counts dithered by one switching period (exists); transistor T_R
       run at 600 lux and model runs over phase seeds (not yet); the model bench moves charge
       packet by packet with the phase free against CLK and compares its T_R with a
       whole-core run at 450 lux within 0.87 to 2.52% (CI run of 42cf200)
   * - DR4
     - A binary capacitor bank at constant current gives linear period steps (ratios 1.15 to
       2.29), which breaks DR1's wrap and leaves no code near 20 µW at 0.9 V.
     - high
     - The 3-bit code is decoded to seven unequal capacitors for ×1.39 period steps, 130 kHz to
       1.3 MHz at tt.
     - osc bench prints each code's frequency and the adjacent ratios at every corner, with the
       project's own rows on the ratios (exists); eff bench fails when no code gives 19 to 21 µW
       (exists)
   * - DR5
     - At a search start or a power-down release VPV floats up to 1.9 V. The 3x stack then
       reaches 5.3 V, PMOS drains on C2's top sit above their wells, and disabled bank-2 plates
       reach 3.8 V.
     - high
     - PMOS switches on nodes that can pass VSC (C2 top and bank 2's units) sit on a well
       selector, max(VSC, node). The capacitance code is retimed on the rising edge of ph2. A
       disabled bank unit is parked on its bank's common node, so it holds no charge.
     - stress run of ag_core at 600 lux, ss_cold and ff_hot, printing junction forward bias and
       peak device voltage (not yet)
   * - DR6
     - Single-device unit switches cannot pass the cell range, so a bank collapses to one unit at
       ss_cold.
     - high
     - Transmission gates for every unit switch and every switch on a VPV-level node.
     - ron bench at VPV 0.9, 1.15, 1.3 and 1.4 V and VSC 2.4 and 2.6 V (exists, a make target);
       eff bench at ss_cold (exists, figures in the README)
   * - DR7
     - The efficiency budget did not close: bank 2's plates swing 2·VPV, and a 1/10 switch rule
       left R_out 15% above R_SSL.
     - high
     - Budget redone with bank 2's Metal5 plate on its top node and switches sized for R_out
       near R_SSL at the 20 µW code: about 75% at tt.
     - eff bench prints the loss breakdown (exists, figures in the README); a run without plate
       capacitors (not yet)
   * - DR8
     - A beta multiplier on rhigh moves its current ×0.61 at ss_cold, so no code reaches 20 µW.
     - medium
     - The bias resistor is rppd, and the top oscillator code is about 1.3 MHz at tt.
     - osc and eff benches at ss_cold (exist)
   * - DR9
     - Power-down during a dump leaves DUMP high, and the load drains Cbuff until nothing can wake.
       Power-down during a count adds about 480 counts.
     - high
     - Power-down forces DUMP low in the 1.2 V domain and the comparator's reference to VH, and
       abandons the count. Release restarts the settle at the same code.
     - wake bench enters power-down 0.6 to 1.7 µs into a dump and holds it for 30 µs at every
       corner, with rows on where power-down fell, on DUMP and on VSC while it is held (exists;
       it held 1 ms before, which a load left on would cross in 30 µs); logic bench with
       power-down pulses during settle and count (exists); the comparator holds DUMP low while it
       wakes (hyst bench, row comp_wake_glitches)
   * - DR10
     - A second search compares its first count with the last count of the one before, and backs
       off from its first code.
     - medium
     - TRIG and reset load the previous count with all ones. The TRIG synchroniser and the
       clock-gate enable run on the ungated clock.
     - logic bench with back-to-back searches and TRIG mid-search, Icarus reset test releasing
       RST_N mid-count (exist)
   * - DR11
     - A T_R run settled from cold takes 4.2 ms of simulated time, 25 to 50 minutes a corner.
     - medium
     - Transistor T_R and efficiency runs start near steady state from initial conditions, and
       the efficiency code comes from block runs.
     - CI prints each bench's wall time and sampled CPU time, each configuration's CPU time
       and their total (exists)
   * - S1
     - At 600 lux in 2x a search passes (7, 0), where a packet lifts VSC by about 60 mV, so VSC
       reaches 2.66 V during the settle and count. The window rows read VSC only at the
       efficiency code.
     - high
     - Open. The lever (raising the lowest oscillator frequencies, or splitting each bank in
       two halves in antiphase) is to be chosen with the model.
     - model bench printing VSC's peak along every search path (exists: 2.652, 2.679 and
       2.636 V at 600 lux at tt, ss_cold and ff_hot, CI run of 42cf200, model); the fix is
       the packet rule, listed in signoff/pending
   * - S2
     - At 300 lux the tie band lets counts up to 262 step on from 215, so the search runs to
       (7, 6) and backs off one step, locking near 86% of the best power.
     - high
     - The code with the best result is stored (the latest on a tie), and the search returns to
       it when a count leaves the band, at (7, 7), or on a saturated count after a valid one.
     - logic bench cases past_maximum and top_returns_to_best (exist)
   * - S3
     - T_R moves in whole switching periods, so two codes can give the same T_R although the
       larger overshoot lengthens the dump and delivers more power.
     - medium
     - The search also counts DUMP-high time and compares codes by period and dump time,
       cross-multiplied, since delivered power goes as t_dump/T.
     - logic bench case equal_tr_dump_time (exists); tr_order_errors on the scaled T_R in the
       model bench, 0 at every corner (CI run of 42cf200, model)
   * - S4
     - In dim light every count saturates and the plan steps on to (7, 7), the code with the
       highest losses, which can drain VSC.
     - high
     - Until a count is valid, saturated counts step capacitance only, and (7, 0) locks if that
       saturates too. After a valid count a saturated one counts as longer.
     - logic bench cases dim_all_saturated and dim_first_saturated (exist)
   * - S5
     - A signed threshold error of −60 mV passes a row with only a maximum.
     - medium
     - The hyst bench prints vh_err_mv and vl_err_mv as magnitudes. tr_err_pct is a
       magnitude too.
     - hyst bench (exists); tests/test_hyst.py runs the deck's own measurement on synthetic
       VSC and DUMP waveforms with trips 12 to 25 mV above and below VH and VL, and with a
       trip moved twice as far (exists)
   * - S6
     - No block could keep c_en changing only during ph2: the search runs on CLK, and a step
       from c 7 to 5 can land in ph1.
     - medium
     - ag_core holds the capacitance code in seven latches (ag_lat) that are transparent while
       ph2 is high, ahead of the static shifters.
     - step bench steps c from 7 to 5 and counts code edges outside ph2 (exists, 0 at every
       corner in the CI run of 42cf200)

Repairs after the first landing
-------------------------------

.. list-table::
   :header-rows: 1

   * - Repair
     - State
     - Run that covers it
   * - 1, whole-core transient
     - trtol 0.3 in every whole-core deck (convergence note)
     - eff, main and wake at every corner in CI; perturbed eff copies, 3 of 3 at tt and
       ss_cold, 2 at ff_hot, and 3 of 3 at tt with the phase-aligned window (71.72% each with the
       sg13g2_dlhrq_1 latches, 71.93 to 71.94% with ag_lat; convergence note); main and wake copies, 3 of 3 each at tt with the code in ag_lat;
       with ag_top as the main deck, main and step copies 3 of 3 each at tt, two dumps in each
       main copy (`make perturb` with PERTURB_DECKS="main step", the tree of 42cf200). No
       copies of the model bench's whole-core T_R deck were run
   * - 2, ag_ls flip margin
     - fixed (shifter note)
     - ls bench, ls_flip with 50 samples at every corner on the drawn cell (ag_ls
       configuration)
   * - 3, ag_comp near its trip point
     - fixed (comparator note)
     - trip bench, trip_current at every corner
   * - 4, ag_osc deselected plates
     - fixed (clock note)
     - osc bench ratios at every corner
   * - 5, nodes leaving their rails
     - open
     - DR5 stress run, not built (signoff/pending)
   * - 6, operating points
     - pd, osc and the others converge by gmin stepping; hyst still falls back in one
       sample of 150 (comparator note)
     - hyst bench in CI
   * - 7, control power
     - 1.35 µW at the 20 µW code (control-power note)
     - ctrl deck split by block, outside CI
   * - 8, power-down current
     - open: 139 nA at ff_hot with the code in ag_lat, 237 nA with sg13g2_dlhrq_1 latches,
       280 nA with flip-flops (power-down note)
     - pd bench in CI
   * - 9, simulation cost
     - CI on a clean clone of 42cf200, with the model, flow, ag_top and step benches and three
       planted faults, took 35.3 minutes on 8 cores and 221.8 minutes of signoff CPU (the
       30-minute aim stands in signoff/pending). CI on a clean clone of c14288c took 24.3
       minutes and 145.4 minutes of signoff CPU (56.0 and 356.6 at 94ea584 on an earlier machine, which ran the unchanged
       osc and deadtime benches at about half this speed; 115 minutes at 765264f, 120.6 at
       05111b9): the code register in seven nine-device ag_lat on one ph2 inverter in place
       of sg13g2_dlhrq_1 (14% less CPU for the eff bench at tt), hyst and trip decks at
       10 and 20 ns steps and the ls deck at 20 ns, the eff bench's oscillator codes 1 and 2
       run only when code 3 could reach the window (simulation-cost note); before that, code
       latches in place of flip-flops, shorter hyst, main, wake, ctrl, osc, deadtime and ls
       runs, the planted comparator fault aimed at a nominal row, ls_flip judged in ag_ls
       alone, and the drawn cells' configurations started once the whole-core runs leave
       cores idle (started beside them at nice 19, ag_nov's bench passed its 30-minute
       time-out in the CI run of f6f2362; Makefile)
     - CI's bench wall and CPU times, printed by `make test`

Benches that could not see their failure
----------------------------------------

A later read of the benches found rows that passed on a broken circuit, figures that no row
judged, and a window that moved with the converter's phase. Each case below is now covered.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Case
     - Fix
     - Test or run that covers it
   * - The efficiency window ran from one DUMP fall to the next, each end at any converter
       phase, so the same period read 70.1 to 72.3% at tt; VL's sinking of what VH sources
       counted as a credit of 0.53 points.
     - The window runs from the first ph2 rise after one fall to the first after the next,
       and each supply counts as max(P, 0). The ctrl deck counts its supplies the same way.
     - tests/test_waves.py (window at one phase with the falls in both orders, the unaligned
       window moving, a missing phase edge, a sinking reference); tests/test_ctrl.py (a sinking
       VL); three perturbed eff copies at tt at 71.935, 71.934 and 71.937% with the code in
       ag_lat, 71.721, 71.721 and 71.723% before it (`make perturb`, convergence note)
   * - vsc_max_v was read only at the efficiency code, where packets are about 8 mV, while a
       bright search visits (7, 0) with packets of about 60 mV.
     - The eff bench adds a whole-core run at 600 lux, 2x, code (7, 0), whose first whole
       packet starts 15 mV below VH, and vsc_max_v is the worse of its two runs. The design
       fix is the VSC-window work.
     - eff bench at every corner in CI; vsc_window_high stands in signoff/pending with the
       figure
   * - bias_startup passed with a dead bias, because each current settled against its own
       final value.
     - A current counts as started only at or above a floor from the bias's own equation,
       U_T·ln 8 across a copy of R1 at the corner's resistor and temperature.
     - tests/test_startup.py (dead, slow and good starts on synthetic currents, each load the
       slower in turn); dead-bias runs at every corner (comparator and bias note)
   * - wake_up counted the first G1 edge 0.27 µs after release, before the bias (1.3 µs) and
       the comparator (up to 9.9 µs) had settled.
     - wake_up runs to the first ph1 pulse after the bias lines are within 10% of their
       settled current and the comparator's NB and wake hold have settled.
     - tests/test_wake.py on synthetic waveforms; wake bench at every corner in CI
   * - hyst.wake_glitches, trip.dump_rises, the wake bench's power-down-in-a-dump figures,
       osc.pd_clk_max_v and nov_dt.idle_output_max_v were printed but judged by no row, and a
       power-down that missed the dump was skipped silently.
     - Rows of the project's own: comp_wake_glitches, trip_single_rise, osc_pd_hold,
       nov_idle_output and the wake bench's rows; the wake measurement fails when power-down
       does not fall inside a dump.
     - signoff/alpine_gather.toml and signoff/ag_nov.toml at every corner in CI;
       tests/test_wake.py
   * - Worst-case picks of ls, startup, nov_dt and drv had no test.
     - None needed in the decks.
     - tests/test_picks.py and tests/test_startup.py run each deck's own measurement on
       synthetic values with the worse value first and second
   * - nov_dt, drv and deadtime had not run at the crossing corners.
     - None needed: every row is met.
     - `make crossings`, doc/crossings.md


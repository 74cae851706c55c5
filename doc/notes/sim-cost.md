# Where the CPU of a whole-core run goes, and what was cut

CI's signoff CPU was 356.6 minutes on a clean clone of 94ea584, against the 300 minutes that
would let a 4-core machine land; the eff bench's three whole-core decks took 157 of them.
This note records what the cost is made of and the cuts that followed.

## What a whole-core time point costs

Runs of the eff bench's whole-core deck (code (7, 5), 0.9 V cell, Cbuff from 2.63 V, PD
released at 1 µs), cut to 4 or 6 µs and run with `rusage all`, schematic netlists, tt unless
said, on this machine's 8 cores:

- Device evaluation is 85% of the analysis time (52.6 of 61.8 s at 4 µs); factoring is 10%.
- The steps cluster at the phase edges. Between edges the step is about 8 ns; in the 50 ns
  around each ph1 or ph2 edge there are some 620 accepted points, about 150 to 290 of them in
  the 1 to 2 ns of one edge, where the generator, a shifter, its drivers and the switches
  switch in turn at 2 to 5·10¹⁰ V/s. About 88% of the points of a period sit at its edges.
  So the cost goes with the number of edges simulated and the number of devices evaluated at
  each point, and hardly with the maximum step.
- Every device is evaluated at every point whether it switches or not (the kit's PSP is
  compiled to OSDI, which has no bypass). With the seven code latches replaced by wires the
  4 µs deck took 22% less CPU; with their gate tied high, so that they stay still, only 2%.
- Alone, a 4 µs deck took 63 s; eight copies side by side took 67 to 79 s each, sixteen took
  77 to 84 s. A signoff run of ag_ls's ls bench at nice 10 beside six whole-core runs took the
  same CPU as alone (146 against 141 s).

## The code register

The seven sg13g2_dlhrq_1 that held the code had twenty devices each, four of them clock
inverters of their own, evaluated at every point of every whole-core run. ag_lat holds one
bit in nine devices (pass gate, inverter, clocked keeper, an NMOS that clears the bit while
PD is high), and one sg13g2_inv_1 gives all seven their inverted ph2. The bit's storage node
drives the code shifter's input directly: the shifter's own input inverters buffer it, and
its gate load is a few fF. The keeper is two minimum devices in series on each side, so the
clearing NMOS (0.3 µm) and the pass gate each drive several times its current.

| 6 µs deck, CPU s (timepoints) | dlhrq_1 | ag_lat |
|---|---|---|
| tt, code (7, 5) | 117.4 (8732) | 102.7 (8428) |
| ss_cold, code (7, 6) | 126.4 (9751) | 116.3 (9501) |
| ff_hot, code (6, 5) | 142.7 (10077) | 124.1 (9897) |

The six ran side by side with two other runs. The whole eff bench at tt (`signoff sim
signoff/alpine_gather.toml eff --corner tt`, schematic) took 1464 s of CPU and 20.7 minutes
with the latches of f5bc097, and 1253 s and 16.9 minutes with ag_lat, both running all
eight oscillator codes. Its efficiency went
from 71.72 to 71.93%, since VDD now gives 1.094 µW instead of 1.179 µW: the latches' own
clock inverters no longer switch at every ph2 edge. The same change lowered the power-down
current at 85 °C from 36.6 to 21.6 nA at tt and from 237 to 139 nA at ff_hot (pd bench,
`signoff sim`, schematic).

The main bench at tt with ag_lat still counts two dumps and no code edge outside ph2
(main_dumps, code_in_ph2), and wake_up reads 5.797 µs as before (`signoff sim`, tt,
schematic).

## Maximum steps of the small decks

Three decks had a maximum step well below what their figures need. Each was run at tt
without mismatch with the old and the new ceiling (ngspice alone, schematic):

| deck | ceiling | figures | CPU |
|---|---|---|---|
| hyst | 5 → 10 ns | vh_err_mv 7.066 → 7.067, vl_err_mv 11.359 → 11.349, comp_ready_us 4.837 → 4.838 | 6.2 → 3.5 s |
| trip | 5 → 20 ns (read on the 5 ns grid) | i_bias_ua, i_trip_ua, dump_rises the same to the printed digit | 29.6 → 8.0 s |
| ls | 10 → 20 ns | flip_pct 52.116, 52.030, 52.129 → 52.112, 52.029, 52.126 | 4.8 → 3.8 s |

A 20 ns ceiling on the hyst deck read 7.070 and 11.342 mV at 2.1 s, but stopped three of its
150 mismatch samples ("timestep too small" on VSC as COMP rose at VH: tt samples 2 and one
more, ss_cold sample 1); at 10 ns all 150 reached their end, and the worst samples read
vh_threshold 15.35, 20.51 and 12.15 mV and vl_threshold 19.89, 21.68 and 18.53 mV at tt,
ss_cold and ff_hot (`signoff sim` at each corner, schematic, 185 to 196 s of CPU a corner),
where the CI run of 94ea584 gave 15.4, 20.5 and 12.1 mV and 19.9, 21.7 and 18.5 mV. A 40 ns ceiling on the ls deck stopped one sample of the drawn shifter at ff_hot (sample 2,
"timestep too small" at its flip on the falling ramp); at 20 ns all 150 samples of the three
corners reached their end (`signoff sim signoff/ag_ls.toml ls` at each corner, extracted).

The osc deck gained nothing from a coarser ceiling (period/400 to period/100: 200 to 192 s,
frequencies within 0.02%): its steps are set by the ring's edges, so it keeps period/400.

## The eff bench's oscillator runs

The eff bench ran all eight oscillator codes to pick its code, and codes 1 and 2 alone are 55
of the 159 µs that the eight simulate. No code at their frequencies can be picked when code 3
cannot reach the window even with the whole bank, since a lower frequency gives less power;
so the bench runs codes 0 and 3 to 7 and the other two only when code 3 could reach it. In
the CI run of c14288c code 3 gave at most 10.15, 7.67 and 12.35 µW at tt, ss_cold and ff_hot,
and the bench picked the same codes as before.

## CI with these changes

`.ci/run` on a clean clone of c14288c took 24.3 minutes on 8 cores, with 145.4 minutes of
signoff CPU: eff 65.3, main 21.9, deadtime 11.9, wake 11.8, hyst 9.5, osc 9.1, ag_ls 8.1
(bench CPU from `make test`). The CI run of 94ea584 (56.0 and 356.6 minutes) was on an earlier
machine: there the osc and deadtime benches, which these changes left as they were, took 19.4
and 24.0 minutes of CPU, 2.1 and 2.0 times what they took here. So on this machine the same
work runs about twice as fast, and the changes above take about a sixth off the rest; on a
machine as slow as that one, the same ratio puts this CI at about 300 CPU minutes and 50
minutes (an estimate, not a run).

## CI with the model, the flow and ag_top

`.ci/run` on a clean clone of 42cf200 took 35.3 minutes and 221.8 minutes of signoff CPU. The
new benches cost: model 39.7 CPU minutes over three corners (each corner's block runs, 512
code measurements and four searches in Icarus, and one whole-core T_R run of about 45 µs at
478 kHz), main on ag_top 14.5, flow 4.3 and step 4.4 (the old main deck took 21.9). The
planted faults took 9.3 minutes after the spec check, most of it the oscillator fault's three
reruns of the model bench, two corners at a time. With the T_R run at code (7, 2) that phase
ran past 54 minutes in the CI run of 4678bb7 before it was stopped, since the fault moves
code 2 to 935 kHz (model note).

## What was not changed

- The solver settings of the whole-core decks stay as the convergence note gives them;
  chgtol 1e-13, the one looser setting measured, stopped the eff deck at 2.0 µs.
- The eff deck simulates one DUMP period and the dump before it (about 66 µs at tt); its
  window must hold a whole period, and a faster first dump would let the comparator's delay
  take VSC below its steady-state low point.

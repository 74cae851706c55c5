# Level shifter: ag_ls

## Design

ag_ls moves a 1.2 V logic signal to the VSC domain (2.0 to 2.6 V) and gives both polarities.
It is a cross-coupled latch on VSC whose pull-downs are driven at their sources rather than
at their gates. Two small 1.2 V inverters make INB and IND from IN. The pull-down NMOS MN1
and MN2 (sg13_hv, 2 um / 0.45 um) have their gates tied to VDD, their drains on the latch
nodes X and Y, and their sources on INB and IND. When INB falls, MN1 gets the full VDD as
gate drive and pulls X down against the weak cross-coupled PMOS MP1. When INB rises, MN1
turns off by itself as its source reaches VDD. The cross-coupled PMOS are at the minimum
width and 1 um long, so the pull-down wins with margin and they still restore a node in
about a nanosecond. Both outputs are taken from Y, so OUTB always leads OUT by one stage,
as in the first cut.

| port | domain | use |
|---|---|---|
| VDD | 1.1 to 1.3 V | logic supply, input inverters and pull-down gates |
| VSC | 2.0 to 2.6 V | latch and output supply |
| VSS | 0 V | ground |
| IN | 1.2 V | input from ag_nov or a code latch (ag_lat) |
| OUT | VSC | same polarity as IN |
| OUTB | VSC | inverse of IN |

Driving the sources instead of the gates has three effects that we rely on.

- The flip no longer waits for IN to pass the hv NMOS threshold (about 0.73 V at ss,
  -20 C). It happens once INB has fallen a threshold below VDD, and the inverter's gain
  turns that into an input level just above the inverter's trip point. At ss_cold with VSC
  at 2.6 V the shifter flips at 59% of VDD, where the first cut needed 92%.
- The input never couples into X or Y, because the pull-down gates do not move.
- A node about to rise is first lifted to about VDD minus a threshold by its own inverter,
  through the pull-down conducting backwards, so it does not float low while the other side
  falls. That part of its charge comes from VDD, not from VSC.

Nothing conducts in either steady state. With IN high, INB is at 0 V and MN1 holds X low,
while IND is at VDD, so MN2 has no gate drive and Y sits at VSC. Every internal node is held
by an on device in both states, which matters for the simulator (see below). Against the
first cut the cell gains the second inverter. The schematic carried 0.5 fF wire-load estimates
on X and Y until the cell was drawn, and the extracted layout now gives their wiring.

## Figures

All figures are from the schematic, made by the ls bench (benches/ls.spice). It drives IN
from an sg13g2_inv_1 standard cell and loads OUT and OUTB with one ag_drv each, as a phase
shifter in ag_conv, with 150 fF and 100 fF of switch gate on the drivers. A slow triangle
gives the flip levels, then two fast edges give the delays and the charge from VSC. Each run
measures the shifter at the corner's VSC, at 2.0 V and at 2.6 V. The tables below were made
with 40 µs ramps. The bench now ramps in 10 µs, which cuts a sample's CPU time from 15.7 s to
8.5 s; the flip is then read a little later on each ramp. On the extracted ag_ls, ss_cold
sample 1 (the CI run of f6f2362, rerun with both decks) read flip_up_pct 58.39, 54.99 and
59.94 at VSC 2.4, 2.0 and 2.6 V with 40 µs ramps and 59.11, 55.74 and 60.85 with 10 µs
ramps, and flip_down_pct 0.7 points lower, so flip_pct reads up to 0.9 points higher: the
faster ramp errs toward failing the row. Delays and charge per edge are the same to three
digits.

| figure | meaning |
|---|---|
| flip_up_pct | IN level, in percent of VDD, at which OUT crosses VSC/2 while IN rises |
| flip_down_pct | the same while IN falls |
| flip_pct | the larger input travel, max(flip_up_pct, 100 - flip_down_pct); row ls_flip holds it to 75 |
| delay_rise_ns, delay_fall_ns | IN at VDD/2 to an output at VSC/2, worse of OUT and OUTB, for rising and falling outputs |
| q_edge_fc | charge from VSC per edge, mean of a rising and a falling edge, drivers excluded |
| xy_min_v, xy_over_v | lowest X or Y, and highest X or Y above VSC |

Nominal, from `signoff sim signoff/alpine_gather.toml ls --corner C --samples 0`:

| corner | VSC (V) | flip_up_pct | flip_down_pct | flip_pct | delay_rise_ns | delay_fall_ns | q_edge_fc |
|---|---|---|---|---|---|---|---|
| tt | 2.0 | 50.0 | 48.2 | 51.8 | 1.06 | 0.82 | 20.6 |
| tt | 2.5 | 51.1 | 48.2 | 51.8 | 0.86 | 0.69 | 28.6 |
| tt | 2.6 | 51.3 | 48.2 | 51.8 | 0.83 | 0.67 | 30.3 |
| ss_cold | 2.0 | 53.6 | 48.4 | 53.6 | 1.22 | 0.98 | 21.0 |
| ss_cold | 2.4 | 57.5 | 48.3 | 57.5 | 1.02 | 0.84 | 27.5 |
| ss_cold | 2.6 | 58.9 | 48.2 | 58.9 | 0.97 | 0.80 | 31.2 |
| ff_hot | 2.0 | 48.1 | 47.4 | 52.6 | 0.95 | 0.72 | 21.0 |
| ff_hot | 2.6 | 48.8 | 47.4 | 52.6 | 0.78 | 0.61 | 30.8 |

In every run of this section X and Y stay within 32 mV of ground and 76 mV above VSC.

With mismatch, 50 fixed-seed samples, from
`signoff sim signoff/alpine_gather.toml ls --corner C --samples 50`
(every sample ran to its end):

| corner | flip_pct, worst sample | flip_pct range | delay_rise_ns | delay_fall_ns | q_edge_fc |
|---|---|---|---|---|---|
| tt | 53.4 (VSC 2.6 V) | 50.9 to 53.4 | 0.81 to 1.11 | 0.65 to 0.87 | 20.5 to 30.5 |
| ss_cold | 61.6 (VSC 2.6 V) | 52.3 to 61.6 | 0.94 to 1.28 | 0.78 to 1.02 | 20.8 to 31.5 |
| ff_hot | 53.8 (VSC 2.6 V) | 50.9 to 53.8 | 0.75 to 1.00 | 0.59 to 0.76 | 20.8 to 31.1 |

At ss_cold the worst sample flips at 57% of VDD at VSC 2.0 V, 60% at 2.4 V and 62% at
2.6 V, 13 points inside the 75% row.

The first cut, measured by the first version of the same bench (nominal, no shunt), flipped at
up to 77% (tt), 92% (ss_cold) and 63% (ff_hot) of VDD over the three VSC levels. At ss_cold
with VSC at 2.6 V it took 4.5 ns and 138 fC an edge, because it sat in contention until IN
was nearly at VDD.

At the efficiency point three phase shifters switch in 3x (ph1, ph2 and ph2_3x), each twice a
period. With 28.6 fC an edge at 2.5 V and 520 kHz they draw 3 x 2 x 28.6 fC x 2.5 V x 520 kHz =
0.22 uW from VSC, about a fifth of the 1.0 uW budget for gate drive and shifters. The static
code shifters switch only when the code changes. The charge drawn from VDD was not measured
by the ls bench, and the ctrl bench carries it (see below).

## Simulator robustness

The whole-core transients stop with "timestep too small" at shifter input edges that are not
breakpoints. The same stop can be made with one shifter alone. We drive the inverter in front
of the shifter with a sine, so that no edge is a breakpoint, load the shifter as in the ls
bench, and run 20 us with gear and reltol 1e-4 and no shunt. One set is ten frequencies
(47 kHz to 1.31 MHz), two maximum steps (9 and 20 ns) and two VSC levels (2.2 and 2.6 V) at
each corner, 120 runs. A shorter set has five frequencies, 60 runs. These runs were made by
hand on the schematic netlists, with the corner libraries that signoff writes.

| shifter | runs to the end, 120-run set | runs to the end, 60-run set |
|---|---|---|
| first cut (1 um gate-driven pull-down, 0.3 / 0.45 um PMOS) | 112 | 59 |
| first cut with a series limiter PMOS on each pull-up, gated by the input | | 9 of the 10 at tt and ss_cold |
| lv pull-down under an hv cascode, first-cut PMOS | | 56 |
| the same with the series limiter | | 36 |
| 4 um gate-driven pull-down, 0.3 / 1 um PMOS | 120 | 58 |
| this design | 120 | |

A stop always has the same form. The step is cut to 1e-20 s at a flip and nothing converges
again. Every small change to the deck (0.1 fF more on every node, another maximum step, a
shunt) moves or removes it, so these counts are rates and only a large set separates two
designs. Stacks with an internal node that no on device holds in one of the states (the node
between the limiter and the cross-coupled PMOS, the cascode's source) are clearly worse. This
design has no such node.

The slow ramp of the ls bench is another trigger. With the same plain options, one sample of
50 at ss_cold stopped at a flip on the slow ramp (VSC 2.0 V). With trtol 0.3 one sample of 50
stopped at ss_cold and four of 50 at tt. With a 1e12 ohm shunt on every node (rshunt, as in
the converter decks) every sample of the three 50-sample runs above ran to its end, so the
bench uses that. A 1 ns maximum step costs about eight times the run time and was not tried
on the samples.

## In place

The deadtime bench (two ag_conv from ag_osc and ag_nov, VSC ideal) stopped with "timestep too
small" at 3.65 us at tt with the first cut (a copy of the deck that signoff writes, the first
cut swapped in). With this shifter it runs to its end (12 us):

| run | result |
|---|---|
| `signoff sim signoff/alpine_gather.toml deadtime --corner tt --samples 0` | to the end in about 7 minutes, dt_ns 8.91 to 9.38 |
| the same at ff_hot | to the end in about 10 minutes, dt_ns 7.85 to 8.31 |
| the same at ss_cold | stops at its operating point (gmin and source stepping fail) |
| copies of the tt deck, maximum step 4 and 6 ns instead of 5 ns | both to the end, dt_ns 8.91 to 9.38 |

dt_ns gives the least and the most gap of each transition (ph1 to ph2, ph2 to ph1) in each
ratio, over 18 to 52 transitions each. The ss_cold operating point fails in the same way with
the first cut swapped into a copy of the deck, so it is the known ss_cold start-up fault of
the whole-core runs, not the shifter. Three more copies, with tt models but VDD at 1.3 V and VSC
at 2.6 V, also ran to the end (7.87 to 8.34 ns).

The ctrl bench carries the four phase shifters' VDD side. With this shifter
`signoff sim signoff/alpine_gather.toml ctrl --corner tt --samples 0` gives p_ctrl_uw 1.82
(1.12 uW from VDD, 0.70 uW from VSC), against 1.73 uW (1.04 uW from VDD) for a copy of
the same deck with the first cut swapped in. The 0.09 uW more from VDD pays for the second
inverter and for lifting the rising node, at the top oscillator code (1.3 MHz). The row
allows 4 uW.

## Layout

ag_ls is drawn by layout/ag_ls.tcl (92.9 µm²) and ag_drv by layout/ag_drv.tcl (28.4 µm²).
In ag_ls the cross-coupled PMOS pair, the two pull-downs and the two output inverters are
each placed as mirror images, and X and Y are routed alike. Extraction (capacitance only)
gives 1.8 fF of wiring on X and 2.4 fF on Y, 1.0 fF of it between the two. Each cell has
its own configuration:

| configuration | row | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| signoff/ag_ls.toml, ls bench on the drawn ag_ls and ag_drv, worst of 50 samples | ls_flip ≤ 75% of VDD | 53.1 | 61.4 | 53.9 |
| signoff/ag_drv.toml, drv bench into the G1 gates of ag_sw | drv_edge ≤ 3 ns | 1.156 | 1.259 | 1.105 |

The drv bench feeds ag_drv from a copy of the shifter's output stage and loads it with the
four hv NMOS on G1 (32 µm of gate) and ag_sw's 20 fF wire estimate. On the schematic it gave
1.158, 1.261 and 1.108 ns. The figures come from the full signoff run of each configuration
(extracted layout).

On the drawn shifter the slow ramp of the ls bench stopped one mismatch sample of 150 with
"timestep too small" at the flip (ff_hot, seed 32), and with trtol 0.3 three others (ss_cold,
seeds 6, 10 and 22). With Newton tolerances ten times tighter than ngspice's
(vntol 1e-7, abstol 1e-13) all four reached their end, so the ls deck carries them.

## Design failures met

**The first cut flipped late.** It flipped only when IN reached 92% of VDD at ss_cold with
VSC at 2.6 V. Its 1 um pull-down with 1.1 V of gate drive barely beat the 0.3 um
cross-coupled PMOS with 2.6 V. The source-driven pull-downs fix this.

**A series limiter PMOS made the simulator stop.** A PMOS in each pull-up branch, its gate on
that branch's own input, weakens the pull-up as the pull-down turns on. Placed between the
cross-coupled PMOS and the latch node, it brought the flip level down to 76% at ss_cold, and
to 58% together with an lv pull-down under an hv cascode. But the node between the two PMOS
is held only through a subthreshold device while the branch is off, and such stacks stopped
the simulator in 24 of 60 stress runs. Placed on the VSC side the limiter leaves that node
defined, but it then does little at the flip, where IN is only 0.6 to 0.8 V and the limiter
still has about 1.9 V of gate drive. The limiter was dropped.

**An lv pull-down under an hv cascode was weak when cold.** An lv NMOS under an hv cascode
whose gate is at VDD gives a low input threshold, but at ss_cold the cascode with 1.1 V of
gate drive limits the current. With the first cut's PMOS it flipped at 81% and drew 360 fC
an edge at VSC 2.6 V, and its source node floats while the input is low.

**Wider gate-driven pull-downs reached a floor.** Wider hv pull-downs with longer
cross-coupled PMOS ran every stress run, but the flip level stopped falling at about 66% at
ss_cold whatever the sizes (2 to 6 um, L of 1 to 2 um), because the gate still has to pass
the hv threshold. The latch nodes also dipped further (-0.5 V) with the larger gate.

**The latch nodes left the rails.** In the first cut X and Y dipped to -0.46 V at each edge.
When IN fell, MN1 turned off while X was still low and its pull-up had not yet turned on, so
X floated, and the falling gate (overlap and channel charge) and the falling Y (through the
cross-coupled PMOS) pulled it below ground. The junction draws little there: 4.5 pA for the
1 um drain at tt and 0.67 nA at ff_hot (kit model, channel held off), for a fraction of a
nanosecond. What clamped the node was the same NMOS conducting backwards with 0.46 V of gate
drive, about 0.36 uA at tt. In this design the pull-down gates do not move and the rising
node is lifted before the other side falls, so the dip is gone. Y can still rise up to 76 mV
above VSC at ff_hot, when X is lifted and couples into Y through the cross-coupled PMOS while
Y is held only by the weak MP2. That forward biases the PMOS drain junction by less than
0.1 V, which draws no measurable current.

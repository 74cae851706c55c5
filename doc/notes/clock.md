# Clock path: oscillator, non-overlap generator, level shifters and drivers

The switching clock starts in ag_osc, is split into two non-overlapping phases by ag_nov,
is lifted to the VSC domain by one ag_ls per phase output, and reaches each power-switch
gate through its own ag_drv. All four are flat xschem leaf cells built from kit devices.

## Oscillator (ag_osc)

The oscillator is a three-stage current-starved ring on VDD. ag_bias sinks 100 nA from IB
into the diode MPD, and every starver mirrors it 1:1. The PMOS starvers hang directly off
IB, and the NMOS starvers are set by a second branch (MPR into the diode MNR). Each node is
therefore charged and discharged at 100 nA and swings rail to rail, so the period is
proportional to the node capacitance and, to first order, nothing else.

Every ring node (A, B, C) carries the same load: a fixed cap_cmim (CFA, CFB, CFC) and a bank
of seven cap_cmim whose bottom plates go to VSS through hv NMOS switches. The code F2..F0 is
decoded to a thermometer T0..T6, where Ti is high for code <= i. At code 7 every bank
capacitor is off and the ring runs at its top frequency. Each step down in code adds one
capacitor, sized so that the period grows by about 1.39 per step. The bank is the same on
all three nodes, because a ring with one heavy node does not swing that node rail to rail
(see the design failures below).

An idle capacitor's bottom plate is tied to its own ring node by a small lv PMOS (MTA0 to
MTC6) whose gate is the same Ti. With Ti low the PMOS is on and the plate follows the node,
so the idle capacitor carries no charge and no junction is forward biased. With Ti high the
switch holds the plate at VSS and the PMOS is off. The tie is the smallest lv PMOS, because
its channel loads the node while the capacitor is idle. Each idle capacitor still adds about
0.4 fF to its node, and the bank is trimmed with that load in place.

| capacitor (each node) | cap_cmim side | value at tt | switched in for |
|---|---|---|---|
| CF | 3.11 um | 15.0 fF | always |
| C6 | 2.32 um | 8.4 fF | code <= 6 |
| C5 | 2.73 um | 11.6 fF | code <= 5 |
| C4 | 3.25 um | 16.4 fF | code <= 4 |
| C3 | 3.86 um | 23.0 fF | code <= 3 |
| C2 | 4.43 um | 30.1 fF | code <= 2 |
| C1 | 5.20 um | 41.4 fF | code <= 1 |
| C0 | 6.10 um | 56.8 fF | code 0 |

The sides were fitted with ag_bias feeding IB. At each corner the period follows
T = b (CF + Cp + sum of the selected C - 0.4 fF per idle capacitor) within 0.03 %, with
Cp about 5.3 fF of MOS capacitance per node. cap_cmim follows the capacitor corner and Cp
does not, so the top steps open at ss_cold (wcs) and close at ff_hot (bcs). The sides
centre the spread of all three corners in the 1.34 to 1.45 window.

A fourth starved stage, the same as the ring stages, buffers node C into CS. It keeps the
three ring nodes equally loaded and limits the crowbar current on the slow ring edge to the
starved current. CS moves at only about 40 mV/ns at code 7, and more slowly at the low
codes, where C itself is slow. The next stage is therefore a weak inverter (0.15 um wide,
0.5 um long PMOS and 1 um long NMOS) into CB, and the NOR with PD drives CLK. The weak stage
draws 1 to 2 uA while CS crosses its threshold, and its CB edge of about 5 ns lets the NOR
flip in about 1 ns at code 7 and 3 ns at code 0. The NOR is the only fast stage, so a CLK
edge is a single stage flipping, which the simulator follows even at the coarse steps of the
low codes (see the design failures below).

In power-down every ring node is held: MPHOLD holds C high, MNHOLDA holds A low and MPHOLDB
holds B high, which is the state the ring would have with C one step out of turn. MNHOLDCS
holds CS low, so CB is high and the NOR holds CLK low, and MPHOLDIB and MNHOLDNB keep the starvers
off while ag_bias is off. The operating point in power-down therefore has one solution. On
release, C is the only node out of step with its input, so it moves first and the first CLK
rise comes one stage delay after the bias current is back.

## Non-overlap generator (ag_nov)

ag_nov is the usual cross-coupled NOR pair. N1 (phase 1) is high while CLK is high and the
delayed N2 is low, and N2 is the mirror image. Each feedback path is a long-channel inverter
(NMOS 0.15/6 um, PMOS 0.15/3 um) loaded by a 14 fF cap_cmim, followed by an L = 0.5 um
inverter. This delay sets most of the dead time. The output stage is one NOR3 per output,
with PD on every gate and RSEL or its complement on the gated PH2 outputs. PH1 and PH2 use
the same NOR3 with a grounded third input, so all four outputs see the same delay.

PD is also a third input of both latch NORs, so in power-down N1 and N2 are low and every
node of the cell has one defined state. Without it the latch had no input of its own while
CLK was held, and ngspice found its operating point only by stepping. At ss_cold the
deadtime deck's operating point failed outright. The PD pull-up in each NOR is twice the
width of the other two, so the third series device adds little to the rising edge.

| output | high when |
|---|---|
| PH1 | phase 1, PD low |
| PH2 | phase 2, PD low |
| PH2_3X | phase 2, RSEL = 0, PD low |
| PH2_2X | phase 2, RSEL = 1, PD low |

### Layout

ag_nov is drawn by layout/ag_nov.tcl (60.1 x 11.7 um, 702 um2): one PMOS row over one NMOS
row in 26 columns, each PMOS above the NMOS that shares its gate, VDD and VSS on Metal1 rails
over tap strips. The two delay halves (latch NOR, MPFB/MNFB, MPDL/MNDL) are mirror images about
the middle of the cell, and CDL1 and CDL2 sit over the long-channel columns, their top plates
(dl1, dl2) taken down to Metal5 islands and their bottom plates strapped to VSS. Its own
configuration (signoff/ag_nov.toml) holds the shortest dead time at the cell's outputs, each
loaded by an ag_ls input inverter, to at least 7 ns: the core's dead_time row asks 3 ns at the
switch gates, and the shifters and drivers add up to 2 ns of skew.

| corner | schematic, PH1 to PH2 / PH2 to PH1 | extracted, PH1 to PH2 / PH2 to PH1 |
|---|---|---|
| tt | 8.99 / 8.92 ns | 13.60 / 12.30 ns |
| ss_cold | 11.30 / 11.21 ns | 17.75 / 16.08 ns |
| ff_hot | 7.93 / 7.88 ns | 11.82 / 10.64 ns |

These come from the nov_dt bench (signoff run of that configuration for the extracted layout,
capacitance only, and signoff sim --schematic for the schematic). The wiring adds 6 to 13 fF
to the dl and FB nodes, which lengthens the dead time by 35 to 45%. The two halves do not match
yet: FB1 carries about 13 fF of wiring against 10 fF on FB2, because the two feedback tracks
cross and sit on different tracks, and the extracted PH1-to-PH2 gap is 1.1 to 1.7 ns longer.
The core's deadtime bench still reads the schematic.

## Level shifter (ag_ls) and driver (ag_drv)

ag_ls is a cross-coupled shifter whose hv NMOS pull-downs have their gates at VDD and are
driven at their sources by two lv inverters, with weak hv PMOS loads (0.3 um / 1 um). The
shifter has its own note (shifter.md). Both outputs are taken from the same node Y, OUTB
through one hv inverter and OUT through a second one. Y rises slowly (through the weak
PMOS) and falls quickly (through the NMOS). Because of this, every switch, NMOS or PMOS, is
turned on by the slow edge of its shifter and turned off by the fast one. The shifter's
own asymmetry adds to the dead time instead of eating into it, and OUT and OUTB differ by a
single inverter delay.

ag_drv is two hv inverters, 0.3/0.6 um and 0.8/1.8 um (NMOS/PMOS, L = 0.45 um). Into the
G1 gates of ag_sw (32 um of hv gate and the wire estimate) its slower 10 to 90 percent edge
is 1.1 to 1.3 ns at the three corners (the drv bench, shifter note), and the driver's own
capacitance stays small next to the gate it drives.

## Results

Schematic netlists, no mismatch, with ag_bias feeding IB. The frequencies at ss_cold and
ff_hot follow ag_bias's own current at those corners (about 0.66 and 1.43 times nominal,
judging by f0). ratio_min and ratio_max are taken over the seven pairs of adjacent codes,
and each code is measured 6 us after PD release. The oscillator rows were run with

    signoff sim signoff/alpine_gather.toml osc --corner CORNER --samples 0

at each corner. The CLK edges come from copies of the same deck with extra measurements,
run outside signoff.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| f0_khz (code 0) | 129.5 | 85.9 | 185.3 |
| f7_khz (code 7) | 1305 | 893 | 1799 |
| ratio_min | 1.379 | 1.380 | 1.376 |
| ratio_max | 1.406 | 1.411 | 1.400 |
| p_osc_uw (code 7) | 0.55 | 0.25 | 1.33 |
| PD release to first CLK rise, code 0 (us) | 0.55 | 0.56 | 0.62 |
| CLK edge, 10-90 %, worst of rise and fall, code 7 (ns) | 0.91 | 1.62 | 1.02 |
| the same, code 0 (ns) | 3.0 | 4.2 | 2.2 |
| idle plate, lowest level at code 7 (mV) | +20 | +22 | +19 |

In power-down CLK stays below 2 uV (pd_clk_max_v). The operating point of every code is
found directly, without gmin or source stepping, at tt and ss_cold, and at ff_hot for
every code but one, which goes through dynamic gmin stepping to a true DC solution. The
transient fallback is never used.

The control power, with ag_bias, ag_comp, ag_osc at code 7 and ag_nov on all supplies,
is 1.74 uW at tt (p_ctrl_uw, of which 1.04 uW from VDD and 0.70 uW from VSC), from

    signoff sim signoff/alpine_gather.toml ctrl --corner tt --samples 0

The rows below come from the deadtime bench and separate power runs made with the
previous ag_osc, whose CLK edges were about 1 ns. They have not been rerun with this
oscillator. The dead time is taken at VSC/2 on lumped gate loads (0.15 pF on NMOS gates,
0.1 pF on PMOS gates), over every pair of an off-going and an on-coming gate, both
transitions and both RSEL values, with the oscillator at code 7. The power figures of the
clock chain are at that corner's code-7 frequency. The dead times, p_ls_drv_uw and
e_ls_edge_fj in this table were also made with the first shifter (gate-driven 1 um
pull-downs), before its redesign.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| dt_ns, least | 8.6 | 10.0 | 7.6 |
| dt_ns, most | 9.4 | 10.9 | 8.4 |
| gate edge, 10-90 %, worst (ns) | 1.9 | 2.2 | 1.7 |
| p_nov_uw (ag_nov and the shifters' VDD side) | 0.30 | 0.14 | 0.71 |
| p_ls_drv_uw (gate loads included) | 7.43 | 5.17 | 11.25 |
| C·V²·f of the gate loads alone (uW) | 6.15 | 3.83 | 9.35 |
| e_ls_edge_fj (one shifter, from VSC) | 78 | 174 | 77 |

At ss_cold with VSC at 2.0 V the shifters still switch, the dead time is 10.6 to 11.7 ns,
and the worst gate edge is 2.7 ns. In power-down CLK and all four ag_nov outputs stay
below 10 uV, and the idle PH2 gate pair never moves.

## Design failures met

**Frequency followed the square root of the bank.** With the whole bank on one node, that
node only swung a little around the next stage's threshold before the light stages turned
it round, so a step gave 1.17 instead of 1.39. An identical bank now sits on all three
nodes, and every node swings rail to rail.

**Idle bottom plates were pulled down at ff_hot.** lv switches leak a few nA at 85 C even
at L = 1 um, which kept the idle capacitors loading the node and cut the top ratio to 1.32.
The switches are now hv NMOS, which leak a few pA there.

**Starver charge and the output buffer broke the ratios across corners.** The channel
charge of 1 um / 4 um starvers and the 6 fF gate of a long-channel buffer on node C do not
scale with the code, and gave top ratios up to 1.53 at ss_cold. The starvers are now
0.3 um / 0.5 um, and node C is buffered by a fourth starved stage.

**The top steps moved with the capacitor corner.** cap_cmim follows the corner (1.1 at
wcs, 0.9 at bcs) and the remaining MOS capacitance does not, so the three smallest steps
opened at ss_cold and closed at ff_hot. Trimming C4 to C6 fitted the spread into the
window.

**The bench current source and ag_bias gave different top ratios.** With ag_bias, code 7
ran about 7 % slower at tt than with an ideal 100 nA source while code 0 did not move, and
we have not isolated the mechanism. The steps are now trimmed with ag_bias in the bench,
which also shrinks the corner spread. With the ideal source the trimmed bank gives up to
1.49 at ss_cold, so that source is no longer a valid stand-in for ratio work.

**The non-overlap latch stuck low.** The first delay element had three inversions, so each
NOR held the other off for good. It now has two.

**Simulation stopped with 'timestep too small'.** Some code runs stopped long after PD had
settled, mostly at node pd, which is fed through 10 kOhm and loads only a few gates. The
decks now put a 5 fF wire load estimate on pd and on CLK, and the oscillator deck limits
the step to 1/400 of the expected period.

**Idle plates floated.** An idle capacitor's bottom plate was connected only to its off
switch, so its level was set by junction leakage. In the whole-core transient it was pulled
to about -0.45 V by the switch's drain junction on every falling edge, and code 7, where every
plate is idle, stopped with 'timestep too small' at 2.3 us while code 0 ran. Each plate is now
tied to its own node by a PMOS on the same Ti, so it follows the node. Parking the plate on a
rail instead would have left the idle capacitor loading the node. The ties' channels cut f7
from 1.31 MHz to 1.18 MHz and every ratio to about 1.365, so CF and the bank were refitted.

**Slow CLK edges.** The first cut had a weak inverter of 0.15 um x 1 um (PMOS) and
0.15 um x 2 um (NMOS) on CS. Its gate loaded CS, CB moved over about 10 ns, CLK's edges took
about 1.1 ns, and the whole-core stops recorded so far fall in that window, while CS falls
through about 0.5 V and CB leaves 0 V. We first put two inverters between the weak stage
and the NOR, then the NOR right after the weak stage and two minimum inverters after it.
Both gave CLK edges of 0.1 to 0.25 ns at the same code-7 power, but both stopped runs. The
first could not be settled by Newton from an all-zero start, so at ss_cold four
codes went through gmin and source stepping into a transient operating point that failed. The
second stopped the osc bench with 'timestep too small' at tt (code 7, 2.56 us) and, with
trtol 0.3, at ff_hot (code 2, 23 us). Each stop came just as CB crossed the NOR's threshold,
when one step of period/400 (1.9 ns at code 7, 10 ns at code 2) had to carry three stages
and ag_nov through their edges. trtol 0.1 did not finish code 0 in 14 minutes. The same
ff_hot case runs through with a single fast stage, with or without trtol 0.3, so the output
is again the weak stage and the NOR. The weak stage is now 0.5 um (PMOS) and 1 um (NMOS)
long, which halves its gate on CS and doubles its current. CLK's edges are 0.9 ns at
tt at code 7 (1.1 ns before) and 3.0 ns at code 0 (3.6 ns before), and the code-7 power
grows by 0.01 uW. The whole-core stops have to be cured where the
shifters take their input (see the convergence note), since a sharper CLK only adds another
edge that the simulator must resolve without a breakpoint. The ctrl bench, which also
drives the four shifters, still stopped at 4.7 us with this output, on the same kind of CLK
edge, where the first cut ran through. It now runs with trtol 0.3, a tighter accuracy
setting.

**The operating point needed the transient fallback.** In power-down A, B, CS and the
starver gates had no defined level, and at ss_cold the osc bench reached its operating point
only through the transient fallback. All of them are now held while PD is high, and the bench
gives ag_nov the same PD as ag_core does. The bench seeds the held ring nodes with
nodesets. It also seeded ag_nov's latch until PD became an input of that latch.

**A dead time of −548 ns at ff_hot.** The deadtime bench's record begins 5 µs into the run,
and at ff_hot it began inside a gap: ph1 had gone off before the record, and ph2 came on at
5.006 µs. The measurement paired each turn-on edge with the nearest turn-off edge of the
other phase, which here was the next cycle's, 548 ns later, and read an overlap. The gates
themselves were clean (13 even cycles each). A turn-on edge now takes the last turn-off edge of
a gate that is already off and the next one of a gate that is still on, and has no gap when
the other phase went off before the record. A pytest case holds it, and the same run then
reads 7.91 to 8.36 ns.

## Open points

- The ratio margins are about 0.04 at both ends of the window, and no mismatch run has been
  made. A 50-sample run is the next step. More fixed capacitance per node at a higher stage
  current is the lever if it fails, because it also shrinks the corner spread that Cp causes.
- The steps were fitted against the ag_bias netlist of this work. If ag_bias changes (in
  particular its output stage), the oscillator bench must be rerun, because the top ratios
  depend on the source that feeds IB.
- In power-down at ff_hot the oscillator draws 27 to 29 nA from VDD (14 to 22 nA before),
  from the operating point of the osc bench outside signoff. An off tie of a selected capacitor
  on a node held high leaks about 0.7 nA there (a lone device at Vgs = 0 and 1.3 V), and
  there are up to 14 of them. A tie of 0.25 um length leaks half as much but loads the node
  more, so the bank would have to be refitted.
- The deadtime, wake, pd, eff and main benches ran with this version in the CI run of a clean
  clone (schematic): dt_ns 8.98 to 9.44 at tt, 11.29 to 11.77 at ss_cold and 7.91 to 8.36 at
  ff_hot, with the present shifter and ag_nov. The Results table still holds the older runs.
- p_ls_drv_uw is dominated by the gate loads. The shifters and drivers add about 1.3 uW
  at the tt top code, or roughly 0.5 uW at 520 kHz.

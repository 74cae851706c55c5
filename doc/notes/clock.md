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

Every ring node (A, B, C) carries the same load: a fixed cap_cmim of 17.3 fF (CFA, CFB,
CFC) and a bank of seven cap_cmim whose bottom plates go to VSS through hv NMOS switches.
The code F2..F0 is decoded to a thermometer T0..T6, where Ti is high for code <= i. At code
7 every bank capacitor is off and the ring runs at its top frequency. Each step down in
code adds one capacitor, sized so that the total node capacitance grows by 1.39 per step.
The bank is the same on all three nodes, because a ring with one heavy node does not swing
that node rail to rail (see the design failures below).

| capacitor (each node) | nominal value | cap_cmim side | switched in for |
|---|---|---|---|
| CF | 17.3 fF | 3.34 um | always |
| C6 | 8.7 fF | 2.35 um | code <= 6 |
| C5 | 11.7 fF | 2.74 um | code <= 5 |
| C4 | 15.6 fF | 3.18 um | code <= 4 |
| C3 | 21.3 fF | 3.72 um | code <= 3 |
| C2 | 29.4 fF | 4.37 um | code <= 2 |
| C1 | 40.8 fF | 5.16 um | code <= 1 |
| C0 | 56.9 fF | 6.11 um | code 0 |

The smallest step is 8.7 fF, which cap_cmim draws comfortably, so no MOS capacitors are
used. The steps are trimmed by a few percent away from the exact geometric series, with
ag_bias feeding IB, so that every adjacent ratio lands between 1.37 and 1.43 at all
three corners.

A fourth starved stage, the same as the ring stages, buffers node C. It keeps the three
ring nodes equally loaded and limits the crowbar current on the slow ring edge to the
starved current. A long-channel inverter and a NOR with PD follow it and drive CLK.

In power-down, MPHOLD holds C high and the NOR holds CLK low. With ag_bias off, the ring has
no current and stops. On release, C is the only node out of step with its input, so it
moves first and the first CLK rise comes one stage delay after the bias current is back.

## Non-overlap generator (ag_nov)

ag_nov is the usual cross-coupled NOR pair. N1 (phase 1) is high while CLK is high and the
delayed N2 is low, and N2 is the mirror image. Each feedback path is a long-channel inverter
(NMOS 0.15/6 um, PMOS 0.15/3 um) loaded by a 14 fF cap_cmim, followed by an L = 0.5 um
inverter. This delay sets most of the dead time. The output stage is one NOR3 per output,
with PD on every gate and RSEL or its complement on the gated PH2 outputs. PH1 and PH2 use
the same NOR3 with a grounded third input, so all four outputs see the same delay.

| output | high when |
|---|---|
| PH1 | phase 1, PD low |
| PH2 | phase 2, PD low |
| PH2_3X | phase 2, RSEL = 0, PD low |
| PH2_2X | phase 2, RSEL = 1, PD low |

## Level shifter (ag_ls) and driver (ag_drv)

ag_ls is a cross-coupled shifter whose hv NMOS pull-downs have their gates at VDD and are
driven at their sources by two lv inverters, with weak hv PMOS loads (0.3 um / 1 um). The
shifter has its own note (shifter.md). Both outputs are taken from the same node Y, OUTB
through one hv inverter and OUT through a second one. Y rises slowly (through the weak
PMOS) and falls quickly (through the NMOS). Because of this, every switch, NMOS or PMOS, is
turned on by the slow edge of its shifter and turned off by the fast one. The shifter's
own asymmetry adds to the dead time instead of eating into it, and OUT and OUTB differ by a
single inverter delay.

ag_drv is two hv inverters, 0.3/0.6 um and 0.8/1.8 um (NMOS/PMOS, L = 0.45 um). That is
enough for 10 to 90 percent edges of about 2 ns into 0.15 pF, and keeps the driver's own
capacitance small next to the gate it drives.

## Results

Schematic netlists, no mismatch, with ag_bias feeding IB. The frequencies at ss_cold and
ff_hot follow ag_bias's own current at those corners (about 0.66 and 1.44 times nominal,
judging by f0). ratio_min and ratio_max are taken over the seven pairs of adjacent codes,
and each code is measured 6 us after PD release. The dead time is taken at VSC/2 on lumped gate loads (0.15 pF on
NMOS gates, 0.1 pF on PMOS gates), over every pair of an off-going and an on-coming gate,
both transitions and both RSEL values, with the oscillator at code 7. The power figures of
the clock chain are at that corner's code-7 frequency. The dead times, p_ls_drv_uw and
e_ls_edge_fj in this table were made with the first shifter (gate-driven 1 um pull-downs),
before its redesign.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| f0_khz (code 0) | 130.8 | 86.7 | 188.1 |
| f7_khz (code 7) | 1311 | 890 | 1845 |
| ratio_min | 1.379 | 1.382 | 1.376 |
| ratio_max | 1.417 | 1.429 | 1.408 |
| p_osc_uw (code 7) | 0.54 | 0.26 | 1.24 |
| PD release to first CLK rise, code 0 (us) | 0.78 | 0.67 | 1.51 |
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

## Open points

- The ratio margins are about 0.02 at the top and 0.04 at the bottom of the window, and no
  mismatch run has been made. A 50-sample run is the next step. More fixed capacitance per
  node at a higher stage current is the lever if it fails.
- The steps were trimmed against the ag_bias netlist of this work. If ag_bias changes
  (in particular its output stage), the oscillator bench must be rerun, because the top
  ratios depend on the source that feeds IB.
- The top step sits at 1.42 to 1.43 at tt and ss_cold. Trimming C6 down by about 5 %
  would centre it.
- p_ls_drv_uw is dominated by the gate loads. The shifters and drivers add about 1.3 uW
  at the tt top code, or roughly 0.5 uW at 520 kHz.

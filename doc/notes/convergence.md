# Whole-core transient stops after the oscillator starts

## What is seen

Every transient of ag_core with Cbuff on VSC (the eff, main and wake benches) stops with
"Timestep too small" between 1.3 and 20 us, soon after power-down release, while the
oscillator and the first phases start. ngspice names VPV, VDD or VSC as the troubled node,
whichever node is not held by an ideal source. The same converter with VSC held by an ideal
source (the deadtime bench) runs to the end.

## What was tried

All runs were at tt on the schematic netlists, each recorded in the eff bench's run folder.

| change | result |
|---|---|
| reltol 1e-4, then 1e-5 | later stop (20 us at best), much slower |
| maximum step 20, 5, 2 ns | stops at 4.8 and 8.2 us with 5 and 2 ns |
| backward Euler (maxord 1), trapezoidal | stops |
| trtol 1 and 100, chgtol, abstol, vntol, gmin, pivtol | stops, so Newton fails at any step and it is not the time-step control |
| rshunt 1e10 to 1e14, cshunt 1e-15 | stops |
| ideal VPV, VDD, VH and VL | stops at VSC |
| no comparator, no retiming flip-flops, no load | stops |
| every bank unit enabled, or parked units (see the power-stage note) | stops |
| well NW2, bank-1 bodies or S9 tied to an ideal source | stops |
| the deadtime deck with a 2 nF, 100 ohm VSC instead of an ideal one | stops at 3.7 us |
| the same deck with the code shifters replaced by ideal levels | runs its 12 us |
| the eff deck with the code shifters replaced by ideal levels | stops at 9.8 us |

## Status

The cause is not found. The failure moves with any change and no single block removes it, so
it looks like a Newton failure inside the hv switch models when VSC is free, not a fault of one
block. The rows that read these benches stay in signoff/pending until it is solved. The next
step is to bisect the switch devices one at a time with VSC free.

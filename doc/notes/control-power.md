# Control power

The control_power row holds the bias, the comparator, the oscillator and the non-overlap
generator to 4 µW at tt, with the oscillator at its top code. The ctrl bench runs these
blocks with the four phase shifters that load the generator, and its post script averages
each supply's power over 16 CLK periods from the first rising edge after 8 µs. A supply
that sinks on average counts as zero, since VL takes what VH sources through the
comparator's reference switch and would otherwise be a credit. The bench gives 1.605 µW at
tt (VDD 1.286 µW, VSC 0.319 µW, VH and VL under 0.1 nW each, drift between the halves of the
window 0.14%; `signoff sim` of the ctrl bench at commit 8ebac20, schematic). Its first form
averaged 20 to 60 µs and gave 1.604 µW. "A Highly Efficient Time-Based MPPT Circuit With Extended Power Range and Minimized
Tuning Switching Frequency" (Section IV) puts its whole MPPT circuit at 1.41 µW at its lowest
switching frequency, converter losses included. We hold our control to 1.4 µW at the code
that delivers 20 µW at tt, (7, 5) at 670 kHz, and split the power there.

The split comes from a copy of the ctrl bench's deck at tt with each block on its own VDD
source (schematic netlists, ngspice alone, 30 µs, mean over 10 to 30 µs). The four phase
shifters that load the generator are in the deck, and their VDD side is listed apart.

| part | code 5, 670 kHz | code 7, 1.31 MHz |
|---|---|---|
| ag_bias, VDD | 0.200 µW | 0.200 µW |
| ag_comp, VDD (its bias mirror and output stage) | 0.158 µW | 0.158 µW |
| ag_comp, VSC | 0.320 µW | 0.320 µW |
| ag_osc, VDD | 0.521 µW | 0.543 µW |
| ag_nov, VDD | 0.146 µW | 0.278 µW |
| control in all | 1.345 µW | 1.499 µW |
| phase shifters, VDD side | 0.055 µW | 0.106 µW |

At the 20 µW code the control takes 1.35 µW, or 1.40 µW with the shifters' input side. The
oscillator is the largest part, and most of it does not scale with frequency: the starved
stages and their bias mirror draw about 0.43 µA at every code. The comparator takes 0.48 µW
in all, two thirds of it from VSC.

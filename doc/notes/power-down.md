# Power-down current at fast and hot

In power-down every block is held in a defined state: the oscillator stops low, ag_nov holds
both phases low, the comparator holds DUMP low and its reference at VH, and PD clears the
seven ag_lat that hold the code. The remaining current is leakage. The pd bench measures it on
the whole core at 85 °C. With the code in seven ag_lat it reads 139 nA at ff_hot (1.3 V), 21.6 nA
at tt and 4.1 nA at ss_cold (CI run of c14288c, schematic). With seven sg13g2_dlhrq_1 it read 237 nA at
ff_hot, 36.6 nA at tt and 5.7 nA at ss_cold (commit 913ff05), and with the seven
sg13g2_dfrbp_1 flip-flops that held the code before, 280, 43 and 6.5 nA, all against the
100 nA stretch row.
The split below was taken with the flip-flops.

## Where the VDD current goes

The blocks were split onto their own VDD sources in an operating-point deck at ff_hot with PD
high (the ctrl bench's blocks plus the seven flip-flops, their PDN inverter and the seven code
shifters, schematic netlists, ngspice alone).

| part | VDD current at ff_hot |
|---|---|
| seven sg13g2_dfrbp_1 and the PDN inverter | 151 nA |
| input stages of the eleven ag_ls (four phase, seven code) | 70.6 nA |
| ag_osc | 27.5 nA |
| ag_nov | 18.7 nA |
| ag_comp (its 1.2 V part) | 1.6 nA |
| ag_bias | 0.5 nA |
| total | 269 nA |

Nearly all of it is the leakage of the thin-oxide 0.13 µm logic devices. The flip-flops alone,
at some 21 nA each, are over the stretch row. The analog blocks are below 2 nA.

## What would meet the stretch row

Removing the flip-flops' share still leaves 118 nA, and ag_lat (nine small devices a bit in
place of twenty) took the total to 139 nA, so the row still needs the second of these:

- The code register with fewer leaking devices (done: ag_lat), or built from long-channel or
  thick-oxide devices.
- The shifters' input inverters and the logic of ag_osc and ag_nov with longer channels. This
  slows the edges that the dead-time row and ls_flip depend on, so it must be re-run against them.

The second change has not been made. The row stays in signoff/pending with these figures.

* synthetic wake-bench waveforms with known ready times and edges, on the wake deck's timeline
* releases at 1 us and 45.5 us, DUMP from 14.5 us, PD from 15.5 us
.param vdd=1.2
.param trel_a=1u
.param tpd=15.5u
.param trel_b=45.5u
.param tend=52u
.param tdump=14.5u
.param tdfall=15.505u
.param vsc_a=2.3
.param vsc_b=2.648
* ready delays after each release: oscillator and comparator bias lines, NB, hold node R
.param tibo_a=2u
.param tibc_a=1.5u
.param tnb_a=3u
.param thold_a=5u
.param tibo_b=1.5u
.param tibc_b=2u
.param tnb_b=3u
.param thold_b=5u
* levels before each line is ready, and R after the hold
.param ibo_early=0.76
.param ibc_early=0.85
.param nb_early=0.45
.param r_final=0

* ph1 gate: a 2 us train from 1.27 us, held low in power-down, swinging to VSC
.subckt synth_conv vsc pd
Vph ph 0 pulse(0 1 1.27u 5n 5n 995n 2u)
Bg1 g1 0 v = v(vsc)*v(ph)*(1 - v(pd)/{vdd})
.ends

.subckt synth_comp
Vnb nb 0 pwl(0 0 {trel_a} 0 {trel_a+1n} {nb_early} {trel_a+tnb_a} {nb_early}
+ {trel_a+tnb_a+1n} 0.5726 {tpd} 0.5726 {tpd+1n} 0 {trel_b} 0 {trel_b+1n} {nb_early}
+ {trel_b+tnb_b} {nb_early} {trel_b+tnb_b+1n} 0.5726)
Vr r 0 pwl(0 2.3 {trel_a+thold_a} 2.3 {trel_a+thold_a+1n} {r_final} {tpd} {r_final} {tpd+1n} 2.6
+ {trel_b+thold_b} 2.6 {trel_b+thold_b+1n} {r_final})
.ends

* bias lines, with the converter and comparator under the names of the core
.subckt synth_core vsc pd
Vibo ibo 0 pwl(0 {vdd} {trel_a} {vdd} {trel_a+1n} {ibo_early} {trel_a+tibo_a} {ibo_early}
+ {trel_a+tibo_a+1n} 0.8145 {tpd} 0.8145 {tpd+1n} {vdd} {trel_b} {vdd} {trel_b+1n} {ibo_early}
+ {trel_b+tibo_b} {ibo_early} {trel_b+tibo_b+1n} 0.8145)
Vibc ibc 0 pwl(0 {vdd} {trel_a} {vdd} {trel_a+1n} {ibc_early} {trel_a+tibc_a} {ibc_early}
+ {trel_a+tibc_a+1n} 0.8851 {tpd} 0.8851 {tpd+1n} {vdd} {trel_b} {vdd} {trel_b+1n} {ibc_early}
+ {trel_b+tibc_b} {ibc_early} {trel_b+tibc_b+1n} 0.8851)
Xconv vsc pd synth_conv
Xcomp synth_comp
.ends

Vpd pd 0 pwl(0 {vdd} {trel_a} {vdd} {trel_a+1n} 0 {tpd} 0 {tpd+1n} {vdd} {trel_b} {vdd}
+ {trel_b+1n} 0)
Vdump dump 0 pwl(0 0 {tdump} 0 {tdump+1n} {vdd} {tdfall} {vdd} {tdfall+1n} 0)
Vvsc vsc 0 pwl(0 {vsc_a} 1u {vsc_a} 13u 2.46 13.6u 2.6 14u 2.72 15.5u 2.65 45.5u {vsc_b}
+ 60u {vsc_b+0.05})
Xdut vsc pd synth_core

.tran 20n {tend} 0 20n
.control
set num_threads=1
run
write $outfile v(vsc) v(dump) v(pd) v(xdut.xconv.g1) v(xdut.ibo) v(xdut.ibc) v(xdut.xcomp.nb)
+ v(xdut.xcomp.r)
.endc
.end

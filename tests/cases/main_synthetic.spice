* synthetic main-run waveforms: two dumps 70 us apart, BUSY high and the code at (0, 0)
.param vdd=1.2
.param trst=0.7u
.param tbusy=0.1u
.param tdrop=1
.param ccode=0
.param fcode=0
.param tcode=50u
.param clevel=0
* DUMP high 4 us from 10 us and from 80 us, with 1 ns edges
Vdump dump 0 pulse(0 {vdd} 10u 1n 1n 4u 70u)
Vvsc vsc 0 pwl(0 2.59 10u 2.605 14u 2.4 80u 2.6 84u 2.4 85u 2.41)
Vpv pv 0 1.84
Vrst rst_n 0 pwl(0 0 {trst} 0 {trst+2n} {vdd})
* BUSY rises after reset and falls at tdrop
Vbusy busy 0 pwl(0 0 {tbusy} 0 {tbusy+1n} {vdd} {tdrop} {vdd} {tdrop+1n} 0)

* code lines under the names of ag_top's inputs to ag_core: the lowest ccode capacitance
* lines and the oscillator code fcode go high at tcode; clevel is a level on every line
.subckt synth_code
Bc0 c0 0 v = {clevel} + (time > {tcode} ? 1 : 0)*({ccode} > 0.5 ? {vdd} : 0)
Bc1 c1 0 v = {clevel} + (time > {tcode} ? 1 : 0)*({ccode} > 1.5 ? {vdd} : 0)
Bc2 c2 0 v = {clevel} + (time > {tcode} ? 1 : 0)*({ccode} > 2.5 ? {vdd} : 0)
Bc3 c3 0 v = {clevel} + (time > {tcode} ? 1 : 0)*({ccode} > 3.5 ? {vdd} : 0)
Bc4 c4 0 v = {clevel} + (time > {tcode} ? 1 : 0)*({ccode} > 4.5 ? {vdd} : 0)
Bc5 c5 0 v = {clevel} + (time > {tcode} ? 1 : 0)*({ccode} > 5.5 ? {vdd} : 0)
Bc6 c6 0 v = {clevel} + (time > {tcode} ? 1 : 0)*({ccode} > 6.5 ? {vdd} : 0)
Bf0 f0 0 v = {clevel} + (time > {tcode} ? 1 : 0)*({fcode} - 2*floor({fcode}/2))*{vdd}
Bf1 f1 0 v = {clevel} + (time > {tcode} ? 1 : 0)*(floor({fcode}/2) - 2*floor({fcode}/4))*{vdd}
Bf2 f2 0 v = {clevel} + (time > {tcode} ? 1 : 0)*(floor({fcode}/4) - 2*floor({fcode}/8))*{vdd}
.ends
Xdut synth_code

.tran 20n 86u 0 20n
.control
set num_threads=1
run
write $outfile v(vsc) v(pv) v(dump) v(busy) v(rst_n)
+ v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5) v(xdut.c6)
+ v(xdut.f0) v(xdut.f1) v(xdut.f2)
.endc
.end

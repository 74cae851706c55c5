* synthetic step-run waveforms: ph2 high 2 us in every 4 us from 1 us, the retimed code
* lines rising at trise and falling at tfall
.param vdd=1.2
.param trise=5.5u
.param tfall=17.5u
.param tend=20u
.subckt synth_core
Vph2 ph2 0 pulse(0 {vdd} 1u 5n 5n 1.995u 4u)
Vce5 ce5 0 pwl(0 0 {trise} 0 {trise+2n} {vdd} {tfall} {vdd} {tfall+2n} 0)
Vce6 ce6 0 pwl(0 0 {trise} 0 {trise+2n} {vdd} {tfall} {vdd} {tfall+2n} 0)
.ends
Xdut synth_core
.tran 10n {tend} 0 10n
.control
set num_threads=1
run
write $outfile v(xdut.ph2) v(xdut.ce5) v(xdut.ce6)
.endc
.end

* deadtime: gaps between the switch phases at the power-switch gates, both ratios, top code
.include $ROOT/spice/ag_conv.spice

* supplies
Vdd vdd 0 {vdd}
Vsc vsc 0 {vsc}
Vpv pv 0 0.9
* power-down released at 1 us, so the bias starts as it does on a wake
Vpd pds 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rpd pds pd 1k
* PD wire load estimate
Cpd pd 0 5f
Vone ones 0 {vdd}
Rf0 ones f0 1k
Rf1 ones f1 1k
Rf2 ones f2 1k
Rc ones cen 1k

* clocking shared by both converters
Xbias vdd 0 vsc pd ibo ibc ag_bias
Xosc vdd 0 ibo pd f0 f1 f2 ck ag_osc
Vibc vsc ibc 0

* ratio 3x
Rr3 0 rsel3 1k
Xnov3 vdd 0 ck rsel3 pd a1 a2 a23 a22 ag_nov
Xc3 pv vsc vsc vdd 0 a1 a2 a23 a22 cen cen cen cen cen cen cen ag_conv

* ratio 2x
Rr2 ones rsel2 1k
Xnov2 vdd 0 ck rsel2 pd b1 b2 b23 b22 ag_nov
Xc2 pv vsc vsc vdd 0 b1 b2 b23 b22 cen cen cen cen cen cen cen ag_conv

.ic v(xc3.c1t)=0.9 v(xc3.c2t)=0.9 v(xc2.c1t)=0.9 v(xc2.c2t)=0.9
* The gaps are read from 4 us, once the bias has settled, to 7 us: at least two whole periods
* of the top code at ss_cold, where the ring runs up to 1.5 times slower than at tt.
.tran 1n 7u 0 5n
.control
set num_threads=1
* tight truncation-error control, as in every whole-core deck (doc/notes/convergence.md)
option method=gear reltol=1e-4 rshunt=1e12 trtol=0.3
run
write deadtime.raw v(xc3.g1) v(xc3.g1b) v(xc3.g2) v(xc3.g2b) v(xc3.g3b) v(xc2.g1) v(xc2.g1b) v(xc2.g2) v(xc2.g2b) v(xc2.g4) v(xc2.g4b) v(vsc)
.endc
.end

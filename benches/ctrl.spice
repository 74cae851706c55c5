* ctrl: bias, comparator, oscillator at its top code and non-overlap generator, all supplies

* supplies: control blocks on their own sources, the shifters that load the generator apart
Vdd vdd 0 {vdd}
Vsc vsc 0 {vsc}
Vls vls 0 {vsc}
Vvh vhs 0 2.6
Rvh vhs vh 1k
Cvh vh 0 10p
Vvl vlsrc 0 2.4
Rvl vlsrc vl 1k
Cvl vl 0 10p
* power-down released at 1 us, so the bias starts as it does on a wake
Vpd pds 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rpd pds pd 1k
* PD wire load estimate
Cpd pd 0 5f
Rrsel 0 rsel 1k
Rf0 vdd f0 1k
Rf1 vdd f1 1k
Rf2 vdd f2 1k

* blocks as ag_core joins them
Xbias vdd 0 vsc pd ibo ibc ag_bias
Xcomp vsc vdd 0 vh vl ibc pd dump ag_comp
Xosc vdd 0 ibo pd f0 f1 f2 ck ag_osc
Xnov vdd 0 ck rsel pd ph1 ph2 ph23 ph22 ag_nov
Cdump dump 0 5f

* next stage: the four phase shifters on their own VSC source
Xl1 vdd vls 0 ph1 l1 l1b ag_ls
Xl2 vdd vls 0 ph2 l2 l2b ag_ls
Xl3 vdd vls 0 ph23 l3 l3b ag_ls
Xl4 vdd vls 0 ph22 l4 l4b ag_ls

* ctrl_post.py averages 16 CLK periods (0.77 us each at tt) from the first rising edge after 8 us
.tran 2n 22u 0 5n
.control
set num_threads=1
* trtol 0.3 carries the run through the CLK edge, which has no breakpoint
option method=gear reltol=1e-4 rshunt=1e12 trtol=0.3
save v(vdd) v(vsc) v(vhs) v(vlsrc) v(ck) v(dump) i(vdd) i(vsc) i(vvh) i(vvl)
run
write ctrl.raw v(vdd) v(vsc) v(vhs) v(vlsrc) v(ck) v(dump) i(vdd) i(vsc) i(vvh) i(vvl)
.endc
.end

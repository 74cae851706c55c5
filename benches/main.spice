* main: the whole core charging Cbuff from the bench cell at 300 lux and pulsing DUMP
.include $ROOT/spice/ag_conv.spice
.include $ROOT/spice/ag_core.spice
.include $ROOT/benches/pv_cell.spice

* cell, buffer and load
Xcell pv 0 pv_cell lux=300
Cin pv 0 10n
Cbuff vsc 0 2n
Bload vsc 0 i = 100u/(1+exp(-(v(dump)-{vdd}/2)/0.03))

* supplies and references
Vdd vdd 0 {vdd}
Vvh vhs 0 2.6
Rvh vhs vh 1k
Cvh vh 0 10p
Vvl vls 0 2.4
Rvl vls vl 1k
Cvl vl 0 10p
* power-down released at 1 us, so the bias starts as it does on a wake
Vpd pds 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rpd pds pd 1k
* PD wire load estimate
Cpd pd 0 5f
Rrsel 0 rsel 1k

* code (7, 5) through the search's output impedance, stepping to (5, 5) at 200 us as a
* frequency step of the search would; the step comes from CLK, unrelated to the phases
Vone ones 0 {vdd}
Vstep steps 0 pwl(0 {vdd} 200u {vdd} 200.002u 0)
Rf0 ones f0 1k
Rf1 0 f1 1k
Rf2 ones f2 1k
Rc0 ones c0 1k
Rc1 ones c1 1k
Rc2 ones c2 1k
Rc3 ones c3 1k
Rc4 ones c4 1k
Rc5 steps c5 1k
Rc6 steps c6 1k
Xdut pv vsc vsc vsc vdd 0 vh vl pd rsel f0 f1 f2 c0 c1 c2 c3 c4 c5 c6 dump ag_core

* Cbuff starts below VL and the cell near its operating point
.ic v(vsc)=2.3 v(pv)=1.0 v(xdut.xconv.c1t)=1.0 v(xdut.xconv.c2t)=1.0
+ v(xdut.xconv.c1b)=0 v(xdut.xconv.c2b)=0
.tran 5n 300u 0 20n
.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e12
save v(vsc) v(pv) v(dump) v(xdut.ph2) v(xdut.ce5) v(xdut.ce6) v(vdd)
run
write main.raw v(vsc) v(pv) v(dump) v(xdut.ph2) v(xdut.ce5) v(xdut.ce6)
.endc
.end

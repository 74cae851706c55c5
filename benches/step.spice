* step: ag_core from the bench cell at 300 lux, its capacitance code stepping from (7, 2) to (5, 2)
.include $ROOT/spice/ag_conv.spice
.include $ROOT/spice/ag_core.spice
.include $ROOT/benches/pv_cell.spice

* cell, buffer and load
Xcell pv 0 pv_cell lux=300
Cin pv 0 10n
Cbuff vsc 0 2n
* load in tanh form: a logistic's exp overflows on a wild Newton iterate of DUMP
Bload vsc 0 i = 50u*(1+tanh((v(dump)-{vdd}/2)/0.06))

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

* code (7, 2) through the search's output impedance, stepping to (5, 2) at 15 us as a
* frequency step of the search would; the step comes from CLK, unrelated to the phases
Vone ones 0 {vdd}
Vstep steps 0 pwl(0 {vdd} 15u {vdd} 15.002u 0)
Rf0 0 f0 1k
Rf1 ones f1 1k
Rf2 0 f2 1k
Rc0 ones c0 1k
Rc1 ones c1 1k
Rc2 ones c2 1k
Rc3 ones c3 1k
Rc4 ones c4 1k
Rc5 steps c5 1k
Rc6 steps c6 1k
Xdut pv vsc vsc vsc vdd 0 vh vl pd rsel f0 f1 f2 c0 c1 c2 c3 c4 c5 c6 dump ag_core

* The run ends at the first fall of ph2 that comes at least 1 us after the retimed c6 has
* fallen, so a code edge at that fall is still in the record. The integrator counts the
* time c6 has been low since the step, 1 V a microsecond.
Bsettled 0 settled i = 1u*(v(xdut.ce6) < {vdd}/2 ? 1 : 0)*(time > 15u ? 1 : 0)
Csettled settled 0 1p
Bdone done 0 v = (v(settled) > 1 ? 1 : 0)*(v(xdut.ph2) < {vdd}/2 ? 1 : 0)

* Cbuff starts just below VH and the cell near its operating point at this code
.ic v(vsc)=2.59 v(pv)=0.98 v(xdut.xconv.c1t)=0.98 v(xdut.xconv.c2t)=0.98
+ v(xdut.xconv.c1b)=0 v(xdut.xconv.c2b)=0 v(settled)=0
.tran 5n 40u 0 20n
.control
set num_threads=1
* tight truncation-error control, as in every whole-core deck (doc/notes/convergence.md)
option method=gear reltol=1e-4 rshunt=1e12 trtol=0.3
save v(vsc) v(dump) v(done) v(xdut.ph2) v(xdut.ce5) v(xdut.ce6) v(vdd)
stop when v(done) > 0.5
run
write step.raw v(vsc) v(dump) v(xdut.ph2) v(xdut.ce5) v(xdut.ce6)
.endc
.end

* wake: power-down release to the first valid converter edge, and power-down entered during a dump
.include $ROOT/spice/ag_conv.spice
.include $ROOT/spice/ag_core.spice
.include $ROOT/benches/pv_cell.spice

* supplies and references
Vdd vdd 0 {vdd}
Vvh vhs 0 2.6
Rvh vhs vh 1k
Cvh vh 0 10p
Vvl vls 0 2.4
Rvl vls vl 1k
Cvl vl 0 10p
Rrsel 0 rsel 1k

* code (5, 4) through the search's output impedance
Vone ones 0 {vdd}
Rf0 0 f0 1k
Rf1 0 f1 1k
Rf2 ones f2 1k
Rc0 ones c0 1k
Rc1 ones c1 1k
Rc2 ones c2 1k
Rc3 ones c3 1k
Rc4 ones c4 1k
Rc5 0 c5 1k
Rc6 0 c6 1k

* cell, buffer and load
Xcell pv 0 pv_cell lux=300
Cin pv 0 10n
Cbuff vsc 0 2n
* load in tanh form: a logistic's exp overflows on a wild Newton iterate of DUMP
Bload vsc 0 i = 50u*(1+tanh((v(dump)-{vdd}/2)/0.06))

* Released at 1 us with Cbuff at 2.3 V, below VL. A bench charger lifts Cbuff through VH
* (500 uA from 13 us to 14 us), after the comparator is ready at every corner (7.6 us after the
* release at ss_cold, 9.9 us in its worst mismatch sample) and after the window of 12 us to
* 13 us from which wake_post.py takes the settled bias levels.
Icharge 0 vsc pwl(0 0 13u 0 13.01u 500u 14u 500u 14.01u 0)

* Power-down during that dump (DR9). VSC passes VH at 13.2 to 13.6 us and the comparator trips
* 0.6 to 1.3 us later (ff_hot to ss_cold, schematic), so PD at 15.5 us lands 0.6 to 1.7 us into
* the dump. It is held for 30 us, in which a load left on would take 1.5 V from Cbuff. PD is a
* PWL source, so that its edges are breakpoints (doc/notes/convergence.md).
Vpd pds 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 15.5u 0 15.501u {vdd} 45.5u {vdd} 45.501u 0)
Rpd pds pd 1k
* PD wire load estimate
Cpd pd 0 5f
Xdut pv vsc vsc vsc vdd 0 vh vl pd rsel f0 f1 f2 c0 c1 c2 c3 c4 c5 c6 dump ag_core

* The flying capacitors float while every switch is off, so they start charged to the cell
* voltage; without these values the operating point in power-down did not converge.
.ic v(vsc)=2.3 v(pv)=1.3 v(xdut.xconv.c1t)=1.3 v(xdut.xconv.c2t)=1.3
+ v(xdut.xconv.c1b)=0 v(xdut.xconv.c2b)=0

* The run ends at most 20 us after the second release, the wake-up limit.
.tran 5n 65.5u 0 50n

.control
set num_threads=1
* tight truncation-error control, as in every whole-core deck (doc/notes/convergence.md)
option method=gear reltol=1e-4 rshunt=1e12 trtol=0.3
save v(vsc) v(dump) v(pd) v(xdut.xconv.g1) v(xdut.ibo) v(xdut.ibc) v(xdut.xcomp.nb)
+ v(xdut.xcomp.r)

* run to just after the second release
stop when time > 46u
run

* The record ends with the first whole ph1 pulse after the comparator's hold node R falls
* again. Each step resumes only if the run has not reached its end, because a resume after
* the end starts the transient again.
delete all
stop when v(xdut.xcomp.r) < 0.3
let last = length(time) - 1
if time[last] lt 65.4u
  resume
end
delete all
stop when v(xdut.xconv.g1) < 0.3
let last = length(time) - 1
if time[last] lt 65.4u
  resume
end
delete all
stop when v(xdut.xconv.g1) > 1.5
let last = length(time) - 1
if time[last] lt 65.4u
  resume
end
delete all
stop when v(xdut.xconv.g1) < 0.3
let last = length(time) - 1
if time[last] lt 65.4u
  resume
end

write wake.raw v(vsc) v(dump) v(pd) v(xdut.xconv.g1) v(xdut.ibo) v(xdut.ibc) v(xdut.xcomp.nb)
+ v(xdut.xcomp.r)
.endc
.end

* wake: power-down release to the first converter edge, and power-down entered during a dump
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

* Released at 1 us with Cbuff at 2.3 V, below VL. A bench charger then lifts Cbuff above VH
* (500 uA for 1.6 us from 8 us), so the first dump comes without a long charge from the cell.
Icharge 0 vsc pwl(0 0 8u 0 8.01u 500u 9.6u 500u 9.61u 0)

* Power-down during that dump, held for 1 ms (DR9). The charger lifts VSC through VH at about
* 9 us, so PD at 10.5 us falls about 1 us into the dump; the deck prints where it fell. PD is
* a PWL source, so that its edges are breakpoints (doc/notes/convergence.md).
Vpd pds 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 10.5u 0 10.501u {vdd} 1010.5u {vdd} 1010.501u 0)
Rpd pds pd 1k
* PD wire load estimate
Cpd pd 0 5f
Xdut pv vsc vsc vsc vdd 0 vh vl pd rsel f0 f1 f2 c0 c1 c2 c3 c4 c5 c6 dump ag_core

* The flying capacitors float while every switch is off, so they start charged to the cell
* voltage; without these values the operating point in power-down did not converge.
.ic v(vsc)=2.3 v(pv)=1.3 v(xdut.xconv.c1t)=1.3 v(xdut.xconv.c2t)=1.3
+ v(xdut.xconv.c1b)=0 v(xdut.xconv.c2b)=0
.tran 5n 1025u 0 50n

.control
set num_threads=1
* tight truncation-error control, as in every whole-core deck (doc/notes/convergence.md)
option method=gear reltol=1e-4 rshunt=1e12 trtol=0.3
save v(vdd) v(vsc) v(dump) v(pd) v(xdut.xconv.g1) v(xdut.xconv.g2b)
run
let half = mean(v(vdd))/2

* release with VSC below VL
meas tran t_rel_a when v(pd)=$&half fall=1
meas tran vsc_rel_a find v(vsc) at=$&t_rel_a
* ag_nov leaves power-down straight into ph2, a few ns after the release and whatever the
* oscillator does, so the first valid edge is the first ph1 turn-on, which needs a CLK edge
meas tran t_g1_a when v(xdut.xconv.g1)=1.15 rise=1
meas tran t_g2_a when v(xdut.xconv.g2b)=1.15 fall=1
let t_wake_us = (t_g1_a - t_rel_a)*1e6
echo "t_wake_us = $&t_wake_us"
echo "vsc_at_release_v = $&vsc_rel_a"

* power-down during a dump, and the release after it
meas tran t_dump_b when v(dump)=$&half rise=1
meas tran t_pd_b when v(pd)=$&half rise=1 td=1.5u
meas tran t_rel_b when v(pd)=$&half fall=1 td=1.5u
let t_pd_settled = t_pd_b + 1u
meas tran dump_b_pd max v(dump) from=$&t_pd_settled to=$&t_rel_b
meas tran vsc_b_pd min v(vsc) from=$&t_pd_b to=$&t_rel_b
meas tran t_g1_b when v(xdut.xconv.g1)=1.15 rise=1 td=$&t_rel_b
meas tran t_g2_b when v(xdut.xconv.g2b)=1.15 fall=1 td=$&t_rel_b
let t_wake_b_us = (t_g1_b - t_rel_b)*1e6
let pd_after_dump_us = (t_pd_b - t_dump_b)*1e6
let pd_length_us = (t_rel_b - t_pd_b)*1e6
echo "t_wake_us = $&t_wake_b_us"
echo "pd_after_dump_us = $&pd_after_dump_us"
echo "pd_length_us = $&pd_length_us"
echo "dump_in_pd_max_v = $&dump_b_pd"
echo "vsc_in_pd_min_v = $&vsc_b_pd"
.endc
.end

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

* A: released at 2 us with Cbuff at 2.3 V, powered down again at 40 us
Xcella pva 0 pv_cell lux=300
Cina pva 0 10n
Cbufa vsca 0 2n
Vpda pdas 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 40u 0 40.001u {vdd})
Rpda pdas pda 1k
* PD wire load estimate
Cpda pda 0 5f
Bloada vsca 0 i = 100u/(1+exp(-(v(dumpa)-{vdd}/2)/0.03))
Xa pva vsca vsca vsca vdd 0 vh vl pda rsel f0 f1 f2 c0 c1 c2 c3 c4 c5 c6 dumpa ag_core

* B: woken at 1 us with Cbuff above VH, powered down 1 us into its first dump for 1 ms (DR9).
* The bench times the power-down from DUMP with two integrators: 1 uA into 1 pF reaches 1 V
* 1 us after DUMP rises, then 1 nA into 1 pF ends the power-down 1 ms later.
Xcellb pvb 0 pv_cell lux=300
Cinb pvb 0 10n
Cbufb vscb 0 2n
Bdumpt 0 tdump i = 1u*(v(dumpb) > {vdd/2} ? 1 : 0)*(v(tdump) < 1.05 ? 1 : 0)
Ctdump tdump 0 1p
Bpdt 0 tpd i = 1n*(v(tdump) > 1 ? 1 : 0)
Ctpd tpd 0 1p
Bpdb pdbs 0 v = {vdd}*((time < 1u ? 1 : 0) + (v(tdump) > 1 ? 1 : 0)*(v(tpd) < 1 ? 1 : 0))
Rpdb pdbs pdb 1k
Cpdb pdb 0 5f
Bloadb vscb 0 i = 100u/(1+exp(-(v(dumpb)-{vdd}/2)/0.03))
Xb pvb vscb vscb vscb vdd 0 vh vl pdb rsel f0 f1 f2 c0 c1 c2 c3 c4 c5 c6 dumpb ag_core

.ic v(vsca)=2.3 v(pva)=1.3 v(vscb)=2.75 v(pvb)=1.3 v(tdump)=0 v(tpd)=0
.tran 5n 1060u 0 50n

.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e12
save v(vdd) v(vsca) v(vscb) v(dumpa) v(dumpb) v(pda) v(pdb) v(tdump) v(tpd) v(xa.xconv.g1) v(xa.xconv.g2b) v(xb.xconv.g1) v(xb.xconv.g2b)
run
let half = mean(v(vdd))/2
meas tran t_rel_a when v(pda)=$&half fall=1
meas tran t_g1_a when v(xa.xconv.g1)=1.15 rise=1
meas tran t_g2_a when v(xa.xconv.g2b)=1.15 fall=1
let t_wake_us = (min(t_g1_a, t_g2_a) - t_rel_a)*1e6
echo "t_wake_us = $&t_wake_us"
meas tran t_dump_b when v(dumpb)=$&half rise=1
meas tran t_pd_b when v(pdb)=$&half rise=1 td=1.5u
meas tran t_rel_b when v(pdb)=$&half fall=1 td=1.5u
let t_pd_settled = t_pd_b + 1u
meas tran dump_b_pd max v(dumpb) from=$&t_pd_settled to=$&t_rel_b
meas tran vsc_b_pd min v(vscb) from=$&t_pd_b to=$&t_rel_b
meas tran t_g1_b when v(xb.xconv.g1)=1.15 rise=1 td=$&t_rel_b
meas tran t_g2_b when v(xb.xconv.g2b)=1.15 fall=1 td=$&t_rel_b
let t_wake_b_us = (min(t_g1_b, t_g2_b) - t_rel_b)*1e6
let pd_after_dump_us = (t_pd_b - t_dump_b)*1e6
let pd_length_us = (t_rel_b - t_pd_b)*1e6
echo "t_wake_us = $&t_wake_b_us"
echo "pd_after_dump_us = $&pd_after_dump_us"
echo "pd_length_us = $&pd_length_us"
echo "dump_in_pd_max_v = $&dump_b_pd"
echo "vsc_in_pd_min_v = $&vsc_b_pd"
.endc
.end

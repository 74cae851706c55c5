* pd: supply current of the core in power-down, from every supply
.include $ROOT/spice/ag_conv.spice
.include $ROOT/spice/ag_core.spice

Vdd vdd 0 {vdd}
Vsc vsc 0 {vsc}
Vpv pv 0 0.9
Vvh vhs 0 2.6
Rvh vhs vh 1k
Cvh vh 0 10p
Vvl vlsrc 0 2.4
Rvl vlsrc vl 1k
Cvl vl 0 10p
Vpd pds 0 {vdd}
Rpd pds pd 1k
* PD wire load estimate
Cpd pd 0 5f
Rrsel 0 rsel 1k
Rf0 0 f0 1k
Rf1 0 f1 1k
Rf2 0 f2 1k
Rc0 0 c0 1k
Rc1 0 c1 1k
Rc2 0 c2 1k
Rc3 0 c3 1k
Rc4 0 c4 1k
Rc5 0 c5 1k
Rc6 0 c6 1k
Xdut pv vsc vsc vsc vdd 0 vh vl pd rsel f0 f1 f2 c0 c1 c2 c3 c4 c5 c6 dump ag_core

* The flying capacitors float while every switch is off; without initial values the operating
* point at ss_cold and 85 C did not converge.
.ic v(xdut.xconv.c1t)=0.9 v(xdut.xconv.c2t)=0.9 v(xdut.xconv.c1b)=0 v(xdut.xconv.c2b)=0
* a transient, so that a failed operating point cannot pass for an idle state
.tran 10n 50u 0 100n
.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e12
save i(vdd) i(vsc) i(vpv) i(vvh) i(vvl) i(vpd)
run
meas tran idd avg i(vdd) from=30u to=50u
meas tran isc avg i(vsc) from=30u to=50u
meas tran ipv avg i(vpv) from=30u to=50u
meas tran ivh avg i(vvh) from=30u to=50u
meas tran ivl avg i(vvl) from=30u to=50u
meas tran ipd avg i(vpd) from=30u to=50u
let i_pd_na = (abs(idd) + abs(isc) + abs(ipv) + abs(ivh) + abs(ivl) + abs(ipd))*1e9
echo "i_pd_na = $&i_pd_na"
.endc
.end

* main: ag_top from the bench cell at 600 lux in 2x, pulsing DUMP with the search held at its reset code
.include $ROOT/spice/ag_conv.spice
.include $ROOT/spice/ag_core.spice
.include $ROOT/spice/ag_top.spice
.include $ROOT/benches/pv_cell.spice

* the search, synthesised and compiled by make cosim
.model ag_top_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ag_search.vvp"]

* After reset the search sets (c, f) = (0, 0), raises BUSY and counts its 2^13-clock settle,
* which ends 2 ms later, so the run sees only the reset and input synchronisers, the clock
* gate and the settle timer at work, while the code outputs hold the reset code.
* At (0, 0) the stage takes far less than the cell can give, so Cbuff charges fastest in the
* brightest light, 600 lux, where RSEL selects 2x.

* cell, buffer and load
Xcell pv 0 pv_cell lux=600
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

* 4 MHz count clock with 2 ns edges. CLK gets no wire load, since only the logic's input
* bridge, which draws nothing, sits on it. A 5 fF load there added 40% to the time points
* of a 15 us run at tt.
Vclk clks 0 pulse(0 {vdd} 0.1u 2n 2n 123n 250n)
Rclk clks clk 1k

* reset released after three clocks, power-down at 1 us as on a wake
Vrst rsts 0 pwl(0 0 0.7u 0 0.702u {vdd})
Rrst rsts rst_n 1k
Crst rst_n 0 5f
Vpd pds 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rpd pds pd 1k
Cpd pd 0 5f
Rtrig 0 trig 1k
Ctrig trig 0 5f
Vrsel rsels 0 {vdd}
Rrsel rsels rsel 1k
Cbusy busy 0 5f

Xdut pv vsc vsc vsc vdd 0 vh vl clk rst_n trig pd rsel dump busy ag_top

* The run ends with the second dump: the integrator counts DUMP-high time (1 V a
* microsecond, about 4 V a dump), so it passes 6 V only during the second one.
Bdumped 0 dumped i = 1u*(v(dump) > {vdd}/2 ? 1 : 0)
Cdumped dumped 0 1p
Bdone done 0 v = (v(dumped) > 6 ? 1 : 0)*(v(dump) < {vdd}/2 ? 1 : 0)

* Cbuff starts just below VH and the cell near its operating point at this code
.ic v(vsc)=2.59 v(pv)=1.84 v(xdut.xcore.xconv.c1t)=1.84 v(xdut.xcore.xconv.c2t)=1.84
+ v(xdut.xcore.xconv.c1b)=0 v(xdut.xcore.xconv.c2b)=0 v(dumped)=0
.tran 5n 180u 0 20n
.control
set num_threads=1
* tight truncation-error control, as in every whole-core deck (doc/notes/convergence.md)
option method=gear reltol=1e-4 rshunt=1e12 trtol=0.3
save v(vsc) v(pv) v(dump) v(done) v(busy) v(rst_n) v(vdd)
+ v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5) v(xdut.c6)
+ v(xdut.f0) v(xdut.f1) v(xdut.f2)
stop when v(done) > 0.5
run
write main.raw v(vsc) v(pv) v(dump) v(busy) v(rst_n)
+ v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5) v(xdut.c6)
+ v(xdut.f0) v(xdut.f1) v(xdut.f2)
.endc
.end

* hyst: ag_comp thresholds against VH and VL, biased by ag_bias

* VSC sits 50 mV below VH while the comparator wakes (up to 10 us in the worst sample), then
* rises through VH at 10 mV/us and falls through VL at 50 mV/us
VSCS vsc_src 0 pwl(0 2.55 15u 2.55 25u 2.65 27u 2.65 33u 2.35 34u 2.35)
RSC vsc_src vsc 10
* Cbuff, which sits on VSC in the product; with the 10 ohm source it lags the ramp by 20 ns
* (0.2 uV). Without it two tt mismatch samples in 50 (seeds 2 and 35) stopped with 'timestep
* too small' on node VSC as COMP rose at VH.
CBUFF vsc 0 2n
VDD vdd 0 {vdd}

* bench references and pins
VHS vh_src 0 2.6
RVH vh_src vh 1k
VLS vl_src 0 2.4
RVL vl_src vl 1k
* power-down released at 1 us
VPD pd_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
RPD pd_src pd 1k

X1 vdd 0 vsc pd ibosc ibcomp ag_bias
X2 vsc vdd 0 vh vl ibcomp pd dump ag_comp

* oscillator bias load
XLOSC ibosc ibosc vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1

* next stage on DUMP, a logic input
XLP dumpb dump vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XLN dumpb dump 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* wire load estimate
CW1 dump 0 2f

* A 1e14 ohm shunt on every node stops a few mismatch samples from ending with 'timestep too
* small' as COMP rises at VH. It adds at most 26 fA to any node.
.option method=gear reltol=1e-4 rshunt=1e14

* In power-down the comparator's stage nodes are held by leakage alone. These starting values
* (typical power-down levels) let the operating point converge by gmin stepping in every sample
* instead of falling back to a transient one.
.nodeset v(x2.t)=1.5 v(x2.p)=2.3 v(x2.a)=2.3 v(x2.q1)=2.3 v(x2.q2)=2.2 v(x2.fs)=1.8
+ v(x2.fr)=1.9 v(x2.cu)=2.3
* At most 10 ns a step: VSC moves 0.1 mV in one on its way through VH, and the comparator's
* edges set their own steps. At tt without mismatch the 5 ns ceiling it had read vh_err_mv
* 7.066 and vl_err_mv 11.359 at 6.2 s of CPU; this one reads 7.067 and 11.349 at 3.5 s. A
* 20 ns ceiling stopped three mismatch samples of 150 (tt 2 of 50, ss_cold 1) with 'timestep
* too small' on node VSC as COMP rose at VH; at 10 ns all 150 reached their end.
.tran 5n 34u 0 10n

.control
set num_threads=1
save vsc vdd dump x2.nb x2.r
run
let high = v(dump) gt 0.5 * v(vdd)

* DUMP rising edges while VSC is held inside the window
let held = (time gt 1u) * (time lt 15u)
let last = length(time) - 1
let edges = (high[1,last] gt high[0,last - 1]) * held[1,last]
let wake_glitches = mean(edges) * last

* wake time: NB within 5% of its final value and the wake hold on COMP released
let settled = (time gt 14u) * (time lt 15u)
let nb_final = mean(v(x2.nb) * settled) / mean(settled)
let nb_late = vecmax(time * held * (abs(v(x2.nb) - nb_final) gt 0.05 * nb_final))
let hold_late = vecmax(time * held * (v(x2.r) gt 0.3))
let comp_ready_us = (max(nb_late, hold_late) - 1u) * 1e6
echo "wake_glitches = $&wake_glitches"
echo "comp_ready_us = $&comp_ready_us"

* first DUMP high on the way up, first DUMP low on the way down
let up = high * (time gt 15u) * (time lt 27u)
let down = (1 - high) * (time gt 27u)
let vsc_up = vecmin(v(vsc) + 10 * (1 - up))
let vsc_down = vecmax(v(vsc) - 10 * (1 - down))

let vh_err_mv = abs(vsc_up - 2.6) * 1000
let vl_err_mv = abs(vsc_down - 2.4) * 1000
echo "vh_err_mv = $&vh_err_mv"
echo "vl_err_mv = $&vl_err_mv"
.endc
.end

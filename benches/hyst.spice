* hyst: ag_comp thresholds against VH and VL, biased by ag_bias

* VSC starts below VL, rises through VH at 10 mV/us, then falls through VL at 50 mV/us
VSCS vsc_src 0 pwl(0 2.35 6u 2.35 36u 2.65 38u 2.65 44u 2.35 45u 2.35)
RSC vsc_src vsc 10
VDD vdd 0 {vdd}

* bench references and pins
VHS vh_src 0 2.6
RVH vh_src vh 1k
VLS vl_src 0 2.4
RVL vl_src vl 1k
VPD pd_src 0 0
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

.option method=gear reltol=1e-4
.tran 5n 45u

.control
set num_threads=1
save vsc vdd dump
run
let high = v(dump) gt 0.5 * v(vdd)

* first DUMP high on the way up, first DUMP low on the way down
let up = high * (time gt 6u) * (time lt 38u)
let down = (1 - high) * (time gt 38u)
let vsc_up = vecmin(v(vsc) + 10 * (1 - up))
let vsc_down = vecmax(v(vsc) - 10 * (1 - down))

let vh_err_mv = abs(vsc_up - 2.6) * 1000
let vl_err_mv = abs(vsc_down - 2.4) * 1000
echo "vh_err_mv = $&vh_err_mv"
echo "vl_err_mv = $&vl_err_mv"
.endc
.end

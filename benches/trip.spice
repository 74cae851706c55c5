* trip: ag_comp supply current while VSC creeps through VH

* VSC sits inside the window until the wake hold and NB have settled (about 30 us at ss_cold),
* then creeps up through VH at 1 mV/us
VSCS vsc_src 0 pwl(0 2.5 40u 2.5 190u 2.65)
RSC vsc_src vsc 10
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

.option method=gear reltol=1e-4 rshunt=1e14
* Steps of at most 20 ns, read on a 5 ns grid after linearize: at tt the 5 ns ceiling it had
* gave the same i_bias_ua, i_trip_ua and dump_rises to the printed digit at 3.7 times the CPU.
.tran 5n 190u 0 20n

.control
set num_threads=1
save vsc vdd dump i(vscs)
run
linearize
let isc = -i(vscs)

* first DUMP rise in the creep, and any further rises (chatter)
meas tran t_dump when v(dump)=0.6 rise=1 from=40u
let high = v(dump) gt 0.5 * v(vdd)
let last = length(time) - 1
let rising = (high[1,last] gt high[0,last - 1]) * (time[1,last] gt 40u)
let dump_rises = mean(rising) * last

* quiescent current with VSC at 2.5 V and DUMP low
let quiet = (time gt 30u) * (time lt 40u)
let i_bias_ua = mean(isc * quiet) / mean(quiet) * 1e6

* highest 1 us running mean (1 mV of creep) over the windows that start inside the creep and end
* before DUMP rises
let n = 200
let charge = integ(isc)
let window = (charge[n,last] - charge[0,last - n]) / 1u
let ends = time[n,last]
let inside = (ends gt 41u) * (ends lt t_dump)
let i_trip_ua = vecmax(window * inside) * 1e6
let trip_current_ratio = i_trip_ua / i_bias_ua
echo "i_bias_ua = $&i_bias_ua"
echo "i_trip_ua = $&i_trip_ua"
echo "trip_current_ratio = $&trip_current_ratio"
echo "dump_rises = $&dump_rises"
.endc
.end

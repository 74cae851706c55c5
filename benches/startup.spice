* startup: ag_bias after a slow VDD ramp and after power-down release

* VDD ramps over 100 us, PD pulses high from 150 us to 200 us
VDDS vdd_src 0 pwl(0 0 100u {vdd})
RVDD vdd_src vdd 10
VSC vsc 0 {vsc}
VPD pd_src 0 pwl(0 0 150u 0 150.001u {vdd} 200u {vdd} 200.001u 0)
RPD pd_src pd 1k

X1 vdd 0 vsc pd ibosc ibcomp ag_bias

* the diode loads that ag_osc and ag_comp present
XLOSC ibosc ibosc vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XLCOMP ibcomp ibcomp vdd vdd sg13_lv_pmos w=4u l=2u ng=8 m=1

.option method=gear reltol=1e-4
.tran 20n 240u

.control
set num_threads=1
save vdd pd @n.xlosc.nsg13_lv_pmos[ids] @n.xlcomp.nsg13_lv_pmos[ids]
run
let iosc = abs(@n.xlosc.nsg13_lv_pmos[ids])
let icomp = abs(@n.xlcomp.nsg13_lv_pmos[ids])

* final values, just before power-down and at the end
let before_pd = (time gt 148u) * (time lt 149u)
let at_end = (time gt 238u) * (time lt 239u)
let iosc_on = mean(iosc * before_pd) / mean(before_pd)
let icomp_on = mean(icomp * before_pd) / mean(before_pd)
let iosc_end = mean(iosc * at_end) / mean(at_end)
let icomp_end = mean(icomp * at_end) / mean(at_end)

* last time either current sits outside 10% of its final value
let outside = (abs(iosc / iosc_on - 1) gt 0.1) + (abs(icomp / icomp_on - 1) gt 0.1)
let late_ramp = vecmax(time * (outside gt 0) * (time lt 149u))
let outside = (abs(iosc / iosc_end - 1) gt 0.1) + (abs(icomp / icomp_end - 1) gt 0.1)
let late_release = vecmax(time * (outside gt 0) * (time gt 200u))

* the ramp counts from VDD at 90%, the release from the PD edge
let t_ramp_us = (late_ramp - 90u) * 1e6
if t_ramp_us lt 0
  let t_ramp_us = 0
end
let t_release_us = (late_release - 200u) * 1e6
echo "t_start_us = $&t_ramp_us"
echo "t_start_us = $&t_release_us"
.endc
.end

* startup: ag_bias after a slow VDD ramp and after power-down release

* VDD ramps over 100 us, PD pulses high from 150 us to 200 us
VDDS vdd_src 0 pwl(0 0 100u {vdd})
RVDD vdd_src vdd 10
VSC vsc 0 {vsc}
VPD pd_src 0 pwl(0 0 150u 0 150.001u {vdd} 200u {vdd} 200.001u 0)
RPD pd_src pd 1k

X1 vdd 0 vsc pd ibosc ibcomp ag_bias

* the diode loads that ag_osc and ag_comp present, each read through a 0 V source
XLOSC losc losc vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
VLOSC losc ibosc 0
XLCOMP lcomp lcomp vdd vdd sg13_lv_pmos w=4u l=2u ng=8 m=1
VLCOMP lcomp ibcomp 0

* Floor of a running bias: Ut ln 8 across a copy of R1, at the corner's resistor and
* temperature. The core carries n Ut ln 8 / R1 with n above 1, and each output runs above
* the core current, so a settled output below this has not started.
BFLOOR floor_src 0 v = ln(8) * 1.380649e-23 * (temper + 273.15) / 1.602176634e-19
VFLOOR floor_src floor_ref 0
XRFLOOR floor_ref 0 0 rppd w=0.5e-6 l=80e-6 m=1 b=19

.option method=gear reltol=1e-4
.tran 20n 240u

.control
set num_threads=1
save vdd pd i(vlosc) i(vlcomp) i(vfloor)
run
let iosc = i(vlosc)
let icomp = i(vlcomp)
let i_floor = mean(i(vfloor))

* final values, just before power-down and at the end
let before_pd = (time gt 148u) * (time lt 149u)
let at_end = (time gt 238u) * (time lt 239u)
let iosc_on = mean(iosc * before_pd) / mean(before_pd)
let icomp_on = mean(icomp * before_pd) / mean(before_pd)
let iosc_end = mean(iosc * at_end) / mean(at_end)
let icomp_end = mean(icomp * at_end) / mean(at_end)

* Not started: either current more than 10% from its final value, or below the floor. A
* current that settles below the floor is never started, so its time runs to the record's end.
let outside = (abs(iosc - iosc_on) gt 0.1 * iosc_on) + (abs(icomp - icomp_on) gt 0.1 * icomp_on)
let outside = outside + (iosc lt i_floor) + (icomp lt i_floor)
let late_ramp = vecmax(time * (outside gt 0) * (time lt 149u))
let outside = (abs(iosc - iosc_end) gt 0.1 * iosc_end) + (abs(icomp - icomp_end) gt 0.1 * icomp_end)
let outside = outside + (iosc lt i_floor) + (icomp lt i_floor)
let late_release = vecmax(time * (outside gt 0) * (time gt 200u))

* the ramp counts from VDD at 90%, the release from the PD edge
let t_ramp_us = (late_ramp - 90u) * 1e6
if t_ramp_us lt 0
  let t_ramp_us = 0
end
let t_release_us = (late_release - 200u) * 1e6
echo "t_start_us = $&t_ramp_us"
echo "t_start_us = $&t_release_us"

let i_floor_na = i_floor * 1e9
let iosc_ramp_na = iosc_on * 1e9
let icomp_ramp_na = icomp_on * 1e9
let iosc_release_na = iosc_end * 1e9
let icomp_release_na = icomp_end * 1e9
echo "i_floor_na = $&i_floor_na"
echo "iosc_ramp_na = $&iosc_ramp_na"
echo "icomp_ramp_na = $&icomp_ramp_na"
echo "iosc_release_na = $&iosc_release_na"
echo "icomp_release_na = $&icomp_release_na"
.endc
.end

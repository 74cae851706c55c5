* ag_osc frequency per code and power at the top code
.param code=0
.param b0={vdd*(code-2*floor(code/2))}
.param b1={vdd*(floor(code/2)-2*floor(code/4))}
.param b2={vdd*floor(code/4)}

* supplies, osc on its own source for power
Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}
Vsc vsc 0 {vsc}

* bias, comparator branch returned to VSC
X0 vdd 0 vsc pd ib vsc ag_bias

* code and PD through source resistance
Vf0 f0s 0 {b0}
Vf1 f1s 0 {b1}
Vf2 f2s 0 {b2}
Vpd pds 0 PWL(0 {vdd} 200n {vdd} 201n 0)
Rf0 f0s f0 10k
Rf1 f1s f1 10k
Rf2 f2s f2 10k
Rpd pds pd 10k

* PD and CLK wire load estimates
Cpd pd 0 5f
Cclk clk 0 5f

X1 vddo 0 ib pd f0 f1 f2 clk ag_osc

* next stage, with PD as in ag_core
X2 vdd 0 clk 0 pd ph1 ph2 ph2_3x ph2_2x ag_nov

* PD is high at t = 0, so the operating point is the held state. Newton does
* not always reach it from zero, so the held ring nodes are given as nodesets.
.nodeset v(x1.a)=0 v(x1.b)={vdd} v(x1.c)={vdd}

* tight truncation-error control: CLK drives the ag_nov latch with no breakpoint at its
* edges (doc/notes/convergence.md)
.option method=gear reltol=1e-4 rshunt=1e12 trtol=0.3

.control
set num_threads=1
* codes first to last; the eff bench runs one code a copy of this deck
let first = 0
let last = 7
let code = first
set prev = 0
set rmin = 10
set rmax = 0
while code <= last
  alterparam code = $&code
  reset
  * nominal tt period; at ss_cold the ring runs up to 1.5 times slower
  let period = 0.77u * 1.39^(7 - code)
  let tstop = 4u + 5 * period
  let tstep = period / 400
  tran $&tstep $&tstop

  * two periods counted from 4 us, once ag_bias has settled
  meas tran tfirst when v(clk)=0.5 rise=1
  meas tran ta when v(clk)=0.5 rise=1 td=4u
  meas tran tb when v(clk)=0.5 rise=3 td=4u
  let fk = 2 / (tb - ta) / 1e3
  echo f{$&code}_khz = $&fk

  * PD hold and start-up, code 0 only
  if code = 0
    meas tran pdclk max v(clk) from=20n to=190n
    echo "pd_clk_max_v = $&pdclk"
    let tstart = (tfirst - 0.2u) * 1e6
    echo "t_osc_start_us = $&tstart"
  end

  * adjacent ratios
  if code > first
    let ratio = fk / $prev
    if ratio < $rmin
      set rmin = $&ratio
    end
    if ratio > $rmax
      set rmax = $&ratio
    end
  end
  set prev = $&fk

  * power at the top code
  if code = 7
    meas tran iosc avg i(vddo) from=ta to=tb
    meas tran vo avg v(vddo) from=ta to=tb
    let posc = -iosc * vo * 1e6
    echo "p_osc_uw = $&posc"
  end
  let code = code + 1
end
echo "ratio_min = $rmin"
echo "ratio_max = $rmax"
.endc
.end

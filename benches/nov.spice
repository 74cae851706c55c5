* ag_nov dead time at lumped switch-gate loads, oscillator at code 7
.param rsel=0

* supplies, XL2 on its own VSC source for its energy per edge
Vdd vdd 0 {vdd}
Vddn vddn 0 {vdd}
Vsc vsc 0 {vsc}
Vsc2 vsc2 0 {vsc}

* bias, comparator branch returned to VSC
X0 vdd 0 vsc pd ib vsc ag_bias

* code 7, ratio and PD through source resistance
Rf0 vdd f0 10k
Rf1 vdd f1 10k
Rf2 vdd f2 10k
Vrs rss 0 {rsel*vdd}
Rrs rss rsel 10k
Vpd pds 0 PWL(0 {vdd} 200n {vdd} 201n 0)
Rpd pds pd 10k

* PD and CLK wire load estimates
Cpd pd 0 5f
Cclk clk 0 5f

X1 vdd 0 ib pd f0 f1 f2 clk ag_osc
X2 vddn 0 clk rsel pd ph1 ph2 ph2_3x ph2_2x ag_nov

* one shifter an output, one driver a gate net
XL1 vddn vsc 0 ph1 s1 s1b ag_ls
XL2 vddn vsc2 0 ph2 s2 s2b ag_ls
XL3 vddn vsc 0 ph2_3x s3 s3b ag_ls
XL4 vddn vsc 0 ph2_2x s4 s4b ag_ls
XD1N vsc 0 s1 g1n ag_drv
XD1P vsc 0 s1b g1p ag_drv
XD2N vsc 0 s2 g2n ag_drv
XD2P vsc 0 s2b g2p ag_drv
XD3N vsc 0 s3 g3n ag_drv
XD3P vsc 0 s3b g3p ag_drv
XD4N vsc 0 s4 g4n ag_drv
XD4P vsc 0 s4b g4p ag_drv

* switch gate loads, lumped estimates until ag_sw is in place
C1N g1n 0 150f
C1P g1p 0 100f
C2N g2n 0 150f
C2P g2p 0 100f
C3N g3n 0 150f
C3P g3p 0 100f
C4N g4n 0 150f
C4P g4p 0 100f

.option method=gear reltol=1e-4

.control
set num_threads=1
foreach r 0 1
  alterparam rsel = $r
  reset
  tran 0.5n 8u
  meas tran vscv avg v(vsc) from=1u to=2u
  let half = vscv / 2

  * one cycle after 6 us, once ag_bias has settled, from inside a phase-1 pulse
  meas tran t0 when v(g1n)=$&half rise=1 td=6u
  meas tran tc when v(g1n)=$&half rise=2 td=6u
  let t1 = t0 + 100n
  meas tran off1n when v(g1n)=$&half fall=1 td=$&t1
  meas tran off1p when v(g1p)=$&half rise=1 td=$&t1
  meas tran on1n when v(g1n)=$&half rise=1 td=$&t1
  meas tran on1p when v(g1p)=$&half fall=1 td=$&t1
  meas tran on2n when v(g2n)=$&half rise=1 td=$&t1
  meas tran on2p when v(g2p)=$&half fall=1 td=$&t1
  meas tran off2n when v(g2n)=$&half fall=1 td=$&t1
  meas tran off2p when v(g2p)=$&half rise=1 td=$&t1
  if $r = 0
    meas tran onxn when v(g3n)=$&half rise=1 td=$&t1
    meas tran onxp when v(g3p)=$&half fall=1 td=$&t1
    meas tran offxn when v(g3n)=$&half fall=1 td=$&t1
    meas tran offxp when v(g3p)=$&half rise=1 td=$&t1
    meas tran idle_n max v(g4n) from=t0 to=tc
    meas tran idle_p min v(g4p) from=t0 to=tc
  else
    meas tran onxn when v(g4n)=$&half rise=1 td=$&t1
    meas tran onxp when v(g4p)=$&half fall=1 td=$&t1
    meas tran offxn when v(g4n)=$&half fall=1 td=$&t1
    meas tran offxp when v(g4p)=$&half rise=1 td=$&t1
    meas tran idle_n max v(g3n) from=t0 to=tc
    meas tran idle_p min v(g3p) from=t0 to=tc
  end

  * gate edges, 10 to 90 percent
  let lo10 = vscv * 0.1
  let hi90 = vscv * 0.9
  meas tran trn trig v(g2n) val=$&lo10 rise=1 td=$&t1 targ v(g2n) val=$&hi90 rise=1 td=$&t1
  meas tran tfn trig v(g2n) val=$&hi90 fall=1 td=$&t1 targ v(g2n) val=$&lo10 fall=1 td=$&t1
  meas tran trp trig v(g2p) val=$&lo10 rise=1 td=$&t1 targ v(g2p) val=$&hi90 rise=1 td=$&t1
  meas tran tfp trig v(g2p) val=$&hi90 fall=1 td=$&t1 targ v(g2p) val=$&lo10 fall=1 td=$&t1
  compose edges values $&trn $&tfn $&trp $&tfp
  let tedge = vecmax(edges) * 1e9
  echo "t_edge_max_ns = $&tedge"

  * phase 1 off to phase 2 on
  compose offs values $&off1n $&off1p
  compose ons values $&on2n $&on2p $&onxn $&onxp
  let lo12 = (vecmin(ons) - vecmax(offs)) * 1e9
  let hi12 = (vecmax(ons) - vecmin(offs)) * 1e9

  * phase 2 off to phase 1 on
  compose offs values $&off2n $&off2p $&offxn $&offxp
  compose ons values $&on1n $&on1p
  let lo21 = (vecmin(ons) - vecmax(offs)) * 1e9
  let hi21 = (vecmax(ons) - vecmin(offs)) * 1e9

  echo "dt12_min_rsel{$r}_ns = $&lo12"
  echo "dt12_max_rsel{$r}_ns = $&hi12"
  echo "dt21_min_rsel{$r}_ns = $&lo21"
  echo "dt21_max_rsel{$r}_ns = $&hi21"
  echo "dt_ns = $&lo12"
  echo "dt_ns = $&hi12"
  echo "dt_ns = $&lo21"
  echo "dt_ns = $&hi21"
  echo "idle_nmos_gate_max_v = $&idle_n"
  echo "idle_pmos_gate_min_v = $&idle_p"

  * power over the measured cycle, PD check at start
  if $r = 0
    meas tran pd1 max v(ph1) from=20n to=190n
    meas tran pd2 max v(ph2) from=20n to=190n
    meas tran pd3 max v(ph2_3x) from=20n to=190n
    meas tran pd4 max v(ph2_2x) from=20n to=190n
    compose pdmax values $&pd1 $&pd2 $&pd3 $&pd4
    let pdout = vecmax(pdmax)
    echo "pd_outputs_max_v = $&pdout"
    meas tran inov avg i(vddn) from=t0 to=tc
    meas tran isc avg i(vsc) from=t0 to=tc
    meas tran vn avg v(vddn) from=t0 to=tc
    let pnov = -inov * vn * 1e6
    meas tran ils avg i(vsc2) from=t0 to=tc
    let pls = -(isc + ils) * vscv * 1e6
    let els = -ils * vscv * (tc - t0) / 2 * 1e15
    let fsw = 1 / (tc - t0)

    * six gate nets switch in 3x, 0.75 pF in all
    let pload = 0.75p * vscv * vscv * fsw * 1e6
    echo "p_nov_uw = $&pnov"
    echo "p_ls_drv_uw = $&pls"
    echo "p_gate_load_uw = $&pload"
    echo "e_ls_edge_fj = $&els"
  end
end
.endc
.end

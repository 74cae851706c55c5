* nov_dt: ag_nov dead times at its own outputs, clock from a standard-cell inverter, both ratios
.param rsel=0

* supply
Vdd vdd 0 {vdd}

* 1.3 MHz clock with 1 ns edges, four periods, into a standard-cell inverter
Vclk clk_src 0 pwl(0 0 100n 0 101n {vdd} 485.6n {vdd} 486.6n 0
+ 869.2n 0 870.2n {vdd} 1254.2n {vdd} 1255.2n 0
+ 1638.5n 0 1639.5n {vdd} 2023.5n {vdd} 2024.5n 0
+ 2407.7n 0 2408.7n {vdd} 2792.7n {vdd} 2793.7n 0)
Rclk clk_src clk_in 1k
Cclk clk_in 0 2f
Xck ck clk_in vdd 0 sg13g2_inv_1

* ratio select and power-down through source resistance
Vrs rss 0 {rsel*vdd}
Rrs rss rsel 10k
Rpd 0 pd 10k

Xdut vdd 0 ck rsel pd ph1 ph2 ph2_3x ph2_2x ag_nov

* each output drives the input inverter of one ag_ls
XP1 b1 ph1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XN1 b1 ph1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP2 b2 ph2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XN2 b2 ph2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP3 b3 ph2_3x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XN3 b3 ph2_3x 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP4 b4 ph2_2x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XN4 b4 ph2_2x 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

.option method=gear reltol=1e-4

.control
set num_threads=1
save ph1 ph2 ph2_3x ph2_2x ck
foreach r 0 1
  alterparam rsel = $r
  reset
  tran 0.2n 3.1u
  meas tran vdd_v avg v(vdd) from=0 to=50n
  let half = vdd_v / 2

  * the last two periods; the active gated phase 2 copy counts with PH2
  meas tran f1a when v(ph1)=$&half fall=1 td=1.5u
  meas tran f1b when v(ph1)=$&half fall=2 td=1.5u
  meas tran r1a when v(ph1)=$&half rise=1 td=1.5u
  meas tran r1b when v(ph1)=$&half rise=2 td=1.5u
  meas tran r2a when v(ph2)=$&half rise=1 td=$&f1a
  meas tran r2b when v(ph2)=$&half rise=1 td=$&f1b
  meas tran f2a when v(ph2)=$&half fall=1 td=$&f1a
  meas tran f2b when v(ph2)=$&half fall=1 td=$&f1b
  if $r = 0
    meas tran rxa when v(ph2_3x)=$&half rise=1 td=$&f1a
    meas tran rxb when v(ph2_3x)=$&half rise=1 td=$&f1b
    meas tran fxa when v(ph2_3x)=$&half fall=1 td=$&f1a
    meas tran fxb when v(ph2_3x)=$&half fall=1 td=$&f1b
    meas tran idle max v(ph2_2x) from=1.5u to=3.1u
  else
    meas tran rxa when v(ph2_2x)=$&half rise=1 td=$&f1a
    meas tran rxb when v(ph2_2x)=$&half rise=1 td=$&f1b
    meas tran fxa when v(ph2_2x)=$&half fall=1 td=$&f1a
    meas tran fxb when v(ph2_2x)=$&half fall=1 td=$&f1b
    meas tran idle max v(ph2_3x) from=1.5u to=3.1u
  end

  * PH1 rises once per period after the phase 2 pulse that followed f1a, f1b
  meas tran r1c when v(ph1)=$&half rise=1 td=$&f2a
  meas tran r1d when v(ph1)=$&half rise=1 td=$&f2b

  let d12a = min(r2a, rxa) - f1a
  let d12b = min(r2b, rxb) - f1b
  let d21a = r1c - max(f2a, fxa)
  let d21b = r1d - max(f2b, fxb)
  let dt12 = min(d12a, d12b) * 1e9
  let dt21 = min(d21a, d21b) * 1e9
  let dtmin = min(dt12, dt21)
  echo "dt12_rsel{$r}_ns = $&dt12"
  echo "dt21_rsel{$r}_ns = $&dt21"
  echo "dt_min_ns = $&dtmin"
  echo "idle_output_max_v = $&idle"
end
.endc
.end

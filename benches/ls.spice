* ls: ag_ls flip level, edge delay and charge per edge, driven by a standard-cell inverter

.param vscx={vsc}

* supplies, the drivers on their own VSC source
Vdd vdd 0 {vdd}
Vsc vsc 0 {vscx}
Vscd vscd 0 {vscx}

* inverter input: a slow triangle for the flip levels, then two fast pulses. Each ramp takes
* 10 us (0.12 mV a ns at VDD 1.2 V), so a 20 ns regeneration at the flip moves the level that
* is read by 2.4 mV, 0.2% of VDD.
Vstim stim_src 0 pwl(0 {vdd} 2u {vdd} 12u 0 14u 0 24u {vdd} 30u {vdd}
+ 30.001u 0 32u 0 32.001u {vdd} 34u {vdd} 34.001u 0 36u 0 36.001u {vdd})
Rstim stim_src stim 1k
Cstim stim 0 2f
Xdrive in stim vdd 0 sg13g2_inv_1
* wire load estimate
Cin in 0 2f

Xls vdd vsc 0 in out outb ag_ls

* next stage as in ag_conv: one driver on each output, switch gate load estimates
Xdp vscd 0 out gn ag_drv
Xdn vscd 0 outb gp ag_drv
Cwo out 0 2f
Cwob outb 0 2f
Cgn gn 0 150f
Cgp gp 0 100f

* A 1e12 ohm shunt on every node, as in the converter decks. Without it one ss_cold mismatch
* sample in 50 stopped with 'timestep too small' at a flip on the slow ramp.
* Newton tolerances ten times tighter than ngspice's: with the defaults a few mismatch samples
* stopped with "timestep too small" at the flip on the slow ramp (ff_hot seed 32, and with
* trtol 0.3 ss_cold seeds 6, 10 and 22, all on the drawn shifter), and these carry them through
.option method=gear reltol=1e-4 rshunt=1e12 vntol=1e-7 abstol=1e-13
* At most 20 ns a step: IN moves 2.4 mV in one on the slow ramps, and the flips and the fast
* edges set their own steps. At tt without mismatch (schematic) the 10 ns ceiling it had gave
* flip_pct 52.116, 52.030 and 52.129 at 4.8 s of CPU; this one gives 52.112, 52.029 and
* 52.126 at 3.8 s. A 40 ns ceiling stopped ff_hot sample 2 of the drawn shifter with
* "timestep too small" at its flip on the falling ramp; at 20 ns every sample of the three
* corners reached its end.
.tran 1n 37.5u 0 20n

.control
set num_threads=1
save in out outb stim vdd vsc i(vsc) xls.x xls.y
foreach level 0 2.0 2.6
  if $level > 0
    alterparam vscx=$level
    reset
  end
  run

  meas tran vdd_v avg v(vdd) from=0 to=1u
  meas tran vsc_v avg v(vsc) from=0 to=1u
  let in_half = vdd_v / 2
  let out_half = vsc_v / 2

  * flip levels on the slow ramp, up and down
  meas tran vin_up find v(in) when v(out)=$&out_half rise=1
  meas tran vin_down find v(in) when v(out)=$&out_half fall=1
  let flip_up_pct = 100 * vin_up / vdd_v
  let flip_down_pct = 100 * vin_down / vdd_v
  let flip_pct = max(flip_up_pct, 100 - flip_down_pct)

  * edge delays from IN at half VDD, outputs at half VSC
  meas tran t_in_up when v(in)=$&in_half rise=1 td=33u
  meas tran t_in_down when v(in)=$&in_half fall=1 td=35u
  meas tran t_out_up when v(out)=$&out_half rise=1 td=33u
  meas tran t_out_down when v(out)=$&out_half fall=1 td=35u
  meas tran t_outb_down when v(outb)=$&out_half fall=1 td=33u
  meas tran t_outb_up when v(outb)=$&out_half rise=1 td=35u
  let delay_rise_ns = 1e9 * max(t_out_up - t_in_up, t_outb_up - t_in_down)
  let delay_fall_ns = 1e9 * max(t_out_down - t_in_down, t_outb_down - t_in_up)

  * charge from VSC over each edge
  meas tran q_up integ i(vsc) from=33u to=35u
  meas tran q_down integ i(vsc) from=35u to=37u
  let q_rise_fc = -1e15 * q_up
  let q_fall_fc = -1e15 * q_down
  let q_edge_fc = (q_rise_fc + q_fall_fc) / 2

  * internal nodes against the rails
  meas tran x_min min v(xls.x)
  meas tran y_min min v(xls.y)
  meas tran x_max max v(xls.x)
  meas tran y_max max v(xls.y)
  let xy_min_v = min(x_min, y_min)
  let xy_over_v = max(x_max, y_max) - vsc_v

  echo "vsc_level_v = $&vsc_v"
  echo "flip_up_pct = $&flip_up_pct"
  echo "flip_down_pct = $&flip_down_pct"
  echo "flip_pct = $&flip_pct"
  echo "delay_rise_ns = $&delay_rise_ns"
  echo "delay_fall_ns = $&delay_fall_ns"
  echo "q_rise_fc = $&q_rise_fc"
  echo "q_fall_fc = $&q_fall_fc"
  echo "q_edge_fc = $&q_edge_fc"
  echo "xy_min_v = $&xy_min_v"
  echo "xy_over_v = $&xy_over_v"
end
.endc
.end

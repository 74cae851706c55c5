# Bias and hysteresis comparator

## ag_bias

The bias is a beta multiplier on VDD. MN1 and MN2 (eight units of MN1) run in weak inversion, so
the core current is n·Ut·ln 8 across R1, an rppd resistor of about 0.83 MΩ (w = 0.5 µm,
l = 80 µm, 19 bends). We chose rppd over rhigh because rhigh would move the current by x0.61 at
ss_cold and x1.84 at ff_hot. The PMOS mirror MP1/MP2 is 4 µm long to keep the VDD dependence
down.

Two copies of MN1 give the outputs. MN5 sinks IB_OSC through the hv NMOS MN10, and MN6 sinks
IB_COMP through the hv NMOS MN7, whose drain sits near VSC. Both cascodes take PDB on their
gates, so they also act as the power-down switches. MN5 and MN6 sit at 0.35 V to 0.6 V of drain
voltage while MN1 sits at 0.2 V, and the lv NMOS has enough drain-induced barrier lowering that the
outputs run about 1.2 times the core current. R1 was therefore set for 100 nA at the outputs, not
in the core.

Start-up uses KICK, which C1 (a 4 µm x 4 µm cap_cmim) holds low while VDD ramps. While KICK is
low, MP4 injects current into NG through MP3, which is on while PD is low. Once the core
conducts, MP5 copies its current into KICK, which rises to VDD and turns MP4 off, so the
start-up branch carries no current afterwards. The node between MP3 and MP4 (SA) carries C2,
another 4 µm x 4 µm cap_cmim, to VDD. It takes up the channel charge that MP3 and MP4 draw or
return at the power-down edges, so SA stays near the rails (see the design failures below).

PD (active high) pulls NG low (MN3) and PG to VDD (MP7), opens the MN2 branch (MN9) and the
outputs (MN10, MN7), opens the kick path (MP3) and resets KICK (MN4) so that the next release
starts the core again. The lv devices leak too much at 85 °C to be trusted as power-down
switches, which is why every cut in the current path is an hv NMOS. The VSC pin has no connection
inside ag_bias. It is kept so that the interface stays the same for every block.

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.1 to 1.3 V |
| VSC | supply | not used inside the cell |
| PD | in | power-down, active high, 1.2 V domain |
| IB_OSC | out | 100 nA sink for the diode-connected lv PMOS in ag_osc |
| IB_COMP | out | 100 nA sink for the diode-connected lv PMOS in ag_comp, on VDD |

## ag_comp

The comparator runs from VSC and compares VSC with REF, which is VH while DUMP is low and VL while
DUMP is high. MSH and MSL are the reference switches. Their shared well sits on VH, the highest
reference, so no junction is forward biased and VH and VL only supply leakage. MSL takes its gate
from O2, one stage ahead of COMP, so REF moves to VL before COMP has finished rising. Two matched
source followers shift VSC (MF1) and REF (MF2) down by about 0.9 V to FS and FR, so the NMOS pair
has room for its PMOS load above it.

The first stage is an NMOS pair (M1, M2) with a PMOS mirror load (M3, M4), output A. The second
stage is M5 against the sink M6, output O2. COMP is made by a pull-down on O2 (MCD) against a fixed
18 nA pull-up (MCU, a mirror of MD1 four times wide, under the cascode MCC). The IB diode MB1 is
an lv PMOS on VDD, and MB2 copies a quarter of IB (25 nA) into the NB diode MB3. Every sink on VSC
is a multiple of MB3, so the comparator's current from VSC is set by NB alone.

| branch on VSC | current at tt, DUMP low |
|---|---|
| followers MF3, MF4 | 2 × 15 nA |
| tail MT | 41 nA |
| second stage M6 | 32 nA |
| COMP pull-up MCU | 18 nA |
| clamp bias MD3 | 8 nA |

None of these branches can carry more than its sink, whatever the input does. That is the point of
this circuit. The earlier cut's current from VSC rose from 0.28 µA to 2.4 µA in the last 3 mV
below VH (see the design failures below). With COMP pulled up by a current source, the
stage takes 18 nA whether O2 is high, low or half-way.

Most of the threshold error comes from the time that A needs to travel from where it rests to the
level where M5 trips, because the only current available near the threshold is gm·ΔV of the
pair. Two clamps keep A close to that level:
- MC1 is a weak copy of the load (a quarter of M4's W/L), so it holds A about 80 mV below its trip
  level while VSC is below the reference and stays almost off at balance.
- MC2 limits A from above and returns its current into the tail. Its gate comes from two PMOS
  diodes (MD1, MD2) below VSC, so the clamp level follows the PMOS load over the corners.

The falling crossing at VL comes at up to 50 mV/µs, five times faster than the rising one, so the
bias is raised while DUMP is high. MT2 adds 280 nA of tail current and MF5 and MF7 add 77 nA to
each follower, all switched by DUMP in the 1.2 V domain (MT3, MF6, MF8). A dump lasts a few µs,
so the extra charge costs little on average.

COMP drives an hv inverter on VDD (M13, M14), which shifts it down without static current, and an
lv NOR with PD gives DUMP. PD is shifted up by a cross-coupled pair (M21 to M24) to PDH and PDHB.
PDH pulls COMP low (MCP), which selects VH and turns DUMP off, and PD also gates DUMP directly in
the 1.2 V domain. CPH and CPB (3 µm x 3 µm cap_cmim each) take up the gate charge that the pair
couples onto PDH and PDHB at the PD edges, so both stay above −0.11 V. In power-down M25 parks IB
at VDD and M26 parks NB at VSS, and MT4, MF9 and MF10 hold the switched sources high.

NB carries the gates of every sink on 20 µm long devices, and MB2 charges it with only 25 nA, so on
its own it needs tens of µs to come up after PD is released. Two small circuits take care of the
wake:
- MK1 (about 7 nA from PB, which MB6 and MPB make only while R is high) and MK2 (a copy of MF3)
  compare NB with its working level. While NB is low, K rises, and MK3 (200 times the diode MKD)
  charges NB from VDD. MK2 sinks twice MK1 at the final NB, so the kick stops about 25 mV short
  of it. MK4 holds K low in power-down.
- R is pulled to VSC through MR1 while PD is high. Through MR3 and MR4 it turns on MH, which
  holds O2 high and COMP low. After the release MR2, a sink on NB, discharges R and CR (a 4 µm x
  4 µm cap_cmim) in about 3 µs, by which time the followers, the tail and O2 have settled. The
  hold is timed by NB, so it is longer where the bias is weaker. Once R is low, MB7 also turns
  the wake detector's bias off, so nothing of the wake circuit draws current in operation.

| pin | dir | function |
|---|---|---|
| VSC | supply | 2.0 to 2.6 V, also the compared input |
| VDD, VSS | supply | 1.2 V domain for the bias, DUMP and PD |
| VH, VL | in | bench references, 2.6 V and 2.4 V |
| IB | in | 100 nA from ag_bias IB_COMP (ag_comp holds the diode, an lv PMOS on VDD) |
| PD | in | power-down, active high, 1.2 V domain |
| DUMP | out | high from VSC ≥ VH until VSC ≤ VL, 0/VDD |

## Benches

`benches/hyst.spice` biases ag_comp from ag_bias and feeds VSC through 10 Ω, with the 2 nF
of Cbuff on VSC as in the product. PD is high until 1 µs, and VSC is held at 2.55 V, 50 mV
below VH, until 15 µs. It then rises to 2.65 V at 10 mV/µs, holds for 2 µs and falls to
2.35 V at 50 mV/µs. VH and VL come through 1 kΩ each. DUMP drives an lv inverter and a 2 fF
wire load estimate. The trip points are the VSC values at the first DUMP rising edge on the
way up and at the first falling edge on the way down, and the bench prints their distance
from 2.6 V and 2.4 V as magnitudes (`vh_err_mv`, `vl_err_mv`). During the hold it counts the
DUMP rising edges (`wake_glitches`, which must be 0) and prints `comp_ready_us`, the time from
the PD release to the later of two events: NB last more than 5% away from its mean over 14 to
15 µs, and R last above 0.3 V. The deck sets rshunt to 1e14 Ω, because a few mismatch samples
otherwise stopped with "timestep too small" as COMP rose at VH.

With the hold shortened from 31 µs to 15 µs (the CI run of f6f2362) two tt samples of 50
(seeds 2 and 35) stopped with "timestep too small" on node VSC at 20.7 µs, as COMP rose at
VH, so vh_threshold and vl_threshold had no value at tt. The bench then drove VSC through
10 Ω alone. With Cbuff on VSC both samples run to their end (vh_err_mv 7.75 and 7.41,
vl_err_mv 11.91 and 10.72), and `signoff sim signoff/alpine_gather.toml hyst --corner tt`
gave every one of the 50 samples, worst vh_err_mv 15.35 and vl_err_mv 19.89, as before. A
20 ns maximum step, tried beside Cbuff to save CPU, stopped the same two samples again, so
the step stays at 5 ns.

`benches/trip.spice` holds VSC at 2.5 V until 40 µs and then lets it creep up through VH at
1 mV/µs, with ag_bias and the same DUMP load. It prints `i_bias_ua`, the comparator's current from
VSC between 30 µs and 40 µs, `i_trip_ua`, the highest 1 µs mean of that current over the creep up
to the DUMP rise, and their ratio `trip_current_ratio`. The project's row on it (at most 1.05)
allows for the output conductance of the sinks over the 100 mV of the creep. It also counts DUMP
rises in the creep (`dump_rises`), which shows chatter at the trip as a count above 1.

`benches/startup.spice` loads IB_OSC with the lv PMOS diode of ag_osc (0.3 µm x 0.5 µm) and
IB_COMP with a copy of ag_comp's MB1 (an lv PMOS, 4 µm x 2 µm in eight fingers, on VDD), and the
hyst and trip benches use the same oscillator load. VDD ramps from 0 to {vdd} in 100 µs and PD is
high from 150 µs to 200 µs. Both loads are read through 0 V sources in series with them.
Started means both output currents within 10% of their final value and not below a floor
taken from the bias's own equation (see the start-up judgement below). For the ramp, the time
counts from VDD at 90% of its final value and is printed as 0 when the currents are already
there. With this core they are, because the bias runs from about 0.6 V and follows VDD.

## Results

All figures are from the schematic netlists, with the present ag_bias and ag_comp. The hyst rows
ran with 50 fixed-seed mismatch samples at each corner, and the nominal rows with `--samples 0`:

    signoff sim signoff/alpine_gather.toml hyst --corner CORNER
    signoff sim signoff/alpine_gather.toml hyst --corner CORNER --samples 0
    signoff sim signoff/alpine_gather.toml trip --corner CORNER
    signoff sim signoff/alpine_gather.toml startup --corner CORNER

The nominal rows and the trip rows come from those commands. The worst of 50 samples, the
comparator's ready time over the samples and the bias start-up come from the CI run of a clean
clone, which drew other mismatch values than a first run of the same rows outside CI (worst
vh_err_mv 14.7, 20.8 and 11.0 mV, worst vl_err_mv 19.5, 21.3 and 18.2 mV).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vh_err_mv, nominal | 7.1 | 11.1 | 4.2 |
| vl_err_mv, nominal | 11.4 | 13.2 | 10.0 |
| vh_err_mv, worst of 50 samples | 15.3 | 20.5 | 12.1 |
| vl_err_mv, worst of 50 samples | 19.9 | 21.7 | 18.5 |
| wake_glitches, all 50 samples | 0 | 0 | 0 |
| comp_ready_us, nominal | 4.8 | 7.6 | 3.1 |
| comp_ready_us, worst of 50 samples | 6.0 | 9.9 | 3.7 |
| i_bias_ua, ag_comp from VSC at 2.5 V, DUMP low | 0.128 | 0.083 | 0.193 |
| trip_current_ratio | 1.0014 | 1.0021 | 1.0010 |
| dump_rises in the creep | 1 | 1 | 1 |
| t_start_us, VDD ramp | 0 | 0 | 0 |
| t_start_us, PD release | 1.31 | 1.59 | 0.90 |

At tt the comparator takes 0.32 µW from VSC with DUMP low, against 0.70 µW for the earlier cut,
and about 0.16 µW from VDD for its share of the bias (IB and the 25 nA of MB2). The vl_err_mv
margin at ss_cold grew from 2.6 mV to 8.3 mV.

The bias figures below come from the earlier cut's runs and were not rerun with the present
comparator, whose IB diode now sits on VDD. The bias core itself did not change.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| IB_OSC (nA) | 99.6 | 65.7 | 147.6 |
| IB_COMP (nA) | 99.9 | 66.0 | 148.0 |
| bias core from VDD (nA) | 167 | 121 | 253 |

## Start-up judgement

The startup bench first called the bias started once both output currents stayed within 10%
of their own final values. A bias that never starts settles too, at its leakage, so that test
passed a dead bias. We checked this with a copy of the ag_bias netlist in which MN3's gate is
tied to VDD, so NG is held low while PD is low. Its outputs settle at 0.61 nA at tt, and the
earlier deck still printed t_start_us of 0 and 1.91 µs, a pass.

In weak inversion the core carries n·Ut·ln 8 / R1, with n above 1, and the outputs run above
the core current. Ut·ln 8 / R1 is therefore the least current a running bias can deliver, and
the deck now uses it as a floor. A behavioural source gives Ut·ln 8 from the simulator's
temperature and applies it across a copy of R1 (the same rppd, 0.5 µm by 80 µm with 19
bends), so the floor follows the corner's sheet resistance and the temperature. A current
counts as started only while it is within 10% of its final value and at or above the floor.
One that settles below the floor never starts, and its time runs to the end of the record,
59 µs after the ramp and 40 µs after the release, which is far over the 20 µs limit. The bench
also prints the floor (i_floor_na) and the final currents after the ramp and after the
release (iosc_ramp_na, icomp_ramp_na, iosc_release_na, icomp_release_na).

The present bias, schematic, from `signoff sim signoff/alpine_gather.toml startup --corner
CORNER --samples 0`:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| floor, Ut·ln 8 / R1 (nA) | 65.6 | 50.7 | 86.0 |
| IB_OSC after the ramp and after the release (nA) | 99.6 | 65.7 | 147.7 |
| IB_COMP after the ramp and after the release (nA) | 99.6 | 65.8 | 147.7 |
| t_start_us, VDD ramp | 0 | 0 | 0 |
| t_start_us, PD release | 1.29 | 1.57 | 0.88 |

The outputs sit 1.52, 1.30 and 1.72 times above the floor. The release times are about 0.02 µs
shorter than the earlier 1.31, 1.59 and 0.90 µs because the 0 V sources read each load's
terminal current, capacitive current included, where the earlier deck read the channel
current (the deck with the 0 V sources and no floor gives the same 1.29 µs at tt).

The held-off copy, run through the same command with a configuration that points at that
netlist, now misses the row at every corner:

| held-off copy | tt | ss_cold | ff_hot |
|---|---|---|---|
| outputs (nA) | 0.61 | 0.017 to 0.018 | 12.7 |
| t_start_us, new deck (ramp, release) | 59.0, 40.0 | 59.0, 40.0 | 59.0, 40.0 |
| t_start_us, earlier deck (ramp, release) | 0, 1.91 | 14.7, 23.5 | 0, 0.04 |

The earlier deck missed at ss_cold only because the 17 pA outputs were still drifting by more
than 10%. In a copy of the netlist without the kick device MP4, the core still started, but
took 4.90 µs after the release at tt instead of 1.29 µs.

The tests run the deck's own .control block on synthetic currents: a good start with an
overshoot, a dead bias on either load, a start that settles at 30 µs, currents settled at 0.8
and 1.2 times the floor, a reversed current, and the slower of the two loads in both orders.

## Wake-up in the core

The wake bench runs ag_core from the bench cell at 300 lux at code (5, 4). PD is released at
1 µs with Cbuff at 2.3 V, below VL, and the wake_up row reads the time from that release to
the first valid converter edge. The deck writes its waveforms, and `benches/wake_post.py`
takes the figures from them.

The bench used to take the first rising edge of G1 (the ph1 switch gate) after the release.
ag_nov leaves power-down straight into ph2 and the oscillator's first CLK rise follows as
soon as the bias current is back, so that edge came 0.27 µs after the release at tt (0.33 and
0.21 µs at ss_cold and ff_hot, CI run of 765264f, schematic). At that point IB had not settled
(1.29 µs in the startup bench) and the comparator was still holding COMP low (comp_ready_us
4.8 µs at tt in the hyst bench). The converter does switch, but a dump in that time would not
be trusted, so the edge is not a valid one. The deck also held power-down for 1 ms at a 50 ns
maximum step, about 25 minutes a corner (convergence note).

A release is now counted as done at the first rise of xdut.xconv.g1 through VSC/2 that comes
after both of these:

| condition | nets | in band when |
|---|---|---|
| bias settled | xdut.ibo, xdut.ibc | within V_T·ln 1.1 of the settled value |
| comparator ready | xdut.xcomp.nb | within 5% of the settled value |
| | xdut.xcomp.r | below 0.3 V |

The comparator's condition is the one the hyst bench uses. Each condition is met after the
last sample outside its band, and the post script prints these times from the release as
`bias_ready_us` and `comp_ready_us`. The release itself is taken where PD falls through VDD/2.
The settled values are time averages over 12 to 13 µs, after the first wake and before the
bench charger starts. A plain mean of the samples would not do, because the simulator crowds
its steps around the clock edges, where IBO spikes. Over the four 1 µs windows from 9 to
13 µs at tt, the mean of the samples moved by 0.47 mV and the time average by 0.04 mV. The
script fails if PD or DUMP is high in that window, if VSC rises by more than 50 mV across it
(the charger would move it by 250 mV), or if the bias or the comparator is ready only inside
it.

IBO and IBC are the gates of the diode-connected PMOS loads that take IB_OSC (MPD in ag_osc)
and IB_COMP (MB1 in ag_comp). In weak inversion a 10% current step moves such a gate by
n·V_T·ln 1.1. gm/I never exceeds 1/(n·V_T) at any inversion level, so we take n = 1. A gate
inside that band (2.08 mV at −20 °C, 2.47 mV at 27 °C, 2.94 mV at 85 °C) is then certain to
carry a current within 10% of its settled value, whatever the device's n and inversion level.
The oscillator's edges put spikes of up to 1.29, 0.95 and 1.86 mV on IBO at tt, ss_cold and
ff_hot once it has settled (the runs below), so the band still holds with at least 1 mV to
spare. Whether the settled current has the right absolute size is checked by the startup
bench's floor, not here.

The second release comes after power-down entered during a dump (DR9), and it is measured in
the same way. A bench charger (500 µA from 13 µs to 14 µs) lifts VSC through VH at 13.2 to
13.6 µs, well after the comparator is ready at every corner (7.6 µs after the release at
ss_cold in the hyst bench, 9.9 µs in its worst mismatch sample). On this steep ramp the
comparator trips 0.6 µs (ff_hot) to 1.3 µs (ss_cold) after VH is passed, so PD at 15.5 µs
lands 0.6 to 1.7 µs into the dump. PD is held for 30 µs. A load left on would take 1.5 V
from Cbuff in that time, so DUMP left high would show at once in vsc_in_pd_min_v. DUMP is read
from 0.1 µs after PD rises. The transient stops at the end of the first whole ph1 pulse after
R falls again, and no later than 20 µs after the second release.

The post script exits non-zero when a trace is missing or the raw file is damaged, when VSC is
not below VL at the first release, when the bias or the comparator is not ready before the
settled window, when DUMP never rises or rises before the window ends, when PD rises before
DUMP or after DUMP has fallen, when a line is still outside its band at the end of the
record, or when no ph1 edge follows readiness. tests/test_wake.py checks these cases, and
the known answers, on synthetic waveforms.

The figures below come from `signoff sim` of the wake bench with `--samples 0`, in a copy of
signoff/alpine_gather.toml that adds `post = "python3 benches/wake_post.py"` to the bench. All
runs are schematic, with the circuit of commit 913ff05 (the code register in latches).
The first value of each pair is for the release below VL, the second for the release after
power-down in the dump.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| t_wake_us | 5.797, 5.794 | 8.137, 7.788 | 4.408, 4.408 |
| bias_ready_us | 1.624, 1.630 | 1.893, 1.877 | 1.149, 1.157 |
| comp_ready_us | 4.511, 5.141 | 7.009, 7.755 | 2.941, 3.293 |
| vsc_at_release_v | 2.300 | 2.300 | 2.300 |
| pd_after_dump_us | 1.272 | 0.571 | 1.679 |
| pd_length_us | 30.0 | 30.0 | 30.0 |
| dump_in_pd_max_v | 3.8e-7 | 4.8e-8 | 1.4e-6 |
| vsc_in_pd_min_v | 2.717 | 2.703 | 2.742 |
| CPU time, deck and post (s) | 261, 326 | 225, 295 | 278 |

The CPU times are user time from /usr/bin/time and move with the load on the shared machine.
tt and ss_cold ran twice, and their figures come from the second run. At tt the comparator is
ready at 5.51 µs, between the ph1 edges at 4.70 and 6.80 µs (a period of 2.09 µs at code 4),
so the first valid edge is the one at 6.80 µs. The second release leaves VSC at about 2.7 V,
above VH, so DUMP rises again as soon as the comparator is ready.

## Design failures met

**Output current above target.** In the first cut the outputs ran 1.3 to 1.45 times the core
current, because the lv NMOS drain voltages differed (0.2 V against 0.8 V). Longer devices
(8 µm) and cascoded outputs at equal drain voltage brought this to 1.2, and R1 is sized for the
outputs.

**Power-down leakage.** The first power-down drew 57 nA from VDD and 13 nA from VSC at ff_hot,
mostly through MN2 (eight lv units at Vgs = 0) and the output mirrors. The current paths are now
cut by hv NMOS devices, which leave 0.5 nA.

**Start-up overshoot.** On PD release the kick device pushed the outputs to 2 µA for about 1 µs.
A weaker MP4 and a smaller C1 keep the peak near 2.8 times the final value, and the currents
settle in 1.3 µs.

**SA left the rails at the power-down edges.** SA, between MP3 and MP4, floats at about 0.2 V
in power-down and had only a few fF of junction. When PD fell, MP3 (0.5 µm x 2 µm) turned on,
and the share of its channel charge taken from its drain pulled SA to −1.6 V at tt for about
1 ns. That is a reverse bias of 2.8 V on SA's p+ junctions and about 2 V across the gates of
MP3 and MP4, which are drawn for 1.2 V. C2 now takes up that charge. Over the startup bench
SA stays between 0 V and 0.13 V above VDD at every corner (the top comes as PD rises, and a
p+ junction 0.13 V forward conducts nothing of note). We also tried MP4 next to VDD and MP3
next to NG, which holds SA at VDD in power-down. With a capacitor on SA that also kept SA
in the rails, but the kick then came from the full VDD. IB_COMP overshot, NB in ag_comp
settled 0.8 µs later at tt (comp_ready_us 4.24 instead of 3.42), and a longer MP4 won back
only 0.2 µs of it, so the original order was kept. Without the capacitor that order pulled SA
to −8 V at ff_hot when PD rose, because MP4's large channel then formed from SA.

**Slow first stage.** The plain two-stage comparator tripped 19 mV late at VH and 31 mV late at VL
at tt, because A rested near a rail and had to travel about 1 V on gm·ΔV. The clamps on A and the
raised bias while DUMP is high brought this to 7 mV and 12 mV.

**Clamp that loaded A.** An NMOS clamp with its gate on VSC conducted a few nA at balance, which
cut the gain and moved the VH trip. It was replaced by MC1, a weak copy of the PMOS load.

**Clamp that did not track.** An upper clamp with its gate on FS held A below the M5 trip level at
ff_hot, because FS follows the NMOS and A follows the PMOS. DUMP rose only at the top of the ramp,
50 mV late, and chattered. The gate now comes from the MD1/MD2 stack, which follows the PMOS.

**Chatter after the VH trip.** Larger followers and input pair (for lower offset) made DUMP toggle
three times at the VH crossing, most likely because the heavier FR settles slowly after REF
switches. We kept a 4 µm x 4 µm pair and made only the followers longer, since their gates sit on
low-impedance nodes.

**Diode-loaded first stage.** A symmetrical stage with diode loads and a bleed current was tried to
limit the swing of A. The long PMOS mirror gates made the diode nodes as slow as the node they
replaced (23 mV at VL, tt), so the mirror-load stage with clamps was kept.

**Comparator bias in power-down.** With ag_bias off, IB still settled 0.35 V below VSC and the
comparator drew about 9 nA. M25 and M26 now park IB and NB.

**Slow wake and a false DUMP.** After PD release NB took about 27 µs to reach 0.6 V at tt, because
MB2 charges some 1000 µm² of sink gates (2.8 pF in MT2 alone) with 25 nA. With VSC held at 2.5 V,
DUMP rose for about 0.4 µs at 27.2 µs, since O2 fell through the COMP threshold while the followers
and the tail settled. In the core this would switch the load on, move the reference to VL and count
as a DUMP edge. MK1 to MK4 now charge NB within about 1 µs, and R holds COMP low until 2 to 3 µs
after NB is up, so no DUMP edge is seen during the wake at any corner or in any of the 150 samples.

**Short boost tail.** To take gate load off NB, MT2 was first made 4.5 µm x 2 µm. The tail step at
the VH trip then came so fast that A dipped before the mirror followed, and in a mismatch sample
DUMP chattered at VH. Since the kick makes the NB load harmless, MT2 went back to 28 µm x 20 µm.

**Current near the trip point.** In the whole core at tt, with VPV at 0.9 V and a low code, VSC
climbed to 2.597 V and stayed there. Within 3 mV of VH the earlier comparator's current from VSC
rose from 0.28 µA to 2.4 µA, and together with the drivers' 1.05 µA that held Cbuff just below the
threshold, so DUMP never rose. Two paths of that cut conduct more as the input creeps: the CMOS
NOR that made COMP from O2, whose halves both conduct while O2 is in mid-swing, and the boost tail
and follower boosts (about 0.5 µA at tt), whose switches took their gate from COMP. The comparator
was rebuilt so that every branch on VSC is a sink copied from NB. COMP is pulled up by an 18 nA
source, the boosts are switched by DUMP in the 1.2 V domain, and the IB diode moved to VDD. The trip bench now holds this at every corner
(trip_current_ratio at most 1.0021). The rebuild also replaced the long boost tail of the entry
above with MT2 at 8.8 µm x 4 µm under a DUMP switch.

**Operating point in power-down.** In power-down NB is held at VSS, so the stage nodes T, P, A,
Q1, Q2, FS, FR and CU are held by leakage alone. None of them is a latch (the reference choice
is set by PDH through COMP, and DUMP by PD), but the operating point has to find their leakage
balance. In the clean-clone CI run of 74ed202, one hyst sample of 150 (ss_cold, seed 37) reached its
operating point only through ngspice's transient fallback, and one more through source stepping.
The hyst deck now gives those nodes starting values at their typical power-down levels
(.nodeset). Seed 37 at ss_cold then converged by gmin stepping, with the same thresholds
(11.47 and 11.00 mV against 11.49 and 10.99 mV), run from that sample's deck with ngspice alone.
In the clean-clone CI run of 765264f, though, seed 17 at ss_cold fell back to the transient
operating point instead (and seed 42 at ff_hot needed source stepping), so the starting
values move the problem rather than remove it. A defined state needs the circuit to hold
these nodes in power-down, for example T pulled to VSS with the input followers held low,
which has not been designed yet.

## Open points

- The bias current moves by x0.66 at ss_cold and x1.48 at ff_hot (PTAT core, rppd and the output
  drain voltage). The comparator meets its rows with this spread, but the oscillator sees it too.
- IB_OSC follows VDD by about 60%/V (86 nA at 0.96 V, 100 nA at 1.2 V).
- The crossings have not been rerun with the present comparator.
- While DUMP is high the comparator draws its boost current (about 0.43 µA more at tt) from VSC.
  Its average depends on the dump duty and has not been measured on its own in the whole core.
- In the eff bench's run at tt (code (7, 5)), VH sources 89 nA while DUMP is low and 0.50 µA
  while it is high, and VL sinks the same current, so MSH and MSL conduct at the same time.
  The power is small (0.02 µW net), but the references would have to sink current. With the
  comparator alone (the trip bench's deck at tt, VSC swept 2.5, 2.65, 2.5 and 2.35 V with DUMP
  low and high), VH and VL carry below 1 nA at every point, while COMP and O2 sit within 6 mV
  of VSC or VSS. So the current in the whole core comes with the way the core moves VSC (the
  packets at each phase edge and the dump itself), and it has not been traced further.
- The wake checks with VSC steps ran without mismatch, outside signoff. The 50-sample runs cover
  only the hold at 2.5 V.

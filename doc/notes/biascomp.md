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
| IB_COMP | out | 100 nA sink for the diode-connected hv PMOS in ag_comp, drain at VSC level |

## ag_comp

The comparator runs from VSC and compares VSC with REF, which is VH while DUMP is low and VL while
DUMP is high. MSH and MSL are the reference switches. Their shared well sits on VH, the highest
reference, so no junction is forward biased and VH and VL only supply leakage (below 3 pA). Two
matched source followers shift VSC (MF1) and REF (MF2) down by about 0.9 V to FS and FR, so the
NMOS pair has room for its PMOS load above it.

The first stage is an NMOS pair (M1, M2) with a PMOS mirror load (M3, M4), output A. The second
stage is M5 against the sink M6, and a NOR with PDH gives COMP, followed by COMPB. The IB diode
(MB1) sets a 25 nA unit through MB2 and MB3, and every sink is a multiple of it.

Most of the threshold error comes from the time that A needs to travel from where it rests to the
level where M5 trips, because the only current available near the threshold is gm·ΔV of the
pair. Two clamps keep A close to that level:
- MC1 is a weak copy of the load (one thirteenth of M4's W/L), so it holds A about 0.1 V below its
  trip level while VSC is below the reference and stays almost off at balance.
- MC2 limits A from above. Its gate comes from two PMOS diodes (MD1, MD2) below VSC, so the clamp
  level follows the PMOS load over the corners.

The falling crossing at VL comes at 50 mV/µs, five times the rising slope, so we raise the bias
while DUMP is high. MT2 adds 350 nA of tail current and MF5 and MF7 add 75 nA to each follower,
all switched by COMP. A dump lasts about 4 µs, so the extra charge costs little on average
(about 0.05 µA at 20 µW out, T_R near 50 µs).

COMP drives an hv inverter on VDD (M13, M14), which shifts it down without static current, and an
lv NOR with PD gives DUMP. The NOR that makes COMP has a third input, R, which holds COMP low while
the comparator wakes (see below). PD is shifted up by a cross-coupled pair (M21 to M24) to PDH and PDHB.
PDH forces COMP low, which selects VH and turns DUMP off, and PD also gates DUMP directly in the
1.2 V domain. In power-down M25 parks IB at VSC and M26 parks NB at VSS. Without them, leakage
through the off ag_bias output left NB at 0.47 V and the comparator drew about 9 nA.

NB carries the gates of every sink, about 1000 µm² of hv gate, and MB2 charges it with only 25 nA,
so on its own it needs some 27 µs to come up after PD is released. Two small circuits take care of
the wake:
- MK1 (about 12 nA from IB) and MK2 (a short copy of MB3 with four times its W/L) compare NB with
  its working level. While NB is low, K rises and the follower MK3 charges NB from VSC. Once MK2
  sinks more than MK1, K drops to a few mV and MK3 turns off. MK4 holds K low in power-down,
  so nothing flows from VSC into the parked NB.
- R is pulled to VSC through MR1 while PD is high and forces COMP low through M27 and M28. After the
  release MR2, a sink on NB, discharges R and CR (a 4 µm x 4 µm cap_cmim) in 2 to 3 µs, by which
  time the followers, the tail and O2 have settled. The hold is timed by NB, so it is longer where
  the bias is weaker.

For example, at tt with VSC held at 2.5 V, NB is within 5% of its final value about 0.8 µs after
the release and R lets COMP go about 3.4 µs after it. With VSC at 2.7 V, DUMP rises 2.8 µs after the
release. Neither MR2 nor MR1 draws current once R has settled, and the wake circuit adds about
12 nA (MK1) from VSC at tt.

| pin | dir | function |
|---|---|---|
| VSC | supply | 2.0 to 2.6 V, also the compared input |
| VDD, VSS | supply | 1.2 V domain for DUMP and PD |
| VH, VL | in | bench references, 2.6 V and 2.4 V |
| IB | in | 100 nA from ag_bias IB_COMP (ag_comp holds the diode) |
| PD | in | power-down, active high, 1.2 V domain |
| DUMP | out | high from VSC ≥ VH until VSC ≤ VL, 0/VDD |

## Benches

`benches/hyst.spice` biases ag_comp from ag_bias and feeds VSC through 10 Ω. PD is high until
1 µs, and VSC is held at 2.5 V, inside the window, until 31 µs. It then rises to 2.65 V at
10 mV/µs, holds for 2 µs and falls back at 50 mV/µs. VH and VL come through 1 kΩ each. DUMP drives an lv
inverter and a 2 fF wire load estimate. The trip points are the VSC values at the first DUMP
rising edge on the way up and at the first falling edge on the way down, and the bench prints
their distance from 2.6 V and 2.4 V as magnitudes (`vh_err_mv`, `vl_err_mv`). During the hold it
counts the DUMP rising edges (`wake_glitches`, which must be 0) and prints `comp_ready_us`, the time
from the PD release to the later of two events: NB last more than 5% away from its value at 30 µs,
and R last above 0.3 V. The deck sets rshunt to 1e14 Ω, because a few mismatch samples otherwise
stopped with "timestep too small" as COMP rose at VH.

`benches/startup.spice` loads IB_OSC with the lv PMOS diode of ag_osc (0.3 µm x 0.5 µm) and
IB_COMP with the four hv PMOS units of ag_comp's MB1, and the hyst bench uses the same oscillator
load. VDD ramps from 0 to {vdd} in 100 µs and PD is high from 150 µs to 200 µs. Started means both
output currents within 10% of their final value. For the ramp, the time counts from VDD at 90% of
its final value and is printed as 0 when the currents are already there. With this core they are,
because the bias runs from about 0.6 V and follows VDD. A 1 ms ramp at ss_cold and ff_hot was also
run once outside signoff and started the same way.

## Results

All figures are from the schematic netlists. The hyst rows ran with 50 fixed-seed mismatch
samples at each corner.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vh_err_mv, nominal | 7.0 | 8.3 | 6.3 |
| vl_err_mv, nominal | 12.2 | 13.9 | 11.0 |
| vh_err_mv, worst of 50 samples | 15.8 | 17.1 | 15.0 |
| vl_err_mv, worst of 50 samples | 25.5 | 27.4 | 24.2 |
| wake_glitches, all 50 samples | 0 | 0 | 0 |
| comp_ready_us, nominal | 3.4 | 3.7 | 2.8 |
| comp_ready_us, worst of 50 samples | 4.0 | 4.7 | 3.1 |
| t_start_us, VDD ramp | 0 | 0 | 0 |
| t_start_us, PD release | 1.32 | 1.60 | 0.89 |
| IB_OSC (nA) | 99.6 | 65.7 | 147.6 |
| IB_COMP (nA) | 99.9 | 66.0 | 148.0 |
| bias core from VDD (nA) | 167 | 121 | 253 |
| ag_comp from VSC, DUMP low, VSC 2.5 V (nA) | 278 | 184 | 411 |
| ag_comp from VSC, DUMP high, VSC 2.5 V (nA) | 1109 | 777 | 1439 |

Power-down leakage at ff_hot is 2.9 nA for ag_bias and ag_comp together (0.2 nA of it from VSC), with the DUMP load and
the oscillator's diode load included (VH and VL below 0.1 nA). At tt the bias core draws 0.20 µW
and the comparator 0.70 µW from VSC while DUMP is low, which includes the 100 nA of IB_COMP. DUMP
stays low while VSC rises from 1.8 V to 2.5 V at every corner. PD asserted during a dump takes
DUMP low within 0.1 µs and holds REF at VH. After the release, DUMP stays low with VSC held at
2.45 V, 2.5 V and 2.55 V at every corner. With VSC at 2.3 V or 2.5 V at the release and a 1 µs ramp
to 2.7 V starting 3 µs after it, DUMP rises at every corner, and with VSC at 2.7 V at the release
DUMP is high within 3 µs and falls on a ramp to 2.3 V.

The rows were run with:

    signoff sim build/dev/biascomp.toml hyst --corner tt
    signoff sim build/dev/biascomp.toml hyst --corner ss_cold
    signoff sim build/dev/biascomp.toml hyst --corner ff_hot
    signoff sim build/dev/biascomp.toml startup --corner tt
    signoff sim build/dev/biascomp.toml startup --corner ss_cold
    signoff sim build/dev/biascomp.toml startup --corner ff_hot

The nominal rows come from the same command with `--samples 0`. The currents, the leakage and the
checks at low VSC and in power-down came from transient runs of the same netlists with extra
probes, outside signoff.

The startup rows and every hyst row come from the present ag_bias, with

    signoff sim signoff/alpine_gather.toml startup --corner CORNER --samples 0
    signoff sim signoff/alpine_gather.toml hyst --corner CORNER --samples 0
    signoff sim signoff/alpine_gather.toml hyst --corner CORNER

at each corner. The nominal rows did not move when C2 was added, but the worst of 50 samples
did, because C2 draws its own mismatch value and every later device in the deck then gets a
different draw. A run with the same capacitor between VDD and VDD, where it does nothing,
gives exactly the same 50 samples at tt (vl_err_mv 25.5 at sample 42), so the change is a
different set of samples, not a different circuit. It shows that vl_err_mv has less margin
than one set suggested: 2.6 mV below the limit at ss_cold. The currents and the crossings
below were made before C2 was added and have not been rerun.

The crossings below were run once without mismatch, outside signoff, with the kit's corner
libraries and the hyst deck. None of them shows a DUMP edge during the wake.

| process, temperature, VDD, passives | vh_err_mv | vl_err_mv | comp_ready_us | t_start_us, PD release |
|---|---|---|---|---|
| ff, 85 °C, 1.1 V, bcs | 6.7 | 11.5 | 3.4 | 0.64 |
| ss, −20 °C, 1.1 V, bcs | 7.1 | 12.6 | 3.7 | 1.42 |
| ss, 85 °C, 1.1 V, wcs | 8.1 | 13.7 | 4.6 | 1.28 |
| ff, −20 °C, 1.3 V, wcs | 7.2 | 11.9 | 2.6 | 1.38 |
| sf, 27 °C, 1.2 V, typical | 7.2 | 12.4 | 3.2 | 1.35 |
| fs, 27 °C, 1.2 V, typical | 7.0 | 11.9 | 3.6 | 1.27 |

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

## Open points

- The bias current moves by x0.66 at ss_cold and x1.48 at ff_hot (PTAT core, rppd and the output
  drain voltage). The comparator meets its rows with this spread, but the oscillator sees it too.
- IB_OSC follows VDD by about 60%/V (86 nA at 0.96 V, 100 nA at 1.2 V).
- The crossings ran without mismatch only.
- While DUMP is high the comparator draws 1.1 µA from VSC at tt (VSC 2.5 V). Its average depends
  on the dump duty, about 0.34 µA at 20 µW out and more at high light.
- The wake checks with VSC steps ran without mismatch, outside signoff. The 50-sample runs cover
  only the hold at 2.5 V.

# Bias core and control

The bias core is a constant-gm beta multiplier on `sky130_fd_pr__res_high_po_0p35`. Its diode device M1 is the unit nfet_01v8_lvt W=2 L=1 of the filter's input pairs, so a pair that carries one unit runs at the current density and channel length of M1 and its gm follows 1/R. Every current of the filter is a copy of the core current. The control cell turns the firmware inputs `en` and `pd` into `run` and `run_b`, which switch the core and the rest of the filter.

## Ports

| cell | port | direction | function |
| --- | --- | --- | --- |
| bias_core | vdd, vss | supply | 1.62 to 1.98 V |
| bias_core | run, run_b | in | high (and low) to run, from control |
| bias_core | nbias | out | gate line of M1, an nfet_01v8_lvt W=2 L=1 on vss with its gate here carries one unit |
| bias_core | ibias1 to ibias6 | out | one unit each, sourced from a cascoded pmos copy into a diode load |
| bias_core | ready, ready_b | out | full CMOS, ready high when the core current is above about 60 % of its running value and run is high |
| control | vdd, vss | supply | same supply as the core |
| control | en, pd | in | firmware enable and power-down, pd overrides en |
| control | run, run_b | out | run = en and not pd, each drives about 1 pF of switch gates |

The subcircuit lines are:

```
.subckt bias_core vdd vss run run_b nbias ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ready ready_b
.subckt control vdd vss en pd run run_b
```

## Core

M1 is diode-connected on `nbias`. M2 is four separate unit instances (K = 4) with their sources on the resistor, which is two equal segments of `sky130_fd_pr__res_high_po_0p35` with l = 3.55 um each. The pmos mirror closes the loop and forces equal currents in the two branches. In the core all pmos devices are pfet_01v8.

| device | type | W/L (um) | role |
| --- | --- | --- | --- |
| xm1 | nfet_01v8_lvt | 2/1 | diode, unit |
| xm2a to xm2d | nfet_01v8_lvt | 2/1 each | K = 4 |
| xr1, xr2 | res_high_po_0p35 | 0.35 x 3.55 each | R, 8.99 kohm at tt |
| xm2_casc | nfet_01v8_lvt | 4/0.5 | cascode on the M2 drain |
| xp1, xp2, xp3, xpo1 to xpo6, xpr | pfet_01v8 | 8/2 | unit mirror devices |
| matching `_casc` devices | pfet_01v8 | 8/1 | unit cascodes |
| xfollow | nfet_01v8_lvt | 2/0.5 | follower from branch2 into pgate |
| xfollow_load | nfet_01v8_lvt | 2/1 | one unit of follower current |
| xcomp | cap_mim_m3_1 | 22 x 22 | compensation of branch2, about 1 pF |
| xpcasc_diode, xpcasc_sink | pfet_01v8, nfet_01v8_lvt | 2/2, 2/1 | pmos cascode bias |
| xncasc_diode | nfet_01v8_lvt | 0.5/2 | nmos cascode bias, 1.08 V at tt |

The plain core (no cascodes, pmos diode on the M2 branch) moved gm by 4.6 % between 1.62 V and 1.98 V at tt. Drain-induced barrier lowering in M2 was responsible for about 4 % of that, and the output conductance of the pmos mirror for the rest. These figures come from design runs on a plain copy of the core, which are not kept. Both sides are therefore cascoded. The pmos mirror is a low-voltage cascode whose cascode gate `pcasc` comes from a narrow pmos diode, so the mirror devices see about 0.27 V at tt. The M2 drain is held by `xm2_casc`, whose gate `ncasc` is a weak nfet diode fed by a unit copy.

At ss and 1.62 V a pmos diode leaves only about 0.3 V below it, which is too little for the nmos cascode, M2 and the resistor drop. The branch 2 diode is therefore closed through the follower `xfollow`, so that the M2 branch ends one vgs above the pmos gate line `pgate`. The price is a second pole inside the diode loop. Branch2 is a high-impedance node and pgate carries ten mirror gates. The MIM capacitor on branch2 makes branch2 the dominant pole. A loop-break copy of the cell (design run, not kept) gave a phase margin of 59 to 71 degrees at a unity-gain frequency of 4 to 8 MHz over tt, ss, ff and both crossings. Half the capacitance gave 46 degrees at ff, -40 C.

## Start-up

The node `kick` is pulled up by a weak pfet (W=0.42 L=2) whose gate is `ncasc` and pulled down by a unit nfet_01v8_lvt sense on `nbias`. In the zero-current state `ncasc` and `nbias` are low and `kick` rises. `kick` then pulls `pgate` and `pcasc` down and lifts `branch2` toward its running level through an nfet follower. Once the core conducts, the sense pulls `kick` to ground and `ncasc` turns the pull-up off. The pull-up current that remains is 3 pA to 35 nA over the corners and flows from `kick` to vss, outside the core branches. Removing every start-up device from a copy of the cell changed the gm of M1 by less than 0.001 % at tt, ff and both crossings (design run, not kept).

## Power-down

With `run` low every current stops. `nbias` and `ncasc` are clamped to vss, `pgate` and `pcasc` to vdd, `kick` and `ready_sense` to vss, and the pull-up of `kick` is opened. The pmos outputs are then two series devices with their gates at vdd. The `ready` output pfet has L=0.35 um because `ready` sits low in power-down and a 0.15 um device leaked 52 nA at ff, 1.98 V, 85 C (operating point of the cell in power-down, design run, not kept).

## Ready

A unit pmos copy is compared on `ready_sense` with a replica of M2 (four units on 1.5 R, three segments of the core resistor). Below about 60 % of the running current the replica sinks more than the copy and `ready_sense` stays low. Above it the copy wins and `ready_sense` rises close to vdd. The logic gives `ready = ready_sense and not kick and run` through a three-input NOR and two inverters. `ready` falls with `run` because `run_b` is one of the NOR inputs.

## Control

`run` is the NOR of `en_b` and `pd`, followed by two predrivers and two drivers. All devices are L=0.15 um with W between 0.42 and 1 um, repeated as separate instances where more width is needed. The `run` driver has 16 stacked pull-up pairs and three pull-down fingers. The `run_b` driver has eight pull-up and three pull-down fingers. The stack is used because `run` sits low in power-down and a single 1 um pfet_01v8 off at ff, 1.98 V and 85 C leaks about 52 nA, against 1.2 nA for a stacked pair (design run, not kept). The control cell draws no static current other than leakage.

## Measured figures

All figures below come from `benches/startup_core.sp`, run by `make core` (`benches/design_bench.py`) with the corner and supply of each row. The running current is the `op` value of the mirror output `ibias1` through `vcore`, taken with a `.nodeset` that forces conduction and checked to be above 1 uA. R is the resistor voltage over the summed M2 drain currents.

| corner | vdd (V) | temp (C) | gm of M1 (uS) | unit current (uA) | R (kohm) | gm*R | loop gain at dc |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.80 | 27 | 96.24 | 10.38 | 8.991 | 0.8652 | 0.63 |
| ss | 1.62 | -40 | 89.69 | 6.97 | 9.662 | 0.8666 | 0.61 |
| ff | 1.98 | 85 | 104.88 | 14.98 | 8.173 | 0.8572 | 0.66 |
| ss | 1.62 | 85 | 85.24 | 10.63 | 10.18 | 0.8676 | 0.63 |
| ff | 1.98 | -40 | 111.09 | 9.55 | 7.759 | 0.8620 | 0.62 |
| ff | 1.62 | 85 | 104.59 | 14.89 | 8.173 | 0.8548 | 0.65 |

At tt the gm of M1 is 96.24 uS at 1.62 V, 96.24 uS at 1.80 V and 96.29 uS at 1.98 V, a spread of 0.05 %. The loop gain is taken from the impedance at `nbias` as 1 - 1/(Z (gm + gds)) of M1 at 1 kHz. The impedance peaks at most 4 % above its dc value, at 3 to 6 MHz.

The output current on `ibias6`, swept from 0.5 V to vdd - 0.45 V, stays within 0.39 % at tt. At ff (1.98 V and 1.62 V) the spread reaches 1.92 % and 1.97 %.

Start-up is the time from the end of the supply ramp, or from `run` crossing vdd/2, until the core current stays within 5 % of the running current. In the 20 us ramps the core settles before the ramp ends, at vdd between 1.44 V and 1.51 V.

| corner | ramp 0 to vdd in 1 us (ns) | ramp in 20 us | pd release (ns) | release peak / dip (x running) |
| --- | --- | --- | --- | --- |
| tt | 41 | settled at 1.49 V | 88 | 3.6 / 0.95 |
| ss | 144 | settled at 1.51 V | 122 | 2.7 / 0.97 |
| ff | 36 | settled at 1.46 V | 104 | 3.6 / 0.95 |
| ss, 85 C | 112 | settled at 1.44 V | 187 | 2.4 / 1.00 |
| ff, -40 C | 32 | settled at 1.51 V | 91 | 5.2 / 0.86 |
| ff, 1.62 V | 102 | settled at 1.45 V | 137 | 1.7 / 1.00 |

After the release the current shows one overshoot from the kick and one dip, and the largest later excursion is 1.6 % (ff, -40 C), so the loop does not ring.

| corner | power-down, core (nA) | power-down, control (nA) | start-up pull-up while running (nA) | run edges 10 to 90 % (ns) |
| --- | --- | --- | --- | --- |
| tt | 0.05 | 0.16 | 1.3 | 1.3 to 1.6 |
| ss | 0.04 | 0.04 | 0.003 | 1.5 to 2.5 |
| ff | 1.38 | 29.9 | 29.8 | 1.1 to 1.3 |
| ss, 85 C | 0.16 | 1.09 | 0.02 | 1.9 to 2.1 |
| ff, -40 C | 0.05 | 0.15 | 34.6 | 0.9 to 1.4 |
| ff, 1.62 V | 1.23 | 24.9 | 0.07 | 1.4 to 1.6 |

The power-down currents are averages from 0.5 us to 0.95 us of the pd release case, which starts in power-down. The `ibias1` output carries at most 5 pA in power-down. With the core running, the core draws 121.8 uA at tt, 62.3 uA of it in the six outputs.

In the 20 us ramps `ready` rises for the last time when the core current is 52 % to 64 % of its running value. In the 1 us ramps and the pd release `ready` rises during the overshoot of the kick. `ready` falls within 1 ns of `run` at every corner.

## Design failures and fixes

| failure | cause | fix |
| --- | --- | --- |
| gm moved 4.6 % over supply at tt | DIBL of M2 and pmos mirror conductance | nmos cascode on M2 and a low-voltage pmos cascode |
| no room for the nmos cascode at ss and 1.62 V | pmos diode vsg of 1.34 V | diode closed through the follower `xfollow` |
| core oscillated after start-up | follower adds a pole inside the high-gain diode loop | 1 pF MIM on branch2 |
| start-up of 0.3 us at ss | pull-up of `kick` too weak, `ncasc` floated to 0.5 V, branch2 charged from zero | pull-up L from 8 to 2 um, clamp on `ncasc`, follower lifts branch2 during the kick |
| 55 nA core and 526 nA control in power-down at ff, earlier cells in this testbench | 0.15 um pfets off at 1.98 V and 85 C | long `ready` pfet, narrow control pull-ups, stacked `run` pull-ups |
| settled current a few percent off the op value | trapezoidal integration left a slow false drift on the 0 V ammeters while device currents sat at their op values | Gear integration in the testbench |

## Open points

During the 20 us ramps `ready` pulses high for 15 ns to 40 ns when the core first conducts, at vdd between 0.88 V and 1.34 V, with the core current at 1 % to 42 % of its running value. The pulse lies below the operating range of 1.62 V, and firmware should not read `ready` before the supply is good. Below about 0.9 V the outputs of the logic are not defined.

The gm tracks 1/R within 1.5 % over the corners, but the absolute gm*R is 0.86 rather than the square-law value of 1, because M1 runs in moderate inversion. The compliance spread of 1.9 % to 2.0 % at ff is close to the 2 % allowed at tt. Monte Carlo mismatch of M1 against the filter pairs has not been run.

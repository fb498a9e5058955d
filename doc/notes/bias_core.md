# Bias core and control

The bias core is a constant-gm beta multiplier on `sky130_fd_pr__res_high_po_0p35`. Its diode device M1 is made of the unit nfet_01v8_lvt W=2 L=1 of the filter's input pairs, so a pair device that carries one unit of tail current runs at the current density and channel length of M1 and its gm follows 1/R. Every current of the filter is a copy of the core current. The control cell turns the firmware inputs `en` and `pd` into `run` and `run_b`, which switch the core and the rest of the filter.

## Ports

| cell | port | direction | function |
| --- | --- | --- | --- |
| bias_core | vdd, vss | supply | 1.62 to 1.98 V |
| bias_core | run, run_b | in | high (and low) to run, from control |
| bias_core | nbias | out | gate line of M1, a W=2 L=1 nfet_01v8_lvt on vss with its gate here carries one unit |
| bias_core | ibias1, ibias5 | out | two units each, both into the tail line of bias_cascode |
| bias_core | ibias2, ibias3, ibias4, ibias6 | out | one unit each, sourced from a cascoded pmos copy into a diode load |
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

The core is five unit beta multipliers in parallel. M1 is five pair units on `nbias`, M2 is twenty units with their sources on the resistor (K = 4), and each is its own instance, so the mismatch of the five unit cores averages. The resistor is forty strips of `sky130_fd_pr__res_high_po_0p35` with l = 3.55 um, ten strings of four in parallel. The pmos mirror closes the loop and forces equal currents in the two branches. Every mirror device on `pgate` is the same pfet_01v8 unit, so the copies are exact apart from mismatch.

| device | type | W/L (um) | role |
| --- | --- | --- | --- |
| xm1a to xm1e | nfet_01v8_lvt | 2/1 each | M1, five units |
| xm2a to xm2t | nfet_01v8_lvt | 2/1 each | M2, twenty units |
| xr1a to xr10d | res_high_po_0p35 | 0.35 x 3.55 each | R, 1.80 kohm at tt |
| xm2_casc | nfet_01v8_lvt | 20/0.5 | cascode on the M2 drain |
| xp1a to xp1e, xp2a to xp2e | pfet_01v8 | 16/4 | mirror branches, five units each |
| xpo1a, xpo1b, xpo5a, xpo5b, xpo2, xpo3, xpo4, xpo6 | pfet_01v8 | 16/4 | output copies |
| xp3, xpr | pfet_01v8 | 8/4 | half-unit copies for ncasc and the ready detector |
| `_casc` devices | pfet_01v8 | 16/1 a unit | cascodes of the unit's width at a quarter of its length |
| xfollow | nfet_01v8_lvt | 16/0.5 | follower from branch2 into pgate |
| xfollow_load1, xfollow_load2 | nfet_01v8_lvt | 2/1 | two units of follower current |
| xcomp | cap_mim_m3_1 | 56 x 56 | compensation of branch2, about 6.3 pF |
| xpcasc_diode, xpcasc_sink | pfet_01v8, nfet_01v8_lvt | 1.7/2, 2/1 | pmos cascode bias |
| xncasc_diode | nfet_01v8_lvt | 0.42/3.4 | nmos cascode bias, 1.11 V at tt |

The structure of each unit core is that of the first circuit, because the corner spread of the cutoff depends on it. A larger K, an M1 longer than the pair or stacked from segments, and long resistor strips were each measured to widen the spread between ss_hot and ff_cold by 1 to 6%, against a window that allows about 3% (Mismatch of the cutoff, Limits on the means). The resistor heads matter here because they are a sixth of R and carry no temperature coefficient in the kit's model.

Drain-induced barrier lowering in M2 and the output conductance of the pmos mirror moved gm by 4.6 % between 1.62 V and 1.98 V in a plain copy of the first core (design run, not kept), so both sides are cascoded. The pmos mirror is a low-voltage cascode whose gate `pcasc` comes from a narrow pmos diode. The mirror devices see 0.23 V at ss and 0.46 V at ff against a saturation voltage of 0.18 V and 0.31 V, and the cascodes, at four times the mirror unit's W/L, keep 0.10 to 0.19 V of margin. The M2 drain is held at about 0.45 V at tt by `xm2_casc`, whose gate `ncasc` is a weak nfet diode fed by a half-unit copy.

At ss and 1.62 V a pmos diode leaves too little room below it for the nmos cascode, M2 and the resistor drop. The branch 2 diode is therefore closed through the follower `xfollow`, so that the M2 branch ends one vgs above the pmos gate line `pgate`. The price is a second pole inside the diode loop, at the follower into about 7 pF of mirror gates. The MIM capacitor on branch2 makes branch2 the dominant pole.

The loop gain of that diode loop comes from two testbench current sources, one on branch2 and one on pgate, each run alone. With v the node voltages, T = -(v(pgate)/v(branch2) with the branch2 source) x (v(branch2)/v(pgate) with the pgate source), which is exact for a loop that passes through both nodes. A voltage break at the follower gate in a copy of the cell gave the same phase margin within 0.3 degrees at tt (design run on an earlier sizing, not kept).

## Start-up

The node `kick` is pulled up by a weak pfet (W=0.42 L=2) whose gate is `ncasc` and pulled down by a unit nfet_01v8_lvt sense on `nbias`. In the zero-current state `ncasc` and `nbias` are low and `kick` rises. `kick` then pulls `pgate` and `pcasc` down and lifts `branch2` toward its running level through an nfet follower. Once the core conducts, `ncasc` rises to about 1.1 V and the pull-up passes only a trickle (0.74 nA at tt and 16 nA at ff, operating point of the running filter, design run with `signoff sim --schematic`, not kept), so the sense holds `kick` within a millivolt of ground.

## Power-down

With `run` low every current stops. `nbias` and `ncasc` are clamped to vss, `pgate` and `pcasc` to vdd, `kick` and `ready_sense` to vss, and the pull-up of `kick` is opened. The pmos outputs are then two series devices with their gates at vdd. The `ready` output pfet has L=0.35 um because `ready` sits low in power-down and a 0.15 um device leaked 52 nA at ff, 1.98 V, 85 C (operating point of the first cell in power-down, design run, not kept).

## Ready

A half-unit pmos copy is compared on `ready_sense` with a replica of two M2 units on six core strips (18 kohm), which is 1.5 times the resistance that two units see in the core. Below about 60 % of the running current the replica sinks more than the copy and `ready_sense` stays low. Above it the copy wins and `ready_sense` rises close to vdd. The logic gives `ready = ready_sense and not kick and run` through a three-input NOR and two inverters. `ready` falls with `run` because `run_b` is one of the NOR inputs.

## Control

`run` is the NOR of `en_b` and `pd`, followed by two predrivers and two drivers. All devices are L=0.15 um with W between 0.42 and 1 um, repeated as separate instances where more width is needed. The `run` driver has 16 stacked pull-up pairs and three pull-down fingers. The `run_b` driver has eight pull-up and three pull-down fingers. The stack is used because `run` sits low in power-down and a single 1 um pfet_01v8 off at ff, 1.98 V and 85 C leaks about 52 nA, against 1.2 nA for a stacked pair (design run, not kept). The control cell draws no static current other than leakage.

## Measured figures

All figures below come from `signoff sim crossings/lpf3.toml core --corner tt,ss,ff,ss_hot,ff_cold -j 3` (schematic, `benches/core.sp`). The running current is the operating-point current into the four-unit tail diode load, per unit, taken with a `.nodeset` that forces conduction and checked to conduct. R is the resistor voltage over the M2 current. gm R is the sum of the five M1 gms times R, and the pair figure is the gm of one pair device on a unit copy times the resistance that one unit core sees.

| corner | unit current (uA) | gm of M1 (uS) | R (kohm) | gm R | pair gm R | core supply (uA) | mirror drop (V) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 10.42 | 482.3 | 1.798 | 0.8673 | 0.8674 | 227 | 0.348 |
| ss | 7.01 | 449.9 | 1.933 | 0.8695 | 0.8698 | 152 | 0.228 |
| ff | 14.93 | 523.5 | 1.635 | 0.8558 | 0.8558 | 326 | 0.463 |
| ss_hot | 10.67 | 426.9 | 2.036 | 0.8690 | 0.8692 | 230 | 0.334 |
| ff_cold | 9.57 | 556.0 | 1.552 | 0.8629 | 0.8631 | 209 | 0.291 |

gm R stays within 1.6 % over the five corners, as in the first circuit, so the cutoff tracks 1/(RC).

At tt the gm of M1 is 482.2 uS at 1.62 V, 482.3 uS at 1.80 V and 482.5 uS at 1.98 V, a spread of 0.06 % (`signoff sim crossings/lpf3.toml core --corner tt --at vdd=1.62,1.98`).

| corner | diode loop gain (dB) | crossover (MHz) | phase margin (deg) | beta loop gain at dc | nbias impedance peaking |
| --- | --- | --- | --- | --- | --- |
| tt | 65.5 | 3.71 | 59.8 | 0.627 | 1.001 |
| ss | 64.9 | 3.19 | 54.7 | 0.605 | 1.022 |
| ff | 57.6 | 4.20 | 62.3 | 0.651 | 1.000 |
| ss_hot | 60.3 | 2.92 | 63.6 | 0.631 | 1.000 |
| ff_cold | 66.6 | 4.68 | 54.0 | 0.617 | 1.019 |

The beta loop gain is taken from the impedance at `nbias` as 1 - 1/(Z (gm + gds)) of M1 at 1 kHz.

Start-up is the time from the end of a 1 us supply ramp, or from `run` crossing vdd/2 after a pd release, until the core current stays within 5 % of the running current. In the 20 us ramps the core settles before the ramp ends, and the table gives the supply at that moment.

| corner | ramp in 1 us (us) | ramp in 20 us, settled at (V) | pd release (us) | release peak (x running) | current at first ready (x running) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.056 | 1.46 | 0.201 | 3.8 | 0.89 |
| ss | 0.250 | 1.59 | 0.317 | 2.6 | 1.03 |
| ff | 0.056 | 1.40 | 0.173 | 3.7 | 0.78 |
| ss_hot | 0.185 | 1.39 | 0.335 | 2.8 | 0.50 |
| ff_cold | 0.049 | 1.49 | 0.181 | 3.9 | 1.67 |

| corner | power-down, core (nA) | power-down, control (nA) | ready falls after run (ns) |
| --- | --- | --- | --- |
| tt | 0.056 | 0.16 | 0.30 |
| ss | 0.038 | 0.045 | 0.83 |
| ff | 1.52 | 29.9 | 0.03 |
| ss_hot | 0.24 | 1.09 | 0.29 |
| ff_cold | 0.058 | 0.15 | 0.24 |

The power-down currents are averages from 0.5 us to 0.95 us of the pd release case, which starts in power-down.

## Design failures and fixes

| failure | cause | fix |
| --- | --- | --- |
| gm moved 4.6 % over supply at tt | DIBL of M2 and pmos mirror conductance | nmos cascode on M2 and a low-voltage pmos cascode |
| no room for the nmos cascode at ss and 1.62 V | pmos diode vsg of 1.34 V | diode closed through the follower `xfollow` |
| core oscillated after start-up | follower adds a pole inside the high-gain diode loop | MIM on branch2 |
| 41 degrees at tt and 34 degrees at ff_cold with four unit cores | five-fold mirror gm and about 7 pF on pgate | follower at two units and 16 um wide, 56 x 56 um MIM |
| pmos mirror at the edge of saturation at ss (0.175 V against 0.18 V) | pcasc diode too wide for the mirror units | narrower pcasc diode and cascodes at twice the unit width |
| start-up of 0.3 us at ss | pull-up of `kick` too weak, `ncasc` floated to 0.5 V, branch2 charged from zero | pull-up L from 8 to 2 um, clamp on `ncasc`, follower lifts branch2 during the kick |
| 55 nA core and 526 nA control in power-down at ff, earlier cells in this testbench | 0.15 um pfets off at 1.98 V and 85 C | long `ready` pfet, narrow control pull-ups, stacked `run` pull-ups |
| settled current a few percent off the op value | trapezoidal integration left a slow false drift on the 0 V ammeters while device currents sat at their op values | Gear integration in the testbench |

## Open points

On the first core `ready` pulsed high for 15 ns to 40 ns during the 20 us ramps when the core first conducted, below the operating range of 1.62 V. This was not measured again on the present core, and firmware should not read `ready` before the supply is good. Below about 0.9 V the outputs of the logic are not defined.

The absolute gm R is 0.87 rather than the square-law value of 1, because M1 runs in moderate inversion. The cutoff window is set by the MIM of the ladder, so only the spread of gm R over the corners counts.

With five unit cores the supply power at tt is 1.165 mW against the specification's 1.2 mW, which leaves no room for more unit cores.

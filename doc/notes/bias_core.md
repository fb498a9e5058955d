# Bias core and control

The bias core is a constant-gm beta multiplier on `sky130_fd_pr__res_high_po_0p35`. Its diode device M1 is made of the unit nfet_01v8_lvt W=2 L=1 of the filter's input pairs, so a pair device that carries one unit of tail current runs at the current density and channel length of M1 and its gm follows 1/R. Every current of the filter is a copy of the core current. The control cell turns the firmware inputs `en` and `pd` into `run` and `run_b`, which switch the core and the rest of the filter.

## Ports

| cell | port | direction | function |
| --- | --- | --- | --- |
| bias_core | vdd, vss | supply | 1.62 to 1.98 V |
| bias_core | run, run_b | in | high (and low) to run, from control |
| bias_core | nbias | out | gate line of M1, a W=2 L=1 nfet_01v8_lvt on vss with its gate here carries one unit |
| bias_core | ibias1, ibias5 | out | two units each, both into the tail line of bias_cascode |
| bias_core | ibias3, ibias4 | out | one unit each, sourced from a cascoded pmos copy into a diode load |
| bias_core | ibias2, ibias6 | out | half a unit each, from a half-unit copy, for the nmos cascode gate and the buffer's reference |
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
| xpo1a, xpo1b, xpo5a, xpo5b, xpo3, xpo4 | pfet_01v8 | 16/4 | output copies |
| xp3, xpr, xpo2, xpo6 | pfet_01v8 | 8/4 | half-unit copies for ncasc, the ready detector, vcn and the buffer |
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

All figures below come from `signoff sim crossings/lpf3.toml core --corner tt,ss,ff,ss_hot,ff_cold --samples 0 --schematic -j 3` (`benches/core.sp`), run on the cells with the half-unit copies on ibias2 and ibias6 (see Supply power). The testbench's pair device sits on ibias4, a whole unit. The running current is the operating-point current into the four-unit tail diode load, per unit, taken with a `.nodeset` that forces conduction and checked to conduct. R is the resistor voltage over the M2 current. gm R is the sum of the five M1 gms times R, and the pair figure is the gm of one pair device on a unit copy times the resistance that one unit core sees.

| corner | unit current (uA) | gm of M1 (uS) | R (kohm) | gm R | pair gm R | core supply (uA) | mirror drop (V) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 10.42 | 482.3 | 1.798 | 0.8673 | 0.8674 | 217 | 0.348 |
| ss | 7.01 | 449.9 | 1.933 | 0.8695 | 0.8698 | 145 | 0.228 |
| ff | 14.93 | 523.5 | 1.635 | 0.8558 | 0.8558 | 312 | 0.463 |
| ss_hot | 10.67 | 426.9 | 2.036 | 0.8690 | 0.8692 | 219 | 0.334 |
| ff_cold | 9.57 | 556.0 | 1.552 | 0.8629 | 0.8631 | 200 | 0.291 |

gm R stays within 1.6 % over the five corners, as in the first circuit, so the cutoff tracks 1/(RC).

At tt the gm of M1 is 482.2 uS at 1.62 V, 482.3 uS at 1.80 V and 482.5 uS at 1.98 V, a spread of 0.06 % (`signoff sim crossings/lpf3.toml core --corner tt --at vdd=1.62,1.98`).

| corner | diode loop gain (dB) | crossover (MHz) | phase margin (deg) | beta loop gain at dc | nbias impedance peaking |
| --- | --- | --- | --- | --- | --- |
| tt | 65.5 | 3.75 | 60.9 | 0.627 | 1.000 |
| ss | 64.9 | 3.22 | 55.7 | 0.605 | 1.016 |
| ff | 57.6 | 4.23 | 63.3 | 0.651 | 1.000 |
| ss_hot | 60.3 | 2.94 | 64.5 | 0.631 | 1.000 |
| ff_cold | 66.6 | 4.73 | 55.1 | 0.617 | 1.013 |

The beta loop gain is taken from the impedance at `nbias` as 1 - 1/(Z (gm + gds)) of M1 at 1 kHz.

Start-up is the time from the end of a 1 us supply ramp, or from `run` crossing vdd/2 after a pd release, until the core current stays within 5 % of the running current. In the 20 us ramps the core settles before the ramp ends, and the table gives the supply at that moment.

| corner | ramp in 1 us (us) | ramp in 20 us, settled at (V) | pd release (us) | release peak (x running) | current at first ready (x running) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.058 | 1.46 | 0.196 | 3.9 | 0.96 |
| ss | 0.235 | 1.59 | 0.303 | 2.7 | 1.04 |
| ff | 0.056 | 1.40 | 0.169 | 3.8 | 0.81 |
| ss_hot | 0.173 | 1.39 | 0.326 | 2.8 | 0.53 |
| ff_cold | 0.049 | 1.49 | 0.174 | 4.0 | 1.77 |

| corner | power-down, core (nA) | power-down, control (nA) | ready falls after run (ns) |
| --- | --- | --- | --- |
| tt | 0.055 | 0.16 | 0.30 |
| ss | 0.038 | 0.045 | 0.83 |
| ff | 1.51 | 29.9 | 0.03 |
| ss_hot | 0.24 | 1.09 | 0.29 |
| ff_cold | 0.058 | 0.15 | 0.24 |

The power-down currents are averages from 0.5 us to 0.95 us of the pd release case, which starts in power-down.

## Supply power

Every current of the filter copies the core unit, so the supply power spreads with the core over mismatch. 30 fixed-seed samples at tt read 1.162 mW nominal with a sigma of 0.0387 mW, which puts nominal plus 3 sigma at 1.278 mW against the specification's 1.2 mW. The cut was taken from the overhead: the buffer's sinks and two bias lines that carry no signal. The pairs, the fold stages, the common-mode amplifiers and the body drivers are unchanged.

| Block | Before (uA) | After (uA) | Change |
| --- | --- | --- | --- |
| bias_core, with the lines it sources | 227.2 | 217.0 | ibias2 and ibias6 from one unit to half a unit |
| bias_cascode | 45.2 | 40.0 | vcp line on half a tail unit |
| node1, node2, node3 | 125.2, 83.9, 83.9 | 125.3, 83.9, 83.9 | none |
| buffer | 80.0 | 38.9 | two sinks a side instead of four (the notes on the buffer) |
| total | 645.5 | 589.0 | -56.5 uA |

The block currents come from `signoff sim characterise/supply.toml block_currents --corner tt --samples 0 --schematic -j 3 --out build/pw_blocks3`, and the same command on the former cells. The power over mismatch comes from `signoff sim characterise/supply.toml power --corner tt -j 3 --out build/pw_mc3` (node1 extracted, every other block schematic).

| Cells | Nominal (mW) | 30 samples (mW) | Sigma (mW) | Nominal plus 3 sigma (mW) |
| --- | --- | --- | --- | --- |
| before | 1.1619 | 1.0835 to 1.2580 | 0.0387 | 1.278 |
| after | 1.0601 | 0.9884 to 1.1476 | 0.0352 | 1.166 |

The changes in the bias cells, each with the line's voltage against the former one at the five locked corners (operating points of the filter, design runs with `signoff sim`, not kept):

- ibias2 (vcn line): a half-unit copy, 8/4 with an 8/1 cascode like xp3, into a vcn diode of 1/4 instead of 1/2. vcn moves by 0.4 to 7 mV. A 0.5/2 diode moved it by up to 27 mV.
- vcp line in bias_cascode: xmcp is half a tail unit (4/1) and the diode 4/4 instead of 4/2. vcp moves by -11 to +8 mV, the fold nodes by about the same.
- ibias6: a half-unit copy into the buffer's 8/8 reference (the notes on the buffer).

The rows of the specification at the five locked corners, before and after, from `signoff sim signoff/lpf3.toml ac thd wakeup power powerdown noise bodybias function offset startup cmfb auxloop --corner tt,ss,ff,ss_hot,ff_cold --samples 0 --schematic -j 3 --out build/pw_all3` and the same command on the former cells (schematic throughout): every locked row stays met. The -3 dB frequency moves by -0.14 to +0.04 % (3.0392 MHz at ss_hot, 4.9231 MHz at ff_cold), the DC gain by +0.03 to +0.08 dB, the noise falls by 0.2 to 0.7 % (267.8 uVrms at ss_hot), the wake-up at ss rises from 1.162 to 1.171 us, and the start-up falls by 2 to 5 %. The lowest DC gain of the nmos body-drive loops, a pending project row, stays at -3.9 dB at ff; it moves from 3.94 to 3.77 dB at ss and from -0.82 to -1.07 dB at ss_hot.

Left whole, with the reason measured:

- The two branches of the beta multiplier set the unit and its matching; the notes on mismatch (Supply power over mismatch) give the shares.
- The follower loads. With one unit the diode loop keeps 45.3 degrees at ss and 45.0 at ff_cold, against 54.7 and 54.0 (`signoff sim crossings/lpf3.toml core --corner ss,ff_cold,tt --samples 0 --schematic -j 3` on a copy without xfollow_load2, not kept).
- The pcasc sink and diode. Half-unit versions (sink 1/1 to 1.1/1 or 2/2, diode 0.85/2 to 1.7/4) moved pcasc by -73 to +106 mV across the corners; the best one left 10 mV less of mirror margin at ss (41 against 51 mV) and of cascode margin on branch2 at ff (28 against 37 mV) for 5 uA.
- The source line (vbp), whose two devices carry about a quarter of the variance of the supply power (the notes on mismatch, Supply power over mismatch).
- The pmos replica. At half a unit and half the width it moved the -3 dB frequency at ss by -0.5 % and the DC gain by -0.04 dB (vrefp 2.4 mV lower against vcp at tt).
- The nmos replica (attempt 2 below) and the common-mode reference (a pair unit's vgs, which sets every node's common mode).

### Attempts

| Attempt | Change | Measurement | Cause | Fix |
| --- | --- | --- | --- | --- |
| 1 | buffer sinks two a side of the 4/1 unit; vcp line, pmos replica, nmos replica (ibias3 and its sink) and ibias2 each on half a unit | 581.1 uA, 1.0461 mW, sigma 0.0349 mW, 1.151 mW at 3 sigma; noise 271.1 uVrms at ss_hot and 1.0 to 1.7 % up at every corner; -3 dB frequency at ss 0.49 % down (`--out build/pw_all1` of the command above, `build/pw_mc1` of the power command) | buffer sink noise over the lower follower gm; the pmos replica at half a unit (-0.42 % of the -3 dB frequency at ss alone) | 8/4 sinks in the buffer; pmos replica whole |
| 2 | attempt 1 with 8/4 buffer sinks and the pmos replica whole | 586.1 uA, 1.0550 mW, sigma 0.0349 mW, 1.160 mW at 3 sigma; every locked row met and the noise below its former figures; the nmos body-drive loop gain at ss fell from 3.94 to 0.21 dB and at ss_hot from -0.82 to -1.15 dB (`--out build/pw_all2`, `build/pw_mc2`) | the half replica (1.5/0.5 on half a unit) sets vrefn 6.5 mV lower at ss and 6.5 mV higher at ff; a width of 1.6 um gave 2.8 dB at ss and -4.7 dB at ff, 1.75 um 4.5 and -5.9 dB (auxloop at ss, ff and ss_hot, not kept) | nmos replica whole; the buffer's reference on half a unit instead |
| 3 | attempt 2 with the nmos replica whole and ibias6 on half a unit into an 8/8 reference | the figures above: 589.0 uA, 1.0601 mW, 1.166 mW at 3 sigma | | |

The pairs then took 1.25 tail units for their linear range on a DC level (the notes on the filter core, Second harmonic on a DC level), which raised the power at tt from 1.162 to 1.229 mW on the former bias cells. Two more cuts followed. The CMFB amplifiers' tails went from a third to a sixth of a tail unit, with the sink diode at 0.67/2 so that the sinks still carry six times its current, which saved 14.5 uA and kept the common-mode loops above 78 degrees. The nmos replica then went to half a unit as in attempt 2 above, with ibias3 a half-unit copy. With its cascode at 7/8 of the real cascode's width for its current (the notes on stability, NMOS body drive on the floor at ss_hot), the nmos body-drive loops keep at least 28.7 dB at every corner (`signoff sim signoff/lpf3.toml power auxloop bodybias --corner tt,ss,ff,ss_hot,ff_cold --samples 0 --schematic -j 5`). The supply power at tt is then 1.0792 mW on the schematic, and 30 samples (`signoff sim characterise/supply.toml power --corner tt -j 8`, node1 extracted) read 1.0074 to 1.1746 mW with a sigma of 0.0376 mW, so nominal plus 3 sigma is 1.192 mW. With the nmos replica's lvt diode load (the notes on stability) the supply run of `make characterise` reads 1.079 mW nominal, 1.009 to 1.170 mW over the 30 samples and a sigma of 0.0368 mW, so nominal plus 3 sigma is 1.190 mW.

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

With five unit cores the supply power at tt was 1.162 mW, and 1.060 mW after the cuts in Supply power, which still leaves no room for a sixth unit core (20.8 uA, 37 uW, at tt).

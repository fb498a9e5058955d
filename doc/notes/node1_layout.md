# node1 layout

node1, the first-node transconductor with its common-mode amplifier, is drawn by `layout/node1.py` with klayout.db. The script reads every device and size from `cells/*.spice` and writes `build/layout/node1.gds`, so the layout follows the netlists without edits. Every schematic instance is drawn as exactly one finger of its own width and length. The kit's models are binned by finger width, so a device cut into narrower fingers simulates differently from its schematic (see the failures below). Devices that a netlist repeats (tails, pair_in halves, fold sources) are drawn as repeated fingers.

The block is mirror-symmetric about a vertical axis. The p half (foldp, v1p, sinkp and their drivers xap and xbnp) is on the left and the n half on the right. Diffusion, poly, wells and capacitors are exact mirror images, and the metal differs only where the drains of the two sides of a pair sit at different places.

Devices are drawn as rows of diffusion strips. Each gate is contacted below its strip and each source and drain above it, by a local-interconnect stub to a metal-1 track of its net in the channel beside the row. A net that leaves its channel runs on a vertical metal-2 trunk, one column a net. Trunks come in mirrored pairs, and a net common to both halves gets a trunk on each side. Metal 3 and 4 carry only the MIM capacitors. Every port is a labelled metal-2 pin on the top or bottom edge, whichever is nearer to the net, and each port of the subcircuit line is a pin of its own (the loop ports included).

## Floorplan

Rows are listed from the bottom. Side items are given from the axis outwards. A device that serves both halves and exists once stands on the axis, or faces a device of the same size across it.

| Row | Contents |
|---|---|
| deep n-well | xnp and xnn, each in its own p-well (pwellp, pwelln), then the aux_n followers in theirs (pwellp_drive, pwelln_drive). Each p-well has its own tap. The n-well ring and the strips between the p-wells are tied to vdd. |
| sinks | sinks xsp and xsn, pull-downs xpdp and xpdn, then the aux_n nmos (x3, x4, xi, xh, xhy) |
| cascodes | xcp and xcn beside the axis, each in its own n-well with its own tap, then the aux_n input pair and tail |
| cmfb | xd on the axis, xpd facing xshn, the cmfb pairs and tails, then the aux_p input pair and tail |
| loads | xm on the axis, xls facing xlr, the aux_p mirror, holds and follower source, then the aux_p follower in its own n-well |
| fold sources | xshp on the axis, xbp and xbn, then the fold sources of xin, xterm and xgyr in that order |
| xin, xterm and xgyr pairs | the pair on the axis, its tails split between the halves, dummies at the row ends |
| capacitors | xcwp and xcwn over the sinks row, xcx of each aux_p over the cmfb row, xcvp and xcvn over the fold-source row, on metal 3 and 4 |
| guard ring | p-tap, local interconnect and metal 1 on vss around the block |

Each aux and cmfb amplifier sits across one boundary between an nmos and a pmos row, so its high-impedance nodes stay short. A pair with two instances a side (pair_in) is drawn ABBA, one finger an instance, with the drains at the strip ends. A pair with four instances a side would be drawn AABBBBAA with tail-tied dummies. A pair with one instance a side (the unit pairs, and the aux and cmfb pairs) is drawn AB on a shared tail, because no interdigitation can centre one finger a side without cutting it. The tail dummies at the row ends have gate, source and drain on vss, so LVS drops them.

The layout keeps these rules of its own on top of the kit's:

| Rule | Value |
|---|---|
| strip length between body taps | at most 20 um, for the 15 um latch-up rule |
| deep n-well to any other n-well | 4.7 um (rule 4.5 um) |
| separate n-wells | 2.0 um between device diffusions |
| capacitor top-plate pad to capm | at least 1.5 um |
| capacitors of different rows | 1.3 um between footprints |

## Sizes drawn

The last build drew the netlists as they stood then.

| Devices | Size |
|---|---|
| pair tails (xterm, xgyr) | 2 x 8/1 |
| pair_in tails (xin) | 4 x 8.16/1 |
| input devices | 2/1 a side (pair), 2 x 2.04/1 a side (pair_in) |
| fold sources, branch sources, sinks | 8/1 (8.16/1 in pair_in) |
| cascodes | pmos 8/0.5, nmos 4/0.5 |
| MIM | four 7 x 7 um well capacitors, two 4.5 x 4.5 um on the aux_p x nodes |

## Results

All figures come from `signoff run signoff/node1.toml --only drc,lvs,pex`, `signoff extract signoff/node1.toml node1` and `signoff sim signoff/node1.toml cmfb --corner tt,ss,ff,ss_hot,ff_cold -j 2 --out build/layout_sim`, run on the layout built by `$PYTHON_EXE layout/node1.py`.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck with FEOL, BEOL and off-grid rules, one thread | no violation |
| DRC, Magic's full rules | no violation |
| LVS | 89 devices and 28 ports match |
| area (figure node1.area_um2) | 4759.5 um2, 41.84 x 113.75 um |
| wiring capacitance, capacitance only (figure node1.wiring_fF) | 586 fF |
| extracted netlist | build/extracted/node1.spice |
| planted fault, merged cascode n-wells (`signoff run signoff/node1.toml --only faults`) | caught by LVS: the ports wellp and welln are shorted |

Wiring loads on the main nets, from the extracted netlist:

| Net | Wiring |
|---|---|
| v1p, v1n | 29.1 fF, 28.3 fF |
| foldp, foldn | 27.0 fF, 28.8 fF |
| vsink_drive, vsink | 23.0 fF, 7.1 fF |
| xcm.sum, xcm.ref | 10.9 fF, 12.8 fF |
| xap.x, xbnp.y | 8.9 fF, 11.7 fF |

The common-mode loop row holds on the extracted node1, with node 2's pair in the testbench as a schematic.

| Corner | Phase margin | Unity gain | Gain margin |
|---|---|---|---|
| tt | 88.3 deg | 2.67 MHz | 32.6 dB |
| ss | 89.1 deg | 1.88 MHz | 34.1 dB |
| ff | 87.3 deg | 3.76 MHz | 30.9 dB |
| ss_hot | 88.3 deg | 2.26 MHz | 32.8 dB |
| ff_cold | 89.0 deg | 2.80 MHz | 34.3 dB |

The schematic gives 89.1 deg and 2.70 MHz at tt with the same testbench (`--schematic`). At the operating point the extracted node reads the same node voltages as the schematic to the printed digit (v1p 0.9339 V at tt).

## Departures from the plan

The plan asks for every input pair interdigitated ABBA. Only pair_in is, because the unit pairs have one instance a side. ABBA for them needs two instances a side in cells/pair.spice, which the script then draws without change. Cutting the 2 um devices into 1 um fingers instead would lower each pair's gm by 2.1% at its 10 uA (ngspice, tt), against a cutoff window with 0.3% of margin at its lowest corner.

The plan asks for v1p and v1n on one metal layer from the cascode drains to the edge, and for a grounded shield under every bias line where it crosses a signal node. Neither is drawn. The signal nodes use local interconnect, metal 1 and metal 2 like every other net, and the bias lines cross them unshielded. The coupling is in the extracted netlist, under 1 fF from v1p or v1n to any bias line.

The fold sources share one pmos row, in the order of their pairs, instead of sitting in the rows of their pairs, because a pmos device in an nmos row costs an n-well with its spacing in every pair row.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| via2 outside metal 2 (KLayout via2.4_a, Magic via2.4a) at the top-plate pads of xcvp and xcvn | the well trunk was drawn to the pad centre only, short of the via below it | each trunk now spans every via it serves |
| latch-up distance (Magic LU.2) in 12 places, in a trial build on a copy with tails of 8/7.5 um | the tail strips ran 60 um without a tap | a strip longer than 20 um is cut at a source, with a body tap between the pieces |
| 18 fF on xap.x, 20 fF on xbnp.y and 43 fF on xcm.sum in an early extraction, several times their device loads | the nmos and pmos halves of each aux and cmfb amplifier were rows apart | the rows were reordered so that each amplifier sits across one nmos-pmos boundary |
| vsink and the p-well nets loaded by trunks running to the top edge (vsink 39 fF) | every pin was on the top edge | each pin goes on the edge nearer to its net |
| the common-mode loop of the extracted node never reached unity gain, with v1p and v1n at 1.56 V instead of 0.93 V, while LVS matched | devices were cut into fingers to fit the rows, and the kit's models are binned by finger width: the 8/1 tails drawn as 1 um fingers carried 22% less current, so the fold nodes and the outputs rose out of the loop's range | every instance is drawn as one finger of its own width, and a pair with one instance a side is drawn AB |

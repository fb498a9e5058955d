# node1 layout

node1, the first-node transconductor with its common-mode amplifier, is drawn by `layout/node1.py` with klayout.db. The script reads every device and size from `cells/*.spice` and writes `build/layout/node1.gds`, so the layout follows the netlists without edits. Every schematic instance is drawn as exactly one finger of its own width and length. The kit's models are binned by finger width, so a device cut into narrower fingers simulates differently from its schematic (see the failures below). Devices that a netlist repeats (tails, pair_in halves, fold sources) are drawn as repeated fingers. The script stops with a message naming the devices when a device kind, a count or a net pattern has no place in this floorplan, for example a resistor outside the input pairs, a resistor between nets that are not mirror images, or a different number of tails on the two sides of a pair.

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
| xin, xterm and xgyr pairs | a pair on one shared tail: the pair on the axis, its tails split between the halves. A pair with a tail a side: the input fingers beside the axis, the b side's tails (xtb) on the left and the a side's (xta) on the right. Dummies at the row ends |
| capacitors | xcwp and xcwn over the sinks row, xcx of each aux_p over the cmfb row, xcvp and xcvn over the fold-source row, on metal 3 and 4 |
| resistor group | the degeneration strips of xin, xterm and xgyr, in that order from the bottom, above the xgyr pair row; drawn only when the pairs have them |
| guard ring | p-tap, local interconnect and metal 1 on vss around the block |

Each aux and cmfb amplifier sits across one boundary between an nmos and a pmos row, so its high-impedance nodes stay short. A pair on one shared tail with two instances a side (pair_in) is drawn ABBA in one strip, one finger an instance, with the drains at the strip ends. With four instances a side it would be drawn AABBBBAA with tail-tied dummies. A pair with one instance a side (the unit pairs, and the aux and cmfb pairs) is drawn AB on a shared tail, because no interdigitation can centre one finger a side without cutting it.

A pair whose sides have tails of their own (taila for xa, tailb for xb) shares no diffusion between its sides, so each input finger is a strip of its own, source towards the axis. With one instance a side, xb (drain foldp) is on the left and xa on the right, mirror images of each other. With two or four instances a side, each half holds half of the b fingers beside the axis and half of the a fingers outside them, ABBA or AABBBBAA, so both sides keep a common centroid on the axis. The tails of each side lie in one strip of their half, tailb on the left and taila on the right, so the tails themselves are mirrored rather than common-centroid. Any tail size is accepted as long as both sides have the same count; a strip longer than 20 um is cut with body taps as elsewhere. The dummy at each row end has gate, source and drain on the net of the diffusion it ends (vss, or the tail when a side has an odd count of tails), so LVS drops it.

The layout keeps these rules of its own on top of the kit's:

| Rule | Value |
|---|---|
| strip length between body taps | at most 20 um, for the 15 um latch-up rule |
| deep n-well to any other n-well | 4.7 um (rule 4.5 um) |
| separate n-wells | 2.0 um between device diffusions |
| capacitor top-plate pad to capm | at least 1.5 um |
| capacitors of different rows | 1.3 um between footprints |

## Resistor group

The degeneration resistors of a pair (four strips in pair, eight in pair_in, all in parallel between taila and tailb with the body on vss) are drawn as separate res_high_po_0p35 devices, so that LVS merges them as parallel. Each strip runs horizontally, centred on the axis, with its tailb head in the left half and its taila head in the right, so every strip is its own mirror image with the two nets exchanged. The strips are stacked at a pitch of 0.83 um (0.48 um apart, the spacing of the kit's Magic generator), a group a pair.

Each strip is drawn as the kit's generator `sky130::sky130_fd_pr__res_high_po_0p35_draw` (libs.tech/magic/sky130A.tcl) draws it, on the kit's layers:

| Layer | Shape |
|---|---|
| poly (66/20) | 0.35 um wide, l + 2 x 2.08 um long |
| poly resistor marker (66/13) | over the body, exactly l long |
| licon (66/44) | one 0.19 x 2.0 um slot in each head |
| local interconnect, mcon, metal 1 | over each head; the metal 1 of all heads on one side of a group is one piece |
| npc (95/20) | over each strip, 0.095 um beyond its poly all round |
| psdm (94/20) and rpm (86/20) | one piece over each group |

Magic reads the body as the 66/13 marker less the 0.08 um contact surround at each end and adds 0.16 um back, and KLayout's deck measures the poly between the heads, so both report the schematic's l. The width selects the 0p35 device in both. Each side's heads are led on metal 1 to the trunk of their net, which the router keeps over the heads or beyond them, so no metal 1 crosses the strips. Metal-2 trunks that run on to the top edge or the guard ring cross the strips.

## Sizes drawn

The script was run on two sets of netlists: the cells as they stand in `cells/` (pairs on one shared tail), and the same cells with `cells/pair.spice` and `cells/pair_in.spice` replaced by the degenerated pairs of `build/degen/cells/`, in a copy of the checkout. Sizes are w/l in um.

| Devices | Shared tail | Tail a side, degenerated |
|---|---|---|
| pair tails (xterm, xgyr) | 2 x 8/1 | 10.4/1 a side |
| pair_in tails (xin) | 4 x 8.16/1 | 2 x 10.608/1 a side |
| input devices | 2/1 a side (pair), 2 x 2.04/1 a side (pair_in) | 2.6/1 a side (pair), 2 x 2.652/1 a side (pair_in) |
| degeneration strips | none | 4 x 0.35/16.2 (pair), 8 x 0.35/15.86 (pair_in) |
| fold sources of the pairs | 8/1 (8.16/1 in pair_in) | 10.4/1 (10.608/1 in pair_in) |
| branch sources, sinks | 8/1 | 8/1 |
| cascodes | pmos 8/0.5, nmos 4/0.5 | the same |
| MIM | four 7 x 7 um well capacitors, two 4.5 x 4.5 um on the aux_p x nodes | the same |

## Results

Each set of netlists was built with `$PYTHON_EXE layout/node1.py build/layout/node1.gds` and checked with `signoff run signoff/node1.toml --only drc,lvs,pex`, each in its own copy of the checkout. On the cells in `cells/` the script draws the same geometry as before it learned the degenerated pairs: a layer-by-layer XOR of the two GDS files in klayout.db is empty, and `$PYTHON_EXE layout/png.py` redraws `doc/node1_layout.png` unchanged. The picture shows the shared-tail pairs, with no resistor group.

| Check | Shared tail | Tail a side, degenerated |
|---|---|---|
| DRC, the kit's KLayout deck with FEOL, BEOL and off-grid rules, one thread | no violation | no violation |
| DRC, Magic's full rules | no violation | no violation |
| LVS | 89 devices and 28 ports match | 105 devices and 28 ports match |
| area (figure node1.area_um2) | 4759.5 um2, 41.84 x 113.75 um | 5633.5 um2, 41.84 x 134.64 um |
| wiring capacitance, capacitance only (figure node1.wiring_fF) | 586.5 fF | 644.6 fF |
| planted fault, merged cascode n-wells (`patch -p1 < tests/faults/merged_nwells.patch`, build, `--only lvs`) | caught by LVS: the ports wellp and welln are shorted | caught the same way |

signoff's LVS does not compare resistor bodies, so the extracted strips were read directly. Magic's values are from the netlist that netgen compares (`build/signoff/node1/cells/node1/flat.spice`). KLayout's are from the kit's LVS deck run for its extraction only (`klayout -b -r $PDK_ROOT/libs.tech/klayout/lvs/sky130.lvs -rd input=build/layout/node1.gds -rd schematic=FILE -rd target_netlist=node1.cir -rd run_mode=flat -rd thr=1`, FILE holding the cell netlists); its own comparison was not set up for this block and was not used.

| Group | Schematic | Magic | KLayout, parallel strips merged |
|---|---|---|---|
| xin (pair_in) | 8 x res_high_po_0p35, l=15.86 | 8 x res_high_po_0p35, l=15.86, 0.35 um wide | W=2.8 (8 x 0.35), L=15.86, R=1811.4 ohm |
| xterm (pair) | 4 x res_high_po_0p35, l=16.2 | 4 x res_high_po_0p35, l=16.2, 0.35 um wide | W=1.4 (4 x 0.35), L=16.2, R=3700.5 ohm |
| xgyr (pair) | 4 x res_high_po_0p35, l=16.2 | 4 x res_high_po_0p35, l=16.2, 0.35 um wide | W=1.4 (4 x 0.35), L=16.2, R=3700.5 ohm |

Wiring loads on the main nets are the sums of the wiring capacitors on each net in `build/signoff/node1/netlists/node1.spice` of the runs above.

| Net | Shared tail | Tail a side, degenerated |
|---|---|---|
| v1p, v1n | 29.1 fF, 28.3 fF | 29.9 fF, 29.0 fF |
| foldp, foldn | 27.0 fF, 28.8 fF | 28.6 fF, 28.7 fF |
| vsink_drive, vsink | 23.0 fF, 7.1 fF | 23.0 fF, 7.1 fF |
| xcm.sum, xcm.ref | 10.9 fF, 12.8 fF | 10.7 fF, 13.3 fF |
| xap.x, xbnp.y | 8.9 fF, 11.7 fF | 8.9 fF, 11.7 fF |
| xin tail (tailb, taila) | 6.8 fF | 13.7 fF, 14.9 fF |
| xterm tail (tailb, taila) | 11.9 fF | 14.6 fF, 14.6 fF |
| xgyr tail (tailb, taila) | 11.9 fF | 11.4 fF, 11.4 fF |

The two xin tails differ by 1.2 fF: both halves of their ABBA row hold fingers of both sides, so the row's metal is not a mirror image.

A trial build on a further copy, with three 4/6 tails a side in pair and four 5/4 tails a side in pair_in, also passed both DRC runs and LVS (6630 um2, 57.04 x 116.23 um, the tail rows now the widest).

The loop figures below come from an earlier run of `signoff extract signoff/node1.toml node1` and `signoff sim signoff/node1.toml cmfb --corner tt,ss,ff,ss_hot,ff_cold -j 2 --out build/layout_sim` on the shared-tail layout, which the script still draws unchanged. They were not rerun for the degenerated pairs.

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

The plan asks for both pair rows common-centroid about the axis. With a tail a side, only inputs with an even count a side keep a common centroid (pair_in's). The tails of the two sides sit in opposite halves, mirror images of each other, so a gradient across the block moves one side's tail current against the other's, as it does for the unit pairs' single input fingers.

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

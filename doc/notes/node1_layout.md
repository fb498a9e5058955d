# node1 layout

node1, the first-node transconductor with its common-mode amplifier, is drawn by `layout/node1.py` with klayout.db. The script reads every device and size from `cells/*.spice` and writes `build/layout/node1.gds`, so the layout follows the netlists without edits. Every schematic instance is drawn as exactly one finger of its own width and length. The kit's models are binned by finger width, so a device cut into narrower fingers simulates differently from its schematic (see the failures below). Devices that a netlist repeats (tails, pair_in halves, fold sources) are drawn as repeated fingers. The script stops with a message naming the devices when a device kind, a count or a net pattern has no place in this floorplan, for example a resistor outside the input pairs, a resistor between nets that are not mirror images, or a different number of tails on the two sides of a pair.

The block is mirror-symmetric about a vertical axis. The p half (foldp, v1p, sinkp and their drivers xap and xbnp) is on the left and the n half on the right. Diffusion, poly, wells and capacitors are exact mirror images, and the metal differs only where the drains of the two sides of a pair sit at different places or a half holds fingers of both sides.

Devices are drawn as rows of diffusion strips. Each gate is contacted below its strip and each source and drain above it, by a local-interconnect stub to a metal-1 track of its net in the channel beside the row. A net that leaves its channel runs on a vertical metal-2 trunk, one column a net. Trunks come in mirrored pairs, and a net common to both halves gets a trunk on each side. Metal 3 and 4 carry only the MIM capacitors. Every port is a labelled metal-2 pin on the top or bottom edge, whichever is nearer to the net, and each port of the subcircuit line is a pin of its own (the loop ports included).

## Floorplan

Rows are listed from the bottom. Side items are given from the axis outwards. A device that serves both halves and exists once stands on the axis, or faces a device of the same size across it.

| Row | Contents |
|---|---|
| deep n-well | xnp and xnn, each in its own p-well (pwellp, pwelln), then the aux_n followers in theirs (pwellp_drive, pwelln_drive). Each p-well has its own tap. The n-well ring and the strips between the p-wells are tied to vdd. |
| sinks | the sinks' 1/2 units xsp1 to xsp4 and xsn1 to xsn4, then pull-downs xpdp and xpdn |
| p-well drivers | the aux_n nmos: mirror x3 and x4, second stage x5, xi, xh, xhy |
| cascodes | xcp and xcn beside the axis, each in its own n-well with its own tap, then the aux_n input pair, its clamp xc (lvt beside the lvt pair, which saves a threshold-implant spacing), its tail and its second-stage source x6 |
| cmfb | xd on the axis, xpd facing a shorted dummy of its size on vss, the cmfb pairs and tails, then the aux_p input pair (standard threshold, beside a tap) and tail |
| loads | xm on the axis, xls facing xlr, the aux_p mirror, holds and follower source, then the aux_p follower in its own n-well |
| fold sources | xbp and xbn beside the axis, then the fold sources of xin, xterm and xgyr in that order |
| xin pair | xterm's two tails in one strip on the axis, then the xin input fingers ABBA, then xin's four tails ABBA, one strip a half |
| xterm pair | the two input fingers beside the axis, xb on the left and xa on the right |
| xgyr pair | the same for xgyr |
| xgyr tails | xgyr's two tails in one strip on the axis |
| capacitors | xcwp and xcwn over the sinks row, xcc of each aux_n over the cascodes row, xcx of each aux_p over the cmfb row, xcvp and xcvn over the fold-source row, on metal 3 and 4 |
| resistor group | the degeneration strips of xin, xterm and xgyr, in that order from the bottom, above the top row; drawn only when the pairs have them |
| guard ring | p-tap, local interconnect and metal 1 on vss around the block |

Each aux and cmfb amplifier sits across one boundary between an nmos and a pmos row, so its high-impedance nodes stay short. A pair on one shared tail with two instances a side (pair_in) is drawn ABBA in one strip, one finger an instance, with the drains at the strip ends. With four instances a side it would be drawn AABBBBAA with tail-tied dummies. A pair with one instance a side on a shared tail (the aux and cmfb pairs, and the unit pairs when they share a tail) is drawn AB, because no interdigitation can centre one finger a side without cutting it.

A pair whose sides have tails of their own (taila for xa, tailb for xb) shares no diffusion between its sides, so each input finger is a strip of its own, source towards the axis. With one instance a side, xb (drain foldp) is on the left and xa on the right, mirror images of each other. With two or four instances a side, each half holds half of the b fingers beside the axis and half of the a fingers outside them, ABBA or AABBBBAA, so both sides keep a common centroid on the axis.

The tails are placed by the same rule. Each half holds half of the tailb fingers beside the axis and half of the taila fingers outside them, in one strip joined at a shared vss source. pair_in's two tails a side are therefore drawn ABBA (xta1 xtb1 on the left, xtb2 xta2 on the right), and both tail currents have their centroid on the axis with the inputs'. A side with an odd count of tails leaves one tail of each side for a strip on the axis, tailb on the left and taila on the right of a shared source. Every tail strip has a dummy at each end, whose gate, source and drain are on the net of the diffusion it ends (vss or a tail), so every tail finger sees the same surroundings and LVS drops the dummies.

The unit pairs (xterm, xgyr) have one 8/1 tail a side, and two single fingers never share a centroid. Their tails stand in one strip on the axis, 1.34 um apart, as close as one finger a side allows. Their input fingers need the axis as well, so the tail strip goes on the axis of a row whose own inputs are common-centroid anyway, or into a row of its own above its pair: xterm's tails are in the centre of the xin row, and xgyr's have the row above the xgyr pair. The xin fingers then sit further out, which a linear gradient does not see because they stay ABBA. Any tail size is accepted as long as both sides have the same count. A strip of the halves longer than 20 um is cut with body taps as elsewhere, and a strip on the axis longer than 20 um stops the script.

Gate centres of the input pairs and their tails, as placed by the script (positive to the right of the axis):

| Devices | tailb side | taila side |
|---|---|---|
| xin inputs (xb1 xb2, xa1 xa2) | -4.19, +4.19 um | -6.37, +6.37 um |
| xin tails (xtb1 xtb2, xta1 xta2) | -10.73, +10.73 um | -12.07, +12.07 um |
| xterm and xgyr inputs (xb, xa) | -1.09 um | +1.09 um |
| xterm and xgyr tails (xtb, xta) | -0.67 um | +0.67 um |

The layout keeps these rules of its own on top of the kit's:

| Rule | Value |
|---|---|
| strip length between body taps | at most 20 um, for the 15 um latch-up rule |
| deep n-well to any other n-well | 4.7 um (rule 4.5 um) |
| separate n-wells | 2.0 um between device diffusions |
| capacitor top-plate pad to capm | at least 1.5 um |
| capacitors of different rows | 1.3 um between footprints |

## Resistor group

The degeneration resistors of a pair (all in parallel between taila and tailb with the body on vss) are drawn as separate res_high_po_0p35 devices, so that LVS merges them as parallel. Each strip runs horizontally, centred on the axis, with its tailb head in the left half and its taila head in the right, so every strip is its own mirror image with the two nets exchanged. The strips are stacked at a pitch of 0.83 um (0.48 um apart, the spacing of the kit's Magic generator), a group a pair.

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

Sizes are w/l in um, as the cells in `cells/` stand.

| Devices | Size |
|---|---|
| input devices | 2/1 a side (pair), 2 x 4.08/1 a side (pair_in) |
| tails | 10/1 a side (pair), 2 x 10.2/1 a side (pair_in) |
| degeneration strips | 1 x 0.35/5.5 (pair), 1 x 0.35/4.6 (pair_in) |
| fold sources of the pairs | 10.2/1 (2 x 10.35/1 a side in pair_in) |
| branch sources | 8/1 |
| sinks | four 1/2 units each |
| power-down devices in the sink row | output and fold pull-downs and the sink-to-p-well switches, 0.42/0.15 each |
| cascodes | pmos 8/0.5, nmos 4/0.5 |
| aux_p inputs | nfet_01v8 1/2 |
| MIM | four 7 x 7 um well capacitors, two 2.8 x 2.8 um on the aux_p x nodes, two 4.5 x 4.5 um Miller capacitors in aux_n |

## Results

The block was built with `make layout` and checked with `signoff run signoff/node1.toml`, which ends `SIGNOFF PASS node1: 6 passed; not applicable: lef, rebuilt, goals`.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck with FEOL, BEOL and off-grid rules, one thread | no violation |
| DRC, Magic's full rules | no violation |
| LVS | 111 devices and 28 ports match as signoff counts them |
| area (figure node1.area_um2) | 6187.7 um2, 51.86 x 119.31 um |
| wiring capacitance, capacitance only (figure node1.wiring_fF) | 702.4 fF |
| planted fault, merged cascode n-wells (tests/faults/merged_nwells.patch) | caught by LVS: the ports wellp and welln are shorted |

`make picture` redraws `doc/node1_layout.png` from this build. It shows the rows of the floorplan above, with the resistor group at the top.

The script still draws pairs on one shared tail as before. With `cells/pair.spice` and `cells/pair_in.spice` of the shared-tail revision in a copy of the checkout, a layer-by-layer XOR in klayout.db of its output against that of the script before the tails were made common-centroid is empty. A trial build on a further copy, with three 4/6 tails a side in pair and four 5/4 tails a side in pair_in, also passed both DRC runs and LVS (8864 um2, 76.96 x 115.17 um). xterm's odd tail strip then widens the xin row.

signoff's LVS does not compare resistor bodies, so the extracted strips were read directly. Magic's values are from the netlist that netgen compares (`build/signoff/node1/cells/node1/flat.spice`). KLayout's are from the kit's LVS deck run for its extraction only (`klayout -b -r $PDK_ROOT/libs.tech/klayout/lvs/sky130.lvs -rd input=build/layout/node1.gds -rd schematic=FILE -rd target_netlist=node1.cir -rd run_mode=flat -rd thr=1`, FILE holding the cell netlists). Its own comparison was not set up for this block and was not used.

| Group | Schematic | Magic | KLayout, parallel strips merged |
|---|---|---|---|
| xin (pair_in) | 2 x res_high_po_0p35, l=5.38 | 2 x res_high_po_0p35, l=5.38 | L=5.38, R=2457.9 ohm |
| xterm (pair) | 1 x res_high_po_0p35, l=5.5 | 1 x res_high_po_0p35, l=5.5 | L=5.5, R=5025.4 ohm |
| xgyr (pair) | 1 x res_high_po_0p35, l=5.5 | 1 x res_high_po_0p35, l=5.5 | L=5.5, R=5025.4 ohm |

Wiring loads on the main nets are the sums of the wiring capacitors on each net in `build/signoff/node1/netlists/node1.spice` of the same run.

| Net | Wiring load |
|---|---|
| v1p, v1n | 26.0 fF, 25.9 fF |
| foldp, foldn | 32.0 fF, 32.6 fF |
| vsink_drive, vsink | 21.6 fF, 16.7 fF |
| xcm.sum, xcm.ref | 14.7 fF, 14.8 fF |
| xap.x, xbnp.y, xbnp.d2 | 12.0 fF, 19.7 fF, 11.1 fF |
| xin tails (tailb, taila) | 23.4 fF, 24.3 fF |
| xterm tails (tailb, taila) | 12.8 fF, 12.8 fF |
| xgyr tails (tailb, taila) | 8.5 fF, 8.5 fF |

The xin tails and the sink drive carry the most wiring after the node and fold nets, the tails because each of their nets has fingers in both halves of the widest pair row. xbnp.y, the output of aux_n's second stage, comes next, because it reaches the follower in the deep n-well row, the second stage in the sinks row, the clamp and the source in the cascodes row, and the Miller capacitor. The xin tails differ by 0.9 fF, since that row holds fingers of both sides in each half and its metal is not a mirror image.

The common-mode loop row holds on the extracted node1 in the same run, with node 2's pair in the testbench as a schematic.

| Corner | Phase margin | Unity gain | Gain margin |
|---|---|---|---|
| tt | 80.4 deg | 3.48 MHz | 24.8 dB |
| ss | 83.0 deg | 2.55 MHz | 26.0 dB |
| ff | 78.2 deg | 4.57 MHz | 23.7 dB |
| ss_hot | 83.3 deg | 2.53 MHz | 27.8 dB |
| ff_cold | 78.9 deg | 4.21 MHz | 22.8 dB |

The schematic gives 83.2 deg and 3.56 MHz at tt with the same testbench (`signoff sim signoff/node1.toml cmfb --corner tt --samples 0 --schematic`). The margins are about 10 degrees below those of the former CMFB at a third of a tail unit.

With node1 extracted, `signoff sim signoff/lpf3.toml offset --corner tt,ss,ff,ss_hot,ff_cold --samples 0 -j 3 --out build/layout_a` gives an output offset below 1e-5 mV at every corner, the same as with the mirrored tails. Neither the extraction nor the kit's mismatch model carries a gradient, so the tail arrangement shows in the gate positions above and not in a simulated figure. The filter rows of the same five corners (`ac thd offset power wakeup` in that command) moved by at most 0.04% in the -3 dB frequency.

## Departures from the plan

The plan asks for every input pair interdigitated ABBA. Only pair_in is, because the unit pairs have one instance a side. ABBA for them needs two instances a side in cells/pair.spice, which the script then draws without change. Cutting the 2 um devices into 1 um fingers instead would lower each pair's gm by 2.1% at its 10 uA (ngspice, tt), against a cutoff window with 1.4% of margin at its lowest corner (3.04 MHz at ss_hot).

The plan asks for both pair rows common-centroid about the axis. pair_in's inputs and tails are. The unit pairs have one input finger and one tail finger a side, which no arrangement can centre, so their inputs stand beside the axis and their tails on it, 2.18 um and 1.34 um apart. Two 4/1 tail fingers a side instead of one 8/1 would allow ABBA, but the kit's models are binned by finger width, and a 4 um finger carries less current than half of an 8/1 unit of the vbn diode at the same gate voltage (4% less at tt, 10% at ss, 7% at ff_cold, ngspice operating point at 0.3 V drain). With that change in `cells/pair.spice`, on a copy of the checkout with node1 extracted, `signoff sim signoff/lpf3.toml ac thd offset power wakeup --corner tt,ss,ff,ss_hot,ff_cold --samples 0 -j 3` gave a -3 dB frequency of 2.83 MHz at ss against the row's 3 MHz, so the unit pairs keep one tail a side.

The plan asks for v1p and v1n on one metal layer from the cascode drains to the edge, and for a grounded shield under every bias line where it crosses a signal node. Neither is drawn. The signal nodes use local interconnect, metal 1 and metal 2 like every other net, and the bias lines cross them unshielded. The coupling is in the extracted netlist, under 1 fF from v1p or v1n to any bias line.

The fold sources share one pmos row, in the order of their pairs, instead of sitting in the rows of their pairs, because a pmos device in an nmos row costs an n-well with its spacing in every pair row.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| via2 outside metal 2 (KLayout via2.4_a, Magic via2.4a) at the top-plate pads of xcvp and xcvn | the well trunk was drawn to the pad centre only, short of the via below it | each trunk now spans every via it serves |
| latch-up distance (Magic LU.2) in 12 places, in a trial build on a copy with tails of 8/7.5 um | the tail strips ran 60 um without a tap | a strip longer than 20 um is cut at a source, with a body tap between the pieces |
| 18 fF on xap.x, 20 fF on xbnp.y and 43 fF on xcm.sum in an early extraction, several times their device loads | the nmos and pmos halves of each aux and cmfb amplifier were rows apart | the rows were reordered so that each amplifier sits across one nmos-pmos boundary |
| vsink and the p-well nets loaded by trunks running to the top edge (vsink 39 fF) | every pin was on the top edge | each pin goes on the edge nearer to its net |
| with the unit pairs' tails split into two 4/1 fingers a side for ABBA, the -3 dB frequency at ss fell from 3.08 to 2.83 MHz | a 4 um finger falls in another width bin of the kit's models than the 8/1 units of the vbn diode and carries 4% (tt) to 10% (ss) less current, which lowers the gm of every unit pair | the unit pairs keep one 8/1 tail a side, drawn on the axis |
| the common-mode loop of the extracted node never reached unity gain, with v1p and v1n at 1.56 V instead of 0.93 V, while LVS matched | devices were cut into fingers to fit the rows, and the kit's models are binned by finger width: the 8/1 tails drawn as 1 um fingers carried 22% less current, so the fold nodes and the outputs rose out of the loop's range | every instance is drawn as one finger of its own width, and a pair with one instance a side is drawn AB |

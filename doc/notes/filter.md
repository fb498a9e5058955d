# Design failures of the filter core

Each entry names the failure, its cause and the fix. Figures come from `signoff sim signoff/lpf3.toml BENCH --corner C` runs of the schematic on the cells as they stood at the time.

## Deep n-well diodes broke the operating point

The operating point of `bias_cascode` returned NaN on every node once the kit's `sky130_fd_pr__model__parasitic__diode_pw2dn` was placed on the replica p-well. In the combined models that diode (and `diode_ps2dn`) carries `rs = 900e-12`, which the kit's 1e-6 scale turns into a few picohms, so ngspice fails to converge or puts about 1 uA of false current on the anode in transient (seen in the buffer too). The p-well to deep n-well junctions are now capacitor estimates from the kit's own junction parameters (0.38 fF/um2 and 0.37 fF/um at zero bias, derated to the operating reverse bias). Junction leakage is left out, which the plan puts below 0.01 uA at 85 C.

## Replica cascode with two current sources

The first NMOS replica was fed from above by a core unit current and sunk below by a mirrored unit, so its drain had no defined voltage and ran into the rail in the operating point (9.6 V against an ideal source). The replica now has a diode-connected PMOS load above it, and only the sink sets its current.

## Body drivers that returned current to the cascode source

The first body drivers kept the bias reverse by feeding each well through about 80 kohm to its cascode source. The well then has to move by i/gmb to pass the signal current, and that resistor sent about 28% of it around the cascode, so the node transconductance fell below the drivers' bandwidth. The -3 dB frequency read 2.26 MHz at tt against 3.33 MHz with the wells tied to the sources. The drivers now drive the wells directly, and at the frequencies of the passband the wells move only by the capacitor current over gmb (about 10 mV at 500 kHz).

## Body drivers saturated at wake-up

With plain drivers the body_bias bench read 747 mV of forward bias at tt, 73 ns after pd was released. The core's start-up kick pulled every bias line far past its final value, the PMOS cascode gate line dropped to 0.1 V, the fold nodes overshot, and the drivers, already handed their wells by the ready flag, drove them to their limits. Four changes closed it (86 mV at tt, 112 mV at ss, 52 mV at ff):

- each driver reaches its well through a follower whose range ends one input threshold from the cascode's own source, which bounds the forward bias near 0.2 V in steady state;
- the bias lines stay clamped off until the core reports ready, so the kick never reaches the filter;
- the wells are handed to the drivers by a release timer, MIM charged from the source line (0.2 pF then, 0.13 pF now, see the entry on the preset below), 0.40 us (ff) to 0.75 us (ss) after ready in the wake-up case of the bodybias testbench (a MOS capacitor there was too small below threshold and released in 40 ns at ff); the timer restarts whenever ready falls, so the short ready pulses of a slow supply ramp do not release the wells;
- the followers draw their supply from the release signal, so they cannot move a well before the release even while a supply ramp leaves the hold gates undefined.

## Supply ramp lifted the p-wells

During a 1 us supply ramp the deep n-well capacitance lifted each p-well to about two thirds of vdd before any hold transistor conducted, 0.59 V of forward bias on the cascode drains at ss. Each p-well now has 0.1 pF of MIM to vss and each cascode n-well 0.1 pF to vdd, which outweighs that coupling.

## Cutoff below the window

With 32 um MIM units the -3 dB frequency at tt was 3.56 MHz, because gate, junction and wire capacitance add about 6% to each node. The units were then cut to 31 x 31 um (1.94 pF), which gave 3.79 MHz at tt. After the pairs were degenerated and the bias core was rebuilt from five unit cores, the units were set again. They are now 39.32 x 39.32 um, which puts the cutoffs at ss_hot and ff_cold at equal ratios below and above the centre of the window and gives 3.837 MHz at tt (sign-off run of `.ci/run`). With the pairs at 1.25 tail units, the sinks at 4/2 and the halved bias lines, the same centring gave 39.455 x 39.455 um, 3.022 MHz at ss_hot, 3.829 MHz at tt and 4.961 MHz at ff_cold (`signoff sim signoff/lpf3.toml ac --corner tt,ss,ff,ss_hot,ff_cold --samples 0`, node1 extracted). With more drain room and a faster loop in the pmos body drivers (the notes on loop stability) the same centring gives 39.375 x 39.375 um, 3.033 MHz at ss_hot, 3.835 MHz at tt and 4.951 MHz at ff_cold (the same command with `--schematic`).

## Wake-up overshoot at ss

At ss the wake-up waveform rose to 1.65 times its final value (0.167 V against 0.101 V) between 1.0 and 1.5 us and settled at 1.87 us. The sequence caused it. In power-down every node is pulled to vss, while pair_in sees the input at its 0.9 V common mode. Once the bias is ready, pair_in drives node 1 at once, but the termination and gyrator pairs, whose inputs are the nodes themselves, stay off until the node common modes have risen, which takes about 0.4 us at ss. Node 1 integrates the input with no feedback in that time, and the node differentials reached 529 mV (node 1) and 493 mV (node 2) before the ladder rang down (design run of the wake-up testbench with the node voltages saved, `signoff sim` at ss). A transmission gate across each node's outputs (nfet_01v8 and pfet_01v8, 0.42/0.15 um) now holds the differential at zero until the wells are released. The filter then starts from a zero state with its common modes already up. The same run then read a peak of 1.26 times the final value at ss and a wake-up of 1.37 us at ss, 0.82 us at tt and 0.69 us at ff (`signoff sim signoff/lpf3.toml wakeup --corner ss` and the same at tt and ff). The preset from the input (below) has since replaced these gates.

## Third harmonic at ss

THD at ss (1.62 V, -40 C) was -43.9 dB, nearly all third harmonic. The harmonics node by node, from a design run of the thd testbench with the node voltages saved (`signoff sim` at ss), were:

| Node | Third harmonic at ss | at tt |
|---|---|---|
| node 1 | -54.8 dB | -69.6 dB |
| node 2 | -47.2 dB | -58.1 dB |
| node 3 | -43.9 dB | -53.9 dB |
| buffer output | -43.9 dB | -53.9 dB |

The buffer adds nothing, and the output common mode of 0.255 V at ss is not the cause. A single undegenerated unit pair, swept in DC at the running bias, gives -45.5 dB for a 50 mV differential amplitude at ss and -53.0 dB at tt. The constant-gm bias holds gm while the current falls at -40 C, so gm/I rises from about 9 to 13.7 per volt and the pair moves toward weak inversion.

Each side of every input pair now has its own tail, and a res_high_po strip of the bias resistor's own size (0.35 by 3.55 um, two of 3.46 um in pair_in) joins the two tails. No DC current flows in it, so the tails keep their headroom, and it shares the bias resistor's poly CD and head share, so the degenerated transconductance still follows 1/R over the corners. The transconductance of a pair falls by about a quarter, and the ladder MIM was set again for it (see the cutoff failure above). A longer strip at 1.41 um width spread the cutoff over the corners by 1.2% more, and four long 0.35 um strips by 0.8% more, because their heads, which carry no temperature coefficient, were a smaller share. The thd row now reads -49.6 dB at ss (run of the whole bench set at the five corners with node1 extracted). The price is input-referred noise: the noise row (a stretch row) rose to 268 uVrms at ss_hot against 250 uVrms.

## Second harmonic on a DC level

With the pilot tone (100 mVpp differential) on a 100 mV differential level, the THD was -27.2 dB at ss, -35.3 dB at ff_cold, -39.6 dB at tt, -41.2 dB at ss_hot and -49.0 dB at ff, nearly all second harmonic. The pairs' cubic term, mixed by the level, gives it. Every node carries the level and the tone, about 150 mV peak, and at ss that asks 5.1 uA of each side of a unit pair whose tail is 6.2 uA. The constant-gm bias holds gm over the corners while the current falls with the mobility and the resistor, so the linear range I/Gm is least at -40 C with resistors high. The cold corners are the worst, and ss_hot, at the same Gm, is 12 dB better than ss.

The pair_transfer testbench (`signoff sim crossings/lpf3.toml pair_transfer --corner tt,ss,ff,ss_hot,ff_cold --samples 0 --schematic`) ramps one pair at the running bias about the node common mode and computes the harmonics of the tone on the level from its transfer curve. A single unit pair gives nearly the whole filter's figure at ss (-27.3 dB). Its variants are the attempts below.

| Variant | Gm at ss | Second harmonic at ss | at ff_cold | at tt |
|---|---|---|---|---|
| former unit pair, 8/1 tails, 3.55 um strip | 68.3 uS | -27.3 dB | -29.9 dB | -35.6 dB |
| input common mode 0.1 V higher | 69.9 uS | -27.4 dB | -30.1 dB | -35.7 dB |
| tails of twice the width on their own line | 67.9 uS | -27.1 dB | -29.8 dB | -35.5 dB |
| pair 16/1 with a 12 um strip, same current | 68.8 uS | -28.9 dB | -31.1 dB | -36.2 dB |
| tails 10/1 (1.25 units), 5.5 um strip, as drawn now | 69.8 uS | -32.7 dB | -35.3 dB | -41.2 dB |
| tails 12/1 (1.5 units), 7 um strip | 70.4 uS | -37.1 dB | -39.8 dB | -45.6 dB |
| tails 16/1 (2 units), 10 um strip | 69.5 uS | -43.6 dB | -46.3 dB | -52.1 dB |

The first two attempts show that the tails' headroom is not the limit. At ss the tails sit at 0.154 V, and neither 0.1 V more of common mode nor tails of half the saturation voltage move the harmonic. The third, a pair eight times as wide and nearer weak inversion with a strip long enough to hold Gm, gains only 1.6 dB, because at ss the signal takes 82% of the tail current and no degeneration extends a class A pair beyond its tail. Only the current per unit of Gm helps, about 5.4 dB for a quarter more and 16 dB for twice the current.

The pairs now run 1.25 tail units a side (tails and fold sources 10/1, 10.2/1 in pair_in) with a 5.5 um strip (two of 5.38 um in pair_in), which holds Gm within 2% at every corner. In the filter that gives -33.5 dB at ss, -41.8 dB at ff_cold, -45.6 dB at tt, -47.1 dB at ss_hot and -54.8 dB at ff (`signoff sim signoff/lpf3.toml thd_level ac noise power --corner tt,ss,ff,ss_hot,ff_cold --samples 0 --schematic`, with the sinks below). The supply power at tt rose from 1.162 to 1.229 mW. Raising the current only in nodes 2 and 3 gave -31.7 dB at ss (`signoff sim signoff/lpf3.toml thd_level --corner ss --samples 0 --schematic` on a copy), so node 1 counts as much. In the filter, 1.5 tail units (12/1 tails and sources, a 7 um strip) gave -38.4 dB at ss, but 1.297 mW at tt, 256 uVrms of noise at ss_hot and a ratio of 1.654 between the ff_cold and ss_hot cutoffs against the window's 1.667 (the same command at ss, tt, ss_hot and ff_cold). Reaching -40 dB at ss needs about 1.6 tail units, which neither the supply budget, the noise row nor the cutoff window holds. The row stays open at ss.

The larger current also widens the cutoff spread, because a pair with a smaller share of its own 1/gm follows the bias resistor's tracking less closely. The ratio of the ff_cold to the ss_hot cutoff rose from 1.62 to 1.64 of the window's 1.67. The heads' share of the strip is not the cause: three 3.55 um strips in place of one 5.5 um strip gave the same transconductance ratio over the corners in the pair_transfer testbench. The wider pairs also raise the Q of the response at ss. The shape testbench at ss reads 0.132 dB of passband peaking and a group delay peak 16.6% above the ideal's with them, against 0.093 dB and 13.7% with the former pairs on otherwise equal cells (`signoff sim characterise/output.toml shape --corner ss --samples 0 --schematic` on copies of the checkout). The buffer and aux_n of the same revision made no difference there. The model's fitted fold poles at ss fell from 73 to 52 MHz at node 1 and from 129 to 102 MHz at node 2 (`make records`), which points at the fold nodes, but the cause was not traced further.

## Fold sinks and the noise

The shares of the input-referred noise from 1 kHz to 4 MHz at ss_hot, read from the per-device spectra of the noise testbench, were 48% for the fold-stage sinks, 17% for the pairs' fold sources, 20% for the pair devices and 7% for the branch sources. The sinks carry the 10 uA branch current at 8/1, so their gm was high for their current. They are now 4/2 with the CMFB diode (1.33/2) and the bias_cascode replica sink and its diode at the same length. The CMFB mirror ratio stays three. This cut the noise at ss_hot from 268 to 236 uVrms with the former pairs and to 246 uVrms with the present ones (runs above). The common-mode loops keep more than 85 degrees of phase margin at every corner (`signoff sim signoff/lpf3.toml thd wakeup powerdown bodybias function offset startup cmfb auxloop --corner tt,ss,ff,ss_hot,ff_cold --samples 0 --schematic`, where every other locked row held too). At the operating point with a 100 mV differential input, the sink drains sit 0.17 V above the saturation voltage at ss (0.285 against 0.117 V) and at least 0.16 V above it at the other corners.

## Wake-up set by a full step of the filter

The wake-up testbench now runs three cases: pd released, pd pulsed high for 50 ns mid-wake, and en raised 0.2 us after pd falls. On the design with the 0.2 pF release timer they read 1.105, 1.139 and 1.106 us at ss and 1.119, 1.207 and 1.119 us at ss_hot, against the 1 us stretch row (`signoff sim signoff/lpf3.toml wakeup --corner tt,ss,ss_hot --samples 0`). The nodes started from vss, node 2's common-mode amplifier sat at its low end until about 1.0 us at ss while its 6.2 pF charged, and the release of the wells came 0.84 us after pd. A shorter timer alone made ss worse. With 0.1 pF the release came 0.49 us after pd, before node 2 had charged, and the output overshot to 143 mV and settled at 1.19 us.

The ladder nodes are now preset from the input between run and the release (cells/preset.spice, a transmission gate from inp or inn to each node). At DC every node carries the input's differential level within a few mV and its common mode within about 50 mV, so the filter leaves the hold near its final state. The output can then sit in its band before the filter runs, so the wake-up figure now lasts at least until ready and release rise for good. During the hold the inputs see the ladder capacitors, about 13 pF a side.

The first preset closed on release_b alone, so in power-down it joined each input to its nodes' pull-downs, a DC path from the input source to vss. It now closes only while run is high and release low. The gates that held each node differential at zero until the release then fought the preset and let only about a third of the input's differential through, so they were removed (node1 redrawn without them, 6178.9 um2). The worst of the three cases fell from 0.95 us at ss_hot to 0.71 us, and the largest is now 0.79 us at ss with the pd pulse (`signoff sim signoff/lpf3.toml wakeup --corner tt,ss,ff,ss_hot,ff_cold --samples 0`, node1 extracted). During the hold the transconductors already run and push the nodes against the switches' resistance, so at tt the output rises to 128 mV before the release brings it back (123 mV before node 1's input pair was widened) (doc/wakeup.png, `make plots`); the wake-up figure counts until it stays in its band.

## Early release in a supply ramp

With the preset and a 6 um timer MIM the wake-up fell to 0.47 to 0.74 us at the five corners, but the body bias testbench read 498 mV of forward bias at ff on node 1's pmos wells. In its 1 us supply ramp the timer charged fast while vbp sat below its final value, the release came 0.1 us before the ramp ended, and the body drivers pulled the wells toward vrefp, which still lagged the supply by 0.3 V. An 8 um MIM (0.13 pF) releases after the ramp at every corner, with at most 221 mV at ff_cold and 0.95 us of wake-up at ss_hot (`signoff sim signoff/lpf3.toml bodybias wakeup --corner ff,tt,ss,ss_hot,ff_cold --samples 0` for 7, 8 and 9 um). The ramp case still depends on the timer outlasting the ramp, as it did before.

## Power-down entered from a running filter

The body bias testbench woke the filter only from the DC power-down state, where the operating point leaves the undriven nodes at a benign level. With pd raised on the settled filter (50 ns and 5 us high) and with the wake-up testbench's mid-wake pd pulse added as cases, with steps of at most 0.25 ns, it read 330 mV at tt, 409 mV at ff and 374 mV at ff_cold (`signoff sim signoff/lpf3.toml bodybias --corner tt,ff,ff_cold --samples 0`). Two causes, seen in a probe of node 2 through the pd edge (`signoff sim build/x23/explore.toml pdcyc --corner ff,ff_cold --samples 0 --schematic`, a copy of the testbench that saves the nodes):

- ready falls within 0.5 ns of run_b rising, and the clamp of vcn pulls the nmos cascode gates to vss in about 1 ns. Each undriven sink node followed the gate down within a nanosecond (0.50 to 0.02 V at ff) while its p-well, with 0.1 pF on it, kept its running 0.37 V until the hold closed 2 ns later. The sink nodes then stayed up to 0.2 V under vss through the power-down at ff_cold.
- vbp and vcp rise to vdd within 10 to 20 ns and couple the undriven fold nodes up through the gates of the fold sources and cascodes, to 0.3 to 0.37 V above their n-wells on vdd. At -40 C the junctions leak too little to bring them back.

Each fold stage now pulls its fold nodes to vss while run_b is high, and joins each sink node to its cascode's p-well through an nfet on run_b, so the two fall together and the well's hold takes both to vss. The three pd cases then read at most 69 mV (ff) and the row's worst stays the supply ramp's 154 mV at ff; the wake-up, the power-down current (0.087 uA at ff) and every other row were as before (`signoff run signoff/lpf3.toml --release`, node1 redrawn and extracted). With node 1's later input pair and CMFB loads the release run reads at most 63 mV in the pd cases and 127 mV in all (ff). In that run the smallest CMFB share over mismatch at ff_cold reads 0.206 against 0.237 before. The share testbench at ff_cold over the same 30 seeds gives 0.237 on the former cells, 0.241 with the four devices per node added to nodes 2 and 3 with their terminals all on vss, the same 0.241 with either the fold pull-downs or the sink switches connected, and 0.193 on the former and 0.213 on the present schematic of node 1; the draw of node 1's extracted devices moved with the new devices, and the figure moves with it.

## Series resistors and the 12 MHz rejection

A 600 ohm res_high_po strip in series with each ladder unit cancelled the fold-pole lag and brought peaking to 0 and the group delay peak within 3% of the ideal at every corner, but the rejection_mismatch row fell to 21.73 dB at ff_cold (`signoff run signoff/lpf3.toml`). The excess Q had steepened the response above the cutoff. The strip is now 4 um (about 300 ohm), which keeps 22.3 dB over mismatch, and the shape rows stay open (the attempts Butterworth shape 1 to 3).

## Model read the resistor as conductance

The model fits each node's admittance at 4 MHz, so the resistor's loss (w^2 Rs C^2) came out as output conductance, and the model's cutoff missed the transistors' by 5.8% at tt (limit 5%). The node testbenches now save the plate voltages, the model takes the plate's lag tau = Rs C from them, and the capacitor sits behind it in the model. With all of a node's capacitance behind its resistor, node 2's conductance fits slightly negative (about -0.3 uS against its 0.006 uS at 10 kHz), because about 0.2 pF of its capacitance sits at the node itself. The fit therefore refuses a conductance only below minus a tenth of the resistor's loss.


# CMFB share over mismatch, attempt 1: the amplifier centred

## Change

The landed CMFB carried 0.73 of its tails on the sum side at rest at ff_cold, 0.61 at tt and 0.51 at ss (node 1), because its 0.67/2 sink diode sat in a narrow-width bin of the kit and node 1's fold sources delivered up to 5.5% more than their tails. The sink diode became one 1/2 unit of the sinks (each sink four 1/2 units), the mirror and the loads standard pfet 2/2 units, the tails lvt 2.9/2, and the fold sources a copy of a one-unit source line at the pair tails' drain voltage (10.2/1, 10.35/1 in pair_in).

## Result

Node 1's share at rest moved to 0.47 to 0.59 over the five locked corners. Over 30 fixed seeds at ff_cold its sigma was 0.111 on the schematic, so the mean less 3 sigma of the smallest share fell below 0.25. At ff_cold the logarithm of the share had a sigma of 0.23, of which the mirror gave 0.031, the sink ratio 0.034 and the amplifier's tails 0.039; the logarithm of the sink current that node 1 asks for had 0.225 and followed the share with a correlation of 0.96. The spread is the node's demand, not the amplifier.

## Run

`signoff sim signoff/lpf3.toml share --corner ff,ff_cold --samples 30 --schematic -j 4`

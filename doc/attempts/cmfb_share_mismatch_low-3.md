# CMFB share over mismatch, attempt 3: a two-unit source line

## Change

The source line became two whole 8/1 units in parallel under two 2/1.25 replica pair devices whose gates sit on the common-mode reference, so the replica tail rests where the pair tails do, and the pmos replica that had set the fold nodes' reference was merged into the same branch, so the line costs no more current.

## Result

Node 1's share at rest is 0.525 at tt, 0.469 at ss, 0.585 at ff, 0.552 at ss_hot and 0.487 at ff_cold, and moving one input device by 4.5 of its threshold sigmas keeps every share within 0.479 to 0.529 at ff_cold. Over 30 fixed seeds node 1's sigma is 0.067 at ff and 0.096 at ff_cold (range 0.252 to 0.606), nodes 2 and 3 at most 0.066. The low end of the 3 sigma band misses 0.25 at ff_cold. The release run of the final design, `signoff run signoff/lpf3.toml --release` with node1 extracted, gives node 1 a sigma of 0.084 at ff_cold and the smallest share of the three nodes a band that ends at 0.219 (mean 0.445, sigma 0.075).

A sigma near 0.075 needs node 1's tails and fold sources at about twice their area, or twice node 1's branch current. They run in weak inversion at -40 C (gm/I near 35 per volt), where a 1.7 mV threshold error of one 10/1 tail moves its current by about 6%. Twice the area puts more drain capacitance on the fold nodes, whose pole sits lowest in node 1 (58 MHz at ss, 18 times the cutoff against the plan's 40), and twice the branch adds supply current at tt, where the supply power at nominal plus 3 sigma of 30 samples already stands within about 1% of the specification's 1.2 mW (Characteristics, Supply power over mismatch). Neither was taken.

## Run

`signoff sim signoff/lpf3.toml share --corner ff,ff_cold --samples 30 --schematic -j 4`

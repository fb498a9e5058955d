* node 2: the gyrator capacitor node, fed by node 1 and node 3
.subckt node2 vdd vss v1p v1n v3p v3n v2p v2n vbp vbn vcp vcn vrefp vrefn vcm release release_b run_b
xfwd vdd vss v1p v1n foldp foldn vbp vbn pair
* inputs crossed for -G, the other half of the gyrator
xback vdd vss v3n v3p foldp foldn vbp vbn pair

xfold vdd vss foldp foldn v2p v2n vbp vbn vcp vcn vrefp vrefn vsink release release_b run_b fold_stage
xcm vdd vss v2p v2n vcm vsink vbn run_b cmfb
.ends node2

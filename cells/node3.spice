* node 3: fed by node 2 and terminated
.subckt node3 vdd vss v2p v2n v3p v3n vbp vbn vcp vcn vrefp vrefn vcm release release_b run_b
xfwd vdd vss v2p v2n foldp foldn vbp vbn pair
* termination, inputs crossed for -G
xterm vdd vss v3n v3p foldp foldn vbp vbn pair

xfold vdd vss foldp foldn v3p v3n vbp vbn vcp vcn vrefp vrefn vsink release release_b run_b fold_stage
xcm vdd vss v3p v3n vcm vsink vbn run_b cmfb
.ends node3

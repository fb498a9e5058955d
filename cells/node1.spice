* node 1: scaled input, termination and the gyrator feedback from node 2
.subckt node1 vdd vss inp inn v2p v2n v1p v1n vbp vbn vcp vcn vrefp vrefn vcm release release_b run_b
xin vdd vss inp inn foldp foldn vbp vbn pair_in
* termination, inputs crossed for -G
xterm vdd vss v1n v1p foldp foldn vbp vbn pair
* gyrator feedback, inputs crossed for -G
xgyr vdd vss v2n v2p foldp foldn vbp vbn pair

xfold vdd vss foldp foldn v1p v1n vbp vbn vcp vcn vrefp vrefn vsink release release_b run_b fold_stage
xcm vdd vss v1p v1n vcm vsink vbn run_b cmfb
.ends node1

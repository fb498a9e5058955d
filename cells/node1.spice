* node 1: scaled input, termination and the gyrator feedback from node 2
.subckt node1 vdd vss inp inn v2p v2n v1p v1n vbp vbn vcp vcn vrefp vrefn vcm release release_b run_b vsink_drive vsink wellp_drive wellp welln_drive welln pwellp_drive pwellp pwelln_drive pwelln
xin vdd vss inp inn foldp foldn vbp vbn pair_in
* termination, inputs crossed for -G
xterm vdd vss v1n v1p foldp foldn vbp vbn pair
* gyrator feedback, inputs crossed for -G
xgyr vdd vss v2n v2p foldp foldn vbp vbn pair

xfold vdd vss foldp foldn v1p v1n vbp vcp vcn vsink sinkp sinkn wellp welln pwellp pwelln run_b fold_stage
xcm vdd vss v1p v1n vcm vsink_drive vbn run_b cmfb

* Each loop leaves the cell at a drive port and returns at the port it drives, joined
* in the parent, so a testbench can break it without a source inside the cell.
* body drivers of the four cascodes
xap vdd vss foldp vrefp wellp_drive vbn vbp release release_b aux_p
xan vdd vss foldn vrefp welln_drive vbn vbp release release_b aux_p
xbnp vdd vss sinkp vrefn pwellp_drive vbn vbp release release_b aux_n
xbnn vdd vss sinkn vrefn pwelln_drive vbn vbp release release_b aux_n
.ends node1

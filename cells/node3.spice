* node 3: fed by node 2 and terminated
.subckt node3 vdd vss v2p v2n v3p v3n vbp vbn vcp vcn vrefp vrefn vcm release release_b run_b vsink_drive vsink wellp_drive wellp welln_drive welln pwellp_drive pwellp pwelln_drive pwelln
xfwd vdd vss v2p v2n foldp foldn vbp vbn pair
* termination, inputs crossed for -G
xterm vdd vss v3n v3p foldp foldn vbp vbn pair

xfold vdd vss foldp foldn v3p v3n vbp vcp vcn vsink sinkp sinkn wellp welln pwellp pwelln run_b fold_stage
xcm vdd vss v3p v3n vcm vsink_drive vbn run_b cmfb

* Each loop leaves the cell at a drive port and returns at the port it drives, joined
* in the parent, so a testbench can break it without a source inside the cell.
* body drivers of the four cascodes
xap vdd vss foldp vrefp wellp_drive vbn vbp release release_b aux_p
xan vdd vss foldn vrefp welln_drive vbn vbp release release_b aux_p
xbnp vdd vss sinkp vrefn pwellp_drive vbn vbp release release_b aux_n
xbnn vdd vss sinkn vrefn pwelln_drive vbn vbp release release_b aux_n

* well junctions (estimate): p-wells of 7 x 6 um to the deep n-well on vdd, n-wells of
* 10 x 6 um to substrate; the kit's pw2dn diode carries a picohm series resistance in the
* combined models, which upsets ngspice
cdwp pwellp vdd 17f
cdwn pwelln vdd 17f
cwp wellp vss 19f
cwn welln vss 19f
.ends node3

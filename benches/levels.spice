* levels above the listed leaf cells, included by every filter testbench
.include cells/node2.spice
.include cells/node3.spice
.include cells/lpf3.spice

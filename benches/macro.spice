* macro on transistors
.include cells/input_network.spice
.include cells/input_cell.spice
.include cells/trim_cell.spice
.include cells/readout.spice

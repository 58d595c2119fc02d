* Quad finder fixture: a netlist that includes the cells
.include cells.spice

* Quad finder fixture: a netlist whose include is missing
.include no_such_cells.spice

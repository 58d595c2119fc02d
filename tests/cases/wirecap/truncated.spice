* the file stops before the subcircuit's end
.subckt small a b vss
C0 a vss 10f
C1 b vss 12f

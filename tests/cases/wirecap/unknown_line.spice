* a resistor, which the report does not read
.subckt small a b vss
C0 a vss 10f
R0 a b 100
.ends small

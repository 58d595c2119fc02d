* a capacitor whose value is not a number
.subckt small a b vss
C0 a vss 10f
C1 b vss 1.2e-1x4
.ends small

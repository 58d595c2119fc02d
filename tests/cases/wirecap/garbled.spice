* a capacitor line with its value cut off
.subckt small a b vss
C0 a vss 10f
C1 b vss
.ends small

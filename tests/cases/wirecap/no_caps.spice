* devices and no capacitor
.subckt small a b vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends small

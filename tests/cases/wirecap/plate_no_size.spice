* a MIM with no length
.subckt plate_no_size
X0 top bottom sky130_fd_pr__cap_mim_m3_1 w=30
C0 top bottom 2f
.ends

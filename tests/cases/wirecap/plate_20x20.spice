* a lone MIM of a size that the small cell does not use
.subckt plate_20x20
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=20 w=20
C0 top bottom 1f
.ends

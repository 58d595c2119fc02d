* a lone 30 x 30 MIM as Magic extracts it: 2.5 fF on the top plate
.subckt plate_30x30
X0 c1_n3146_n3000# m3_n3186_n3040# sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 c1_n3146_n3000# m3_n3186_n3040# 2f
C1 c1_n3146_n3000# VSUBS 0.5f $ **FLOATING
C2 m3_n3186_n3040# VSUBS 7f $ **FLOATING
.ends

* a MIM and a transistor, which is no lone MIM
.subckt plate_two_devices
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X1 top bottom bottom bottom sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 top bottom 2f
.ends

* small extracted cell: three nets and vss, with a known answer
.subckt small a b c vss
X0 a c vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 b c vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58
+ as=0.29 ps=2.58 w=1 l=0.15
X2 a vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 a vss 10f
C1 b vss 1.2e-14
C2 vss a 2e-15
C3 a b 0.5f
C4 c a 3e-15
C5 b c 1e-15
C6 vss vss 4f
.ends small

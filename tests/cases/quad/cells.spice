* Quad finder fixture: transconductor cells and cores that place them
* gm_a holds four quad fingers, each channel end named the drain on some lines, and five devices that are not quad fingers.
.subckt gm_a v1p v1n v2p v2n outp outn vra vdd vss
X1 outn v1p va vss sky130_fd_pr__nfet_01v8 ad=1.3775 pd=9.79
+ as=1.3775 ps=9.79 w=9.5 l=12
X2 va v1n outp vss sky130_fd_pr__nfet_01v8 w=9.5 l=12
X3 outp v2p vb vss sky130_fd_pr__nfet_01v8_lvt w=9.5 l=12
X4 vb v2n outn vss sky130_fd_pr__nfet_01v8 w=9.5 l=12
* Not quad fingers: a drain on cmi, a gate on a bias net, a load, a capacitor, a source on vss
X5 cmi v2n vb vss sky130_fd_pr__nfet_01v8 w=4.6 l=12
X6 outp fag va vss sky130_fd_pr__nfet_01v8 w=1 l=1
X7 vdd cmi outn vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=3
X8 outp vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X9 outp v1p vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends gm_a

* gm_short lacks one quad finger
.subckt gm_short v1p v1n v2p v2n outp outn vra vdd vss
X1 outn v1p va vss sky130_fd_pr__nfet_01v8 w=9.5 l=12
X2 va v1n outp vss sky130_fd_pr__nfet_01v8 w=9.5 l=12
X3 outp v2p vb vss sky130_fd_pr__nfet_01v8 w=9.5 l=12
.ends gm_short

* gm_none has a transconductor's ports and no quad finger
.subckt gm_none v1p v1n v2p v2n outp outn vra vdd vss
X5 cmi v2n vb vss sky130_fd_pr__nfet_01v8 w=4.6 l=12
.ends gm_none

.subckt inv a vss vdd y
X1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends inv

.subckt core inp inn outp outn bpp bpn vra vdd vss
xinv inp vss vdd inb inv
xg1 inp inn outp outn bpp bpn vra vdd vss gm_a
xg2 bpp bpn bpn bpp outp outn vra vdd vss gm_a
.ends core

.subckt core_uneven inp inn outp outn bpp bpn vra vdd vss
xg1 inp inn outp outn bpp bpn vra vdd vss gm_a
xg2 bpp bpn bpn bpp outp outn vra vdd vss gm_short
.ends core_uneven

.subckt core_none inp inn outp outn bpp bpn vra vdd vss
xg1 inp inn outp outn bpp bpn vra vdd vss gm_none
.ends core_none

.subckt core_empty inp inn vdd vss
xinv inp vss vdd inb inv
.ends core_empty

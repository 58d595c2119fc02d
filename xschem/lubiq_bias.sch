v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Lubiq bias: constant-gm beta multiplier (K = 4, R_B in res_high_po, lvt like the quads) with cascodes on every mirror, a start-up kick, and four sinks on a diode of their own}  -600 -1240 0 0 0.4 0.4 {}
T {ports} -600 -1100 0 0 0.3 0.3 {}
T {beta multiplier} -40 -860 0 0 0.3 0.3 {}
T {sink mirror} 1160 -860 0 0 0.3 0.3 {}
T {start-up} 2400 -860 0 0 0.3 0.3 {}
T {off switches} 3280 -860 0 0 0.3 0.3 {}
T {wire estimates} 3280 -130 0 0 0.3 0.3 {}
T {The sinks hang on MN3, fed by MP3, and not on ng. Their 1.6 pF of gate
on ng made the slow mode of the beta multiplier near 0.3 us, and it sets
how soon the reference settles after enable.} 1160 200 0 0 0.2 0.2 {}
C {devices/ipin.sym} -560 -1040 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -560 -1000 0 0 {name=p2 lab=enb}
C {devices/opin.sym} -480 -960 0 0 {name=p3 lab=ib1}
C {devices/opin.sym} -480 -920 0 0 {name=p4 lab=ib2}
C {devices/opin.sym} -480 -880 0 0 {name=p5 lab=ib3}
C {devices/opin.sym} -480 -840 0 0 {name=p6 lab=ibd}
C {devices/iopin.sym} -560 -800 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -560 -760 0 0 {name=p8 lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -700 0 0 {name=MP1
L=8 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l1 lab=pg}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l4 lab=y1}
T {lvt 32/8 for 0.14 V of
vdsat at slow. L=8 keeps
pg near 6 pF for start-up} -40 -640 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -700 0 0 {name=MP2
L=8 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 200 -700 0 0 {name=l5 lab=pg}
C {devices/lab_pin.sym} 240 -730 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 240 -700 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 240 -670 0 1 {name=l8 lab=y2}
T {diode, matched
to MP1} 180 -640 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -350 0 0 {name=MN1
L=13 W=5.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l9 lab=ng}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l10 lab=n1}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l12 lab=vss}
T {nfet_01v8_lvt like the
quad, L=13, 0.6 uA/um
at 3.3 uA at slow} -40 -290 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -350 0 0 {name=MN2A
L=13 W=5.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 200 -350 0 0 {name=l13 lab=ng}
C {devices/lab_pin.sym} 240 -380 0 1 {name=l14 lab=pc}
C {devices/lab_pin.sym} 240 -350 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 240 -320 0 1 {name=l16 lab=ns}
T {one of four unit
copies of MN1, K = 4} 180 -290 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -350 0 0 {name=MN2B
L=13 W=5.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -350 0 0 {name=l17 lab=ng}
C {devices/lab_pin.sym} 460 -380 0 1 {name=l18 lab=pc}
C {devices/lab_pin.sym} 460 -350 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 460 -320 0 1 {name=l20 lab=ns}
T {unit copy, K = 4} 400 -290 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 -350 0 0 {name=MN2C
L=13 W=5.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 -350 0 0 {name=l21 lab=ng}
C {devices/lab_pin.sym} 680 -380 0 1 {name=l22 lab=pc}
C {devices/lab_pin.sym} 680 -350 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 680 -320 0 1 {name=l24 lab=ns}
T {unit copy, K = 4} 620 -290 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -350 0 0 {name=MN2D
L=13 W=5.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 -350 0 0 {name=l25 lab=ng}
C {devices/lab_pin.sym} 900 -380 0 1 {name=l26 lab=pc}
C {devices/lab_pin.sym} 900 -350 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 900 -320 0 1 {name=l28 lab=ns}
T {unit copy, K = 4} 840 -290 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po_0p69.sym} 220 -100 0 0 {name=RB1
L=26.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l29 lab=ns}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l30 lab=rbm}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l31 lab=vss}
T {half of R_B, 0.69 x 26.8:
5 uA at tt, 27 C} 260 -110 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po_0p69.sym} 220 60 0 0 {name=RB2
L=26.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 30 0 1 {name=l32 lab=rbm}
C {devices/lab_pin.sym} 220 90 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 200 60 0 0 {name=l34 lab=vss}
T {other half of R_B} 260 50 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -700 0 0 {name=MP3
L=8 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l35 lab=pg}
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1220 -700 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l38 lab=y3}
T {copy of MP1, its drain
at a copy of ng} 1160 -640 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -350 0 0 {name=MN3
L=13 W=5.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 -350 0 0 {name=l39 lab=sink}
C {devices/lab_pin.sym} 1220 -380 0 1 {name=l40 lab=n3}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1220 -320 0 1 {name=l42 lab=vss}
T {copy of MN1, the
sinks' diode} 1160 -290 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 -350 0 0 {name=MO1
L=13 W=5.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 -350 0 0 {name=l43 lab=sink}
C {devices/lab_pin.sym} 1440 -380 0 1 {name=l44 lab=cib1}
C {devices/lab_pin.sym} 1440 -350 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1440 -320 0 1 {name=l46 lab=vss}
T {unit copy of MN3,
5 uA} 1380 -290 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 -350 0 0 {name=MO2
L=13 W=5.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -350 0 0 {name=l47 lab=sink}
C {devices/lab_pin.sym} 1660 -380 0 1 {name=l48 lab=cib2}
C {devices/lab_pin.sym} 1660 -350 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1660 -320 0 1 {name=l50 lab=vss}
T {unit copy of MN3,
5 uA} 1600 -290 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 -350 0 0 {name=MO3
L=13 W=5.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 -350 0 0 {name=l51 lab=sink}
C {devices/lab_pin.sym} 1880 -380 0 1 {name=l52 lab=cib3}
C {devices/lab_pin.sym} 1880 -350 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1880 -320 0 1 {name=l54 lab=vss}
T {unit copy of MN3,
5 uA} 1820 -290 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -350 0 0 {name=MO4
L=13 W=5.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2060 -350 0 0 {name=l55 lab=sink}
C {devices/lab_pin.sym} 2100 -380 0 1 {name=l56 lab=cibd}
C {devices/lab_pin.sym} 2100 -350 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 2100 -320 0 1 {name=l58 lab=vss}
T {unit copy of MN3,
5 uA into the DAC} 2040 -290 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 2440 -700 0 0 {name=MSE
L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -700 0 0 {name=l59 lab=enb}
C {devices/lab_pin.sym} 2460 -730 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 2460 -700 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2460 -670 0 1 {name=l62 lab=sa}
T {enable switch,
minimum size} 2400 -640 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 2440 -350 0 0 {name=MSP
L=15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -350 0 0 {name=l63 lab=ng}
C {devices/lab_pin.sym} 2460 -380 0 1 {name=l64 lab=sa}
C {devices/lab_pin.sym} 2460 -350 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2460 -320 0 1 {name=l66 lab=st}
T {weak pull-up, under 0.1 uA
once running. L=20 fails
the model check at ss} 2400 -290 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2440 0 0 0 {name=MSN
L=13 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l67 lab=ng}
C {devices/lab_pin.sym} 2460 -30 0 1 {name=l68 lab=st}
C {devices/lab_pin.sym} 2460 0 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 2460 30 0 1 {name=l70 lab=vss}
T {L=13 copy at 1/13 of MN1,
so the kick holds until the
core carries real current} 2400 60 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2880 -350 0 0 {name=MSK
L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2860 -350 0 0 {name=l71 lab=st}
C {devices/lab_pin.sym} 2900 -380 0 1 {name=l72 lab=pg}
C {devices/lab_pin.sym} 2900 -350 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 2900 -320 0 1 {name=l74 lab=ng}
T {kick. lvt, so it still lifts ng
near its final value at 1.62 V.
L=1 limits the kick current.
The startup testbench ties st
low in its running copy, so the
net keeps its name.} 2840 -290 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 2880 0 0 0 {name=MSO
L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l75 lab=enb}
C {devices/lab_pin.sym} 2900 -30 0 1 {name=l76 lab=st}
C {devices/lab_pin.sym} 2900 0 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 2900 30 0 1 {name=l78 lab=vss}
T {holds the kick off in
power-down, minimum size} 2840 60 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 3320 -700 0 0 {name=MPE
L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -700 0 0 {name=l79 lab=en}
C {devices/lab_pin.sym} 3340 -730 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 3340 -700 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 3340 -670 0 1 {name=l82 lab=pg}
T {pg to vdd, minimum size} 3280 -640 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 3320 -350 0 0 {name=MNE
L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -350 0 0 {name=l83 lab=enb}
C {devices/lab_pin.sym} 3340 -380 0 1 {name=l84 lab=ng}
C {devices/lab_pin.sym} 3340 -350 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 3340 -320 0 1 {name=l86 lab=vss}
T {ng to vss, minimum size} 3280 -290 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 3540 -350 0 0 {name=MNS
L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -350 0 0 {name=l87 lab=enb}
C {devices/lab_pin.sym} 3560 -380 0 1 {name=l88 lab=sink}
C {devices/lab_pin.sym} 3560 -350 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 3560 -320 0 1 {name=l90 lab=vss}
T {sink to vss, so the
sinks are off in
power-down} 3500 -290 0 0 0.15 0.15 {}

C {devices/capa.sym} 3320 0 0 0 {name=CW1
m=1
value=10f}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l91 lab=ng}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l92 lab=vss}
T {ng: five gates
and the start-up} 3340 50 0 0 0.15 0.15 {}

C {devices/capa.sym} 3540 0 0 0 {name=CW2
m=1
value=5f}
C {devices/lab_pin.sym} 3540 -30 0 1 {name=l93 lab=pg}
C {devices/lab_pin.sym} 3540 30 0 1 {name=l94 lab=vss}
T {pg: three PMOS
gates} 3560 50 0 0 0.15 0.15 {}

C {devices/capa.sym} 3760 0 0 0 {name=CW3
m=1
value=20f}
C {devices/lab_pin.sym} 3760 -30 0 1 {name=l95 lab=ib1}
C {devices/lab_pin.sym} 3760 30 0 1 {name=l96 lab=vss}
T {route to G1} 3780 50 0 0 0.15 0.15 {}

C {devices/capa.sym} 3980 0 0 0 {name=CW4
m=1
value=20f}
C {devices/lab_pin.sym} 3980 -30 0 1 {name=l97 lab=ib2}
C {devices/lab_pin.sym} 3980 30 0 1 {name=l98 lab=vss}
T {route to G2} 4000 50 0 0 0.15 0.15 {}

C {devices/capa.sym} 4200 0 0 0 {name=CW5
m=1
value=20f}
C {devices/lab_pin.sym} 4200 -30 0 1 {name=l99 lab=ib3}
C {devices/lab_pin.sym} 4200 30 0 1 {name=l100 lab=vss}
T {route to G3} 4220 50 0 0 0.15 0.15 {}

C {devices/capa.sym} 4420 0 0 0 {name=CW6
m=1
value=10f}
C {devices/lab_pin.sym} 4420 -30 0 1 {name=l101 lab=ibd}
C {devices/lab_pin.sym} 4420 30 0 1 {name=l102 lab=vss}
T {route to the DAC,
placed beside it} 4440 50 0 0 0.15 0.15 {}

C {devices/capa.sym} 4640 0 0 0 {name=CW7
m=1
value=10f}
C {devices/lab_pin.sym} 4640 -30 0 1 {name=l103 lab=sink}
C {devices/lab_pin.sym} 4640 30 0 1 {name=l104 lab=vss}
T {sink: five gates
in one row} 4660 50 0 0 0.15 0.15 {}

T {cascodes} -40 500 0 0 0.3 0.3 {}

T {Without cascodes the lvt devices' output conductance moved the reference 7% from 1.62 to 1.98 V
at slow, and the cutoff with it. The PMOS cascodes hang from pcas. Every NMOS mirror device, the diodes
MN1 and MN3 included, has an lvt cascode on ncas, so ncas drifts the same way on both sides of each
mirror and the drift cancels.} -40 540 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MPC1
L=1.5 W=48 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=l105 lab=pcas}
C {devices/lab_pin.sym} 20 770 0 1 {name=l106 lab=y1}
C {devices/lab_pin.sym} 20 800 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 20 830 0 1 {name=l108 lab=ng}
T {cascode of MP1. 48/1.5
leaves MP1 to MP3 75 to
110 mV over vdsat; at
32/2 they had 40 and the
sinks moved 0.46% over
the supply at slow. L=1.5
keeps pcas' gate area
near 32/2's, because pcas
sets start-up at slow} -40 860 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 800 0 0 {name=MPC2
L=1.5 W=48 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 200 800 0 0 {name=l109 lab=pcas}
C {devices/lab_pin.sym} 240 770 0 1 {name=l110 lab=y2}
C {devices/lab_pin.sym} 240 800 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 240 830 0 1 {name=l112 lab=pg}
T {cascode of MP2; pg is
taken below it} 180 860 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 800 0 0 {name=MPC3
L=1.5 W=48 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 800 0 0 {name=l113 lab=pcas}
C {devices/lab_pin.sym} 460 770 0 1 {name=l114 lab=y3}
C {devices/lab_pin.sym} 460 800 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 460 830 0 1 {name=l116 lab=sink}
T {cascode of MP3} 400 860 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 800 0 0 {name=MPCB
L=6 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 800 0 0 {name=l117 lab=pcas}
C {devices/lab_pin.sym} 680 770 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 680 800 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 680 830 0 1 {name=l120 lab=pcas}
T {pcas diode, a third
of MP1's W/L} 620 860 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1250 0 0 {name=MNC2
L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l121 lab=ncas}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l122 lab=pg}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l124 lab=pc}
T {cascode of MN2A to MN2D.
lvt 10/1 has a bin in
both model sets; the
native 10/0.9 had none
in the binned one} -40 1310 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 1250 0 0 {name=MN1C
L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 200 1250 0 0 {name=l125 lab=ncas}
C {devices/lab_pin.sym} 240 1220 0 1 {name=l126 lab=ng}
C {devices/lab_pin.sym} 240 1250 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 240 1280 0 1 {name=l128 lab=n1}
T {cascode of MN1. Four
times MNC2's width puts
MN1's drain 0.19 V over
MN2A's, which keeps the
reference within 1% of
the native-cascode design} 180 1310 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 1250 0 0 {name=MN3C
L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l129 lab=ncas}
C {devices/lab_pin.sym} 460 1220 0 1 {name=l130 lab=sink}
C {devices/lab_pin.sym} 460 1250 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 460 1280 0 1 {name=l132 lab=n3}
T {cascode of MN3, so MO1
to MO4 copy it at its
own vds} 400 1310 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 1250 0 0 {name=MOC1
L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 1250 0 0 {name=l133 lab=ncas}
C {devices/lab_pin.sym} 680 1220 0 1 {name=l134 lab=ib1}
C {devices/lab_pin.sym} 680 1250 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 680 1280 0 1 {name=l136 lab=cib1}
T {cascode of MO1, 45 mV
over vdsat under the 4/4
diode at ff, 85 C, 1.62 V} 620 1310 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 1250 0 0 {name=MOC2
L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 1250 0 0 {name=l137 lab=ncas}
C {devices/lab_pin.sym} 900 1220 0 1 {name=l138 lab=ib2}
C {devices/lab_pin.sym} 900 1250 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 900 1280 0 1 {name=l140 lab=cib2}
T {cascode of MO2} 840 1310 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1250 0 0 {name=MOC3
L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 1250 0 0 {name=l141 lab=ncas}
C {devices/lab_pin.sym} 1120 1220 0 1 {name=l142 lab=ib3}
C {devices/lab_pin.sym} 1120 1250 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1120 1280 0 1 {name=l144 lab=cib3}
T {cascode of MO3} 1060 1310 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 1250 0 0 {name=MOC4
L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 1250 0 0 {name=l145 lab=ncas}
C {devices/lab_pin.sym} 1340 1220 0 1 {name=l146 lab=ibd}
C {devices/lab_pin.sym} 1340 1250 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1340 1280 0 1 {name=l148 lab=cibd}
T {cascode of MO4} 1280 1310 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 800 0 0 {name=MO5
L=13 W=5.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 800 0 0 {name=l149 lab=ng}
C {devices/lab_pin.sym} 900 770 0 1 {name=l150 lab=pcas}
C {devices/lab_pin.sym} 900 800 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 900 830 0 1 {name=l152 lab=vss}
T {copy of MN1 on ng, so
the kick brings up pcas
and ncas. No cascode: it
only feeds the pcas diode} 840 860 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 1540 800 0 0 {name=MXPC
L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l153 lab=en}
C {devices/lab_pin.sym} 1560 770 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 1560 800 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 1560 830 0 1 {name=l156 lab=pcas}
T {pcas to vdd, minimum size} 1500 860 0 0 0.15 0.15 {}

T {cascode bias} -40 1600 0 0 0.3 0.3 {}

T {ncas is the gate of MBC over R_X = 2 R_B, at the unit current from MPN. I R_X is near the mirrors' vdsat at every
corner, because I R_B is near half their overdrive, and the standard-Vt MBC needs 100 to 120 mV more gate voltage than
the lvt cascodes. That difference is what the mirror devices keep over vdsat (100 to 190 mV at every corner and supply).
MPN hangs on pcas, so ng alone brings up ncas; fed from pg, ncas held the core off with the kick released.} -40 1640 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1900 0 0 {name=MPN
L=6 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l157 lab=pcas}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l160 lab=ncas}
T {copy of MPCB, the unit
current into ncas; 44 mV
over vdsat at ff, 85 C,
1.62 V} -40 1960 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 220 1900 0 0 {name=MBC
L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 1900 0 0 {name=l161 lab=ncas}
C {devices/lab_pin.sym} 240 1870 0 1 {name=l162 lab=ncas}
C {devices/lab_pin.sym} 240 1900 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 240 1930 0 1 {name=l164 lab=nr}
T {ncas diode, standard Vt
at the cascodes' 10/1} 180 1960 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po_0p69.sym} 440 1900 0 0 {name=RX1
L=26.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 1870 0 1 {name=l165 lab=nr}
C {devices/lab_pin.sym} 440 1930 0 1 {name=l166 lab=nr1}
C {devices/lab_pin.sym} 420 1900 0 0 {name=l167 lab=vss}
T {R_X, four segments
like R_B's} 480 1890 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po_0p69.sym} 660 1900 0 0 {name=RX2
L=26.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 1870 0 1 {name=l168 lab=nr1}
C {devices/lab_pin.sym} 660 1930 0 1 {name=l169 lab=nr2}
C {devices/lab_pin.sym} 640 1900 0 0 {name=l170 lab=vss}
T {R_X} 700 1890 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po_0p69.sym} 880 1900 0 0 {name=RX3
L=26.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 1870 0 1 {name=l171 lab=nr2}
C {devices/lab_pin.sym} 880 1930 0 1 {name=l172 lab=nr3}
C {devices/lab_pin.sym} 860 1900 0 0 {name=l173 lab=vss}
T {R_X} 920 1890 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po_0p69.sym} 1100 1900 0 0 {name=RX4
L=26.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 1870 0 1 {name=l174 lab=nr3}
C {devices/lab_pin.sym} 1100 1930 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1080 1900 0 0 {name=l176 lab=vss}
T {R_X} 1140 1890 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1540 1250 0 0 {name=MNN
L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1250 0 0 {name=l177 lab=enb}
C {devices/lab_pin.sym} 1560 1220 0 1 {name=l178 lab=ncas}
C {devices/lab_pin.sym} 1560 1250 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1560 1280 0 1 {name=l180 lab=vss}
T {ncas to vss, minimum size} 1500 1310 0 0 0.15 0.15 {}

C {devices/capa.sym} 4860 0 0 0 {name=CW8
m=1
value=5f}
C {devices/lab_pin.sym} 4860 -30 0 1 {name=l181 lab=pcas}
C {devices/lab_pin.sym} 4860 30 0 1 {name=l182 lab=vss}
T {pcas: four PMOS
gates} 4880 50 0 0 0.15 0.15 {}

C {devices/capa.sym} 5080 0 0 0 {name=CW9
m=1
value=10f}
C {devices/lab_pin.sym} 5080 -30 0 1 {name=l183 lab=ncas}
C {devices/lab_pin.sym} 5080 30 0 1 {name=l184 lab=vss}
T {ncas: eight NMOS
gates} 5100 50 0 0 0.15 0.15 {}

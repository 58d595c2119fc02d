v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Lubiq transconductor: two cross-coupled lvt NMOS quads on shared Va and Vb followers, PMOS loads, a quad replica on the load gates and DDA common-mode feedback} -600 -1240 0 0 0.4 0.4 {}
T {ports} -600 -1100 0 0 0.3 0.3 {}
T {bias mirror and power-down} -40 -860 0 0 0.3 0.3 {}
T {loads and CMFB diodes} 1160 -860 0 0 0.3 0.3 {}
T {quad A (input 1)} 1160 -480 0 0 0.3 0.3 {}
T {quad B (input 2, crossed)} 2040 -480 0 0 0.3 0.3 {}
T {CMFB difference pairs} 2960 -480 0 0 0.3 0.3 {}
T {source followers} -40 -130 0 0 0.3 0.3 {}
T {off switches} 1060 -130 0 0 0.3 0.3 {}
T {CMFB tails} 2960 -130 0 0 0.3 0.3 {}
T {follower loop compensation} -40 200 0 0 0.3 0.3 {}
T {fay/fag, fby/fbg and cmo/cmi are joined outside the cell.
Each pair is a loop break for the stability testbench.} -600 -170 0 0 0.25 0.25 {}
C {devices/ipin.sym} -560 -1040 0 0 {name=p1 lab=v1p}
C {devices/ipin.sym} -560 -1000 0 0 {name=p2 lab=v1n}
C {devices/ipin.sym} -560 -960 0 0 {name=p3 lab=v2p}
C {devices/ipin.sym} -560 -920 0 0 {name=p4 lab=v2n}
C {devices/opin.sym} -480 -880 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -480 -840 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -560 -800 0 0 {name=p7 lab=vra}
C {devices/ipin.sym} -560 -760 0 0 {name=p8 lab=vrb}
C {devices/ipin.sym} -560 -720 0 0 {name=p9 lab=vcm}
C {devices/opin.sym} -480 -680 0 0 {name=p10 lab=cmo}
C {devices/ipin.sym} -560 -640 0 0 {name=p11 lab=cmi}
C {devices/opin.sym} -480 -600 0 0 {name=p12 lab=fay}
C {devices/ipin.sym} -560 -560 0 0 {name=p13 lab=fag}
C {devices/opin.sym} -480 -520 0 0 {name=p14 lab=fby}
C {devices/ipin.sym} -560 -480 0 0 {name=p15 lab=fbg}
C {devices/ipin.sym} -560 -440 0 0 {name=p16 lab=ib}
C {devices/ipin.sym} -560 -400 0 0 {name=p17 lab=en}
C {devices/ipin.sym} -560 -360 0 0 {name=p18 lab=enb}
C {devices/iopin.sym} -560 -320 0 0 {name=p19 lab=vdd}
C {devices/iopin.sym} -560 -280 0 0 {name=p20 lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -700 0 0 {name=MPB
L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l4 lab=ib}
T {4/4 lvt diode at 5 uA:
ib sits near 0.9 V,
so the sink has room} -40 -640 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -700 0 0 {name=MPFA
L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 200 -700 0 0 {name=l5 lab=ib}
C {devices/lab_pin.sym} 240 -730 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 240 -700 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 240 -670 0 1 {name=l8 lab=fay}
T {copy of MPB: exactly
5 uA into the Va
follower} 180 -640 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -700 0 0 {name=MPFB
L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -700 0 0 {name=l9 lab=ib}
C {devices/lab_pin.sym} 460 -730 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 460 -700 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 460 -670 0 1 {name=l12 lab=fby}
T {copy of MPB: exactly
5 uA into the Vb
follower} 400 -640 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -700 0 0 {name=MPN
L=4 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 -700 0 0 {name=l13 lab=ib}
C {devices/lab_pin.sym} 680 -730 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 680 -700 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 680 -670 0 1 {name=l16 lab=nbias}
T {2.5/4 against MPB:
3.1 uA for the tails} 620 -640 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 880 -700 0 0 {name=MXIB
L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -700 0 0 {name=l17 lab=en}
C {devices/lab_pin.sym} 900 -730 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 900 -700 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 900 -670 0 1 {name=l20 lab=ib}
T {small standard-vt switch,
low leakage when on} 840 -640 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -700 0 0 {name=MLP
L=3 W=120 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l21 lab=cmi}
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1220 -700 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l24 lab=outp}
T {lvt 120/3: saturated with
the signal at ff, 85 C, 1.62 V,
where the DAC lowers vcm. L=3
for gds (LP gain) and flicker} 1160 -640 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 -700 0 0 {name=MLN
L=3 W=120 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 -700 0 0 {name=l25 lab=cmi}
C {devices/lab_pin.sym} 1440 -730 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1440 -700 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1440 -670 0 1 {name=l28 lab=outn}
T {matched to MLP} 1380 -640 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 -700 0 0 {name=MD1
L=3 W=28.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -700 0 0 {name=l29 lab=cmi}
C {devices/lab_pin.sym} 1660 -730 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1660 -700 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1660 -670 0 1 {name=l32 lab=cmi}
T {28.6/3, loads 4.2x: a fifth of
the load current keeps the cmi
pole above 4 MHz under the L=3
loads. The replica must cover a
little less than all of the quads'
common-mode gm. Above 100% the BP
node gets a negative common-mode
conductance} 1600 -640 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 -700 0 0 {name=MD2
L=2 W=4.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 -700 0 0 {name=l33 lab=sense}
C {devices/lab_pin.sym} 1880 -730 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1880 -700 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1880 -670 0 1 {name=l36 lab=sense}
T {4.6/2 for the 3.1 uA
of the sense side} 1820 -640 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 2080 -700 0 0 {name=MXCO
L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -700 0 0 {name=l37 lab=en}
C {devices/lab_pin.sym} 2100 -730 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 2100 -700 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 2100 -670 0 1 {name=l40 lab=cmo}
T {minimum switch} 2040 -640 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 2300 -700 0 0 {name=MXCI
L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -700 0 0 {name=l41 lab=en}
C {devices/lab_pin.sym} 2320 -730 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 2320 -700 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 2320 -670 0 1 {name=l44 lab=cmi}
T {minimum switch, also
holds cmi when the
break is open} 2260 -640 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 -700 0 0 {name=MD3
L=2 W=3.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2500 -700 0 0 {name=l155 lab=sense}
C {devices/lab_pin.sym} 2540 -730 0 1 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 2540 -700 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 2540 -670 0 1 {name=l158 lab=cmo}
T {returns the sense current to
cmo, so the replica sets the
loads. 3.8 against 4.6 in MD2
makes the pairs sink 0.5 uA at
balance, the replica's typical
shortfall, which centres the
outputs on vcm} 2480 -640 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -350 0 0 {name=M1A
L=12 W=17 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 -350 0 0 {name=l45 lab=v1p}
C {devices/lab_pin.sym} 1220 -380 0 1 {name=l46 lab=outn}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 -320 0 1 {name=l48 lab=va}
T {lvt 17/12: 204 um2 gate
for flicker. lvt under the
standard-Vt followers puts
the Vt difference into the
Vb pair's overdrive. W sets
G so that both ranges trim
near code 15 at typical} 1160 -290 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 -350 0 0 {name=M2A
L=12 W=17 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 -350 0 0 {name=l49 lab=v1n}
C {devices/lab_pin.sym} 1440 -380 0 1 {name=l50 lab=outp}
C {devices/lab_pin.sym} 1440 -350 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1440 -320 0 1 {name=l52 lab=va}
T {matched quad device} 1380 -290 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 -350 0 0 {name=M3A
L=12 W=17 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -350 0 0 {name=l53 lab=v1n}
C {devices/lab_pin.sym} 1660 -380 0 1 {name=l54 lab=outn}
C {devices/lab_pin.sym} 1660 -350 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1660 -320 0 1 {name=l56 lab=vb}
T {matched quad device} 1600 -290 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 -350 0 0 {name=M4A
L=12 W=17 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 -350 0 0 {name=l57 lab=v1p}
C {devices/lab_pin.sym} 1880 -380 0 1 {name=l58 lab=outp}
C {devices/lab_pin.sym} 1880 -350 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1880 -320 0 1 {name=l60 lab=vb}
T {matched quad device} 1820 -290 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -350 0 0 {name=M1B
L=12 W=17 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2060 -350 0 0 {name=l61 lab=v2p}
C {devices/lab_pin.sym} 2100 -380 0 1 {name=l62 lab=outp}
C {devices/lab_pin.sym} 2100 -350 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2100 -320 0 1 {name=l64 lab=va}
T {matched quad device} 2040 -290 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -350 0 0 {name=M2B
L=12 W=17 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2280 -350 0 0 {name=l65 lab=v2n}
C {devices/lab_pin.sym} 2320 -380 0 1 {name=l66 lab=outn}
C {devices/lab_pin.sym} 2320 -350 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2320 -320 0 1 {name=l68 lab=va}
T {matched quad device} 2260 -290 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 -350 0 0 {name=M3B
L=12 W=17 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2500 -350 0 0 {name=l69 lab=v2n}
C {devices/lab_pin.sym} 2540 -380 0 1 {name=l70 lab=outp}
C {devices/lab_pin.sym} 2540 -350 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2540 -320 0 1 {name=l72 lab=vb}
T {matched quad device} 2480 -290 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2740 -350 0 0 {name=M4B
L=12 W=17 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -350 0 0 {name=l73 lab=v2p}
C {devices/lab_pin.sym} 2760 -380 0 1 {name=l74 lab=outn}
C {devices/lab_pin.sym} 2760 -350 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2760 -320 0 1 {name=l76 lab=vb}
T {matched quad device} 2700 -290 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -350 0 0 {name=MC1
L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2980 -350 0 0 {name=l77 lab=outp}
C {devices/lab_pin.sym} 3020 -380 0 1 {name=l78 lab=sense}
C {devices/lab_pin.sym} 3020 -350 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 3020 -320 0 1 {name=l80 lab=tailp}
T {lvt keeps the tail above
0.2 V at slow; 2/4 at 1.6 uA
gives gm near 18 uS, so the LP
loop crosses near 2.9 MHz on
the 1 MHz range} 2960 -290 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 3220 -350 0 0 {name=MC2
L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3200 -350 0 0 {name=l81 lab=vcm}
C {devices/lab_pin.sym} 3240 -380 0 1 {name=l82 lab=cmo}
C {devices/lab_pin.sym} 3240 -350 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 3240 -320 0 1 {name=l84 lab=tailp}
T {matched to MC1} 3180 -230 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 3440 -350 0 0 {name=MC3
L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 -350 0 0 {name=l85 lab=outn}
C {devices/lab_pin.sym} 3460 -380 0 1 {name=l86 lab=sense}
C {devices/lab_pin.sym} 3460 -350 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 3460 -320 0 1 {name=l88 lab=tailn}
T {matched to MC1} 3400 -230 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 3660 -350 0 0 {name=MC4
L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3640 -350 0 0 {name=l89 lab=vcm}
C {devices/lab_pin.sym} 3680 -380 0 1 {name=l90 lab=cmo}
C {devices/lab_pin.sym} 3680 -350 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 3680 -320 0 1 {name=l92 lab=tailn}
T {matched to MC1} 3620 -230 0 0 0.15 0.15 {}

T {quad common-mode replica} 3840 -480 0 0 0.3 0.3 {}
T {The replica is quad B at one quarter, and MD1 mirrors its current into
each load at 4.2 times. Each load then follows its side's common-mode
current, so the two integrators' common modes no longer couple through
the quads. Input 1 needs no replica of its own: at G2 and G3 it sits on
the same node as input 2, and at G1 it is the filter input. At G1 the
replica covers twice quad B's share of the LP coupling, which turns
the small rest of the coupling at G2 into damping.
MD1 and the replica sit on cmi, behind the loop break, so cmo carries
only the pairs' difference current.} 3840 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 3880 -350 0 0 {name=MR1
L=12 W=4.1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3860 -350 0 0 {name=l159 lab=v2p}
C {devices/lab_pin.sym} 3900 -380 0 1 {name=l160 lab=cmi}
C {devices/lab_pin.sym} 3900 -350 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 3900 -320 0 1 {name=l162 lab=va}
T {4.1/12: a quarter of a quad
device at its length, trimmed
for the coverage noted at MD1.
W is kept above 2 um, as
narrower devices lose tracking
over corners} 3840 -290 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 4100 -350 0 0 {name=MR2
L=12 W=4.1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4080 -350 0 0 {name=l163 lab=v2p}
C {devices/lab_pin.sym} 4120 -380 0 1 {name=l164 lab=cmi}
C {devices/lab_pin.sym} 4120 -350 0 1 {name=l165 lab=vss}
C {devices/lab_pin.sym} 4120 -320 0 1 {name=l166 lab=vb}
T {matched to MR1} 4060 -290 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 4320 -350 0 0 {name=MR3
L=12 W=4.1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4300 -350 0 0 {name=l167 lab=v2n}
C {devices/lab_pin.sym} 4340 -380 0 1 {name=l168 lab=cmi}
C {devices/lab_pin.sym} 4340 -350 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 4340 -320 0 1 {name=l170 lab=va}
T {matched to MR1} 4280 -290 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 4540 -350 0 0 {name=MR4
L=12 W=4.1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4520 -350 0 0 {name=l171 lab=v2n}
C {devices/lab_pin.sym} 4560 -380 0 1 {name=l172 lab=cmi}
C {devices/lab_pin.sym} 4560 -350 0 1 {name=l173 lab=vss}
C {devices/lab_pin.sym} 4560 -320 0 1 {name=l174 lab=vb}
T {matched to MR1} 4500 -290 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MFA
L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l93 lab=vra}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l94 lab=fay}
C {devices/lab_pin.sym} 20 0 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 20 30 0 1 {name=l96 lab=va}
T {standard-Vt 8/2 at 5 uA:
the DAC replica density,
so the body shifts cancel} -40 60 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 220 0 0 0 {name=MFB
L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 0 0 0 {name=l97 lab=vrb}
C {devices/lab_pin.sym} 240 -30 0 1 {name=l98 lab=fby}
C {devices/lab_pin.sym} 240 0 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 240 30 0 1 {name=l100 lab=vb}
T {same as MFA} 180 60 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=MSA
L=1 W=88 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 0 0 0 {name=l101 lab=fas}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l102 lab=va}
C {devices/lab_pin.sym} 460 0 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 460 30 0 1 {name=l104 lab=vss}
T {88/1: its gate is fay less the
level shift, so its vdsat is low
enough for Va 0.12 V at ss,
code 31, and fay still leaves
MFA room at ff, code 0 (Va 0.46 V)} 400 60 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=MSB
L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 0 0 0 {name=l105 lab=fbg}
C {devices/lab_pin.sym} 680 -30 0 1 {name=l106 lab=vb}
C {devices/lab_pin.sym} 680 0 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 680 30 0 1 {name=l108 lab=vss}
T {4/1: wide enough for the
Vb pair's current with the
lvt threshold 25 mV under the
standard-Vt one at slow, narrow
enough to leave fby room for
MFB at fast} 620 60 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=MNB
L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 0 0 0 {name=l109 lab=nbias}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l110 lab=nbias}
C {devices/lab_pin.sym} 900 0 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 900 30 0 1 {name=l112 lab=vss}
T {tail reference,
same as MT1} 840 60 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MXNB
L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l113 lab=enb}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l114 lab=nbias}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l116 lab=vss}
T {minimum switch} 1060 60 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1320 0 0 0 {name=MXFA
L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l117 lab=enb}
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l118 lab=fas}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1340 30 0 1 {name=l120 lab=vss}
T {minimum switch} 1280 60 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1540 0 0 0 {name=MXFB
L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l121 lab=enb}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l122 lab=fbg}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l124 lab=vss}
T {minimum switch} 1500 60 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MT1
L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l125 lab=nbias}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l126 lab=tailp}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l128 lab=vss}
T {2/2 at 3.1 uA. MD3 doubles
the pair output, so 3.1 uA a
pair holds the outputs within
23 mV of vcm at every corner
and the LP loop above 55 deg} 2960 60 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 3220 0 0 0 {name=MT2
L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3200 0 0 0 {name=l129 lab=nbias}
C {devices/lab_pin.sym} 3240 -30 0 1 {name=l130 lab=tailn}
C {devices/lab_pin.sym} 3240 0 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 3240 30 0 1 {name=l132 lab=vss}
T {matched to MT1} 3180 60 0 0 0.15 0.15 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CCA1
W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=l133 lab=fay}
C {devices/lab_pin.sym} 0 330 0 1 {name=l134 lab=vss}
T {two 30x30 um units, 3.6 pF:
the wide Va shunt raises the
loop's crossover, and the G3
loop on 1 MHz needs both for
45 deg at fast} 40 280 0 0 0.15 0.15 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 460 0 0 {name=CCA2
W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 430 0 1 {name=l190 lab=fay}
C {devices/lab_pin.sym} 0 490 0 1 {name=l191 lab=vss}
T {second unit of CCA} 40 440 0 0 0.15 0.15 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 260 300 0 0 {name=CCB
W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 260 270 0 1 {name=l135 lab=fby}
C {devices/lab_pin.sym} 260 330 0 1 {name=l136 lab=vss}
T {30x30 um, 1.8 pF: the Vb
loop keeps 68 deg with one unit} 300 280 0 0 0.15 0.15 {}

T {Va shunt level shift} 1800 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 700 0 0 {name=RLA L=39.24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 670 0 0 {name=l300 lab=fag}
C {devices/lab_pin.sym} 1800 730 0 0 {name=l301 lab=fas}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l302 lab=vss}
T {40 kohm at 2.5 uA: the shunt's
gate sits 0.1 V under fay, so
fay leaves the Va follower room
at ff, code 0 while the shunt is
wide enough for ss, code 31} 1840 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 700 0 0 {name=CLA
W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 670 0 1 {name=l303 lab=fag}
C {devices/lab_pin.sym} 2200 730 0 1 {name=l304 lab=fas}
T {1.8 pF across RLA, twice the
shunt's gate: the loop sees
the shunt through the
capacitor, not RLA} 2240 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 700 0 0 {name=MLA
L=2 W=1.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 700 0 0 {name=l305 lab=nbias}
C {devices/lab_pin.sym} 2620 670 0 1 {name=l306 lab=fas}
C {devices/lab_pin.sym} 2620 700 0 1 {name=l307 lab=vss}
C {devices/lab_pin.sym} 2620 730 0 1 {name=l308 lab=vss}
T {1.6/2 on nbias: 2.5 uA
through RLA} 2560 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 700 0 0 {name=MPFL
L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2880 700 0 0 {name=l309 lab=ib}
C {devices/lab_pin.sym} 2920 730 0 1 {name=l310 lab=fay}
C {devices/lab_pin.sym} 2920 700 0 1 {name=l311 lab=vdd}
C {devices/lab_pin.sym} 2920 670 0 1 {name=l312 lab=vdd}
T {2/4 beside MPFA: the
2.5 uA that RLA takes,
so MFA keeps 5 uA} 2860 760 0 0 0.15 0.15 {}

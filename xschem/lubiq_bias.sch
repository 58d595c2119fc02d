v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 0 0 0 {name=p1 lab=en}
C {ipin.sym} -500 40 0 0 {name=p2 lab=enb}
C {opin.sym} -500 80 0 0 {name=p3 lab=ib1}
C {opin.sym} -500 120 0 0 {name=p4 lab=ib2}
C {opin.sym} -500 160 0 0 {name=p5 lab=ib3}
C {opin.sym} -500 200 0 0 {name=p6 lab=ibd}
C {iopin.sym} -500 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -500 280 0 0 {name=p8 lab=vss}
T {Beta multiplier, K = 4} 0 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ng}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {lvt for headroom at ss, 1.62 V, L=4 for matching} 70 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MP2 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l5 sig_type=std_logic lab=pg}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=pg}
C {lab_pin.sym} 520 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {lvt for headroom at ss, 1.62 V, L=4 for matching} 570 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN1 L=13 W=5.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 sig_type=std_logic lab=ng}
C {lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 330 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {quad type and L, 0.9 uA/um at 5 uA} 70 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MN2A L=13 W=5.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l13 sig_type=std_logic lab=pg}
C {lab_pin.sym} 480 300 0 0 {name=l14 sig_type=std_logic lab=ng}
C {lab_pin.sym} 520 330 0 1 {name=l15 sig_type=std_logic lab=ns}
C {lab_pin.sym} 520 300 0 1 {name=l16 sig_type=std_logic lab=vss}
T {one of four unit copies, K = 4} 570 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MN2B L=13 W=5.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l17 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 300 0 0 {name=l18 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1020 330 0 1 {name=l19 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1020 300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {one of four unit copies, K = 4} 1070 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MN2C L=13 W=5.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l21 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1480 300 0 0 {name=l22 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1520 330 0 1 {name=l23 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1520 300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {one of four unit copies, K = 4} 1570 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MN2D L=13 W=5.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l25 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1980 300 0 0 {name=l26 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2020 330 0 1 {name=l27 sig_type=std_logic lab=ns}
C {lab_pin.sym} 2020 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {one of four unit copies, K = 4} 2070 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 600 0 0 {name=RB1 L=26.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 500 570 0 0 {name=l29 sig_type=std_logic lab=ns}
C {lab_pin.sym} 500 630 0 0 {name=l30 sig_type=std_logic lab=rbm}
C {lab_pin.sym} 480 600 0 0 {name=l31 sig_type=std_logic lab=vss}
T {half of R_B, sets 5 uA at tt, 27 C} 530 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 800 0 0 {name=RB2 L=26.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 500 770 0 0 {name=l32 sig_type=std_logic lab=rbm}
C {lab_pin.sym} 500 830 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 800 0 0 {name=l34 sig_type=std_logic lab=vss}
T {half of R_B, sets 5 uA at tt, 27 C} 530 790 0 0 0.25 0.25 {}
T {Sink outputs} 0 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MO1 L=13 W=5.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l35 sig_type=std_logic lab=ib1}
C {lab_pin.sym} -20 1200 0 0 {name=l36 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 1230 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l38 sig_type=std_logic lab=vss}
T {unit copy of MN1, 5 uA} 70 1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=MO2 L=13 W=5.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l39 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 480 1200 0 0 {name=l40 sig_type=std_logic lab=ng}
C {lab_pin.sym} 520 1230 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1200 0 1 {name=l42 sig_type=std_logic lab=vss}
T {unit copy of MN1, 5 uA} 570 1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MO3 L=13 W=5.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l43 sig_type=std_logic lab=ib3}
C {lab_pin.sym} 980 1200 0 0 {name=l44 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1020 1230 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1200 0 1 {name=l46 sig_type=std_logic lab=vss}
T {unit copy of MN1, 5 uA} 1070 1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MO4 L=13 W=5.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l47 sig_type=std_logic lab=ibd}
C {lab_pin.sym} 1480 1200 0 0 {name=l48 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1520 1230 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1200 0 1 {name=l50 sig_type=std_logic lab=vss}
T {unit copy of MN1, 5 uA} 1570 1220 0 0 0.25 0.25 {}
T {Start-up} 3000 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MSE L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 30 0 1 {name=l51 sig_type=std_logic lab=sa}
C {lab_pin.sym} 2980 0 0 0 {name=l52 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3020 -30 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 0 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {enable switch, minimum size} 3070 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 300 0 0 {name=MSP L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 330 0 1 {name=l55 sig_type=std_logic lab=st}
C {lab_pin.sym} 2980 300 0 0 {name=l56 sig_type=std_logic lab=ng}
C {lab_pin.sym} 3020 270 0 1 {name=l57 sig_type=std_logic lab=sa}
C {lab_pin.sym} 3020 300 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {weak pull-up, under 0.1 uA once running. L=20 fails the model check at ss} 3070 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 600 0 0 {name=MSN L=13 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=l59 sig_type=std_logic lab=st}
C {lab_pin.sym} 2980 600 0 0 {name=l60 sig_type=std_logic lab=ng}
C {lab_pin.sym} 3020 630 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 600 0 1 {name=l62 sig_type=std_logic lab=vss}
T {L=13 copy at 1/13 of MN1, so the kick holds until the core carries real current} 3070 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 600 0 0 {name=MSO L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 570 0 1 {name=l63 sig_type=std_logic lab=st}
C {lab_pin.sym} 4180 600 0 0 {name=l64 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4220 630 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 600 0 1 {name=l66 sig_type=std_logic lab=vss}
T {off switch, minimum size} 4270 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 300 0 0 {name=MSK L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 270 0 1 {name=l67 sig_type=std_logic lab=pg}
C {lab_pin.sym} 4180 300 0 0 {name=l68 sig_type=std_logic lab=st}
C {lab_pin.sym} 4220 330 0 1 {name=l69 sig_type=std_logic lab=ng}
C {lab_pin.sym} 4220 300 0 1 {name=l70 sig_type=std_logic lab=vss}
T {kick device, L=1 limits the kick current} 4270 320 0 0 0.25 0.25 {}
T {Power-down switches} 3000 900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1100 0 0 {name=MPE L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1130 0 1 {name=l71 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2980 1100 0 0 {name=l72 sig_type=std_logic lab=en}
C {lab_pin.sym} 3020 1070 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 1100 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {off switch, minimum size} 3070 1120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1100 0 0 {name=MNE L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1070 0 1 {name=l75 sig_type=std_logic lab=ng}
C {lab_pin.sym} 3480 1100 0 0 {name=l76 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3520 1130 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 1100 0 1 {name=l78 sig_type=std_logic lab=vss}
T {off switch, minimum size} 3570 1120 0 0 0.25 0.25 {}
T {Wire estimates} 3000 1400 0 0 0.4 0.4 {}
C {capa.sym} 3000 1600 0 0 {name=CW1 m=1 value=10f}
C {lab_pin.sym} 3000 1570 0 1 {name=l79 sig_type=std_logic lab=ng}
C {lab_pin.sym} 3000 1630 0 1 {name=l80 sig_type=std_logic lab=vss}
C {capa.sym} 3250 1600 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 3250 1570 0 1 {name=l81 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3250 1630 0 1 {name=l82 sig_type=std_logic lab=vss}
C {capa.sym} 3500 1600 0 0 {name=CW3 m=1 value=20f}
C {lab_pin.sym} 3500 1570 0 1 {name=l83 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 3500 1630 0 1 {name=l84 sig_type=std_logic lab=vss}
C {capa.sym} 3750 1600 0 0 {name=CW4 m=1 value=20f}
C {lab_pin.sym} 3750 1570 0 1 {name=l85 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 3750 1630 0 1 {name=l86 sig_type=std_logic lab=vss}
C {capa.sym} 4000 1600 0 0 {name=CW5 m=1 value=20f}
C {lab_pin.sym} 4000 1570 0 1 {name=l87 sig_type=std_logic lab=ib3}
C {lab_pin.sym} 4000 1630 0 1 {name=l88 sig_type=std_logic lab=vss}
C {capa.sym} 4250 1600 0 0 {name=CW6 m=1 value=10f}
C {lab_pin.sym} 4250 1570 0 1 {name=l89 sig_type=std_logic lab=ibd}
C {lab_pin.sym} 4250 1630 0 1 {name=l90 sig_type=std_logic lab=vss}
